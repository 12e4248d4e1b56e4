"""Layout generator of dcc_cp (schematic design/dcc_cp/dcc_cp.sch, netlisted to
build/netlist/lvs/dcc_cp.spice; sizes dcc_* from design/params.spice).

Blocks: the long-L current sources (the ibias diode XMB, the timer source XTM, the pump's DN pair
XMDN/XMN1 as a common centroid) in one p-tap ring; the UP pair XMP0/XMUP as a common centroid in an
n-well ring, with the follower's pfet mirror XMFL1/XMFL2 (common centroid); the follower's input pair
XMF1/XMF2 as a 2-D common centroid in its own p-tap ring (its tail XMFT with the long nfets); the steering switches, inverters, hold and pass gates in their own rings; the divider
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


# the floorplan strip width (None: the smallest near-square box); the lane fits the cell beside the
# latch (layout/rx_lane.py), a strip as wide as that gap (DCC) or a tall narrow column (bias) fits best
PACK_WIDTH: float | None = None


def build(params: dict) -> Cell:
    return gen.with_retries(CELL, lambda gap: _build(params, gap))


def _build(params: dict, gap: float, width: float | None = None) -> Cell:
    width = PACK_WIDTH if width is None else width
    nl, cell, L = gen.open_cell(CELL, params)

    def nlong(c, x, y):     # the pump's DN sources (common centroid) and the other long nfets
        rows = [B.RowSpec(r, L("XMDN")) for r in gen.cc_rows(nl, "XMDN", "XMN1", 4.0)]
        rows += [B.RowSpec(unit(nl, "XMB", 8.0) + unit(nl, "XTM") + unit(nl, "XMFT", 8.0), L("XMB"))]
        return B.mos_block(c, "nlong", "n", x, y, rows, "vss")

    def plong(c, x, y):     # the pump's UP sources, the follower's pfet mirror (common centroid)
        rows = [B.RowSpec(r, L("XMP0")) for r in gen.cc_rows(nl, "XMP0", "XMUP", 4.0)]
        rows += [B.RowSpec(r, L("XMFL1")) for r in gen.cc_rows(nl, "XMFL1", "XMFL2", 4.0)]
        return B.mos_block(c, "plong", "p", x, y, rows, "vdd")

    def nfol(c, x, y):      # the follower's input pair (vdcc -> vdm): 2-D common centroid, dummies
        # XMF2 is a diode (vdm): its gate bar on top with the drains, vdcc's below
        rows = [B.RowSpec(r, L("XMF1"), top_gate=nl.mos("XMF2")[1]) for r in gen.cc_rows(nl, "XMF1", "XMF2", 4.0)]
        return B.mos_block(c, "nfol", "n", x, y, rows, "vss")

    # the switches, inverters, hold and pass gates: every other fet, n and p each in their own ring, a
    # few devices a row (at most two gate nets a row), read from the schematic so a changed switch set
    # is placed as it is
    long_ = {"XMB", "XTM", "XMFT", "XMDN", "XMN1", "XMP0", "XMUP", "XMFL1", "XMFL2", "XMF1", "XMF2"}

    def switch_rows(kind: str, bulk: str, per_row: int = 3) -> list:
        names = [n for n in nl.dev if n not in long_ and nl.dev[n][1].endswith(f"{kind}fet_01v8")
                 and nl.mos(n)[3] == bulk]
        names.sort(key=lambda n: (nl.mos(n)[1], nl.mos(n)[2], n))      # by gate, then source
        rows: list[list[str]] = []
        for n in names:
            g = nl.mos(n)[1]
            for r in rows:
                gates = {nl.mos(m)[1] for m in r} | {g}
                sd = {x for m in r + [n] for x in (nl.mos(m)[0], nl.mos(m)[2])}
                if len(r) < per_row and len(gates) <= 2 and not gates & sd \
                        and nl.mos(r[0])[5] == nl.mos(n)[5]:
                    r.append(n)
                    break
            else:
                rows.append([n])
        return [B.RowSpec([u for n in r for u in unit(nl, n)], nl.mos(r[0])[5], top_gate=nl.mos(r[0])[1])
                for r in rows]

    def nsw(c, x, y):
        return B.mos_block(c, "nsw", "n", x, y, switch_rows("n", "vss"), "vss")

    def psw(c, x, y):
        return B.mos_block(c, "psw", "p", x, y, switch_rows("p", "vdd"), "vdd")

    # the hold pfets have their body on vdref (no body effect at 0.6 VDD): a well of their own
    def pswr(c, x, y):
        return B.mos_block(c, "pswr", "p", x, y, switch_rows("p", "vdref"), "vdref")

    bodies = {nl.mos(n)[3] for n in nl.dev if nl.dev[n][1].endswith("fet_01v8")}
    if not bodies <= {"vss", "vdd", "vdref"}:
        raise ValueError(f"dcc_cp: fets with a body the generator does not place: {sorted(bodies)}")

    # the divider's res_high_po (every one the schematic has, one array per width)
    rkeys = sorted({nl.dev[n][1].rsplit("_", 1)[-1] for n in nl.of_model("res_high_po")})

    def resk(k):
        def mk(c, x, y):
            devs = sorted(n for n in nl.of_model("res_high_po") if nl.dev[n][1].endswith(k))
            return B.res_block(c, f"r{k}", x, y, k, [[gen.chain(nl, n, 20.0)] for n in devs], "vss")
        mk.__name__ = f"r{k}"
        return mk

    placed = gen.pack_with_caps(cell, nl, [nlong, plong, nfol, nsw, psw, pswr] + [resk(k) for k in rkeys], gap=gap,
                                width=width)
    nl.missing()
    gen.assemble(cell, nl, placed, pins=PINS)
    return cell
