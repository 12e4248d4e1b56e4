"""PRBS7, PWL and eye measurement on synthetic waveforms (no ngspice)."""
from __future__ import annotations

import numpy as np
import pytest

from ibris.eye import PRBS7_PERIOD, eye, prbs7, pwl

UI = 1.25e-9
TR = 40e-12
STEP = 5e-12


def test_prbs7_period_balance_runs():
    bits = prbs7(3 * PRBS7_PERIOD)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    # every non-zero 7-bit word appears exactly once per period (maximal length)
    words = {tuple((bits + bits[:6])[k:k + 7]) for k in range(127)}
    assert len(words) == 127 and (0,) * 7 not in words
    s = "".join(map(str, bits[:127] * 2))
    assert "1" * 7 in s and "1" * 8 not in s and "0" * 6 in s and "0" * 7 not in s


def test_prbs7_recurrence_and_seed():
    b = prbs7(200, seed=0x15)
    assert all(b[n] == b[n - 7] ^ b[n - 6] for n in range(7, 200))    # x^7 + x^6 + 1
    assert prbs7(20) != b[:20]
    with pytest.raises(ValueError):
        prbs7(5, seed=0)


def _pwl_points(text):
    assert text.startswith("PWL(") and text.endswith(")")
    vals = [float(x) for x in text[4:-1].split()]
    return np.array(vals[0::2]), np.array(vals[1::2])


def test_pwl_levels_and_edges():
    bits = [1, 1, 0, 1, 0, 0, 0, 1]
    t, v = _pwl_points(pwl(bits, UI, TR, 0.1))
    assert np.all(np.diff(t) >= 0) and t[0] == 0 and t[-1] == pytest.approx(len(bits) * UI)
    assert set(np.round(v, 9)) == {0.05, -0.05}
    # mid-bit values reproduce the bits
    mid = np.interp((np.arange(len(bits)) + 0.5) * UI, t, v)
    assert list((mid > 0).astype(int)) == bits
    # each edge takes tr
    edges = np.diff(t)[np.abs(np.diff(v)) > 0]
    assert np.allclose(edges, TR)


def _channel(bits, delay, tau, amp=0.1, ui=UI, noise=0.0, seed=1):
    """The PWL through a first-order low-pass and a pure delay, sampled at STEP."""
    tp, vp = _pwl_points(pwl(bits, ui, TR, amp))
    t = np.arange(0, len(bits) * ui, STEP)
    x = np.interp(t - delay, tp, vp, left=vp[0])
    a = STEP / (tau + STEP)
    y = np.empty_like(x)
    acc = x[0]
    for i, xi in enumerate(x):
        acc += a * (xi - acc)
        y[i] = acc
    if noise:
        y = y + np.random.default_rng(seed).normal(0, noise, len(y))
    return t, y


def test_open_eye_ideal():
    bits = prbs7(20 + 127)
    t, v = _channel(bits, delay=0.7e-9, tau=1e-12)
    e = eye(t, v, bits, UI, skip=20, step=STEP)
    assert e.errors == 0
    assert e.height == pytest.approx(0.1, abs=1e-3)       # full swing: +-50 mV
    assert 0.9 < e.width <= 1.0                             # open except over the 40 ps edges
    assert e.nbits == 127
    # sampling instant lies inside the delayed bit: delay + edge .. delay + ui
    assert 0.7e-9 + TR - STEP <= e.latency <= 0.7e-9 + UI


def test_latency_over_several_bits():
    bits = prbs7(20 + 127)
    for delay in (0.2e-9, 3.3e-9, 6.1e-9):
        t, v = _channel(bits, delay=delay, tau=100e-12)
        e = eye(t, v, bits, UI, skip=20, step=STEP)
        assert e.errors == 0 and e.height > 0
        assert delay < e.latency < delay + 1.5 * UI


def test_isi_closes_partly():
    bits = prbs7(20 + 127)
    t, v = _channel(bits, delay=0.5e-9, tau=1.2e-9)
    e = eye(t, v, bits, UI, skip=20, step=STEP)
    assert 0 < e.height < 0.08 and e.errors == 0 and 0 < e.width < 0.9


def test_closed_eye_fails():
    """A heavily low-passed, noisy signal: the measurement must report a closed eye and errors."""
    bits = prbs7(20 + 127)
    t, v = _channel(bits, delay=0.5e-9, tau=3e-9, noise=0.01)
    e = eye(t, v, bits, UI, skip=20, step=STEP)
    assert e.height < 0
    assert e.errors > 0
    assert e.width == 0


def test_inverted_output_fails():
    bits = prbs7(20 + 127)
    t, v = _channel(bits, delay=0.5e-9, tau=1e-12)
    e = eye(t, -v, bits, UI, skip=20, step=STEP)
    assert e.height < 0 and e.errors > 0


def test_offset_gives_errors_but_height_kept():
    bits = prbs7(20 + 127)
    t, v = _channel(bits, delay=0.5e-9, tau=1e-12)
    e = eye(t, v + 0.08, bits, UI, skip=20, step=STEP)
    assert e.height == pytest.approx(0.1, abs=1e-3)
    assert e.errors == 63                                   # every "0" read as "1"


def test_bad_inputs():
    with pytest.raises(ValueError):
        pwl([], UI, TR, 0.1)
    with pytest.raises(ValueError):
        pwl([1, 0], UI, 2 * UI, 0.1)
    with pytest.raises(ValueError):
        eye([0, 1], [0, 1], [1, 0], UI, 0)
