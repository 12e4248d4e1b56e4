"""Test cell (c): res_high_po in the three widths, with dummies, in a p-tap ring.
  r1: 0p69, L = 12 um drawn as three 4 um segments in series (top -> mid)
  r2: 1p41, L = 6 um, one segment (mid -> bot)
  r3, r4: 0p35, L = 3 um each, in parallel (mid -> bot)"""
from ibris.layout import prims as P
from ibris.layout import rules as R
from ibris.layout.geom import Box, Cell


def build(params: dict) -> Cell:
    c = Cell("res_div")
    x, y = 0.0, 0.0
    g1 = P.res_strips(c, x, y, "0p69", [4.0, 4.0, 4.0], bulk="vss")
    x = g1[-1].x0 + 0.69 + R.RES_SP
    g2 = P.res_strips(c, x, y, "1p41", [6.0], bulk="vss")
    x = g2[-1].x0 + 1.41 + R.RES_SP
    g3 = P.res_strips(c, x, y, "0p35", [3.0, 3.0], bulk="vss", step=0.7)
    a1, b1 = P.res_chain(c, [s for s in g1 if not s.dummy], "top", "mid", inner="r1_")
    r2 = [s for s in g2 if not s.dummy][0]
    r3, r4 = [s for s in g3 if not s.dummy]
    segs = g1 + g2 + g3
    bb = Box(min(s.bot.l for s in segs) - 0.1, y, max(s.top.r for s in segs) + 0.1,
             max(s.top.t for s in segs) + 0.1)
    rg = P.ring_around(c, bb, "p", "vss", clear=0.6)
    P.tie_dummies(c, [s for s in segs if s.dummy and (s is g1[0] or s is g3[-1])], rg)
    # dummies between groups: tie through m1 down to the ring bottom
    for s in segs:
        if s.dummy and s is not g1[0] and s is not g3[-1]:
            c.add("m1", s.bot.l, rg.m1[0].b, s.bot.r, s.bot.t, "vss")
            c.add("m1", s.top.l, s.bot.t, s.top.r, s.top.t, "vss")
    # mid: r1 end (top of the 3rd segment) -- r2 top -- r3/r4 top, on m2 above the heads
    ymid = max(s.top.t for s in segs) + 0.3
    mids = [b1, r2.top, r3.top, r4.top]
    for h in mids:
        P.stack(c, h.cx, h.cy, "m1", "m2", "mid")
        P.wire(c, "m2", h.cx, h.cy, h.cx, ymid, w=0.32, net="mid")
    P.wire(c, "m2", mids[0].cx, ymid, mids[-1].cx, ymid, w=0.32, net="mid")
    # bot: r2, r3, r4 bottoms on m2
    bots = [r2.bot, r3.bot, r4.bot]
    for h in bots:
        P.stack(c, h.cx, h.cy, "m1", "m2", "bot")
    P.wire(c, "m2", bots[0].cx, bots[0].cy, bots[-1].cx, bots[0].cy, w=0.32, net="bot")
    # pins: top (r1 start, bottom head) and bot out of the bottom edge on m3, mid out of the top edge
    edge_b = rg.box.y0 - 1.0
    edge_t = rg.box.y1 + 1.0
    pa = P.stack(c, a1.cx, a1.cy, "m1", "m3", "top")
    P.pin_edge(c, "top", pa["m3"], "b", edge_b)
    pb = P.stack(c, r3.bot.cx, r3.bot.cy, "m2", "m3", "bot")
    P.pin_edge(c, "bot", pb["m3"], "b", edge_b)
    pm = P.stack(c, r4.top.cx, ymid, "m2", "m3", "mid")
    P.pin_edge(c, "mid", pm["m3"], "t", edge_t)
    P.pin_on(c, "vss", rg.m1[2], use="ground")
    return c
