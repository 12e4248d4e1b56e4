"""The specification table and the corner list: loading, validation, coverage of the brief."""
from __future__ import annotations

from pathlib import Path

import pytest
import yaml

from ibris import corners, spec
from ibris.corners import CornerTable
from ibris.errors import IbrisError
from ibris.spec import Limit

ROOT = Path(__file__).resolve().parents[1]
BRIEF = (ROOT / "tests" / "fixtures" / "brief.md").read_text(encoding="utf-8")

# The nine bullet figures of the brief's milestone-1 table.
FIGURES = [
    "supply 1.62 to 1.98 V",
    "boost at least 4 dB at 400 MHz",
    "three trim codes spanning 2 to 6 dB",
    "ICMR 0.2 to 1.6 V",
    "100 mV differential input sensitivity",
    "output duty cycle 50 ±2 %",
    "at most 4 mW per lane (5 pJ/bit)",
    "3-sigma input offset at most 15 mV",
    "lane area at most 0.02 mm²",
]


@pytest.fixture(scope="module")
def the_spec() -> spec.Spec:
    return spec.load()


def test_spec_loads(the_spec: spec.Spec) -> None:
    assert len(the_spec.rows) >= len(FIGURES)
    assert all(isinstance(r.limit, Limit) for r in the_spec.rows)


def test_brief_texts_are_verbatim(the_spec: spec.Spec) -> None:
    for row in the_spec.rows:
        if row.origin == "brief":
            assert row.brief and row.brief in BRIEF, row.id


@pytest.mark.parametrize("figure", FIGURES)
def test_every_brief_figure_has_a_row(the_spec: spec.Spec, figure: str) -> None:
    assert figure in BRIEF  # the list above is itself verbatim
    assert any(r.brief and figure in r.brief for r in the_spec.rows), figure


# ------------------------------------------------------------------ malformed spec variants

def _raw() -> dict:
    return yaml.safe_load(spec.DEFAULT_PATH.read_text(encoding="utf-8"))


def _row(doc: dict, row_id: str) -> dict:
    return next(r for r in doc["rows"] if r["id"] == row_id)


def _mutations():
    def drop(row_id, fld):
        return lambda d: _row(d, row_id).pop(fld)

    def put(row_id, fld, value):
        return lambda d: _row(d, row_id).__setitem__(fld, value)

    def dup(d):
        d["rows"].append(dict(_row(d, "boost")))

    return [
        ("missing unit", drop("boost", "unit"), "boost", "unit"),
        ("missing reason", drop("power", "reason"), "power", "reason"),
        ("missing limit", drop("duty", "limit"), "duty", "limit"),
        ("text limit", put("boost", "limit", {"min": "four"}), "boost", "limit"),
        ("bool limit", put("boost", "limit", {"max": True}), "boost", "limit"),
        ("empty limit", put("boost", "limit", {}), "boost", "limit"),
        ("inverted window", put("duty", "limit", {"min": 52, "max": 48}), "duty", "limit"),
        ("unknown limit key", put("duty", "limit", {"typ": 50}), "duty", "limit"),
        ("unknown set", put("boost", "corners", "extreme_everything"), "boost", "corners"),
        ("bad origin", put("boost", "origin", "guess"), "boost", "origin"),
        ("brief row without brief", drop("offset", "brief"), "offset", "brief"),
        ("derived without hand analysis", put("kickback", "reason", "seems fine"), "kickback", "reason"),
        ("revision without reason", put("boost", "revision", {"from": {"min": 5}}), "boost", "revision"),
        ("revision without hand analysis", put("boost", "revision", {"reason": "felt like it"}),
         "boost", "revision"),
        ("unknown field", put("boost", "limt", 3), "boost", "limt"),
        ("duplicate id", dup, "boost", "id"),
        ("what is a number", put("boost", "what", 4), "boost", "what"),
    ]


@pytest.mark.parametrize("label,mutate,row_id,fld", _mutations(), ids=[m[0] for m in _mutations()])
def test_malformed_spec_one_line(tmp_path: Path, label, mutate, row_id: str, fld: str) -> None:
    doc = _raw()
    mutate(doc)
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(doc, allow_unicode=True), encoding="utf-8")
    with pytest.raises(IbrisError) as e:
        spec.load(path)
    msg = str(e.value)
    assert "\n" not in msg
    assert str(path) in msg and row_id in msg and f"'{fld}'" in msg


def test_revision_with_hand_reason_is_accepted(tmp_path: Path) -> None:
    doc = _raw()
    _row(doc, "boost")["revision"] = {"reason": "docs/hand_analysis.md section 2 shows 4 dB is tight"}
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(doc, allow_unicode=True), encoding="utf-8")
    assert spec.load(path).row("boost").revision is not None


@pytest.mark.parametrize("text", ["rows: [ {id: boost", "rows: 3", "", "- just a list"])
def test_broken_yaml_one_line(tmp_path: Path, text: str) -> None:
    path = tmp_path / "spec.yaml"
    path.write_text(text, encoding="utf-8")
    with pytest.raises(IbrisError) as e:
        spec.load(path)
    assert "\n" not in str(e.value) and str(path) in str(e.value)


def test_missing_spec_file(tmp_path: Path) -> None:
    with pytest.raises(IbrisError, match="cannot read"):
        spec.load(tmp_path / "nope.yaml")


# ------------------------------------------------------------------ margins

def test_margin_min() -> None:
    lim = Limit(min=4.0)
    assert lim.margin(5.0) == pytest.approx(1.0)
    assert lim.margin(3.0) == pytest.approx(-1.0)
    assert lim.relative_margin(5.0) == pytest.approx(25.0)


def test_margin_max() -> None:
    lim = Limit(max=15.0)
    assert lim.margin(12.0) == pytest.approx(3.0)
    assert lim.margin(16.5) == pytest.approx(-1.5)
    assert lim.relative_margin(12.0) == pytest.approx(20.0)


def test_margin_two_sided() -> None:
    lim = Limit(min=48.0, max=52.0)
    assert lim.margin(50.0) == pytest.approx(2.0)
    assert lim.margin(51.5) == pytest.approx(0.5)   # nearer the top edge
    assert lim.margin(48.5) == pytest.approx(0.5)   # nearer the bottom edge
    assert lim.margin(53.0) == pytest.approx(-1.0)
    assert lim.relative_margin(51.5) == pytest.approx(25.0)  # of the 2 % half-width


def test_margin_zero_limit_has_no_relative() -> None:
    lim = Limit(max=0)
    assert lim.margin(0) == 0 and lim.relative_margin(0) is None


def test_limit_text() -> None:
    assert Limit(min=4.0).text("dB") == ">= 4.0 dB"
    assert Limit(max=0.02).text("mm²") == "<= 0.02 mm²"
    assert Limit(min=48.0, max=52.0).text("%") == "48.0..52.0 %"


# ------------------------------------------------------------------ corners

def test_full_has_45_points() -> None:
    pts = corners.points("full")
    assert len(pts) == 45 == len(set(pts))
    assert {"ss_1v62_m40", "tt_1v80_27", "ff_1v98_125", "fnsp_1v98_m40"} <= set(pts)


def test_extreme_sets_hold_the_headroom_corner() -> None:
    extremes = [s for s in corners.default().set_names() if s.startswith("extreme_")]
    assert extremes
    for s in extremes:
        assert "ss_1v62_m40" in corners.points(s), s


def test_typ_and_every_listed_point_parse() -> None:
    assert corners.points("typ") == ["tt_1v80_27"]
    for s in corners.default().set_names():
        for p in corners.points(s):
            assert corners.name(*_fields(corners.parse(p))) == p


def _fields(c: corners.Corner) -> tuple[str, float, float]:
    return c.process, c.vdd, c.temp


def test_parse_and_name() -> None:
    assert corners.parse("fnsp_1v98_m40") == corners.Corner("fnsp", "sf", 1.98, -40.0)
    assert corners.parse("snfp_1v62_125").lib_section == "fs"
    assert corners.name("ss", 1.62, -40) == "ss_1v62_m40"
    assert corners.name("tt", 1.8, 27) == "tt_1v80_27"
    assert corners.name("ff", 1.98, 125) == "ff_1v98_125"


@pytest.mark.parametrize("bad", ["xx_1v80_27", "tt_1v70_27", "tt_1v80_m41", "tt-1v80-27", "layout", ""])
def test_unknown_point(bad: str) -> None:
    with pytest.raises(IbrisError) as e:
        corners.parse(bad)
    assert "\n" not in str(e.value)


def test_unknown_set() -> None:
    with pytest.raises(IbrisError, match="unknown corner set"):
        corners.points("extreme_nothing")


def test_row_points_typ_first_deduplicated() -> None:
    assert corners.row_points("extreme_speed") == ["tt_1v80_27", "ss_1v62_m40", "ff_1v98_125"]
    assert corners.row_points("typ") == ["tt_1v80_27"]
    assert corners.row_points("none") == ["tt_1v80_27"]


def test_set_forms_list_and_mapping(tmp_path: Path) -> None:
    path = tmp_path / "corners.yaml"
    path.write_text(
        "process: {tt: {lib: tt}, fnsp: {lib: sf}}\nvdd: [1.62, 1.8]\ntemp: [-40, 27]\n"
        "icmr: {range: [0.2, 1.6], step: 0.1, short: [0.2, 0.9, 1.6]}\n"
        "sets:\n  typ: {why: nominal, points: [tt_1v80_27]}\n  skew: [fnsp_1v62_m40, tt_1v80_27]\n",
        encoding="utf-8")
    table = CornerTable(path)
    assert table.points("skew") == ["fnsp_1v62_m40", "tt_1v80_27"]
    assert table.row_points("skew") == ["tt_1v80_27", "fnsp_1v62_m40"]
    assert len(table.points("full")) == 8
    assert table.cm_points("short") == [0.2, 0.9, 1.6] and len(table.cm_points("full")) == 15


def test_corners_file_with_bad_point(tmp_path: Path) -> None:
    path = tmp_path / "corners.yaml"
    path.write_text("process: {tt: {lib: tt}}\nvdd: [1.8]\ntemp: [27]\nicmr: {range: [0.2, 1.6], step: 0.05, "
                    "short: [0.9]}\nsets:\n  typ: [tt_1v90_27]\n",
                    encoding="utf-8")
    with pytest.raises(IbrisError, match="tt_1v90_27"):
        CornerTable(path)
