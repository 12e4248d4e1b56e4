"""Layout generator of cml2cmos (schematic design/cml2cmos/cml2cmos.sch, netlisted to
build/netlist/lvs/cml2cmos.spice; sizes c2c_* from design/params.spice).

Two mirrored halves (A: inp -> out, B: inn -> outb) stage by stage in the same rows, so both paths see
the same surroundings: the nfets in a p-tap ring, the pfets in an n-well ring, one row per stage.
"""
from __future__ import annotations

from ibris.layout import blocks as B
from ibris.layout import gen
from ibris.layout.gen import unit
from ibris.layout.geom import Cell

CELL = "cml2cmos"
PINS = {"inp": [("l", 0.6)], "inn": [("l", 0.4)], "out": [("b", 0.4)], "outb": [("b", 0.6)],
        "vdd": [("t", 0.5)], "vss": [("l", 0.1), ("b", 0.1)]}
STAGES = [("1A", "1B"), ("2A", "2B"), ("XA", "XB"), ("3A", "3B"), ("4A", "4B")]


def build(params: dict) -> Cell:
    return gen.with_retries(CELL, lambda gap: _build(params, gap))


def _build(params: dict, gap: float) -> Cell:
    nl, cell, _ = gen.open_cell(CELL, params)

    def half(kind: str, bulk: str):
        def mk(c, x, y):
            rows = []
            # stage rows: (1), (2), (X + 3: both driven by a2/b2), (4); the keepers get a row of their
            # own where their L differs from stage 3's (one L a row)
            same_l = nl.mos(f"X{kind}XA")[5] == nl.mos(f"X{kind}3A")[5]
            groups = ([[STAGES[0]], [STAGES[1]], [STAGES[2], STAGES[3]], [STAGES[4]]] if same_l
                      else [[st] for st in STAGES])
            for grp in groups:
                us = []
                for a, b in grp:
                    us = unit(nl, f"X{kind}{a}", 4.0) + us + unit(nl, f"X{kind}{b}", 4.0)
                # the latch pair XA/XB: each drain is the other's gate -> a2 above, b2 below the diffusion
                ga, gb = nl.mos(f"X{kind}XA")[1], nl.mos(f"X{kind}XB")[1]
                sides = {ga: "t", gb: "b"} if STAGES[2] in grp else None
                rows.append(B.RowSpec(us, nl.mos(f"X{kind}{grp[0][0]}")[5], sides=sides,
                                      top_gate=ga if sides else None))
            return B.mos_block(c, f"{kind.lower()}fets", kind.lower(), x, y, rows, bulk)
        return mk

    placed = gen.pack_with_caps(cell, nl, [half("N", "vss"), half("P", "vdd")], gap=gap)
    nl.missing()
    gen.assemble(cell, nl, placed, pins=PINS)
    return cell
