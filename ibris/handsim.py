"""The hand model of the CTLE beside its simulation, on the committed sizes (issue 3's proof).

Hand: docs/hand_analysis.md sections 2-3 (`hand.ctle_sum_response`): per pair, divider x degenerated pair
x folding-node pole, the two paths summed on RL and the output node's capacitance. Every capacitance and
gm comes from an ngspice operating point of the device at its bias (ibris.devices), junctions included.
Simulation: sim/ctle_r2r/tb_ac_boost.spice (the CTLE loaded by the latch gain stage).
Compared per trim code at typ, CM 0.9 V: the +3 dB rise (where the zero shows), the first pole estimate
(K x zero), the peak, the DC gain and the boost at 400 MHz.
"""
from __future__ import annotations

import math

import numpy as np

from . import bench_ctle, devices, engine, hand, params

POINT = "tt_1v80_27"
CODES_RS = {0: None, 1: "rs_mid", 2: "rs_hi"}      # code 0 shunts Rs with a switch: ~0 ohm


def simulate(point: str = POINT) -> dict[int, tuple[np.ndarray, np.ndarray]]:
    jobs = []
    for c, (b1, b2) in bench_ctle.CODES.items():
        jobs.append(engine.Job(f"c{c}", ["ac dec 40 1e3 3e9",
                                         "let hm = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))",
                                         "wrdata {out} hm"], {"vcm": 0.9, "b1": b1, "b2": b2}))
    deck = (bench_ctle.DECKS / "tb_ac_boost.spice").read_text()
    res = engine.run_corner("hand_vs_sim", point, deck, jobs)
    return {c: (res[f"c{c}"].data[:, 0], res[f"c{c}"].data[:, 1]) for c in bench_ctle.CODES}


def model(f: np.ndarray, code: int = 1, point: str = POINT) -> np.ndarray:
    s = params.read_sizes()
    d = params.derived(s)
    la = params.lane_defaults().latch
    i_fix = s.top_fixed * (s.i_side_n + s.i_cas)
    i_ctrl = (1 - s.top_fixed) * (s.i_side_n + s.i_cas)
    ops = devices.measure([point], [
        (s.i_side_n, s.w_n, s.l_n, s.i_side_p, s.w_p, s.l_p),                          # pairs
        (s.i_cas, d["ctle_wnc"], 0.15, s.i_cas, d["ctle_wpc"], 0.15),                 # cascodes
        (s.i_side_p + s.i_cas, d["ctle_wnb"], s.l_bias, i_fix, d["ctle_wpt"], s.l_top),  # sinks, fixed top
        (1e-7, s.w_byn, s.l_byn, i_ctrl, s.w_ctrl, s.l_ctrl),                         # n bypass (off), top trim
        (la.i_tail / 2, la.w_in, la.l_in, 1e-7, s.w_byp, s.l_byp)])[point]            # latch pair, p bypass (off)
    (n, p), (nc, pc), (nb, pt), (byn, pf), (lat, byp) = ops
    rs = getattr(s, CODES_RS[code]) if CODES_RS[code] else 1.0
    # each folding node: the pair's drain, the folding sources' drains, the (off) bypass switch's drain and
    # the cascode's gate, behind the cascode's 1/gm
    paths = [
        dict(r_in=s.r_div * (1 - s.a_n), r_sh=s.r_div * s.a_n, c_in=s.c_in_n, c_g=n.cgg, gm=n.gm,
             rs=rs, cs=s.cs_n,
             f_fold=hand.fold_pole_hz(pc.gm, n.cdd + pt.cdd + pf.cdd + byn.cdd + pc.cgg)),
        dict(r_in=s.r_div * (1 - s.a_p), r_sh=s.r_div * s.a_p, c_in=s.c_in_p, c_g=p.cgg, gm=p.gm,
             rs=s.p_scale * rs, cs=s.cs_n / s.p_scale,
             f_fold=hand.fold_pole_hz(nc.gm, p.cdd + nb.cdd + byp.cdd + nc.cgg)),
    ]
    # output node: the latch's input pair and both cascodes' drains. The latch gate, seen from one side of
    # a differential pair, is Cgg plus its gate-drain part again times the latch's gain (Miller: the drain
    # swings the other way), the gain taken as gm x RL (its weak positive feedback left out)
    c_lat = lat.cgg + lat.cgd * lat.gm * la.r_l
    return np.abs(hand.ctle_sum_response(f, paths, s.rl, c_lat + pc.cdd + nc.cdd))


def figures(f: np.ndarray, h: np.ndarray) -> dict[str, float]:
    m = bench_ctle.ac_metrics(np.column_stack([f, h]))
    try:
        rise = hand.rise_3db_hz(f, h)
    except Exception:
        rise = float("nan")
    return {"rise_hz": rise, "dc_db": m["dc_gain_db"], "boost_db": m["boost_db"], "peak_hz": m["peak_hz"],
            "peak_db": m["peak_db"] - m["dc_gain_db"]}


def compare(point: str = POINT) -> dict[int, dict[str, dict[str, float]]]:
    sim = simulate(point)
    out = {}
    for c, (f, h) in sim.items():
        out[c] = {"sim": figures(f, h), "hand": figures(f, model(f, c, point))}
    return out


def zero_pole(code: int) -> tuple[float, float]:
    """First-order zero and pole of the n path at typ from the hand equations (section 2)."""
    s = params.read_sizes()
    rs = getattr(s, CODES_RS[code]) if CODES_RS[code] else 1.0
    gm = devices.measure([POINT], [(s.i_side_n, s.w_n, s.l_n, s.i_side_p, s.w_p, s.l_p)])[POINT][0][0].gm
    return hand.zero_hz(rs, s.cs_n), hand.pole1_hz(gm, rs, s.cs_n)


def rel(a: float, b: float) -> float:
    return a / b if b and not math.isnan(a) and not math.isnan(b) else float("nan")
