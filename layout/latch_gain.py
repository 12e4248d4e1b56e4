"""Layout generator of latch_gain (schematic design/latch_gain/latch_gain.sch, netlisted to
build/netlist/lvs/latch_gain.spice; sizes lat_*/c2c_* from design/params.spice).

Blocks: the input pair XM1/XM2 as a 2-D common centroid with dummies, the cross pair and the duty-trim
pair as common centroids, every ibias tail (XMT, XMTX, XMTC, XMN9, XMB) in one matched mirror row set
with dummies, the pfet loads in an n-well ring, res_high_po arrays with dummies, MIMs over the blocks.
The inputs enter at the left edge in a shielded m3 run (grounded m3 rows either side, m4 above): the
lane abuts it to the CTLE's output run.
"""
from __future__ import annotations

from ibris import netlist as NL
from ibris.layout import blocks as B
from ibris.layout import gen
from ibris.layout.gen import unit
from ibris.layout.geom import Cell, snap

CELL = "latch_gain"
SHIELDED = ["inp", "inn"]
RUN_ORDER = ["inn", "inp"]       # the input run's signal rows, bottom to top (mirrored in the lane)
# pins: the lane mirrors the latch top to bottom, so "t" here faces down there (towards the DCC/bias)
PINS = {"outp": [("r", 0.6)], "outn": [("r", 0.4)], "ibias": [("t", 0.3)], "vdcc": [("t", 0.6)],
        "vdref": [("t", 0.8)], "vdd": [("b", 0.5), ("r", 0.9)], "vss": [("t", 0.1), ("r", 0.1)]}


def build(params: dict) -> Cell:
    return gen.with_retries(CELL, lambda gap: _build(params, gap))


def _build(params: dict, gap: float) -> Cell:
    nl = gen.Netlist(NL.ensure(CELL, "lvs"), CELL, params)
    nl.check_buildable()
    cell = Cell(CELL)
    L = lambda n: nl.mos(n)[5]  # noqa: E731

    def nin(c, x, y):       # input pair (2-D common centroid), cross pair and duty-trim pair
        # inn's gate bar on top of each pair row, inp's below (see the input run below)
        rows = [B.RowSpec(r, L("XM1"), top_gate=nl.mos("XM2")[1]) for r in gen.cc_rows(nl, "XM1", "XM2", 5.0)]
        # cross pair: each drain is the other's gate; outn's track above, outp's below the diffusion
        d3, g3, s3 = nl.mos("XM3")[:3]
        rows += [B.RowSpec(r, L("XM3"), sides={d3: "t", g3: "b", s3: "b"}) for r in gen.cc_rows(nl, "XM3", "XM4")]
        rows += [B.RowSpec(r, L("XM5")) for r in gen.cc_rows(nl, "XM5", "XM6")]
        return B.mos_block(c, "nin", "n", x, y, rows, "vss")

    def ntail(c, x, y):     # every ibias mirror (L = lat_lb) in one row set, plus the transconductor
        tails = unit(nl, "XMT", 6.0, units=2)
        rows = [B.RowSpec([tails[0]] + unit(nl, "XMB") + unit(nl, "XMN9") + unit(nl, "XMTC")
                          + unit(nl, "XMTX") + [tails[1]], L("XMT")),
                B.RowSpec(unit(nl, "XMX"), L("XMX")),
                B.RowSpec(unit(nl, "XNE"), L("XNE"))]
        return B.mos_block(c, "ntail", "n", x, y, rows, "vss")

    def pl(c, x, y):        # pfet loads: the cm feed mirror (fb) and the CMFB mirror (xd)
        px = unit(nl, "XMPX", 9.0, units=2)
        rows = [B.RowSpec([px[0]] + unit(nl, "XMP9", 9.0) + [px[1]], L("XMPX")),
                B.RowSpec(unit(nl, "XMPF", 9.0) + unit(nl, "XMBL", 9.0), L("XMPF")),
                B.RowSpec(unit(nl, "XPE"), L("XPE"))]
        return B.mos_block(c, "pl", "p", x, y, rows, "vdd")

    ch = lambda n, t: gen.chain(nl, n, t)  # noqa: E731

    def r0p35(c, x, y):
        t = 25.0
        groups = [[ch("XRS1", t), ch("XRS2", t)], [ch("XRIN", t), ch("XRZ", t)], [ch("XRX", t)]]
        return B.res_block(c, "r0p35", x, y, "0p35", groups, "vss")

    def r0p69(c, x, y):
        return B.res_block(c, "r0p69", x, y, "0p69", [[ch("XRL1", 8.0), ch("XRL2", 8.0)]], "vss")

    placed = gen.pack_with_caps(cell, nl, [nin, ntail, pl, r0p35, r0p69], gap=gap)
    nl.missing()
    # the input run reaches over the input pair: the hook-ups to its gate tracks stay short
    # between the pair's two rows: inn (the run's lower signal) drops to the lower row's top gate
    # track, inp (the upper one) rises to the upper row's bottom gate track. The lane mirrors the latch
    # (top to bottom), so there the run reads inp below inn, as the CTLE's outp below outn.
    nb = next(b for b in placed if b.name == "nin")
    r0, r1 = nb.rows[0], nb.rows[1]
    run = gen.Shield("l", RUN_ORDER, reach=snap((nb.box.x0 + nb.box.x1) / 2),
                     y=snap((r0.diff.y1 + r1.diff.y0) / 2))
    gen.assemble(cell, nl, placed, pins=PINS, shields=[run])
    return cell
