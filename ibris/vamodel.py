"""The lane's Verilog-A model (design/rx_lane/rx_lane.va): parameter extraction and the model-vs-lane check.

    python -m ibris.vamodel extract    simulate the transistor lane at typ, fit the model's parameters and
                                       write design/rx_lane/rx_lane_params.vams (GENERATED, the one source of
                                       the model's values: the .va takes every default from it)
    python -m ibris.vamodel compare    compile the model (openvaf -> build/vamodel/rx_lane.osdi), run the same
                                       bench (sim/rx_lane/tb_va_vs_lane.spice) on the lane and on the model,
                                       hold the model's figures against the lane's within TOL and write
                                       build/vamodel/compare.json; exit 1 when any figure is out of tolerance
    ... compare --plant fz_10=2e9      the same with a model parameter overridden on the .model card (a plant:
                                       the check must fail)

Both runs use one ngspice each at typ (ibris.engine, one model load), in parallel. The lane's measurement is
cached in build/vamodel/ keyed by the expanded deck and the job list, so a planted model reruns only the
model. Forms: short (CI, `IBRIS_FORM` unset) and full (`make vamodel`): the full form adds the boost-high
eye, a second PRBS7 period and the single-bit trim codes.

What is extracted, and from which job (docs/vamodel.md):
  CTLE per boost code   AC from the lane's input pins to ctle_outp/n at CM 0.9 V: DC gain, zero, two poles
                        (least squares on log|H| and phase, 1 MHz .. 3 GHz)
  CM dependence         AC at CM 0.0 .. 1.8 V (code 1): DC-gain ratio, and the zero ratio that gives the
                        measured boost with code 1's poles
  CTLE/latch limits     DC sweep of the input: saturated differential levels; output common modes
  latch gain and pole   AC from ctle_out to lat_out (code 1)
  input capacitance     AC input admittance of the pins
  offset, trim weights  DC sweep per trim code: the input where lat_outp = lat_outn
  output delays/edges   the PRBS7 transient: latch zero crossing to out at VDD/2, rising and falling; out 20-80 %
  supply current        mean over the last PRBS7 period (on); DC with pd high (off)
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from . import engine
from .bench_ctle import F_BOOST, SETTLE, STEP, TAIL, TMAX, TR, UI
from .bench_lane import OS_MID, _code_sources, _measure, code_bits
from .errors import IbrisError
from .eye import PRBS7_PERIOD, prbs7, pwl
from .paths import BUILD, ROOT, SIM, atomic_write

POINT = "tt_1v80_27"
VDD = 1.8
VA = ROOT / "design" / "rx_lane" / "rx_lane.va"
PARAMS_VAMS = ROOT / "design" / "rx_lane" / "rx_lane_params.vams"
DECK = SIM / "rx_lane" / "tb_va_vs_lane.spice"
OUT = BUILD / "vamodel"
OSDI = OUT / "rx_lane.osdi"
MODEL_CARD = "rx_lane_va"

COMBOS = {"00": (0, 0), "10": (1, 0), "11": (1, 1), "01": (0, 1)}   # bst1 bst2 -> pin levels
CODE_COMBO = {0: "00", 1: "10", 2: "11"}                            # the bench's boost codes (bench_ctle.CODES)
CM_NOM = 0.9
CM_KNOTS = [round(0.1 * k, 1) for k in range(19)]                   # the model's CM knots (rx_lane.va)
CM_CHECK = (0.25, 1.55)                                             # between knots, near both ends
TRIM_SINGLE = {"p": [OS_MID + (1 << k) for k in range(4)],          # os4 high, magnitude 1, 2, 4, 8
               "n": [OS_MID - 1 - (1 << k) for k in range(4)]}      # os4 low
TRIM_CHECK = (0, 31)                                                # magnitude 15, both signs: all bits at once
TRIM_SPAN, TRIM_STEP = 0.08, 0.02                                   # DC sweep of the p-leg source (lane: x ~0.49)
LIM_SPAN, LIM_STEP = 1.2, 0.05
AC_CMD = "ac dec 20 4 40e9"                                         # as tb_ac_boost: 400 MHz on the grid
FIT_BAND = (1e6, 3e9)
DCC_RANGE_UI = 0.2          # the corrector's authority: +-10 % duty per 0.6 V of control (docs/hand_analysis.md 8.2)
PERIODS = {"short": 1, "full": 2}

# Tolerances of the model against the lane (abs in the row's unit, or rel as a fraction of the lane's value)
TOL = {
    "dc_gain_db": {"abs": 0.5},
    "boost_db": {"abs": 0.5},
    "cm_dc_gain_db": {"abs": 1.0},
    "cm_boost_db": {"abs": 1.0},
    "delay_ns": {"abs": 0.040},
    "width_out_ui": {"abs": 0.05},
    "eye_lat_mv": {"rel": 0.15},
    "errors": {"abs": 0},
    "offset_mv": {"abs": 0.5},
    "trim_mv": {"abs": 0.3, "rel": 0.15},
    "i_on_ma": {"rel": 0.05},
    "i_pd_ua": {"abs": 1.0, "rel": 0.10},
}


# ------------------------------------------------------------------ pure parts (tests/test_vamodel.py)

def allpass(f, td):
    """First-order Pade delay (1 - s td/2) / (1 + s td/2): flat magnitude, phase -2 atan(w td / 2)."""
    x = 1j * np.pi * np.asarray(f, float) * td
    return (1 - x) / (1 + x)


def ctle_h(f, a, fz, fp1, fp2, td=0.0):
    """The model's CTLE: a (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)) times a Pade delay td, at f (Hz)."""
    s = 1j * np.asarray(f, float)
    return a * (1 + s / fz) / ((1 + s / fp1) * (1 + s / fp2)) * allpass(f, td)


W_SPOT = 10.0      # weight of the DC and 400 MHz points (the boost figure) against each point of the band


def _spot(f, h):
    """Indices of the DC point and the point nearest 400 MHz."""
    return [0, int(np.argmin(np.abs(np.log(f / F_BOOST))))]


def fit_ctle(f, h, band=FIT_BAND) -> dict:
    """DC gain, zero, two poles (Hz) and an excess delay td (s: the higher poles' phase, as a Pade delay) of
    a measured complex response h(f): least squares on ln|H| and the phase over `band` (log-spaced points
    weighted alike), with the DC and 400 MHz magnitudes weighted W_SPOT. Poles returned in rising order."""
    f = np.asarray(f, float)
    h = np.asarray(h, complex)
    m = (f >= band[0]) & (f <= band[1])
    if m.sum() < 8:
        raise IbrisError("CTLE fit: fewer than 8 points in the fit band")
    fm, hm = f[m], h[m]
    ph = np.unwrap(np.angle(hm))
    spot = _spot(f, h)

    def res(x):
        a, fz, fp1, fp2 = 10 ** x[:4]
        td = x[4] * 1e-12
        hh = ctle_h(fm, a, fz, fp1, fp2, td)
        hs = ctle_h(f[spot], a, fz, fp1, fp2, td)
        return np.concatenate([np.log(np.abs(hh)) - np.log(np.abs(hm)), np.unwrap(np.angle(hh)) - ph,
                               W_SPOT * (np.log(np.abs(hs)) - np.log(np.abs(h[spot])))])

    best = None
    for z0 in (7.5, 8.5, 9.5):
        for p0 in (8.0, 9.0):
            x0 = [math.log10(abs(h[0])), z0, p0, p0 + 0.7, 50.0]
            r = least_squares(res, x0, bounds=([-3, 5, 5, 5, 0], [3, 12, 12, 12, 500]))
            if best is None or r.cost < best.cost:
                best = r
    a, fz, fp1, fp2 = 10 ** best.x[:4]
    td = best.x[4] * 1e-12
    fp1, fp2 = sorted((fp1, fp2))
    rms_db = float(np.sqrt(np.mean((20 * np.log10(np.abs(ctle_h(fm, a, fz, fp1, fp2, td) / hm))) ** 2)))
    return {"a": float(a), "fz": float(fz), "fp1": float(fp1), "fp2": float(fp2), "td": float(td),
            "rms_db": rms_db}


def fit_pole(f, h, band=FIT_BAND) -> dict:
    """Gain, one pole (Hz) and a Pade delay td (s) of a measured complex response: least squares on ln|H|
    and phase over `band`, the DC point weighted W_SPOT."""
    f = np.asarray(f, float)
    h = np.asarray(h, complex)
    m = (f >= band[0]) & (f <= band[1])
    fm, hm = f[m], h[m]
    ph = np.unwrap(np.angle(hm))

    def model(ff, x):
        return 10 ** x[0] / (1 + 1j * ff / 10 ** x[1]) * allpass(ff, x[2] * 1e-12)

    def res(x):
        hh = model(fm, x)
        return np.concatenate([np.log(np.abs(hh)) - np.log(np.abs(hm)), np.unwrap(np.angle(hh)) - ph,
                               [W_SPOT * (np.log(np.abs(model(f[:1], x)[0])) - np.log(np.abs(h[0])))]])

    r = least_squares(res, [math.log10(abs(h[0])), 9.0, 10.0], bounds=([-3, 5, 0], [4, 12, 500]))
    return {"g": float(10 ** r.x[0]), "fp": float(10 ** r.x[1]), "td": float(r.x[2] * 1e-12)}


def ac_figures(f, h) -> dict:
    """DC gain (dB, first point) and boost at 400 MHz (dB, log-f interpolation) of a response."""
    f = np.asarray(f, float)
    db = 20 * np.log10(np.abs(np.asarray(h, complex)))
    at = float(np.interp(math.log10(F_BOOST), np.log10(f), db))
    return {"dc_gain_db": float(db[0]), "gain_400m_db": at, "boost_db": at - float(db[0])}


def zero_ratio_for_boost(boost_db: float, fp1: float, fp2: float, f: float = F_BOOST) -> float:
    """The zero section's high-frequency/DC ratio r that gives `boost_db` at f with poles fp1, fp2:
    |r + (1 - r)/(1 + jf/fp1)| / |1 + jf/fp2| = 10^(boost/20). Clipped to [0.01, 100]."""
    p1 = 1 / (1 + 1j * f / fp1)
    target = 10 ** (boost_db / 20) * abs(1 + 1j * f / fp2)

    def g(r):
        return abs(r + (1 - r) * p1) - target

    lo, hi = 0.01, 100.0
    if g(lo) > 0:
        return lo
    if g(hi) < 0:
        return hi
    return float(brentq(g, lo, hi, xtol=1e-6))


def crossing(x, y) -> float:
    """The x where y crosses zero (linear interpolation at the first sign change); nan if none."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    k = np.nonzero(np.diff(np.sign(y)) != 0)[0]
    if len(k) == 0:
        return float("nan")
    i = k[0]
    return float(x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def _crossings(t, v, level):
    """Times and directions (+1 rising, -1 falling) of v through level, linearly interpolated."""
    d = np.asarray(v, float) - level
    up = d >= 0
    k = np.nonzero(up[:-1] != up[1:])[0]
    tc = t[k] - d[k] * (t[k + 1] - t[k]) / (d[k + 1] - d[k])
    return tc, np.sign(d[k + 1] - d[k])


def edges(t, vlat, vout, vdd: float, t0: float) -> dict:
    """Output delays and edges after t0: latch differential zero crossing to out through VDD/2, per direction
    (the latest latch crossing of the same direction before each out crossing, within one UI), and the 20-80 %
    times of out's full-swing edges."""
    t = np.asarray(t, float)
    vout = np.asarray(vout, float)
    tl, dl = _crossings(t, vlat, 0.0)
    to, do = _crossings(t, vout, vdd / 2)
    t20, _ = _crossings(t, vout, 0.2 * vdd)
    t80, _ = _crossings(t, vout, 0.8 * vdd)
    dly = {1: [], -1: []}
    edge = {1: [], -1: []}
    for tc, d in zip(to, do):
        if tc < t0:
            continue
        before = tl[(dl == d) & (tl < tc) & (tl > tc - UI)]
        if len(before):
            dly[int(d)].append(tc - before[-1])
        a = t20[(t20 < tc) & (t20 > tc - UI / 2)] if d > 0 else t80[(t80 < tc) & (t80 > tc - UI / 2)]
        b = t80[(t80 > tc) & (t80 < tc + UI / 2)] if d > 0 else t20[(t20 > tc) & (t20 < tc + UI / 2)]
        if len(a) and len(b):
            edge[int(d)].append(b[0] - a[-1])
    if not all(dly.values()) or not all(edge.values()):
        raise IbrisError("no usable edges at the output (rising and falling)")
    return {"tpd_r": float(np.mean(dly[1])), "tpd_f": float(np.mean(dly[-1])),
            "tr": float(np.mean(edge[1])), "tf": float(np.mean(edge[-1])),
            "n_r": len(dly[1]), "n_f": len(dly[-1])}


def prop_delay(t, vout, bits, vdd: float, guess: float, skip: int = SETTLE) -> dict:
    """Propagation delay (s) from the transmitter to out: for every bit change after `skip`, the out crossing
    of VDD/2 in the same direction nearest to its expected time (the change at k*UI + TR/2, plus `guess`);
    the mean over the changes and their peak-to-peak spread (the data-dependent jitter)."""
    t = np.asarray(t, float)
    to, do = _crossings(t, vout, vdd / 2)
    # the guess only picks the whole number of UI: the fraction is the circular mean of the crossings' phase
    keep = to > skip * UI
    if not keep.any():
        raise IbrisError("no output edges after the settling bits")
    phase = UI / (2 * np.pi) * np.angle(np.mean(np.exp(2j * np.pi * (to[keep] - TR / 2) / UI)))
    guess = phase + round((guess - phase) / UI) * UI
    d = []
    for k in range(max(skip, 1), len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        t_tx = k * UI + TR / 2
        if t_tx + guess + UI / 2 > t[-1]:
            break
        want = 1 if bits[k] else -1
        cand = to[(do == want) & (np.abs(to - t_tx - guess) < UI / 2)]
        if len(cand) != 1:
            raise IbrisError(f"bit {k}: {len(cand)} out crossings near the expected edge (a missed or extra edge)")
        d.append(cand[0] - t_tx)
    if not d:
        raise IbrisError("no bit changes after the settling bits")
    return {"delay": float(np.mean(d)), "jitter_pp": float(np.ptp(d)), "n": len(d)}


def judge(name: str, lane: float, model: float, tol: dict) -> dict:
    """One compared figure: within tolerance if |model - lane| <= the larger of abs and rel * |lane|."""
    lim = max(tol.get("abs", 0.0), tol.get("rel", 0.0) * abs(lane))
    diff = model - lane
    ok = bool(np.isfinite(model) and np.isfinite(lane) and abs(diff) <= lim + 1e-12)
    return {"figure": name, "lane": lane, "model": model, "diff": diff, "tol": lim, "pass": ok}


def compare(lane: dict, model: dict, tol: dict = TOL) -> dict:
    """Every figure both measurements hold, judged per kind (TOL). Returns {"rows": [...], "pass": bool}."""
    rows = []
    for c in sorted(lane["ac"]):
        for k in ("dc_gain_db", "boost_db"):
            rows.append(judge(f"code{c} {k}", lane["ac"][c][k], model["ac"][c][k], tol[k]))
    for cm in sorted(lane.get("cm", {})):
        for k in ("dc_gain_db", "boost_db"):
            rows.append(judge(f"cm{cm} {k}", lane["cm"][cm][k], model["cm"][cm][k], tol["cm_" + k]))
    if "offset_mv" in lane:
        rows.append(judge("offset_mv (code 16)", lane["offset_mv"], model["offset_mv"], tol["offset_mv"]))
    for code in sorted(lane.get("trim", {}), key=int):
        if int(code) == OS_MID:
            continue
        rows.append(judge(f"trim code{code} shift_mv", lane["trim"][code], model["trim"][code], tol["trim_mv"]))
    for name in sorted(lane["prbs"]):
        for k in ("delay_ns", "width_out_ui", "eye_lat_mv", "errors"):
            rows.append(judge(f"{name} {k}", float(lane["prbs"][name][k]), float(model["prbs"][name][k]), tol[k]))
    rows.append(judge("i_on_ma", lane["i_on_ma"], model["i_on_ma"], tol["i_on_ma"]))
    rows.append(judge("i_pd_ua", lane["pd"]["i_pd_ua"], model["pd"]["i_pd_ua"], tol["i_pd_ua"]))
    return {"rows": rows, "pass": all(r["pass"] for r in rows)}


def format_table(result: dict) -> str:
    lines = [f"{'figure':34s} {'lane':>11s} {'model':>11s} {'diff':>10s} {'tol':>9s}  verdict"]
    for r in result["rows"]:
        lines.append(f"{r['figure']:34s} {r['lane']:11.4g} {r['model']:11.4g} {r['diff']:10.3g} {r['tol']:9.3g}  "
                     f"{'ok' if r['pass'] else 'FAIL'}")
    lines.append("model vs lane: " + ("PASS" if result["pass"] else "FAIL"))
    return "\n".join(lines)


# ------------------------------------------------------------------ the generated parameter file

def params_text(p: dict, note: dict) -> str:
    """design/rx_lane/rx_lane_params.vams: one `define VA_<NAME> per model parameter."""
    head = ["// GENERATED by `python -m ibris.vamodel extract` (ibris/vamodel.py) -- DO NOT EDIT.",
            "// The default of every parameter of design/rx_lane/rx_lane.va, extracted from simulations of the",
            f"// transistor lane at {POINT} (sim/rx_lane/tb_va_vs_lane.spice; what each comes from: docs/vamodel.md).",
            f"// Lane netlist+sizes hash {note.get('lane_key', '?')[:16]}; CTLE fit rms per code (dB): "
            + ", ".join(f"{k} {v:.2f}" for k, v in note.get("fit_rms_db", {}).items()),
            f"// dcc_range is not extracted: {DCC_RANGE_UI:g} UI, the corrector's design authority "
            "(docs/hand_analysis.md, section 8.2)."]
    body = [f"`define VA_{k.upper():12s} {v:.6e}" for k, v in p.items()]
    return "\n".join(head + body) + "\n"


def read_params(path: Path = PARAMS_VAMS) -> dict:
    out = {}
    for line in path.read_text().splitlines():
        if line.startswith("`define VA_"):
            _, name, val = line.split()
            out[name[3:].lower()] = float(val)
    return out


# ------------------------------------------------------------------ model build

def build_model(osdi: Path = OSDI) -> Path:
    """openvaf the .va (with its generated parameter file) into build/; rebuilt when either is newer."""
    if not PARAMS_VAMS.exists():
        raise IbrisError(f"{PARAMS_VAMS.relative_to(ROOT)} missing: run `python -m ibris.vamodel extract`")
    srcs = [VA, PARAMS_VAMS]
    if osdi.exists() and all(osdi.stat().st_mtime >= s.stat().st_mtime for s in srcs):
        return osdi
    osdi.parent.mkdir(parents=True, exist_ok=True)
    tmp = osdi.with_name(f".{osdi.name}.{os.getpid()}.tmp")
    r = subprocess.run(["openvaf", str(VA), "-o", str(tmp)], capture_output=True, text=True)
    if r.returncode != 0 or not tmp.exists():
        raise IbrisError(f"openvaf failed on {VA.relative_to(ROOT)}:\n{(r.stdout + r.stderr)[-2000:]}")
    os.replace(tmp, osdi)
    return osdi


# ------------------------------------------------------------------ decks and jobs

LANE_DUT = """.include {PARAMS}
.include {NETLIST}/rx_lane.spice
XL   vdd 0 lp ln bst1 bst2 os0 os1 os2 os3 os4 pd dcc_en out outb ctle_outp ctle_outn lat_outp lat_outn vdcc rx_lane"""

MODEL_DUT = """.control
pre_osdi {osdi}
.endc
.model {card} rx_lane {overrides}
NVA  vdd 0 lp ln bst1 bst2 os0 os1 os2 os3 os4 pd dcc_en out outb ctle_outp ctle_outn lat_outp lat_outn vdcc {card}"""


def _nbits(form: str) -> int:
    return SETTLE + PERIODS[form] * PRBS7_PERIOD


def deck(variant: str, form: str, overrides: dict | None = None, osdi: Path = OSDI) -> str:
    if variant == "lane":
        dut = LANE_DUT
    elif variant == "model":
        ov = " ".join(f"{k}={v:.9g}" for k, v in (overrides or {}).items())
        dut = MODEL_DUT.format(osdi=osdi, card=MODEL_CARD, overrides=ov)
    else:
        raise IbrisError(f"unknown variant '{variant}'")
    nb = _nbits(form)
    text = DECK.read_text()
    for k, v in (("{DUT}", dut), ("{PRBS7_PWL}", pwl(prbs7(nb + TAIL), UI, TR, 2.0))):
        if k not in text:
            raise IbrisError(f"{DECK.name}: no {k} placeholder")
        text = text.replace(k, v)
    return text


def _base(combo: str = "10", **kw) -> dict:
    b1, b2 = COMBOS[combo]
    p = {"vcm": CM_NOM, "amp": 0.0, "b1": b1, "b2": b2, "pdv": 0, "env": 0}
    p.update(kw)
    return p


def _code(code: int) -> list[str]:
    return [f"let osc = {code}", *_code_sources("osc", VDD)]


def jobs(kind: str, form: str) -> list[engine.Job]:
    """kind: "extract" (everything the fit needs) or "check" (the compared figures)."""
    js = []
    combos = list(COMBOS) if kind == "extract" else list(CODE_COMBO.values())
    for c in combos:
        js.append(engine.Job(f"ac_{c}", _code(OS_MID) + [
            AC_CMD, "let vi = v(lp) - v(ln)", "let hc = (v(ctle_outp) - v(ctle_outn)) / vi",
            "let hl = (v(lat_outp) - v(lat_outn)) / (v(ctle_outp) - v(ctle_outn))", "let yi = i(vmp) / vi",
            "let hr = real(hc)", "let hi = imag(hc)", "let lr = real(hl)", "let li = imag(hl)",
            "let yim = imag(yi)", "wrdata {out} hr hi lr li yim"], _base(c)))
    cms = CM_KNOTS if kind == "extract" else list(CM_CHECK)
    for cm in cms:
        js.append(engine.Job(f"cm_{cm:.2f}", _code(OS_MID) + [
            AC_CMD, "let hc = (v(ctle_outp) - v(ctle_outn)) / (v(lp) - v(ln))", "let hr = real(hc)",
            "let hi = imag(hc)", "wrdata {out} hr hi"], _base(vcm=cm)))
    if kind == "extract":
        js.append(engine.Job("lim", _code(OS_MID) + [
            f"dc vap {-LIM_SPAN:g} {LIM_SPAN:g} {LIM_STEP:g}", "let vi = v(lp) - v(ln)",
            "let vc = v(ctle_outp) - v(ctle_outn)", "let vl = v(lat_outp) - v(lat_outn)",
            "let cc = (v(ctle_outp) + v(ctle_outn)) / 2", "let cl = (v(lat_outp) + v(lat_outn)) / 2",
            "wrdata {out} vi vc vl cc cl"], _base()))
    codes = [OS_MID] + (TRIM_SINGLE["p"] + TRIM_SINGLE["n"] if kind == "extract" or form == "full" else [])
    codes += list(TRIM_CHECK) if kind == "check" else []
    for code in codes:
        js.append(engine.Job(f"trim_{code}", _code(code) + [
            f"dc vap {-TRIM_SPAN:g} {TRIM_SPAN:g} {TRIM_STEP:g}", "let vi = v(lp) - v(ln)",
            "let vl = v(lat_outp) - v(lat_outn)", "wrdata {out} vi vl"], _base()))
    js.append(engine.Job("pd", _code(OS_MID) + [
        "dc vap 0 0.001 0.001", "let ivdd = -i(vdd)", "let vo = v(out)", "let vob = v(outb)",
        "let vc = v(ctle_outp)", "let vl = v(lat_outp)", "wrdata {out} ivdd vo vob vc vl"],
        _base(pdv=1)))
    nb = _nbits(form)
    prbs_codes = ["10"] + (["11"] if form == "full" else [])
    for c in prbs_codes:
        js.append(engine.Job(f"prbs_{c}", _code(OS_MID) + [
            f"tran {STEP:g} {(nb + TAIL) * UI:g} 0 {TMAX:g}", "let vlat = v(lat_outp) - v(lat_outn)",
            "let vout = v(out)", "let pw = -v(vdd) * i(vdd)", "wrdata {out} vlat vout pw"],
            _base(c, amp=0.1)))
    return js


def _complex(d: np.ndarray, col: int) -> np.ndarray:
    """wrdata writes each real vector as (scale, value): vector k is in column 2k+1."""
    return d[:, 2 * col + 1] + 1j * d[:, 2 * col + 3]


def process(res: dict, form: str) -> dict:
    """Raw job results -> the measurement (JSON-able): AC responses and figures, CM, limits, trim, pd, PRBS."""
    m: dict = {"ac": {}, "ac_raw": {}, "cm": {}, "trim": {}, "prbs": {}}
    code_of = {v: k for k, v in CODE_COMBO.items()}
    for c in COMBOS:
        if f"ac_{c}" not in res:
            continue
        d = res[f"ac_{c}"].data
        f = d[:, 0]
        hc, hl = _complex(d, 0), _complex(d, 2)
        m["ac_raw"][c] = {"f": f.tolist(), "hc_re": hc.real.tolist(), "hc_im": hc.imag.tolist(),
                          "hl_re": hl.real.tolist(), "hl_im": hl.imag.tolist(), "yim": d[:, 9].tolist()}
        if c in code_of:
            m["ac"][str(code_of[c])] = ac_figures(f, hc)
    for name, r in res.items():
        if name.startswith("cm_"):
            d = r.data
            m["cm"][name[3:]] = {**ac_figures(d[:, 0], _complex(d, 0)),
                                 "f": d[:, 0].tolist(), "re": d[:, 1].tolist(), "im": d[:, 3].tolist()}
    if "lim" in res:
        d = res["lim"].data
        m["lim"] = {k: d[:, 2 * i + 1].tolist() for i, k in enumerate(("vi", "vc", "vl", "cc", "cl"))}
    off = {}
    for name, r in res.items():
        if name.startswith("trim_"):
            d = r.data
            off[int(name[5:])] = crossing(d[:, 1], d[:, 3])
    if OS_MID in off:
        m["offset_mv"] = 1e3 * off[OS_MID]
        m["trim"] = {str(c): 1e3 * (v - off[OS_MID]) for c, v in off.items()}
    d = res["pd"].data if "pd" in res else None
    m["pd"] = None if d is None else {"i_pd_ua": 1e6 * float(d[0, 1]), "out": float(d[0, 3]), "outb": float(d[0, 5]),
               "ctle": float(d[0, 7]), "lat": float(d[0, 9])}
    nb = _nbits(form)
    bits = prbs7(nb)
    for name, r in res.items():
        if name.startswith("prbs_"):
            d = r.data
            meas = _measure(d, bits, VDD, nb)
            meas.update(edges(d[:, 0], d[:, 1], d[:, 3], VDD, SETTLE * UI))
            # the eye's latency is its best sampling phase, which on a full-swing CMOS output is any phase of
            # the flat top: the delay of the edges is the robust figure (the eye centre is about UI/2 later)
            pd_ = prop_delay(d[:, 0], d[:, 3], bits, VDD, meas["latency_ns"] * 1e-9 - UI / 2)
            meas.update(delay_ns=1e9 * pd_["delay"], jitter_pp_ps=1e12 * pd_["jitter_pp"])
            m["prbs"][name] = meas
    if "prbs_10" in m["prbs"]:
        m["i_on_ma"] = m["prbs"]["prbs_10"]["power_mw"] / VDD
    return m


# ------------------------------------------------------------------ running

def _key(text: str, js: list[engine.Job]) -> str:
    """The expanded deck, the content of every file it includes (netlists, sizes, channel, trim code) and the
    jobs: a changed cell or size is a new key."""
    full = engine.expand(text)
    h = hashlib.sha256(full.encode())
    for line in full.splitlines():
        parts = line.split()
        if len(parts) >= 2 and parts[0].lower() == ".include":
            h.update(Path(parts[1]).read_bytes())
    h.update(json.dumps([(j.name, j.commands, j.params) for j in js], sort_keys=True).encode())
    return h.hexdigest()


def measure(variant: str, kind: str, form: str, overrides: dict | None = None, tag: str = "") -> dict:
    """Run the bench on the lane or the model (typ, one ngspice) and process it. The lane's raw job data are
    cached (build/vamodel/lane_<kind>_<form>.npz, keyed by the expanded deck and the jobs)."""
    if variant == "model":
        build_model()
    text = deck(variant, form, overrides)
    js = jobs(kind, form)
    key = _key(text, js)
    cache = OUT / f"lane_{kind}_{form}.npz"
    res = None
    if variant == "lane" and cache.exists():
        with np.load(cache) as z:
            if str(z["__key__"]) == key:
                res = {j.name: engine.JobResult(j.name, z[j.name], "") for j in js}
    if res is None:
        res = engine.run_corner(f"tb_va_vs_lane_{variant}{tag}", POINT, text, js, preamble=["set num_threads=1"])
        if variant == "lane":
            OUT.mkdir(parents=True, exist_ok=True)
            tmp = cache.with_name(f".{cache.stem}.{os.getpid()}.tmp.npz")
            np.savez_compressed(tmp, __key__=np.array(key), **{n: r.data for n, r in res.items()})
            os.replace(tmp, cache)
    m = process(res, form)
    m["key"] = key
    return m


def model_edges(cases: list[tuple[dict, bool]], tag: str = "_edges") -> list[dict]:
    """The model alone on the PRBS7 bench (short form), one ngspice for all cases: per (overrides, dcc_en) its
    output delays and edges. Each case sets every overridden parameter (`altermod`), the others at default."""
    build_model()
    base = next(j for j in jobs("check", "short") if j.name == "prbs_10")
    defaults = read_params()
    keys = sorted({k for ov, _ in cases for k in ov})
    js = []
    for i, (ov, en) in enumerate(cases):
        # one parameter per altermod (ngspice applies only one of several); after the job's reset
        alter = [f"altermod {MODEL_CARD} {k}={ov.get(k, defaults[k]):.9g}" for k in keys]
        js.append(engine.Job(f"prbs_10_case{i}", alter + base.commands, {**base.params, "env": int(en)}))
    res = engine.run_corner(f"tb_va_vs_lane_model{tag}", POINT, deck("model", "short"), js,
                            preamble=["set num_threads=1"])
    nb = _nbits("short")
    bits = prbs7(nb)
    out = []
    for j in js:
        d = res[j.name].data
        out.append(edges(d[:, 0], d[:, 1], d[:, 3], VDD, SETTLE * UI))
    return out


def extract(form: str = "short") -> dict:
    """Simulate the lane for extraction and return the model parameters (and notes)."""
    m = measure("lane", "extract", form)
    p: dict = {}
    rms = {}
    for c in COMBOS:
        raw = m["ac_raw"][c]
        h = np.array(raw["hc_re"]) + 1j * np.array(raw["hc_im"])
        fit = fit_ctle(raw["f"], h)
        p.update({f"a_{c}": fit["a"], f"fz_{c}": fit["fz"], f"fp1_{c}": fit["fp1"], f"fp2_{c}": fit["fp2"],
                  f"td_{c}": fit["td"]})
        rms[c] = fit["rms_db"]
    # CM dependence (code 1): DC-gain ratio and the zero ratio giving the measured boost with code 1's poles
    ref = m["cm"][f"{CM_NOM:.2f}"]
    r_ref = zero_ratio_for_boost(ref["boost_db"], p["fp1_10"], p["fp2_10"])
    for k, cm in enumerate(CM_KNOTS):
        got = m["cm"][f"{cm:.2f}"]
        p[f"g{k:02d}"] = 10 ** ((got["dc_gain_db"] - ref["dc_gain_db"]) / 20)
        p[f"r{k:02d}"] = zero_ratio_for_boost(got["boost_db"], p["fp1_10"], p["fp2_10"]) / r_ref
    lim = {k: np.array(v) for k, v in m["lim"].items()}
    i0 = int(np.argmin(np.abs(lim["vi"])))
    p["vlim_ctle"] = float(np.max(np.abs(lim["vc"])))
    p["kcm_ctle"] = float(lim["cc"][i0]) / VDD
    raw = m["ac_raw"]["10"]
    f = np.array(raw["f"])
    hl = np.array(raw["hl_re"]) + 1j * np.array(raw["hl_im"])
    lat = fit_pole(f, hl)
    # the static limit: the saturated latch output over the sweep
    p["cin"] = float(np.median(2 * np.array(raw["yim"])[(f > 5e7) & (f < 5e8)] / (2 * np.pi * f[(f > 5e7) & (f < 5e8)])))
    p["vos"] = m["offset_mv"] * 1e-3
    a_dc = p["a_10"]
    for k in range(4):
        p[f"tp{k}"] = m["trim"][str(TRIM_SINGLE["p"][k])] * 1e-3 * a_dc
    for k in range(4):
        p[f"tn{k}"] = -m["trim"][str(TRIM_SINGLE["n"][k])] * 1e-3 * a_dc
    p["g_lat"] = lat["g"]
    p["fp_lat"] = lat["fp"]
    p["td_lat"] = lat["td"]
    p["vlim_lat"] = float(np.max(np.abs(lim["vl"])))
    p["kcm_lat"] = float(lim["cl"][i0]) / VDD
    e = m["prbs"]["prbs_10"]
    p.update({"tpd_r": e["tpd_r"], "tpd_f": e["tpd_f"], "tr_out": e["tr"], "tf_out": e["tf"]})
    p["dcc_range"] = DCC_RANGE_UI * UI
    p["i_on"] = m["i_on_ma"] * 1e-3
    p["i_pd"] = m["pd"]["i_pd_ua"] * 1e-6
    p["kout_pd"] = round(m["pd"]["out"] / VDD)
    p["kctle_pd"] = m["pd"]["ctle"] / VDD
    p["klat_pd"] = m["pd"]["lat"] / VDD
    return {"params": p, "note": {"lane_key": m["key"], "fit_rms_db": rms, "latch_fit": lat}}


def run_compare(form: str = "short", overrides: dict | None = None, json_path: Path | None = None,
                tag: str = "") -> dict:
    """Lane and model in parallel (two ngspice, one core each); the judged comparison, written as JSON."""
    start = time.monotonic()
    build_model()
    with ThreadPoolExecutor(max_workers=2) as ex:
        fl = ex.submit(measure, "lane", "check", form)
        fm = ex.submit(measure, "model", "check", form, overrides, tag)
        lane, model = fl.result(), fm.result()
    result = compare(lane, model)
    result.update({"point": POINT, "form": form, "overrides": overrides or {},
                   "seconds": round(time.monotonic() - start, 1),
                   "params_file": str(PARAMS_VAMS.relative_to(ROOT)),
                   "lane_edges": {k: {e: v[e] for e in ("tpd_r", "tpd_f", "tr", "tf")} for k, v in lane["prbs"].items()},
                   "model_edges": {k: {e: v[e] for e in ("tpd_r", "tpd_f", "tr", "tf")} for k, v in model["prbs"].items()}})
    if json_path:
        atomic_write(json_path, json.dumps(result, indent=1, default=float) + "\n")
    return result


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ibris.vamodel", description=__doc__.splitlines()[0])
    ap.add_argument("cmd", choices=["extract", "compare", "build"])
    ap.add_argument("--form", default=os.environ.get("IBRIS_FORM", "short"), choices=list(PERIODS))
    ap.add_argument("--plant", action="append", default=[], metavar="NAME=VALUE",
                    help="override a model parameter on the .model card (compare only)")
    ap.add_argument("--json", default=None, help="compare: result file (default build/vamodel/compare.json)")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "build":
            print(f"built {build_model()}")
            return 0
        if a.cmd == "extract":
            got = extract(a.form)
            atomic_write(PARAMS_VAMS, params_text(got["params"], got["note"]))
            print(f"wrote {PARAMS_VAMS.relative_to(ROOT)} ({len(got['params'])} parameters); "
                  f"CTLE fit rms (dB) {got['note']['fit_rms_db']}")
            return 0
        ov = {}
        for s in a.plant:
            k, _, v = s.partition("=")
            ov[k.strip()] = float(v)
        path = Path(a.json) if a.json else OUT / "compare.json"
        r = run_compare(a.form, ov, path, tag="_plant" if ov else "")
        print(format_table(r))
        print(f"({a.form} form at {POINT}: {r['seconds']:.1f} s; wrote {path})")
        return 0 if r["pass"] else 1
    except IbrisError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
