"""The unmet list (spec/unmet.yaml, ibris/unmet.py): what it must hold, and that it can only equal what
was measured (a failing figure not on it is a regression, a listed one that passes or moved is stale)."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from ibris import check, spec, unmet
from ibris.errors import IbrisError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RESULTS = CASES / "check"
LISTS = CASES / "unmet"

# what issue 11 names as not built today; each leaves the list only when its files exist and it is proved
UNBUILT = {"pex_table", "lef", "tile_lanes", "tile_trim_decoder", "tile_obs_mux", "tile_pads", "tile_drc",
           "tile_lvs", "measurement_plan", "bank_lanes", "strobe", "channel_long", "pvt45", "mc500"}


@pytest.fixture(scope="module")
def sp() -> spec.Spec:
    return spec.load()


def test_the_list_loads_against_the_spec(sp) -> None:
    um = unmet.load(spec=sp)
    assert {f.row for f in um.figures} <= {r.id for r in sp.rows}


def test_the_list_holds_the_area_and_every_unbuilt_item(sp) -> None:
    um = unmet.load(spec=sp)
    area = um.figure("area", "layout")
    assert area is not None and area.values["layout"] > sp.row("area").limit.max
    assert len(area.attempts) >= 2
    assert UNBUILT <= {it.id for it in um.items}


def _report(sp, case: str, rows=None) -> check.Report:
    return check.check(sp, RESULTS / case, rows=rows)


def test_listed_failure_equals_the_measurement(sp) -> None:
    um = unmet.load(LISTS / "boost_listed.yaml", sp)
    v = unmet.compare(um, _report(sp, "one_fail"), sp, view="sch", root=ROOT)
    assert v.ok and not v.regressions and not v.stale


def test_a_failure_not_listed_is_a_regression(sp) -> None:
    v = unmet.compare(unmet.load(LISTS / "empty.yaml", sp), _report(sp, "one_fail"), sp, view="sch")
    assert not v.ok and len(v.regressions) == 1 and v.regressions[0].startswith("boost [sch] ss_1v62_m40")


def test_a_missing_measurement_is_a_regression(sp) -> None:
    v = unmet.compare(unmet.load(LISTS / "empty.yaml", sp), _report(sp, "one_missing"), sp, view="sch")
    assert v.regressions == ["power [sch] ff_1v98_m40: no measurement"]


def test_a_listed_figure_that_passes_is_stale(sp) -> None:
    v = unmet.compare(unmet.load(LISTS / "boost_listed.yaml", sp), _report(sp, "all_pass"), sp, view="sch")
    assert not v.ok and "now passes" in v.stale[0] and not v.regressions


def test_a_listed_value_that_moved_is_stale(sp) -> None:
    v = unmet.compare(unmet.load(LISTS / "boost_moved.yaml", sp), _report(sp, "one_fail"), sp, view="sch")
    assert not v.ok and "listed 3, measured 3.5" in v.stale[0]


def test_a_listed_corner_not_measured_is_neither(sp) -> None:
    v = unmet.compare(unmet.load(LISTS / "boost_elsewhere.yaml", sp), _report(sp, "one_fail"), sp, view="sch")
    assert v.ok and any("ss_1v62_125" in s for s in v.unmeasured)


def test_the_other_view_is_not_judged_here(sp) -> None:
    um = unmet.load(LISTS / "boost_listed.yaml", sp)
    v = unmet.compare(um, _report(sp, "one_fail"), sp, view="pex", root=ROOT)
    assert v.regressions and not v.stale       # the pex run finds boost failing, unlisted in pex


def test_an_item_that_now_exists_is_stale(sp, tmp_path: Path) -> None:
    um = unmet.load(LISTS / "boost_listed.yaml", sp)
    assert unmet.compare(um, _report(sp, "one_fail"), sp, view="sch", root=tmp_path).ok
    (tmp_path / "widget").mkdir()
    (tmp_path / "widget" / "widget.sch").write_text("v {xschem version=3.4.7}\n")
    v = unmet.compare(um, _report(sp, "one_fail"), sp, view="sch", root=tmp_path)
    assert not v.ok and v.stale[0].startswith("item widget now exists")


def test_the_list_is_printed_with_its_verdict(sp) -> None:
    um = unmet.load(LISTS / "boost_listed.yaml", sp)
    text = unmet.format_list(um, sp, unmet.compare(um, _report(sp, "one_fail"), sp, view="sch", root=ROOT))
    assert "boost [sch]: ss_1v62_m40 3.5 dB against >= 4.0 dB" in text
    assert "1 attempt(s), best 3.2 dB" in text and "widget" in text
    assert text.splitlines()[-1] == "the list equals what was measured"


def _cli(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "ibris", "check", *args], cwd=ROOT, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)


def test_cli_prints_the_list_last_and_decides_by_it() -> None:
    ok = _cli("--results", str(RESULTS / "one_fail"), "--unmet", str(LISTS / "boost_listed.yaml"))
    assert ok.returncode == 0, ok.stdout + ok.stderr
    lines = ok.stdout.rstrip().splitlines()
    assert lines[-1] == "the list equals what was measured" and any(l.startswith("UNMET LIST") for l in lines)
    stale = _cli("--results", str(RESULTS / "all_pass"), "--unmet", str(LISTS / "boost_listed.yaml"))
    assert stale.returncode == 1 and "STALE LIST: boost [sch] ss_1v62_m40 now passes" in stale.stdout


@pytest.mark.parametrize("text,where", [
    ("figures: 3\nitems: []\n", "figures"),
    ("figures: []\nitems: []\nextra: 1\n", "mapping"),
    ("figures:\n  - {row: nope, view: sch, values: {tt_1v80_27: 1}, command: x}\nitems: []\n", "'row'"),
    ("figures:\n  - {row: boost, view: warm, values: {tt_1v80_27: 1}, command: x}\nitems: []\n", "'view'"),
    ("figures:\n  - {row: boost, view: layout, values: {tt_1v80_27: 1}, command: x}\nitems: []\n", "'view'"),
    ("figures:\n  - {row: boost, view: sch, values: {tt_1v80_27: fast}, command: x}\nitems: []\n", "'values'"),
    ("figures:\n  - {row: boost, view: sch, values: {tt_1v80_27: 1}}\nitems: []\n", "'command'"),
    ("figures:\n  - {row: boost, view: sch, values: {tt_1v80_27: 1}, command: x, attempts: [{what: a}]}\n"
     "items: []\n", "'attempts'"),
    ("figures: []\nitems:\n  - {id: a, what: b, proof: c}\n", "'exists'"),
    ("figures: []\nitems:\n  - {id: a, what: b, proof: c, exists: [x]}\n  - {id: a, what: b, proof: c, exists: [y]}\n",
     "duplicate"),
    ("figures: [\n", "YAML"),
])
def test_malformed_list_is_one_line(sp, tmp_path: Path, text: str, where: str) -> None:
    p = tmp_path / "unmet.yaml"
    p.write_text(text)
    with pytest.raises(IbrisError) as e:
        unmet.load(p, sp)
    assert "\n" not in str(e.value) and str(p) in str(e.value) and where in str(e.value)


def test_committed_list_is_valid_yaml_with_comments_kept() -> None:
    doc = yaml.safe_load((ROOT / "spec" / "unmet.yaml").read_text())
    assert set(doc) == {"figures", "items"}
