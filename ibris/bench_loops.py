"""Stability of the lane's two common-mode loops: loop gain and phase margin, per corner.

    ctle_cmfb   the CTLE's CMFB: broken at the gates of the fast top part (XMPF1/2, node vcmfb)
    latch_cmfb  the latch's CMFB: broken at the transconductor's gate (XMX, node vx)

Each loop is opened on a copy of the cell's simulation netlist (the named gates moved to a new port `gx`),
closed again for DC by a 1 MH inductor from the driving node to `gx` and driven for AC through 1 F: the
operating point is the closed loop's, the AC response T = -v(drive)/v(gx) the open loop's. Both cells sit
in their lane context: the CTLE loaded by the latch, the latch driven by ideal inputs at the CTLE's output
common mode and loaded by the converter. Bench elements only; the cells are unchanged.
Rows: none (the spec has no stability row); tests hold the phase margin >= PM_MIN at typ and the corners.
"""
from __future__ import annotations

import json
import re

import numpy as np

from . import corners as cornerlib
from . import engine, netlist
from .errors import IbrisError
from .paths import BUILD, ROOT, atomic_write

PM_MIN = 45.0
POINTS = ("tt_1v80_27", "ss_1v62_m40", "ff_1v98_125", "fnsp_1v98_m40", "snfp_1v62_125")
IBIAS = 10e-6


def _broken(cell: str, devices: tuple[str, ...], node: str) -> str:
    """The cell's sim netlist with `node` at the gates of `devices` renamed gx, gx added as a port."""
    text = netlist.ensure(cell, "sim").read_text()
    m = re.search(rf"^\.subckt {cell} (.*)$", text, re.M)
    if not m:
        raise IbrisError(f"{cell}: no .subckt line in its netlist")
    text = text.replace(m.group(0), f".subckt {cell}_open {m.group(1)} {node} gx")
    for dev in devices:
        pat = re.compile(rf"^({dev} \S+) {node} ", re.M)
        if not pat.search(text):
            raise IbrisError(f"{cell}: {dev} has no gate on {node}")
        text = pat.sub(rf"\1 gx ", text)
    return text


def _deck(which: str) -> str:
    head = ".include {PARAMS}\n"
    if which == "ctle_cmfb":
        return head + _broken("ctle_r2r", ("XMPF1", "XMPF2"), "vcmfb") + f"""
.include {netlist.ensure("latch_gain", "sim")}
Vdd vdd 0 DC={{vdd}}
Ib vdd ib DC={IBIAS}
Ibl vdd ibl DC={IBIAS}
Vb1 bst1 0 DC={{vdd}}
Vb2 bst2 0 DC=0
Vcm inp 0 DC=0.9
Vsh inn inp DC=0
Vdr vdref 0 DC={{0.6*vdd}}
X1 vdd 0 inp inn outp outn bst1 bst2 ib vx gx ctle_r2r_open
XL vdd 0 outp outn lp ln ibl vdref vdref os0 os1 os2 os3 os4 latch_gain
.include {{ROOT}}/sim/rx_lane/offset_code.spice
Lb vx gx 1e6
Cb gx inj 1
Vinj inj 0 DC=0 AC 1
"""
    if which == "latch_cmfb":
        return head + _broken("latch_gain", ("XMX",), "vx") + f"""
.include {netlist.ensure("cml2cmos", "sim")}
Vdd vdd 0 DC={{vdd}}
Ibl vdd ibl DC={IBIAS}
Vdr vdref 0 DC={{0.6*vdd}}
Vcm inp 0 DC={{0.58*vdd}}
Vsh inn inp DC=0
X2 vdd 0 inp inn lp ln ibl vdref vdref os0 os1 os2 os3 os4 vx gx latch_gain_open
.include {{ROOT}}/sim/rx_lane/offset_code.spice
XC vdd 0 lp ln o ob cml2cmos
Co o 0 20f
Cob ob 0 20f
Lb vx gx 1e6
Cb gx inj 1
Vinj inj 0 DC=0 AC 1
"""
    raise IbrisError(f"unknown loop '{which}' (known: ctle_cmfb, latch_cmfb)")


def margins(f: np.ndarray, mag: np.ndarray, ph: np.ndarray) -> dict:
    """DC gain, unity-gain frequency and phase margin of a loop gain T (phase in degrees, 0 at DC for a
    negative-feedback loop); the margin is 180 + the unwrapped phase at the first unity crossing."""
    ph = np.unwrap(np.radians(ph))
    ph = np.degrees(ph - 2 * np.pi * np.round(ph[0] / (2 * np.pi)))
    below = np.nonzero(mag < 1)[0]
    if mag[0] <= 1 or len(below) == 0:
        raise IbrisError(f"loop gain never crosses unity (DC {mag[0]:.3g})")
    k = below[0]
    lf = np.interp(0.0, [np.log10(mag[k]), np.log10(mag[k - 1])], [np.log10(f[k]), np.log10(f[k - 1])])
    p = np.interp(lf, np.log10(f[k - 1:k + 1]), ph[k - 1:k + 1])
    return {"dc_gain": float(mag[0]), "ugf_hz": float(10 ** lf), "pm_deg": float(180 + p)}


def run(which: str, points=POINTS, workers: int | None = None) -> dict:
    deck = _deck(which)
    job = engine.Job("lg", ["ac dec 20 1e3 1e10", "let t = -v(vx)/v(gx)", "let m = mag(t)",
                            "let p = 180*cph(t)/pi", "wrdata {out} m p"])
    res = engine.run_corners(f"loop_{which}", list(points), deck, lambda p: [job], workers=workers)
    out = {}
    for p in points:
        d = res[p]["lg"].data
        out[p] = margins(d[:, 0], d[:, 1], d[:, 3])
    atomic_write(BUILD / "run" / f"loop_{which}" / "margins.json", json.dumps(out, indent=1) + "\n")
    return out
