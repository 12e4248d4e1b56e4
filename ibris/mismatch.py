"""Pelgrom coefficients measured from the kit's mismatch section (the `_mm` libraries).

The kit writes Vth mismatch as sw_mm_vth0 * k_bin * AGAUSS/sqrt(W*L) with a bin-dependent factor k_bin
(continuous/models_fet.spice), plus oxide-thickness and mobility terms, so no single constant in the files
is "A_VT". We therefore measure it: many diode-connected instances of one geometry in one deck (the _mm
section draws every instance independently), one operating point, and the spread of Vgs at a fixed
current density gives sigma(Vgs) per device; a pair's offset is sqrt(2) of that. A_VT = sigma_pair*sqrt(WL).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from . import engine

_COUNT = 60    # instances per geometry: sigma known to ~9 % (1/sqrt(2N))


@dataclass(frozen=True)
class Pelgrom:
    kind: str
    a_vt: float          # V*um, pair (difference of two devices)
    geometries: list[tuple[float, float, float]]   # (W, L, measured pair sigma in V)


def _deck(kind: str, geoms: list[tuple[float, float]], j: float) -> str:
    """j: drain current density, A/um of width (the same inversion level for every geometry)."""
    dev = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
    lines = ["Vdd vdd 0 DC={vdd}"]
    for g, (w, l) in enumerate(geoms):
        for i in range(_COUNT):
            d = f"d{g}_{i}"
            if kind == "n":
                lines += [f"I{g}_{i} vdd {d} DC={j * w:.6g}", f"X{g}_{i} {d} {d} 0 0 {dev} W={w} L={l} nf=1"]
            else:
                lines += [f"I{g}_{i} {d} 0 DC={j * w:.6g}", f"X{g}_{i} {d} {d} vdd vdd {dev} W={w} L={l} nf=1"]
    return "\n".join(lines) + "\n"


def measure(point: str, kind: str, geoms: list[tuple[float, float]], j: float = 10e-6,
            seed: int = 1) -> Pelgrom:
    nodes = [f"v(d{g}_{i})" for g in range(len(geoms)) for i in range(_COUNT)]
    job = engine.Job("op", ["op", "wrdata {out} " + " ".join(nodes)])
    res = engine.run_corner(f"pelgrom_{kind}", point, _deck(kind, geoms, j), [job], mismatch=True,
                            preamble=[f"setseed {seed}", "mc_source"])
    v = res["op"].data[0][1::2].reshape(len(geoms), _COUNT)
    sig_pair = np.sqrt(2) * v.std(axis=1, ddof=1)
    area = np.array([w * l for w, l in geoms])
    # Least squares of sigma = A / sqrt(WL) through the origin.
    x = 1 / np.sqrt(area)
    a_vt = float(np.dot(x, sig_pair) / np.dot(x, x))
    return Pelgrom(kind, a_vt, [(w, l, float(s)) for (w, l), s in zip(geoms, sig_pair)])
