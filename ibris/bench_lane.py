"""Lane benches: the whole rx_lane (its own bias, CTLE, latch, converter, duty-cycle corrector); the
corrector's own benches are in ibris/bench_dcc.py.

    eye_prbs7   tb_lane_prbs.spice  rows eye_height, eye_width, supply (bit errors) [tb_eye_prbs7], power
                                    [tb_power] and sensitivity [tb_sensitivity], at every input CM
    offset_mc   tb_offset_mc.spice  row offset_cal: fixed-seed mismatch Monte Carlo of the input offset after
                                    the bench's trim search (the brief's untrimmed row: ibris/bench_offset.py)
    kickback    tb_kickback.spice   row kickback: glitch on the input pins around a decision, 50 ohm sources
    supply_step tb_supply_step.spice row supply_step: recovery after 1.8 -> 1.62 -> 1.98 V supply steps

Each function runs one ngspice per corner (ibris.engine: one model load), writes
build/results/<bench>/<corner>.json for the checker and the detail beside the engine's run folder
(build/run/<bench>/<corner>/measured.json). Forms: "short" (CI) and "full" (sign-off).

The brief's ICMR (0.2 to 1.6 V) is a condition of the whole table, not only of the boost: eye_prbs7 runs
its PRBS7 transient at every input common mode of ibris.corners.cm_points(form) (short: 0.2, 0.65, 0.9,
1.6 V; full: every 50 mV step), and each row's value at a corner is its worst over those CMs (lowest eye
height and width, most bit errors, highest power, largest sensitivity); the per-CM table and the worst CM
per row are in the detail. The CM is applied at the transmitter (`vcm` of tb_lane_prbs.spice: sources
and the receiver's centre-tapped termination); the bench measures it back at the lane's pins.
Sensitivity is bisected in the same ngspice as the eye: its first trial, 100 mV, IS the eye run at that
corner and CM, so the three benches tb_eye_prbs7, tb_power and tb_sensitivity are one run
(`run_bench("tb_sensitivity")` only reports that, in a process where tb_eye_prbs7 has run).

Definitions (docs/lane.md, "Benches"):
  eye height  inner eye of v(lat_outp) - v(lat_outn), best phase, bits after SETTLE, threshold 0;
  eye width   fraction of the UI in which every sampled bit of v(out) is on the right side of VDD/2;
  errors      bits of v(out) decided wrongly at the best phase; no BER extrapolation (a finite record);
  sensitivity smallest amplitude at the channel input that passed (no error, open out eye), bisected
              below 100 mV; the row's margin is conservative by at most the final bracket.
"""
from __future__ import annotations

import json
import math
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import corners as cornerlib
from . import engine
from .bench_ctle import CM_NOM, PLACEHOLDER, SETTLE, STEP, TAIL, TMAX, TR, UI, _threads_preamble
from .corners import check_form as _form
from .corners import form_from_env
from .benches import write_detail, write_result
from .errors import IbrisError
from .eye import PRBS7_PERIOD, eye, prbs7, pwl
from .paths import BUILD, ROOT, SIM, atomic_write

DECKS = SIM / "rx_lane"
AMP = 0.1
PERIODS = {"short": 1, "full": 2}
EYE_SETS = ("extreme_speed", "supply_ends")    # rows eye_height/eye_width and supply
POWER_SET = "extreme_power"
SENS_SET = "extreme_speed"
# Bisection steps below the 100 mV of the eye run, at the nominal CM and at every other CM. The same at
# every CM: the short form (4 corners x 4 CMs of 100 mV runs + 3 corners x 4 CMs x 2 steps, 40 whole-lane
# transients of ~13-17 s) measured 564 CPU-s and 192 s wall on 8 cores, inside CI's ~15 CPU-minutes; cut
# SENS_STEPS_OFF_NOM (e.g. to 1) if that budget is ever exceeded. The full form (29 CMs) is sign-off only.
SENS_STEPS = {"short": 2, "full": 5}
SENS_STEPS_OFF_NOM = {"short": 2, "full": 5}
CM_TOL = 0.02                  # the lane's pins must sit within this of the CM the bench applies (V)
THREADS = ["set num_threads=1"]  # one thread per ngspice: corners run in parallel processes


def _nbits(form: str) -> int:
    return SETTLE + PERIODS[_form(form)] * PRBS7_PERIOD


def _deck(name: str, **subst: str) -> str:
    text = (DECKS / f"{name}.spice").read_text()
    for k, v in subst.items():
        if "{" + k + "}" not in text:
            raise IbrisError(f"{name}.spice: no {{{k}}} placeholder")
        text = text.replace("{" + k + "}", v)
    return text


def _union(*sets: str, form: str) -> list[str]:
    pts: list[str] = []
    for s in sets:
        pts += cornerlib.row_points(s, form)
    return list(dict.fromkeys(pts))


def _prbs_job(name: str, nbits: int, amp: float, vcm: float = 0.9, pins_cm: bool = False) -> engine.Job:
    """One PRBS7 transient at amplitude `amp` and input CM `vcm`. Columns (wrdata: time, value pairs):
    latch differential, out, supply power; with `pins_cm` also the CM at the lane's pins, and the plot is
    freed after it is written (a corner's process runs a dozen of these: each would stay in memory)."""
    probe = ["let vicm = (v(rxp) + v(rxn)) / 2"] if pins_cm else []
    return engine.Job(name, [f"tran {STEP:g} {(nbits + TAIL) * UI:g} 0 {TMAX:g}",
                             "let vlat = v(lat_outp) - v(lat_outn)",
                             "let vout = v(out)",
                             "let pw = -v(vdd) * i(vdd)", *probe,
                             "wrdata {out} vlat vout pw" + (" vicm" if pins_cm else ""),
                             *(["destroy all"] if pins_cm else [])],
                      {"amp": amp, "vcm": vcm})


def _measure(d: np.ndarray, bits: list[int], vdd: float, nbits: int) -> dict:
    """Eye at the latch output and at the CMOS output, errors, mean power over the last PRBS7 period
    (columns of _prbs_job; a 4th vector, the pins' CM, is ignored here)."""
    t = d[:, 0]
    lat = eye(t, d[:, 1], bits, UI, SETTLE, step=STEP)
    out = eye(t, d[:, 3] - vdd / 2, bits, UI, SETTLE, step=STEP)
    t1 = (nbits + TAIL) * UI
    t0 = t1 - PRBS7_PERIOD * UI
    grid = np.union1d(t[(t > t0) & (t < t1)], [t0, t1])
    pw = np.interp(grid, t, d[:, 5])
    mean = float(np.sum(np.diff(grid) * (pw[1:] + pw[:-1]) / 2) / (t1 - t0))
    return {"eye_lat_mv": 1e3 * lat.height, "width_lat_ui": lat.width, "errors_lat": lat.errors,
            "eye_out_v": out.height, "width_out_ui": out.width, "errors": out.errors,
            "latency_ns": 1e9 * out.latency, "nbits": out.nbits, "power_mw": 1e3 * mean}


def _passes(m: dict) -> bool:
    return m["errors"] == 0 and m["width_out_ui"] > 0


# ------------------------------------------------------------------ worst over the input common mode

# row -> (bench that writes it, key of the per-CM measurement, True if the highest value is the worst)
ROWS = {"eye_height": ("tb_eye_prbs7", "eye_lat_mv", False),
        "eye_width": ("tb_eye_prbs7", "width_out_ui", False),
        "supply": ("tb_eye_prbs7", "errors", True),
        "power": ("tb_power", "power_mw", True),
        "sensitivity": ("tb_sensitivity", "sens_mv", True)}


def cm_key(cm: float) -> str:
    return f"{cm:.2f}"


def worst_over_cm(table: dict[str, dict], key: str, highest: bool, tie: str | None = "eye_lat_mv") -> dict:
    """The worst entry of a per-CM table {cm_key: {key: value, ...}}: {"value", "cm"}.

    Worst is the highest value if `highest`, else the lowest; a NaN (a measurement that failed) is worst of
    all. Equal values (e.g. zero errors at every CM) go to the CM with the smallest `tie` value (the latch
    eye: the least margin), then to the first CM in grid order."""
    if not table:
        raise IbrisError(f"no input common mode measured for {key}")

    def badness(k: str):
        v = float(table[k][key])
        b = math.inf if math.isnan(v) else (v if highest else -v)
        t = table[k].get(tie) if tie else None
        t = math.inf if t is None or math.isnan(float(t)) else float(t)
        return (b, -t)

    k = max(table, key=badness)             # max keeps the first of equal keys: grid order
    return {"value": float(table[k][key]), "cm": float(k)}


def reduce_corner(eye_cm: dict[str, dict], sens_cm: dict[str, dict] | None = None) -> dict[str, dict]:
    """Every row's worst over the CMs at one corner: {row: {"value", "cm"}} (sensitivity only if
    `sens_cm`, the bisection per CM, is given)."""
    out = {row: worst_over_cm(eye_cm, key, hi) for row, (_b, key, hi) in ROWS.items() if row != "sensitivity"}
    if sens_cm is not None:
        lat = {k: {**v, "eye_lat_mv": eye_cm.get(k, {}).get("eye_lat_mv")} for k, v in sens_cm.items()}
        out["sensitivity"] = worst_over_cm(lat, "sens_mv", True)
    return out


# ------------------------------------------------------------------ eye, supply, power, sensitivity

def _sens_steps(form: str, cm: float) -> int:
    return (SENS_STEPS if abs(cm - CM_NOM) < 1e-6 else SENS_STEPS_OFF_NOM)[_form(form)]


def _lane_corner(p: str, deck: str, cms: list[float], form: str, sens: bool) -> dict:
    """One corner in one ngspice: at each CM the 100 mV run (eye, errors, power), then, if `sens`, the
    bisection below it. Returns {"eye": {cm_key: measurement}, "sens": {cm_key: bracket} | None}."""
    vdd = cornerlib.parse(p).vdd
    n_eye, n_sens = _nbits(form), _nbits("short")
    eye_cm: dict[str, dict] = {}
    sens_cm: dict[str, dict] | None = {} if sens else None
    with engine.CornerRun("tb_eye_prbs7", p, engine.expand(deck), BUILD / "run" / "tb_eye_prbs7" / p) as cr:
        cr.send(THREADS, "preamble")

        def trial(name: str, cm: float, amp: float, nbits: int) -> dict:
            where = f"tb_eye_prbs7 at {p}, input CM {cm:.2f} V, {1e3 * amp:.1f} mV"
            try:
                r = cr.run(_prbs_job(name, nbits, amp, cm, pins_cm=True))
                m = _measure(r.data, prbs7(nbits), vdd, nbits)
            except engine.SimError as e:
                msg = str(e)
                pre = f"tb_eye_prbs7 at {p}, job {name}: "
                raise IbrisError(f"{where}: {msg[len(pre):] if msg.startswith(pre) else msg}") from None
            except (ValueError, IndexError) as e:
                raise IbrisError(f"{where}: unusable waveform ({e})") from None
            m["cm_pins_v"] = float(np.mean(r.data[:, 7]))
            if abs(m["cm_pins_v"] - cm) > CM_TOL:
                raise IbrisError(f"{where}: the lane's pins sit at {m['cm_pins_v']:.3f} V, not at the CM the "
                                 "bench applies")
            return m

        for cm in cms:
            k = cm_key(cm)
            # the nominal CM keeps the job name `prbs` (its prbs.dat is the release report's eye plot)
            m = eye_cm[k] = trial("prbs" if abs(cm - CM_NOM) < 1e-6 else f"prbs_cm{k}", cm, AMP, n_eye)
            if not sens:
                continue
            hist = [{"amp_mv": 1e3 * AMP, "errors": m["errors"], "width_out_ui": m["width_out_ui"],
                     "eye_lat_mv": m["eye_lat_mv"], "nbits": m["nbits"]}]
            if not _passes(m):       # 100 mV fails: the value is set above the limit, the row fails
                sens_cm[k] = {"sens_mv": 1e3 * AMP * 1.5, "bracket_mv": [None, None], "history": hist}
                continue
            lo, hi = 0.0, AMP
            for _ in range(_sens_steps(form, cm)):
                mid = (lo + hi) / 2
                s = trial(f"sens_cm{k}_a{1e3 * mid:.2f}", cm, mid, n_sens)
                hist.append({"amp_mv": 1e3 * mid, "errors": s["errors"], "width_out_ui": s["width_out_ui"],
                             "eye_lat_mv": s["eye_lat_mv"], "nbits": s["nbits"]})
                lo, hi = (lo, mid) if _passes(s) else (mid, hi)
            sens_cm[k] = {"sens_mv": round(1e3 * hi, 6), "bracket_mv": [round(1e3 * lo, 6), round(1e3 * hi, 6)],
                         "history": hist}
    return {"eye": eye_cm, "sens": sens_cm}


_RAN: set[tuple[str, str]] = set()     # (form, build folder) where eye_prbs7 ran in this process


def eye_prbs7(points: list[str] | None = None, form: str = "short", workers: int | None = None,
              sens_points: list[str] | None = None, power_points: list[str] | None = None,
              cms: list[float] | None = None) -> dict:
    """PRBS7 at 100 mV through the channel, code 1, at every input CM and corner; sensitivity bisection at
    the sensitivity corners. Writes tb_eye_prbs7 (at every point), tb_power (at `power_points`) and
    tb_sensitivity (at `sens_points`), each row the worst over the CMs.

    Default points: typ and the eye, supply, power and sensitivity sets (their short subsets in the short
    form); `sens_points` / `power_points` default to those rows' sets among the points run. The bisection
    trials simulate the short form's record in both forms (the 100 mV trial is the form's eye run)."""
    form = _form(form)
    cms = [float(v) for v in (cms or cornerlib.cm_points(form))]
    pts = list(points) if points else _union(*EYE_SETS, POWER_SET, SENS_SET, form=form)
    if sens_points is None:
        sens_points = [p for p in cornerlib.row_points(SENS_SET, form) if p in pts]
    if power_points is None:
        power_points = [p for p in cornerlib.row_points(POWER_SET, form) if p in pts]
    pts = list(dict.fromkeys(pts + list(sens_points) + list(power_points)))
    n_eye = _nbits(form)
    deck = _deck("tb_lane_prbs", PRBS7_PWL=pwl(prbs7(n_eye + TAIL), UI, TR, 2.0))  # shorter runs: a prefix
    with ThreadPoolExecutor(max_workers=engine.workers_for(workers, len(pts))) as ex:
        futs = {p: ex.submit(_lane_corner, p, deck, cms, form, p in sens_points) for p in pts}
        got = engine.gather(futs)
    out = {}
    for p in pts:
        eye_cm, sens_cm = got[p]["eye"], got[p]["sens"]
        worst = reduce_corner(eye_cm, sens_cm)
        write_result("tb_eye_prbs7", p, {r: worst[r]["value"] for r in ("eye_height", "eye_width", "supply")})
        detail = {"form": form, "amp_v": AMP, "nbits": n_eye, "cms": cms,
                  # the worst over the CMs, per row, under the keys of one run's measurement
                  "eye_lat_mv": worst["eye_height"]["value"], "width_out_ui": worst["eye_width"]["value"],
                  "errors": int(worst["supply"]["value"]), "power_mw": worst["power"]["value"],
                  "worst": worst, "per_cm": eye_cm}
        if p in power_points:
            write_result("tb_power", p, {"power": worst["power"]["value"]})
            write_detail("tb_power", p, {"form": form, "measured_in": "tb_eye_prbs7", "power_mw": worst["power"]["value"],
                                  "worst_cm": worst["power"]["cm"],
                                  "per_cm": {k: v["power_mw"] for k, v in eye_cm.items()}})
        if sens_cm is not None:
            s = worst["sensitivity"]
            write_result("tb_sensitivity", p, {"sensitivity": s["value"]})
            write_detail("tb_sensitivity", p, {"form": form, "measured_in": "tb_eye_prbs7", "sens_mv": s["value"],
                                        "worst_cm": s["cm"], "per_cm": sens_cm})
            detail["sensitivity"] = {"sens_mv": s["value"], "worst_cm": s["cm"], "per_cm": sens_cm}
        write_detail("tb_eye_prbs7", p, detail)
        out[p] = detail
    _RAN.add((form, str(BUILD)))
    return out


def sensitivity(points: list[str] | None = None, form: str = "short", workers: int | None = None) -> dict:
    """The sensitivity row at `points` (default: its set): the combined run of eye_prbs7 with the
    bisection at every one of them (it also rewrites the eye and power results there). {point: detail}."""
    form = _form(form)
    pts = list(points) if points else cornerlib.row_points(SENS_SET, form)
    got = eye_prbs7(pts, form, workers, sens_points=pts, power_points=[])
    return {p: got[p]["sensitivity"] for p in pts}


# ------------------------------------------------------------------ kickback

KICK_RAMP = {"short": 200e-9, "full": 400e-9}
KICK_FIT_NS = 6.0          # half-width of the window around the decision fitted by a smooth line


def kickback(points: list[str] | None = None, form: str = "short", workers: int | None = None) -> dict:
    """Peak glitch (mV) on the input pins around the lane's decision, 50 ohm sources, slow ramp."""
    form = _form(form)
    pts = points or cornerlib.row_points("extreme_speed", form)
    tramp = KICK_RAMP[form]
    t_end = 20e-9 + tramp + 20e-9
    job = engine.Job("kick", [f"alterparam tramp={tramp:g}", "reset", f"tran {STEP:g} {t_end:g} 0 {TMAX:g}",
                              "let vp = v(inp)", "let vn = v(inn)", "let vo = v(out)",
                              "wrdata {out} vp vn vo"])
    res = engine.run_corners("tb_kickback", pts, _deck("tb_kickback"), lambda p: [job], workers=workers,
                             preamble=_threads_preamble(len(pts), workers))
    out = {}
    for p in pts:
        d = res[p]["kick"].data
        t, vp, vn, vo = d[:, 0], d[:, 1], d[:, 3], d[:, 5]
        vdd = cornerlib.parse(p).vdd
        cross = np.nonzero(np.diff(np.sign(vo - vdd / 2)))[0]
        if len(cross) == 0:
            raise IbrisError(f"tb_kickback at {p}: the lane never decided during the ramp")
        tc = float(t[cross[0]])
        w = (t > tc - KICK_FIT_NS * 1e-9) & (t < tc + KICK_FIT_NS * 1e-9)
        dev = {}
        for name, v in (("inp", vp), ("inn", vn), ("diff", vp - vn)):
            coef = np.polyfit(t[w] - tc, v[w], 1)          # the ramp is a straight line at the pin
            dev[name] = float(np.max(np.abs(v[w] - np.polyval(coef, t[w] - tc)))) * 1e3
        worst = max(dev.values())
        write_result("tb_kickback", p, {"kickback": worst})
        detail = {"form": form, "t_decision_ns": tc * 1e9, "glitch_mv": dev, "ramp_ns": tramp * 1e9}
        write_detail("tb_kickback", p, detail)
        out[p] = detail
    return out


# ------------------------------------------------------------------ supply step

STEP_T = (150e-9, 300e-9)        # 1.8 -> 1.62 V, then 1.62 -> 1.98 V
STEP_EDGE = 1e-9
STEP_LEVELS = (1.80, 1.62, 1.98)


def vdd_pwl() -> str:
    (t1, t2), (a, b, c) = STEP_T, STEP_LEVELS
    return (f"PWL(0 {a} {t1:g} {a} {t1 + STEP_EDGE:g} {b} {t2:g} {b} {t2 + STEP_EDGE:g} {c})")


def recovery(bits: list[int], t: np.ndarray, v: np.ndarray, vth: float, latency: float) -> tuple[list, list]:
    """Wrong bits (index) of v sampled at k*UI + latency against bits; per step, the time from the step to
    the end of its last wrong bit before the next step (0 if none)."""
    k = np.arange(len(bits))
    ts = k * UI + latency
    keep = ts <= t[-1]
    s = np.interp(ts[keep], t, v) > vth
    wrong = [int(i) for i in k[keep][s != (np.array(bits)[keep] == 1)]]
    rec = []
    ends = list(STEP_T[1:]) + [t[-1]]
    for t0, t1 in zip(STEP_T, ends):
        late = [i for i in wrong if t0 <= i * UI + latency < t1]
        rec.append(max(0.0, (late[-1] + 1) * UI + latency - t0) if late else 0.0)
    return wrong, rec


def supply_step(points: list[str] | None = None, form: str = "short", workers: int | None = None) -> dict:
    """Recovery time (ns) after the supply steps, PRBS7 at 100 mV running throughout."""
    form = _form(form)
    pts = points or cornerlib.row_points("extreme_speed", form)
    nbits = int((STEP_T[1] + 200e-9) / UI)
    bits = prbs7(nbits)
    deck = _deck("tb_supply_step", PRBS7_PWL=pwl(prbs7(nbits + TAIL), UI, TR, 2.0), VDD_PWL=vdd_pwl())
    job = engine.Job("step", [f"tran {STEP:g} {(nbits + TAIL) * UI:g} 0 {TMAX:g}",
                              "let vo = v(out)", "let vv = v(vdd)", "wrdata {out} vo vv"])
    res = engine.run_corners("tb_supply_step", pts, deck, lambda p: [job], workers=workers,
                             preamble=_threads_preamble(len(pts), workers))
    out = {}
    n_before = int(STEP_T[0] / UI) - 2
    for p in pts:
        d = res[p]["step"].data
        t, vo, vv = d[:, 0], d[:, 1], d[:, 3]
        # decision phase from the undisturbed run before the first step, threshold half the supply
        pre = t < STEP_T[0]
        e = eye(t[pre], vo[pre] - STEP_LEVELS[0] / 2, bits[:n_before], UI, SETTLE, step=STEP)
        wrong, rec = recovery(bits, t, vo - vv / 2, 0.0, e.latency)
        wrong = [i for i in wrong if i >= SETTLE]
        worst = 1e9 * max(rec)
        write_result("tb_supply_step", p, {"supply_step": worst})
        detail = {"form": form, "recovery_ns": [1e9 * r for r in rec], "wrong_bits": wrong,
                  "pre_step_errors": e.errors, "latency_ns": 1e9 * e.latency}
        write_detail("tb_supply_step", p, detail)
        out[p] = detail
    return out


# ------------------------------------------------------------------ offset Monte Carlo

MC_SAMPLES = {"short": 20, "full": 40}
MC_SEED = 11
MC_BATCHES = 2                   # parallel ngspice processes; batch b draws from seed MC_SEED*100+b


def bias_currents(points: list[str]) -> dict[str, float]:
    """The current one output of the lane's bias cell delivers at each corner (A), from its DC bench.

    Benches that run a cell alone feed it this current: the constant-gm bias is PTAT (its gm*R is what
    stays put), so a fixed 10 uA at every corner would misstate each corner's gm. Cached per corner in
    build/bias/currents.json, keyed by the bias cell's netlist and sizes."""
    import hashlib
    from . import bench_bias, netlist
    key = hashlib.sha256((netlist.ensure("bias_cgm", "sim").read_text() + json.dumps(
        __import__("ibris.sizes_bias", fromlist=["derived"]).derived(), sort_keys=True)).encode()).hexdigest()
    cache = BUILD / "bias" / "currents.json"
    got = json.loads(cache.read_text()) if cache.is_file() else {}
    if got.get("key") != key:
        got = {"key": key, "amps": {}}
    missing = [p for p in points if p not in got["amps"]]
    if missing:
        got["amps"].update({p: float(np.mean(d["i_out"])) for p, d in bench_bias.dc(missing).items()})
        atomic_write(cache, json.dumps(got, indent=1) + "\n")
    return {p: got["amps"][p] for p in points}


OS_BITS = 5                      # the latch's offset-trim DAC (design/latch_gain): os4 sign, os0..os3 weight
OS_MID = 1 << (OS_BITS - 1)      # calibration code 16: sign high, magnitude 0, no trim
RESID_STEP = 0.004               # the residual sweep: +-4 mV around zero input, a few LSB at the input
RAW_SPAN = 0.02                  # the untrimmed sweep: +-20 mV, inside the latch's linear range at its gain


def code_bits(code: int) -> list[int]:
    """Pins os0..os4 of calibration code 0..31. The code is monotone in the trim (more code, more current
    from outp, lower output): 16..31 sink code-16 units from outp (os4 high), 0..15 sink 15-code units from
    outn (os4 low), so 15 and 16 both mean no trim."""
    sign = code >> (OS_BITS - 1)
    mag = code - OS_MID if sign else OS_MID - 1 - code
    return [(mag >> k) & 1 for k in range(OS_BITS - 1)] + [sign]


def _code_sources(code: str, vdd: float) -> list[str]:
    """ngspice commands setting the five pin sources from the vector `code` (code_bits in ngspice)."""
    cmds = [f"let ossg = floor({code} / {OS_MID})",
            f"let osmg = ossg * ({code} - {OS_MID}) + (1 - ossg) * ({OS_MID - 1} - {code})",
            f"let osb = {vdd:g} * ossg", f"alter vos{OS_BITS - 1} dc = $&osb"]
    for k in range(OS_BITS - 1):
        cmds.append(f"let osb = {vdd:g} * (floor(osmg / {1 << k}) - 2 * floor(osmg / {2 << k}))")
        cmds.append(f"alter vos{k} dc = $&osb")
    return cmds


def calibration(cm: float, vdd: float, src: str = "vid", span: float = RESID_STEP,
                probe: str = "") -> list[str]:
    """The controller's power-up calibration as ngspice commands: inputs at zero differential at the
    operating common mode `cm`, successive approximation MSB first on the sign of the latch output (what
    the controller reads on `out`), keeping a bit while the output stays positive (more code sinks more
    from outp). Then a residual sweep of +-span of the differential source `src` at the final code; the
    code rides as a column, and `probe` (a vector expression, e.g. the input pins' differential where
    `src` is not at the pins: the whole lane's bench, ibris/bench_mc.py) as one more."""
    cmds = [f"alter vcm dc = {cm:g}", f"alter {src} dc = 0", "set oscode = 0"]
    sar = []
    for k in reversed(range(OS_BITS)):
        # vectors live in the plot of the last analysis: carry the trial code across `op` as a variable
        sar += [f"let tr = $oscode + {1 << k}", "set trial = \"$&tr\""] + _code_sources("tr", vdd) + [
            "op", "let dd = v(lat_outp) - v(lat_outn)", "if dd > 0", "set oscode = $trial", "end"]
    return cmds + sar + [f"let fin = $oscode"] + _code_sources("fin", vdd) + [
        f"dc {src} {-span:g} {span:g} {span:g}",
        "let codev = 0 * v(lat_outp) + $oscode",
        f"wrdata {{out}} v(lat_outp)-v(lat_outn) codev {probe}".rstrip()]


def _fit_offset(x, y, where: str) -> float:
    slope, icpt = np.polyfit(x, y, 1)
    if slope <= 0.1:
        raise IbrisError(f"offset MC {where}: no gain (slope {slope:.3g} V/V)")
    return float(-icpt / slope)


def _stats(a_mv) -> dict:
    a = np.asarray(a_mv, float)
    return {"mean": float(a.mean()), "sigma": float(a.std(ddof=1)),
            "three_sigma": float(3 * a.std(ddof=1) + abs(a.mean())), "samples": a.tolist()}


def offset_mc(points: list[str] | None = None, form: str = "short", n: int | None = None,
              seed: int = MC_SEED, params_file=None, cms=None, write: bool = True,
              bench: str = "tb_offset_mc", ibias: dict[str, float] | None = None) -> dict:
    """3-sigma + |mean| input offset (mV) per input CM and corner; the row takes the worst CM.

    Per sample and CM: the untrimmed offset (a sweep of +-RAW_SPAN at mid-scale code), then the trim
    code found by the calibration (`calibration`) and the residual offset at that code. The row is the residual; the untrimmed offset, the codes and whether any sample ran out of DAC
    range are in the detail."""
    form = _form(form)
    n = n or MC_SAMPLES[form]
    cms = cms or cornerlib.cm_points(form)
    pts = points or cornerlib.row_points("mc_headroom", form)
    ibias = ibias or bias_currents(pts)
    batches = [list(range(b, n, MC_BATCHES)) for b in range(MC_BATCHES)]

    def run(arg) -> dict:
        p, b = arg
        vdd = cornerlib.parse(p).vdd
        deck = _deck("tb_offset_mc", IBIAS=f"{ibias[p]:.6g}")
        if params_file:                 # a candidate's sizes (the optimiser); else the engine's {PARAMS}
            deck = deck.replace("{PARAMS}", str(params_file))
        jobs = []
        for i in batches[b]:
            # a sample's jobs follow its draw in the same process: mc_source redraws only in the next
            # sample's first job
            for j, v in enumerate(cms):
                jobs.append(engine.Job(f"r{i}_{v}", (["mc_source"] if j == 0 else []) + [
                    f"alter vcm dc = {v:g}", f"let osc = {OS_MID}", *_code_sources("osc", vdd),
                    f"dc vid {-RAW_SPAN:g} {RAW_SPAN:g} {RAW_SPAN:g}",
                    "wrdata {out} v(lat_outp)-v(lat_outn)"]))
                jobs.append(engine.Job(f"c{i}_{v}", calibration(v, vdd)))
        return engine.run_corner(f"{bench}_b{b}", p, deck, jobs, mismatch=True,
                                 preamble=["set num_threads=1", f"setseed {seed * 100 + b}"])

    args = [(p, b) for p in pts for b in range(MC_BATCHES)]
    with ThreadPoolExecutor(max_workers=len(args)) as ex:
        got = list(ex.map(run, args))
    out = {}
    for p in pts:
        res = {}
        for (pp, _b), r in zip(args, got):
            if pp == p:
                res.update(r)
        raw, per_cm, codes = {}, {}, {}
        for v in cms:
            offs, rs, cs = [], [], []
            for i in range(n):
                d = res[f"r{i}_{v}"].data
                offs.append(_fit_offset(d[:, 0], d[:, 1], f"at {p}, CM {v}, sample {i}") * 1e3)
                c = res[f"c{i}_{v}"].data
                rs.append(_fit_offset(c[:, 0], c[:, 1], f"after calibration at {p}, CM {v}, sample {i}") * 1e3)
                cs.append(int(round(c[0, 3])))
            raw[v], per_cm[v], codes[v] = _stats(offs), _stats(rs), cs
        worst_cm = max(per_cm, key=lambda v: per_cm[v]["three_sigma"])
        if write:
            write_result(bench, p, {"offset_cal": per_cm[worst_cm]["three_sigma"]})
        detail = {"form": form, "n": n, "seed": seed, "worst_cm": worst_cm, "ibias_ua": 1e6 * ibias[p],
                  "per_cm": {str(k): v for k, v in per_cm.items()},
                  "raw_per_cm": {str(k): v for k, v in raw.items()},
                  "codes": {str(k): v for k, v in codes.items()},
                  # a code at either end means the DAC ran out of range for that sample
                  "codes_at_end": sum(c in (0, (1 << OS_BITS) - 1) for v in codes.values() for c in v)}
        write_detail(bench, p, detail)
        out[p] = detail
    return out


# ------------------------------------------------------------------ registry helpers (ibris.benches)

def _lane_lines(found: dict) -> list[str]:
    lines = []
    for p, d in found.items():
        sens = (d.get("sensitivity") or {}).get("per_cm", {})
        for k, m in d["per_cm"].items():
            s = sens.get(k)
            lines.append(f"tb_eye_prbs7 {p} CM {k} V: latch eye {m['eye_lat_mv']:.0f} mV, out width "
                         f"{m['width_out_ui']:.2f} UI, {m['errors']} errors / {m['nbits']} bits, power "
                         f"{m['power_mw']:.2f} mW" + (f", sensitivity {s['sens_mv']:.1f} mV (bracket "
                                                     f"{s['bracket_mv']})" if s else ""))
        w = d["worst"]
        lines.append(f"tb_eye_prbs7 {p} worst over CM: " + ", ".join(
            f"{row} {w[row]['value']:.4g} at {w[row]['cm']:.2f} V" for row in ROWS if row in w))
    return lines


def run_bench(name: str, workers: int | None = None):
    form = form_from_env()
    start, cpu0 = time.monotonic(), engine.cpu_seconds()
    if name == "tb_eye_prbs7":
        yield from _lane_lines(eye_prbs7(form=form, workers=workers))
    elif name == "tb_sensitivity":
        if (form, str(BUILD)) in _RAN:
            yield ("tb_sensitivity: measured inside tb_eye_prbs7 (its 100 mV trial is the eye run at each "
                   "corner and CM); results written there, not simulated again")
            return
        # run alone (`--only tb_sensitivity`): the combined bench, which measures it
        yield from _lane_lines(eye_prbs7(form=form, workers=workers))
    elif name == "tb_kickback":
        for p, d in kickback(form=form, workers=workers).items():
            g = d["glitch_mv"]
            yield f"tb_kickback {p}: inp {g['inp']:.2f} mV, inn {g['inn']:.2f} mV, diff {g['diff']:.2f} mV"
    elif name == "tb_supply_step":
        for p, d in supply_step(form=form, workers=workers).items():
            yield (f"tb_supply_step {p}: recovery {', '.join(f'{r:.1f}' for r in d['recovery_ns'])} ns, "
                   f"{len(d['wrong_bits'])} wrong bits")
    elif name == "tb_offset_mc":
        for p, d in offset_mc(form=form).items():
            w = d["per_cm"][str(d["worst_cm"])]
            yield (f"tb_offset_mc {p}: 3-sigma+|mean| {w['three_sigma']:.1f} mV at CM {d['worst_cm']} V "
                   f"({d['n']} samples, seed {d['seed']})")
    else:
        raise IbrisError(f"unknown lane bench '{name}'")
    yield (f"  ({name}, {form} form: {time.monotonic() - start:.1f} s wall, "
           f"{engine.cpu_seconds() - cpu0:.0f} CPU-s)")
