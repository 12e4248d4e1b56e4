"""Layout flow on the test cells of tests/cases/layout/ (real Magic, netgen, KLayout, the real kit).

Every test cell must be DRC clean in both decks, LVS clean, and extract to an RC netlist; faults planted
on a copy (a short, an open, a metal spacing cut) must make LVS or DRC fail.

The gates are tested on both sides of their limit, one manufacturing-grid step (5 nm) apart:
  - DRC: a metal2 gap one step under met2.2 (0.135 um) fails both decks; a gap at the rule (0.14 um) passes.
  - LVS: a device drawn one step wider or narrower than its schematic is a property error; drawn as the
    schematic says, it matches (on a minimum-width nfet: see tests/layout_faults.py for why).
  - layout check: one tap-ring side removed fails; the intact ring passes.
A missing tool is not a skip: these tests fail, and tests/test_tools.py names the tool.
"""
from __future__ import annotations

import dataclasses
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ibris.errors import IbrisError
from ibris.layout import cells, flows, resolve, tools
from ibris.layout.geom import GRID, Cell, Rect, q
from layout_faults import MIN_NFET, MIN_NFET_PY, MIN_NFET_SPICE, MIN_NFET_W, widened

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["cc_nfet_pair", "pmirror", "res_div", "mim_pair", "pnp_pair"]
MET2_2 = 0.14   # um, the kit's metal2 spacing rule (Magic "Metal2 spacing < 0.14um (met2.2)", KLayout m2.2)


def _full(cell: str) -> dict:
    v = {"layout": flows.layout(cell, force=True)}
    v["drc"] = flows.drc(cell, force=True)
    v["lvs"] = flows.lvs(cell, force=True)
    v["pex"] = flows.pex(cell, force=True)
    v["check"] = flows.layout_check(cell, force=True)
    return v


@pytest.fixture(scope="module")
def results() -> dict[str, dict]:
    with ThreadPoolExecutor(3) as ex:  # at most three heavy tool processes at once
        return dict(zip(CELLS, ex.map(_full, CELLS)))


@pytest.mark.parametrize("cell", CELLS)
def test_cell_is_drc_clean_in_both_decks(results, cell):
    d = results[cell]["drc"]
    assert d["magic_errors"] == 0, d["magic_rules"]
    assert d["klayout"] == 0, d["klayout_rules"]
    assert d["ok"]


@pytest.mark.parametrize("cell", CELLS)
def test_cell_is_lvs_clean(results, cell):
    v = results[cell]["lvs"]
    assert v["ok"], v["errors"]
    assert v["devices"][0] == v["devices"][1] > 0
    assert v["nets"][0] == v["nets"][1]


@pytest.mark.parametrize("cell", CELLS)
def test_pex_netlist_keeps_the_schematic_interface(results, cell):
    v = results[cell]["pex"]
    text = Path(v["netlist"]).read_text()
    src = cells.find(cell)
    ports = resolve.ports(src.schematic, cell)
    assert f".subckt {cell} {' '.join(ports)}" in text
    assert f".ends {cell}" in text
    assert v["devices"] > 0 and v["capacitors"] > 0


@pytest.mark.parametrize("cell", CELLS)
def test_every_gate_is_inside_a_tap_ring(results, cell):
    assert results[cell]["check"]["ok"], results[cell]["check"]["errors"]


def test_planted_ring_removal_fails_the_layout_check(results):
    """One side of the tap ring (its tap strip and the contact strip on it; the other three sides, the
    li and the m1 stay) removed: the check fails. The intact ring passes."""
    assert results["cc_nfet_pair"]["check"]["ok"], results["cc_nfet_pair"]["check"]["errors"]
    c = _copy("cc_nfet_pair")
    assert len(c.notes["rings"]) == 1
    (X0, Y0, _, Y1), (x0, _, _, _) = c.notes["rings"][0]["outer"], c.notes["rings"][0]["inner"]
    # the left side: between the outer and the inner edge in x, within the ring's height
    side = [r for r in c.rects if r.layer in ("ptap", "psc") and (r.x0, r.x1) == (q(X0), q(x0))
            and q(Y0) <= r.y0 and r.y1 <= q(Y1)]
    assert sorted(r.layer for r in side) == ["psc", "ptap"], side    # exactly one segment
    n = len(c.rects)
    c.rects[:] = [r for r in c.rects if not any(r is s for s in side)]
    assert len(c.rects) == n - 2
    flows.layout("cc_nfet_pair", cell=c, tag="_fault_ring")
    v = flows.layout_check("cc_nfet_pair", tag="_fault_ring", force=True)
    assert not v["ok"] and any("not enclosed" in e for e in v["errors"]), v["errors"]


def test_layout_pins_follow_the_schematic_port_order(results):
    v = results["cc_nfet_pair"]["layout"]
    ports = resolve.ports(cells.find("cc_nfet_pair").schematic, "cc_nfet_pair")
    assert [n for n, _ in sorted(v["pins"].items(), key=lambda kv: kv[1]["index"])] == ports
    assert json.loads((flows.out_dir("cc_nfet_pair") / "layout.json").read_text())["area_um2"] > 0


def test_flows_are_incremental(results):
    v = flows.drc("res_div")
    assert v.get("cached") and v["ok"]
    assert flows.lvs("res_div").get("cached")


def test_the_kit_is_left_alone(results):
    mag = tools.pdk() / "libs.ref/sky130_fd_pr/mag"
    assert not list(mag.glob("*.ext"))


# ------------------------------------------------------------------ planted faults (on copies)

def _copy(cell: str) -> Cell:
    c = flows.generate(cells.find(cell))
    return dataclasses.replace(c, rects=list(c.rects), pins=list(c.pins), notes=dict(c.notes))


def test_planted_short_fails_lvs():
    c = _copy("cc_nfet_pair")
    d1 = next(r for r in c.rects if r.layer == "m3" and r.net == "d1")
    d2 = next(r for r in c.rects if r.layer == "m3" and r.net == "d2")
    y = max(d1.b, d2.b) + 1.0
    c.add("m3", min(d1.l, d2.l), y, max(d1.r, d2.r), y + 0.4, "short")
    flows.layout("cc_nfet_pair", cell=c, tag="_fault_short")
    v = flows.lvs("cc_nfet_pair", tag="_fault_short", force=True)
    assert not v["ok"], "a short between d1 and d2 was not caught by LVS"


def test_planted_open_fails_lvs():
    c = _copy("cc_nfet_pair")
    # cut the via2 joining drain d1's strap to the first row's d1 track
    victim = min((r for r in c.rects if r.layer == "v2" and r.net == "d1"), key=lambda r: r.y0)
    c.rects.remove(victim)
    flows.layout("cc_nfet_pair", cell=c, tag="_fault_open")
    v = flows.lvs("cc_nfet_pair", tag="_fault_open", force=True)
    assert not v["ok"], "an opened d1 net was not caught by LVS"


def _spacing_bar(rects: list[Rect], gap: int) -> Rect:
    """A 1 um long widening of the lower of two adjacent metal2 tracks of different nets (d1, d2; 0.18 um
    apart) towards the upper one, leaving `gap` grid units between them, at a place where no other metal2
    shape (via2 pads reach 0.025 um beyond a track) is within 0.3 um."""
    tracks = sorted((r for r in rects if r.layer == "m2" and r.net in ("d1", "d2") and r.w > 3),
                    key=lambda r: r.y0)
    lo, hi = tracks[0], tracks[1]
    assert lo.net != hi.net and q(MET2_2) < hi.y0 - lo.y1 < q(0.2), (lo, hi)
    others = [r for r in rects if r.layer == "m2" and r not in (lo, hi) and r.y1 > lo.y0 and r.y0 < hi.y1]
    n, clear = q(1.0), q(0.3)
    for x in range(max(lo.x0, hi.x0) + clear, min(lo.x1, hi.x1) - clear - n + 1, q(0.1)):
        if not any(o.x0 < x + n + clear and x - clear < o.x1 for o in others):
            return Rect("m2", x, lo.y1, x + n, hi.y0 - gap, lo.net)
    raise AssertionError("no place for the metal2 spacing plant")


@pytest.mark.parametrize("steps, fails", [(-1, True), (0, False)], ids=["one_step_under_fails", "at_rule_passes"])
def test_planted_metal_spacing_at_the_rule(steps, fails):
    """A metal2 gap of met2.2 + steps grid steps: one step under the rule (0.135 um) fails both decks by
    that rule; exactly at the rule (0.14 um) both decks pass."""
    assert GRID == 0.005 and q(MET2_2) == 28
    gap = q(MET2_2) + steps
    c = _copy("cc_nfet_pair")
    c.add_rect(_spacing_bar(c.rects, gap))
    tag = f"_fault_space{gap}"
    flows.layout("cc_nfet_pair", cell=c, tag=tag)
    v = flows.drc("cc_nfet_pair", tag=tag, force=True)
    if fails:
        assert not v["ok"]
        assert v["magic_errors"] > 0 and any("Metal2 spacing" in r for r in v["magic_rules"]), v["magic_rules"]
        assert v["klayout"] > 0 and any("m2.2" in r for r in v["klayout_rules"]), v["klayout_rules"]
    else:
        assert v["magic_errors"] == 0, v["magic_rules"]
        assert v["klayout"] == 0, v["klayout_rules"]
        assert v["ok"]
    # the plant is a spacing fault only: the copy still matches its schematic
    lvs = flows.lvs("cc_nfet_pair", tag=tag, force=True)
    assert lvs["ok"], lvs["errors"]


@pytest.fixture
def min_nfet(tmp_path, monkeypatch):
    """The minimum-width nfet cell of tests/layout_faults.py, found by cells.find under its name."""
    gen, sch = tmp_path / f"{MIN_NFET}.py", tmp_path / f"{MIN_NFET}.spice"
    gen.write_text(MIN_NFET_PY)
    sch.write_text(MIN_NFET_SPICE)
    find = cells.find
    monkeypatch.setattr(cells, "find",
                        lambda name: cells.CellSource(name, gen, sch, []) if name == MIN_NFET else find(name))
    return flows.generate(cells.find(MIN_NFET), force=True)


@pytest.mark.parametrize("steps", [0, 1, -1], ids=["as_drawn_matches", "one_step_wider_fails",
                                                  "one_step_narrower_fails"])
def test_planted_device_width_at_one_grid_step(min_nfet, steps):
    """The nfet's diffusion drawn `steps` grid steps taller than the generator draws it (W 0.42 um in
    the schematic): as drawn, LVS matches; one step wider or narrower, LVS fails on a property (W) only."""
    c = dataclasses.replace(min_nfet, rects=widened(min_nfet.rects, "g", steps), pins=list(min_nfet.pins),
                            notes=dict(min_nfet.notes))
    tag = f"_width{steps:+d}"
    flows.layout(MIN_NFET, cell=c, tag=tag)
    v = flows.lvs(MIN_NFET, tag=tag, force=True)
    assert v["devices"][0] == v["devices"][1] == 1 and v["nets"][0] == v["nets"][1], v
    if steps == 0:
        assert v["ok"], v["errors"]
        return
    drawn = round(MIN_NFET_W + steps * GRID, 4)
    assert not v["ok"], f"W drawn {drawn} um vs 0.42 um in the schematic was not caught by LVS"
    assert v["errors"] and all(e.startswith("property mismatch") for e in v["errors"]), v["errors"]
    assert f'["w", "{drawn:g}"]' in v["errors"][0].lower(), v["errors"]


# ------------------------------------------------------------------ inputs and errors

def test_resolver_evaluates_params(tmp_path):
    p = tmp_path / "p.spice"
    p.write_text(".param a=2 b=3.5\n.param c={a*b+1}\n")
    s = tmp_path / "s.spice"
    s.write_text(".subckt x a b\nXM1 a b a a sky130_fd_pr__nfet_01v8 W={c} L={a/4} nf=1\n.ends x\n")
    env = resolve.read_params(p)
    assert env["c"] == 8.0
    out = resolve.resolve(s, "x", env, tmp_path / "o.spice")
    assert "W=8 L=0.5" in out.read_text()


def test_malformed_netlist_is_a_one_line_error(tmp_path):
    s = tmp_path / "s.spice"
    s.write_text(".subckt x a b\nXM1 a b a a sky130_fd_pr__nfet_01v8 W={nope} L=1\n.ends x\n")
    with pytest.raises(IbrisError, match="unknown parameter 'nope'"):
        resolve.resolve(s, "x", {}, tmp_path / "o.spice")
    s.write_text(".subckt x a b\nXM1 a b a a sky130_fd_pr__nfet_01v8 W=1 L=1\n")
    with pytest.raises(IbrisError, match="no complete .subckt x"):
        resolve.resolve(s, "x", {}, tmp_path / "o.spice")


def _cli(*args, env=None) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "ibris.layout", *args], cwd=ROOT, capture_output=True,
                          text=True, env=env, stdin=subprocess.DEVNULL)


def test_missing_kit_is_a_one_line_error():
    env = dict(os.environ, PDK_ROOT="/nonexistent")
    r = _cli("lvs", "res_div", "--force", env=env)
    assert r.returncode == 2
    assert r.stderr.count("\n") == 1 and "ibris.layout: error:" in r.stderr


def test_unknown_cell_is_a_one_line_error():
    r = _cli("layout", "no_such_cell")
    assert r.returncode == 2 and "no layout generator" in r.stderr and r.stderr.count("\n") == 1


def test_magic_crash_is_a_failure_not_a_pass(tmp_path):
    fake = tmp_path / "magic"
    fake.write_text("#!/bin/sh\nkill -SEGV $$\n")
    fake.chmod(0o755)
    env = dict(os.environ, PATH=f"{tmp_path}:{os.environ['PATH']}", IBRIS_BUILD=str(tmp_path / "build"))
    r = _cli("layout", "mim_pair", "--force", env=env)
    assert r.returncode == 2 and "Magic crashed" in r.stderr and r.stderr.count("\n") == 1
