"""res_high_po and cap_mim_m3_1 values as the kit's models give them, so sizing can work in ohms and farads.

A res_high_po resistor is R = r_um * L + r_end (body per micron of length plus the two contact heads);
both are measured at typ from two lengths per width (one ngspice run), not taken from a datasheet.
The MIM capacitor is C = c_area * W*L + c_perim * 2(W+L), measured from two geometries.
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from functools import lru_cache

from . import engine
from .paths import BUILD, atomic_write

WIDTHS = ("0p35", "0p69", "1p41")
_L = (10.0, 50.0)
_CAP = ((10.0, 10.0), (40.0, 5.0))
CACHE = BUILD / "passives.json"


@dataclass(frozen=True)
class Res:
    width: str
    r_um: float      # ohm per um of length
    r_end: float     # ohm, both heads

    def length(self, r: float) -> float:
        """Body length for resistance r; a resistor shorter than its heads allow is an error of sizing."""
        return max((r - self.r_end) / self.r_um, 0.0)

    def value(self, length: float) -> float:
        return self.r_um * length + self.r_end


@dataclass(frozen=True)
class Mim:
    c_area: float    # F/um^2
    c_perim: float   # F/um

    def value(self, w: float, l: float) -> float:
        return self.c_area * w * l + self.c_perim * 2 * (w + l)

    def side(self, c: float) -> float:
        """Side of a square plate for capacitance c."""
        lo, hi = 0.5, 500.0
        for _ in range(60):
            mid = (lo + hi) / 2
            lo, hi = (mid, hi) if self.value(mid, mid) < c else (lo, mid)
        return hi


def _measure() -> dict:
    lines = []
    for w in WIDTHS:
        for i, l in enumerate(_L):
            lines += [f"V{w}_{i} a{w}_{i} 0 DC=1", f"XR{w}_{i} a{w}_{i} 0 0 sky130_fd_pr__res_high_po_{w} L={l}"]
    for i, (w, l) in enumerate(_CAP):
        lines += [f"Vc{i} c{i} 0 DC=0 AC 1", f"XC{i} c{i} 0 sky130_fd_pr__cap_mim_m3_1 W={w} L={l} MF=1"]
    rvec = " ".join(f"1/abs(i(v{w}_{i}))" for w in WIDTHS for i in range(2))
    cvec = " ".join(f"abs(i(vc{i}))/6.283185307e6" for i in range(len(_CAP)))
    jobs = [engine.Job("r", ["op", "wrdata {out} " + rvec]),
            engine.Job("c", ["ac lin 1 1e6 1e6", "wrdata {out} " + cvec])]
    res = engine.run_corner("passives", "tt_1v80_27", "\n".join(lines) + "\n", jobs)
    v = res["r"].data[0][1::2]
    c = res["c"].data[0][1::2]       # abs() makes the AC vectors real: (f, value) pairs
    out = {}
    for k, w in enumerate(WIDTHS):
        r1, r2 = v[2 * k], v[2 * k + 1]
        slope = (r2 - r1) / (_L[1] - _L[0])
        out[w] = {"r_um": slope, "r_end": r1 - slope * _L[0]}
    # two equations: c = a*A + p*P
    (w1, l1), (w2, l2) = _CAP
    a1, p1, a2, p2 = w1 * l1, 2 * (w1 + l1), w2 * l2, 2 * (w2 + l2)
    det = a1 * p2 - a2 * p1
    out["mim"] = {"c_area": (c[0] * p2 - c[1] * p1) / det, "c_perim": (a1 * c[1] - a2 * c[0]) / det}
    return out


@lru_cache(maxsize=None)
def table() -> dict:
    if CACHE.exists():
        return json.loads(CACHE.read_text())
    t = _measure()
    atomic_write(CACHE, json.dumps(t, indent=1))
    return t


def res(width: str = "0p35") -> Res:
    return Res(width, **table()[width])


def mim() -> Mim:
    return Mim(**table()["mim"])
