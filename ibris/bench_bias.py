"""Benches of the constant-gm bias reference bias_cgm (issue 4, bias part).

Decks: sim/bias_cgm/tb_bias_dc.spice (currents, supply current, power-down, gm*R figure of merit),
tb_bias_startup.spice (supply ramps, pd release), tb_bias_psrr.spice (AC ripple on vdd). Each function
runs one ngspice per corner (ibris.engine.run_corners: one model load), its cases as Jobs in it, and
returns {corner: detail}; `run()` runs all three and writes the spec row `bias_drift` (bench
tb_bias_cgm) with ibris.benches.write_result, and the detail to build/run/tb_bias_cgm/<corner>/measured.json.

Figure of merit (docs/bias_cgm.md): gm of a replica of the CTLE's n input device (nfet W=40 L=0.5, its
tail mirrored 7.67:1 from the CTLE-like ibias diode that ib0 feeds, Vds 0.6 V) times the resistance of
a res_high_po_0p69 L=3 resistor, at each corner; bias_drift = |gmR / gmR(tt_1v80_27) - 1| in %.

Forms: "short" (CI): DC and start-up (ramps 10 ns and 100 us, pd release) at the row's corners (typ +
extreme_bias), PSRR at typ only. "full": all 45 PVT points, ramps 10 ns, 1 us, 100 us, 1 ms, pd release,
PSRR at 1 MHz and 400 MHz at every point. (Each corner process costs one model load, ~3-10 s: the short
form keeps their number down.)
`cell=` runs a bench on another copy of the subcircuit (planted faults); `params=` on other sizes.
"""
from __future__ import annotations

import json
import math
import time
from pathlib import Path

import numpy as np

from . import corners as cornerlib
from .corners import form_from_env
from .corners import check_form as _form
from . import engine, sizes_bias
from .benches import write_detail, write_result
from .errors import IbrisError
from .paths import BUILD, ROOT, SIM, atomic_write

BENCH = "tb_bias_cgm"
ROW = "bias_drift"
TYP = "tt_1v80_27"
DECKS = SIM / "bias_cgm"
CELL_INCLUDE = "{NETLIST}/bias_cgm.spice"
OUTS = ("ib0", "ib1", "ib2", "ib3")
RAMPS = {"short": (10e-9, 100e-6), "full": (10e-9, 1e-6, 100e-6, 1e-3)}
SLOW_RAMP = 100e-6          # the ramp that parks a naive self-biased reference at zero (planted fault)
SETTLE = 20e-6              # simulated after the ramp end / pd release
T_PD = 20e-6                # pd held high (vdd up after 10 ns) for this long, then released
STARTUP_TOL = 0.02          # final output current within 2 % of the DC operating point
PD_MAX_OUT = 100e-9         # "off": each output below 1 % of its 10 uA
PD_MAX_IDD = 1e-6           # "off": supply current below 1 uA (leakage only)
PSRR_F = (1e6, 400e6)
K_MIRROR = 7.67             # the CTLE's n-pair side current / ibias


def points_for(form: str) -> list[str]:
    """Short: typ + the row's set (extreme_bias); full: every PVT point (typ among them)."""
    if _form(form) == "full":
        pts = cornerlib.points("full")
        return [TYP] + [p for p in pts if p != TYP]
    from . import spec as speclib
    return cornerlib.row_points(speclib.load().row(ROW).corners)


def params_file(s: sizes_bias.BiasSizes | None = None) -> Path:
    return sizes_bias.write_params(sizes_bias.PARAMS_BIAS if s is None else
                                   BUILD / "bias" / "params_bias_alt.spice", s)


def _deck(name: str, params: Path, cell: Path | None) -> str:
    text = (DECKS / f"{name}.spice").read_text()
    if CELL_INCLUDE not in text:
        raise IbrisError(f"{name}.spice: does not include {CELL_INCLUDE}")
    if cell is not None:
        text = text.replace(CELL_INCLUDE, str(Path(cell).resolve()))
    return text.replace("{PARAMS}", str(params))


def _threads(n_points: int, workers: int | None) -> list[str]:
    # small circuits: one thread per ngspice, parallelism over corners
    return ["set num_threads=1"]


def _vdd(point: str) -> float:
    return cornerlib.parse(point).vdd


def _kelvin(point: str) -> float:
    return cornerlib.parse(point).temp + 273.15


VT_PER_K = 8.617333262e-5


# ------------------------------------------------------------------ DC: currents, gm*R, power-down

# devices whose |Vds| - |Vdsat| is the headroom of a stack (docs/bias_cgm.md, section 2)
HEADROOM = {"XP1": "pfet", "XPC1": "pfet", "XPO0": "pfet", "XPCO0": "pfet", "XMA1": "nfet", "XMA2": "nfet",
            "XMAT": "nfet", "XMNC": "nfet", "XSU2": "nfet"}
_HR_VECS = [f"{d.lower()}_{q}" for d in HEADROOM for q in ("vds", "vdsat")]
_DC_VECS = ["i0", "i1", "i2", "i3", "idd", "gmrep", "rrep", "irep", "vcore", "vos", "vsat_src", "vsat_casc",
            "vc0", "vtail", "veb1", "vpg", "vpc", "vs"] + _HR_VECS
_DC_CMDS = ["op",
            "let i0 = i(vs0)", "let i1 = i(vs1)", "let i2 = i(vs2)", "let i3 = i(vs3)", "let idd = -i(vdd)",
            "let gmrep = @m.xrep.msky130_fd_pr__nfet_01v8[gm]",
            "let rrep = 1 / abs(i(vrr))",
            "let vcore = v(xb.nb) - v(xb.ne2)",          # = I_E2 * R1: the core's Delta-VBE
            "let vos = v(xb.nb) - v(xb.na)",             # error amplifier's input error
            "let vsat_src = v(vdd) - v(xb.xo0)",         # Vsd of an output pfet source
            "let vsat_casc = v(xb.xo0) - v(ib0)",        # Vsd of its cascode
            "let vc0 = v(c0)", "let vtail = v(rs)", "let irep = abs(i(vrds))",
            "let veb1 = v(xb.na)", "let vpg = v(xb.pg)", "let vpc = v(xb.pc)", "let vs = v(xb.s)"]
_DC_CMDS += [f"let {d.lower()}_{q} = abs(@m.xb.{d.lower()}.msky130_fd_pr__{k}_01v8[{q}])"
             for d, k in HEADROOM.items() for q in ("vds", "vdsat")]
_DC_CMDS += ["wrdata {out} " + " ".join(_DC_VECS)]


def _row(data: np.ndarray, names: list[str]) -> dict[str, float]:
    vals = data[0][1::2]
    if len(vals) != len(names):
        raise IbrisError(f"expected {len(names)} values, got {len(vals)}")
    return {n: float(v) for n, v in zip(names, vals)}


def dc(points: list[str] | None = None, form: str = "short", workers: int | None = None,
       cell: Path | None = None, sizes: sizes_bias.BiasSizes | None = None) -> dict[str, dict]:
    """Operating point (pd=0) and power-down (pd=vdd) per corner.

    Detail per corner: i_out [A] x4, idd [A], gm_rep [S], r_rep [ohm], gmr (replica gm*R), core_gmr
    (I_E*R1/VT of the pnp core), vos [V], headroom figures, pd: outputs and idd with pd high.
    Drift against typ is added when typ is among the points.
    """
    _form(form)
    pts = list(points) if points else points_for(form)
    deck = _deck("tb_bias_dc", params_file(sizes), cell)

    def jobs(p):
        return [engine.Job("on", ["alterparam pdv=0", "reset"] + _DC_CMDS),
                engine.Job("pd", [f"alterparam pdv={_vdd(p):g}", "reset"] + _DC_CMDS)]

    res = engine.run_corners("tb_bias_dc", pts, deck, jobs, workers=workers, preamble=_threads(len(pts), workers))
    out = {}
    for p in pts:
        on, off = _row(res[p]["on"].data, _DC_VECS), _row(res[p]["pd"].data, _DC_VECS)
        vt = VT_PER_K * _kelvin(p)
        out[p] = {
            "i_out": [on[f"i{k}"] for k in range(4)], "idd": on["idd"],
            "gm_rep": abs(on["gmrep"]), "r_rep": on["rrep"], "gmr": abs(on["gmrep"]) * on["rrep"],
            "i_rep": on["irep"], "mirror_ratio": on["irep"] / on["i0"],
            # gm*R = (gm VT / I) * (I R / VT): the replica's inversion factor times the PTAT product
            "gm_vt_over_i": abs(on["gmrep"]) * vt / on["irep"], "ir_over_vt": on["irep"] * on["rrep"] / vt,
            "core_gmr": on["vcore"] / vt, "vos": on["vos"], "veb1": on["veb1"], "vt": vt,
            "vsd_src": on["vsat_src"], "vsd_casc": on["vsat_casc"], "v_ib0": on["vc0"], "v_tail_rep": on["vtail"],
            "v_pg": on["vpg"], "v_pc": on["vpc"], "v_startup": on["vs"],
            "headroom": {d: {"vds": on[f"{d.lower()}_vds"], "vdsat": on[f"{d.lower()}_vdsat"],
                             "margin": on[f"{d.lower()}_vds"] - on[f"{d.lower()}_vdsat"]} for d in HEADROOM},
            "pd": {"i_out": [off[f"i{k}"] for k in range(4)], "idd": off["idd"]},
        }
    if TYP in out:
        g0 = out[TYP]["gmr"]
        for d in out.values():
            d["drift_pct"] = 100 * (d["gmr"] / g0 - 1)
    return out


# ------------------------------------------------------------------ start-up

def _ramp_name(tr: float) -> str:
    return "ramp_" + (f"{tr * 1e9:g}ns" if tr < 1e-6 else f"{tr * 1e6:g}us")


def _tran_job(name: str, tr: float, tpd: float) -> engine.Job:
    tstop = tr + tpd + SETTLE
    return engine.Job(name, [f"tran {tstop / 2000:g} {tstop:g} 0 {tstop / 1000:g}",
                             "let i0 = i(vs0)", "let i1 = i(vs1)", "let i2 = i(vs2)", "let i3 = i(vs3)",
                             "let idd = -i(vdd)",
                             "wrdata {out} i0 i1 i2 i3 idd"], {"tr": tr, "tpd": tpd})


def startup_cases(form: str) -> dict[str, tuple[float, float]]:
    """name -> (ramp time, pd release time; 0 = pd low from the start)."""
    cases = {_ramp_name(tr): (tr, 0.0) for tr in RAMPS[_form(form)]}
    cases["pd_release"] = (10e-9, T_PD)
    return cases


def judge_startup(t: np.ndarray, i_out: np.ndarray, i_dc: list[float], t_start: float) -> dict:
    """Pass when every output ends within STARTUP_TOL of its DC value and stays there over the last
    quarter of the settle window; settle time = last exit from the band, from t_start."""
    t_end = t[-1]
    final = i_out[-1]
    ok_final = all(abs(final[k] / i_dc[k] - 1) <= STARTUP_TOL for k in range(4))
    outside = np.any(np.abs(i_out / np.asarray(i_dc) - 1) > STARTUP_TOL, axis=1)
    idx = np.where(outside)[0]
    if not len(idx):
        t_settle = float(t[0])
    elif idx[-1] == len(t) - 1:
        t_settle = math.inf                     # still outside the band at the end
    else:
        t_settle = float(t[idx[-1] + 1])
    quiet = t_settle <= t_end - SETTLE / 4
    return {"pass": bool(ok_final and quiet), "i_final": [float(x) for x in final],
            "settle_s": (t_settle - t_start) if math.isfinite(t_settle) else None,
            "i_peak": float(np.max(i_out[:, 0]))}


def startup(points: list[str] | None = None, form: str = "short", workers: int | None = None,
            cell: Path | None = None, reference: dict[str, dict] | None = None,
            sizes: sizes_bias.BiasSizes | None = None) -> dict[str, dict]:
    """Ramps 0 -> vdd and pd 1 -> 0 with vdd up. `reference` = dc() of the same corners (computed
    with the given cell when omitted; pass the good cell's dc() when `cell` is a planted fault).

    Detail per corner: {case: {"pass", "i_final", "settle_s", "i_peak"}}, and for pd_release also the
    outputs and supply current while pd was high ("pd_hold").
    """
    form = _form(form)
    pts = list(points) if points else points_for(form)
    ref = reference or dc(pts, form, workers, cell, sizes)
    cases = startup_cases(form)
    deck = _deck("tb_bias_startup", params_file(sizes), cell)
    res = engine.run_corners("tb_bias_startup", pts, deck,
                             lambda p: [_tran_job(n, tr, tpd) for n, (tr, tpd) in cases.items()],
                             workers=workers, preamble=_threads(len(pts), workers))
    out = {}
    for p in pts:
        d = {}
        for name, (tr, tpd) in cases.items():
            data = res[p][name].data
            t, i_out, idd = data[:, 0], data[:, [1, 3, 5, 7]], data[:, 9]
            r = judge_startup(t, i_out, ref[p]["i_out"], tr + tpd)
            if tpd > 0:
                w = (t > tpd - 5e-6) & (t < tpd - 10e-9)
                r["pd_hold"] = {"i_out_max": float(np.max(np.abs(i_out[w]))), "idd_max": float(np.max(np.abs(idd[w])))}
                r["pass"] = r["pass"] and r["pd_hold"]["i_out_max"] < PD_MAX_OUT
            d[name] = r
        out[p] = d
    return out


# ------------------------------------------------------------------ PSRR

def psrr(points: list[str] | None = None, form: str = "short", workers: int | None = None,
         cell: Path | None = None, sizes: sizes_bias.BiasSizes | None = None) -> dict[str, dict]:
    """20 log10(|dI/dVDD| / I_DC) in dB re 1/V at 1 MHz and 400 MHz (and at 1 kHz as "DC"), for the
    ib0 pin current and for the consumer's 1:1 copy of it. {corner: {"pin": {f: dB}, "copy": {f: dB}}}."""
    _form(form)
    pts = list(points) if points else points_for(form)
    deck = _deck("tb_bias_psrr", params_file(sizes), cell)
    freqs = (1e3,) + PSRR_F
    jobs = [engine.Job("op", ["op", "let i0 = i(vs0)", "let icp = i(vcp)", "wrdata {out} i0 icp"])]
    jobs += [engine.Job(f"ac_{f:g}", [f"ac lin 1 {f:g} {f:g}", "let m0 = mag(i(vs0))", "let mc = mag(i(vcp))",
                                      "wrdata {out} m0 mc"]) for f in freqs]
    res = engine.run_corners("tb_bias_psrr", pts, deck, lambda p: jobs, workers=workers,
                             preamble=_threads(len(pts), workers))
    out = {}
    for p in pts:
        i0, icp = (abs(x) for x in res[p]["op"].data[0][1::2])
        pin, copy = {}, {}
        for f in freqs:
            m0, mc = res[p][f"ac_{f:g}"].data[0][1::2]
            pin[f"{f:g}"] = float(20 * math.log10(m0 / i0))
            copy[f"{f:g}"] = float(20 * math.log10(mc / icp))
        out[p] = {"pin": pin, "copy": copy, "i_dc": i0}
    return out


# ------------------------------------------------------------------ all three, results

def run(form: str = "short", workers: int | None = None, points: list[str] | None = None) -> dict[str, dict]:
    """DC, start-up and PSRR at the form's corners; writes bias_drift per corner (result files for
    every point measured) and the detail. Returns {corner: {"dc", "startup", "psrr", "values"}}."""
    form = _form(form)
    pts = list(points) if points else points_for(form)
    if TYP not in pts:
        pts = [TYP] + pts               # drift is relative to typ
    d = dc(pts, form, workers)
    s = startup(pts, form, workers, reference=d)
    q = psrr(pts if form == "full" else [TYP], form, workers)
    out = {}
    for p in pts:
        values = {ROW: abs(d[p]["drift_pct"])}
        detail = {"form": form, "values": values, "dc": d[p], "startup": s[p], "psrr": q.get(p)}
        write_result(BENCH, p, values)
        write_detail(BENCH, p, detail)
        out[p] = detail
    return out


def run_bench(name: str = BENCH, workers: int | None = None):
    """Generator of report lines for ibris.benches; form from IBRIS_FORM (default short)."""
    if name != BENCH:
        raise IbrisError(f"unknown bias bench '{name}' (known: {BENCH})")
    form = form_from_env()
    start = time.monotonic()
    r = run(form, workers)
    for p, d in r.items():
        c = d["dc"]
        su = " ".join(f"{k}:{'ok' if v['pass'] else 'FAIL'}" for k, v in d["startup"].items())
        q = d["psrr"]["pin"] if d["psrr"] else None
        ps = f"PSRR 1M/400M {q['1e+06']:.1f}/{q['4e+08']:.1f} dB, " if q else ""
        yield (f"{BENCH} {p}: I(ib0..3) {'/'.join(f'{i * 1e6:.2f}' for i in c['i_out'])} uA, "
               f"Idd {c['idd'] * 1e6:.1f} uA, gm*R {c['gmr']:.3f} (drift {c['drift_pct']:+.2f} %), "
               f"core gm*R {c['core_gmr']:.3f}, {ps}"
               f"pd: Idd {c['pd']['idd'] * 1e9:.2f} nA; start-up {su}")
    yield f"  ({BENCH}, {form} form: {time.monotonic() - start:.1f} s)"


# ------------------------------------------------------------------ mismatch (information, not a row)

def mismatch_mc(n: int = 30, point: str = TYP, seed: int = 7, workers: int | None = None,
                sizes: sizes_bias.BiasSizes | None = None) -> dict:
    """Fixed-seed local-mismatch Monte Carlo (kit _mm section) of the DC bench: spread of the output
    current and of the replica gm*R, and the error amplifier's input error. Mismatch is not part of the
    bias_drift row (a corner figure); this says how much of the CTLE's boost spread the bias adds."""
    deck = _deck("tb_bias_dc", params_file(sizes), None)
    jobs = [engine.Job(f"mc{k}", ["mc_source", "alterparam pdv=0", "reset"] + _DC_CMDS) for k in range(n)]
    res = engine.run_corner("tb_bias_mc", point, deck, jobs, mismatch=True,
                            preamble=["set num_threads=1", f"setseed {seed}"])
    rows = [_row(r.data, _DC_VECS) for r in res.values()]
    i0 = np.array([r["i0"] for r in rows])
    gmr = np.array([abs(r["gmrep"]) * r["rrep"] for r in rows])
    vos = np.array([r["vos"] for r in rows])
    return {"n": n, "point": point, "seed": seed,
            "i_out_mean": float(i0.mean()), "i_out_sigma_pct": float(100 * i0.std(ddof=1) / i0.mean()),
            "gmr_mean": float(gmr.mean()), "gmr_sigma_pct": float(100 * gmr.std(ddof=1) / gmr.mean()),
            "vos_mean_mv": float(1e3 * vos.mean()), "vos_sigma_mv": float(1e3 * vos.std(ddof=1))}


# ------------------------------------------------------------------ hand analysis and summary tables

def hand(s: sizes_bias.BiasSizes | None = None) -> dict[str, float]:
    """The hand-analysis figures of docs/bias_cgm.md, computed from the sizes and the kit's measured
    res_high_po (ibris.passives, tt 27 C); no simulation of the cell."""
    from . import passives
    s = s or sizes_bias.BiasSizes()
    n = sizes_bias.N_PNP
    vt = {t: VT_PER_K * (t + 273.15) for t in (-40, 27, 125)}
    i_core = vt[27] * math.log(n) / s.r1
    unit_out = s.out_units
    legs = 2 + 4 * unit_out + 2 * s.half_units            # core, outputs, vbn and cascode-gate legs
    return {
        "ln_n": math.log(n), "vt_m40": vt[-40], "vt_27": vt[27], "vt_125": vt[125],
        "dvbe_m40": vt[-40] * math.log(n), "dvbe_27": vt[27] * math.log(n), "dvbe_125": vt[125] * math.log(n),
        "r1": s.r1, "l_r1_um": passives.res("0p69").length(s.r1),
        "i_core": i_core, "i_out": unit_out * i_core, "i_rep": K_MIRROR * unit_out * i_core,
        "v_casc_margin": s.half_units * i_core * s.rb,      # I_b * RB: Vsd left across each pfet source
        "idd_core_legs": legs * i_core,
        "c_pg": s.c_pg, "c_pc": s.c_pc,
        # ideal weak inversion: gm = I/(n VT), so gm*R_rep = ln(8) * (I_rep/I_core) * R_rep/R1 / n
        "r_rep_l3": passives.res("0p69").value(3.0),
        "gmr_weak_inv_n1": math.log(n) * K_MIRROR * unit_out * passives.res("0p69").value(3.0) / s.r1,
    }


def load_measured(points: list[str] | None = None) -> dict[str, dict]:
    """The detail files the last run() wrote (build/run/tb_bias_cgm/<corner>/measured.json)."""
    folder = BUILD / "run" / BENCH
    out = {}
    for f in sorted(folder.glob("*/measured.json")):
        if points is None or f.parent.name in points:
            out[f.parent.name] = json.loads(f.read_text())
    return out


def summary(points: list[str] | None = None) -> list[str]:
    """One line per corner from the last run: output current, supply current, gm*R and drift, core gm*R,
    start-up per case, PSRR (pin / consumer copy) at 1 MHz and 400 MHz where measured."""
    rows = load_measured(points)
    lines = ["corner | I(ib0) uA | Idd uA | gm*R | drift % | gmVT/I | IR/VT | core gm*R | Vos mV | "
             "start-up | PSRR pin 1M/400M dB | PSRR copy 1M/400M dB | pd Idd nA"]
    order = [TYP] + sorted(p for p in rows if p != TYP)
    for p in (x for x in order if x in rows):
        d = rows[p]
        c, q = d["dc"], d.get("psrr")
        su = " ".join(f"{k}:{'ok' if v['pass'] else 'FAIL'}" for k, v in d["startup"].items())
        ps = (f"{q['pin']['1e+06']:.1f}/{q['pin']['4e+08']:.1f} | {q['copy']['1e+06']:.1f}/{q['copy']['4e+08']:.1f}"
              if q else "- | -")
        lines.append(f"{p} | {c['i_out'][0] * 1e6:.2f} | {c['idd'] * 1e6:.1f} | {c['gmr']:.3f} | "
                     f"{c['drift_pct']:+.2f} | {c['gm_vt_over_i']:.4f} | {c['ir_over_vt']:.3f} | "
                     f"{c['core_gmr']:.3f} | {c['vos'] * 1e3:.2f} | {su} | {ps} | {c['pd']['idd'] * 1e9:.2f}")
    return lines


def print_summary(points: list[str] | None = None) -> None:
    print("\n".join(summary(points)))


def headroom_report(point: str = "ss_1v62_m40") -> list[str]:
    """The stacks of docs/bias_cgm.md section 2, from the cell's own operating point at `point`."""
    d = dc([point], workers=1)[point]
    h = d["headroom"]
    vdd = _vdd(point)
    lines = [f"operating point at {point} (VDD = {vdd:.2f} V):",
             f"  core branch : VDD {vdd:.3f} = Vsd(XP1) {h['XP1']['vds']:.3f} [Vdsat {h['XP1']['vdsat']:.3f}]"
             f" + Vsd(XPC1) {h['XPC1']['vds']:.3f} [Vdsat {h['XPC1']['vdsat']:.3f}] + VEB(Q1) {d['veb1']:.3f}",
             f"  output      : VDD {vdd:.3f} = Vsd(XPO0) {h['XPO0']['vds']:.3f} [Vdsat {h['XPO0']['vdsat']:.3f}]"
             f" + Vsd(XPCO0) {h['XPCO0']['vds']:.3f} [Vdsat {h['XPCO0']['vdsat']:.3f}] + V(ib0) = nfet diode Vgs {d['v_ib0']:.3f}",
             f"  pfet gate   : Vsg(core pfet) = VDD - V(pg) = {vdd - d['v_pg']:.3f}; cascode gate V(pc) = {d['v_pc']:.3f}",
             f"  amplifier   : inputs at VEB {d['veb1']:.3f} = Vgs(XMA1) + Vds(XMAT) {h['XMAT']['vds']:.3f} [Vdsat {h['XMAT']['vdsat']:.3f}];"
             f" Vds(XMA1) {h['XMA1']['vds']:.3f}, Vds(XMA2) {h['XMA2']['vds']:.3f} [Vdsat {h['XMA2']['vdsat']:.3f}]",
             f"  cascode leg : Vds(XMNC) = V(pc) {h['XMNC']['vds']:.3f} [Vdsat {h['XMNC']['vdsat']:.3f}]",
             f"  start-up    : V(s) = {d['v_startup'] * 1e3:.1f} mV (XSU3 off)",
             "  margins Vds - Vdsat [V]: " + ", ".join(f"{k} {v['margin']:+.3f}" for k, v in h.items() if k != "XSU2")]
    return lines


def without_startup(text: str) -> str:
    """The planted fault: the cell's netlist with its start-up devices (instances XSU*) removed."""
    return "\n".join(l for l in text.splitlines() if not l.startswith("XSU")) + "\n"


def planted_fault(point: str = TYP, folder: Path | None = None) -> dict:
    """Start-up bench (short ramps) on a copy of the cell without its start-up devices, judged against
    the good cell's DC operating point. The slow ramp must FAIL."""
    folder = Path(folder) if folder else BUILD / "bias"
    cell = folder / "bias_cgm_no_startup.spice"
    from . import netlist
    atomic_write(cell, without_startup(netlist.ensure("bias_cgm", "sim").read_text()))
    ref = dc([point], workers=1)
    return startup([point], "short", workers=1, cell=cell, reference=ref)[point]


LATCH_GUESS = {"xb.pg": 0.05, "xb.vbn": 1.0, "xb.pc": 0.02, "xb.nb": 1.4, "xb.na": 0.9, "xb.dl": 0.1, "xb.tl": 0.1}


def latch_check(points: list[str] | None = None, workers: int | None = None) -> dict[str, float]:
    """DC operating point started from the high-current state a core-mirrored amplifier tail had (pg near
    0 V, inputs above the amplifier's range): returns I(ib0) per corner; the design must come back to its
    normal operating point (no second stable state there)."""
    pts = list(points) if points else points_for("short")
    guess = " ".join(f"v({n})={v:g}" for n, v in LATCH_GUESS.items())
    deck = _deck("tb_bias_dc", params_file(), None).replace("\n.end", f"\n.nodeset {guess}\n.end")
    res = engine.run_corners("tb_bias_latch", pts, deck,
                             lambda p: [engine.Job("op", ["op", "let i0 = i(vs0)", "wrdata {out} i0"])],
                             workers=workers, preamble=_threads(len(pts), workers))
    return {p: float(res[p]["op"].data[0][1]) for p in pts}


def extremes() -> list[str]:
    """Worst/best figures over the corners of the last run (docs/bias_cgm.md): start-up per case,
    power-down, supply current, output current, drift, core gm*R, PSRR."""
    m = load_measured()
    out = []
    cases = list(next(iter(m.values()))["startup"])
    for case in cases:
        st = max((d["startup"][case]["settle_s"] if d["startup"][case]["settle_s"] is not None else math.inf, p)
                 for p, d in m.items())
        pk = max((d["startup"][case]["i_peak"], p) for p, d in m.items())
        n_ok = sum(d["startup"][case]["pass"] for d in m.values())
        out.append(f"start-up {case}: pass {n_ok}/{len(m)}, latest settle (2 %) {st[0] * 1e6:.2f} us after the "
                   f"ramp end / release at {st[1]}, peak I(ib0) {pk[0] * 1e6:.1f} uA at {pk[1]}")
    hold = [d["startup"]["pd_release"]["pd_hold"] for d in m.values()]
    out.append(f"pd high (transient): max |I(ib*)| {max(h['i_out_max'] for h in hold):.3g} A, "
               f"max Idd {max(h['idd_max'] for h in hold):.3g} A")
    out.append("pd high (DC): max Idd %.3g A at %s" % max((d["dc"]["pd"]["idd"], p) for p, d in m.items()))
    for key, name, scale, unit in (("idd", "Idd", 1e6, "uA"), ("i0", "I(ib0)", 1e6, "uA")):
        get = (lambda d: d["dc"]["idd"]) if key == "idd" else (lambda d: d["dc"]["i_out"][0])
        hi = max((get(d), p) for p, d in m.items())
        lo = min((get(d), p) for p, d in m.items())
        out.append(f"{name}: max {hi[0] * scale:.2f} {unit} at {hi[1]}, min {lo[0] * scale:.2f} {unit} at {lo[1]}")
    hi = max((d["dc"]["drift_pct"], p) for p, d in m.items())
    lo = min((d["dc"]["drift_pct"], p) for p, d in m.items())
    out.append(f"gm*R drift: max {hi[0]:+.2f} % at {hi[1]}, min {lo[0]:+.2f} % at {lo[1]}")
    out.append("core gm*R (I_E2 R1 / VT): %.3f .. %.3f" % (min(d["dc"]["core_gmr"] for d in m.values()),
                                                         max(d["dc"]["core_gmr"] for d in m.values())))
    with_q = {p: d for p, d in m.items() if d.get("psrr")}
    for k in ("pin", "copy"):
        for f in ("1000", "1e+06", "4e+08"):
            v = [(d["psrr"][k][f], p) for p, d in with_q.items()]
            if v:
                out.append(f"PSRR {k} at {float(f):g} Hz: worst {max(v)[0]:.1f} dB at {max(v)[1]}, "
                           f"best {min(v)[0]:.1f} dB ({len(v)} corners)")
    return out
