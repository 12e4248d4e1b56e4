"""The committed sizes (design/params.spice, written by `make size`) meet the CTLE's rows as the optimiser
scores them, and the optimiser's encodings round-trip. The brief's planted change to the sizes (Cs cut to a
tenth) runs once, in `make faults` (ibris/faults.py cs_tenth, on the row's own bench), not again here."""
from __future__ import annotations

from dataclasses import asdict

import pytest

from ibris import corners, engine, params, size, spec


@pytest.fixture(scope="module")
def pool():
    points = corners.row_points(spec.load().row("boost").corners)
    with engine.CornerPool("test_size", points, size._deck()) as p:
        yield p


def test_committed_sizes_meet_the_ctle_rows(pool):
    ev = size.evaluate(pool, params.read_sizes())
    for row in ("boost", "trim_low", "trim_high", "icmr", "power"):
        assert ev.margins[row] >= 0, (row, ev.per_corner)


def test_parameter_file_round_trips(tmp_path):
    s = params.Sizes()
    f = tmp_path / "p.spice"
    f.write_text(params.to_spice(s))
    back = params.read_sizes(f)
    for k, v in asdict(s).items():
        assert getattr(back, k) == pytest.approx(v, rel=1e-5), k


def test_search_space_encodes_the_start():
    x = size.start_point()
    s = size.sizes_of(x)
    assert s.rs_mid == pytest.approx(x["mid_frac"] * s.rs_hi)
    assert s.c_in_sw == pytest.approx(x["sw_frac"] * min(s.c_in_n, s.c_in_p))
    assert all(lo <= x[k] <= hi for k, (lo, hi, _) in size.SPACE.items())
