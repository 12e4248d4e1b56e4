"""Layout generator of ctle_r2r (schematic design/ctle_r2r/ctle_r2r.sch, netlisted to
build/netlist/lvs/ctle_r2r.spice; sizes from design/params.spice).

Every device's nets and size are read from the schematic with its parameters resolved, so a re-sizing
moves the layout with it; only the grouping (which device goes into which block, in which order) is
written here. Blocks (ibris.layout.blocks): transistor groups in tap rings (n-well rings for PMOS),
res_high_po arrays with dummies in p-tap rings, MIMs over the blocks; the nets between blocks are
routed on m3/m4 (ibris.layout.route); outp/outn leave at the right edge in a shielded m3 run (grounded
m3 rows either side, grounded m4 above) that the lane continues to the latch, and at the left edge in
a second shielded run (the lane's ctle_outp/ctle_outn ports).
"""
from __future__ import annotations

from ibris.layout import blocks as B
from ibris.layout import gen
from ibris.layout.gen import unit
from ibris.layout.geom import Cell, snap

CELL = "ctle_r2r"
SHIELDED = ["outp", "outn"]      # the layout check asserts their shields
PACK_WIDTH = 100.0       # the floorplan strip width: the lane puts the latch and the bias/DCC at its right
# source/drain tracks over the diffusion (blocks.mos_block inside): off here, the denser blocks leave the
# router too little m3/m4 beside the MIMs (no floorplan routed)
INSIDE = False


def build(params: dict) -> Cell:
    # the narrow strip the lane wants first, then wider channels, then a near-square floorplan
    tries = [(1.4, PACK_WIDTH), (2.1, PACK_WIDTH), (1.4, None), (2.8, None)]
    return gen.with_retries(CELL, lambda t: _build(params, *t), tries)


def _build(params: dict, gap: float, width: float | None = PACK_WIDTH, inside: bool | None = None) -> Cell:
    nl, cell, L = gen.open_cell(CELL, params)
    inside = INSIDE if inside is None else inside

    def mos_block(*a, **k):
        return B.mos_block(*a, inside=inside, **k)

    # ---------------------------------------------------------------- NMOS
    def nin(c, x, y):       # n input pair + bypass switches (same drains/sources): 2-D common centroid
        a = unit(nl, "XMN1", units=4, wf_max=5.0)
        b = unit(nl, "XMN2", units=4, wf_max=5.0)
        ya = unit(nl, "XBYN1", units=4, wf_max=10.0)
        yb = unit(nl, "XBYN2", units=4, wf_max=10.0)
        r1, r2 = B.abba(a, b)
        s1, s2 = B.abba(ya, yb)
        return mos_block(c, "nin", "n", x, y, [B.RowSpec(r1, L("XMN1")), B.RowSpec(r2, L("XMN1")),
                                                  B.RowSpec(s1, L("XBYN1")), B.RowSpec(s2, L("XBYN1"))], "vss")

    def nmir(c, x, y):      # every L=lb nfet mirrors ibias: one gate net, sources on vss
        nb = B.abba(unit(nl, "XMNB1", units=4, wf_max=11.0), unit(nl, "XMNB2", units=4, wf_max=11.0))
        tn = B.abba(unit(nl, "XMTN1", units=4, wf_max=11.5), unit(nl, "XMTN2", units=4, wf_max=11.5))
        bias = [unit(nl, n, wf_max=12.0) for n in ("XMB1", "XMB7", "XMB0", "XMB5", "XMB12", "XMC0")]
        rows = [B.RowSpec(nb[0] + bias[0] + bias[2], L("XMNB1")),
                B.RowSpec(nb[1] + bias[1] + bias[3], L("XMNB1")),
                B.RowSpec(tn[0] + bias[4], L("XMTN1")), B.RowSpec(tn[1] + bias[5], L("XMTN1"))]
        return mos_block(c, "nmir", "n", x, y, rows, "vss")

    def nsw(c, x, y):       # nfet switches, cascodes, decode
        rows = [
            B.RowSpec(unit(nl, "XSXN") + unit(nl, "XSXPN") + unit(nl, "XSYN") + unit(nl, "XSYPN"), 0.15,
                      top_gate=nl.mos("XSXN")[1]),
            B.RowSpec(unit(nl, "XSBN3") + unit(nl, "XSBN4") + unit(nl, "XSBP1") + unit(nl, "XSBP2"), 0.15),
            B.RowSpec(unit(nl, "XIX1") + unit(nl, "XIY1"), 0.15),
            B.RowSpec(unit(nl, "XIX3") + unit(nl, "XIY3"), 0.15),
        ]
        return mos_block(c, "nsw", "n", x, y, rows, "vss")

    def nmisc(c, x, y):     # CMFB pair (ABBA), the bypass bias diode, the cascode bias, the ocm MOS cap
        cm = B.abba(unit(nl, "XMC1", units=4, wf_max=6.0), unit(nl, "XMC2", units=4, wf_max=6.0))
        rows = [B.RowSpec(cm[0] + cm[1], L("XMC1"), top_gate=nl.mos("XMC1")[1]),
                B.RowSpec(unit(nl, "XMB11", wf_max=7.0), L("XMB11")),
                B.RowSpec(unit(nl, "XMB4"), L("XMB4")),
                B.RowSpec(unit(nl, "XMCOC", wf_max=10.0), L("XMCOC"), dummies=0, top_gate="-")]
        return mos_block(c, "nmisc", "n", x, y, rows, "vss")

    # ---------------------------------------------------------------- PMOS
    def pbig(c, x, y):      # L=lb pfets on vdd: fixed tops (vbt) and p tails (vbp), with their bias
        pt = B.abba(unit(nl, "XMPT1", units=4, wf_max=6.0), unit(nl, "XMPT2", units=4, wf_max=6.0))
        tp = B.abba(unit(nl, "XMTP1", units=4, wf_max=11.5), unit(nl, "XMTP2", units=4, wf_max=11.5))
        rows = [B.RowSpec(pt[0] + unit(nl, "XMB10", wf_max=9.0), L("XMPT1")),
                B.RowSpec(pt[1] + unit(nl, "XMB8", wf_max=12.0), L("XMPT1")),
                B.RowSpec(tp[0] + unit(nl, "XMB3", wf_max=12.0), L("XMTP1")),
                B.RowSpec(tp[1] + unit(nl, "XMB2", wf_max=12.0), L("XMTP1"))]
        return mos_block(c, "pbig", "p", x, y, rows, "vdd")

    def pmisc(c, x, y):     # fast tops (vcmfb, ABBA) with the CMFB load, bias diodes
        pf = B.abba(unit(nl, "XMPF1", units=4, wf_max=5.0), unit(nl, "XMPF2", units=4, wf_max=5.0))
        rows = [B.RowSpec(pf[0] + unit(nl, "XMC4", wf_max=4.0), L("XMPF1")),
                B.RowSpec(pf[1], L("XMPF1")),
                B.RowSpec(unit(nl, "XMB13", wf_max=8.5), L("XMB13")),
                B.RowSpec(unit(nl, "XMB6"), L("XMB6"))]
        return mos_block(c, "pmisc", "p", x, y, rows, "vdd")

    def psw(c, x, y):       # pfet cascodes, switches, decode
        rows = [
            B.RowSpec(unit(nl, "XSXPP"), 0.15),
            B.RowSpec(unit(nl, "XSBN1") + unit(nl, "XSBN2") + unit(nl, "XSBP3") + unit(nl, "XSBP4")
                      + unit(nl, "XSYPP"), 0.15, top_gate=nl.mos("XSBN1")[1]),
            B.RowSpec(unit(nl, "XIX2") + unit(nl, "XIY2"), 0.15),
            B.RowSpec(unit(nl, "XIX4") + unit(nl, "XIY4"), 0.15),
        ]
        return mos_block(c, "psw", "p", x, y, rows, "vdd")

    def pin_quadrant(c, x, y, k, dev, byp):  # a quarter of the p pair (+ its bypass) in its own well
        d, g, s, b, w, l = nl.mos(dev)
        us = B.split(dev, g, d, s, w / 2, 7.5)                # two quadrants per device
        d2, g2, s2, b2, w2, l2 = nl.mos(byp)
        ub = B.split(byp, g2, d2, s2, w2 / 2, 7.5)
        return mos_block(c, f"pin{k}", "p", x, y, [B.RowSpec(us, l), B.RowSpec(ub, l2)], b)

    def quad(c, x, y):      # four wells, 2-D common centroid (A B / B A)
        qb = gen.bbox([pin_quadrant(Cell("scratch"), 0.0, 0.0, 0, "XMP1", "XBYP1")])
        qw, qh = B.gup(qb.w + 2.1), B.gup(qb.h + 2.1)
        order = (("XMP1", "XBYP1", 0, 0), ("XMP2", "XBYP2", 1, 0), ("XMP2", "XBYP2", 0, 1), ("XMP1", "XBYP1", 1, 1))
        return [pin_quadrant(c, snap(x + dx * qw), snap(y + dy * qh), k, dev, byp)
                for k, (dev, byp, dx, dy) in enumerate(order)]

    # ---------------------------------------------------------------- resistors
    ch = lambda n, t: gen.chain(nl, n, t)  # noqa: E731

    def r1p41(c, x, y):
        t = 30.0
        groups = [[ch("XRIN1", t), ch("XRIN2", t)], [ch("XRUP1", t), ch("XRUP2", t)],
                  [ch("XRIP1", t), ch("XRIP2", t)], [ch("XRDN1", t), ch("XRDN2", t)]]
        return B.res_block(c, "r1p41", x, y, "1p41", groups, "vss")

    def r0p35(c, x, y):
        t = 25.0
        groups = [[ch("XRBN1", t), ch("XRBN2", t)], [ch("XRBP1", t), ch("XRBP2", t)],
                  [ch("XRR1", t)], [ch("XRR2", t)], [ch("XRBYN", t), ch("XRBYP", t)]]
        return B.res_block(c, "r0p35", x, y, "0p35", groups, "vss")

    # ---------------------------------------------------------------- the output cluster
    # everything on outp/outn (the cascodes' drains and the CM-sense resistors) side by side, under the
    # shielded output bus: the unshielded hook-ups stay a few um long; their tracks stay outside the
    # diffusion (inside=False) so the bus finds free rows over the cluster between them
    def nout(c, x, y):
        return mos_block(c, "nout", "n", x, y, [B.RowSpec(r, L("XMNC1"), inside=False)
                                                  for r in gen.cc_rows(nl, "XMNC1", "XMNC2")],
                           "vss")

    def pout(c, x, y):
        return mos_block(c, "pout", "p", x, y, [B.RowSpec(r, L("XMPC1"), inside=False)
                                                  for r in gen.cc_rows(nl, "XMPC1", "XMPC2")],
                           "vdd")

    def rl(c, x, y):
        return B.res_block(c, "rl", x, y, "0p35", [[ch("XRL1", 25.0), ch("XRL2", 25.0)]], "vss")

    def r0p69(c, x, y):
        t = 12.0
        groups = [[ch("XRSN1", t), ch("XRSN2", t)], [ch("XRSP1", t), ch("XRSP2", t)],
                  [ch("XRXN1", t), ch("XRXN2", t)], [ch("XRXP1", t), ch("XRXP2", t)]]
        return B.res_block(c, "r0p69", x, y, "0p69", groups, "vss")

    outc = gen.row([pout, rl, nout], gap=gap)
    outc.__name__ = "outc"
    makers = [pbig, pmisc, psw, quad, nmir, nin, nsw, nmisc, r1p41, r0p35, r0p69]
    placed = gen.pack_with_caps(cell, nl, makers, gap=gap, width=width, top=[outc])
    nl.missing()
    # the output bus: two shielded runs on the same rows over the output cluster, the right one to the
    # latch (the lane continues it), the left one to the lane's ctle_outp/ctle_outn ports; their inner
    # ends leave a gap over the cluster where the router joins them to the cluster's tracks
    cb = gen.bbox([b for b in placed if b.name in ("pout", "rl", "nout")])
    mid = snap((cb.x0 + cb.x1) / 2)
    runs = [gen.Shield("r", list(SHIELDED), reach=snap(mid + 3.5), y=snap((cb.y0 + cb.y1) / 2)),
            gen.Shield("l", list(SHIELDED), reach=snap(mid - 3.5), y=snap((cb.y0 + cb.y1) / 2))]
    pins = {"inp": [("l", 0.45)], "inn": [("l", 0.55)], "bst1": [("l", 0.3)], "bst2": [("l", 0.35)],
            "ibias": [("r", 0.1)], "vdd": [("l", 0.2), ("r", 0.2), ("b", 0.2)],
            "vss": [("l", 0.8), ("r", 0.8), ("b", 0.8)]}
    gen.assemble(cell, nl, placed, pins=pins, shields=runs)
    return cell
