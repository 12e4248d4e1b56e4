"""Skewed corners are named by what they measure: re-measure it against the kit every run."""
from __future__ import annotations

from ibris import corners, devices


def test_skew_names_match_the_kit():
    pts = ["tt_1v80_27", "fnsp_1v80_27", "snfp_1v80_27"]
    ops = devices.measure(pts, [(100e-6, 2.0, 0.15, 100e-6, 4.0, 0.15)])
    vgs = {p: ops[p][0] for p in pts}
    # a faster device needs less |Vgs| for the same current
    assert vgs["fnsp_1v80_27"][0].vgs < vgs["tt_1v80_27"][0].vgs < vgs["snfp_1v80_27"][0].vgs
    assert vgs["fnsp_1v80_27"][1].vgs > vgs["tt_1v80_27"][1].vgs > vgs["snfp_1v80_27"][1].vgs
    assert corners.parse("fnsp_1v80_27").lib_section == "sf"
