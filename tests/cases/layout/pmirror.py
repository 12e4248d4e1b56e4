"""Test cell (b): a pfet current mirror, common-centroid (ABBA / BAAB) with dummies, in an n-well ring."""
from ibris.layout import prims as P
from ibris.layout.geom import Cell

W, L = 8.0, 1.0


def build(params: dict) -> Cell:
    c = Cell("pmirror")
    q = P.cc_quad(c, "p", 0.0, 0.0, ("iref", "iref", W), ("iref", "iout", W), l=L, source="vdd", bulk="vdd")
    rg = P.ring_around(c, q.box, "n", "vdd")
    for r in q.rows:
        P.track_to_ring(c, r.tracks["vdd"], rg, "left")
    top = rg.box.y1 + 1.0
    for net in ("iref", "iout"):
        P.pin_edge(c, net, q.straps[net], "t", top)
    P.pin_on(c, "vdd", rg.m1[0], use="power")
    return c
