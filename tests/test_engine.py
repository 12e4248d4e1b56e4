"""The batch ngspice engine against real ngspice and the real kit (no mocks).

Each CornerRun loads the kit (~3-4 s), so tests share processes where a failure cannot poison the next
job, and start a fresh one where the test kills it.
"""
from __future__ import annotations

import json
import math
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from ibris import engine
from ibris.engine import COUNT_BOUNDS, CornerRun, Job, SimError

ROOT = Path(__file__).resolve().parents[1]
TT = "tt_1v80_27"

RC = """
.param r=1k
Vin in 0 DC 0 AC 1
R1 in out {r}
C1 out 0 1n
"""

# A diode-connected nfet fed a fixed current, and a resistor with tc1=1e-3/K fed 1 mA (reads temperature).
NFET = """
.param ib=1u
Vdd vdd 0 DC={vdd}
In vdd dn DC={ib}
Xn dn dn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
It 0 t DC=1m
Rt t 0 1k tc1=1m
"""

def assert_names(err: SimError, bench: str, point: str, job: str) -> None:
    msg = str(err)
    for what in (bench, point, job):
        assert what in msg, f"{what!r} missing from SimError: {msg}"


def rc_job(name: str, r: float) -> Job:
    fc = 1 / (2 * math.pi * r * 1e-9)
    return Job(name, [f"ac lin 1 {fc:.12g} {fc:.12g}", "wrdata {out} vdb(out)"], {"r": r})


@pytest.fixture(scope="module")
def rc(tmp_path_factory) -> CornerRun:
    cr = CornerRun("t_rc", TT, RC, tmp_path_factory.mktemp("rc"))
    yield cr
    cr.close()


@pytest.fixture
def private_build(tmp_path, monkeypatch) -> Path:
    monkeypatch.setattr(engine, "BUILD", tmp_path)
    return tmp_path


# ------------------------------------------------------------------ (1) data come back right

def test_rc_corner_is_minus_3db_for_two_values_in_one_process(rc):
    pid = rc.proc.pid
    for name, r in (("r1k", 1e3), ("r2k", 2e3)):
        res = rc.run(rc_job(name, r))
        f, db = res.data[0, 0], res.data[0, 1]
        assert f == pytest.approx(1 / (2 * math.pi * r * 1e-9), rel=1e-6)
        assert db == pytest.approx(-3.0103, abs=0.05), f"{name}: {db} dB at {f} Hz"
    assert rc.proc.pid == pid and rc.proc.poll() is None      # both in the same ngspice


def test_alterparam_really_changes_the_circuit(rc):
    # At 1k's corner frequency a 2k resistor must give a lower gain: the parameter was applied.
    fc = 1 / (2 * math.pi * 1e3 * 1e-9)
    a = rc.run(Job("a", [f"ac lin 1 {fc:.12g} {fc:.12g}", "wrdata {out} vdb(out)"], {"r": 1e3}))
    b = rc.run(Job("b", [f"ac lin 1 {fc:.12g} {fc:.12g}", "wrdata {out} vdb(out)"], {"r": 2e3}))
    expect_b = 10 * math.log10(1 / (1 + 4.0))
    assert b.data[0, 1] == pytest.approx(expect_b, abs=0.05)
    assert a.data[0, 1] - b.data[0, 1] > 3.9


# ------------------------------------------------------------------ (2) corners in parallel

def test_corners_in_parallel_differ_as_expected(private_build):
    points = ["ss_1v62_m40", "ff_1v98_125"]
    jobs = lambda p: [Job("op", ["op", "wrdata {out} v(dn) v(vdd) v(t)"])]
    res = engine.run_corners("t_corners", points, NFET, jobs, workers=2)
    assert set(res) == set(points)
    vals = {p: res[p]["op"].data[0][1::2] for p in points}     # wrdata: (scale, value) pairs
    (vgs_ss, vdd_ss, t_ss), (vgs_ff, vdd_ff, t_ff) = vals["ss_1v62_m40"], vals["ff_1v98_125"]
    assert vdd_ss == pytest.approx(1.62) and vdd_ff == pytest.approx(1.98)
    # Rt = 1k (1 + 1e-3 (T - 27)) with 1 mA: reads the .temp of each corner.
    assert t_ss == pytest.approx(1 + 1e-3 * (-40 - 27), rel=1e-3)
    assert t_ff == pytest.approx(1 + 1e-3 * (125 - 27), rel=1e-3)
    assert vgs_ss > vgs_ff + 0.1, (vgs_ss, vgs_ff)
    assert (private_build / "run" / "t_corners" / "ss_1v62_m40" / "deck.spice").is_file()


# ------------------------------------------------------------------ (3) failures name bench, corner, job

def test_missing_vector_is_a_simerror(rc):
    with pytest.raises(SimError) as e:
        rc.run(Job("novec", ["ac lin 1 1k 1k", "wrdata {out} v(nosuchnode)"]))
    assert_names(e.value, "t_rc", TT, "novec")
    assert "no such vector" in str(e.value)
    rc.run(rc_job("after_error", 1e3))                          # the process is still usable


def test_non_convergence_is_a_simerror(tmp_path):
    # KCL at x is atan(v(x) - 5) = 0: Newton from 0 V overshoots and diverges, and neither gmin stepping,
    # source stepping nor the transient op rescue it (ngspice clamps itl1 to >= 100, so a small
    # iteration limit alone cannot force a failure).
    deck = NFET + "B1 x 0 I=atan(v(x)-5)\n"
    with CornerRun("t_nonconv", TT, deck, tmp_path) as cr:
        with pytest.raises(SimError) as e:
            cr.run(Job("newton", ["op", "wrdata {out} v(dn) v(x)"]))
    assert_names(e.value, "t_nonconv", TT, "newton")


def test_impossible_circuit_is_a_simerror(tmp_path):
    deck = RC + "V1 a 0 1\nV2 a 0 2\nRa a 0 1k\n"                 # two sources forcing one node
    with CornerRun("t_impossible", TT, deck, tmp_path) as cr:
        with pytest.raises(SimError) as e:
            cr.run(rc_job("loop", 1e3))
    assert_names(e.value, "t_impossible", TT, "loop")


# ------------------------------------------------------------------ (4) bounded by count, not by the clock

def test_every_deck_states_its_count_bounds(tmp_path):
    with CornerRun("t_bounds", TT, RC, tmp_path) as cr:
        cr.run(rc_job("ok", 1e3))
    assert COUNT_BOUNDS in (tmp_path / "deck.spice").read_text()
    assert not hasattr(Job("x", []), "timeout")            # no job carries a wall-clock limit
    # an exceeded count ends a job as a SimError: test_non_convergence_is_a_simerror


# ------------------------------------------------------------------ (5) crashed ngspice

def test_quit_inside_a_job_is_exited_not_data(tmp_path):
    cr = CornerRun("t_quit", TT, RC, tmp_path)
    try:
        cr.run(rc_job("before", 1e3))
        with pytest.raises(SimError) as e:
            cr.run(Job("quitter", ["ac lin 1 1k 1k", "wrdata {out} vdb(out)", "quit"]))
        assert "exited" in str(e.value)
        assert_names(e.value, "t_quit", TT, "quitter")
        with pytest.raises(SimError) as e2:                     # and the dead process gives nothing more
            cr.run(rc_job("later", 1e3))
        assert "exited" in str(e2.value)
    finally:
        cr.kill()


def test_killed_mid_job_is_exited_not_data(tmp_path):
    cr = CornerRun("t_kill", TT, RC, tmp_path)
    killer = threading.Timer(0.5, cr.proc.kill)
    try:
        killer.start()
        with pytest.raises(SimError) as e:
            cr.run(Job("victim", ["tran 1p 10m", "wrdata {out} v(out)"]))
        assert "exited" in str(e.value)
        assert_names(e.value, "t_kill", TT, "victim")
    finally:
        killer.cancel()
        cr.kill()


# ------------------------------------------------------------------ (6) netlist error at load

def test_netlist_error_at_load_fails_fast(tmp_path):
    deck = RC + "Xbad out out 0 0 sky130_fd_pr__nfet_01v8 W={wundefined} L=0.15 nf=1\n"
    t0 = time.monotonic()
    with pytest.raises(SimError) as e:
        CornerRun("t_badnet", TT, deck, tmp_path)
    took = time.monotonic() - t0
    assert took < 20, f"load error took {took:.1f} s"
    assert "t_badnet" in str(e.value) and TT in str(e.value)
    assert "timeout" not in str(e.value)


# ------------------------------------------------------------------ (7) the benchmark command

def test_bench_engine_cli_small(tmp_path):
    env = {**os.environ, "IBRIS_BUILD": str(tmp_path)}          # keep the real build/ untouched
    p = subprocess.run([sys.executable, "-m", "ibris", "bench-engine", "--n", "3"],
                       cwd=ROOT, capture_output=True, text=True, timeout=120, env=env)
    assert p.returncode == 0, p.stdout + p.stderr
    m = re.search(r"^ratio: ([0-9.]+)x", p.stdout, re.M)
    assert m, p.stdout
    assert float(m.group(1)) > 1
    assert "results agree" in p.stdout
    assert json.loads((tmp_path / "bench_engine.json").read_text())["n"] == 3
