"""Test cell (a): a common-centroid nfet pair (ABBA / BAAB, dummies at the row ends) in a p-tap ring."""
from ibris.layout import prims as P
from ibris.layout.geom import Cell

W, L = 8.0, 0.5          # each device, total; four units of one finger: 2 um fingers


def build(params: dict) -> Cell:
    c = Cell("cc_nfet_pair")
    q = P.cc_quad(c, "n", 0.0, 0.0, ("g1", "d1", W), ("g2", "d2", W), l=L, source="s", bulk="vss")
    rg = P.ring_around(c, q.box, "p", "vss")
    for r in q.rows:
        P.track_to_ring(c, r.tracks["vss"], rg, "left")
    top = rg.box.y1 + 1.0
    for net in ("d1", "d2", "g1", "g2", "s"):
        P.pin_edge(c, net, q.straps[net], "t", top)
    P.pin_on(c, "vss", rg.m1[0], use="ground")
    return c
