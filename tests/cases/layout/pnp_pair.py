"""Test cell (e): two pnp_05v5 (the kit's fixed W0p68L0p68 and W3p40L3p40 layouts, instanced by
reference through Magic's device generator), bases joined, collectors in the substrate, in a p-tap ring."""
from ibris.layout import prims as P
from ibris.layout.geom import Box, Cell


def build(params: dict) -> Cell:
    c = Cell("pnp_pair")
    q1 = P.pnp(c, 0.0, 0.0, "W0p68L0p68", "q1", e="e1", b="b", c="vss")
    q2 = P.pnp(c, q1.box.x1 + 1.0, 0.0, "W3p40L3p40", "q2", e="e2", b="b", c="vss")
    bb = Box(q1.box.x0, min(q1.box.y0, q2.box.y0), q2.box.x1, max(q1.box.y1, q2.box.y1))
    rg = P.ring_around(c, bb, "p", "vss", clear=1.0)
    edge_t = rg.box.y1 + 1.0
    edge_b = rg.box.y0 - 1.0
    # bases: m1 pads -> m2 -> a common m2 line below the devices -> pin
    yb = q1.box.y0 + 0.6
    for p in (q1.base, q2.base):
        P.stack(c, p.cx, p.cy, "m1", "m2", "b")
    P.path(c, "m2", [(q1.base.cx, q1.base.cy), (q1.base.cx, yb), (q2.base.cx, yb), (q2.base.cx, q2.base.cy)],
                w=0.3, net="b")
    s = P.stack(c, q2.base.cx, yb, "m2", "m3", "b")
    P.pin_edge(c, "b", s["m3"], "b", edge_b)
    for q, n in ((q1, "e1"), (q2, "e2")):
        s = P.stack(c, q.emitter.cx, q.emitter.cy, "m1", "m3", n)
        P.pin_edge(c, n, s["m3"], "t", edge_t)
    # collectors: the devices' own substrate rings, tied to the ring with m1
    for q in (q1, q2):
        P.stack(c, q.collector.cx, q.collector.cy, "m1", "m1", "vss")
    P.pin_on(c, "vss", rg.m1[2], use="ground")
    return c
