"""Test cell (d): two cap_mim_m3_1 sharing the bottom plate net (top plates on m4, bottom plates m3)."""
from ibris.layout import prims as P
from ibris.layout.geom import Cell


def build(params: dict) -> Cell:
    c = Cell("mim_pair")
    a = P.mim(c, 0.0, 0.0, 10.0, 8.0, top="top1", bot="bot")
    b = P.mim(c, a.box.x1 + 2.0, 0.0, 5.0, 5.0, top="top2", bot="bot")
    # join the bottom plates with an m3 strip (it is part of the plates: it surrounds nothing else)
    c.add("m3", a.bot.r - 0.5, 0.0, b.bot.l + 0.5, 1.0, "bot")
    edge_t = a.box.y1 + 1.5
    edge_b = -1.5
    P.pin_edge(c, "top1", a.top, "t", edge_t)
    P.pin_edge(c, "top2", b.top, "t", edge_t)
    tab = c.add("m3", a.bot.r, 0.0, b.bot.l, 1.0, "bot")
    P.pin_edge(c, "bot", tab, "b", edge_b)
    return c
