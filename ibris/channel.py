"""Bench channel: a lumped differential RLGC ladder fitted to 4.0 dB loss at 400 MHz.

Model (per leg, both legs identical and uncoupled, so the differential response
equals the single-ended one):

    N_SECTIONS identical L-sections.  Series arm: Rdc + (R1 || L1) + (R2 || L2) + L0;
    shunt arm to ground: C0 in parallel with (Rd in series with Cd).

* The two parallel R-L branches have fixed corners F_SKIN (R_i / (2 pi L_i)); their
  resistances are fitted so the series resistance rises roughly as sqrt(f).
* The Rd-Cd branch has a fixed corner F_DIEL (1 / (2 pi Rd Cd)); its capacitance is
  fitted so the shunt conductance rises with f (dielectric loss).
* Z0 and delay are fixed by the high-frequency (external) line: L0 = Z0*TD/N and
  C0 = TD/(Z0*N).  The skin branches add internal inductance L1 + L2 below their corners
  and Cd adds capacitance below F_DIEL, as in a real lossy line; with 4 dB in 500 ps the
  internal inductance is large (~2.7 x L0), so |Zc| rises well above 50 ohm below
  ~150 MHz, where the line is electrically short.

Bench: source 50 ohm per leg (+-0.5 V AC), termination 100 ohm differential =
2 x 50 ohm from each leg to ground.  Loss is insertion loss relative to the same
source and termination with a zero-length channel: |H| = |Vrx_diff| / |Vrx_diff_ref|.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, asdict
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from ibris.errors import IbrisError

ROOT = Path(__file__).resolve().parents[1]
SUBCKT_PATH = ROOT / "sim" / "channel" / "channel_rlgc.spice"
BENCH_PATH = ROOT / "sim" / "channel" / "tb_channel_ac.spice"

# Fixed physical choices
N_SECTIONS = 16          # section delay 31 ps -> ladder cutoff N/(pi*TD) ~ 10 GHz >> 1.6 GHz
Z0 = 50.0                # ohm per leg (100 ohm differential)
TD = 500e-12             # s, one-way delay per leg (high-frequency L0, C0)
R_DC = 2.0               # ohm per leg, total DC resistance (~0.17 dB DC loss)
RS = 50.0                # source resistance per leg
RT = 50.0                # termination per leg to ground (100 ohm differential)
F_SKIN = (150e6, 1.2e9)  # corners of the two R||L skin branches
F_DIEL = 3.0e9           # corner of the Rd-Cd dielectric branch
F_NYQ = 400e6
CD_MAX = 0.2             # dielectric branch at most 20 % of the line capacitance
TARGET_DB = 4.0
REPORT_F = (100e6, 200e6, 400e6, 800e6)
BENCH_F = (1.0, 100e6, 200e6, 400e6, 800e6, 1.6e9)
# Shape of the target loss curve: 70 % conductor (sqrt f), 30 % dielectric (f) at Nyquist
SKIN_SHARE = 0.7
FIT_F = np.geomspace(50e6, 1.6e9, 25)


@dataclass(frozen=True)
class ChannelFit:
    """Element values of one section (per leg)."""
    n_sections: int
    rdc: float
    r1: float
    l1: float
    r2: float
    l2: float
    l0: float
    c0: float
    rd: float
    cd: float
    loss_400_db: float

    def elements(self) -> dict[str, float]:
        d = asdict(self)
        d.pop("n_sections")
        d.pop("loss_400_db")
        return d


def _elements(x: np.ndarray) -> dict[str, float]:
    """Parameters x = log([R1, R2, Cd]) per section -> all section elements."""
    r1, r2, cd = np.exp(x)
    n = N_SECTIONS
    l1 = r1 / (2 * math.pi * F_SKIN[0])
    l2 = r2 / (2 * math.pi * F_SKIN[1])
    l0 = Z0 * TD / n
    c0 = TD / Z0 / n
    rd = 1.0 / (2 * math.pi * F_DIEL * cd)
    return dict(rdc=R_DC / n, r1=r1, l1=l1, r2=r2, l2=l2, l0=l0, c0=c0, rd=rd, cd=cd)


def _loss_db(el: dict[str, float], f, n: int | None = None) -> np.ndarray:
    """Insertion loss (positive dB) of the ladder between RS and RT, ABCD model."""
    n = N_SECTIONS if n is None else n
    f = np.atleast_1d(np.asarray(f, dtype=float))
    s = 2j * math.pi * f
    z = (el["rdc"] + el["r1"] * s * el["l1"] / (el["r1"] + s * el["l1"])
         + el["r2"] * s * el["l2"] / (el["r2"] + s * el["l2"]) + s * el["l0"])
    y = s * el["c0"] + s * el["cd"] / (1 + s * el["rd"] * el["cd"])
    # one section: series Z then shunt Y; M = [[1+ZY, Z], [Y, 1]]
    sec = np.empty((f.size, 2, 2), dtype=complex)
    sec[:, 0, 0] = 1 + z * y
    sec[:, 0, 1] = z
    sec[:, 1, 0] = y
    sec[:, 1, 1] = 1
    m = np.linalg.matrix_power(sec, n)
    a, b, c, d = m[:, 0, 0], m[:, 0, 1], m[:, 1, 0], m[:, 1, 1]
    h = RT / (a * RT + b + RS * (c * RT + d))
    h0 = RT / (RT + RS)
    return -20 * np.log10(np.abs(h / h0))


def _target_db(f) -> np.ndarray:
    f = np.asarray(f, dtype=float)
    ldc = 20 * math.log10((RS + RT + R_DC) / (RS + RT))  # DC loss of the series R_DC
    u = f / F_NYQ
    return ldc + (TARGET_DB - ldc) * (SKIN_SHARE * np.sqrt(u) + (1 - SKIN_SHARE) * u)


def fit() -> ChannelFit:
    """Deterministic least-squares fit; 400 MHz weighted to land on 4.0 dB."""
    tgt = _target_db(FIT_F)
    w = np.ones_like(FIT_F)
    w[np.argmin(np.abs(FIT_F - F_NYQ))] = 0.0
    x0 = np.log([0.5, 0.5, 0.05e-12])

    def resid(x):
        el = _elements(x)
        r = w * (_loss_db(el, FIT_F) - tgt)
        r0 = 100.0 * (_loss_db(el, F_NYQ)[0] - TARGET_DB)
        return np.append(r, r0)

    lo = np.log([1e-3, 1e-3, 1e-16])
    hi = np.log([50.0, 50.0, CD_MAX * TD / Z0 / N_SECTIONS])
    sol = least_squares(resid, x0, bounds=(lo, hi), xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if not sol.success:
        raise IbrisError(f"channel fit did not converge: {sol.message}")
    el = _elements(sol.x)
    if el["l0"] <= 0 or el["c0"] <= 0:
        raise IbrisError("channel fit gave a non-physical L0 or C0 (skin/dielectric branch too large)")
    loss = float(_loss_db(el, F_NYQ)[0])
    if abs(loss - TARGET_DB) > 0.01:
        raise IbrisError(f"channel fit reached {loss:.3f} dB at 400 MHz, not {TARGET_DB} +- 0.01 dB")
    return ChannelFit(n_sections=N_SECTIONS, loss_400_db=loss, **el)


def response_db(f, ch: ChannelFit | None = None) -> np.ndarray:
    """Differential insertion loss in dB (positive = loss) from the ABCD model."""
    ch = ch or fit()
    return _loss_db(ch.elements(), f, ch.n_sections)


def _atomic_write(path: Path, text: str) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(fd, "w") as fh:
            fh.write(text)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


def write_subckt(path=SUBCKT_PATH, ch: ChannelFit | None = None) -> ChannelFit:
    ch = ch or fit()
    e = ch.elements()
    fs = list(REPORT_F)
    loss = response_db(fs, ch)
    n = ch.n_sections
    lines = [
        "* channel_rlgc: lumped differential RLGC bench channel (Ibris)",
        "* GENERATED by `python -m ibris channel fit` (ibris/channel.py) -- DO NOT EDIT.",
        f"* {n} identical L-sections per leg, legs uncoupled; Z0 = {Z0:g} ohm/leg, delay = {TD*1e12:g} ps.",
        f"* Fitted for source {RS:g} ohm/leg and termination {2*RT:g} ohm diff (2 x {RT:g} ohm to ground).",
        "* Insertion loss vs zero-length channel (Python ABCD model):",
    ]
    lines += [f"*   {f/1e6:6.0f} MHz  {l:7.4f} dB" for f, l in zip(fs, loss)]
    lines += [
        "",
        "* one section: series Rdc + (R1||L1) + (R2||L2) + L0, shunt C0 || (Rd + Cd) to ground",
        ".subckt channel_rlgc_sec a b",
        f"Rdc a n1 {e['rdc']:.9e}",
        f"R1 n1 n2 {e['r1']:.9e}",
        f"L1 n1 n2 {e['l1']:.9e}",
        f"R2 n2 n3 {e['r2']:.9e}",
        f"L2 n2 n3 {e['l2']:.9e}",
        f"L0 n3 b {e['l0']:.9e}",
        f"C0 b 0 {e['c0']:.9e}",
        f"Rd b nd {e['rd']:.9e}",
        f"Cd nd 0 {e['cd']:.9e}",
        ".ends channel_rlgc_sec",
        "",
        ".subckt channel_rlgc inp inn outp outn",
    ]
    for leg, (src, dst) in (("p", ("inp", "outp")), ("n", ("inn", "outn"))):
        nodes = [src] + [f"t{leg}{i}" for i in range(1, n)] + [dst]
        lines += [f"X{leg}{i} {nodes[i]} {nodes[i+1]} channel_rlgc_sec" for i in range(n)]
    lines += [".ends channel_rlgc", ""]
    _atomic_write(Path(path), "\n".join(lines))
    return ch


_ELEM_RE = re.compile(r"^(Rdc|R1|L1|R2|L2|L0|C0|Rd|Cd)\s+\S+\s+\S+\s+(\S+)\s*$", re.M)


def read_subckt(path=SUBCKT_PATH) -> dict[str, float]:
    """Section element values from a written subcircuit file."""
    text = Path(path).read_text()
    vals = {k.lower(): float(v) for k, v in _ELEM_RE.findall(text)}
    if len(vals) != 9:
        raise IbrisError(f"{path}: expected 9 section elements, found {len(vals)}")
    return vals


def measure_ngspice(path=SUBCKT_PATH, bench=BENCH_PATH) -> dict[float, float]:
    """Run the AC bench on subcircuit `path` in a temp dir; return {f_Hz: loss_dB}."""
    path, bench = Path(path), Path(bench)
    for p in (path, bench):
        if not p.is_file():
            raise IbrisError(f"{p}: file not found")
    if shutil.which("ngspice") is None:
        raise IbrisError("ngspice not found on PATH")
    with tempfile.TemporaryDirectory(prefix="ibris_channel_") as td:
        d = Path(td) / "channel"
        d.mkdir()
        shutil.copy(path, d / "channel_rlgc.spice")
        shutil.copy(bench, d / "tb_channel_ac.spice")
        # a linear AC sweep over a fixed frequency grid: bounded by its point count, no clock needed
        pr = subprocess.run(["ngspice", "-b", "tb_channel_ac.spice"], cwd=d, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    if pr.returncode != 0:
        tail = (pr.stderr.strip().splitlines() or ["no stderr"])[-1]
        raise IbrisError(f"ngspice failed on {bench.name} (rc={pr.returncode}): {tail}")
    out = {}
    for m in re.finditer(r"^IBRIS_LOSS\s+(\S+)\s+(\S+)\s*$", pr.stdout, re.M):
        out[float(m.group(1))] = float(m.group(2))
    missing = [f for f in BENCH_F if f not in out]
    if missing:
        raise IbrisError(f"ngspice on {bench.name} printed no IBRIS_LOSS for {missing} Hz")
    return out


def _table(ch: ChannelFit, meas: dict[float, float]) -> str:
    rows = [f"termination: source {RS:g} ohm/leg, load {2*RT:g} ohm differential "
            f"(2 x {RT:g} ohm to ground); loss vs zero-length channel",
            f"{'f':>10}  {'python dB':>10}  {'ngspice dB':>10}"]
    for f in (1.0,) + REPORT_F + (1.6e9,):
        p = float(response_db(f, ch)[0])
        label = "DC(1 Hz)" if f < 1e3 else f"{f/1e6:.0f} MHz"
        rows.append(f"{label:>10}  {p:10.4f}  {meas[f]:10.4f}")
    return "\n".join(rows)


def _elements_text(ch: ChannelFit) -> str:
    units = dict(rdc="ohm", r1="ohm", l1="H", r2="ohm", l2="H", l0="H", c0="F", rd="ohm", cd="F")
    s = [f"elements per section ({ch.n_sections} sections per leg, Z0 {Z0:g} ohm, delay {TD*1e12:g} ps):"]
    s += [f"  {k:>4} = {v:.6g} {units[k]}" for k, v in ch.elements().items()]
    return "\n".join(s)


def _check(meas: dict[float, float]) -> None:
    l400 = meas[400e6]
    if abs(l400 - TARGET_DB) > 0.1:
        raise IbrisError(f"ngspice channel loss at 400 MHz is {l400:.3f} dB, not {TARGET_DB} +- 0.1 dB")


def main_channel(args) -> int:
    """CLI entry (`python -m ibris channel fit|verify`)."""
    cmd = args.channel_cmd
    if cmd == "fit":
        ch = fit()
        write_subckt(SUBCKT_PATH, ch)
        meas = measure_ngspice(SUBCKT_PATH)
        print(f"wrote {SUBCKT_PATH.relative_to(ROOT)}")
        print(_elements_text(ch))
        print(_table(ch, meas))
        _check(meas)
        return 0
    if cmd == "verify":
        ch = fit()
        committed = read_subckt(SUBCKT_PATH)
        for k, v in ch.elements().items():
            if abs(committed[k] - v) > 1e-6 * abs(v):
                raise IbrisError(f"{SUBCKT_PATH.name}: {k} = {committed[k]:g} differs from the fit "
                                 f"({v:g}); re-run `python -m ibris channel fit`")
        meas = measure_ngspice(SUBCKT_PATH)
        print(_table(ch, meas))
        _check(meas)
        print("channel verify: OK")
        return 0
    raise IbrisError(f"unknown channel subcommand {cmd!r} (use fit or verify)")
