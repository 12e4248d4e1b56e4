"""Layout generator of bias_cgm (schematic design/bias_cgm/bias_cgm.sch, netlisted to
build/netlist/lvs/bias_cgm.spice; sizes bias_* from design/params.spice).

Blocks: the 1 + 8 pnp as a 3 x 3 common centroid (XQ1 in the middle, the eight XQ2* around it) in a
p-tap ring; the core pfet mirror (every pg-gated L=bias_lp device: XP1, XP2, the outputs XPO0..3 and
XPB) interleaved with dummies in an n-well ring, with the other L=2 pfets; the cascodes; the error
amplifier's input pair XMA1/XMA2 as a 2-D common centroid; the nfet mirrors; the start-up and power-down
switches; res_high_po with dummies; MIMs over the blocks.
"""
from __future__ import annotations

from ibris.layout import blocks as B
from ibris.layout import gen
from ibris.layout.gen import unit
from ibris.layout.geom import Cell

CELL = "bias_cgm"
PINS = {"pd": [("t", 0.2)], "ib0": [("t", 0.4)], "ib1": [("t", 0.55)], "ib2": [("t", 0.7)],
        "ib3": [("t", 0.85)], "vdd": [("l", 0.3), ("r", 0.3)], "vss": [("l", 0.7), ("r", 0.7)]}


# the floorplan strip width (None: the smallest near-square box); the lane fits the cell beside the
# latch (layout/rx_lane.py), a strip as wide as that gap (DCC) or a tall narrow column (bias) fits best
PACK_WIDTH: float | None = 110.0


def build(params: dict) -> Cell:
    return gen.with_retries(CELL, lambda gap: _build(params, gap))


def _build(params: dict, gap: float, width: float | None = None) -> Cell:
    width = PACK_WIDTH if width is None else width
    nl, cell, L = gen.open_cell(CELL, params)
    pnps = nl.of_model("pnp_05v5")
    # the one unit whose emitter differs from the others goes in the middle
    emit = {n: nl.pnp(n)[2] for n in pnps}
    count = {e: sum(1 for v in emit.values() if v == e) for e in emit.values()}
    centre = [n for n in pnps if count[emit[n]] == 1]
    ring8 = [n for n in pnps if n not in centre]
    if len(pnps) != 9 or len(centre) != 1:
        raise ValueError(f"{CELL}: expected 1 + 8 pnp, found {pnps}")
    c_net, b_net, _, size = nl.pnp(centre[0])

    def qarr(c, x, y):
        order = ring8[:3], ring8[3:4] + centre + ring8[4:5], ring8[5:]
        devs = [[(n, emit[n]) for n in r] for r in order]
        return B.pnp_block(c, "pnp", x, y, devs, b_net, c_net, size=size)

    def pcore(c, x, y):     # every pg-gated L=lp pfet: the core pair in the middle, outputs around
        po = [unit(nl, f"XPO{k}", 10.0, units=2) for k in range(4)]
        p1, p2 = unit(nl, "XP1", 10.0, units=2), unit(nl, "XP2", 10.0, units=2)
        rows = [B.RowSpec([po[0][0], po[1][0], p1[0], p2[0], po[2][0], po[3][0]], L("XP1")),
                B.RowSpec([po[3][1], po[2][1], p2[1], p1[1], po[1][1], po[0][1]] + unit(nl, "XPB", 10.0), L("XP1")),
                B.RowSpec(unit(nl, "XPB2") + unit(nl, "XPT"), L("XPB2")),
                B.RowSpec(unit(nl, "XMA3") + unit(nl, "XMA4"), L("XMA3"))]
        return B.mos_block(c, "pcore", "p", x, y, rows, "vdd")

    def pcas(c, x, y):      # cascodes (gate pc)
        pco = [unit(nl, f"XPCO{k}", 10.0) for k in range(4)]
        rows = [B.RowSpec(pco[0] + unit(nl, "XPC1", 10.0) + pco[1], L("XPC1")),
                B.RowSpec(pco[2] + unit(nl, "XPC2", 10.0) + pco[3], L("XPC1"))]
        return B.mos_block(c, "pcas", "p", x, y, rows, "vdd")

    def psw(c, x, y):       # start-up and power-down pfets
        rows = [B.RowSpec(unit(nl, "XPDI1") + unit(nl, "XPD1") + unit(nl, "XPD4"), L("XPDI1"),
                          top_gate=nl.mos("XPD1")[1]),
                B.RowSpec(unit(nl, "XSU1"), L("XSU1"), dummies=0)]
        return B.mos_block(c, "psw", "p", x, y, rows, "vdd")

    def nin(c, x, y):       # error amplifier input pair (2-D common centroid) and its tail
        rows = [B.RowSpec(r, L("XMA1")) for r in gen.cc_rows(nl, "XMA1", "XMA2", 10.0)]
        rows += [B.RowSpec(unit(nl, "XMAT") + unit(nl, "XMTB"), L("XMAT"))]
        return B.mos_block(c, "nin", "n", x, y, rows, "vss")

    def nmir(c, x, y):      # vbn mirrors, start-up, power-down nfets
        rows = [B.RowSpec(unit(nl, "XMNB") + unit(nl, "XMNC") + unit(nl, "XSU2", 8.0), L("XMNB")),
                B.RowSpec(unit(nl, "XSU3"), L("XSU3")),
                B.RowSpec(unit(nl, "XPDI2") + unit(nl, "XPD2") + unit(nl, "XPD3"), L("XPDI2"))]
        return B.mos_block(c, "nmir", "n", x, y, rows, "vss")

    def r0p69(c, x, y):
        return B.res_block(c, "r0p69", x, y, "0p69", [[gen.chain(nl, "XR1", 1e9, even=False)]], "vss")

    def r0p35(c, x, y):
        return B.res_block(c, "r0p35", x, y, "0p35", [[gen.chain(nl, "XRB", 20.0)]], "vss")

    placed = gen.pack_with_caps(cell, nl, [qarr, pcore, pcas, psw, nin, nmir, r0p69, r0p35], gap=gap,
                                width=width)
    nl.missing()
    gen.assemble(cell, nl, placed, pins=PINS)
    return cell
