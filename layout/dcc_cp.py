"""Layout generator of dcc_cp (schematic design/dcc_cp/dcc_cp.sch, netlisted to
build/netlist/lvs/dcc_cp.spice; sizes dcc_* from design/params.spice).

Blocks: the long-L current sources (the ibias diode XMB, the timer source XTM, the pump's DN pair
XMDN/XMN1 as a common centroid) in one p-tap ring; the UP pair XMP0/XMUP as a common centroid in an
n-well ring; the steering switches, inverters, hold and pass gates in their own rings; the divider
res_high_po with dummies; MIMs over the blocks (the loop capacitor XCL, larger than any block, as a
block of its own).
"""
from __future__ import annotations

from ibris.layout import blocks as B
from ibris.layout import gen
from ibris.layout.gen import unit
from ibris.layout.geom import Cell

CELL = "dcc_cp"
PINS = {"out": [("t", 0.3)], "en": [("t", 0.5)], "pd": [("t", 0.6)], "ibias": [("t", 0.8)],
        "vdcc": [("t", 0.4)], "vdref": [("t", 0.7)], "vdd": [("l", 0.3), ("r", 0.3)],
        "vss": [("l", 0.7), ("r", 0.7)]}


def build(params: dict) -> Cell:
    return gen.with_retries(CELL, lambda gap: _build(params, gap))


def _build(params: dict, gap: float) -> Cell:
    nl, cell, L = gen.open_cell(CELL, params)

    def nlong(c, x, y):     # the pump's DN sources (common centroid) and the other long nfets
        rows = [B.RowSpec(r, L("XMDN")) for r in gen.cc_rows(nl, "XMDN", "XMN1", 4.0)]
        rows += [B.RowSpec(unit(nl, "XMB", 8.0) + unit(nl, "XTM"), L("XMB"))]
        return B.mos_block(c, "nlong", "n", x, y, rows, "vss")

    def plong(c, x, y):     # the pump's UP sources
        rows = [B.RowSpec(r, L("XMP0")) for r in gen.cc_rows(nl, "XMP0", "XMUP", 4.0)]
        return B.mos_block(c, "plong", "p", x, y, rows, "vdd")

    def nsw(c, x, y):
        rows = [B.RowSpec(unit(nl, "XSD1") + unit(nl, "XSD2"), 0.15, top_gate=nl.mos("XSD1")[1]),
                B.RowSpec(unit(nl, "XIN1") + unit(nl, "XTGN"), 0.15),
                B.RowSpec(unit(nl, "XHN") + unit(nl, "XTI1"), 0.15),
                B.RowSpec(unit(nl, "XPGN") + unit(nl, "XTI3"), 0.15),
                B.RowSpec(unit(nl, "XDIS") + unit(nl, "XPDI"), 0.15)]
        return B.mos_block(c, "nsw", "n", x, y, rows, "vss")

    def psw(c, x, y):
        rows = [B.RowSpec(unit(nl, "XSU1") + unit(nl, "XSU2"), 0.15, top_gate=nl.mos("XSU1")[1]),
                B.RowSpec(unit(nl, "XIP1") + unit(nl, "XTGP"), 0.15),
                B.RowSpec(unit(nl, "XHP") + unit(nl, "XTI2"), 0.15),
                B.RowSpec(unit(nl, "XPGP") + unit(nl, "XTI4"), 0.15),
                B.RowSpec(unit(nl, "XRT1") + unit(nl, "XRT2"), 0.15),
                B.RowSpec(unit(nl, "XPDP"), 0.15)]
        return B.mos_block(c, "psw", "p", x, y, rows, "vdd")

    def res(c, x, y):
        return B.res_block(c, "r0p35", x, y, "0p35", [[gen.chain(nl, "XRR1", 20.0)], [gen.chain(nl, "XRR2", 20.0)]],
                           "vss")

    placed = gen.pack_with_caps(cell, nl, [nlong, plong, nsw, psw, res], gap=gap)
    nl.missing()
    gen.assemble(cell, nl, placed, pins=PINS)
    return cell
