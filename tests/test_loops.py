"""Both common-mode loops of the lane are stable at typ and the process/supply/temperature corners:
phase margin >= 45 degrees (ibris/bench_loops.py, `make loops`). A planted fault, the CTLE's ocm
capacitors removed (the loop's dominant pole), must bring the margin below the limit."""
from __future__ import annotations

import pytest

from ibris import bench_loops


@pytest.fixture(scope="module")
def margins():
    return {w: bench_loops.run(w) for w in ("ctle_cmfb", "latch_cmfb")}


@pytest.mark.parametrize("which", ["ctle_cmfb", "latch_cmfb"])
def test_phase_margin(margins, which):
    for p, m in margins[which].items():
        assert m["dc_gain"] > 20, (which, p, m)
        assert m["pm_deg"] >= bench_loops.PM_MIN, (which, p, m)


def test_margin_check_trips_without_the_dominant_pole(monkeypatch):
    real = bench_loops._broken

    def no_ocm_caps(cell, devices, node):
        text = real(cell, devices, node)
        return "\n".join(l for l in text.splitlines() if not l.startswith(("XCOCM", "XMCOC"))) + "\n"

    monkeypatch.setattr(bench_loops, "_broken", no_ocm_caps)
    m = bench_loops.run("ctle_cmfb", points=("tt_1v80_27",))["tt_1v80_27"]
    assert m["pm_deg"] < bench_loops.PM_MIN, m
