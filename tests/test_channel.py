"""Bench channel: ngspice verification of the committed sim/channel/channel_rlgc.spice."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ibris import channel  # noqa: E402
from ibris.errors import IbrisError  # noqa: E402

COMMITTED = ROOT / "sim" / "channel" / "channel_rlgc.spice"


@pytest.fixture(scope="module")
def meas():
    return channel.measure_ngspice(COMMITTED)


def test_loss_at_nyquist_is_4db(meas):
    assert meas[400e6] == pytest.approx(4.0, abs=0.1)


def test_loss_rises_monotonically(meas):
    losses = [meas[f] for f in (100e6, 200e6, 400e6, 800e6)]
    assert all(b > a for a, b in zip(losses, losses[1:])), losses


def test_dc_loss_small(meas):
    assert 0.0 <= meas[1.0] < 1.0


def test_python_model_matches_ngspice(meas):
    ch = channel.fit()
    for f in (100e6, 200e6, 400e6, 800e6):
        assert float(channel.response_db(f, ch)[0]) == pytest.approx(meas[f], abs=0.01)


def test_fit_reproduces_committed_file(tmp_path):
    out = tmp_path / "channel_rlgc.spice"
    ch = channel.write_subckt(out)
    assert abs(ch.loss_400_db - 4.0) <= 0.01
    fresh, committed = channel.read_subckt(out), channel.read_subckt(COMMITTED)
    assert fresh.keys() == committed.keys()
    for k in committed:
        assert fresh[k] == pytest.approx(committed[k], rel=1e-6), k


def test_bad_deck_raises_one_line_error(tmp_path):
    bad = tmp_path / "channel_rlgc.spice"
    bad.write_text("* empty: no channel_rlgc subckt\n")
    with pytest.raises(IbrisError) as ei:
        channel.measure_ngspice(bad)
    assert "\n" not in str(ei.value)
