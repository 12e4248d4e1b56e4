"""xschem is the topology source: every cell is design/<cell>/<cell>.sch (with its symbol <cell>.sym).

    netlist(cell, fmt)  -> build/netlist/<fmt>/<cell>.spice    (xschem batch; fmt "sim" or "lvs")
    netlist_all(fmt)    -> every cell
    check_cell(cell)    -> problems: port order vs the symbol, devices outside the allowed set
    ideal_elements(path, top) -> every ideal element in top's whole hierarchy (issue 4's rule)

"sim" is what the benches include: the kit symbols' simulation format, which adds each MOSFET's junction
areas and perimeters (ad/as/pd/ps from W and nf), so pre-layout simulations see drain and source
capacitance. "lvs" is the plain device list (W, L, nf, m) for netgen.
netgen exits 0 whatever the result: `judge_netgen` takes the verdict from its JSON (used by ibris.layout).
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

from . import paths
from .errors import IbrisError

DESIGN = paths.ROOT / "design"
RCFILE = DESIGN / "xschemrc"
FORMATS = ("sim", "lvs")
TIMEOUT = 60  # s; a batch netlist takes ~0.1 s
XSCHEM_OPEN_NETS = 10  # xschem's exit code when the schematic has open / undriven nets
_UNRESOLVED = "unresolved"
# the devices a lane cell may contain (the brief's list); everything else is a bench element
ALLOWED = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1",
           "sky130_fd_pr__res_high_po_", "sky130_fd_pr__pnp_05v5_")


def out_dir(fmt: str = "sim") -> Path:
    if fmt not in FORMATS:
        raise IbrisError(f"unknown netlist format '{fmt}' (known: {', '.join(FORMATS)})")
    return paths.BUILD / "netlist" / fmt


def cells() -> list[str]:
    """Every cell with a schematic, leaves first (rx_lane, which instances the others, last)."""
    found = sorted(p.parent.name for p in DESIGN.glob("*/*.sch") if p.stem == p.parent.name)
    return sorted(found, key=lambda c: c == "rx_lane")


def _tool(name: str) -> str:
    exe = shutil.which(name)
    if not exe:
        raise IbrisError(f"{name} not found on PATH (see /work/shared/TOOLCHAIN.md)")
    return exe


def _run(cmd: list[str], what: str, cwd: Path | None = None) -> subprocess.CompletedProcess:
    try:
        return subprocess.run(["timeout", str(TIMEOUT), *cmd], stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, cwd=cwd)
    except OSError as e:
        raise IbrisError(f"{what}: cannot run {cmd[0]}: {e}") from None


def sources(cell: str) -> list[Path]:
    """The files a cell's netlist depends on: its schematic and, for a hierarchy, every child's."""
    sch = DESIGN / cell / f"{cell}.sch"
    if not sch.is_file():
        raise IbrisError(f"{sch}: no schematic for cell '{cell}'")
    deps = [sch, DESIGN / cell / f"{cell}.sym"]
    for child in re.findall(r"^C \{(\w+)/\1\.sym\}", sch.read_text(), re.M):
        if child != cell:
            deps += sources(child)
    return list(dict.fromkeys(deps))


def netlist(cell: str, fmt: str = "sim", sch: Path | None = None, out: Path | None = None) -> Path:
    """Netlist design/<cell>/<cell>.sch (or `sch`) into out/<sch stem>.spice; returns the path.

    Atomic: xschem writes into a private folder and the result is moved into place whole."""
    sch = Path(sch) if sch else DESIGN / cell / f"{cell}.sch"
    if not sch.is_file():
        raise IbrisError(f"{sch}: no schematic for cell '{cell}'")
    out = Path(out) if out else out_dir(fmt)
    out.mkdir(parents=True, exist_ok=True)
    work = out / f".{sch.stem}.{os.getpid()}.{threading.get_ident()}"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir()
    log = out / f"{sch.stem}.xschem.log"
    env_tcl = "set top_is_subckt 1" + ("; set lvs_netlist 1" if fmt == "lvs" else "")
    try:
        r = _run([_tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", str(RCFILE), "--tcl", env_tcl,
                  "-o", str(work), "-l", str(log), str(sch.resolve())], "xschem", cwd=work)
        produced = work / f"{sch.stem}.spice"
        if r.returncode == 124:
            raise IbrisError(f"{sch}: xschem timed out after {TIMEOUT} s (log: {log})")
        if r.returncode == XSCHEM_OPEN_NETS:
            raise IbrisError(f"{sch}: xschem found open/undriven nets: {_log_problems(log)} (log: {log})")
        if r.returncode != 0 or not produced.is_file():
            raise IbrisError(f"{sch}: xschem netlisting failed (exit {r.returncode}, log: {log})")
        dangling = open_nets(produced)
        if dangling:
            raise IbrisError(f"{sch}: open nets (a terminal connected to nothing): {', '.join(dangling)}")
        target = out / f"{sch.stem}.spice"
        os.replace(produced, target)
        return target
    finally:
        shutil.rmtree(work, ignore_errors=True)


def netlist_all(fmt: str = "sim") -> list[Path]:
    return [netlist(c, fmt) for c in cells()]


_ENSURE = threading.Lock()


def ensure(cell: str, fmt: str = "sim") -> Path:
    """The cell's netlist, re-made only when a source schematic or symbol is newer (benches call this;
    corners run in threads, so one thread netlists while the others wait for its result)."""
    with _ENSURE:
        target = out_dir(fmt) / f"{cell}.spice"
        if target.is_file():
            t = target.stat().st_mtime
            if all(p.stat().st_mtime <= t for p in sources(cell) if p.is_file()):
                return target
        return netlist(cell, fmt)


def _log_problems(log: Path) -> str:
    try:
        text = log.read_text(errors="replace")
    except OSError:
        return "?"
    found = re.findall(r"(?:undriven node|open net|shorted):?\s*(\S+)", text, re.I)
    return ", ".join(dict.fromkeys(found)) or "see log"


# ------------------------------------------------------------------ SPICE parsing

@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple[str, ...]
    model: str
    params: dict[str, str]


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    devices: dict[str, Device]
    other: tuple[str, ...] = ()      # element lines that are not subcircuit calls (V, R, C, E, ...)


def _logical_lines(path: Path) -> list[str]:
    lines: list[str] = []
    for raw in Path(path).read_text().splitlines():
        s = raw.split("$")[0].rstrip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        elif s.strip() and not s.lstrip().startswith("*"):
            lines.append(s.strip())
    return lines


_TOKEN = re.compile(r"(?:[^\s'{}]+|'[^']*'|\{[^}]*\})+")


def tokens(line: str) -> list[str]:
    """Whitespace-separated words, keeping 'quoted expressions' and {braced ones} whole."""
    return _TOKEN.findall(line)


def read_all(path: Path) -> dict[str, Subckt]:
    """Every .subckt in a netlist file, with its X calls and its other element lines."""
    subs: dict[str, Subckt] = {}
    name, ports, devices, other = None, (), {}, []
    for line in _logical_lines(path):
        tok = tokens(line)
        low = tok[0].lower()
        if low == ".subckt" and len(tok) > 1:
            name, ports, devices, other = tok[1], tuple(t for t in tok[2:] if "=" not in t), {}, []
        elif low == ".ends" and name:
            subs[name] = Subckt(name, ports, devices, tuple(other))
            name = None
        elif name and low.startswith("x"):
            pos = [t for t in tok[1:] if "=" not in t]
            if not pos:
                raise IbrisError(f"{path}: {tok[0]}: no model")
            params = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
            devices[tok[0].upper()] = Device(tok[0].upper(), tuple(pos[:-1]), pos[-1],
                                             {k.lower(): v for k, v in params.items()})
        elif name and not low.startswith("."):
            other.append(line)
    return subs


def read_subckt(path: Path, cell: str) -> Subckt:
    subs = read_all(path)
    if cell not in subs:
        raise IbrisError(f"{path}: no complete .subckt {cell}")
    return subs[cell]


def open_nets(path: Path) -> list[str]:
    """Nets that reach one device terminal only and are not ports: in a label-connected schematic, a
    terminal whose label is missing (xschem names it net<N> and reports nothing)."""
    bad = []
    for sub in read_all(path).values():
        count: dict[str, int] = {}
        for dev in sub.devices.values():
            for n in set(dev.nodes):
                count[n] = count.get(n, 0) + 1
        for line in sub.other:
            for n in set(tokens(line)[1:3]):
                count[n] = count.get(n, 0) + 1
        bad += [f"{sub.name}/{n}" for n, k in count.items() if k == 1 and n not in sub.ports]
    return bad


def ideal_elements(path: Path, top: str) -> list[str]:
    """Every element in top's hierarchy that is not an allowed kit device or a call of a project cell:
    ideal sources (V I B E F G H), ideal R C L, switches (S W), unknown models."""
    subs = read_all(path)
    if top not in subs:
        raise IbrisError(f"{path}: no .subckt {top}")
    bad: list[str] = []
    seen: set[str] = set()

    def walk(name: str, where: str) -> None:
        if name in seen:
            return
        seen.add(name)
        sub = subs[name]
        bad.extend(f"{where}: {line.split()[0]} ({line[:60]})" for line in sub.other)
        for dev in sub.devices.values():
            if dev.model in subs:
                walk(dev.model, f"{where}/{dev.name}")
            elif not dev.model.startswith(ALLOWED):
                bad.append(f"{where}: {dev.name} calls '{dev.model}', not an allowed kit device")

    walk(top, top)
    return bad


def sym_ports(cell: str) -> list[str]:
    """The symbol's pins in pin-number order: the order the cell is called with."""
    sym = DESIGN / cell / f"{cell}.sym"
    if not sym.is_file():
        raise IbrisError(f"{sym}: no symbol for cell '{cell}'")
    pins = re.findall(r"^B 5 [^{]*\{name=(\S+) [^}]*pinnumber=(\d+)", sym.read_text(), re.M)
    return [n for n, _ in sorted(pins, key=lambda t: int(t[1]))]


def check_cell(cell: str, fmt: str = "lvs") -> list[str]:
    """Problems of one cell's netlist: its ports against its symbol, devices outside the allowed set."""
    path = ensure(cell, fmt)
    sub = read_subckt(path, cell)
    errs = []
    if list(sub.ports) != sym_ports(cell):
        errs.append(f"{cell}: subckt ports {' '.join(sub.ports)} vs symbol pins {' '.join(sym_ports(cell))}")
    errs += ideal_elements(path, cell)
    return errs


# ------------------------------------------------------------------ netgen verdict (used by ibris.layout)

def _count(devs: list) -> int:
    return sum(n for _, n in devs)


def _value(v: str) -> float | str:
    try:
        return float(v)
    except ValueError:
        return v


def _same_properties(entry: list) -> bool:
    try:
        (_, a), (_, b) = entry
        return sorted((k, _value(v)) for k, v in a) == sorted((k, _value(v)) for k, v in b)
    except (TypeError, ValueError):
        return False


def judge_netgen(result: dict, ports: tuple[str, ...]) -> tuple[list[str], tuple[int, int], tuple[int, int]]:
    """Topology errors from the top cell's entry of netgen's JSON (empty list = match)."""
    errs: list[str] = []
    for key in ("devices", "nets", "badnets", "badelements", "pins"):
        if key not in result:
            errs.append(f"netgen JSON has no '{key}' (comparison did not complete)")
    if errs:
        return errs, (0, 0), (0, 0)
    d1, d2 = result["devices"]
    devices = (_count(d1), _count(d2))
    if sorted(map(tuple, d1)) != sorted(map(tuple, d2)):
        errs.append(f"device classes differ: {sorted(map(tuple, d1))} vs {sorted(map(tuple, d2))}")
    nets = tuple(result["nets"])
    if nets[0] != nets[1]:
        errs.append(f"net count {nets[0]} vs {nets[1]}")
    if result["badnets"]:
        errs.append(f"{len(result['badnets'])} unmatched net group(s)")
    if result["badelements"]:
        errs.append(f"{len(result['badelements'])} unmatched device group(s)")
    p1, p2 = result["pins"]
    if list(p1) != list(p2):
        errs.append(f"pins do not pair up: {p1} vs {p2}")
    elif sorted(p1) != sorted(ports):
        errs.append(f"pins {sorted(p1)} vs ports {sorted(ports)}")
    # netgen 1.5.321 also lists devices whose numeric values agree: only entries whose sides differ count.
    for entry in result.get("properties", []):
        if _UNRESOLVED not in json.dumps(entry) and not _same_properties(entry):
            errs.append(f"property mismatch: {json.dumps(entry)}")
    return errs, devices, (int(nets[0]), int(nets[1]))
