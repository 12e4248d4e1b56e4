"""`make size`: hand start -> optuna global search -> scipy local refinement -> Monte Carlo of the finalists
-> design/params.spice and reports/sizing.md.

Every candidate is simulated at typ and the extreme speed corners in long-lived ngspice processes (one
model load per corner for the whole search, ibris.engine.CornerPool): sizes reach the netlist through
`alterparam` of the derived .params. The score is the smallest normalised margin over the rows the CTLE
sets (boost per code, ICMR), minus a small power term, so the search maximises the worst-case margin and
then saves power. Finalists are scored by a fixed-seed mismatch Monte Carlo at the headroom corner at the
worst input common mode: offset is not deferred (issue 3).

The study lives in build/size/study.db (sqlite): an interrupted run resumes where it stopped.
"""
from __future__ import annotations

import json
import os
import time
from dataclasses import asdict, dataclass, replace

import numpy as np

from . import bench_ctle, corners, engine, params, spec
from .errors import IbrisError
from .paths import BUILD, ROOT, atomic_write

SEED = 7
N_TRIALS = 16                   # with N_LOCAL and the finalists' Monte Carlo: make size <= 15 min on 2 cores
N_LOCAL = 4
N_FINALISTS = 2
MC_SAMPLES = 20                 # the minimum; one mc_source draw per sample
MC_CMS = (0.3, 0.9, 1.5)        # single-pair regions at both ends and the overlap (section 6)
LOCAL_KEYS = ("c_in_n", "c_in_p", "sw_frac", "rs_hi", "mid_frac")
ICMR_PROBE = (0.2, 0.3, 0.45, 0.7, 1.2, 1.5, 1.6)   # where the crossover dips sit, and both single-pair ends
# DC gain where one pair works alone: the offset trim's LSB reaches the input divided by it, so this floor
# keeps the LSB there below ~3 mV (the residual after calibration) and the DAC's +-15 LSB above the raw
# offset's +-4 sigma (docs/lane.md, offset trim)
DC_SINGLE_MIN_DB = -10.0
# CTLE + latch (the bench loads the CTLE with it): their share of the 4 mW lane. 2.7 since the latch's CMFB
# replica copies the converter's first inverter, which doubled (params.C2cSizes): both sit at their trip
# point, so their crowbar current grew; the whole lane at its worst corner is tb_power's (row power)
CTLE_POWER_BUDGET_MW = 2.7
STUDY = BUILD / "size" / "study.db"
RESULT = BUILD / "size" / "result.json"

# (low, high, log scale) in physical units; ratios keep orderings valid (rs_mid < rs_hi, ...)
SPACE = {
    "c_in_n": (0.5e-12, 1.4e-12, True),
    "c_in_p": (0.5e-12, 1.4e-12, True),
    "sw_frac": (0.25, 0.65, False),         # c_in_sw = sw_frac * min(c_in_n, c_in_p)
    "rs_hi": (2.2e3, 5.0e3, True),
    "mid_frac": (0.4, 0.8, False),          # rs_mid = mid_frac * rs_hi
    "cs_n": (0.3e-12, 0.9e-12, True),
    "rl": (1.8e3, 3.5e3, True),
    "i_side_n": (70e-6, 140e-6, True),
    "i_side_p": (70e-6, 140e-6, True),
    "a_n": (0.66, 0.8, False),             # below ~0.66 the divider's attenuation multiplies the path's
    "a_p": (0.66, 0.8, False),             # offset more than its headroom gain is worth (docs/lane.md)
    "i_cas": (50e-6, 120e-6, True),
    "p_scale": (0.9, 1.4, False),           # Rs_p / Rs_n: the p path's boost where it conducts alone
}


def sizes_of(x: dict) -> params.Sizes:
    s = params.Sizes()
    direct = {k: v for k, v in x.items() if k in {f for f in asdict(s)}}
    s = replace(s, **direct)
    s.c_in_sw = x["sw_frac"] * min(s.c_in_n, s.c_in_p)
    s.rs_mid = x["mid_frac"] * s.rs_hi
    return s


def start_point() -> dict:
    s = params.Sizes()
    x = {k: getattr(s, k) for k in SPACE if hasattr(s, k)}
    x["sw_frac"] = s.c_in_sw / min(s.c_in_n, s.c_in_p)
    x["mid_frac"] = s.rs_mid / s.rs_hi
    return {k: float(min(max(v, SPACE[k][0]), SPACE[k][1])) for k, v in x.items()}


# ----------------------------------------------------------------------------- one candidate

AC_FAST = "ac dec 10 1e3 3e9"    # enough points around 400 MHz for ac_metrics' interpolation


def _jobs(s: params.Sizes, point: str) -> list[engine.Job]:
    """The candidate's sizes go in once (alterparam + reset); the common mode and the code bits then move
    with `alter` on the bench's sources, which needs no reset (a reset re-reads the netlist). The bias
    current is the bias cell's at this corner (bench_lane.bias_currents)."""
    from .bench_lane import bias_currents
    vdd = corners.parse(point).vdd
    first_params = {**params.derived(s), "ibias": bias_currents([point])[point]}

    def ac(name: str, vcm: float, code: int, first: bool = False) -> engine.Job:
        b1, b2 = bench_ctle.CODES[code]
        cmds = [f"alter vcm dc={vcm}", f"alter vb1 dc={b1 * vdd}", f"alter vb2 dc={b2 * vdd}", AC_FAST,
                "let hm = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))", "wrdata {out} hm"]
        return engine.Job(name, cmds, first_params if first else {})

    jobs = [ac(f"c{code}", bench_ctle.CM_NOM, code, first=(code == 0)) for code in bench_ctle.CODES]
    jobs += [ac(f"icmr{v}", v, 1) for v in ICMR_PROBE]
    jobs.append(engine.Job("op", [f"alter vcm dc={bench_ctle.CM_NOM}", "op", "wrdata {out} -i(vdd)*v(vdd)"]))
    return jobs


@dataclass
class Eval:
    per_corner: dict          # point -> {"boost", "trim_low", "trim_high", "icmr", "power_mw", "fz", ...}
    margins: dict             # row -> worst normalised margin
    score: float


LIMITS = {}


def _limits() -> dict:
    if not LIMITS:
        sp = spec.load()
        for r in ("boost", "trim_low", "trim_high", "icmr"):
            LIMITS[r] = sp.row(r).limit
    return LIMITS


def evaluate(pool: engine.CornerPool, s: params.Sizes) -> Eval:
    res = pool.run(lambda p: _jobs(s, p))
    per = {}
    for p, r in res.items():
        m = {}
        for code, row in bench_ctle.ROW_OF_CODE.items():
            m[row] = bench_ctle.ac_metrics(r[f"c{code}"].data)["boost_db"]
        m["icmr"] = min(bench_ctle.ac_metrics(r[f"icmr{v}"].data)["boost_db"] for v in ICMR_PROBE)
        m["icmr"] = min(m["icmr"], m["boost"])
        m["power_mw"] = float(r["op"].data[0][1]) * 1e3
        # DC gain where one pair carries the signal alone: the latch's and the folded currents' mismatch
        # reach the input divided by it (the offset row); the Monte Carlo is too slow for every trial
        m["dc_single"] = min(bench_ctle.ac_metrics(r[f"icmr{v}"].data)["dc_gain_db"]
                             for v in ICMR_PROBE if v in MC_CMS)
        per[p] = m
    lim = _limits()
    margins = {}
    for row, l in lim.items():
        margins[row] = min(l.margin(per[p][row]) / l.scale() for p in per)
    margins["power"] = min((CTLE_POWER_BUDGET_MW - per[p]["power_mw"]) / CTLE_POWER_BUDGET_MW for p in per)
    margins["dc_single"] = min(per[p]["dc_single"] - DC_SINGLE_MIN_DB for p in per) / 2.0
    worst = min(margins.values())
    mean_power = float(np.mean([per[p]["power_mw"] for p in per]))
    return Eval(per, margins, worst - 0.02 * mean_power)


# ----------------------------------------------------------------------------- Monte Carlo

def offset_mc(s: params.Sizes, point: str = "ss_1v62_m40", n: int = MC_SAMPLES, seed: int = SEED,
              cms=MC_CMS, tag: str = "cand") -> dict:
    """3-sigma input offset (mV) per input CM of the candidate's signal path (CTLE + latch gain stage +
    converter: ibris.bench_lane.offset_mc, the offset_cal row's bench); fixed seeds, so the same sizes
    give the same numbers."""
    from . import bench_lane

    pfile = BUILD / "size" / f"params_{tag}.spice"
    atomic_write(pfile, params.to_spice(s))
    r = bench_lane.offset_mc([point], n=n, seed=seed, params_file=pfile, cms=cms, write=False,
                             bench=f"size_mc_{tag}")[point]
    out = {float(k): v for k, v in r["per_cm"].items()}
    for k, v in r["raw_per_cm"].items():        # the untrimmed offset beside the calibrated one
        out[float(k)]["untrimmed_three_sigma"] = v["three_sigma"]
    return out


# ----------------------------------------------------------------------------- the search

def _deck() -> str:
    return (ROOT / "sim" / "ctle_r2r" / "tb_ac_boost.spice").read_text()


def run(n_trials: int = N_TRIALS, n_local: int = N_LOCAL, progress=print) -> dict:
    import optuna
    from scipy.optimize import minimize

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    points = corners.row_points(spec.load().row("boost").corners)
    STUDY.parent.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    with engine.CornerPool("size", points, _deck()) as pool:
        def objective(trial) -> float:
            x = {k: (trial.suggest_float(k, lo, hi, log=lg)) for k, (lo, hi, lg) in SPACE.items()}
            ev = evaluate(pool, sizes_of(x))
            trial.set_user_attr("margins", ev.margins)
            trial.set_user_attr("power", {p: m["power_mw"] for p, m in ev.per_corner.items()})
            return ev.score

        sampler = optuna.samplers.TPESampler(seed=SEED, n_startup_trials=10)
        study = optuna.create_study(study_name="ctle", storage=f"sqlite:///{STUDY}", sampler=sampler,
                                    direction="maximize", load_if_exists=True)
        if not study.trials:
            study.enqueue_trial(start_point())
        done = len([t for t in study.trials if t.state.is_finished()])
        for i in range(done, n_trials):
            study.optimize(objective, n_trials=1)
            best = study.best_trial
            progress(f"size: trial {i + 1}/{n_trials}  best worst-margin "
                     f"{min(best.user_attrs['margins'].values()):+.3f}  power "
                     f"{max(best.user_attrs['power'].values()):.2f} mW  ({time.monotonic() - t0:.0f} s)")
        # Local refinement of the variables that set the codes and the shelf, in normalised units, the
        # others held at the best trial: in 13 dimensions a dozen Nelder-Mead evaluations would only
        # build the initial simplex.
        keys = list(LOCAL_KEYS)
        lo = np.array([SPACE[k][0] for k in keys])
        hi = np.array([SPACE[k][1] for k in keys])
        ranked = sorted((t for t in study.trials if t.value is not None), key=lambda t: -t.value)
        x0 = ranked[0].params
        to_u = lambda x: (np.array([x[k] for k in keys]) - lo) / (hi - lo)
        from_u = lambda u: {**x0, **{k: float(lo[i] + min(max(u[i], 0), 1) * (hi[i] - lo[i]))
                                     for i, k in enumerate(keys)}}
        cache: dict = {}

        def f(u):
            x = from_u(u)
            key = tuple(round(v, 9) for v in x.values())
            if key not in cache:
                cache[key] = evaluate(pool, sizes_of(x))
                progress(f"size: local {len(cache)}/{n_local}  worst-margin "
                         f"{min(cache[key].margins.values()):+.3f}")
            return -cache[key].score

        r = minimize(f, to_u(x0), method="Nelder-Mead",
                     options={"maxfev": n_local, "xatol": 1e-3, "fatol": 1e-4})
        local_best = from_u(r.x)
        # the runners-up: the best trials that are not the local optimum itself (Nelder-Mead returns its
        # start when it finds nothing better; a finalist twice would be one Monte Carlo wasted)
        same = lambda a, b: all(np.isclose(a[k], b[k], rtol=1e-6) for k in a)  # noqa: E731
        candidates = [local_best] + [t.params for t in ranked if not same(t.params, local_best)][:N_FINALISTS - 1]
        finals = []
        for j, x in enumerate(candidates):
            ev = evaluate(pool, sizes_of(x))
            finals.append((x, ev))
    # Monte Carlo of the finalists (their own processes: mc_source re-reads the netlist)
    best = None
    off_limit = spec.load().row("offset_cal").limit.max
    scored = []
    for j, (x, ev) in enumerate(finals):
        mc = offset_mc(sizes_of(x), tag=f"final{j}")
        worst3 = max(v["three_sigma"] for v in mc.values())
        progress(f"size: finalist {j}: worst-margin {min(ev.margins.values()):+.3f}, "
                 f"offset 3-sigma {worst3:.1f} mV")
        ok = worst3 <= off_limit
        key = (ok, ev.score if ok else -worst3)
        scored.append({"name": "local optimum" if j == 0 else f"TPE rank {j}", "offset3": worst3,
                       "offset3_untrimmed": max(v["untrimmed_three_sigma"] for v in mc.values()),
                       "score": ev.score, "chosen": False})
        if best is None or key > best[0]:
            best = (key, x, ev, mc, j)
    _, x, ev, mc, jbest = best
    scored[jbest]["chosen"] = True
    s = sizes_of(x)
    params.write(s, f"make size: seed {SEED}, {n_trials} TPE trials + {n_local} Nelder-Mead evaluations")
    result = {"x": x, "sizes": asdict(s), "per_corner": ev.per_corner, "margins": ev.margins,
              "offset_mc": {str(k): v for k, v in mc.items()}, "points": points, "seed": SEED,
              "trials": n_trials, "local": n_local, "mc_samples": MC_SAMPLES, "finalists": scored,
              "icmr_probe": list(ICMR_PROBE), "cores": len(os.sched_getaffinity(0)),
              "seconds": time.monotonic() - t0}
    atomic_write(RESULT, json.dumps(result, indent=1, default=float))
    return result
