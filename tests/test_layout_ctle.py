"""ctle_r2r layout (layout/ctle_r2r.py) from the xschem schematic (build/netlist/lvs/ctle_r2r.spice) and
design/params.spice: DRC 0 in both decks,
LVS against the schematic with numbers, PEX netlist with the schematic's interface, shielded outputs,
and a planted short between the outputs that LVS must catch.

If a size in design/params.spice cannot be drawn (a res_high_po below 0.51 um), the generator must refuse
with a one-line error naming the devices; the rest of the cell is then checked on a preview (those
resistors drawn at the minimum), where LVS may differ only in those devices' L.
"""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import pytest

from ibris.errors import IbrisError
from ibris.layout import cells, flows, resolve
from layout_faults import bridge

CELL = "ctle_r2r"
TAG = "_test"


@pytest.fixture(scope="module")
def ctle():
    src = cells.find(CELL)
    unbuildable: list[str] = []
    try:
        cell = flows.generate(src)
    except IbrisError as e:
        m = re.search(r"not buildable: (.*) -- ", str(e))
        assert m, f"generator error other than an unbuildable size: {e}"
        unbuildable = re.findall(r"(X\w+) \(", m.group(1))
        mp = pytest.MonkeyPatch()
        mp.setenv("IBRIS_LAYOUT_PREVIEW", "1")
        try:
            cell = flows.generate(src)
        finally:
            mp.undo()
    lay = flows.layout(CELL, cell=cell, tag=TAG)
    return {"cell": cell, "unbuildable": unbuildable, "layout": lay,
            "drc": flows.drc(CELL, tag=TAG, force=True), "lvs": flows.lvs(CELL, tag=TAG, force=True),
            "pex": flows.pex(CELL, tag=TAG, force=True), "check": flows.layout_check(CELL, tag=TAG, force=True)}


def _copy(cell):
    return dataclasses.replace(cell, rects=list(cell.rects), pins=list(cell.pins), notes=dict(cell.notes))


def test_layout_check_finds_rings_and_shields(ctle):
    v = ctle["check"]
    assert v["ok"], v["errors"]
    assert set(v["shielded"]) == {"outp", "outn"}


def test_removed_shield_fails_the_layout_check(ctle):
    c = _copy(ctle["cell"])
    plate = max((r for r in c.rects if r.layer == "m4" and r.net == "vss"), key=lambda r: r.w * r.h)
    c.rects.remove(plate)
    flows.layout(CELL, cell=c, tag="_fault_shield")
    v = flows.layout_check(CELL, tag="_fault_shield", force=True)
    assert not v["ok"] and any("metal4 over" in e for e in v["errors"]), v["errors"]


def test_unbuildable_sizes_are_refused_by_name(ctle):
    for dev in ctle["unbuildable"]:
        assert dev.startswith("XR"), dev   # only resistors can be too short to draw


def test_ctle_is_drc_clean_in_both_decks(ctle):
    d = ctle["drc"]
    assert d["magic_errors"] == 0, d["magic_rules"]
    assert d["klayout"] == 0, d["klayout_rules"]


def test_ctle_lvs(ctle):
    v = ctle["lvs"]
    assert v["devices"][0] == v["devices"][1] > 0 and v["nets"][0] == v["nets"][1]
    if not ctle["unbuildable"]:
        assert v["ok"], v["errors"]
    else:
        # the only differences: the L of the devices drawn at the minimum
        names = {d.lstrip("X") for d in ctle["unbuildable"]}
        for e in v["errors"]:
            assert e.startswith("property mismatch"), e
            assert any(f":{n}\"" in e for n in names), e


def test_ctle_pex_keeps_the_interface(ctle):
    text = Path(ctle["pex"]["netlist"]).read_text()
    ports = resolve.ports(cells.find(CELL).schematic, CELL)
    assert f".subckt {CELL} {' '.join(ports)}" in text and f".ends {CELL}" in text
    assert ctle["pex"]["capacitors"] > 100 and ctle["pex"]["resistors"] > 100


def test_ctle_has_rings_shields_and_boundary_pins(ctle):
    notes = ctle["layout"]["notes"]
    kinds = {b["name"]: b for b in notes["blocks"]}
    assert all(b["ring"] for b in kinds.values())
    assert any(b["kind"] == "n" and b["ring"] == "vss" for b in kinds.values())
    assert any(b["kind"] == "p" and b["ring"] == "vdd" for b in kinds.values())
    shielded = {s["net"] for s in notes["shields"]}
    assert {"outp", "outn"} <= shielded
    x0, y0, x1, y1 = ctle["layout"]["bbox_um"]
    for name, p in ctle["layout"]["pins"].items():
        l, b, r, t = p["rect_um"]
        assert min(l - x0, b - y0, x1 - r, y1 - t) < 0.5, f"pin {name} is not on the boundary"


def test_ctle_area_is_measured(ctle):
    # the lane's budget is the checker's (build/layout/rx_lane/layout.json); here: measured at all
    assert ctle["layout"]["area_um2"] > 0


def test_shorted_outputs_fail_lvs(ctle):
    c = _copy(ctle["cell"])
    bar = bridge(c.rects, "outp", "outn")
    assert bar is not None, "no place to plant the short"
    c.rects.append(bar)
    flows.layout(CELL, cell=c, tag="_fault_outshort")
    v = flows.lvs(CELL, tag="_fault_outshort", force=True)
    assert not v["ok"]
    assert any("net" in e or "device" in e or "pins" in e for e in v["errors"] if not e.startswith("property")), \
        v["errors"]
