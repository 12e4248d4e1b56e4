"""The eye-yield Monte Carlo (ibris/bench_mc.py): yield, merging, resumable batches and determinism on
synthetic samples (no simulation), the PVT worst-case table on synthetic results, and one simulation test
that reruns a few samples with the same seed (same numbers) and with another (different numbers)."""
from __future__ import annotations

import json
import random
import threading
import time

import pytest

from ibris import bench_mc as mc
from ibris import pvt, spec
from ibris.errors import IbrisError

LIMS = mc.limits()
H, W = LIMS["eye_height"].min, LIMS["eye_width"].min


def sample(i: int, eye: float = None, width: float = None, **kw) -> dict:
    rnd = random.Random(i)
    s = {"i": i, "calibrated": True, "eye_lat_mv": H + 50 + 100 * rnd.random() if eye is None else eye,
         "width_out_ui": W + 0.05 + 0.2 * rnd.random() if width is None else width,
         "offset_raw_mv": rnd.gauss(0, 3), "offset_resid_mv": -abs(rnd.gauss(0, 0.5)), "code": 16 + i % 5,
         "errors": 0}
    s.update(kw)
    return s


# ------------------------------------------------------------------ yield

def test_limits_are_the_eye_rows():
    sp = spec.load()
    assert LIMS["eye_height"] == sp.row("eye_height").limit
    assert LIMS["eye_width"] == sp.row("eye_width").limit
    assert sp.row(mc.ROW).limit.min == 95.0 and sp.row(mc.ROW).bench == mc.BENCH


def test_all_open_is_full_yield():
    s = mc.summarise([sample(i) for i in range(40)], LIMS)
    assert s["yield_pct"] == 100.0 and s["opened"] == 40 and s["failed"] == []


@pytest.mark.parametrize("bad", [dict(eye=H - 1), dict(width=W - 0.01), dict(error="timestep too small"),
                                 dict(eye=-30.0, width=0.0)])
def test_a_planted_bad_sample_lowers_the_yield(bad):
    samples = [sample(i) for i in range(40)]
    samples[17] = sample(17, **bad)
    s = mc.summarise(samples, LIMS)
    assert s["opened"] == 39 and s["yield_pct"] == pytest.approx(97.5)
    assert [f["i"] for f in s["failed"]] == [17]
    samples[3] = sample(3, eye=H - 0.001)
    assert mc.summarise(samples, LIMS)["yield_pct"] == pytest.approx(95.0)
    samples[30] = sample(30, width=0.0)
    assert mc.summarise(samples, LIMS)["yield_pct"] < 95.0       # three of 40: the row fails


def test_at_the_limit_is_open():
    assert mc.opens(sample(0, eye=H, width=W), LIMS)
    assert not mc.opens(sample(0, eye=H, width=W - 1e-9), LIMS)


def test_lower_bound():
    assert mc.lower_bound(40, 40) == pytest.approx(100 * 0.05 ** (1 / 40), rel=1e-6)   # ~92.8 %
    assert mc.lower_bound(0, 10) == 0.0
    assert mc.lower_bound(38, 40) < mc.lower_bound(40, 40)


def test_offset_distribution_of_the_samples():
    samples = [sample(i) for i in range(40)]
    s = mc.summarise(samples, LIMS)
    raw = [x["offset_raw_mv"] for x in samples]
    assert s["offset_raw_mv"]["n"] == 40
    assert s["offset_raw_mv"]["mean"] == pytest.approx(sum(raw) / 40)
    assert s["offset_raw_mv"]["min"] == min(raw)


# ------------------------------------------------------------------ batches, merging

def test_plan_is_a_prefix_and_fixed_per_sample():
    assert mc.plan(40)[:2] == mc.plan(8)
    assert mc.plan(10) == [(0, [0, 1, 2, 3]), (1, [4, 5, 6, 7]), (2, [8, 9])]
    for n in (8, 40, 500):
        idx = [i for _, ii in mc.plan(n) for i in ii]
        assert idx == list(range(n))
    with pytest.raises(IbrisError):
        mc.plan(0)


def test_merge_orders_and_refuses_gaps_and_duplicates():
    docs = [{"batch": 1, "samples": [sample(4), sample(5)]}, {"batch": 0, "samples": [sample(0), sample(1)]},
            {"batch": 2, "samples": [sample(2), sample(3)]}]
    assert [s["i"] for s in mc.merge(docs, 6)] == [0, 1, 2, 3, 4, 5]
    with pytest.raises(IbrisError, match="missing"):
        mc.merge(docs[:2], 6)
    with pytest.raises(IbrisError, match="twice"):
        mc.merge(docs + [{"batch": 3, "samples": [sample(5)]}], 6)


def fake_runner(seed: int, calls: list, fail_on: set = frozenset(), jitter: bool = False):
    """A deterministic stand-in for the simulation: a sample's numbers depend on (seed, index) only."""
    lock = threading.Lock()

    def run(b, idx):
        if jitter:
            time.sleep(random.random() * 0.02)
        with lock:
            calls.append(b)
        if b in fail_on:
            raise IbrisError(f"batch {b}: interrupted")
        return [sample(seed * 100000 + i) | {"i": i} for i in idx]
    return run


def test_resume_runs_only_the_missing_batches(tmp_path):
    calls: list = []
    with pytest.raises(IbrisError, match="interrupted"):
        mc.run_batches(tmp_path, "k1", 20, fake_runner(1, calls, fail_on={2}), workers=1)
    done = sorted(p.name for p in tmp_path.glob("batch_*.json"))
    assert "batch_0002.json" not in done and len(done) == 4          # the others finished and were kept
    # an interrupted write leaves only a temp file, which never counts; a corrupt file is rerun
    (tmp_path / ".batch_0003.json.999.tmp").write_text("{")
    (tmp_path / "batch_0004.json").write_text('{"key": "k1", "batch": 4, "samples": [')
    calls2: list = []
    said: list = []
    docs = mc.run_batches(tmp_path, "k1", 20, fake_runner(1, calls2), workers=2, progress=said.append)
    assert sorted(calls2) == [2, 4]
    assert any("resuming" in s for s in said)
    clean: list = []
    ref = mc.run_batches(tmp_path / "clean", "k1", 20, fake_runner(1, clean), workers=1)
    assert mc.merge(docs, 20) == mc.merge(ref, 20)


def test_another_key_or_batch_layout_is_not_reused(tmp_path):
    calls: list = []
    mc.run_batches(tmp_path, "k1", 8, fake_runner(1, calls), workers=1)
    again: list = []
    mc.run_batches(tmp_path, "k1", 8, fake_runner(1, again), workers=1)
    assert again == []                                                  # all reused
    other: list = []
    mc.run_batches(tmp_path, "k2", 8, fake_runner(1, other), workers=1)
    assert sorted(other) == [0, 1]                                      # another design: all rerun
    doc = json.loads((tmp_path / "batch_0001.json").read_text())
    doc["samples"] = doc["samples"][:2]                                 # a batch with samples missing
    (tmp_path / "batch_0001.json").write_text(json.dumps(doc))
    part: list = []
    mc.run_batches(tmp_path, "k2", 8, fake_runner(1, part), workers=1)
    assert part == [1]


def test_same_seed_same_numbers_whatever_the_order(tmp_path):
    a = mc.merge(mc.run_batches(tmp_path / "a", "k", 24, fake_runner(7, [], jitter=True), workers=4), 24)
    b = mc.merge(mc.run_batches(tmp_path / "b", "k", 24, fake_runner(7, []), workers=1), 24)
    c = mc.merge(mc.run_batches(tmp_path / "c", "k", 24, fake_runner(8, []), workers=1), 24)
    assert a == b and a != c
    assert mc.summarise(a, LIMS) == mc.summarise(b, LIMS)


def test_fingerprint_follows_included_files(tmp_path):
    inc = tmp_path / "sizes.spice"
    inc.write_text(".param w=1\n")
    deck = f"* d\n.include {inc}\nR1 a 0 1k\n"
    k1 = mc.fingerprint(deck, {"seed": 1})
    assert mc.fingerprint(deck, {"seed": 1}) == k1
    assert mc.fingerprint(deck, {"seed": 2}) != k1
    inc.write_text(".param w=2\n")
    assert mc.fingerprint(deck, {"seed": 1}) != k1


# ------------------------------------------------------------------ PVT worst-case table

def test_pvt_worst_cases(tmp_path):
    sp = spec.load()
    pts = ["tt_1v80_27", "ss_1v62_m40", "ff_1v98_125"]
    res = tmp_path / "results" / "tb_ac_boost"
    res.mkdir(parents=True)
    for p, b in zip(pts, (7.0, 4.5, 6.0)):
        (res / f"{p}.json").write_text(json.dumps({"bench": "tb_ac_boost", "corner": p,
                                                   "values": {"boost": b, "trim_low": -2.0, "trim_high": 9.0}}))
    kick = tmp_path / "results" / "tb_kickback"
    kick.mkdir()
    (kick / "ss_1v62_m40.json").write_text(json.dumps({"bench": "tb_kickback", "corner": "ss_1v62_m40",
                                                       "values": {"kickback": 12.0}}))
    t = {r["id"]: r for r in pvt.worst_cases(tmp_path / "results", sp, pts)["rows"]}
    assert t["boost"]["worst_corner"] == "ss_1v62_m40" and t["boost"]["margin"] == pytest.approx(0.5)
    assert t["boost"]["status"] == "PASS" and t["boost"]["measured"] == 3
    assert t["kickback"]["status"] == "FAIL" and t["kickback"]["failing"] == ["ss_1v62_m40"]
    assert t["duty"]["status"] == "not run"
    assert t["eye_yield"]["status"] == "not run"
    t2 = {r["id"]: r for r in pvt.worst_cases(tmp_path / "results", sp, pts + ["ff_1v98_m40"])["rows"]}
    assert t2["boost"]["status"] == "incomplete"


# ------------------------------------------------------------------ simulation: same seed, same numbers

SIM_KEYS = ("offset_raw_mv", "code", "eye_lat_mv", "width_out_ui")


def test_rerun_gives_the_same_numbers(tmp_path):
    """Two fresh processes, same seed, same batch: every figure equal; another seed: other draws."""
    point = "tt_1v80_27"
    nbits = mc.SETTLE + 40
    from ibris import engine
    deck = engine.expand(mc._deck(nbits))
    # untrimmed, as the row runs them; the rerun takes the first sample only: it is the same draw
    a = mc.run_batch(point, 0, [0, 1], 5, nbits, False, deck, tmp_path / "a")
    b = mc.run_batch(point, 0, [0], 5, nbits, False, deck, tmp_path / "b")
    c = mc.run_batch(point, 0, [0], 6, nbits, False, deck, tmp_path / "c")
    for s in a + b + c:
        assert "error" not in s, s
    assert len(b) == 1
    for k in SIM_KEYS:
        assert a[0][k] == pytest.approx(b[0][k], rel=1e-9, abs=1e-12), k
    assert a[0]["offset_raw_mv"] != pytest.approx(a[1]["offset_raw_mv"], abs=1e-6)   # each sample draws anew
    assert a[0]["offset_raw_mv"] != pytest.approx(c[0]["offset_raw_mv"], abs=1e-6)   # another seed, another draw


# ------------------------------------------------------------------ release report: honest about what is absent

def test_release_report_says_not_run_and_uses_what_exists(tmp_path, monkeypatch):
    from ibris import release
    monkeypatch.setattr(release, "BUILD", tmp_path / "build")
    for name in ("REPORT", "EYE_PNG", "BOOST_PNG", "MC_PNG"):
        monkeypatch.setattr(release, name, tmp_path / "reports" / getattr(release, name).name)
    monkeypatch.setattr(mc, "HIST_PNG", tmp_path / "reports" / mc.HIST_PNG.name)
    written = release.write()
    text = release.REPORT.read_text()
    assert written == [release.REPORT]
    assert text.count("not run") >= 8 and "GENERATED" in text
    assert "| eye_yield | a fixed-seed Monte Carlo of 40 runs at 1.62 V, ss, -40 C must open the eye in at least 95 % of samples | >= 95.0 % | not run |" in text
    # a Monte Carlo result and a fault result appear, with the command that made them
    samples = [sample(i) for i in range(8)]
    samples[5] = sample(5, eye=H - 10)
    run = {"point": mc.MC_POINT, "n": 8, "seed": 3, "form": "short", "samples": samples,
           "summary": mc.summarise(samples, LIMS)}
    d = tmp_path / "build" / "run" / mc.BENCH / mc.MC_POINT
    d.mkdir(parents=True)
    (d / "measured.json").write_text(json.dumps(run))
    f = tmp_path / "build" / "faults"
    f.mkdir(parents=True)
    (f / "faults.json").write_text(json.dumps([{"fault": "cs_tenth", "row": "boost", "caught": True,
                                                "values": {"tt_1v80_27": 1.5}, "worst": "tt_1v80_27",
                                                "margin": -2.5, "limit": ">= 4.0 dB"}]))
    written = release.write()
    text = release.REPORT.read_text()
    assert "| `make sim` (short form) | ss_1v62_m40 | 8 | 7 | 87.5 % |" in text
    assert "sample 5" in text and release.MC_PNG in written and release.MC_PNG.stat().st_size < 100_000
    assert "| cs_tenth |" in text and "| yes | tt_1v80_27 | 1.5 |" in text


def test_snapshot_freezes_the_included_files(tmp_path):
    inc = tmp_path / "sizes.spice"
    inc.write_text(".param w=1\n")
    deck = f"* d\n.include {inc}\nR1 a 0 1k\n"
    d1, k1, run1 = mc.snapshot(deck, tmp_path / "mc", {"seed": 1})
    assert k1 == mc.fingerprint(deck, {"seed": 1}) and run1 == tmp_path / "mc" / k1
    copy = run1 / "inputs" / "0_sizes.spice"
    assert f".include {copy}\n" in d1 and str(inc) not in d1 and copy.read_text() == ".param w=1\n"
    inc.write_text(".param w=2\n")                     # the design changes under a running Monte Carlo
    assert copy.read_text() == ".param w=1\n"          # the run keeps simulating what its key names
    d2, k2, run2 = mc.snapshot(deck, tmp_path / "mc", {"seed": 1})
    assert k2 != k1 and (run2 / "inputs" / "0_sizes.spice").read_text() == ".param w=2\n"


def test_histogram_with_unfitted_offsets_and_errors(tmp_path):
    samples = [sample(i) for i in range(10)]
    del samples[2]["offset_resid_mv"], samples[3]["offset_raw_mv"]
    samples[2]["offset_error"] = samples[3]["offset_error"] = "no gain"
    samples[4] = {"i": 4, "error": "timestep too small"}
    png = mc.histogram_png(samples, LIMS, tmp_path / "h.png", "t")
    assert png.stat().st_size > 1000
    assert mc.summarise(samples, LIMS)["opened"] == 9
