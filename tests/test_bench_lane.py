"""The lane benches' measurement functions on waveforms made here (no simulation): supply-step recovery,
stimulus construction, the offset trim's code (the corrector's benches: tests/test_bench_dcc.py). Each is
checked against a case whose answer is known, and against one built to fool it. The eye/power/sensitivity
bench over the input CM runs here on a stand-in for the engine (a synthetic lane per CM): the worst-over-CM
reduction, one 100 mV run per corner and CM shared by the three benches, one-line errors; one short
ngspice test (operating points) checks that the deck's `vcm` is the CM at the lane's pins."""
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
    import subprocess
    deck = tmp_path / "t.spice"
    deck.write_text("codes\n" + "".join(f"Vos{k} os{k} 0 DC=0\nR{k} os{k} 0 1k\n" for k in range(5)) + ".end\n")
    cmds = [f"let c = {code}"] + bl._code_sources("c", 1.5) + ["op", "print " + " ".join(f"v(os{k})" for k in range(5)), "quit"]
    out = subprocess.run(["ngspice", "-p", str(deck)], input="\n".join(cmds) + "\n", capture_output=True,
                         text=True, timeout=60, cwd=tmp_path).stdout
    got = [round(float(re.search(rf"v\(os{k}\) = (\S+)", out).group(1)) / 1.5) for k in range(5)]
    assert got == bl.code_bits(code)


# ------------------------------------------------------------------ eye, power and sensitivity over the input CM

def test_worst_over_cm_takes_each_rows_worst():
    tab = {"0.20": {"eye_lat_mv": 250.0, "width_out_ui": 0.80, "errors": 0, "power_mw": 2.1},
           "0.65": {"eye_lat_mv": 310.0, "width_out_ui": 0.78, "errors": 0, "power_mw": 2.4},
           "0.90": {"eye_lat_mv": 340.0, "width_out_ui": 0.85, "errors": 3, "power_mw": 2.0},
           "1.60": {"eye_lat_mv": 280.0, "width_out_ui": 0.82, "errors": 0, "power_mw": 1.9}}
    w = bl.reduce_corner(tab)
    assert w["eye_height"] == {"value": 250.0, "cm": 0.2}          # lowest eye
    assert w["eye_width"] == {"value": 0.78, "cm": 0.65}           # lowest width
    assert w["supply"] == {"value": 3.0, "cm": 0.9}                # most errors
    assert w["power"] == {"value": 2.4, "cm": 0.65}                # highest power
    assert "sensitivity" not in w
    sens = {"0.20": {"sens_mv": 75.0}, "0.65": {"sens_mv": 50.0}, "0.90": {"sens_mv": 50.0}, "1.60": {"sens_mv": 25.0}}
    assert bl.reduce_corner(tab, sens)["sensitivity"] == {"value": 75.0, "cm": 0.2}   # largest


def test_worst_over_cm_ties_go_to_the_least_eye_and_nan_is_worst():
    tab = {"0.20": {"eye_lat_mv": 300.0, "errors": 0}, "0.90": {"eye_lat_mv": 220.0, "errors": 0},
           "1.60": {"eye_lat_mv": 260.0, "errors": 0}}
    assert bl.worst_over_cm(tab, "errors", True) == {"value": 0.0, "cm": 0.9}
    assert bl.worst_over_cm(tab, "errors", True, tie=None)["cm"] == 0.2          # grid order
    tab["1.60"]["eye_lat_mv"] = float("nan")                                  # a failed measurement
    got = bl.worst_over_cm(tab, "eye_lat_mv", False)
    assert got["cm"] == 1.6 and np.isnan(got["value"])
    with pytest.raises(bl.IbrisError):
        bl.worst_over_cm({}, "errors", True)


# A stand-in for engine.CornerRun: a lane whose eye, power and smallest working amplitude depend on the
# input CM (and at ss on the corner), so the worst CM differs per row.
EYE_V = {0.2: 0.25, 0.9: 0.35, 1.6: 0.28}                 # latch output +-swing at 100 mV (V)
THRESH = {0.2: 0.06, 0.9: 0.03, 1.6: 0.06}                # smallest amplitude without errors (V)
CMS = sorted(EYE_V)
SS, TT, FF_COLD = "ss_1v62_m40", "tt_1v80_27", "ff_1v98_m40"


class FakeLane:
    opened: list = []
    jobs: list = []
    fail_at: float | None = None
    cm_shift = 0.0

    def __init__(self, bench, point, deck, folder, *a, **k):
        self.point = point
        FakeLane.opened.append(point)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass

    def send(self, commands, what):
        assert commands == ["set num_threads=1"]          # one thread per ngspice
        return ""

    def run(self, job):
        from ibris import corners, engine
        amp, cm = job.params["amp"], round(job.params["vcm"], 2)
        nbits = round(float(job.commands[0].split()[2]) / UI) - bl.TAIL
        FakeLane.jobs.append((self.point, job.name, round(1e3 * amp, 2), cm, nbits))
        if FakeLane.fail_at == cm:
            raise engine.SimError(f"tb_eye_prbs7 at {self.point}, job {job.name}: doAnalyses: TRAN:  "
                                  "Timestep too small; time = 1.2e-08")
        thr = 0.12 if (self.point == SS and cm == 1.6) else THRESH[cm]
        bits = prbs7(nbits + bl.TAIL)
        flips = range(bl.SETTLE + 3, nbits, 9) if amp < thr else ()
        t, s = _waveform(bits, 2e-9, flips)
        vdd = corners.parse(self.point).vdd
        cols = [EYE_V[cm] * amp / bl.AMP * s, vdd / 2 * (1 + s), np.full_like(t, 1e-3 * (1 + cm)),
                np.full_like(t, cm + FakeLane.cm_shift)]
        data = np.column_stack([c for v in cols for c in (t, v)])
        return engine.JobResult(job.name, data, "")


@pytest.fixture
def fake_lane(tmp_path, monkeypatch):
    from ibris import benches, engine
    monkeypatch.setattr(engine, "CornerRun", FakeLane)
    monkeypatch.setattr(engine, "expand", lambda deck: deck)
    monkeypatch.setattr(bl, "BUILD", tmp_path / "build")
    monkeypatch.setattr(benches, "RESULTS", tmp_path / "build" / "results")
    monkeypatch.setattr(benches, "BUILD", tmp_path / "build")                 # the detail files (write_detail)
    monkeypatch.setenv("IBRIS_FORM", "short")
    FakeLane.opened, FakeLane.jobs, FakeLane.fail_at, FakeLane.cm_shift = [], [], None, 0.0
    return tmp_path / "build"


def _bisect(thr: float, steps: int) -> float:
    lo, hi = 0.0, bl.AMP
    if thr > hi:
        return 1.5 * bl.AMP * 1e3
    for _ in range(steps):
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if mid >= thr else (mid, hi)
    return 1e3 * hi


def test_lane_bench_holds_every_row_at_its_worst_cm_in_one_run(fake_lane):
    import json
    got = bl.eye_prbs7([TT, SS, FF_COLD], "short", cms=CMS)
    res = lambda bench, p: json.loads((fake_lane / "results" / bench / f"{p}.json").read_text())["values"]
    # one ngspice per corner; per corner and CM exactly one 100 mV run (the eye's, also the first
    # sensitivity trial), bisection only at the sensitivity row's corners (FF_COLD is a power corner)
    assert sorted(FakeLane.opened) == sorted([TT, SS, FF_COLD])
    for p in (TT, SS, FF_COLD):
        at100 = [(j[3], j[1]) for j in FakeLane.jobs if j[0] == p and j[2] == 100.0]
        assert sorted(cm for cm, _ in at100) == CMS
        assert dict(at100)[0.9] == "prbs"                  # the nominal CM keeps the release report's file
    assert not [j for j in FakeLane.jobs if j[0] == FF_COLD and j[2] != 100.0]
    assert {j[4] for j in FakeLane.jobs} == {bl._nbits("short")}
    # tt: every CM passes; eye lowest at 0.2 V, power highest at 1.6 V
    v = res("tb_eye_prbs7", TT)
    assert v["eye_height"] == pytest.approx(2e3 * EYE_V[0.2], rel=0.02) and v["supply"] == 0
    assert res("tb_power", TT)["power"] == pytest.approx(2.6, rel=1e-3)
    want = {cm: _bisect(THRESH[cm], bl._sens_steps("short", cm)) for cm in CMS}
    assert res("tb_sensitivity", TT)["sensitivity"] == pytest.approx(max(want.values()))
    d = json.loads((fake_lane / "run" / "tb_eye_prbs7" / TT / "measured.json").read_text())
    assert set(d["per_cm"]) == {"0.20", "0.90", "1.60"} and d["worst"]["eye_height"]["cm"] == 0.2
    assert d["worst"]["power"]["cm"] == 1.6
    assert all(abs(m["cm_pins_v"] - float(k)) < 1e-9 for k, m in d["per_cm"].items())
    s = json.loads((fake_lane / "run" / "tb_sensitivity" / TT / "measured.json").read_text())
    assert set(s["per_cm"]) == {"0.20", "0.90", "1.60"} and s["per_cm"]["0.90"]["history"][0]["amp_mv"] == 100.0
    # ss fails at 1.6 V only: every row's worst is that CM, and the rows fail there
    v = res("tb_eye_prbs7", SS)
    assert v["supply"] > 0 and v["eye_width"] == 0 and v["eye_height"] < 0
    assert res("tb_sensitivity", SS)["sensitivity"] == 150.0
    d = json.loads((fake_lane / "run" / "tb_eye_prbs7" / SS / "measured.json").read_text())
    assert {r: w["cm"] for r, w in d["worst"].items() if r != "power"} == {
        "eye_height": 1.6, "eye_width": 1.6, "supply": 1.6, "sensitivity": 1.6}
    assert d["per_cm"]["0.20"]["errors"] == 0
    # the power-only corner has no sensitivity result
    assert not (fake_lane / "results" / "tb_sensitivity" / f"{FF_COLD}.json").exists()
    assert (fake_lane / "results" / "tb_power" / f"{FF_COLD}.json").exists()


def test_sensitivity_bench_reuses_the_eye_run(fake_lane):
    bl.eye_prbs7([TT], "short", cms=[0.9])
    n = len(FakeLane.jobs)
    lines = list(bl.run_bench("tb_sensitivity"))
    assert len(FakeLane.jobs) == n and len(lines) == 1 and "inside tb_eye_prbs7" in lines[0]


def test_a_failed_sim_names_bench_corner_and_cm(fake_lane):
    FakeLane.fail_at = 1.6
    with pytest.raises(bl.IbrisError) as e:
        bl.eye_prbs7([TT], "short", cms=CMS)
    msg = str(e.value)
    assert "\n" not in msg and "tb_eye_prbs7" in msg and TT in msg and "CM 1.60 V" in msg
    assert "Timestep too small" in msg


def test_the_pins_must_sit_at_the_applied_cm(fake_lane):
    FakeLane.cm_shift = 0.05
    with pytest.raises(bl.IbrisError, match="pins sit at"):
        bl.eye_prbs7([TT], "short", cms=[0.9])


def test_vcm_moves_the_common_mode_at_the_lanes_pins(tmp_path):
    """The real deck and lane (ngspice, one model load, operating points only): the bench's `vcm` is the
    CM at rx_lane's inp/inn, within the bench's tolerance, across the ICMR, despite the CTLE's input
    dividers loading the pins through the termination."""
    from ibris import engine
    from ibris.eye import pwl
    deck = bl._deck("tb_lane_prbs", PRBS7_PWL=pwl(prbs7(4), UI, bl.TR, 2.0))
    with engine.CornerRun("t_vcm", "tt_1v80_27", engine.expand(deck), tmp_path) as cr:
        cr.send(bl.THREADS, "preamble")
        for cm in (0.2, 1.6):
            d = cr.run(engine.Job(f"op{cm}", ["op", "wrdata {out} (v(rxp)+v(rxn))/2 v(rxp)-v(rxn)"],
                                  {"vcm": cm, "amp": bl.AMP})).data
            assert abs(d[0, 1] - cm) < bl.CM_TOL, (cm, d[0, 1])
            assert abs(abs(d[0, 3]) - bl.AMP / 2) < 0.02      # the pattern's first bit: +-50 mV less channel loss
