"""Operating points of sky130 devices, measured with ngspice — the numbers the hand equations use.

The hand analysis takes gm, Vgs, Vdsat and Cgg from the kit's BSIM4 models at the bias it intends, not
from textbook constants: sky130's Vth moves ~0.3 V between tt/27 C and ss/-40 C (docs/hand_analysis.md).
Each device is diode-connected and fed a current, so Vds = Vgs (saturated) as in an input pair or mirror.
Drain and source carry the junction geometry the kit's xschem symbols give every schematic device
(ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29 um), single finger), so cdd is junction plus overlap, as
the benches see it.
"""
from __future__ import annotations

from dataclasses import dataclass

from . import engine

_N = "@m.xn.msky130_fd_pr__nfet_01v8"
_P = "@m.xp.msky130_fd_pr__pfet_01v8"
# BSIM4's cdd and cgd are the intrinsic parts only (near zero in saturation): the drain junction (capbd)
# and the gate-drain overlap (cgdo) are separate instance quantities, added back in `measure`
_QUANT = ("gm", "vdsat", "vth", "cgg", "gds", "cdd", "cgd", "capbd", "cgdo")

DECK = """
.param id_n=100u w_n=10 l_n=0.15 id_p=100u w_p=20 l_p=0.15
Vdd vdd 0 DC={vdd}
In vdd dn DC={id_n}
Xn dn dn 0 0 sky130_fd_pr__nfet_01v8 W={w_n} L={l_n} nf=1 ad={0.29*w_n} as={0.29*w_n} pd={2*(w_n+0.29)} ps={2*(w_n+0.29)}
Ip dp 0 DC={id_p}
Xp dp dp vdd vdd sky130_fd_pr__pfet_01v8 W={w_p} L={l_p} nf=1 ad={0.29*w_p} as={0.29*w_p} pd={2*(w_p+0.29)} ps={2*(w_p+0.29)}
"""


@dataclass(frozen=True)
class OpPoint:
    kind: str        # "n" or "p"
    id: float        # A
    w: float         # um
    l: float         # um
    vgs: float       # V, magnitude
    gm: float        # S
    vdsat: float     # V, magnitude
    vth: float       # V, magnitude
    cgg: float       # F
    gds: float       # S
    cdd: float       # F, drain capacitance (junction + overlap)
    cgd: float       # F, gate-drain (overlap in saturation): the Miller part of a gain stage's input

    @property
    def gm_id(self) -> float:
        return self.gm / self.id


def _commands() -> list[str]:
    lets = []
    for tag, inst in (("n", _N), ("p", _P)):
        lets += [f"let {tag}{q}={inst}[{q}]" for q in _QUANT]
    vecs = ["v(dn)", "v(vdd)-v(dp)"] + [f"{t}{q}" for t in "np" for q in _QUANT]
    return ["op", *lets, "wrdata {out} " + " ".join(vecs)]


def _op(kind: str, i: float, w: float, l: float, vgs: float, q) -> OpPoint:
    m = dict(zip(_QUANT, (abs(x) for x in q)))
    return OpPoint(kind, i, w, l, vgs, m["gm"], m["vdsat"], m["vth"], m["cgg"], m["gds"],
                   cdd=m["cdd"] + m["capbd"] + m["cgdo"], cgd=m["cgd"] + m["cgdo"])


def measure(points: list[str], biases: list[tuple[float, float, float, float, float, float]]
            ) -> dict[str, list[tuple[OpPoint, OpPoint]]]:
    """biases: (idn, wn, ln, idp, wp, lp) per job. Returns, per corner, (nfet, pfet) op points."""
    def jobs(_point: str) -> list[engine.Job]:
        return [engine.Job(f"op{i}", _commands(),
                           dict(zip(("id_n", "w_n", "l_n", "id_p", "w_p", "l_p"), b)))
                for i, b in enumerate(biases)]

    raw = engine.run_corners("devices_op", points, DECK, jobs)
    out: dict[str, list[tuple[OpPoint, OpPoint]]] = {}
    for point, res in raw.items():
        rows = []
        for i, b in enumerate(biases):
            d = res[f"op{i}"].data[0]
            # wrdata writes (scale, value) pairs: values sit in the odd columns.
            v = d[1::2]
            vgs_n, vsg_p, q = v[0], v[1], v[2:]
            k = len(_QUANT)
            n = _op("n", b[0], b[1], b[2], vgs_n, q[:k])
            p = _op("p", b[3], b[4], b[5], vsg_p, q[k:])
            rows.append((n, p))
        out[point] = rows
    return out
