"""Constant-gm bias reference bias_cgm (issue 4, bias part): short benches against real ngspice and the kit.

Runs the short form (DC + start-up at typ and extreme_bias, PSRR at typ) once per module, then checks
start-up at every ramp of the short set, the output current band, power-down, the supply budget, the
result files the checker reads, that the subcircuit holds only kit devices, and a planted fault: the
cell with its start-up devices removed must FAIL the slow-ramp start-up check.
"""
from __future__ import annotations

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from ibris import bench_bias
from ibris.benches import RESULTS
from ibris.paths import ROOT

from ibris import netlist  # noqa: E402

CELL = netlist.ensure("bias_cgm", "lvs")   # the cell as netlisted from its schematic
TT = bench_bias.TYP
I_BAND = (6e-6, 15e-6)          # sane band of one output over PVT (nominal 10 uA; PTAT core: ~8..12.5)
IDD_MAX = 80e-6                 # bias cell with its four outputs (docs/hand_analysis.md section 5)
SLOW = bench_bias._ramp_name(bench_bias.SLOW_RAMP)

KIT_MODELS = re.compile(r"^sky130_fd_pr__(nfet_01v8|pfet_01v8|pnp_05v5_W0p68L0p68|pnp_05v5_W3p40L3p40|"
                        r"res_high_po_(0p35|0p69|1p41|2p85|5p73)|cap_mim_m3_1)$")


@pytest.fixture(scope="module")
def short():
    return bench_bias.run("short", workers=2)


# ------------------------------------------------------------------ netlist hygiene (no simulation)

def device_problems(text: str, cell: str = "bias_cgm") -> list[str]:
    """Every element line inside `.subckt cell` must be an X instance of an allowed sky130_fd_pr model,
    with no m= on a pnp (netgen) and no mult= on a resistor (not parallel copies in ngspice)."""
    lines, inside, bad = [], False, []
    for raw in text.splitlines():
        s = raw.split("$")[0].strip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        elif s and not s.startswith("*"):
            lines.append(s)
    found = False
    for s in lines:
        tok = s.split()
        low = tok[0].lower()
        if low == ".subckt" and len(tok) > 1 and tok[1] == cell:
            inside = found = True
            continue
        if low.startswith(".ends") and inside:
            inside = False
            continue
        if not inside:
            continue
        if low.startswith("."):
            bad.append(f"control line inside the cell: {s}")
            continue
        if not low.startswith("x"):
            bad.append(f"not a kit instance: {s}")
            continue
        pos = [t for t in tok[1:] if "=" not in t]
        model = pos[-1] if pos else ""
        if not KIT_MODELS.match(model):
            bad.append(f"{tok[0]}: model '{model}' is not an allowed kit device")
        kv = {t.split("=")[0].lower(): t.split("=", 1)[1] for t in tok[1:] if "=" in t}
        multi = {k: v for k, v in kv.items() if k in ("m", "mult") and v != "1"}
        if "pnp" in model and multi:
            bad.append(f"{tok[0]}: m=/mult= other than 1 on a pnp")
        if "res_high_po" in model and multi:
            bad.append(f"{tok[0]}: mult= other than 1 on a resistor (not parallel copies in ngspice)")
    if not found:
        bad.append(f"no .subckt {cell}")
    return bad


def test_only_kit_devices():
    assert device_problems(CELL.read_text()) == []


@pytest.mark.parametrize("planted", ["RX pg vss 1k", "VX pg vss DC=0", "IX vdd pg DC=1u", "BX pg 0 V=1",
                                     "EX pg 0 na 0 1", "CX pg vss 1p", "XQX vss vss na sky130_fd_pr__pnp_05v5_W3p40L3p40 m=2",
                                     "XMX a b c d ideal_switch"])
def test_hygiene_check_catches_ideal_elements(planted):
    # xschem closes the subcircuit with a bare ".ends": plant before the last one, and prove it landed
    text = CELL.read_text()
    cut = text.rstrip().rfind("\n.ends") + 1
    assert cut > 0, "no .ends in the netlist"
    text = text[:cut] + planted + "\n" + text[cut:]
    assert planted in text
    assert device_problems(text), planted


def test_ports_and_pnp_instances():
    text = CELL.read_text()
    assert re.search(r"^\.subckt bias_cgm vdd vss pd ib0 ib1 ib2 ib3\s*$", text, re.M)
    assert len(re.findall(r"^XQ\w+ .*pnp_05v5", text, re.M)) == 9     # 1 + 8 units, each its own instance
    assert re.findall(r"^XSU\w+", text, re.M), "start-up devices are named XSU* (the planted fault removes them)"


# ------------------------------------------------------------------ start-up judge (no simulation)

def test_judge_startup_rejects_a_stuck_or_late_reference():
    t = np.linspace(0, 40e-6, 401)
    dc = [10e-6] * 4
    good = np.outer(np.clip(t / 1e-6, 0, 1), dc)
    assert bench_bias.judge_startup(t, good, dc, 0)["pass"]
    assert not bench_bias.judge_startup(t, np.zeros_like(good), dc, 0)["pass"]
    late = np.outer(np.where(t > 39e-6, 1.0, 0.0), dc)      # reaches the value only at the very end
    assert not bench_bias.judge_startup(t, late, dc, 0)["pass"]


# ------------------------------------------------------------------ the short benches

def test_startup_every_ramp(short):
    want = set(bench_bias.startup_cases("short"))
    assert {"ramp_10ns", SLOW, "pd_release"} <= want
    for p, d in short.items():
        assert set(d["startup"]) == want, p
        for case, r in d["startup"].items():
            assert r["pass"], f"{p} {case}: {r}"


def test_output_current_band(short):
    for p, d in short.items():
        i = d["dc"]["i_out"]
        for k, x in enumerate(i):
            assert I_BAND[0] < x < I_BAND[1], f"{p} ib{k} = {x * 1e6:.2f} uA"
        assert max(i) / min(i) - 1 < 0.01, f"{p}: outputs differ {i}"


def test_power_down_turns_it_off(short):
    for p, d in short.items():
        off = d["dc"]["pd"]
        assert max(abs(x) for x in off["i_out"]) < bench_bias.PD_MAX_OUT, f"{p}: {off}"
        assert abs(off["idd"]) < bench_bias.PD_MAX_IDD, f"{p}: {off}"
        hold = d["startup"]["pd_release"]["pd_hold"]
        assert hold["i_out_max"] < bench_bias.PD_MAX_OUT, f"{p}: {hold}"


def test_supply_current_budget(short):
    for p, d in short.items():
        assert 0 < d["dc"]["idd"] < IDD_MAX, f"{p}: {d['dc']['idd'] * 1e6:.1f} uA"


def test_drift_results_for_the_checker(short):
    from ibris import corners, spec
    pts = corners.row_points(spec.load().row("bias_drift").corners)
    assert set(pts) <= set(short)
    for p in pts:
        doc = json.loads((RESULTS / bench_bias.BENCH / f"{p}.json").read_text())
        assert doc["bench"] == bench_bias.BENCH and doc["corner"] == p
        v = doc["values"]["bias_drift"]
        assert math.isfinite(v) and v >= 0
        assert v == pytest.approx(abs(short[p]["dc"]["drift_pct"]))
    assert short[TT]["values"]["bias_drift"] == 0.0
    g = short[TT]["dc"]
    assert g["gmr"] == pytest.approx(g["gm_rep"] * g["r_rep"])
    assert 1.5 < g["core_gmr"] < 2.5            # ln(8) = 2.08: the core runs at its Delta-VBE point


def test_psrr_measured_at_typ(short):
    q = short[TT]["psrr"]
    assert q is not None
    for f in ("1e+06", "4e+08"):
        assert math.isfinite(q["pin"][f]) and math.isfinite(q["copy"][f])
    assert q["pin"]["1000"] < -30          # low-frequency: < 3 %/V


# ------------------------------------------------------------------ planted fault: start-up removed

def test_planted_fault_no_startup_fails_slow_ramp(short, tmp_path: Path):
    text = CELL.read_text()
    fault = bench_bias.without_startup(text)
    assert fault != text and "XSU" not in re.sub(r"^\*.*$", "", fault, flags=re.M)
    cell = tmp_path / "bias_cgm_no_startup.spice"
    cell.write_text(fault)
    ref = {TT: short[TT]["dc"]}
    r = bench_bias.startup([TT], "short", workers=1, cell=cell, reference=ref)[TT]
    assert not r[SLOW]["pass"], f"naive reference started on the slow ramp: {r[SLOW]}"
    assert short[TT]["startup"][SLOW]["pass"]
