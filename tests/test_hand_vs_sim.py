"""The hand model and the simulated CTLE agree on the zero and the boost (issue 3).

Quantities compared at typ, code 1, input CM 0.9 V, both pairs conducting, the committed sizes:
* boost at 400 MHz (gain at 400 MHz over DC gain) within 1.5 dB;
* the frequency where the gain has risen 3 dB above DC (where the zeros show) within a factor 1.5.
Why these tolerances: the hand model (docs/hand_analysis.md sections 2-3, `hand.ctle_sum_response`:
divider x degenerated pair x folding-node pole, per path, summed) leaves out the distributed substrate
capacitance of the 1.41 um divider legs, the shunt switches' on-resistance, the cascodes' finite output
resistance and the output node's wiring and RL body capacitance. Each moves the 400 MHz gain by a
few tenths of a dB, together up to ~1.5 dB; the rise frequency depends on the divider corner, whose
resistor capacitance the model lacks, hence the factor 1.5. A wrong equation (a factor 2 in K, a zero
off by 2x, a missing pole) falls outside both: without the folding-node pole the model over-predicted
the boost by 1.7 dB.
"""
from __future__ import annotations

import numpy as np
import pytest

from ibris import bench_ctle, devices, engine, hand, params

POINT = "tt_1v80_27"
CLOAD = 60e-15         # the bench's latch stand-in per output (sim/ctle_r2r/tb_ac_boost.spice)


def _sim() -> tuple[np.ndarray, np.ndarray]:
    b1, b2 = bench_ctle.CODES[1]
    job = engine.Job("c1", ["ac dec 40 1e3 3e9",
                            "let hm = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))", "wrdata {out} hm"],
                     {"vcm": 0.9, "b1": b1, "b2": b2})
    deck = (bench_ctle.DECKS / "tb_ac_boost.spice").read_text()
    d = engine.run_corner("hand_vs_sim", POINT, deck, [job])["c1"].data
    return d[:, 0], d[:, 1]


def _hand(f: np.ndarray) -> np.ndarray:
    s = params.read_sizes()
    d = params.derived(s)
    ops = devices.measure([POINT], [
        (s.i_side_n, s.w_n, s.l_n, s.i_side_p, s.w_p, s.l_p),                        # pairs
        (s.i_cas, d["ctle_wnc"], 0.15, s.i_cas, d["ctle_wpc"], 0.15),               # cascodes
        (s.i_side_p + s.i_cas, d["ctle_wnb"], s.l_bias,                             # bottom sinks and
         s.i_side_n + s.i_cas, d["ctle_wpt"], s.l_bias)])[POINT]                    # top sources
    (n, p), (nc, pc), (nb, pt) = ops
    paths = [
        dict(r_in=s.r_div * (1 - s.a_n), r_sh=s.r_div * s.a_n, c_in=s.c_in_n, c_g=n.cgg, gm=n.gm,
             rs=s.rs_mid, cs=s.cs_n, f_fold=hand.fold_pole_hz(pc.gm, n.cdd + pt.cdd + pc.cgg)),
        dict(r_in=s.r_div * (1 - s.a_p), r_sh=s.r_div * s.a_p, c_in=s.c_in_p, c_g=p.cgg, gm=p.gm,
             rs=s.p_scale * s.rs_mid, cs=s.cs_n / s.p_scale, f_fold=hand.fold_pole_hz(nc.gm, p.cdd + nb.cdd + nc.cgg)),
    ]
    # output node: the bench load plus both cascodes' drains (from the operating point)
    return np.abs(hand.ctle_sum_response(f, paths, s.rl, CLOAD + pc.cdd + nc.cdd))


@pytest.mark.xfail(strict=True, reason=(
    "open (issue 3): the +3 dB rise agrees (hand 70 MHz, sim 67 MHz) but the hand model misses a pole "
    "near 0.7-1 GHz: the folding node carries the drain capacitance of the 455 um x 3 um top sources, "
    "which a diode-connected operating point (devices.measure) reports as ~0 F. Hand 9.7 dB vs sim "
    "6.8-8.0 dB at 400 MHz. Fix: a drain-biased operating point for the folding node, and put l_bias / "
    "top_wide into the optimiser's space."))
def test_hand_and_simulation_agree_on_zero_and_boost():
    f, h_sim = _sim()
    h_hand = _hand(f)
    boost = lambda h: 20 * np.log10(np.interp(np.log10(400e6), np.log10(f), h) / h[0])
    b_sim, b_hand = boost(h_sim), boost(h_hand)
    z_sim, z_hand = hand.rise_3db_hz(f, h_sim), hand.rise_3db_hz(f, h_hand)
    print(f"boost at 400 MHz: hand {b_hand:.2f} dB, sim {b_sim:.2f} dB; "
          f"+3 dB rise: hand {z_hand / 1e6:.0f} MHz, sim {z_sim / 1e6:.0f} MHz")
    assert abs(b_hand - b_sim) <= 1.5
    assert 1 / 1.5 <= z_hand / z_sim <= 1.5
