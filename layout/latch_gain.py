"""Layout generator of latch_gain (schematic design/latch_gain/latch_gain.sch, netlisted to
build/netlist/lvs/latch_gain.spice; sizes lat_*/c2c_* from design/params.spice).

Blocks: the input pair XM1/XM2 as a 2-D common centroid with dummies, the cross pair and the duty-trim
pair as common centroids, every ibias tail (XMT, XMTX, XMTC, XMN9, XMB) in one matched mirror row set
with dummies, the pfet loads in an n-well ring, res_high_po arrays with dummies, MIMs over the blocks.
The offset-trim DAC (sign-magnitude): its weights XOD0..XOD3 (the same L and unit finger width) in one
row set of their own with dummies, each row symmetric, with the sign's steering switches (XOSP/XOSN) in
the same ring; the bit switches (inverter, transmission gate, pull-down per bit) and the sign's inverter
in small n and p blocks beside it, one row per bit.
The inputs enter at the left edge in a shielded m3 run (grounded m3 rows either side, m4 above): the
lane abuts it to the CTLE's output run.
"""
from __future__ import annotations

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
# the trim code on the bottom edge: the lane's top, where it takes them straight to its own boundary
OS = [f"os{k}" for k in range(5)]
PINS.update({n: [("b", 0.15 + 0.06 * k)] for k, n in enumerate(OS)})


def build(params: dict) -> Cell:
    return gen.with_retries(CELL, lambda gap: _build(params, gap))


def _build(params: dict, gap: float) -> Cell:
    nl, cell, L = gen.open_cell(CELL, params)

    def nin(c, x, y):       # input pair (2-D common centroid), cross pair and duty-trim pair
        # inn's gate bar on top of each pair row, inp's below (see the input run below)
        # (their tracks stay outside the diffusion: the input run finds its free rows between them)
        rows = [B.RowSpec(r, L("XM1"), top_gate=nl.mos("XM2")[1], inside=False)
                for r in gen.cc_rows(nl, "XM1", "XM2", 5.0)]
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

    # the offset-trim DAC (sign-magnitude): weights XOD<k> of 2^k unit fingers, steered by the sign into
    # outp (XOSP<k>) or outn (XOSN<k>); the bits are read from the schematic
    bits = sorted(int(n[3:]) for n in nl.dev if n.startswith("XOD") and n[3:].isdigit())
    sgn, sgnb = nl.mos("XOIS")[1], nl.mos("XOIS")[0]

    def ndac(c, x, y):      # the weights and their steering switches in one ring
        # unit fingers (W = lat_wos, L = lat_los), one gate net per weight, so two weights a row: the
        # largest with the smallest, each row symmetric about its centre; dummies at the row ends
        wf = nl.mos(f"XOD{bits[0]}")[4]
        u = lambda k, n=1: unit(nl, f"XOD{k}", wf, units=n)  # noqa: E731
        rows = []
        for lo, hi in zip(bits[:len(bits) // 2], bits[::-1]):
            a, b_ = u(hi, 2), u(lo, 2) if nl.mos(f"XOD{lo}")[4] >= 2 * wf - 1e-9 else u(lo)
            rows.append(B.RowSpec([a[0]] + b_ + [a[1]], L(f"XOD{hi}")))
        if len(bits) % 2:
            rows.append(B.RowSpec(u(bits[len(bits) // 2], 2), L(f"XOD{bits[len(bits) // 2]}")))
        # steering: the sign above, its complement below; outp's track below, outn's above the diffusion
        outp, outn = nl.mos(f"XOSP{bits[0]}")[0], nl.mos(f"XOSN{bits[0]}")[0]
        half = (len(bits) + 1) // 2
        for grp, extra in ((bits[:half], unit(nl, "XOIS")), (bits[half:], [])):
            # the sign's inverter (its nfet) with the first half of the switches it drives
            us = [v for k in grp for v in unit(nl, f"XOSP{k}") + unit(nl, f"XOSN{k}")] + extra
            rows.append(B.RowSpec(us, L(f"XOSP{grp[0]}"), top_gate=sgn,
                                  sides={sgn: "t", sgnb: "b", outp: "b", outn: "t"}))
        return B.mos_block(c, "ndac", "n", x, y, rows, "vss")

    # the bit switches, one row per bit (two gate nets a row: os_k above, osb_k below): the inverter
    # making osb_k, the transmission gate passing ibias to og_k, the pull-down of og_k
    def nsw(c, x, y):
        rows = []
        for k in bits:
            os_, osb, og = nl.mos(f"XOI{k}")[1], nl.mos(f"XOI{k}")[0], nl.mos(f"XOOF{k}")[0]
            rows.append(B.RowSpec(unit(nl, f"XOTN{k}") + unit(nl, f"XOOF{k}") + unit(nl, f"XOI{k}"),
                                  L(f"XOI{k}"), top_gate=os_,
                                  sides={os_: "t", og: "t", osb: "b", nl.mos(f"XOTN{k}")[0]: "b"}))
        return B.mos_block(c, "nsw", "n", x, y, rows, "vss")

    def psw(c, x, y):       # the same per bit (inverter, pfet of the transmission gate), the sign's inverter
        rows = []
        for k in bits:
            os_, osb, og = nl.mos(f"XOP{k}")[1], nl.mos(f"XOP{k}")[0], nl.mos(f"XOTP{k}")[2]
            rows.append(B.RowSpec(unit(nl, f"XOTP{k}") + unit(nl, f"XOP{k}"), L(f"XOP{k}"), top_gate=os_,
                                  sides={os_: "t", og: "t", osb: "b", nl.mos(f"XOTP{k}")[0]: "b"}))
        rows.append(B.RowSpec(unit(nl, "XOPS"), L("XOPS")))
        return B.mos_block(c, "psw", "p", x, y, rows, "vdd")

    ch = lambda n, t: gen.chain(nl, n, t)  # noqa: E731

    def r0p35(c, x, y):
        t = 25.0
        groups = [[ch("XRS1", t), ch("XRS2", t)], [ch("XRIN", t), ch("XRZ", t)], [ch("XRX", t)]]
        return B.res_block(c, "r0p35", x, y, "0p35", groups, "vss")

    def r0p69(c, x, y):
        return B.res_block(c, "r0p69", x, y, "0p69", [[ch("XRL1", 8.0), ch("XRL2", 8.0)]], "vss")

    # the trim cluster: the switch blocks beside the DAC legs (the og_k hook-ups stay short)
    trim = gen.row([nsw, psw, ndac], gap=gap)
    trim.__name__ = "trim"
    # the input pair first (bottom left): the shielded input run from the left edge stays short
    placed = gen.pack_with_caps(cell, nl, [ntail, pl, r0p35, r0p69, trim], gap=gap, first=[nin])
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
