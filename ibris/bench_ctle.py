"""CTLE benches (issue 3): boost per trim code, ICMR sweep (boost + PRBS7 eye per CM step).

Decks: sim/ctle_r2r/tb_ac_boost.spice, tb_icmr_sweep.spice. Each function runs one
ngspice per corner (ibris.engine.run_corners: one model load), every code / CM step as a Job in it,
writes build/results/<bench>/<corner>.json with the spec rows it measures (ibris.benches.write_result),
saves the full per-corner detail next to the engine's run folder (build/run/<bench>/<corner>/measured.json)
and returns {corner: detail}.

Forms: "short" (CI) and "full" (sign-off). Only the ICMR sweep and the transient lengths differ.
"""
from __future__ import annotations

import math
import time

import numpy as np

from . import corners as cornerlib
from .corners import form_from_env
from .corners import check_form as _form
from . import engine
from .benches import write_detail, write_result
from .errors import IbrisError
from .eye import PRBS7_PERIOD, eye, prbs7, pwl
from .paths import SIM

UI = 1.25e-9                   # 800 Mb/s
TR = 40e-12                    # transmitter edges
STEP = 5e-12                   # tran print step = eye phase resolution
TMAX = 25e-12                  # tran max internal step: 50 per UI; the truncation-error control still refines
                               # every edge, and 10 ps moved the eye by less than STEP's resolution at twice the time
SETTLE = 20                    # bits discarded before the eye
AMP = 0.1                      # differential amplitude launched at the channel input (+-50 mV)
CM_NOM = 0.9
F_BOOST = 400e6
CODES = {0: (0, 0), 1: (1, 0), 2: (1, 1)}      # code -> (bst1, bst2)
ROW_OF_CODE = {0: "trim_low", 1: "boost", 2: "trim_high"}
PERIODS = {"short": 1, "full": 2}             # PRBS7 periods after the settle bits
TAIL = 2                       # extra bits simulated so the last measured bit's sample falls in the record
AC_CMD = "ac dec 20 4 40e9"            # 4 Hz * 10^(160/20) = 400 MHz falls on the grid; 4 Hz is "DC"
PLACEHOLDER = "{PRBS7_PWL}"
DECKS = SIM / "ctle_r2r"


def cm_steps(form: str) -> list[float]:
    """The row's input-CM grid, 0.2..1.6 V in 50 mV steps (29), in both forms: the AC boost is cheap."""
    _form(form)
    return [round(0.2 + 0.05 * k, 3) for k in range(29)]


def eye_steps(form: str) -> list[float]:
    """Where the sweep also runs a PRBS7 eye: full, every step; short (CI), both ends and the nominal CM."""
    if _form(form) == "full":
        return cm_steps(form)
    return [0.2, CM_NOM, 1.6]


def _points(row_id: str, points: list[str] | None, form: str) -> list[str]:
    if points:
        return list(points)
    from . import spec as speclib
    return cornerlib.row_points(speclib.load().row(row_id).corners, form)


def _nbits(form: str) -> int:
    """Bits measured (settle + PRBS7 periods); the deck simulates TAIL more."""
    return SETTLE + PERIODS[_form(form)] * PRBS7_PERIOD


def _threads_preamble(n_points: int, workers: int | None) -> list[str]:
    """ngspice evaluates devices with OpenMP and defaults to 2 threads whatever OMP_NUM_THREADS says: one
    thread per run, always. Measured on tb_icmr_sweep (184 ns tran, tt): 1 thread 5.1 s / 8.8 CPU-s, 2
    threads 4.2-6.8 s / 11.7-18 CPU-s, so a second thread buys little; and a result must not depend on the
    machine's cores: the thread count changes the order of the sums, so the last digits of a figure (and
    the unmet list, which holds figures to their measured values) would move with it. Corners run in
    parallel processes instead."""
    return ["set num_threads=1"]


def _deck(name: str, nbits: int | None = None) -> str:
    text = (DECKS / f"{name}.spice").read_text()
    if nbits is not None:
        if PLACEHOLDER not in text:
            raise IbrisError(f"{name}.spice: no {PLACEHOLDER} placeholder for the PRBS7 source")
        text = text.replace(PLACEHOLDER, pwl(prbs7(nbits + TAIL), UI, TR, 2.0))
    return text


def _bias(points: list[str]) -> dict[str, float]:
    """The bias cell's output current per corner (ibris.bench_lane.bias_currents)."""
    from .bench_lane import bias_currents
    return bias_currents(points)


def _ac_job(name: str, inp: str, inn: str, params: dict) -> engine.Job:
    return engine.Job(name, [AC_CMD,
                             f"let h = (v(outp) - v(outn)) / (v({inp}) - v({inn}))",
                             "let hm = mag(h)",
                             "wrdata {out} hm"], params)


def _tran_job(name: str, nbits: int, params: dict, what: str = "eye") -> engine.Job:
    vec = "vd" if what == "eye" else "vv ii"
    return engine.Job(name, [f"tran {STEP:g} {(nbits + TAIL) * UI:g} 0 {TMAX:g}",
                             "let vd = v(outp) - v(outn)",
                             "let vv = v(vdd)",
                             "let ii = -i(vdd)",
                             f"wrdata {{out}} {vec}"], params)


def ac_metrics(data: np.ndarray) -> dict[str, float]:
    """From wrdata columns (f, |H|): DC gain, gain at 400 MHz, boost, peak frequency and gain (dB)."""
    f, m = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(m)) and np.all(m > 0)):
        raise IbrisError("AC response has zero or non-finite points")
    db = 20 * np.log10(m)
    dc = db[0]
    at = float(np.interp(math.log10(F_BOOST), np.log10(f), db))
    k = int(np.argmax(db))
    lf, pk = math.log10(f[k]), float(db[k])
    if 0 < k < len(db) - 1:          # parabola through the three points around the maximum, in log f
        y0, y1, y2 = db[k - 1], db[k], db[k + 1]
        den = y0 - 2 * y1 + y2
        if den < 0:
            d = 0.5 * (y0 - y2) / den
            h = math.log10(f[k + 1]) - lf
            lf, pk = lf + d * h, float(y1 - 0.25 * (y0 - y2) * d)
    return {"dc_gain_db": float(dc), "gain_400m_db": at, "boost_db": at - float(dc),
            "peak_hz": float(10 ** lf), "peak_db": pk}


# ------------------------------------------------------------------ boost per code

def ac_boost(points: list[str] | None = None, form: str = "short",
             workers: int | None = None) -> dict[str, dict]:
    """Boost at 400 MHz vs DC for codes 0, 1, 2 at input CM 0.9 V. Rows boost, trim_low, trim_high.

    Returns {corner: {"codes": {code: ac_metrics}, "monotonic": bool, "values": row values}}.
    Both forms are the same (three AC jobs per corner).
    """
    _form(form)
    bench = "tb_ac_boost"
    pts = _points("boost", points, form)

    ib = _bias(pts)

    def jobs(p):
        return [_ac_job(f"code{c}", "inp", "inn", {"vcm": CM_NOM, "b1": b1, "b2": b2, "ibias": ib[p]})
                for c, (b1, b2) in CODES.items()]

    res = engine.run_corners(bench, pts, _deck(bench), jobs, workers=workers,
                             preamble=_threads_preamble(len(pts), workers))
    out = {}
    for p in pts:
        codes = {c: ac_metrics(res[p][f"code{c}"].data) for c in CODES}
        b = [codes[c]["boost_db"] for c in CODES]
        values = {ROW_OF_CODE[c]: codes[c]["boost_db"] for c in CODES}
        # every code a boost, and the codes in order: the brief's "three trim codes spanning 2 to 6 dB"
        values["trim_floor"] = min(b)
        values["trim_order"] = min(b[1] - b[0], b[2] - b[1])
        detail = {"codes": codes, "monotonic": bool(b[0] < b[1] < b[2]), "values": values, "cm": CM_NOM}
        write_result(bench, p, values)
        write_detail(bench, p, detail)
        out[p] = detail
    return out


# ------------------------------------------------------------------ ICMR

def icmr_sweep(points: list[str] | None = None, form: str = "short",
               workers: int | None = None) -> dict[str, dict]:
    """Per input-CM step: AC boost at code 1; at the eye steps also a PRBS7 eye (100 mV differential
    through the channel).

    Row icmr = the lowest boost over the sweep. Returns {corner: {"table": [...], "values": {...},
    "worst_cm": v, "form": form}}; each table row: cm, boost_db, dc_gain_db, peak_hz and, at an eye
    step, eye_mv, width_ui, errors, latency_ns (None elsewhere).
    """
    form = _form(form)
    bench = "tb_icmr_sweep"
    pts = _points("icmr", points, form)
    nbits = _nbits(form)
    steps, eyes = cm_steps(form), eye_steps(form)
    b1, b2 = CODES[1]

    ib = _bias(pts)

    def jobs(p):
        js = []
        for cm in steps:
            js.append(_ac_job(f"ac_{cm:.3f}", "rxp", "rxn",
                              {"vcm": cm, "amp": 0.0, "b1": b1, "b2": b2, "ibias": ib[p]}))
            if cm in eyes:
                js.append(_tran_job(f"tran_{cm:.3f}", nbits,
                                    {"vcm": cm, "amp": AMP, "b1": b1, "b2": b2, "ibias": ib[p]}))
        return js

    res = engine.run_corners(bench, pts, _deck(bench, nbits), jobs, workers=workers,
                             preamble=_threads_preamble(len(pts), workers))
    bits = prbs7(nbits)
    out = {}
    for p in pts:
        table = []
        for cm in steps:
            ac = ac_metrics(res[p][f"ac_{cm:.3f}"].data)
            row = {"cm": cm, "boost_db": ac["boost_db"], "dc_gain_db": ac["dc_gain_db"],
                   "peak_hz": ac["peak_hz"], "eye_mv": None, "width_ui": None, "errors": None,
                   "nbits": None, "latency_ns": None}
            if cm in eyes:
                d = res[p][f"tran_{cm:.3f}"].data
                e = eye(d[:, 0], d[:, 1], bits, UI, SETTLE, step=STEP)
                row.update(eye_mv=1e3 * e.height, width_ui=e.width, errors=e.errors, nbits=e.nbits,
                           latency_ns=1e9 * e.latency)
            table.append(row)
        worst = min(table, key=lambda r: r["boost_db"])
        values = {"icmr": worst["boost_db"]}
        detail = {"form": form, "table": table, "values": values, "worst_cm": worst["cm"],
                  "amp_v": AMP, "nbits": nbits, "eye_steps": eyes}
        write_result(bench, p, values)
        write_detail(bench, p, detail)
        out[p] = detail
    return out


# ------------------------------------------------------------------ registry helpers (ibris.benches)

def run_bench(name: str, workers: int | None = None):
    """Generator of report lines for ibris.benches; form from IBRIS_FORM (default short)."""
    form = form_from_env()
    start = time.monotonic()
    if name == "tb_ac_boost":
        r = ac_boost(form=form, workers=workers)
        for p, d in r.items():
            c = d["codes"]
            yield (f"tb_ac_boost {p}: boost code0/1/2 = " +
                   "/".join(f"{c[k]['boost_db']:.2f}" for k in CODES) +
                   f" dB, DC {c[1]['dc_gain_db']:.2f} dB, peak {c[1]['peak_hz'] / 1e6:.0f} MHz" +
                   ("" if d["monotonic"] else "  NOT MONOTONIC"))
    elif name == "tb_icmr_sweep":
        r = icmr_sweep(form=form, workers=workers)
        for p, d in r.items():
            eyes = [row for row in d["table"] if row["eye_mv"] is not None]
            bad = [row["cm"] for row in eyes if row["errors"] or row["eye_mv"] <= 0]
            low = min(row["eye_mv"] for row in eyes)
            yield (f"tb_icmr_sweep {p} ({form}, {len(d['table'])} steps, eyes at {len(eyes)}): min boost "
                   f"{d['values']['icmr']:.2f} dB at {d['worst_cm']:g} V, min eye {low:.1f} mV" +
                   (f", errors/closed at CM {bad}" if bad else ", no errors"))
    else:
        raise IbrisError(f"unknown CTLE bench '{name}'")
    yield f"  ({name}, {form} form: {time.monotonic() - start:.1f} s)"
