"""The specification against the brief (tests/fixtures/brief.md): every figure of the brief, read from the
brief's own words, equals the limit, unit and side of its rows; the Monte Carlo's count, corner and yield;
the supply ends and the input common-mode range in spec/corners.yaml. A relaxed limit planted in a copy of
the spec, and a planted corner or count, must each be caught."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import pytest
import yaml

from ibris import bench_ctle, bench_mc, corners, spec
from ibris.corners import CornerTable

ROOT = Path(__file__).resolve().parents[1]
BRIEF = (ROOT / "tests" / "fixtures" / "brief.md").read_text(encoding="utf-8")


@dataclass
class Facts:
    """What the project states, gathered from its one source of each fact."""
    sp: spec.Spec
    ct: CornerTable
    mc_count: int
    mc_point: str
    mc_large: int
    f_boost: float
    ui: float


def facts(spec_path: Path | None = None, corners_path: Path | None = None, **over) -> Facts:
    ct = CornerTable(corners_path) if corners_path else corners.default()
    f = Facts(sp=spec.load(spec_path, ct), ct=ct, mc_count=bench_mc.SAMPLES["full"][bench_mc.MC_POINT],
              mc_point=bench_mc.MC_POINT, mc_large=bench_mc.N_LARGE, f_boost=bench_ctle.F_BOOST, ui=bench_ctle.UI)
    for k, v in over.items():
        setattr(f, k, v)
    return f


def _num(pattern: str) -> tuple[float, ...]:
    m = re.search(pattern, BRIEF)
    assert m, f"the brief no longer says /{pattern}/"
    return tuple(float(g) for g in m.groups())


def mismatches(f: Facts) -> list[str]:
    """Every way the project's statement differs from the brief's figures (empty: they agree)."""
    bad: list[str] = []

    def limit(row_id: str, side: str, value: float, unit: str) -> None:
        r = f.sp.row(row_id)
        got = getattr(r.limit, side)
        if got != value or r.unit != unit:
            bad.append(f"{row_id}: {side} {got} {r.unit}, brief {value} {unit}")
        other = "max" if side == "min" else "min"
        if getattr(r.limit, other) is not None and row_id not in ("duty", "duty_prbs", "duty_mc"):
            bad.append(f"{row_id}: a {other} limit the brief does not set")

    lo, hi = _num(r"supply (\d\.\d+) to (\d\.\d+) V")
    if (min(f.ct.vdds), max(f.ct.vdds)) != (lo, hi):
        bad.append(f"corners: supply {min(f.ct.vdds)}..{max(f.ct.vdds)} V, brief {lo}..{hi} V")
    ends = {corners.parse(p).vdd for p in f.ct.points(f.sp.row("supply").corners)}
    if ends != {lo, hi}:
        bad.append(f"supply row: held at {sorted(ends)} V, brief's ends {lo} and {hi} V")
    limit("supply", "max", 0.0, "errors")

    boost, fmhz = _num(r"boost at least (\d+) dB at (\d+) MHz")
    limit("boost", "min", boost, "dB")
    limit("icmr", "min", boost, "dB")
    if f.f_boost != fmhz * 1e6:
        bad.append(f"boost measured at {f.f_boost / 1e6:g} MHz, brief {fmhz:g} MHz")
    t_lo, t_hi = _num(r"three trim codes spanning (\d+) to (\d+) dB")
    limit("trim_low", "max", t_lo, "dB")
    limit("trim_high", "min", t_hi, "dB")
    limit("trim_floor", "min", 0.0, "dB")          # each code is a boost
    limit("trim_order", "min", 0.0, "dB")          # and they are in order

    c_lo, c_hi = _num(r"ICMR (\d\.\d) to (\d\.\d) V")
    if f.ct.cm_range != (c_lo, c_hi):
        bad.append(f"corners: ICMR {f.ct.cm_range}, brief {c_lo}..{c_hi} V")
    for form in ("short", "full"):
        cms = f.ct.cm_points(form)
        if min(cms) != c_lo or max(cms) != c_hi or 0.9 not in cms:
            bad.append(f"corners: the {form} common-mode grid {cms} does not span the brief's {c_lo}..{c_hi} V")

    (sens,) = _num(r"(\d+) mV differential input sensitivity")
    limit("sensitivity", "max", sens, "mV")
    mid, tol = _num(r"output duty cycle (\d+) ±(\d+) %")
    for row in ("duty", "duty_prbs", "duty_mc"):
        limit(row, "min", mid - tol, "%")
        limit(row, "max", mid + tol, "%")
    mw, pj = _num(r"at most (\d+) mW per lane \((\d+) pJ/bit\)")
    limit("power", "max", mw, "mW")
    if abs(mw * 1e-3 * f.ui - pj * 1e-12) > 1e-15:
        bad.append(f"power: {mw} mW at {1e-9 / f.ui:g} Gb/s is not {pj} pJ/bit")
    (off,) = _num(r"3-sigma input offset at most (\d+) mV")
    limit("offset", "max", off, "mV")
    (area,) = _num(r"lane area at most (\d\.\d+) mm²")
    limit("area", "max", area, "mm²")

    (mbps,) = _num(r"Our target rate is (\d+) Mb/s per pin")
    if abs(1 / f.ui - mbps * 1e6) > 1:
        bad.append(f"benches at {1e-6 / f.ui:g} Mb/s, brief {mbps:g} Mb/s")
    n, v, proc, t, y = re.search(r"Monte Carlo of (\d+) runs at (\d\.\d+) V, (\w+), (-?\d+) C must open the eye "
                                 r"in at least (\d+) % of samples", BRIEF).groups()
    if f.mc_count != int(n):
        bad.append(f"eye_yield: {f.mc_count} samples in the full form, brief {n}")
    c = corners.default().parse(f.mc_point) if f.mc_point in f.ct.points(f.sp.row("eye_yield").corners) else None
    if c is None or (c.lib_section, c.vdd, c.temp) != (proc, float(v), float(t)):
        bad.append(f"eye_yield: Monte Carlo at {f.mc_point}, brief {v} V, {proc}, {t} C")
    if f.ct.points(f.sp.row("eye_yield").corners) != [f.mc_point]:
        bad.append(f"eye_yield: corner set {f.sp.row('eye_yield').corners} is not the brief's one point")
    limit("eye_yield", "min", float(y), "%")
    (big,) = _num(r"A make target runs (\d+) runs")
    if f.mc_large != int(big):
        bad.append(f"mc500: {f.mc_large} runs, brief {big:g}")
    return bad


def test_the_spec_states_the_brief() -> None:
    assert mismatches(facts()) == []


def test_every_brief_row_quotes_the_brief() -> None:
    for row in facts().sp.rows:
        if row.origin == "brief":
            assert row.brief in BRIEF, row.id


# ------------------------------------------------------------------ plants: each must be caught

def _planted_spec(tmp_path: Path, row_id: str, limit: dict) -> Path:
    doc = yaml.safe_load(spec.DEFAULT_PATH.read_text(encoding="utf-8"))
    next(r for r in doc["rows"] if r["id"] == row_id)["limit"] = limit
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(doc, allow_unicode=True), encoding="utf-8")
    return p


@pytest.mark.parametrize("row_id,limit", [
    ("boost", {"min": 3.9}), ("trim_low", {"max": 2.5}), ("trim_high", {"min": 5.5}), ("trim_floor", {"min": -2.0}),
    ("sensitivity", {"max": 120}), ("duty", {"min": 47.0, "max": 53.0}), ("power", {"max": 4.5}),
    ("offset", {"max": 16.0}), ("area", {"max": 0.05}), ("eye_yield", {"min": 90.0}), ("icmr", {"min": 3.0}),
    ("supply", {"max": 1}),
])
def test_a_relaxed_limit_is_caught(tmp_path: Path, row_id: str, limit: dict) -> None:
    bad = mismatches(facts(_planted_spec(tmp_path, row_id, limit)))
    assert any(b.startswith(row_id) for b in bad), bad


def _planted_corners(tmp_path: Path, edit) -> Path:
    doc = yaml.safe_load(corners.DEFAULT_PATH.read_text(encoding="utf-8"))
    edit(doc)
    p = tmp_path / "corners.yaml"
    p.write_text(yaml.safe_dump(doc), encoding="utf-8")
    return p


@pytest.mark.parametrize("label,edit", [
    ("supply end", lambda d: d.__setitem__("vdd", [1.65, 1.80, 1.98])),
    ("icmr", lambda d: d["icmr"].__setitem__("range", [0.3, 1.6])),
    ("icmr grid", lambda d: d["icmr"].__setitem__("short", [0.3, 0.65, 0.9, 1.6])),
])
def test_a_planted_corner_is_caught(tmp_path: Path, label, edit) -> None:
    p = _planted_corners(tmp_path, edit)
    try:
        f = facts(corners_path=p)
    except Exception as e:                 # a supply end the sets still name is refused by the corner file
        assert "unknown corner point" in str(e)
        return
    assert mismatches(f), label


@pytest.mark.parametrize("over", [{"mc_count": 30}, {"mc_point": "tt_1v80_27"}, {"mc_large": 400},
                                  {"f_boost": 500e6}, {"ui": 1.0e-9}])
def test_a_planted_count_or_corner_is_caught(over: dict) -> None:
    assert mismatches(facts(**over)), over
