"""CTLE benches against real ngspice and the kit, short form, typ only (issue 3).

Checks that the benches run, write finite results the checker can read, and that the CTLE does what a
CTLE must (boost rising with the code, an open error-free eye at 0.9 V CM through the channel). Spec
limits are the checker's business, not asserted here.
"""
from __future__ import annotations

import json
import math
from concurrent.futures import ThreadPoolExecutor

import pytest

from ibris import bench_ctle
from ibris.benches import RESULTS

TT = "tt_1v80_27"


@pytest.fixture(scope="module")
def measured():
    # the two benches are independent ngspice processes: run them side by side
    with ThreadPoolExecutor(2) as ex:
        ac = ex.submit(bench_ctle.ac_boost, [TT], "short")
        icmr = ex.submit(bench_ctle.icmr_sweep, [TT], "short")
        return ac.result()[TT], icmr.result()[TT]


def _result(bench):
    path = RESULTS / bench / f"{TT}.json"
    assert path.is_file(), path
    doc = json.loads(path.read_text())
    assert doc["bench"] == bench and doc["corner"] == TT
    assert doc["values"] and all(math.isfinite(v) for v in doc["values"].values())
    return doc


def test_ac_boost_results(measured):
    ac, _ = measured
    doc = _result("tb_ac_boost")
    assert set(doc["values"]) == {"boost", "trim_low", "trim_high", "trim_floor", "trim_order"}
    assert not doc.get("estimate", False)
    b = [ac["codes"][c]["boost_db"] for c in bench_ctle.CODES]
    assert doc["values"]["trim_floor"] == pytest.approx(min(b))
    assert doc["values"]["trim_order"] == pytest.approx(min(b[1] - b[0], b[2] - b[1]))
    for c in bench_ctle.CODES:
        m = ac["codes"][c]
        assert all(math.isfinite(v) for v in m.values())
        assert m["peak_hz"] > 1e6
    assert doc["values"]["boost"] == pytest.approx(ac["codes"][1]["boost_db"])


def test_codes_monotonic(measured):
    ac, _ = measured
    b = [ac["codes"][c]["boost_db"] for c in (0, 1, 2)]
    assert b[0] < b[1] < b[2], b
    assert ac["monotonic"]


def test_icmr_results(measured):
    _, icmr = measured
    doc = _result("tb_icmr_sweep")
    assert set(doc["values"]) == {"icmr"}
    table = icmr["table"]
    assert [r["cm"] for r in table] == bench_ctle.cm_steps("short")
    assert len(table) == 29 and 0.9 in [r["cm"] for r in table]
    for r in table:
        keys = ("boost_db", "dc_gain_db", "peak_hz")
        if r["cm"] in bench_ctle.eye_steps("short"):
            keys += ("eye_mv", "width_ui", "latency_ns")
        else:
            assert r["eye_mv"] is None
        for k in keys:
            assert math.isfinite(r[k]), (r["cm"], k)
    assert doc["values"]["icmr"] == pytest.approx(min(r["boost_db"] for r in table))


def test_eye_open_at_nominal_cm(measured):
    _, icmr = measured
    row = next(r for r in icmr["table"] if r["cm"] == 0.9)
    assert row["nbits"] == 127                  # one full PRBS7 period measured after the settle bits
    assert row["eye_mv"] > 0, row
    assert row["errors"] == 0, row
    assert row["width_ui"] > 0, row
    # the latency includes the 500 ps channel: a latency below it means a wrong alignment
    assert row["latency_ns"] > 0.5


def test_forms():
    for form in ("short", "full"):            # the row's grid in both forms: 0.2..1.6 V in 50 mV steps
        steps = bench_ctle.cm_steps(form)
        assert len(steps) == 29 and steps[0] == 0.2 and steps[-1] == 1.6
        assert set(bench_ctle.eye_steps(form)) <= set(steps)
    assert bench_ctle.eye_steps("full") == bench_ctle.cm_steps("full")
    assert bench_ctle.eye_steps("short") == [0.2, 0.9, 1.6]
    with pytest.raises(Exception):
        bench_ctle.cm_steps("medium")
