"""Layout flow on the test cells of tests/cases/layout/ (real Magic, netgen, KLayout, the real kit).

Every test cell must be DRC clean in both decks, LVS clean, and extract to an RC netlist; faults planted
on a copy (a short, an open, a metal spacing cut) must make LVS or DRC fail.
"""
from __future__ import annotations

import dataclasses
import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ibris.errors import IbrisError
from ibris.layout import cells, flows, resolve, tools
from ibris.layout.geom import Cell, Rect, q

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["cc_nfet_pair", "pmirror", "res_div", "mim_pair", "pnp_pair"]

pytestmark = pytest.mark.skipif(not all(shutil.which(t) for t in ("magic", "netgen", "klayout")),
                                reason="magic, netgen and klayout are needed")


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


def test_planted_ring_removal_fails_the_layout_check():
    c = _copy("cc_nfet_pair")
    taps = [r for r in c.rects if r.layer in ("ptap", "psc")]
    left = min(r.x0 for r in taps)
    c.rects[:] = [r for r in c.rects if not (r.layer in ("ptap", "psc") and r.x0 == left)]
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


def test_planted_metal_spacing_cut_fails_drc():
    c = _copy("cc_nfet_pair")
    tracks = sorted((r for r in c.rects if r.layer == "m2" and r.net in ("d1", "d2") and r.w > 3),
                    key=lambda r: r.y0)
    lo, hi = tracks[0], tracks[1]  # two adjacent tracks of different nets, 0.18 um apart
    assert lo.net != hi.net and 0.14 <= hi.b - lo.t < 0.2
    c.rects.remove(lo)
    c.add_rect(Rect("m2", lo.x0, lo.y0, lo.x1, hi.y0 - q(0.11), lo.net))  # gap 0.11 < met2.2 (0.14)
    flows.layout("cc_nfet_pair", cell=c, tag="_fault_space")
    v = flows.drc("cc_nfet_pair", tag="_fault_space", force=True)
    assert not v["ok"]
    assert v["magic_errors"] > 0 and any("Metal2 spacing" in r for r in v["magic_rules"]), v["magic_rules"]
    assert v["klayout"] > 0 and any("m2.2" in r for r in v["klayout_rules"]), v["klayout_rules"]
    # the cut is a spacing fault only: the copy still matches its schematic
    assert flows.lvs("cc_nfet_pair", tag="_fault_space", force=True)["ok"]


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
                          text=True, env=env, timeout=120, stdin=subprocess.DEVNULL)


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
