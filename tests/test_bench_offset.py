"""The lane's untrimmed offset at `out` (ibris/bench_offset.py): its trip-point and statistics code on
records made here (no simulation), each against a case whose answer is known, and one real run at tt
(2 samples, CM 0.9 V)."""
from __future__ import annotations

import numpy as np
import pytest

from ibris import bench_offset as bo
from ibris.bench_lane import OS_MID, code_bits
from ibris.errors import IbrisError

VDD = 1.8


def _hysteretic(vid, offset, hyst, vdd=VDD):
    """`out` of an ideal comparator with hysteresis along a record of the input: it switches high where the
    input rises through offset + hyst and low where it falls through offset - hyst."""
    out, state = [], vid[0] > offset
    for v in vid:
        if not state and v >= offset + hyst:
            state = True
        elif state and v <= offset - hyst:
            state = False
        out.append(vdd if state else 0.0)
    return np.array(out)


def _triangle(span=0.06, step=0.25e-3, dt=1e-7):
    up = np.arange(-span, span + step / 2, step)
    vid = np.concatenate([up, up[::-1]])
    t = np.arange(len(vid)) * dt
    half = len(up) * dt
    return t, vid, {"up": (0.0, half - dt / 2), "down": (half - dt / 2, t[-1])}


def test_crossing_interpolates_a_continuous_transition_exactly():
    x = np.linspace(-0.01, 0.01, 21)                # 1 mV steps
    y = 0.9 + 100.0 * (x - 0.00123)                  # crosses 0.9 V at +1.23 mV, between samples
    assert bo.crossing(x, y, 0.9, rising=True) == pytest.approx(0.00123, abs=1e-12)
    assert bo.crossing(x[::-1], y[::-1], 0.9, rising=False) == pytest.approx(0.00123, abs=1e-12)


def test_up_and_down_trip_points_and_the_hysteresis_sign():
    t, vid, seg = _triangle()
    off, hyst = 2.1e-3, 4.3e-3
    out = _hysteretic(vid, off, hyst)
    up = bo.sweep_trip(t, vid, out, VDD, seg["up"], True, "test")
    dn = bo.sweep_trip(t, vid, out, VDD, seg["down"], False, "test")
    # a jump is located within one input step of the record (0.25 mV)
    assert abs(up - (off + hyst)) <= 0.25e-3 and abs(dn - (off - hyst)) <= 0.25e-3
    assert up > dn                                   # hysteresis: the up trip lies above the down trip
    assert (up + dn) / 2 == pytest.approx(off, abs=0.25e-3)
    assert (up - dn) / 2 == pytest.approx(hyst, abs=0.25e-3)


def test_a_sweep_that_never_crosses_raises_one_line():
    t, vid, seg = _triangle(span=0.02)
    out = _hysteretic(vid, 0.03, 0.004)              # offset beyond the +-20 mV span: out stays low
    with pytest.raises(bo.NoCrossing) as e:
        bo.sweep_trip(t, vid, out, VDD, seg["up"], True, "tb_offset_lane at tt_1v80_27, sample 3, CM 0.9 V, up sweep")
    msg = str(e.value)
    assert isinstance(e.value, IbrisError) and "\n" not in msg
    assert "sample 3" in msg and "never crossed" in msg
    # the down sweep starts on the wrong side (out low): the trip lies beyond the span as well
    with pytest.raises(bo.NoCrossing, match="already low"):
        bo.sweep_trip(t, vid, out, VDD, seg["down"], False, "down")


def test_stats_and_the_worst_cm_and_direction():
    s = bo.stats([1.0, 3.0])
    assert s["mean"] == 2.0 and s["sigma"] == pytest.approx(np.sqrt(2))
    assert s["three_sigma"] == pytest.approx(3 * np.sqrt(2) + 2.0)
    with pytest.raises(IbrisError):
        bo.stats([1.0])
    trips = {0.2: {"up": [0.010, 0.004], "down": [-0.002, -0.008]},
             0.9: {"up": [0.005, 0.003], "down": [-0.003, -0.020]}}
    d = bo.summarize(trips, [0.2, 0.9])
    assert d["worst_cm"] == 0.9 and d["worst_direction"] == "down"
    assert d["offset_mv"] == pytest.approx(d["per_cm"]["0.9"]["down"]["three_sigma"])
    h = d["per_cm"]["0.2"]["hysteresis"]["samples"]
    assert h == pytest.approx([6.0, 6.0])
    assert d["per_cm"]["0.2"]["mid"]["samples"] == pytest.approx([4.0, -2.0])


def test_timeline_sweeps_each_cm_up_then_down_with_fine_windows():
    cms = [0.2, 0.9]
    cm_pts, vid_pts, segs, t_stop = bo.timeline(cms, 0.06)
    ts = [t for t, _ in vid_pts]
    assert all(b > a for a, b in zip(ts, ts[1:])) and ts[-1] <= t_stop
    for v in cms:
        (u0, u1), (d0, d1) = segs[v]["up"], segs[v]["down"]
        assert u1 - u0 == pytest.approx(0.12 / bo.SLOPE_COARSE) and u1 < d0 < d1
        assert np.interp(u0, ts, [p for _, p in vid_pts]) == pytest.approx(-0.06)
        assert np.interp(u1, ts, [p for _, p in vid_pts]) == pytest.approx(0.06)
        assert np.interp((u0 + u1) / 2, [t for t, _ in cm_pts], [c for _, c in cm_pts]) == pytest.approx(v)
    win = {v: {"up": (0.001, 0.009), "down": (-0.009, -0.001)} for v in cms}
    _, vid_f, segs_f, _ = bo.timeline(cms, 0.06, win)
    tf, vf = np.array([t for t, _ in vid_f]), np.array([p for _, p in vid_f])
    (u0, u1) = segs_f[0.9]["up"]
    k = (tf >= u0) & (tf <= u1)
    slopes = np.diff(vf[k]) / np.diff(tf[k])
    assert slopes == pytest.approx([bo.SLOPE_FAST, bo.SLOPE_FINE, bo.SLOPE_FAST])
    assert bo.RESOLUTION <= 0.5e-3


def test_trim_pins_are_the_no_trim_reset_code():
    pins = bo.os_pins().splitlines()
    assert code_bits(OS_MID) == [0, 0, 0, 0, 1]
    assert pins[4].startswith("Eos4 os4 0 vdd 0 1")
    assert all(p.startswith(f"Vos{k} os{k} 0 DC=0") for k, p in enumerate(pins[:4]))
    assert "{OS_PINS}" not in bo.deck_text()


def test_real_lane_at_tt_two_samples():
    """The whole lane at tt, CM 0.9 V, 2 samples: the up trip lies above the down trip (hysteresis, a
    small tolerance for the resolution) and both inside +-30 mV."""
    d = bo.offset_lane(["tt_1v80_27"], n=2, cms=[0.9], write=False, workers=2)["tt_1v80_27"]
    s = d["per_cm"]["0.9"]
    for up, dn in zip(s["up"]["samples"], s["down"]["samples"]):
        assert up > dn - 0.5
        assert abs(up) < 30 and abs(dn) < 30
    assert all(x["ib_min_ua"] > bo.IB_MIN * 1e6 for x in d["samples"])
