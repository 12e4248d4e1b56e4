"""The lane's Verilog-A model (design/rx_lane/rx_lane.va, ibris/vamodel.py).

Pure parts on data made here (fits recover the responses they were made from, edge and crossing readers,
the judge), the model's files against each other and against the lane's pins, then one real comparison at
typ (short form) that must pass, and the same with a planted wrong zero that must fail.
"""
from __future__ import annotations

import re
import subprocess

import numpy as np
import pytest

from ibris import vamodel as vm
from ibris.eye import prbs7
from ibris.paths import ROOT

UI = vm.UI


# ------------------------------------------------------------------ fits

@pytest.mark.parametrize("truth", [
    dict(a=1.05, fz=5.3e7, fp1=1.4e8, fp2=6.5e8, td=100e-12),     # a boosting code
    dict(a=2.9, fz=3e9, fp1=7e8, fp2=1.2e9, td=60e-12),           # zero above the poles: no boost
])
def test_ctle_fit_recovers_the_response_it_was_made_from(truth):
    f = 4 * 10 ** (np.arange(0, 161) / 20)
    h = vm.ctle_h(f, **truth)
    got = vm.fit_ctle(f, h)
    assert got["rms_db"] < 0.01
    for k in ("a", "fz", "fp1", "fp2"):
        assert got[k] == pytest.approx(truth[k], rel=0.02), k
    assert got["td"] == pytest.approx(truth["td"], abs=2e-12)


def test_ctle_fit_reports_a_response_it_cannot_follow():
    f = 4 * 10 ** (np.arange(0, 161) / 20)
    h = vm.ctle_h(f, 1.0, 5e7, 1.5e8, 6e8, 80e-12) / (1 + 1j * f / 4e8) ** 3     # three more poles
    assert vm.fit_ctle(f, h)["rms_db"] > 0.3


def test_pole_fit_recovers_gain_pole_and_delay():
    f = 4 * 10 ** (np.arange(0, 161) / 20)
    h = 5.3 / (1 + 1j * f / 4.8e8) * vm.allpass(f, 15e-12)
    got = vm.fit_pole(f, h)
    assert got["g"] == pytest.approx(5.3, rel=1e-3)
    assert got["fp"] == pytest.approx(4.8e8, rel=1e-2)
    assert got["td"] == pytest.approx(15e-12, abs=1e-12)


def test_allpass_is_flat_and_delays():
    f = np.array([1e6, 1e8, 1e9])
    ap = vm.allpass(f, 100e-12)
    assert np.allclose(np.abs(ap), 1)
    assert -np.angle(ap[0]) / (2 * np.pi * f[0]) == pytest.approx(100e-12, rel=1e-3)


def test_zero_ratio_round_trip():
    fp1, fp2 = 1.4e8, 6.5e8
    for r in (0.5, 2.0, 5.0):
        h = (r + (1 - r) / (1 + 1j * vm.F_BOOST / fp1)) / (1 + 1j * vm.F_BOOST / fp2)
        boost = 20 * np.log10(abs(h))
        assert vm.zero_ratio_for_boost(boost, fp1, fp2) == pytest.approx(r, rel=1e-4)
    assert vm.zero_ratio_for_boost(80.0, fp1, fp2) == 100.0          # unreachable: clipped, not an exception


def test_ac_figures():
    f = 4 * 10 ** (np.arange(0, 161) / 20)
    h = vm.ctle_h(f, 1.0, 5e7, 3e8, 3e9)
    got = vm.ac_figures(f, h)
    assert got["dc_gain_db"] == pytest.approx(0, abs=1e-6)
    assert got["boost_db"] == pytest.approx(20 * np.log10(abs(vm.ctle_h(4e8, 1.0, 5e7, 3e8, 3e9))), abs=1e-6)


# ------------------------------------------------------------------ waveform readers

def test_crossing():
    x = np.linspace(-1, 1, 11)
    assert vm.crossing(x, 2 * (x - 0.33)) == pytest.approx(0.33)
    assert np.isnan(vm.crossing(x, x + 5))


def _edge(t, t0, t1, lo, hi):
    return lo + (hi - lo) * np.clip((t - t0) / (t1 - t0), 0, 1)


def test_edges_read_delays_and_edge_times():
    vdd, dt = 1.8, 1e-12
    t = np.arange(0, 40 * UI, dt)
    bits = [(k // 3) % 2 for k in range(40)]
    lat = np.where(np.array(bits)[np.minimum((t // UI).astype(int), 39)] > 0, 0.3, -0.3)
    lat = np.convolve(lat, np.ones(20) / 20, mode="same")           # 20 ps edges, centred on k*UI
    d_r, d_f, e_r, e_f = 320e-12, 300e-12, 60e-12, 45e-12           # delays to VDD/2; 0..100 % edge times
    out = np.zeros_like(t)
    level = 0.0
    for k in range(1, 40):
        if bits[k] != bits[k - 1]:
            rise = bits[k] == 1
            tc = k * UI + (d_r if rise else d_f)
            e = e_r if rise else e_f
            new = vdd if rise else 0.0
            m = t >= tc - e / 2
            out[m] = _edge(t[m], tc - e / 2, tc + e / 2, level, new)
            level = new
    got = vm.edges(t, lat, out, vdd, 2 * UI)
    assert got["tpd_r"] == pytest.approx(d_r, abs=2e-12)
    assert got["tpd_f"] == pytest.approx(d_f, abs=2e-12)
    assert got["tr"] == pytest.approx(0.6 * e_r, abs=2e-12)         # 20-80 % of a linear edge
    assert got["tf"] == pytest.approx(0.6 * e_f, abs=2e-12)


def test_prop_delay_reads_the_edges_whatever_the_guess():
    vdd, dt = 1.8, 1e-12
    bits = prbs7(60)
    delay = 1.83e-9                           # not a whole number of UI from the bit changes
    t = np.arange(0, 60 * UI + 3e-9, dt)
    k = np.clip(((t - vm.TR / 2 - delay) // UI).astype(int), 0, 59)
    out = np.where(np.array(bits)[k] > 0, vdd, 0.0)
    for guess in (delay, delay + 0.4 * UI, delay - 0.4 * UI):
        got = vm.prop_delay(t, out, bits, vdd, guess, skip=5)
        assert got["delay"] == pytest.approx(delay, abs=2 * dt)
        assert got["jitter_pp"] < 2 * dt
    # a glitch just after a real edge: a second crossing of the same direction where one is expected
    k = next(i for i in range(30, 60) if bits[i] != bits[i - 1])
    t0 = k * UI + vm.TR / 2 + delay + 0.2 * UI
    glitch = out.copy()
    m = (t > t0) & (t < t0 + 30e-12)
    glitch[m] = vdd - glitch[m]
    with pytest.raises(vm.IbrisError):
        vm.prop_delay(t, glitch, bits, vdd, delay, skip=5)


# ------------------------------------------------------------------ the judge

def _meas(boost=7.2, delay=1.8, width=0.85):
    return {"ac": {"1": {"dc_gain_db": 0.1, "boost_db": boost}},
            "cm": {}, "trim": {"16": 0.0, "31": 24.5},
            "prbs": {"prbs_10": {"delay_ns": delay, "width_out_ui": width, "eye_lat_mv": 517.0, "errors": 0}},
            "i_on_ma": 0.98, "pd": {"i_pd_ua": 411.0}}


def test_compare_passes_equal_and_fails_each_drift():
    assert vm.compare(_meas(), _meas())["pass"]
    assert vm.compare(_meas(), _meas(boost=7.2 + 0.4))["pass"]
    for bad in (dict(boost=7.2 + 0.6), dict(delay=1.8 + 0.05), dict(width=0.85 - 0.06),
                dict(boost=float("nan"))):
        r = vm.compare(_meas(), _meas(**bad))
        assert not r["pass"], bad
        assert sum(not x["pass"] for x in r["rows"]) == 1
    m = _meas()
    m["prbs"]["prbs_10"]["errors"] = 1
    assert not vm.compare(_meas(), m)["pass"]


def test_judge_takes_the_larger_of_abs_and_rel():
    assert vm.judge("x", 100.0, 114.0, {"abs": 1.0, "rel": 0.15})["pass"]
    assert not vm.judge("x", 100.0, 116.0, {"abs": 1.0, "rel": 0.15})["pass"]
    assert vm.judge("x", 0.1, 0.35, {"abs": 0.3, "rel": 0.15})["pass"]


# ------------------------------------------------------------------ the model's files

def test_params_file_round_trip_and_header(tmp_path):
    p = {"a_10": 1.06, "fz_10": 5.2e7, "i_on": 9.8e-4}
    text = vm.params_text(p, {"lane_key": "ab" * 32, "fit_rms_db": {"10": 0.2}})
    assert "DO NOT EDIT" in text.splitlines()[0] and "python -m ibris.vamodel extract" in text.splitlines()[0]
    path = tmp_path / "p.vams"
    path.write_text(text)
    got = vm.read_params(path)
    assert got.keys() == p.keys()
    assert all(got[k] == pytest.approx(v, rel=1e-6) for k, v in p.items())


def test_every_model_parameter_comes_from_the_generated_file():
    va = vm.VA.read_text()
    used = set(re.findall(r"`VA_(\w+)", va))
    defined = {k.upper() for k in vm.read_params()}
    assert used == defined, (used - defined, defined - used)


def test_model_pins_are_the_lanes_in_order():
    sym = (ROOT / "design" / "rx_lane" / "rx_lane.sym").read_text()
    pins = sorted(((int(n), name) for name, n in re.findall(r"name=(\w+) dir=\w+ pinnumber=(\d+)", sym)))
    va = vm.VA.read_text()
    ports = re.search(r"module\s+rx_lane\s*\(([^)]*)\)", va).group(1)
    assert [p.strip() for p in ports.split(",")] == [n for _, n in pins]
    assert vm.LANE_DUT.split("\n")[-1].split()[1:-1] == vm.MODEL_DUT.split("\n")[-1].split()[1:-1]


def test_model_stays_out_of_the_lane():
    for sch in (ROOT / "design").glob("*/*.sch"):
        text = sch.read_text()
        assert ".va" not in text and "osdi" not in text.lower(), sch


def test_model_compiles(tmp_path):
    out = tmp_path / "m.osdi"
    r = subprocess.run(["openvaf", str(vm.VA), "-o", str(out)], capture_output=True, text=True)
    assert r.returncode == 0 and out.stat().st_size > 0, r.stdout + r.stderr


# ------------------------------------------------------------------ the real comparison (typ, short form)

@pytest.fixture(scope="module")
def compared():
    return vm.run_compare("short", json_path=vm.OUT / "compare_test.json")


def test_model_describes_the_lane_at_typ(compared):
    bad = [r for r in compared["rows"] if not r["pass"]]
    assert not bad, vm.format_table(compared)
    names = {r["figure"] for r in compared["rows"]}
    assert {"code0 boost_db", "code1 boost_db", "code2 boost_db", "prbs_10 delay_ns",
            "prbs_10 width_out_ui"} <= names


def test_a_planted_wrong_zero_fails(compared):
    # code 1's zero at twice its frequency: the lane is reused from the cache, only the model reruns
    fz = vm.read_params()["fz_10"]
    planted = vm.run_compare("short", overrides={"fz_10": 2 * fz}, tag="_plant")
    assert not planted["pass"]
    failed = {r["figure"] for r in planted["rows"] if not r["pass"]}
    assert "code1 boost_db" in failed


def test_model_corrector_removes_skew_inside_its_range():
    # the model alone: a planted 100 ps rise/fall delay skew; dcc_en off keeps it, on removes it (ideal in
    # range); a skew beyond the range keeps the excess
    p = vm.read_params()
    mid = (p["tpd_r"] + p["tpd_f"]) / 2
    skewed = {"tpd_r": mid + 50e-12, "tpd_f": mid - 50e-12}
    off, on, beyond = vm.model_edges([(skewed, False), (skewed, True), ({**skewed, "dcc_range": 60e-12}, True)])
    assert off["tpd_r"] - off["tpd_f"] == pytest.approx(100e-12, abs=10e-12)
    assert abs(on["tpd_r"] - on["tpd_f"]) < 10e-12
    assert beyond["tpd_r"] - beyond["tpd_f"] == pytest.approx(40e-12, abs=10e-12)
