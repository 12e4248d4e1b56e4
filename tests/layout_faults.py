"""Planted layout faults shared by the layout tests (tests/test_layout_*.py)."""
from __future__ import annotations

from ibris.layout.geom import Rect


def bridge(rects: list[Rect], a: str, b: str) -> Rect | None:
    """The shortest 0.3 um bar joining a wire of net a to a wire of net b on one layer (m3 or m4) that
    touches no other net's shape on that layer."""
    w = 60  # grid units: 0.3 um
    cands = []
    for layer in ("m3", "m4"):
        ra = [r for r in rects if r.layer == layer and r.net == a]
        rb = [r for r in rects if r.layer == layer and r.net == b]
        for p in ra:
            for q in rb:
                lo, hi = max(p.x0, q.x0), min(p.x1, q.x1)
                if hi - lo >= w:        # one above the other: a vertical bar
                    y0, y1 = sorted((p.y0 + p.y1, q.y0 + q.y1))
                    for x in range(lo, hi - w + 1, 140):
                        cands.append((y1 - y0, Rect(layer, x, y0 // 2, x + w, y1 // 2, "short")))
                lo, hi = max(p.y0, q.y0), min(p.y1, q.y1)
                if hi - lo >= w:        # side by side: a horizontal bar
                    x0, x1 = sorted((p.x0 + p.x1, q.x0 + q.x1))
                    for y in range(lo, hi - w + 1, 140):
                        cands.append((x1 - x0, Rect(layer, x0 // 2, y, x1 // 2, y + w, "short")))
    cands.sort(key=lambda c: c[0])
    for _, bar in cands[:2000]:
        if not any(o.layer == bar.layer and o.net not in (a, b) and bar.overlaps(o) for o in rects):
            return bar
    return None


# A cell for the LVS width gate: one minimum nfet (W 0.42 um, L 0.15 um) between dummies, in a p-tap ring.
# The kit's netgen setup compares W with a 1 % tolerance (sky130A_setup.tcl: `tolerance {l 0.01} {w 0.01}`),
# so a device's width drawn one grid step (0.005 um) off is a property error only where 0.005 um is more
# than 1 % of its W, i.e. below 0.5 um: at 0.42 um it is 1.2 %. (On the 8 um devices of the other test
# cells the same step is 0.06 % and LVS passes by the kit's rule.) The tests write these two files into a
# temporary folder and point ibris.layout.cells.find at them for this one cell name.
MIN_NFET = "min_nfet"
MIN_NFET_W, MIN_NFET_L = 0.42, 0.15

MIN_NFET_PY = f'''"""{MIN_NFET}: one minimum nfet between dummies in a p-tap ring (tests/layout_faults.py)."""
from ibris.layout import prims as P
from ibris.layout.geom import Cell


def build(params):
    c = Cell("{MIN_NFET}")
    isl = [P.dummy("vss"), P.Island(["s", "d"], ["g"]), P.dummy("vss")]
    row = P.mos_row(c, "n", 0.0, 0.0, {MIN_NFET_W}, {MIN_NFET_L}, isl,
                    {{"d": "t", "g": "t", "s": "b", "vss": "b"}}, "vss", top=["d", "g"], bottom=["s", "vss"])
    rg = P.ring_around(c, row.box, "p", "vss")
    P.track_to_ring(c, row.tracks["vss"], rg, "left")
    top = rg.box.y1 + 1.0
    for k, net in enumerate(("d", "g", "s")):      # m3 straps 0.9 um apart (met3.2 with the via2 pads)
        strap = P.strap(c, round(row.box.x0 + 0.45 + 0.9 * k, 2), [row.tracks[net]], net)
        P.pin_edge(c, net, strap, "t", top)
    P.pin_on(c, "vss", rg.m1[0], use="ground")
    return c
'''

MIN_NFET_SPICE = f"""* {MIN_NFET}: one minimum nfet (tests/layout_faults.py)
.subckt {MIN_NFET} d g s vss
XM1 d g s vss sky130_fd_pr__nfet_01v8 W={MIN_NFET_W} L={MIN_NFET_L} nf=1
.ends {MIN_NFET}
"""


def widened(rects: list[Rect], gate_net: str, steps: int) -> list[Rect]:
    """The rectangles with the diffusion under the gate of `gate_net` drawn `steps` grid steps taller
    (wider channel; negative: narrower), its bottom kept: the device's W changes by steps x 5 nm."""
    def crosses(p: Rect, d: Rect) -> bool:     # a gate finger: poly across the diffusion
        return d.x0 < p.x0 and p.x1 < d.x1 and p.y0 < d.y0 and d.y1 < p.y1
    diffs = [r for r in rects if r.layer in ("ndiff", "pdiff")]
    under = {id(d): d for p in rects if p.layer == "poly" and p.net == gate_net for d in diffs if crosses(p, d)}
    assert len(under) == 1, f"gate {gate_net}: {len(under)} diffusions under it"
    d = next(iter(under.values()))
    return [Rect(d.layer, d.x0, d.y0, d.x1, d.y1 + steps, d.net) if r is d else r for r in rects]
