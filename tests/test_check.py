"""The spec checker on the crafted result sets in tests/cases/check/."""
from __future__ import annotations

import filecmp
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ibris import check, spec
from ibris.errors import IbrisError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "check"
UNMET = ROOT / "tests" / "cases" / "unmet"
NONE_LISTED = UNMET / "empty.yaml"      # an unmet list with nothing on it: the checker's verdict alone


@pytest.fixture(scope="module")
def the_spec() -> spec.Spec:
    return spec.load()


def run_cli(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "ibris", "check", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def _tree(root: Path) -> set[Path]:
    return {p.relative_to(root) for p in root.rglob("*") if p.is_file()}


@pytest.mark.parametrize("case", ["all_pass", "one_fail", "one_missing", "malformed", "gates.json"])
def test_committed_cases_match_script(tmp_path: Path, case: str) -> None:
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)], check=True, timeout=120)
    fresh, committed = tmp_path / case, CASES / case
    if fresh.is_file():
        assert filecmp.cmp(fresh, committed, shallow=False), "rerun tests/cases/check/make_cases.py"
        return
    assert _tree(fresh) == _tree(committed), "rerun tests/cases/check/make_cases.py"
    for rel in _tree(fresh):
        assert filecmp.cmp(fresh / rel, committed / rel, shallow=False), rel


def test_all_pass(the_spec: spec.Spec, tmp_path: Path) -> None:
    report = check.check(the_spec, CASES / "all_pass")
    assert report.passed
    assert [r.id for r in report.rows] == [r.id for r in the_spec.rows]
    assert all(r.status == "PASS" and not r.missing for r in report.rows)
    assert report.rows[0].values and "tt_1v80_27" in report.rows[0].values
    area = next(r for r in report.rows if r.id == "area")
    assert list(area.values) == ["layout"] and not area.values["layout"].estimate

    table = check.format_table(report)
    assert max(len(line) for line in table.splitlines()) <= 160
    assert "boost at least 4 dB at 400 MHz" in table and ">= 4.0 dB" in table
    assert "48.0..52.0 %" in table and "est." not in table and "derived" in table

    out = tmp_path / "sub" / "check.json"
    check.write_json(report, out)
    doc = json.loads(out.read_text())
    assert doc["passed"] is True and len(doc["rows"]) == len(the_spec.rows)
    assert [p.name for p in out.parent.iterdir()] == ["check.json"]  # no temp left behind


def test_all_pass_cli(tmp_path: Path) -> None:
    out = tmp_path / "check.json"
    res = run_cli("--results", str(CASES / "all_pass"), "--json", str(out), "--unmet", str(NONE_LISTED))
    assert res.returncode == 0, res.stderr
    assert any("PASS, 0 FAIL" in line for line in res.stdout.splitlines()) and out.exists()
    assert res.stdout.rstrip().splitlines()[-1] == "the list equals what was measured"


def test_an_estimate_is_never_counted(the_spec: spec.Spec, tmp_path: Path) -> None:
    shutil.copytree(CASES / "all_pass", tmp_path / "r")
    f = tmp_path / "r" / "layout_area" / "layout.json"
    doc = json.loads(f.read_text())
    doc["estimate"] = True
    f.write_text(json.dumps(doc))
    area = check.check(the_spec, tmp_path / "r", rows=["area"]).rows[0]
    assert area.status == "FAIL" and area.missing == ["layout"]
    assert "est. (not counted)" in check.format_table(check.check(the_spec, tmp_path / "r", rows=["area"]))


# ------------------------------------------------------------------ gates: each side of every limit

GATES = json.loads((CASES / "gates.json").read_text())


def test_gates_cover_every_row_and_side(the_spec: spec.Spec) -> None:
    want = {(r.id, side) for r in the_spec.rows for side in ("min", "max") if getattr(r.limit, side) is not None}
    assert {(g["row"], g["side"]) for g in GATES} == want


def _planted(the_spec: spec.Spec, tmp_path: Path, row_id: str, value: float) -> check.RowReport:
    """The all_pass set with one row's value replaced at its last corner."""
    shutil.copytree(CASES / "all_pass", tmp_path / "r")
    row = the_spec.row(row_id)
    corner = check.required_corners(row, the_spec)[-1]
    f = tmp_path / "r" / row.bench / f"{corner}.json"
    doc = json.loads(f.read_text())
    doc["values"][row_id] = value
    f.write_text(json.dumps(doc))
    (r,) = check.check(the_spec, tmp_path / "r", rows=[row_id]).rows
    assert r.values[corner].value == value
    return r


@pytest.mark.parametrize("gate", GATES, ids=[f"{g['row']}-{g['side']}" for g in GATES])
@pytest.mark.parametrize("which,status", [("past", "FAIL"), ("limit", "PASS"), ("inside", "PASS")])
def test_gate(the_spec: spec.Spec, tmp_path: Path, gate: dict, which: str, status: str) -> None:
    assert getattr(the_spec.row(gate["row"]).limit, gate["side"]) == gate["limit"]
    assert _planted(the_spec, tmp_path, gate["row"], gate[which]).status == status


def test_worst_corner_and_margin(the_spec: spec.Spec) -> None:
    report = check.check(the_spec, CASES / "all_pass", rows=["boost"])
    (row,) = report.rows
    values = {c: m.value for c, m in row.values.items()}
    worst = min(values, key=values.get)
    assert row.worst_corner == worst
    assert row.margin == pytest.approx(values[worst] - 4.0)
    assert row.margin_pct == pytest.approx(100 * (values[worst] - 4.0) / 4.0)


def test_one_fail(the_spec: spec.Spec) -> None:
    report = check.check(the_spec, CASES / "one_fail")
    failed = [r for r in report.rows if r.status == "FAIL"]
    assert [r.id for r in failed] == ["boost"]
    assert failed[0].worst_corner == "ss_1v62_m40" and failed[0].margin < 0
    res = run_cli("--results", str(CASES / "one_fail"), "--unmet", str(NONE_LISTED))
    assert res.returncode == 1
    assert any(line.startswith("boost") and line.rstrip().endswith("FAIL") for line in res.stdout.splitlines())
    assert "REGRESSION: boost [sch] ss_1v62_m40" in res.stdout


def test_one_missing(the_spec: spec.Spec) -> None:
    report = check.check(the_spec, CASES / "one_missing")
    failed = [r for r in report.rows if r.status == "FAIL"]
    assert [r.id for r in failed] == ["power"] and failed[0].missing == ["ff_1v98_m40"]
    res = run_cli("--results", str(CASES / "one_missing"), "--unmet", str(NONE_LISTED))
    assert res.returncode == 1 and "ff_1v98_m40=missing" in res.stdout
    assert "REGRESSION: power [sch] ff_1v98_m40: no measurement" in res.stdout


def test_malformed_cli_one_line() -> None:
    res = run_cli("--results", str(CASES / "malformed"), "--unmet", str(NONE_LISTED))
    assert res.returncode == 2
    lines = res.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("ibris: error:") and "broken.json" in lines[0]


def test_rows_subset(the_spec: spec.Spec) -> None:
    report = check.check(the_spec, CASES / "one_fail", rows=["power", "duty"])
    assert [r.id for r in report.rows] == ["power", "duty"] and report.passed
    with pytest.raises(IbrisError, match="no row"):
        check.check(the_spec, CASES / "all_pass", rows=["nope"])


def test_missing_results_dir(the_spec: spec.Spec, tmp_path: Path) -> None:
    with pytest.raises(IbrisError, match="no results directory"):
        check.check(the_spec, tmp_path / "absent")


@pytest.mark.parametrize("content,why", [
    ('{"corner": "tt_1v80_27", "values": {}}', "missing key 'bench'"),
    ('{"bench": "b", "values": {}}', "missing key 'corner'"),
    ('{"bench": "b", "corner": "tt_1v80_27"}', "missing key 'values'"),
    ('{"bench": "b", "corner": "tt_1v80_27", "values": {"boost": "5"}}', "not a finite number"),
    ('{"bench": "b", "corner": "tt_1v80_27", "values": {"boost": true}}', "not a finite number"),
    ('{"bench": "b", "corner": "tt_1v80_27", "values": {"boost": NaN}}', "not a finite number"),
    ('{"bench": "b", "corner": "warm_1v80_27", "values": {"boost": 5}}', "unknown corner point"),
    ('{"bench": "tb_ac_boost", "corner": "layout", "values": {"boost": 5}}', "corner 'layout'"),
    ('{"bench": "b", "corner": "tt_1v80_27", "values": [5]}', "'values' must be an object"),
    ('{"bench": "b", "corner": "tt_1v80_27", "values": {}, "estimate": "yes"}', "'estimate'"),
    ('[1, 2]', "top level"),
])
def test_malformed_result_files(the_spec: spec.Spec, tmp_path: Path, content: str, why: str) -> None:
    path = tmp_path / "deep" / "r.json"
    path.parent.mkdir()
    path.write_text(content, encoding="utf-8")
    with pytest.raises(IbrisError) as e:
        check.check(the_spec, tmp_path)
    assert str(path) in str(e.value) and why in str(e.value) and "\n" not in str(e.value)


def test_duplicate_measurement(the_spec: spec.Spec, tmp_path: Path) -> None:
    doc = '{"bench": "tb_power", "corner": "tt_1v80_27", "values": {"power": 3}}'
    (tmp_path / "a.json").write_text(doc)
    (tmp_path / "b.json").write_text(doc)
    with pytest.raises(IbrisError, match="already given"):
        check.check(the_spec, tmp_path)
