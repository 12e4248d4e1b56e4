"""The duty-cycle corrector benches' pure parts (ibris/bench_dcc.py) on waveforms made here, no
simulation: the stimulus (distorted 1010 and PRBS7), duty per window and from pulse widths, lock times,
the one transient's figures, the pump's lock duty, the Monte Carlo's secant. Each is checked against a
case whose answer is known, and against one built to fool it; the planted fault of the brief (a doubled
UP source) must trip the rows it should."""
from __future__ import annotations

import numpy as np
import pytest

from ibris import bench_dcc as bd
from ibris import spec
from ibris.eye import PRBS7_PERIOD, prbs7

UI = bd.UI


def sample(pts, t_end, dt=2e-12):
    t = np.arange(0, t_end, dt)
    return t, np.interp(t, [p[0] for p in pts], [p[1] for p in pts])


def square(duty: float, t_end: float, dt: float = 5e-12):
    t = np.arange(0, t_end, dt)
    ph = (t % (2 * UI)) / (2 * UI)
    return t, np.where(ph < duty, 1.8, 0.0)


@pytest.mark.parametrize("duty", [0.3, 0.5, 0.55])
def test_duty_windows_read_the_duty(duty):
    t, v = square(duty, 2e-6)
    ends, d = bd.duty_windows(t, v, 0.9, 0.0, 2e-6)
    assert len(ends) == int(2e-6 // bd.WINDOW)
    assert np.allclose(d, 100 * duty, atol=0.2)


def test_lock_time_is_the_last_entry_into_the_window():
    ends = np.arange(1, 11) * 1.0
    duty = np.array([10, 30, 49, 60, 49.5, 50, 50.5, 51, 49, 50.0])
    assert bd.lock_time(ends, duty) == 4.0              # inside from the 5th window on, for good
    assert bd.lock_time(ends, np.full(10, 55.0)) == float("inf")
    assert bd.lock_time(ends, np.full(10, 50.0)) == ends[0] - bd.WINDOW     # locked from the first window


@pytest.mark.parametrize("duty", [0.42, 0.45, 0.55, 0.58])
def test_distorted_clock_has_the_asked_duty(duty):
    t, v = sample(bd.nrz_pwl([1, 0] * 80, duty), 200e-9)
    assert np.mean(v[t < 199e-9] > 0) == pytest.approx(duty, abs=0.005)


def test_distorted_prbs_keeps_its_bits_and_moves_only_falling_edges():
    bits = prbs7(127)
    t, v = sample(bd.nrz_pwl(bits, 0.55), 127 * UI)
    mid = (np.arange(127) + 0.5) * UI + bd.TR
    assert list((np.interp(mid, t, v) > 0).astype(int)) == bits
    tc, d = bd.crossings(t, v, 0.0)
    rise = tc[d > 0] - bd.TR / 2
    fall = tc[d < 0] - bd.TR / 2
    assert np.allclose(rise / UI, np.round(rise / UI), atol=1e-3)              # rising edges on the grid
    assert np.allclose((fall / UI) % 1, 0.1, atol=1e-3)                         # falling: (2*0.55-1) UI late


def test_stimulus_sections():
    t_step, t_prbs, n = bd.schedule("short")
    for x in (t_step, t_prbs):                                   # on whole 1010 periods
        assert x / (2 * UI) == pytest.approx(round(x / (2 * UI)), abs=1e-9)
    bits, duty = bd.stimulus(t_step, t_prbs, n)
    assert len(bits) == round(t_prbs / UI) + n and bits[-n:] == prbs7(n)
    assert duty[0] == bd.DUTY_A and duty[round(t_step / UI)] == bd.DUTY_B and duty[-1] == bd.DUTY_B


@pytest.mark.parametrize("duty", [0.45, 0.5, 0.58])
def test_pulse_duty_reads_a_clock_and_a_distorted_prbs7(duty):
    t, v = sample(bd.nrz_pwl([1, 0] * 64, duty), 160e-9)
    assert bd.pulse_duty(t, v, 0.0, 5e-9, 150e-9) == pytest.approx(100 * duty, abs=0.05)
    t, v = sample(bd.nrz_pwl(prbs7(2 * PRBS7_PERIOD), duty), 2 * PRBS7_PERIOD * UI)
    assert bd.pulse_duty(t, v, 0.0, 0.0, 2 * PRBS7_PERIOD * UI) == pytest.approx(100 * duty, abs=0.05)


def test_pulse_duty_is_not_fooled_by_symmetric_isi():
    """Isolated bits shrink (ISI) for ones and zeros alike: no duty error. A plain time-above-threshold
    over a PRBS window would instead read the pattern's own disparity."""
    bits = prbs7(PRBS7_PERIOD)
    shrink = 0.08 * UI
    pts, lvl, t = [(0.0, -1.0)], -1.0, 0.0
    runs = []
    i = 0
    while i < len(bits):
        j = i
        while j < len(bits) and bits[j] == bits[i]:
            j += 1
        runs.append((bits[i], j - i))
        i = j
    for b, k in runs:                       # single-bit runs of either level lose `shrink`
        w = k * UI - (shrink if k == 1 else 0.0)
        new = 1.0 if b else -1.0
        pts += [(t, lvl), (t + 1e-12, new)]
        lvl, t = new, t + w
    pts.append((t + UI, lvl))
    tt, v = sample(pts, t)
    got = bd.pulse_duty(tt, v, 0.0, 0.0, t)
    assert got == pytest.approx(50.0, abs=0.3)


def test_worst_duty_is_the_one_furthest_from_50():
    assert bd.worst_duty([49.0, 51.5, 50.2]) == 51.5
    assert bd.worst_duty([47.0, 51.5, float("nan")]) == 47.0


def _record(duties, t_end, vctl=lambda t: 0 * t):
    """v(out) whose duty follows duties(t) window by window, and a control voltage."""
    t = np.arange(0, t_end, 5e-12)
    k = (t // (2 * UI)).astype(int)
    d = np.array([duties(x * 2 * UI) for x in range(k.max() + 1)])
    ph = (t % (2 * UI)) / (2 * UI)
    return t, np.where(ph < d[k], 1.8, 0.0), vctl(t)


def test_one_transient_figures():
    t_step, t_prbs, n = 1.0e-6, 2.0e-6, PRBS7_PERIOD

    def duties(t):
        if t < 0.5e-6:
            return 0.0                       # lane not up, loop off
        if t < t_step:
            return 0.5 if t > 0.7e-6 else 0.6
        return 0.51 if t > 1.4e-6 else 0.57
    t, v, c = _record(duties, t_prbs + n * UI, lambda t: 1e-3 * np.sin(t / 10e-9))
    m = bd.measure_lock(t, v, c, 1.8, t_step, t_prbs, n)
    vals = bd.lock_values(m)
    assert vals["dcc_lock"] == pytest.approx(0.7, abs=0.06)        # from power-up
    assert vals["dcc_relock"] == pytest.approx(0.4, abs=0.06)      # from the step
    assert vals["duty"] == pytest.approx(51.0, abs=0.1)            # worst of 50 and 51
    assert vals["dcc_ripple"] == pytest.approx(2.0, abs=0.05)


def test_a_loop_that_never_locks_is_a_finite_fail():
    t, v, c = _record(lambda t: 0.55, 2.0e-6 + PRBS7_PERIOD * UI)
    vals = bd.lock_values(bd.measure_lock(t, v, c, 1.8, 1.0e-6, 2.0e-6, PRBS7_PERIOD))
    row = spec.load().row("dcc_lock")
    assert np.isfinite(vals["dcc_lock"]) and row.limit.margin(vals["dcc_lock"]) < 0
    assert spec.load().row("duty").limit.margin(vals["duty"]) < 0


def test_pump_lock_duty_and_the_planted_up_doubled_fault():
    i = 1e-6
    assert bd.lock_duty(0.0, i, i) == 50.0
    # an exact 50 % clock on a pump whose UP source is doubled: mean current (2i - i)/2 into vdcc
    got = bd.lock_duty((2 * i - i) / 2, 2 * i, i)
    assert got == pytest.approx(100 * 2 / 3, abs=1e-9)              # D = Iup / (Iup + Idn)
    assert spec.load().row("dcc_updn").limit.margin(got - 50) < 0
    assert spec.load().row("duty").limit.margin(got) < 0


def test_mean_over_uneven_steps():
    t = np.array([0.0, 1.0, 1.5, 4.0])
    assert bd.mean_over(t, np.array([2.0, 2.0, 2.0, 2.0])) == pytest.approx(2.0)
    assert bd.mean_over(t, t) == pytest.approx(2.0)


def _runs(dvs, k=250.0):
    """Open-loop runs of a made-up lane: duty = 55 % + k %/V * dv, bending."""
    return [{"dv": dv, "duty": 55.0 + k * dv - 300.0 * dv ** 2} for dv in dvs]


def test_sample_locks_where_its_pump_does_when_the_trim_reaches():
    got = bd.sample_lock(49.4, 0.7, _runs([0.0, -0.1, 0.1]))
    assert got["reached"] and got["duty"] == pytest.approx(50.1)
    assert -100 < got["dv_lock_mv"] < 0                       # below vdref: the input is 55 %


def test_a_sample_the_trim_cannot_reach_is_judged_at_the_range_end():
    """A trim that gives only +-1 %: a 55 % input stays at 54 %, outside the row."""
    runs = [{"dv": dv, "duty": 55.0 + 10.0 * dv} for dv in (0.0, -0.1, 0.1)]
    got = bd.sample_lock(49.4, 0.7, runs)
    assert not got["reached"] and got["duty"] == pytest.approx(54.0)
    assert spec.load().row("duty_mc").limit.margin(got["duty"]) < 0


def test_a_trim_curve_that_is_not_monotone_is_not_a_lock():
    """An open-loop run that did not settle (duty 100 % at one end) must not be read as a bracket."""
    runs = [{"dv": 0.0, "duty": 24.0}, {"dv": -0.1, "duty": 34.5}, {"dv": 0.1, "duty": 100.0}]
    got = bd.sample_lock(49.1, 1.0, runs)
    assert not got["reached"] and not got["monotone"]
    assert spec.load().row("duty_mc").limit.margin(got["duty"]) < 0


def test_a_sample_stuck_untrimmed_is_still_reached_by_the_trim():
    """An offset that stops out toggling (100 % untrimmed and at +60 mV) with 15 % at -60 mV: the duty
    passes 50 % in between, so the loop locks there."""
    runs = [{"dv": 0.0, "duty": 100.0}, {"dv": -0.06, "duty": 15.5}, {"dv": 0.06, "duty": 100.0}]
    got = bd.sample_lock(48.9, 1.0, runs)
    assert got["reached"] and got["duty"] == pytest.approx(49.9) and -60 < got["dv_lock_mv"] < 0


def test_a_doubled_up_source_in_a_sample_trips_the_mc_row():
    static = 100 * 2 / 3                                       # D = Iup / (Iup + Idn), Iup = 2 Idn
    got = bd.sample_lock(static, 0.0, _runs([0.0, -0.1, 0.1]))
    assert spec.load().row("duty_mc").limit.margin(got["duty"]) < 0
