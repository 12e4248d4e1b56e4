"""xschem is the topology source: netlist a cell's schematic, and check it against the cell's SPICE.

    netlist(cell) -> build/netlist/<cell>.spice   (xschem batch, LVS-style subcircuit)
    compare(cell) -> Comparison                    (netgen LVS + parameter-expression check)

Cells live at design/<cell>/<cell>.sch (schematic) and design/<cell>/<cell>.spice (reference).
netgen exits 0 whatever the result and cannot evaluate {ctle_...} expressions, so the verdict is
taken from its JSON (devices, nets, badnets, badelements, pins, properties) and the expressions are
compared as strings, device by device, from both netlists.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import paths
from .errors import IbrisError

DESIGN = paths.ROOT / "design"
TIMEOUT = 60  # s; a batch netlist takes ~0.1 s, netgen well under 1 s
XSCHEM_OPEN_NETS = 10  # xschem's exit code when the schematic has open / undriven nets
_UNRESOLVED = "unresolved"
# parameters that may be absent on one side when they hold their default
_DEFAULTS = {"m": "1", "mult": "1", "nf": "1"}
# names for the same thing: the MIM symbol writes MF as m in its LVS format
_ALIASES = {"mf": "m"}


def out_dir() -> Path:
    return paths.BUILD / "netlist"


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


# ------------------------------------------------------------------ netlist

def netlist(cell: str, sch: Path | None = None, out: Path | None = None) -> Path:
    """Netlist design/<cell>/<cell>.sch (or `sch`) into out/<sch stem>.spice; returns the path."""
    sch = Path(sch) if sch else DESIGN / cell / f"{cell}.sch"
    if not sch.is_file():
        raise IbrisError(f"{sch}: no schematic for cell '{cell}'")
    out = Path(out) if out else out_dir()
    out.mkdir(parents=True, exist_ok=True)
    target = out / f"{sch.stem}.spice"
    log = out / f"{sch.stem}.xschem.log"
    target.unlink(missing_ok=True)
    rc_file = paths.pdk_dir() / "libs.tech/xschem/xschemrc"
    r = _run([_tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", str(rc_file),
              "--tcl", "set lvs_netlist 1; set top_is_subckt 1",
              "-o", str(out), "-l", str(log), str(sch)], "xschem", cwd=out)
    if r.returncode == 124:
        raise IbrisError(f"{sch}: xschem timed out after {TIMEOUT} s (log: {log})")
    if r.returncode == XSCHEM_OPEN_NETS:
        nets = _log_problems(log)
        raise IbrisError(f"{sch}: xschem found open/undriven nets: {nets} (log: {log})")
    if r.returncode != 0 or not target.is_file():
        raise IbrisError(f"{sch}: xschem netlisting failed (exit {r.returncode}, log: {log})")
    return target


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


def read_subckt(path: Path, cell: str) -> Subckt:
    """The devices of `.subckt cell` in a flat kit-device netlist (X lines calling sky130_fd_pr__*)."""
    lines: list[str] = []
    for raw in Path(path).read_text().splitlines():
        s = raw.split("$")[0].rstrip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        elif s.strip() and not s.lstrip().startswith("*"):
            lines.append(s.strip())
    ports: tuple[str, ...] | None = None
    devices: dict[str, Device] = {}
    for line in lines:
        tok = line.split()
        low = tok[0].lower()
        if low == ".subckt" and len(tok) > 1 and tok[1] == cell:
            ports = tuple(t for t in tok[2:] if "=" not in t)
        elif low == ".ends" and ports is not None:
            return Subckt(cell, ports, devices)
        elif ports is not None and low.startswith("x"):
            pos = [t for t in tok[1:] if "=" not in t]
            params = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
            if not pos:
                raise IbrisError(f"{path}: {tok[0]}: no model")
            devices[tok[0].upper()] = Device(tok[0].upper(), tuple(pos[:-1]), pos[-1],
                                             {_ALIASES.get(k.lower(), k.lower()): v for k, v in params.items()})
    raise IbrisError(f"{path}: no complete .subckt {cell}")


def parameter_errors(ref: Subckt, sch: Subckt) -> list[str]:
    """Same device names, models and parameter expression strings (defaults may be implicit)."""
    errs: list[str] = []
    for name in sorted(set(ref.devices) - set(sch.devices)):
        errs.append(f"{name}: missing from the schematic")
    for name in sorted(set(sch.devices) - set(ref.devices)):
        errs.append(f"{name}: not in the reference")
    for name in sorted(set(ref.devices) & set(sch.devices)):
        a, b = ref.devices[name], sch.devices[name]
        if a.model != b.model:
            errs.append(f"{name}: model {a.model} vs {b.model}")
        for k in sorted(set(a.params) | set(b.params)):
            va = a.params.get(k, _DEFAULTS.get(k, "(absent)"))
            vb = b.params.get(k, _DEFAULTS.get(k, "(absent)"))
            if va != vb:
                errs.append(f"{name}: {k}={va} vs {k}={vb}")
    return errs


# ------------------------------------------------------------------ compare

@dataclass
class Comparison:
    cell: str
    schematic_netlist: Path
    reference: Path
    report: Path
    instances: tuple[int, int] = (0, 0)  # device lines: schematic netlist, reference
    devices: tuple[int, int] = (0, 0)    # as netgen counts them, after merging series resistors
    nets: tuple[int, int] = (0, 0)
    topology_errors: list[str] = field(default_factory=list)
    parameter_errors: list[str] = field(default_factory=list)

    @property
    def topology_ok(self) -> bool:
        return not self.topology_errors

    @property
    def passed(self) -> bool:
        return not self.topology_errors and not self.parameter_errors

    def summary(self) -> str:
        verdict = "MATCH" if self.passed else "MISMATCH"
        ref = self.reference.relative_to(paths.ROOT) if self.reference.is_relative_to(paths.ROOT) else self.reference
        s = (f"{self.cell}: {verdict} -- xschem schematic vs {ref}: "
             f"instances {self.instances[0]}/{self.instances[1]}, netgen devices {self.devices[0]}/{self.devices[1]}, nets {self.nets[0]}/{self.nets[1]}, "
             f"topology {'ok' if self.topology_ok else 'FAIL'}, "
             f"parameters {'ok' if not self.parameter_errors else 'FAIL'} (netgen report {self.report})")
        lines = [s] + [f"  topology: {e}" for e in self.topology_errors[:20]] \
            + [f"  parameter: {e}" for e in self.parameter_errors[:20]]
        return "\n".join(lines)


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
    # Property entries netgen could decide (no expression involved) are real errors; the expression
    # ones are checked as strings by parameter_errors().
    # netgen 1.5.321 also lists devices whose numeric values agree (it does so comparing the
    # reference with itself): only entries whose two sides differ count.
    for entry in result.get("properties", []):
        if _UNRESOLVED not in json.dumps(entry) and not _same_properties(entry):
            errs.append(f"property mismatch: {json.dumps(entry)}")
    return errs, devices, (int(nets[0]), int(nets[1]))


def compare(cell: str, sch: Path | None = None, out: Path | None = None,
            reference: Path | None = None) -> Comparison:
    """Netlist the schematic and hold it against the reference SPICE cell (schematic vs schematic)."""
    reference = Path(reference) if reference else DESIGN / cell / f"{cell}.spice"
    if not reference.is_file():
        raise IbrisError(f"{reference}: no reference SPICE for cell '{cell}'")
    net = netlist(cell, sch, out)
    setup = paths.pdk_dir() / "libs.tech/netgen" / f"{os.environ.get('PDK', 'sky130A')}_setup.tcl"
    if not setup.is_file():
        raise IbrisError(f"{setup}: no netgen setup file in the kit")
    report = net.with_suffix(".lvs.txt")
    js = report.with_suffix(".json")
    js.unlink(missing_ok=True)
    r = _run([_tool("netgen"), "-batch", "lvs", f"{net} {cell}", f"{reference} {cell}",
              str(setup), str(report), "-json"], "netgen", cwd=net.parent)
    if r.returncode == 124:
        raise IbrisError(f"netgen timed out after {TIMEOUT} s comparing {cell}")
    if not js.is_file():
        raise IbrisError(f"netgen wrote no JSON for {cell} (exit {r.returncode}; report {report})")
    try:
        entries = json.loads(js.read_text())
    except json.JSONDecodeError as e:
        raise IbrisError(f"{js}: unreadable netgen JSON: {e}") from None
    top = [e for e in entries if isinstance(e, dict) and e.get("name") == [cell, cell]]
    ref = read_subckt(reference, cell)
    got = read_subckt(net, cell)
    c = Comparison(cell, net, reference, report, instances=(len(got.devices), len(ref.devices)))
    if not top:
        c.topology_errors.append(f"netgen compared no top cell '{cell}' (see {report})")
    else:
        c.topology_errors, c.devices, c.nets = judge_netgen(top[-1], ref.ports)
    if got.ports != ref.ports:
        c.topology_errors.append(f"port order {' '.join(got.ports)} vs {' '.join(ref.ports)}")
    c.parameter_errors = parameter_errors(ref, got)
    return c
