"""The offset row as a user gets it: the UNTRIMMED input offset of the whole lane, decided at `out`.

    tb_offset_lane  sim/rx_lane/tb_offset_lane.spice  row offset (brief: "3-sigma input offset at most 15 mV")

What is measured. The whole rx_lane with its own bias (bias_cgm inside it), boost code nominal (bst1=1,
bst2=0), pd=0, the duty-cycle corrector off and neutral (dcc_en=0), the offset trim at its no-trim reset
code (bench_lane.OS_MID = 16, pins from bench_lane.code_bits) and no calibration: the offset a user meets
before (or without) the power-up trim. The decision is the lane's CMOS output `out` crossing VDD/2, not the
latch output. The converter has DC hysteresis, so each sample gives two trip points per input common mode:
v_up (input differential swept from negative to positive) and v_dn (positive to negative). Per CM and
direction the figure is 3*sigma + |mean| over fixed-seed local-mismatch samples (kit _mm sections,
`setseed` then `mc_source` before each sample's first analysis); the row per corner is the worst over the
CMs (ibris.corners.cm_points) and both directions. The detail also holds the midpoint (v_up + v_dn)/2 and
the hysteresis (v_up - v_dn)/2 per sample and CM.

How (and why not a DC sweep). ngspice's DC sweep does not continue on this lane: its Newton iteration
from the previous point fails at every point (even 1 mV steps of VDD on the bias cell alone), and the
fallback re-solves the point by gmin stepping from initial junction voltages, so the branch is not
followed: a nominal up-sweep at tt toggled `out` 0 -> 1 -> 0 -> 1 between +0.5 and +3 mV while the latch
output rose monotonically. So each sample is ONE transient, the way the silicon gets there:
  * power-up from all nodes at 0 V (`uic`, VDD ramped over 1 us by the deck) with the input at -span: the
    bias cell starts through its own start-up, as it does at power-up (no .nodeset, no ideal current);
  * per CM: the CM moves (input at -span), settles, then the input ramps up to +span and back down;
  * the bias cell's output current (xbias.xpco0) is checked over the whole record after the power-up
    (at least IB_MIN; a sample whose bias did not start is a one-line error naming bench, corner and
    sample), and `out` must sit on the expected side before every sweep.
The ramps are quasi-static: at CM 0.9 V without mismatch the trip points moved by at most 0.1 mV between
ramps of 48 and 6 mV/us at tt, ss_1v62_m40 and ff_1v98_125 (and 1.5 mV/us at tt), against a hysteresis of
+-3.9 (tt), +-5.6 (ss) and +-5.0 mV (ff); with mismatch (3 samples at ss and ff, CM 0.2 and 1.6 V) a 5x
slower fine ramp, 4x slower coarse ramp and 3x longer settling moved them by at most 0.11 mV. A common
mode reached from the previous one in the same record gave the trip points of a record at that CM alone
within 0.15 mV.
Two passes per sample: a coarse one (SLOPE_COARSE, time step at most TMAX: COARSE_STEP per step) finds the
trip points, a fine one (same draw, fresh power-up) slows the ramp to SLOPE_FINE inside a window of
+-WINDOW around each (RESOLUTION per time step; the crossing is interpolated between the two time points
that bracket it). A trip outside the fine window reruns the fine pass with a wider window
once; a sweep that never crosses (offset plus hysteresis beyond the span) reruns the sample at the next,
wider span (SPANS); nothing is dropped: past the last span it is an error.

Parallel: samples run in batches of BATCH in one ngspice each (one model load); batch b of every corner
is seeded seed * 1000 + b, sample i is draw i % BATCH of batch i // BATCH, so a sample's numbers depend on
the seed and its index only (not on the worker count). Workers (processes) are capped by `workers`.
"""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import corners as cornerlib
from . import engine
from .bench_lane import OS_MID, code_bits
from .benches import write_detail, write_result
from .corners import check_form, form_from_env
from .errors import IbrisError
from .paths import BUILD, SIM

BENCH = "tb_offset_lane"
DECK = SIM / "rx_lane" / f"{BENCH}.spice"
SAMPLES = {"short": 20, "full": 40}
SEED = 23
BATCH = 10                       # samples per ngspice process (one model load each)

SPANS = (0.06, 0.12, 0.24)       # input differential span (V, +-); the next one when a sweep never crosses
T_PU = 1e-6                      # the deck's VDD ramp (tpu)
T_WAKE = 2e-6                    # after the ramp, before the first sweep: the bias and the loops settle
T_CM = 0.5e-6                    # CM move between common modes (input held at -span)
T_SET = 1e-6                     # settling after a CM move
T_HOLD = 0.3e-6                  # hold at each end of a sweep
TMAX = 100e-9                    # largest time step
SLOPE_COARSE = 24e3              # V/s: 24 mV/us, COARSE_STEP per time step
SLOPE_FINE = 2.5e3               # V/s: 2.5 mV/us inside the fine windows, RESOLUTION per time step
SLOPE_FAST = 60e3                # V/s: outside the fine windows
COARSE_STEP = SLOPE_COARSE * TMAX
RESOLUTION = SLOPE_FINE * TMAX   # 0.25 mV: input step between two time points at most, at the crossing
WINDOW = COARSE_STEP + 2e-3      # half-width of a fine window around the coarse trip point
IB_MIN = 2e-6                    # A: the bias cell's output carries 8-12 uA at these corners when started
IB_PROBE = "@m.xl.xbias.xpco0.msky130_fd_pr__pfet_01v8[id]"


class NoCrossing(IbrisError):
    """A sweep whose `out` never crossed VDD/2 (or started on the wrong side): the trip lies beyond the span."""


# ------------------------------------------------------------------ trip points and statistics (no simulation)

def crossing(x, y, level: float, rising: bool, where: str = "sweep") -> float:
    """x where y first crosses `level` in the given sense (rising: from below to at-or-above), linearly
    interpolated between the two samples that bracket it. Raises NoCrossing (one line) if it never does."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    above = y >= level if rising else y <= level
    if above[0]:
        raise NoCrossing(f"{where}: out already {'high' if rising else 'low'} at the start of the sweep "
                         f"(trip point beyond the span)")
    k = np.flatnonzero(above)
    if not len(k):
        raise NoCrossing(f"{where}: out never crossed {level:.3g} V (trip point beyond the span "
                         f"{x[0] * 1e3:+.1f}..{x[-1] * 1e3:+.1f} mV)")
    i = int(k[0])
    f = (level - y[i - 1]) / (y[i] - y[i - 1])
    return float(x[i - 1] + f * (x[i] - x[i - 1]))


def sweep_trip(t, vid, out, vdd: float, seg: tuple[float, float], up: bool, where: str) -> float:
    """The trip point (V of input differential) of one sweep: the samples of the record inside the sweep's
    time segment, `out` crossing VDD/2 rising (up) or falling (down)."""
    t = np.asarray(t, float)
    m = (t >= seg[0]) & (t <= seg[1])
    if m.sum() < 2:
        raise IbrisError(f"{where}: no data in the sweep's time segment {seg[0]:.3g}..{seg[1]:.3g} s")
    return crossing(np.asarray(vid, float)[m], np.asarray(out, float)[m], vdd / 2, up, where)


def stats(a_mv) -> dict:
    """mean, sigma (n-1), 3*sigma + |mean| and the samples, in mV."""
    a = np.asarray(a_mv, float)
    if len(a) < 2:
        raise IbrisError(f"{BENCH}: statistics need at least 2 samples, got {len(a)}")
    s = float(a.std(ddof=1))
    return {"mean": float(a.mean()), "sigma": s, "three_sigma": float(3 * s + abs(a.mean())),
            "samples": a.tolist()}


def summarize(trips: dict, cms) -> dict:
    """Per CM: up/down statistics, the midpoint and the hysteresis; the worst CM and direction.
    `trips` is {cm: {"up": [V per sample], "down": [V per sample]}}."""
    per_cm = {}
    for v in cms:
        up = np.asarray(trips[v]["up"], float) * 1e3
        dn = np.asarray(trips[v]["down"], float) * 1e3
        hyst = (up - dn) / 2
        per_cm[str(v)] = {"up": stats(up), "down": stats(dn), "mid": stats((up + dn) / 2),
                          "hysteresis": {"mean": float(hyst.mean()), "min": float(hyst.min()),
                                         "max": float(hyst.max()), "samples": hyst.tolist()}}
    worst = max(((v, d) for v in per_cm for d in ("up", "down")), key=lambda k: per_cm[k[0]][k[1]]["three_sigma"])
    return {"per_cm": per_cm, "worst_cm": float(worst[0]), "worst_direction": worst[1],
            "offset_mv": per_cm[worst[0]][worst[1]]["three_sigma"]}


# ------------------------------------------------------------------ stimulus

def _path(start: float, end: float, window: tuple[float, float] | None, slope: float) -> list[tuple[float, float]]:
    """Pieces (target V, slope) from start to end: one slope, or fast / fine inside the window / fast."""
    if window is None:
        return [(end, slope)]
    lo, hi = sorted(window)
    a, b = (lo, hi) if end > start else (hi, lo)
    lo_, hi_ = min(start, end), max(start, end)
    a, b = min(max(a, lo_), hi_), min(max(b, lo_), hi_)
    return [(a, SLOPE_FAST), (b, SLOPE_FINE), (end, SLOPE_FAST)]


def timeline(cms, span: float, windows: dict | None = None):
    """The Vcm and Vid PWL points and each sweep's time segment.

    windows: None (coarse pass: one slope) or {cm: {"up": (lo, hi), "down": (lo, hi)}} (fine pass).
    Returns (cm_points, vid_points, segments, t_stop), segments {cm: {"up": (t0, t1), "down": (t0, t1)}}."""
    t = T_PU + T_WAKE
    cm_pts = [(0.0, cms[0])]
    vid_pts = [(0.0, -span)]
    segs = {}

    def go(v_to: float, slope: float) -> None:
        nonlocal t
        v_from = vid_pts[-1][1]
        if abs(v_to - v_from) < 1e-12:
            return
        t += abs(v_to - v_from) / slope
        vid_pts.append((t, v_to))

    def hold(dt: float) -> None:
        nonlocal t
        vid_pts.append((t, vid_pts[-1][1]))
        t += dt
        vid_pts.append((t, vid_pts[-1][1]))

    for k, v in enumerate(cms):
        if k:
            cm_pts += [(t, cms[k - 1]), (t + T_CM, v)]
            t += T_CM + T_SET
        vid_pts.append((t, -span))
        segs[v] = {}
        for d, a, b in (("up", -span, span), ("down", span, -span)):
            t0 = t
            for target, slope in _path(a, b, windows[v][d] if windows else None, SLOPE_COARSE):
                go(target, slope)
            segs[v][d] = (t0, t)
            hold(T_HOLD)
    cm_pts.append((t, cms[-1]))
    # PWL times must increase: drop a repeated time (a hold of zero length cannot occur, but be safe)
    vid_pts = [p for i, p in enumerate(vid_pts) if i == 0 or p[0] > vid_pts[i - 1][0]]
    return cm_pts, vid_pts, segs, t


def _pwl(pts) -> str:
    return " ".join(f"{t:.10g} {v:.9g}" for t, v in pts)


def os_pins() -> str:
    """Source lines for os0..os4 at the no-trim reset code (code_bits(OS_MID)); a high pin follows vdd."""
    return "\n".join(f"Eos{k} os{k} 0 vdd 0 1" if b else f"Vos{k} os{k} 0 DC=0"
                     for k, b in enumerate(code_bits(OS_MID)))


def deck_text() -> str:
    text = DECK.read_text()
    if "{OS_PINS}" not in text:
        raise IbrisError(f"{DECK.name}: no {{OS_PINS}} placeholder")
    return text.replace("{OS_PINS}", os_pins())


def _sweep_job(name: str, cms, span: float, windows: dict | None, first: list[str]) -> tuple[engine.Job, dict]:
    cm_pts, vid_pts, segs, t_stop = timeline(cms, span, windows)
    cmds = first + [f"alter vcm pwl = [ {_pwl(cm_pts)} ]", f"alter vid pwl = [ {_pwl(vid_pts)} ]",
                    f"save v(vid) v(out) v(cm) {IB_PROBE}",
                    f"tran {TMAX / 10:g} {t_stop:.10g} 0 {TMAX:g} uic",
                    f"let ib = abs({IB_PROBE})",
                    "wrdata {out} v(vid) v(out) ib v(cm)"]
    return engine.Job(name, cmds), segs


def _trips(res: engine.JobResult, segs: dict, vdd: float, where: str) -> dict:
    d = res.data
    t, vid, out, ib = d[:, 0], d[:, 1], d[:, 3], d[:, 5]
    after = t >= T_PU + T_WAKE
    if not after.any() or ib[after].min() < IB_MIN:
        got = ib[after].min() if after.any() else float("nan")
        raise IbrisError(f"{where}: the lane's bias did not start (bias output {got * 1e6:.3g} uA, "
                         f"at least {IB_MIN * 1e6:g} uA expected)")
    return {v: {d_: sweep_trip(t, vid, out, vdd, s[d_], d_ == "up", f"{where}, CM {v:g} V, {d_} sweep")
                for d_ in ("up", "down")} for v, s in segs.items()} | {
        "_ib_min": float(ib[after].min())}


def run_sample(cr: engine.CornerRun, point: str, i: int, cms, first: list[str]) -> dict:
    """One sample in a running ngspice: its draw (mc_source), the coarse pass (at the first span where
    every sweep crosses), the fine pass. Returns trip points {cm: {"up": V, "down": V}} and bookkeeping."""
    vdd = cornerlib.parse(point).vdd
    where = f"{BENCH} at {point}, sample {i}"
    draw = first + ["mc_source"]
    for span in SPANS:
        job, segs = _sweep_job(f"s{i}_coarse_{span * 1e3:g}", cms, span, None, draw)
        draw = []
        try:
            coarse = _trips(cr.run(job), segs, vdd, where)
            break
        except NoCrossing as e:
            last = e
    else:
        raise IbrisError(f"{last} (also at the widest span, +-{SPANS[-1] * 1e3:g} mV)")
    width = WINDOW
    for attempt in range(2):
        windows = {v: {d: (coarse[v][d] - width, coarse[v][d] + width) for d in ("up", "down")} for v in cms}
        job, segs = _sweep_job(f"s{i}_fine{attempt}", cms, span, windows, [])
        try:
            fine = _trips(cr.run(job), segs, vdd, where)
        except NoCrossing:
            fine = None
        # the fine trip must lie inside its window, where the ramp was slow (not at its edges)
        if fine and all(windows[v][d][0] < fine[v][d] < windows[v][d][1] for v in cms for d in ("up", "down")):
            break
        width *= 3
    else:
        raise IbrisError(f"{where}: the fine sweep's trip point fell outside its window twice; the ramp is not "
                         "quasi-static here")
    return {"i": i, "span_mv": span * 1e3, "ib_min_ua": 1e6 * min(coarse["_ib_min"], fine["_ib_min"]),
            "window_mv": width * 1e3,
            "coarse_mv": {str(v): {d: 1e3 * coarse[v][d] for d in ("up", "down")} for v in cms},
            "trips": {v: fine[v] for v in cms}}


def run_batch(point: str, b: int, idx: list[int], seed: int, cms) -> list[dict]:
    folder = BUILD / "run" / BENCH / point / f"b{b}"
    with engine.CornerRun(BENCH, point, deck_text(), folder, mismatch=True) as cr:
        first = ["set num_threads=1", f"setseed {seed * 1000 + b}"]
        out = []
        for j, i in enumerate(idx):
            out.append(run_sample(cr, point, i, cms, first if j == 0 else []))
            for f in folder.glob("*.dat"):
                f.unlink()
        return out


def offset_lane(points: list[str] | None = None, form: str = "short", n: int | None = None, seed: int = SEED,
                write: bool = True, workers: int | None = None, cms=None) -> dict:
    """The untrimmed input offset at `out` (module docstring): {corner: detail}; the row value per corner
    (detail "offset_mv") is the worst 3*sigma + |mean| over the CMs and both directions (mV)."""
    form = check_form(form)
    n = n or SAMPLES[form]
    if n < 2:
        raise IbrisError(f"{BENCH}: at least 2 samples are needed, got {n}")
    pts = points or cornerlib.row_points("mc_headroom", form)
    cms = [float(v) for v in (cms or cornerlib.cm_points(form))]
    batches = [list(range(s, min(s + BATCH, n))) for s in range(0, n, BATCH)]
    args = [(p, b) for p in pts for b in range(len(batches))]
    with ThreadPoolExecutor(max_workers=engine.workers_for(workers, len(args))) as ex:
        got = engine.gather({a: ex.submit(run_batch, a[0], a[1], batches[a[1]], seed, cms) for a in args})
    out = {}
    for p in pts:
        samples = sorted((s for (pp, _b), r in got.items() if pp == p for s in r), key=lambda s: s["i"])
        trips = {v: {d: [s["trips"][v][d] for s in samples] for d in ("up", "down")} for v in cms}
        detail = {"form": form, "n": n, "seed": seed, "batch": BATCH, "cms": cms,
                  **summarize(trips, cms),
                  "method": {"resolution_mv": RESOLUTION * 1e3, "coarse_step_mv": COARSE_STEP * 1e3,
                             "slope_fine_mv_per_us": SLOPE_FINE * 1e-3, "tmax_ns": TMAX * 1e9,
                             "trim_code": OS_MID, "trim_pins": code_bits(OS_MID)},
                  "samples": [{k: s[k] for k in ("i", "span_mv", "ib_min_ua", "window_mv", "coarse_mv")}
                              for s in samples]}
        if write:                   # the result for the checker and the detail beside the run folder
            write_result(BENCH, p, {"offset": detail["offset_mv"]})
            write_detail(BENCH, p, detail)
        out[p] = detail
    return out


def run_bench(name: str, workers: int | None = None):
    """Registry helper: one report line per corner, then the wall and CPU time of the run."""
    if name != BENCH:
        raise IbrisError(f"unknown offset bench '{name}'")
    form = form_from_env()
    start = time.monotonic()
    cpu0 = engine.cpu_seconds()
    for p, d in offset_lane(form=form, workers=workers).items():
        w = d["per_cm"][str(d["worst_cm"])]
        yield (f"{BENCH} {p}: 3-sigma+|mean| {d['offset_mv']:.1f} mV at CM {d['worst_cm']:g} V, "
               f"{d['worst_direction']} (hysteresis {w['hysteresis']['mean']:.1f} mV; {d['n']} samples, "
               f"seed {d['seed']})")
    yield f"  ({name}, {form} form: {time.monotonic() - start:.1f} s wall, {engine.cpu_seconds() - cpu0:.1f} s CPU)"

