"""The lane's real cells (layout/<cell>.py) and the lane laid out whole (layout/rx_lane.py), from the
xschem schematics and design/params.spice: DRC 0 in both decks, LVS clean against the schematic with
numbers (rx_lane against its hierarchical schematic, no black box), PEX netlists with the schematic's
interface (the lane's runs an operating point in ngspice with the kit library), tap rings and shields
found by the layout check, the lane's area in its layout.json.

Planted faults on copies of rx_lane (each must trip its check, else the test fails): the CTLE outputs
shorted (LVS), a net opened (LVS), a metal3 spacing cut below the rule (DRC, both decks), a transistor
group's tap ring side removed (layout check), the shield plate over the CTLE -> latch bus removed
(layout check).
"""
from __future__ import annotations

import dataclasses
import json
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ibris import paths
from ibris.layout import cells, flows, resolve
from ibris.layout.geom import Rect, q
from layout_faults import bridge

LANE = "rx_lane"
CELLS = ["latch_gain", "cml2cmos", "dcc_cp", "bias_cgm", LANE]   # ctle_r2r: tests/test_layout_ctle.py


def _full(cell: str) -> dict:
    v = {"layout": flows.layout(cell)}
    v["drc"] = flows.drc(cell)
    v["lvs"] = flows.lvs(cell)
    v["pex"] = flows.pex(cell)
    v["check"] = flows.layout_check(cell)
    return v


@pytest.fixture(scope="module")
def results() -> dict[str, dict]:
    # incremental: after `make layout-all` these are the cached verdicts of the same inputs
    with ThreadPoolExecutor(2) as ex:
        return dict(zip(CELLS, ex.map(_full, CELLS)))


@pytest.fixture(scope="module")
def lane():
    return flows.generate(cells.find(LANE))


def _copy(cell):
    return dataclasses.replace(cell, rects=list(cell.rects), pins=list(cell.pins), uses=list(cell.uses),
                               notes=dict(cell.notes))


# ------------------------------------------------------------------ the real cells

@pytest.mark.parametrize("cell", CELLS)
def test_drc_clean_in_both_decks(results, cell):
    d = results[cell]["drc"]
    assert d["magic_errors"] == 0, d["magic_rules"]
    assert d["klayout"] == 0, d["klayout_rules"]


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_clean(results, cell):
    v = results[cell]["lvs"]
    assert v["ok"], v["errors"]
    assert v["devices"][0] == v["devices"][1] > 0 and v["nets"][0] == v["nets"][1]


@pytest.mark.parametrize("cell", CELLS)
def test_pex_keeps_the_interface(results, cell):
    text = Path(results[cell]["pex"]["netlist"]).read_text()
    ports = resolve.ports(cells.find(cell).schematic, cell)
    assert f".subckt {cell} {' '.join(ports)}" in text and f".ends {cell}" in text
    assert results[cell]["pex"]["capacitors"] > 0


@pytest.mark.parametrize("cell", CELLS)
def test_rings_and_shields(results, cell):
    v = results[cell]["check"]
    assert v["ok"], v["errors"]


@pytest.mark.parametrize("cell", CELLS)
def test_pins_on_the_boundary(results, cell):
    lay = results[cell]["layout"]
    x0, y0, x1, y1 = lay["bbox_um"]
    ports = resolve.ports(cells.find(cell).schematic, cell)
    assert sorted(lay["pins"]) == sorted(ports)
    for name, p in lay["pins"].items():
        l, b, r, t = p["rect_um"]
        assert min(l - x0, b - y0, x1 - r, y1 - t) < 0.5, f"pin {name} is not on the boundary"


def test_lane_is_hierarchical_schematic_flattened(results):
    """LVS compared the flat lane with the hierarchical schematic: every cell's devices, no black box."""
    v = results[LANE]["lvs"]
    sch = Path(v["schematic_netlist"]).read_text()
    for c in ("ctle_r2r", "latch_gain", "cml2cmos", "dcc_cp", "bias_cgm"):
        assert f".subckt {c} " in sch
    assert v["devices"][0] > 200


def test_lane_area_is_measured(results):
    lay = json.loads((flows.out_dir(LANE) / "layout.json").read_text())
    assert lay["area_um2"] > 0 and abs(lay["area_mm2"] - lay["area_um2"] * 1e-6) < 1e-6
    assert set(lay["notes"]["cells"]) == {"xctle", "xlat", "xc2c", "xdcc", "xbias"}


def test_lane_area_breakdown_adds_up(results):
    """layout.json's 'area': the cells' regions, separation rings, channels and empty space make up the
    lane; inside each cell its blocks, channels and empty space make up the region; devices fit their
    blocks; every MIM of the lane is counted (over a block or standalone)."""
    a = json.loads((flows.out_dir(LANE) / "layout.json").read_text())["area"]
    parts = (a["cell_regions_um2"] + a["separation_rings_um2"] + a["own_blocks_um2"] + a["channels_um2"]
             + a["empty_um2"])
    assert abs(parts - a["area_um2"]) < 0.02 * a["area_um2"], (parts, a["area_um2"])
    assert set(a["cells"]) == {"xctle", "xlat", "xc2c", "xdcc", "xbias"}
    assert len(a["separation_rings"]) == 2
    for inst, c in a["cells"].items():
        assert abs(c["blocks_um2"] + c["channels_um2"] + c["empty_um2"] - c["area_um2"]) < 0.02 * c["area_um2"], inst
        assert c["blocks"], inst
        for b in c["blocks"]:
            assert 0 < b["device_um2"] <= b["box_um2"] and b["dummy_um2"] < b["device_um2"], (inst, b)
    assert a["mim_capm_um2"] > 0 and a["gate_um2"] > 0
    # the breakdown of each cell built alone agrees with its region in the lane
    for inst, c in a["cells"].items():
        flows.layout(c["cell"])           # incremental: ctle_r2r's own is not among this module's CELLS
        own = json.loads((flows.out_dir(c["cell"]) / "layout.json").read_text())["area"]
        assert abs(own["blocks_sum"]["device_um2"] - c["blocks_sum"]["device_um2"]) < 1.0, inst


def test_lane_shields_run_from_ctle_to_latch(results):
    notes = results[LANE]["layout"]["notes"]["shields"]
    edges = {s["edge"] for s in notes if s["net"] == "ctle_outp"}
    assert {"xctle:l", "xctle:r", "bus", "xlat:l"} <= edges, edges
    assert results[LANE]["check"]["runs_checked"] >= 8


def test_lane_pex_simulates(results, tmp_path):
    """The extracted lane, included in place of the schematic netlist, gives an operating point."""
    kit = paths.pdk_dir()
    # one thread per ngspice run (ngspice's OpenMP device evaluation defaults to 2)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    deck = tmp_path / "op.spice"
    ports = resolve.ports(cells.find(LANE).schematic, LANE)
    src = {"vdd": "1.8", "bst1": "1.8", "bst2": "0", "pd": "0", "dcc_en": "0", "inp": "0.9", "inn": "0.9"}
    lines = ["* rx_lane PEX op", f".lib {kit}/libs.tech/combined/sky130.lib.spice tt",
             f".include {paths.ROOT}/design/params.spice", f".include {results[LANE]['pex']['netlist']}"]
    lines += [f"V{n} {n} 0 DC={v}" for n, v in src.items()]
    lines += ["XL " + " ".join("0" if p == "vss" else p for p in ports) + f" {LANE}",
              ".control", "op", "print v(ctle_outp) v(ctle_outn) v(out) i(vvdd)", ".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    r = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    vals = dict(ln.split(" = ") for ln in r.stdout.splitlines() if " = " in ln and ln.split(" = ")[0].strip()
                in ("v(ctle_outp)", "v(ctle_outn)", "v(out)", "i(vvdd)"))
    assert len(vals) == 4, r.stdout[-2000:] + r.stderr[-2000:]
    outp = float(vals["v(ctle_outp)"])
    assert 0.3 < outp < 1.5 and abs(outp - float(vals["v(ctle_outn)"])) < 0.05
    assert -5e-3 < float(vals["i(vvdd)"]) < 0


# ------------------------------------------------------------------ planted faults on rx_lane


def test_shorted_ctle_outputs_fail_lvs(lane):
    c = _copy(lane)
    bar = bridge(c.rects, "ctle_outp", "ctle_outn")
    assert bar is not None, "no place to plant the short"
    c.rects.append(bar)
    flows.layout(LANE, cell=c, tag="_fault_outshort")
    v = flows.lvs(LANE, tag="_fault_outshort", force=True)
    assert not v["ok"], "a short between ctle_outp and ctle_outn was not caught by LVS"
    assert any(not e.startswith("property") for e in v["errors"]), v["errors"]


def test_opened_net_fails_lvs(lane):
    c = _copy(lane)
    # the via2 joining one of the latch's tail tracks (input pair sources) to its route
    vias = sorted((r for r in c.rects if r.layer == "v2" and r.net == "xlat/tail"), key=lambda r: (r.y0, r.x0))
    assert vias, "no via2 on xlat/tail"
    c.rects.remove(vias[0])
    flows.layout(LANE, cell=c, tag="_fault_open")
    v = flows.lvs(LANE, tag="_fault_open", force=True)
    assert not v["ok"], "an opened net (xlat/tail) was not caught by LVS"


def _spacing_plant(rects: list[Rect]) -> Rect | None:
    """A 0.2 um widening of a lane-level m3 wire towards a parallel wire of another net 0.4 um away,
    over 1 um where nothing else is near: the gap becomes 0.2 um < met3.2 (0.3 um)."""
    w = q(0.3)
    m3 = [r for r in rects if r.layer == "m3"]
    vert = [r for r in m3 if r.x1 - r.x0 == w and r.y1 - r.y0 >= q(3.0) and r.net]
    by_x: dict[int, list[Rect]] = {}
    for r in vert:
        by_x.setdefault(r.x0, []).append(r)
    for a in vert:
        for b in by_x.get(a.x0 + q(0.7), []):
            if b.net == a.net:
                continue
            lo, hi = max(a.y0, b.y0) + q(0.5), min(a.y1, b.y1) - q(0.5)
            if hi - lo < q(1.0):
                continue
            bar = Rect("m3", a.x1, lo, a.x1 + q(0.2), lo + q(1.0), a.net)
            probe = Rect("m3", bar.x0 - q(0.3), bar.y0 - q(0.3), b.x0, bar.y1 + q(0.3))
            if not any(o.overlaps(probe) and o.net != a.net and o is not b for o in m3):
                return bar
    return None


def test_metal_spacing_cut_fails_drc(lane):
    c = _copy(lane)
    bar = _spacing_plant(c.rects)
    assert bar is not None, "no place to plant the spacing fault"
    c.rects.append(bar)
    flows.layout(LANE, cell=c, tag="_fault_space")
    v = flows.drc(LANE, tag="_fault_space", force=True)
    assert not v["ok"]
    assert any("Metal3 spacing" in r for r in v["magic_rules"]), v["magic_rules"]
    assert any("m3.2" in r for r in v["klayout_rules"]), v["klayout_rules"]


def test_removed_guard_ring_fails_the_layout_check(lane):
    c = _copy(lane)
    blk = next(b for b in c.notes["blocks"] if b["name"] == "xlat/nin")
    x0 = q(blk["box"][0])
    taps = [r for r in c.rects if r.layer in ("ptap", "psc") and r.x0 == x0
            and q(blk["box"][1]) <= r.y0 and r.y1 <= q(blk["box"][3])]
    assert taps, "the latch input pair's ring side was not found"
    c.rects[:] = [r for r in c.rects if not any(r is t for t in taps)]
    flows.layout(LANE, cell=c, tag="_fault_ring")
    v = flows.layout_check(LANE, tag="_fault_ring", force=True)
    assert not v["ok"] and any("not enclosed" in e for e in v["errors"]), v["errors"]


def test_removed_bus_shield_fails_the_layout_check(lane):
    c = _copy(lane)
    bus = next(s for s in c.notes["shields"] if s["edge"] == "bus")
    xa, xb = q(bus["x"][0]), q(bus["x"][1])
    plates = [r for r in c.rects if r.layer == "m4" and r.x0 <= xa and r.x1 >= xb and r.x1 - r.x0 < q(10)
              and r.y0 <= q(bus["rows"][0]) and r.y1 >= q(bus["rows"][-1])]
    assert len(plates) == 1, plates
    c.rects.remove(plates[0])
    flows.layout(LANE, cell=c, tag="_fault_shield")
    v = flows.layout_check(LANE, tag="_fault_shield", force=True)
    assert not v["ok"] and any("no metal4 over" in e and "bus" in e for e in v["errors"]), v["errors"]
