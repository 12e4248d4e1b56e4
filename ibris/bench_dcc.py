"""Duty-cycle corrector benches (docs/lane.md, section 5; rows duty, dcc_lock, dcc_relock, dcc_ripple,
duty_prbs, dcc_updn, duty_mc).

    dcc_lock  tb_dcc_lock.spice  ONE transient per corner, whole lane, corrector on: power-up with 1010 at
                                 DUTY_A input duty (lock from power-up, duty in lock), a step to DUTY_B
                                 (relock time, duty in lock), then PRBS7 at DUTY_B (duty per PRBS7 period
                                 from the pulse widths, vdcc ripple): rows duty, dcc_lock, dcc_relock,
                                 dcc_ripple, duty_prbs
    dcc_pump  tb_dcc_pump.spice  the pump alone (dcc_cp at the corner's bias current), an ideal 50 % clock
                                 on `out`, vdcc forced at vdref + dv: the static UP and DN currents and the
                                 duty the pump locks to (zero mean current): row dcc_updn
    dcc_mc    tb_dcc_open.spice  local-mismatch Monte Carlo (kit _mm sections, fixed seeds), no closed-loop
                                 lock per sample: the loop settles where its pump's mean current is zero,
                                 i.e. at the duty its pump locks to (the sample's static UP/DN ratio from an
                                 operating point, plus the corner's switching error from dcc_pump), provided
                                 the trim reaches that duty: one open-loop run with the control forced and
                                 stepped through 0, -MC_DV_MAX, +MC_DV_MAX brackets it, monotonically, or
                                 not. Row duty_mc. The full form adds closed-loop samples (the whole
                                 dcc_lock transient with mismatch) as a cross-check.

Definitions:
  duty (1010)   fraction of each WINDOW (40 UI) that v(out) spends above VDD/2
  duty (PRBS7)  from the pulses of v(out) at VDD/2: each pulse is k bits long (k = its width in UI,
                rounded); its excess over k UI is the edge displacement. Duty = 50 % + (mean excess of the
                high pulses - mean excess of the low pulses) / (4 UI): for a 1010 clock this is its duty,
                and a PRBS7 period's ISI (symmetric for ones and zeros) cancels in the difference.
  lock time     first window end after which every window stays inside 50 +-2 %, from power-up (dcc_lock)
                or from the input duty step (dcc_relock)
"""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import corners as cornerlib
from . import engine
from .bench_ctle import TR, UI, _threads_preamble
from .bench_lane import _deck, bias_currents
from .benches import write_detail, write_result
from .corners import check_form as _form
from .corners import form_from_env
from .errors import IbrisError
from .eye import PRBS7_PERIOD, prbs7
from .paths import BUILD

DCC_STEP, DCC_TMAX = 20e-12, 50e-12               # microseconds of toggling: a coarser step than the eyes'
# the short (CI) form at reltol 3e-3: microseconds of a whole lane are the longest CI run; against the
# default 1e-3 the duty windows moved by a small fraction of the +-2 % window at two-thirds of the time
DCC_OPTIONS = {"short": ["option reltol=3e-3"], "full": []}
T_RAMP = 100e-9                                   # supply ramp at power-up
WINDOW = 40 * UI                                  # duty measured per 20 periods of 1010
DUTY_LIMIT = (48.0, 52.0)
DUTY_A, DUTY_B = 0.45, 0.55                       # input duty at power-up, and after the step
# the one transient: (duty step, PRBS7 start) and PRBS7 periods. Lock from power-up (timer ~0.8 us, ~1.5 us
# at ss/-40 C, then the loop, tau = C/(2 Icp K) ~0.5 us) and the relock after the step each fit their
# section; the duty in lock is read at each section's end, still approaching 50 % from outside in the short
# form (the full form's longer sections settle further)
SCHEDULE = {"short": (3.0e-6, 4.6e-6, 10), "full": (4.0e-6, 6.5e-6, 14)}
# PRBS7 periods judged by duty_prbs: the last ones. On data the corrector relocks to the data's own balance
# (it integrates out's time average, as on 1010); the periods before, which cover that relock (dcc_relock's
# bound, measured ~1 us), are kept in the detail as the transition from the 1010 training pattern
PRBS_JUDGED = 2
LOCKED_WINDOWS = 5                                # duty in lock: mean of the last windows of a section


# ------------------------------------------------------------------ stimulus

def nrz_pwl(bits: list[int], duty: list[float] | float, t0: float = 0.0, ui: float = UI,
            tr: float = TR) -> list[tuple[float, float]]:
    """NRZ bits from t0 as a +-1 V unit waveform with pulse-width distortion: each rising edge on its
    bit boundary, each falling edge late by (2 duty - 1) UI (duty of the bit it ends: a 1010 clock is
    then high for duty x 2 UI). Starts low."""
    d = np.broadcast_to(np.asarray(duty, float), (len(bits),))
    pts, lvl = [(t0, -1.0)], -1.0
    for i, b in enumerate(bits):
        new = 1.0 if b else -1.0
        if new != lvl:
            t = t0 + i * ui + (0.0 if b else (2 * d[i - 1] - 1) * ui)
            pts += [(t, lvl), (t + tr, new)]
            lvl = new
    pts.append((t0 + len(bits) * ui + ui, lvl))
    return pts


def schedule(form: str) -> tuple[float, float, int]:
    """(t_step, t_prbs, n_prbs) of the form, the times on whole 1010 periods."""
    t_step, t_prbs, periods = SCHEDULE[_form(form)]
    snap = lambda t: round(t / (2 * UI)) * 2 * UI
    return snap(t_step), snap(t_prbs), periods * PRBS7_PERIOD


def stimulus(t_step: float, t_prbs: float, n_prbs: int, duty_a: float = DUTY_A,
             duty_b: float = DUTY_B) -> tuple[list[int], list[float]]:
    """Bits and per-bit input duty of the one transient: 1010 at duty_a, 1010 at duty_b, PRBS7 at duty_b."""
    n_a, n_b = round(t_step / UI), round((t_prbs - t_step) / UI)
    bits = [1, 0] * (n_a // 2) + [1, 0] * (n_b // 2) + prbs7(n_prbs)
    duty = [duty_a] * n_a + [duty_b] * (len(bits) - n_a)
    return bits, duty


def pwl_text(pts: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{a:.7g} {v:.3g}" for a, v in pts) + ")"


# ------------------------------------------------------------------ measurements (pure, tested)

def duty_windows(t: np.ndarray, v: np.ndarray, vth: float, t0: float, t1: float) -> tuple[np.ndarray, np.ndarray]:
    """Duty (%) of v above vth in consecutive windows of WINDOW from t0 to t1: (window ends, duties).
    Exact time above the threshold from the interpolated crossings (a sampled grid would quantise the
    duty to its step over the period)."""
    n = int((t1 - t0) // WINDOW)
    tc, _ = crossings(t, v, vth)
    ends, duty = [], []
    for k in range(n):
        a, b = t0 + k * WINDOW, t0 + (k + 1) * WINDOW
        edges = np.concatenate([[a], tc[(tc > a) & (tc < b)], [b]])
        seg = np.diff(edges)
        high = (np.arange(len(seg)) % 2 == 0) == bool(np.interp(a, t, v) > vth)   # each crossing toggles
        duty.append(100 * float(seg[high].sum()) / WINDOW)
        ends.append(b)
    return np.array(ends), np.array(duty)


def lock_time(ends: np.ndarray, duty: np.ndarray, lo: float = DUTY_LIMIT[0], hi: float = DUTY_LIMIT[1]) -> float:
    """First window end after which every window's duty stays inside [lo, hi]; inf if never."""
    inside = (duty >= lo) & (duty <= hi)
    for k in range(len(inside)):
        if inside[k:].all():
            return float(ends[k - 1]) if k else float(ends[0] - WINDOW)
    return float("inf")


def crossings(t: np.ndarray, v: np.ndarray, vth: float) -> tuple[np.ndarray, np.ndarray]:
    """Times where v crosses vth (linear interpolation) and the direction (+1 rising, -1 falling)."""
    s = v > vth
    i = np.nonzero(s[1:] != s[:-1])[0]
    tc = t[i] + (vth - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return tc, np.where(s[i + 1], 1, -1)


def pulse_duty(t: np.ndarray, v: np.ndarray, vth: float, t0: float, t1: float, ui: float = UI) -> float:
    """Duty (%) of an NRZ waveform from its pulses inside [t0, t1] (module docstring): 50 + (mean excess
    of high pulses - mean excess of low pulses) / (4 UI). nan without a pulse of each level."""
    m = (t >= t0) & (t <= t1)
    tc, d = crossings(t[m], v[m], vth)
    w = np.diff(tc)
    if len(w) < 2:
        return float("nan")
    high = d[:-1] > 0                     # a pulse that starts on a rising edge is high
    k = np.maximum(1, np.round(w / ui))
    ex = w - k * ui
    if not high.any() or high.all():
        return float("nan")
    return float(50 + 100 * (ex[high].mean() - ex[~high].mean()) / (4 * ui))


def worst_duty(duties) -> float:
    """The duty furthest from 50 % (the one a +-window row is judged on)."""
    a = np.asarray([x for x in duties if np.isfinite(x)], float)
    if not len(a):
        raise IbrisError("no duty measured")
    return float(a[np.argmax(np.abs(a - 50))])


def lock_section(t, vout, vdd, t0, t1) -> dict:
    """Windows, lock time (from t0) and the duty in lock (mean of the last LOCKED_WINDOWS) of one section."""
    ends, duty = duty_windows(t, vout, vdd / 2, t0, t1)
    tl = lock_time(ends, duty)
    return {"ends": ends, "duty": duty, "lock_us": (tl - t0) * 1e6 if np.isfinite(tl) else float("inf"),
            "locked": float(np.mean(duty[-LOCKED_WINDOWS:]))}


def measure_lock(t, vout, vctl, vdd: float, t_step: float, t_prbs: float, n_prbs: int) -> dict:
    """Every figure of the one transient (module docstring): sections, PRBS7 periods, ripple."""
    a = lock_section(t, vout, vdd, T_RAMP, t_step)
    a["lock_us"] += T_RAMP * 1e6                   # from power-up (t = 0), as the row says
    b = lock_section(t, vout, vdd, t_step, t_prbs)
    periods = n_prbs // PRBS7_PERIOD
    # the first PRBS7 period is whole in the record once the lane's latency (a few UI) has passed
    lat = 4 * UI
    prbs = [pulse_duty(t, vout, vdd / 2, t_prbs + lat + k * PRBS7_PERIOD * UI,
                       t_prbs + lat + (k + 1) * PRBS7_PERIOD * UI) for k in range(periods)]
    # ripple: the last PRBS7 period (the loop has taken the pattern change)
    t_end = t_prbs + n_prbs * UI
    m = (t >= t_end - PRBS7_PERIOD * UI) & (t <= t_end)
    ripple = float(np.ptp(vctl[m])) * 1e3 if m.any() else float("nan")
    m_all = t >= t_prbs
    return {"a": a, "b": b, "prbs": prbs, "ripple_mv": ripple,
            "vctl_prbs_mv": [1e3 * float(vctl[m_all].min()), 1e3 * float(vctl[m_all].max())]}


def lock_values(m: dict) -> dict[str, float]:
    """The rows of the one transient. Locks that never happen are written as 1000 us (a finite FAIL)."""
    fin = lambda x: x if np.isfinite(x) else 1e3
    return {"duty": worst_duty([m["a"]["locked"], m["b"]["locked"]]),
            "dcc_lock": fin(m["a"]["lock_us"]), "dcc_relock": fin(m["b"]["lock_us"]),
            "dcc_ripple": m["ripple_mv"], "duty_prbs": worst_duty(m["prbs"][-PRBS_JUDGED:])}


# ------------------------------------------------------------------ the one transient

def lock_job(form: str, duty_a: float = DUTY_A, duty_b: float = DUTY_B,
             power_up_only: bool = False) -> tuple[str, engine.Job, tuple]:
    form = _form(form)
    t_step, t_prbs, n_prbs = schedule(form)
    bits, duty = stimulus(t_step, t_prbs, n_prbs, duty_a, duty_b)
    deck = _deck("tb_dcc_lock", PATTERN_PWL=pwl_text(nrz_pwl(bits, duty)), tramp=f"{T_RAMP:g}")
    t_end = t_step if power_up_only else t_prbs + n_prbs * UI
    job = engine.Job("lock", DCC_OPTIONS[form] + [f"tran {DCC_STEP:g} {t_end:g} 0 {DCC_TMAX:g} uic",
                                                  "let vout = v(out)", "let vctl = v(vdcc) - v(xl.vdref)",
                                                  "wrdata {out} vout vctl"], {})
    return deck, job, (t_step, t_prbs, n_prbs)


def _lock_detail(form, duty_a, duty_b, sched, d, vdd) -> tuple[dict, dict]:
    t, vout, vctl = d[:, 0], d[:, 1], d[:, 3]
    m = measure_lock(t, vout, vctl, vdd, *sched)
    values = lock_values(m)
    detail = {"form": form, "duty_in": [duty_a, duty_b], "t_step_us": sched[0] * 1e6,
              "t_prbs_us": sched[1] * 1e6, "values": values,
              "locked_a": m["a"]["locked"], "locked_b": m["b"]["locked"], "prbs_periods": m["prbs"],
              "vctl_prbs_mv": m["vctl_prbs_mv"], "vctl_end_mv": 1e3 * float(vctl[-1]),
              "windows_us_pct": [[float(e) * 1e6, float(x)] for s in (m["a"], m["b"])
                                 for e, x in zip(s["ends"], s["duty"])]}
    return values, detail


def dcc_lock(points: list[str] | None = None, form: str = "short", workers: int | None = None,
             duty_a: float = DUTY_A, duty_b: float = DUTY_B, bench: str = "tb_dcc_lock",
             write: bool = True) -> dict:
    """Power-up lock at duty_a, step to duty_b and relock, then PRBS7: one transient per corner."""
    form = _form(form)
    pts = points or cornerlib.row_points("extreme_skew", form)
    deck, job, sched = lock_job(form, duty_a, duty_b)
    res = engine.run_corners(bench, pts, deck, lambda p: [job], workers=workers,
                             preamble=_threads_preamble(len(pts), workers))
    out = {}
    for p in pts:
        values, detail = _lock_detail(form, duty_a, duty_b, sched, res[p]["lock"].data, cornerlib.parse(p).vdd)
        if write:
            write_result(bench, p, values)
        write_detail(bench, p, detail)
        out[p] = detail
    return out


def power_up_duty(points: list[str], form: str = "short", workers: int | None = None) -> dict:
    """The one transient's first section alone (power-up at DUTY_A, the duty in lock at its end), writing
    row duty from it: for a planted fault that only has to take the duty out of its window (ibris/faults.py),
    at under half the whole transient's cost. Never the row's own measurement, which also takes the step,
    the relock and the PRBS7 (dcc_lock)."""
    form = _form(form)
    deck, job, (t_step, _, _) = lock_job(form, power_up_only=True)
    res = engine.run_corners("tb_dcc_lock", points, deck, lambda p: [job], workers=workers,
                             preamble=_threads_preamble(len(points), workers))
    out = {}
    for p in points:
        d = res[p]["lock"].data
        a = lock_section(d[:, 0], d[:, 1], cornerlib.parse(p).vdd, T_RAMP, t_step)
        write_result("tb_dcc_lock", p, {"duty": a["locked"]})
        out[p] = {"locked_a": a["locked"], "lock_us": a["lock_us"] + T_RAMP * 1e6, "t_step_us": t_step * 1e6}
        write_detail("tb_dcc_lock", p, {"form": form, "power_up_only": True, **out[p]})
    return out


# ------------------------------------------------------------------ UP/DN: the pump alone

PUMP_DV = (-0.02, 0.0, 0.02)        # forced vdcc - vdref: where tb_dcc_lock's loop locks at 45 % and 55 %
PUMP_EDGE = 60e-12                  # out's edges (the converter's last inverter into the bench's 20 fF)
PUMP_T = {"short": 40e-9, "full": 80e-9}
PUMP_SKIP = 10e-9                   # the follower's settling after the operating point


def lock_duty(i_mean: float, i_up: float, i_dn: float) -> float:
    """Duty (%) the pump locks to, from its mean current into vdcc at an exact 50 % clock: the loop moves
    the duty until the mean is zero, and each % of duty moves it by (Iup + Idn) / 100."""
    return 50.0 + 100.0 * i_mean / (i_up + i_dn)


def dcc_pump(points: list[str] | None = None, form: str = "short", workers: int | None = None,
             write: bool = True) -> dict:
    """Static UP/DN currents and the duty the pump locks to at each forced control voltage."""
    form = _form(form)
    pts = points or cornerlib.row_points("extreme_skew", form)
    ib = bias_currents(pts)
    deck = _deck("tb_dcc_pump", tedge=f"{PUMP_EDGE:g}")

    def jobs(p: str) -> list[engine.Job]:
        vdd = cornerlib.parse(p).vdd
        js = [engine.Job("up", ["op", "wrdata {out} i(edcc)"], {"ib": ib[p], "vout": 0.0}),
              engine.Job("dn", ["op", "wrdata {out} i(edcc)"], {"ib": ib[p], "vout": vdd})]
        for k, dv in enumerate(PUMP_DV):
            js.append(engine.Job(f"clk{k}", [f"tran 2p {PUMP_T[form]:g} 0 10p", "wrdata {out} i(edcc)"],
                                 {"ib": ib[p], "vout": 0.0, "dv": dv}))
        return js
    res = engine.run_corners("tb_dcc_pump", pts, deck, jobs, workers=workers,
                             preamble=_threads_preamble(len(pts), workers))
    out = {}
    for p in pts:
        r = res[p]
        i_up, i_dn = float(r["up"].data[0, 1]), -float(r["dn"].data[0, 1])
        locks = []
        for k in range(len(PUMP_DV)):
            d = r[f"clk{k}"].data
            m = d[:, 0] >= PUMP_SKIP
            locks.append(lock_duty(mean_over(d[m, 0], d[m, 1]), i_up, i_dn))
        err = worst_duty(locks) - 50.0
        if write:
            write_result("tb_dcc_pump", p, {"dcc_updn": err})
        detail = {"form": form, "ibias_ua": ib[p] * 1e6, "i_up_na": i_up * 1e9, "i_dn_na": i_dn * 1e9,
                  "static_lock_pct": 100 * i_up / (i_up + i_dn), "dv_v": list(PUMP_DV), "lock_pct": locks,
                  "values": {"dcc_updn": err}}
        write_detail("tb_dcc_pump", p, detail)
        out[p] = detail
    return out


def mean_over(t: np.ndarray, y: np.ndarray) -> float:
    """Time average of a sampled y(t) over its span (trapezoids: the tran's steps are not uniform)."""
    return float(np.sum(np.diff(t) * (y[1:] + y[:-1]) / 2) / (t[-1] - t[0]))


# ------------------------------------------------------------------ Monte Carlo

MC_SAMPLES = {"short": 3, "full": 40}
MC_SEED = 13
MC_BATCHES = 3                       # parallel ngspice processes per corner (the brief's 3 cores)
MC_SEG = 100e-9                      # per control voltage of the open-loop run; the first half settles
MC_DV_MAX = 0.06                     # control voltage of the range check: inside the trim pair's steering
MC_DVS = (0.0, -MC_DV_MAX, MC_DV_MAX)
MC_CLOSED = {"short": 0, "full": 2}  # closed-loop cross-check samples (the one transient, with mismatch)


def open_points(d: np.ndarray, vdd: float, dvs, seg: float) -> list[dict]:
    """The open-loop run's segments (control voltage dvs[k] from k*seg): per segment, after half of it
    for the lane to settle, the duty of out, the mean pump current into the forced vdcc (i(edcc):
    ngspice's current into the source's + node, here the pump's net current into vdcc; positive: the
    closed loop would raise vdcc) and the control voltage."""
    t = d[:, 0]
    out = []
    for k, dv in enumerate(dvs):
        a, b = k * seg + seg / 2, (k + 1) * seg
        m = (t >= a) & (t <= b)
        _, duty = duty_windows(t, d[:, 1], vdd / 2, a, b)
        out.append({"duty": float(np.mean(duty)), "i_na": 1e9 * mean_over(t[m], d[m, 3]),
                    "dv": float(np.mean(d[m, 5]))})
    return out


def _open_job(name: str, dvs, seg: float) -> engine.Job:
    """One transient per sample: the control voltage stepped through dvs, seg each (no operating point
    between them: an operating point at a forced control voltage far from the lane's own can land in a
    state the lane never reaches by itself)."""
    pts = []
    for k, dv in enumerate(dvs):
        pts += [(k * seg + (1e-9 if k else 0.0), dv), ((k + 1) * seg, dv)]
    pwl = " ".join(f"{a:.6g} {v:.6g}" for a, v in pts)
    return engine.Job(name, [f"alter vdv pwl = [ {pwl} ]", "option reltol=3e-3",
                             f"tran {DCC_STEP:g} {len(dvs) * seg:g} 0 {DCC_TMAX:g}",
                             "wrdata {out} v(out) i(edcc) v(vdcc)-v(xl.vdref)"])


def trim_reaches(runs: list[dict], duty: float) -> tuple[bool, float]:
    """Whether the open-loop duties span `duty` (the trim can bring out's duty there inside its range),
    and the control voltage that does it (interpolated on the measured (duty, dv); the range's end
    nearest to it if not)."""
    d = np.array([r["duty"] for r in runs])
    v = np.array([r["dv"] for r in runs])
    o = np.argsort(d)
    ok = bool(d.min() <= duty <= d.max())
    return ok, float(np.interp(duty, d[o], v[o]))


def sample_lock(static_pct: float, switching_pct: float, runs: list[dict]) -> dict:
    """A sample's duty in lock: the duty its pump locks to (its own static UP/DN ratio, plus the corner's
    switching error from tb_dcc_pump), if the trim reaches it; else the duty at the end of the trim's
    range nearest to it (the loop saturates there)."""
    target = static_pct + switching_pct
    by_dv = sorted(runs, key=lambda r: r["dv"])
    # non-decreasing: a sample whose offset stops out toggling untrimmed reads 0 or 100 % at more than one
    # control voltage, and the trim still reaches every duty between by continuity
    monotone = all(a["duty"] <= b["duty"] for a, b in zip(by_dv, by_dv[1:]))
    ok, dv = trim_reaches(runs, target)
    if ok and monotone:
        return {"duty": target, "dv_lock_mv": 1e3 * dv, "reached": True, "monotone": True}
    # not reached, or a trim curve that is not monotone (the lane not settled, or a state the open-loop
    # run cannot tell from a lock): judged at the run nearest to the target, as a failure would be
    end = min(runs, key=lambda r: abs(r["duty"] - target))
    return {"duty": end["duty"], "dv_lock_mv": 1e3 * end["dv"], "reached": False, "monotone": monotone}


def _pump_op(name: str) -> engine.Job:
    return engine.Job(name, ["mc_source", "op",
                             "let iup = @m.xl.xdcc.xmup.msky130_fd_pr__pfet_01v8[id]",
                             "let idn = @m.xl.xdcc.xmdn.msky130_fd_pr__nfet_01v8[id]",
                             "wrdata {out} iup idn"])


def mc_sample(cr: engine.CornerRun, i: int, vdd: float, switching_pct: float) -> dict:
    """Sample i (drawn by mc_source in its first job): the pump's static UP and DN currents (operating
    point), then one open-loop transient at control voltages 0, -MC_DV_MAX, +MC_DV_MAX (duty of out,
    untrimmed at 0)."""
    op = cr.run(_pump_op(f"s{i}_op")).data[0]
    i_up, i_dn = float(op[1]), float(op[3])
    runs = open_points(cr.run(_open_job(f"s{i}_open", MC_DVS, MC_SEG)).data, vdd, MC_DVS, MC_SEG)
    static = 100 * i_up / (i_up + i_dn)
    return {"untrimmed_duty": runs[0]["duty"], "static_pct": static, "i_up_na": 1e9 * i_up,
            "i_dn_na": 1e9 * i_dn, "range_pct": [runs[1]["duty"], runs[2]["duty"]],
            "i_open_na": [r["i_na"] for r in runs], **sample_lock(static, switching_pct, runs)}


def dcc_mc(points: list[str] | None = None, form: str = "short", n: int | None = None, seed: int = MC_SEED,
           duty_in: float = DUTY_B, write: bool = True, workers: int | None = None) -> dict:
    """Duty in lock over local-mismatch samples (module docstring), input duty duty_in, untrimmed latch
    offset (mid-scale code: the corrector must absorb the whole offset). The switching part of the pump's
    lock error is the corner's own (tb_dcc_pump at 0 V of control: dynamic minus static lock)."""
    form = _form(form)
    n = n or MC_SAMPLES[form]
    pts = points or cornerlib.row_points("mc_headroom", form)
    pump = dcc_pump(pts, form, workers=workers, write=False)
    switching = {p: pump[p]["lock_pct"][PUMP_DV.index(0.0)] - pump[p]["static_lock_pct"] for p in pts}
    t_end = len(MC_DVS) * MC_SEG + 5e-9
    deck = _deck("tb_dcc_open", PATTERN_PWL=pwl_text(nrz_pwl([1, 0] * int(t_end / (2 * UI) + 1), duty_in)))
    batches = [list(range(b, n, MC_BATCHES)) for b in range(min(MC_BATCHES, n))]

    def run(arg) -> tuple[str, dict]:
        p, b = arg
        vdd = cornerlib.parse(p).vdd
        folder = BUILD / "run" / f"tb_dcc_mc_b{b}" / f"{p}_mm"
        with engine.CornerRun(f"tb_dcc_mc_b{b}", p, deck, folder, mismatch=True) as cr:
            cr.send(["set num_threads=1", f"setseed {seed * 100 + b}"], "preamble")
            return p, {i: mc_sample(cr, i, vdd, switching[p]) for i in batches[b]}

    args = [(p, b) for p in pts for b in range(len(batches))]
    samples: dict[str, dict] = {p: {} for p in pts}
    with ThreadPoolExecutor(max_workers=engine.workers_for(workers, len(args))) as ex:
        for p, got in ex.map(run, args):
            samples[p].update(got)
    closed = closed_loop_mc(pts[-1:], form, seed, workers) if MC_CLOSED[form] else {}
    out = {}
    for p in pts:
        s = [samples[p][i] for i in range(n)]
        duty = [x["duty"] for x in s]
        worst = worst_duty(duty)
        if write:
            write_result("tb_dcc_mc", p, {"duty_mc": worst})
        detail = {"form": form, "n": n, "seed": seed, "duty_in": duty_in, "values": {"duty_mc": worst},
                  "duty": duty, "untrimmed_duty": [x["untrimmed_duty"] for x in s],
                  "switching_pct": switching[p], "samples": s, "closed_loop": closed.get(p, [])}
        write_detail("tb_dcc_mc", p, detail)
        out[p] = detail
    return out


def closed_loop_mc(pts: list[str], form: str, seed: int, workers: int | None = None) -> dict:
    """The whole one transient (dcc_lock) with mismatch on MC_CLOSED[form] samples per point, each its
    own process and seed: a cross-check of the open-loop method on other draws (its duty in lock must
    fall inside the open-loop samples' spread), not a re-run of the same samples."""
    deck, job, sched = lock_job(form)

    def run(arg):
        p, i = arg
        r = engine.run_corner(f"tb_dcc_mc_closed{i}", p, deck, [engine.Job("lock", ["mc_source", *job.commands])],
                              mismatch=True, preamble=["set num_threads=1", f"setseed {seed * 1000 + i}"])
        values, detail = _lock_detail(form, DUTY_A, DUTY_B, sched, r["lock"].data, cornerlib.parse(p).vdd)
        return p, detail
    args = [(p, i) for p in pts for i in range(MC_CLOSED[form])]
    with ThreadPoolExecutor(max_workers=engine.workers_for(workers, len(args))) as ex:
        got = list(ex.map(run, args))
    out: dict = {}
    for p, d in got:
        out.setdefault(p, []).append({"values": d["values"], "locked_a": d["locked_a"], "locked_b": d["locked_b"]})
    return out


# ------------------------------------------------------------------ registry (ibris.benches)

def _lock_line(p: str, d: dict) -> str:
    v = d["values"]
    return (f"tb_dcc_lock {p}: duty {d['locked_a']:.2f} % (in {DUTY_A:.0%}), {d['locked_b']:.2f} % (in {DUTY_B:.0%}), "
            f"PRBS7 {', '.join(f'{x:.2f}' for x in d['prbs_periods'])} %; lock {v['dcc_lock']:.2f} us, relock "
            f"{v['dcc_relock']:.2f} us; ripple {v['dcc_ripple']:.2f} mV")


def _pump_line(p: str, d: dict) -> str:
    return (f"tb_dcc_pump {p}: Iup {d['i_up_na']:.0f} nA, Idn {d['i_dn_na']:.0f} nA; locks to "
            f"{', '.join(f'{x:.2f}' for x in d['lock_pct'])} % at dv {PUMP_DV} V")


def _mc_line(p: str, d: dict) -> str:
    return (f"tb_dcc_mc {p}: locked duty {min(d['duty']):.2f}..{max(d['duty']):.2f} % over {d['n']} samples "
            f"(untrimmed {min(d['untrimmed_duty']):.1f}..{max(d['untrimmed_duty']):.1f} %)")


BENCHES = {"tb_dcc_lock": (dcc_lock, _lock_line), "tb_dcc_pump": (dcc_pump, _pump_line),
           "tb_dcc_mc": (dcc_mc, _mc_line)}


def run_bench(name: str, workers: int | None = None):
    if name not in BENCHES:
        raise IbrisError(f"unknown DCC bench '{name}'")
    run, line = BENCHES[name]
    form = form_from_env()
    start = time.monotonic()
    for p, d in run(form=form, workers=workers).items():
        yield line(p, d)
    yield f"  ({name}, {form} form: {time.monotonic() - start:.1f} s)"
