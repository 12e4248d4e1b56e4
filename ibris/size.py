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
import time
from dataclasses import asdict, dataclass, replace

import numpy as np

from . import bench_ctle, corners, engine, params, spec
from .errors import IbrisError
from .paths import BUILD, ROOT, atomic_write

SEED = 7
N_TRIALS = 60
N_LOCAL = 12
N_FINALISTS = 3
MC_SAMPLES = 20                 # the minimum; one mc_source draw per sample
MC_CMS = (0.3, 0.9, 1.5)        # single-pair regions at both ends and the overlap (section 6)
LOCAL_KEYS = ("c_in_n", "c_in_p", "sw_frac", "rs_hi", "mid_frac")
ICMR_PROBE = (0.2, 0.3, 0.4, 0.5, 0.7, 1.1, 1.2, 1.4, 1.6)   # where the crossover dips sit
CTLE_POWER_BUDGET_MW = 1.6      # the CTLE's share of the 4 mW lane budget (docs/hand_analysis.md, 5)
STUDY = BUILD / "size" / "study.db"
REPORT = ROOT / "reports" / "sizing.md"
RESULT = BUILD / "size" / "result.json"

# (low, high, log scale) in physical units; ratios keep orderings valid (rs_mid < rs_hi, ...)
SPACE = {
    "c_in_n": (0.5e-12, 1.4e-12, True),
    "c_in_p": (0.5e-12, 1.4e-12, True),
    "sw_frac": (0.25, 0.65, False),         # c_in_sw = sw_frac * min(c_in_n, c_in_p)
    "rs_hi": (2.2e3, 5.0e3, True),
    "mid_frac": (0.4, 0.8, False),          # rs_mid = mid_frac * rs_hi
    "rs_lo": (50.0, 400.0, True),
    "cs_n": (0.3e-12, 0.9e-12, True),
    "rl": (1.5e3, 3.0e3, True),
    "i_side_n": (70e-6, 140e-6, True),
    "i_side_p": (70e-6, 140e-6, True),
    "a_n": (0.62, 0.8, False),
    "a_p": (0.55, 0.75, False),
    "i_cas": (50e-6, 120e-6, True),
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
    with `alter` on the bench's sources, which needs no reset (a reset re-reads the netlist)."""
    vdd = corners.parse(point).vdd

    def ac(name: str, vcm: float, code: int, first: bool = False) -> engine.Job:
        b1, b2 = bench_ctle.CODES[code]
        cmds = [f"alter vcm dc={vcm}", f"alter vb1 dc={b1 * vdd}", f"alter vb2 dc={b2 * vdd}", AC_FAST,
                "let hm = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))", "wrdata {out} hm"]
        return engine.Job(name, cmds, params.derived(s) if first else {}, timeout=60)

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
        per[p] = m
    lim = _limits()
    margins = {}
    for row, l in lim.items():
        margins[row] = min(l.margin(per[p][row]) / l.scale() for p in per)
    margins["power"] = min((CTLE_POWER_BUDGET_MW - per[p]["power_mw"]) / CTLE_POWER_BUDGET_MW for p in per)
    worst = min(margins.values())
    mean_power = float(np.mean([per[p]["power_mw"] for p in per]))
    return Eval(per, margins, worst - 0.02 * mean_power)


# ----------------------------------------------------------------------------- Monte Carlo

MC_BATCHES = 2                  # parallel ngspice processes (2-core CI); batch b draws from seed SEED*100+b


def mc_deck(params_file: str) -> str:
    return (ROOT / "sim" / "ctle_r2r" / "tb_offset_mc.spice").read_text().replace("{PARAMS}", params_file)


def offset_mc(s: params.Sizes, point: str = "ss_1v62_m40", n: int = MC_SAMPLES, seed: int = SEED,
              cms=MC_CMS, tag: str = "cand") -> dict:
    """3-sigma input offset (mV) per input CM; fixed seeds, so the same sizes give the same numbers.

    Each sample is one `mc_source` (a fresh draw of every instance's mismatch, ~3 s: it re-reads the
    netlist); the common modes are then visited with `alter` on the source, which needs no re-read."""
    from concurrent.futures import ThreadPoolExecutor

    pfile = BUILD / "size" / f"params_{tag}.spice"
    atomic_write(pfile, params.to_spice(s))
    deck = mc_deck(str(pfile))
    batches = [list(range(b, n, MC_BATCHES)) for b in range(MC_BATCHES)]

    def batch(b: int) -> dict:
        jobs = []
        for i in batches[b]:
            for k, v in enumerate(cms):
                jobs.append(engine.Job(f"s{i}_cm{v}", (["mc_source"] if k == 0 else []) +
                                       [f"alter vcm dc={v}", "dc vid -0.02 0.02 0.02",
                                        "wrdata {out} v(outp)-v(outn)"]))
        return engine.run_corner(f"size_mc_{tag}_{b}", point, deck, jobs, mismatch=True,
                                 preamble=[f"setseed {seed * 100 + b}"])

    with ThreadPoolExecutor(MC_BATCHES) as ex:
        res = {}
        for r in ex.map(batch, range(MC_BATCHES)):
            res.update(r)
    out = {}
    for v in cms:
        offs = []
        for i in range(n):
            # The CTLE is linear over +-20 mV: a line through three DC points gives the zero crossing;
            # the middle point's residual checks the linearity.
            d = res[f"s{i}_cm{v}"].data
            x, y = d[:, 0], d[:, 1]
            slope, icpt = np.polyfit(x, y, 1)
            if slope <= 0 or abs(y[1] - (slope * x[1] + icpt)) > 0.05 * abs(slope) * 0.02:
                raise IbrisError(f"offset MC at {point}, CM {v}: sample {i} is not a linear, positive-gain "
                                 f"stage over +-20 mV (slope {slope:.3g})")
            offs.append(float(-icpt / slope))
        offs = np.array(offs) * 1e3
        out[v] = {"mean": float(offs.mean()), "sigma": float(offs.std(ddof=1)),
                  "three_sigma": float(3 * offs.std(ddof=1) + abs(offs.mean())), "samples": offs.tolist()}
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

        sampler = optuna.samplers.TPESampler(seed=SEED, n_startup_trials=20)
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
        candidates = [local_best] + [t.params for t in ranked[:N_FINALISTS - 1]]
        finals = []
        for j, x in enumerate(candidates):
            ev = evaluate(pool, sizes_of(x))
            finals.append((x, ev))
    # Monte Carlo of the finalists (their own processes: mc_source re-reads the netlist)
    best = None
    off_limit = spec.load().row("offset").limit.max
    for j, (x, ev) in enumerate(finals):
        mc = offset_mc(sizes_of(x), tag=f"final{j}")
        worst3 = max(v["three_sigma"] for v in mc.values())
        progress(f"size: finalist {j}: worst-margin {min(ev.margins.values()):+.3f}, "
                 f"offset 3-sigma {worst3:.1f} mV")
        ok = worst3 <= off_limit
        key = (ok, ev.score if ok else -worst3)
        if best is None or key > best[0]:
            best = (key, x, ev, mc)
    _, x, ev, mc = best
    s = sizes_of(x)
    params.write(s, f"make size: seed {SEED}, {n_trials} TPE trials + {n_local} Nelder-Mead evaluations")
    result = {"x": x, "sizes": asdict(s), "per_corner": ev.per_corner, "margins": ev.margins,
              "offset_mc": {str(k): v for k, v in mc.items()}, "points": points,
              "trials": n_trials, "seconds": time.monotonic() - t0}
    atomic_write(RESULT, json.dumps(result, indent=1, default=float))
    return result


# ----------------------------------------------------------------------------- report

def write_report(result: dict) -> None:
    """reports/sizing.md: the chosen sizes and, per corner, every CTLE row the search held."""
    sp = spec.load()
    pts = result["points"]
    lines = ["# Sizing report (generated by `make size`; do not edit)", "",
             f"Search: optuna TPE (seed {SEED}), {result['trials']} trials, then Nelder-Mead; "
             f"each candidate simulated at {', '.join(pts)} (one ngspice model load per corner). "
             f"Wall time {result['seconds']:.0f} s. Raw numbers: build/size/result.json.", "",
             "## CTLE rows at typ and the extreme corners", "",
             "| row | brief | limit | " + " | ".join(pts) + " | worst margin |",
             "|---|---|---|" + "---|" * len(pts) + "---|"]
    for row in ("boost", "trim_low", "trim_high", "icmr"):
        r = sp.row(row)
        vals = [result["per_corner"][p][row] for p in pts]
        margin = min(r.limit.margin(v) for v in vals)
        lines.append(f"| {row} | {r.brief or 'derived'} | {r.limit.text(r.unit)} | "
                     + " | ".join(f"{v:.2f}" for v in vals) + f" | {margin:+.2f} {r.unit} |")
    pw = [result["per_corner"][p]["power_mw"] for p in pts]
    lines.append(f"| CTLE power (share of `power`) | at most 4 mW per lane (5 pJ/bit) | <= {CTLE_POWER_BUDGET_MW} mW "
                 f"(CTLE budget) | " + " | ".join(f"{v:.2f}" for v in pw)
                 + f" | {CTLE_POWER_BUDGET_MW - max(pw):+.2f} mW |")
    lines += ["", "The ICMR column is the lowest boost over the probe common modes "
              f"{', '.join(str(v) for v in ICMR_PROBE)} V (the full 50 mV sweep is `tb_icmr_sweep`).", "",
              "## Offset: fixed-seed mismatch Monte Carlo (kit _mm sections), ss/1.62 V/-40 C", "",
              f"{MC_SAMPLES} samples in {MC_BATCHES} seeded batches; 3-sigma + |mean| per input CM "
              "(CTLE alone; the lane's latch adds its own, issue 3 lane top):", "",
              "| input CM (V) | mean (mV) | sigma (mV) | 3-sigma + abs(mean) (mV) | limit |", "|---|---|---|---|---|"]
    lim = sp.row("offset").limit.text("mV")
    for cm, v in result["offset_mc"].items():
        lines.append(f"| {cm} | {v['mean']:.2f} | {v['sigma']:.2f} | {v['three_sigma']:.1f} | {lim} |")
    lines += ["", "## Chosen sizes (physical units; design/params.spice holds the derived .params)", "",
              "| variable | value |", "|---|---|"]
    lines += [f"| {k} | {v:.4g} |" for k, v in result["sizes"].items()]
    atomic_write(REPORT, "\n".join(lines) + "\n")
