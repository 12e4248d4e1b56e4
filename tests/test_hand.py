"""The hand equations: identities they must satisfy, and the generated document kept in step."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from ibris import hand
from ibris.errors import IbrisError

CASES = Path(__file__).parent / "cases" / "hand"


def test_zero_pole_boost_identities():
    gm, rs, cs = 2e-3, 2000.0, 0.5e-12
    assert hand.zero_hz(rs, cs) == pytest.approx(1 / (2 * math.pi * 1e-9))
    assert hand.boost_factor(gm, rs) == pytest.approx(3.0)
    assert hand.pole1_hz(gm, rs, cs) == pytest.approx(3.0 * hand.zero_hz(rs, cs))
    assert hand.pole2_hz(2000.0, 60e-15) == pytest.approx(1 / (2 * math.pi * 120e-12))
    assert hand.dc_gain(gm, rs, 2000.0, a=0.5) == pytest.approx(0.5 * 4.0 / 3.0)


def test_response_limits():
    """DC gain at f=0; at frequencies between wp1 and wp2 the gain approaches K times DC."""
    gm, rs, cs, rl, cl = 2e-3, 2000.0, 5e-12, 100.0, 1e-15   # wz, wp1 far below wp2
    h = hand.response([0.0, 1e9], gm, rs, cs, rl, cl)
    assert abs(h[0]) == pytest.approx(hand.dc_gain(gm, rs, rl))
    assert abs(h[1]) / abs(h[0]) == pytest.approx(hand.boost_factor(gm, rs), rel=0.01)


def test_boost_is_zero_without_degeneration_cap():
    """Cs -> 0 removes the zero: only the roll-off pole is left, so the 'boost' is a loss."""
    assert hand.boost_db(2e-3, 2000.0, 1e-21, 2000.0, 60e-15) < 0


def test_rs_for_boost_inverts_boost_db():
    for target in (1.5, 4.0, 6.5):
        rs = hand.rs_for_boost(target, 1.6e-3, 0.5e-12, 2000.0, 60e-15)
        assert hand.boost_db(1.6e-3, rs, 0.5e-12, 2000.0, 60e-15) == pytest.approx(target, abs=1e-3)


def test_crossover_end_points():
    """f=0 is one pair alone; f=1 is two identical pairs: the same boost (shape unchanged)."""
    args = (1.6e-3, 2000.0, 0.5e-12, 2000.0, 60e-15)
    alone = hand.boost_db(*args)
    assert hand.crossover_boost_db(*args, 0.0) == pytest.approx(alone)
    assert hand.crossover_boost_db(*args, 1.0) == pytest.approx(alone)
    assert min(hand.crossover_boost_db(*args, f) for f in np.linspace(0, 1, 21)) < alone


def test_headroom_equations():
    assert hand.vdd_min_both(0.75, 0.91, 0.08, 0.13) == pytest.approx(1.87)
    # divider ratio 1 is no divider: the input limit equals the gate limit
    assert hand.n_input_min(1.62, 0.75, 0.08, 1.0) == pytest.approx(0.83)
    assert hand.p_input_max(1.62, 0.91, 0.13, 1.0) == pytest.approx(0.58)
    # a divider to VDD lowers the n pair's input limit, a divider to ground raises the p pair's
    assert hand.n_input_min(1.62, 0.75, 0.08, 0.7) < 0.83
    assert hand.p_input_max(1.62, 0.91, 0.13, 0.65) > 0.58


def test_offset_referral():
    """Only the pair at a=1 gives the pair sigma; the divider scales everything by 1/a."""
    assert hand.input_offset_sigma(1.0, 2e-3, 1e-3, 0.0, 1e-3, 0.0, 1.0) == pytest.approx(2e-3)
    assert hand.input_offset_sigma(0.5, 2e-3, 1e-3, 0.0, 1e-3, 0.0, 1.0) == pytest.approx(4e-3)
    assert hand.pelgrom_sigma(6e-3, 4.0, 1.0) == pytest.approx(3e-3)


def test_dcc_product_is_independent_of_pump_and_cap():
    a = hand.dcc_loop(1e-6, 1e-12, 0.6, 0.1, 7, 0.1)
    b = hand.dcc_loop(0.3e-6, 4e-12, 0.6, 0.1, 7, 0.1)
    assert a["ripple_x_lock"] == pytest.approx(b["ripple_x_lock"])
    assert a["ripple_v"] == pytest.approx(7 * 1e-6 * 1.25e-9 / 1e-12)


def test_flop_aperture_from_crafted_liberty():
    ap = hand.flop_aperture_ns((CASES / "flop.lib").read_text())
    assert ap == {"setup": pytest.approx(0.30), "hold": pytest.approx(-0.05)}
    with pytest.raises(IbrisError):
        hand.flop_aperture_ns("library (x) { }")


def test_render_refuses_unknown_figures():
    assert hand.render("{{a.b:.2f}} and {{c:.0f|m}}", {"a": {"b": 1.234}, "c": 0.0123}) == "1.23 and 12"
    with pytest.raises(IbrisError, match="no figure named 'nope'"):
        hand.render("{{nope}}", {"a": 1})


def test_document_is_generated_from_the_analysis():
    """docs/hand_analysis.md must be exactly what `make hand` renders now: never hand-edited, never stale.
    Runs the real analysis (ngspice operating points and mismatch) at the three quoted corners."""
    numbers = hand.analyse()
    rendered = hand.render(hand.DOC_TEMPLATE.read_text(), numbers)
    assert rendered == hand.DOC.read_text(), "docs/hand_analysis.md is stale: run `make hand`"
    ss = numbers[hand.HEADROOM_CORNER]
    # The headroom question of the issue, answered with numbers: a dead zone without the dividers,
    # full coverage of 0.2..1.6 V with them.
    assert ss["vdd_min_both"] > 1.62 and ss["dead_zone"] > 0
    assert ss["n_in_min"] < hand.ICMR[1] and ss["p_in_max"] > hand.ICMR[0] and ss["overlap"] > 0.1
