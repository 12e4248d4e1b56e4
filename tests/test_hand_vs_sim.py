"""The hand model and the simulated CTLE agree on the zero and the boost (issue 3).

Compared at typ, code 1 (the nominal boost), input CM 0.9 V, both pairs conducting, the committed sizes,
the CTLE loaded by the latch gain stage (ibris/handsim.py):
* boost at 400 MHz (gain at 400 MHz over DC gain) within 1.5 dB;
* the frequency where the gain has risen 3 dB above DC (where the zeros show) within a factor 1.5.
Why these tolerances: the hand model (docs/hand_analysis.md sections 2-3) leaves out the distributed
substrate capacitance of the 1.41 um divider legs and of RL's body, the shunt switches' on-resistance,
the cascodes' finite output resistance and the Miller part of the latch's input capacitance. Each moves the
400 MHz gain by a few tenths of a dB, together up to ~1.5 dB; the rise frequency depends on the divider
corner, whose resistor capacitance the model lacks, hence the factor 1.5. A wrong equation (a factor 2 in
K, a zero off by 2x, a missing pole) falls outside both: without the folding-node pole the model
over-predicted the boost by 1.7 dB.
"""
from __future__ import annotations

import pytest

from ibris import handsim


@pytest.fixture(scope="module")
def cmp():
    return handsim.compare()


def test_hand_and_simulation_agree_on_zero_and_boost(cmp):
    h, s = cmp[1]["hand"], cmp[1]["sim"]
    print(f"boost at 400 MHz: hand {h['boost_db']:.2f} dB, sim {s['boost_db']:.2f} dB; +3 dB rise: "
          f"hand {h['rise_hz'] / 1e6:.0f} MHz, sim {s['rise_hz'] / 1e6:.0f} MHz")
    assert abs(h["boost_db"] - s["boost_db"]) <= 1.5
    assert 1 / 1.5 <= h["rise_hz"] / s["rise_hz"] <= 1.5


def test_boost_rises_with_the_code_in_both(cmp):
    for side in ("hand", "sim"):
        b = [cmp[c][side]["boost_db"] for c in (0, 1, 2)]
        assert b[0] < b[1] < b[2], (side, b)
