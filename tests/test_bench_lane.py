"""The lane benches' measurement functions on waveforms made here (no simulation): supply-step recovery,
stimulus construction, the offset trim's code (the corrector's benches: tests/test_bench_dcc.py). Each is
checked against a case whose answer is known, and against one built to fool it."""
from __future__ import annotations

import re

import numpy as np
import pytest

from ibris import bench_lane as bl
from ibris.eye import prbs7

UI = bl.UI


def _waveform(bits, latency, flips=()):
    t = np.arange(0, len(bits) * UI + latency + UI, 5e-12)
    k = np.clip(((t - latency) // UI).astype(int), 0, len(bits) - 1)
    b = np.array(bits)[k].copy()
    for i in flips:
        b[k == i] ^= 1
    return t, np.where(b > 0, 1.0, -1.0)


def test_recovery_measures_from_each_step_to_its_last_wrong_bit():
    n = int((bl.STEP_T[1] + 200e-9) / UI)
    bits = prbs7(n)
    lat = 2e-9
    i1 = int((bl.STEP_T[0] - lat) / UI) + 3                # three bits after the first step
    i2 = int((bl.STEP_T[1] - lat) / UI) + 10
    t, v = _waveform(bits, lat, flips=(i1, i2))
    wrong, rec = bl.recovery(bits, t, v, 0.0, lat + UI / 2)
    assert wrong == [i1, i2]
    assert rec[0] == pytest.approx((i1 + 1) * UI + lat + UI / 2 - bl.STEP_T[0])
    assert rec[1] == pytest.approx((i2 + 1) * UI + lat + UI / 2 - bl.STEP_T[1])
    _, clean = bl.recovery(bits, *_waveform(bits, lat), 0.0, lat + UI / 2)
    assert clean == [0.0, 0.0]


def test_vdd_steps_are_the_briefs():
    text = bl.vdd_pwl()
    vals = [float(x) for x in text[4:-1].split()]
    levels = sorted(set(vals[1::2]))
    assert levels == [1.62, 1.8, 1.98]


# ------------------------------------------------------------------ offset-trim calibration

def test_trim_code_is_monotone_sign_magnitude():
    """Each code step moves one LSB of current from outn's side to outp's (15 and 16 both mean none)."""
    def signed(c):
        b = bl.code_bits(c)
        mag = sum(bit << k for k, bit in enumerate(b[:4]))
        return mag if b[4] else -mag
    vals = [signed(c) for c in range(32)]
    assert vals[0] == -15 and vals[31] == 15 and vals[15] == vals[16] == 0
    assert all(b - a == 1 for a, b in zip(vals, vals[1:]) if (a, b) != (0, 0))
    assert bl.code_bits(bl.OS_MID) == [0, 0, 0, 0, 1]


@pytest.mark.parametrize("code", [0, 5, 15, 16, 22, 31])
def test_calibration_sets_the_pins_code_bits_says(tmp_path, code):
    """The ngspice expressions of the calibration set the same pins as code_bits (run in ngspice)."""
    import shutil
    import subprocess
    if not shutil.which("ngspice"):
        pytest.skip("ngspice is needed")
    deck = tmp_path / "t.spice"
    deck.write_text("codes\n" + "".join(f"Vos{k} os{k} 0 DC=0\nR{k} os{k} 0 1k\n" for k in range(5)) + ".end\n")
    cmds = [f"let c = {code}"] + bl._code_sources("c", 1.5) + ["op", "print " + " ".join(f"v(os{k})" for k in range(5)), "quit"]
    out = subprocess.run(["ngspice", "-p", str(deck)], input="\n".join(cmds) + "\n", capture_output=True,
                         text=True, timeout=60, cwd=tmp_path).stdout
    got = [round(float(re.search(rf"v\(os{k}\) = (\S+)", out).group(1)) / 1.5) for k in range(5)]
    assert got == bl.code_bits(code)
