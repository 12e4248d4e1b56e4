"""Hand analysis of the Ibris lane: the equations of docs/hand_analysis.md, one function each.

Pure functions take numbers (operating points come from ngspice via ibris.devices, Pelgrom coefficients from
the kit's mismatch section via ibris.mismatch); `analyse()` gathers them at the corners the document quotes
and returns one flat dict of named figures that `render()` puts into the document.

Symbols (docs/hand_analysis.md section 2): per input pair, gm of one input device at its per-side current;
Rs and Cs between the two sources (split tails), RL and CL per output node; `a` the passive divider ratio
that shifts each pair's gate toward its working range (section 3).
"""
from __future__ import annotations

import json
import math
import re
from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import brentq

from .errors import IbrisError
from .paths import BUILD, ROOT, atomic_write, pdk_dir as _pdk

F_NYQ = 400e6          # 800 Mb/s NRZ
BIT_RATE = 800e6
ICMR = (0.2, 1.6)      # brief


# ----------------------------------------------------------------------------- section 2: the CTLE

def zero_hz(rs: float, cs: float) -> float:
    """wz = 1/(Rs Cs)."""
    return 1 / (2 * math.pi * rs * cs)


def boost_factor(gm: float, rs: float) -> float:
    """K = 1 + gm Rs / 2: DC transconductance is divided by K, high-frequency transconductance is not."""
    return 1 + gm * rs / 2


def pole1_hz(gm: float, rs: float, cs: float) -> float:
    """wp1 = (1 + gm Rs/2)/(Rs Cs) = K wz."""
    return boost_factor(gm, rs) * zero_hz(rs, cs)


def pole2_hz(rl: float, cl: float) -> float:
    """Roll-off pole 1/(RL CL)."""
    return 1 / (2 * math.pi * rl * cl)


def dc_gain(gm: float, rs: float, rl: float, a: float = 1.0) -> float:
    """A = a gm RL / (1 + gm Rs/2), per conducting pair, divider ratio a in front."""
    return a * gm * rl / boost_factor(gm, rs)


def response(f, gm: float, rs: float, cs: float, rl: float, cl: float, a: float = 1.0):
    """First-order CTLE H(f) = A (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)), complex."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    wz, wp1, wp2 = (2 * math.pi * x for x in (zero_hz(rs, cs), pole1_hz(gm, rs, cs), pole2_hz(rl, cl)))
    return dc_gain(gm, rs, rl, a) * (1 + s / wz) / ((1 + s / wp1) * (1 + s / wp2))


def boost_db(gm: float, rs: float, cs: float, rl: float, cl: float, f: float = F_NYQ) -> float:
    """Gain at f relative to DC gain, in dB: what the boost rows measure."""
    h = response([0.0, f], gm, rs, cs, rl, cl)
    return float(20 * np.log10(abs(h[1]) / abs(h[0])))


def rs_for_boost(target_db: float, gm: float, cs: float, rl: float, cl: float) -> float:
    """Rs that gives `target_db` at 400 MHz with Cs fixed: the trim codes switch Rs, Cs stays."""
    return brentq(lambda rs: boost_db(gm, rs, cs, rl, cl) - target_db, 10.0, 1e6, xtol=0.01)


def crossover_boost_db(gm: float, rs: float, cs: float, rl: float, cl: float, frac: float) -> float:
    """Boost at 400 MHz while the second pair conducts a fraction `frac` of its current (gm ~ current in
    moderate inversion), summed with the fully-on first pair: the crossover of section 4."""
    f = [0.0, F_NYQ]
    h = response(f, gm, rs, cs, rl, cl) + (response(f, gm * frac, rs, cs, rl, cl) if frac > 0 else 0)
    return float(20 * np.log10(abs(h[1]) / abs(h[0])))


def divider_response(f, r_in: float, r_sh: float, c_in: float, c_sh: float):
    """Input divider: R_in||C_in from the pin to the gate, R_sh||C_sh from the gate to its rail (C_sh is
    the gate's own capacitance). DC ratio R_sh/(R_in+R_sh); above both corners C_in/(C_in+C_sh)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z_in = r_in / (1 + s * r_in * c_in)
    z_sh = r_sh / (1 + s * r_sh * c_sh)
    return z_sh / (z_in + z_sh)


def fold_pole_hz(gm_casc: float, c_node: float) -> float:
    """The folding node: the pair's drain current enters the cascode's source, 1/gm_casc, loaded by the
    pair's and the folding source's drain capacitance and the cascode's own gate capacitance."""
    return gm_casc / (2 * math.pi * c_node)


def ctle_sum_response(f, paths: list[dict], rl: float, cl: float):
    """Both pairs summed at the folded-cascode output: each path is its divider times its degenerated
    pair times its folding-node pole, {r_in, r_sh, c_in, c_g, gm, rs, cs, f_fold}. The hand model that
    issue 3 checks against simulation."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    h = 0
    for p in paths:
        h = h + divider_response(f, p["r_in"], p["r_sh"], p["c_in"], p["c_g"]) * \
            response(f, p["gm"], p["rs"], p["cs"], rl, cl) / (1 + s / (2 * math.pi * p["f_fold"]))
    return h


def rise_3db_hz(f, h) -> float:
    """First frequency where |H| is 3 dB above its DC value: where the zero shows in a response."""
    db = 20 * np.log10(np.abs(h) / abs(h[0]))
    k = int(np.argmax(db >= 3.0))
    if db[k] < 3.0:
        raise IbrisError("response never rises 3 dB above DC")
    return float(10 ** np.interp(3.0, db[k - 1:k + 1], np.log10(f[k - 1:k + 1])))


# ----------------------------------------------------------------------------- section 3: headroom

def vdd_min_both(vgs_n: float, vsg_p: float, vdsat_tail_n: float, vdsat_tail_p: float) -> float:
    """Both pairs conduct at one common mode only if VDD >= Vgs,n + |Vgs,p| + Vdsat,tn + Vdsat,tp."""
    return vgs_n + vsg_p + vdsat_tail_n + vdsat_tail_p


def n_gate_min(vgs_n: float, vdsat_tail_n: float) -> float:
    return vgs_n + vdsat_tail_n


def p_gate_max(vdd: float, vsg_p: float, vdsat_tail_p: float) -> float:
    return vdd - vsg_p - vdsat_tail_p


def n_input_min(vdd: float, vgs_n: float, vdsat_tail_n: float, a: float) -> float:
    """The n pair's gate is a*Vin + (1-a)*VDD (divider to VDD): lowest input CM it still amplifies."""
    return (n_gate_min(vgs_n, vdsat_tail_n) - (1 - a) * vdd) / a


def p_input_max(vdd: float, vsg_p: float, vdsat_tail_p: float, a: float) -> float:
    """The p pair's gate is a*Vin (divider to ground): highest input CM it still amplifies."""
    return p_gate_max(vdd, vsg_p, vdsat_tail_p) / a


# ----------------------------------------------------------------------------- section 6: offset

def pelgrom_sigma(a_vt: float, w: float, l: float) -> float:
    """sigma(dVt) of a pair = A_VT / sqrt(W L)."""
    return a_vt / math.sqrt(w * l)


def input_offset_sigma(a: float, sig_pair: float, gm_in: float, sig_src: float, gm_src: float,
                       sig_latch: float, gain_ctle: float, sig_div: float = 0.0) -> float:
    """Input-referred sigma: the pair, the folding current sources seen through gm_src/gm_in (sig_src and
    gm_src already combine the top and bottom sources, both of which feed the outputs in every region),
    the divider's ratio error and the latch's own offset divided by the CTLE's DC gain; all referred
    through the divider 1/a."""
    at_gate = math.sqrt(sig_pair ** 2 + (gm_src / gm_in * sig_src) ** 2 + sig_div ** 2
                        + (sig_latch / gain_ctle * a) ** 2)
    return at_gate / a


def divider_sigma(a: float, v_across: float, sig_r: float) -> float:
    """Differential gate offset from resistor mismatch: each side's ratio a = R2/(R1+R2) moves by
    a(1-a)*sqrt(2)*sig_r, times the voltage across the divider; two independent sides add as sqrt(2)."""
    return math.sqrt(2) * v_across * a * (1 - a) * math.sqrt(2) * sig_r


def kit_res_mismatch(models_global: str) -> float:
    """res_high_po matching constant (relative sigma * um) from the kit's models_global.spice."""
    m = re.search(r"sw_mm_sky130_fd_pr__res_high_po\s*=\s*([0-9.eE+-]+)", models_global)
    if not m:
        raise IbrisError("kit: no sw_mm_sky130_fd_pr__res_high_po in models_global.spice")
    return float(m.group(1))


# ----------------------------------------------------------------------------- section 8: derived limits

LIBERTY = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib"
FLOP = "sky130_fd_sc_hd__dfxtp_1"


def flop_aperture_ns(lib_text: str, cell: str = FLOP) -> dict:
    """Setup and hold of the controller's capture flop from the kit's liberty (slow corner), at the
    fastest data and clock slews (the first table entry: our CMOS output edges are sharp)."""
    start = lib_text.find(f'cell ("{cell}")')
    if start < 0:
        raise IbrisError(f"liberty: no cell {cell}")
    block = lib_text[start:lib_text.find("cell (", start + 10)]
    d_pin = block[block.find('pin ("D")'):]
    out = {}
    for kind in ("setup_rising", "hold_rising"):
        head = d_pin[:d_pin.find(f'timing_type : "{kind}"')]
        tables = re.findall(r'values\("([-\d.eE]+)', head)[-2:]          # rise and fall constraint
        out[kind.split("_")[0]] = max(float(x) for x in tables)
        d_pin = d_pin[d_pin.find(f'timing_type : "{kind}"') + 1:]
    return out


def dcc_loop(i_cp: float, c_loop: float, dv_range: float, duty_range: float, run_bits: int,
             duty_err: float) -> dict:
    """Charge-pump DCC: per-bit step, ripple over a run of identical bits, lock time, duty wobble.

    The pump integrates (duty - 50 %): over a run of N identical bits the node walks N*Icp*UI/C (the
    ripple); from a duty error e the mean current is 2e*Icp, so the node crosses dv_range*e/duty_range
    in t = C*dV/(2e*Icp). Ripple times lock time is therefore fixed by the run length and the control
    gain, whatever Icp/C: the trade that sets both derived rows (section 8.2)."""
    ui = 1 / BIT_RATE
    step = i_cp * ui / c_loop
    ripple = run_bits * step
    k_duty = duty_range / dv_range                        # duty per volt of control
    dv_needed = duty_err / k_duty
    t_lock = c_loop * dv_needed / (2 * duty_err * i_cp)
    return {"step_v": step, "ripple_v": ripple, "k_duty_per_v": k_duty, "t_lock_s": t_lock,
            "wobble": ripple * k_duty, "ripple_x_lock": ripple * t_lock}


# ----------------------------------------------------------------------------- the design start

@dataclass
class Start:
    """The hand-analysis starting point that `make size` (issue 3) refines. Units: A, um, ohm, F."""
    a_n: float = 0.70               # divider ratio toward VDD in front of the n pair (section 3)
    a_p: float = 0.65               # divider ratio toward ground in front of the p pair
    i_side_n: float = 100e-6        # per-side tail current of the n pair
    i_side_p: float = 100e-6        # p pair: same current; its Rs is scaled for the same K (section 2)
    w_n: float = 60.0               # the pair is the largest single offset term (section 6), its capacitance
                                    # costs boost at ss: sized for the boost, its offset trimmed
    l_n: float = 0.5
    w_p: float = 180.0              # short L: pfet |Vth| rises ~0.2 V from L=0.15 to 0.5 (section 3)
    l_p: float = 0.15
    w_tail_n: float = 60.0          # tails and folding sources: long (their current mismatch is offset,
    l_tail_n: float = 3.0           # section 6), wide enough for Vdsat ~0.15 V (section 3)
    w_tail_p: float = 120.0
    l_tail_p: float = 3.0
    w_rdiv: float = 1.41            # divider legs: matching needs area whatever R is (section 6)
    w_latch: float = 16.0           # latch input pair (nfet), sets the latch's offset (section 6) and loads
    l_latch: float = 0.5            # the CTLE's output (section 2)
    i_fold: float = 60e-6           # cascode current above the pair current in each folded branch
    rl: float = 2000.0
    cl: float = 60e-15              # latch input + cascode drains + wiring (section 2)
    cs: float = 0.5e-12
    boost_targets_db: tuple[float, float, float] = (1.5, 5.6, 8.0)   # trim codes at typ, single pair (section 2)
    i_latch: float = 150e-6         # latch gain stage tail
    i_cml2cmos: float = 180e-6      # average, inverter crowbar while biased at the CML level
    i_dcc: float = 40e-6
    i_bias: float = 80e-6
    r_div: float = 20e3             # each divider leg (section 3)
    latch_load_factor: float = 1.3  # latch load/tail mismatch adds ~30 % to its pair's sigma (section 6)
    i_cp: float = 0.8e-6            # DCC pump current (section 8.2)
    c_loop: float = 1e-12           # DCC loop capacitor, MIM
    dv_dcc: float = 0.6             # control swing that moves duty by +-duty_dcc
    duty_dcc: float = 0.10          # correction range the DCC must cover: +-10 % (issue 4)
    gm_ratio: float = 1.0           # gm_n/gm_p at typ, set by analyse()


# ----------------------------------------------------------------------------- gathering

CORNERS_QUOTED = ["tt_1v80_27", "ss_1v62_m40", "ff_1v98_125"]
HEADROOM_CORNER = "ss_1v62_m40"


def _op_table(s: Start, points: list[str]):
    from . import devices
    biases = [
        (s.i_side_n, s.w_n, s.l_n, s.i_side_p, s.w_p, s.l_p),                            # input pairs
        (s.i_side_n, s.w_tail_n, s.l_tail_n, s.i_side_p, s.w_tail_p, s.l_tail_p),        # tail sources
        (s.i_side_p + s.i_fold, s.w_tail_n, s.l_tail_n,                                  # folding sources:
         s.i_side_n + s.i_fold, s.w_tail_p, s.l_tail_p),                                 # n folds the p pair
        (s.i_latch / 2, s.w_latch, s.l_latch, s.i_side_p, s.w_p, s.l_p),                 # latch input pair
        (s.i_side_n, s.w_n, s.l_n, s.i_side_p * 0.5 / s.l_p, s.w_p, 0.5),               # p pair at L=0.5
    ]
    return devices.measure(points, biases)


def _ctle_corner(s: Start, d: dict, gm_n: float, gm_p: float, rs_n: list[float], cs_p: float) -> None:
    """Boost, poles and gain per trim code for both pairs at one corner's gm."""
    for i, rs in enumerate(rs_n):
        rs_p = rs * s.gm_ratio
        for tag, gm, r, c, a in (("n", gm_n, rs, s.cs, s.a_n), ("p", gm_p, rs_p, cs_p, s.a_p)):
            d[f"boost{i}_{tag}"] = boost_db(gm, r, c, s.rl, s.cl)
            d[f"k{i}_{tag}"] = boost_factor(gm, r)
            d[f"fp1_{i}_{tag}"] = pole1_hz(gm, r, c)
            d[f"adc{i}_{tag}"] = dc_gain(gm, r, s.rl, a)
        d[f"fz{i}"] = zero_hz(rs, s.cs)
        # Worst boost while the p pair turns on or off beside the fully-on n pair (section 4).
        d[f"boost{i}_xover_min"] = min(crossover_boost_db(gm_n, rs, s.cs, s.rl, s.cl, f)
                                       for f in np.linspace(0, 1, 41))


def analyse(s: Start | None = None, points: list[str] | None = None) -> dict:
    """Every number the hand-analysis document quotes, measured or computed, in one flat dict."""
    from . import corners as cornerlib, mismatch, spec
    s = s or Start()
    points = points or CORNERS_QUOTED
    ops = _op_table(s, points)
    out: dict = {"start": asdict(s)}
    typ = points[0]
    (pn, pp) = ops[typ][0]
    # Trim codes switch Rs (Cs stays); the p pair's Rs is scaled by gm_n/gm_p at typ so both pairs have
    # the same K, and its Cs by the inverse so both have the same zero (section 2).
    s.gm_ratio = pn.gm / pp.gm
    rs_n = [rs_for_boost(t, pn.gm, s.cs, s.rl, s.cl) for t in s.boost_targets_db]
    cs_p = s.cs / s.gm_ratio
    out["rs_n"], out["rs_p"], out["cs_p"] = rs_n, [r * s.gm_ratio for r in rs_n], cs_p
    out["gm_ratio"] = s.gm_ratio
    for point in points:
        c = cornerlib.parse(point)
        (pn, pp), (tn, tp), (fn, fp), (ln_, _), (_, pp_long) = ops[point]
        d = {"vth_p_long": pp_long.vth, "vsg_p_long": pp_long.vgs,"vgs_n": pn.vgs, "vsg_p": pp.vgs, "gm_n": pn.gm, "gm_p": pp.gm, "gmid_n": pn.gm_id,
             "gmid_p": pp.gm_id, "vdsat_n": pn.vdsat, "vdsat_p": pp.vdsat, "vth_n": pn.vth, "vth_p": pp.vth,
             "vdsat_tn": tn.vdsat, "vdsat_tp": tp.vdsat, "cgg_n": pn.cgg, "cgg_p": pp.cgg,
             "gm_fold_n": fn.gm, "gm_fold_p": fp.gm, "gm_latch": ln_.gm, "vdd": c.vdd}
        d["vdd_min_both"] = vdd_min_both(pn.vgs, pp.vgs, tn.vdsat, tp.vdsat)
        d["n_gate_min"] = n_gate_min(pn.vgs, tn.vdsat)
        d["p_gate_max"] = p_gate_max(c.vdd, pp.vgs, tp.vdsat)
        d["dead_zone"] = d["n_gate_min"] - d["p_gate_max"]          # > 0: neither pair conducts (no divider)
        d["dead_lo"], d["dead_hi"] = d["p_gate_max"], d["n_gate_min"]
        d["n_in_min"] = n_input_min(c.vdd, pn.vgs, tn.vdsat, s.a_n)
        d["p_in_max"] = p_input_max(c.vdd, pp.vgs, tp.vdsat, s.a_p)
        d["overlap"] = d["p_in_max"] - d["n_in_min"]                # > 0: both pairs (with dividers)
        d["covered"] = float(d["n_in_min"] <= ICMR[1] and d["p_in_max"] >= ICMR[0] and d["overlap"] > 0)
        _ctle_corner(s, d, pn.gm, pp.gm, rs_n, cs_p)
        # The same corner under the constant-gm bias: gm*Rs held at its typ value, minus the
        # bias_drift row's 10 % (section 8.5).
        gm_typ_n = ops[typ][0][0].gm
        for i, rs in enumerate(rs_n):
            d[f"boost{i}_cgm_lo"] = boost_db(0.9 * gm_typ_n, rs, s.cs, s.rl, s.cl)
            d[f"boost{i}_xover_cgm_lo"] = min(crossover_boost_db(0.9 * gm_typ_n, rs, s.cs, s.rl, s.cl, f)
                                              for f in np.linspace(0, 1, 41))
        d["fp2"] = pole2_hz(s.rl, s.cl)
        d["gain_step_db"] = 20 * math.log10(1 + d["adc1_p"] / d["adc1_n"])   # both pairs vs n alone
        d.update(_power(s, c.vdd))
        out[point] = d
    out["offset"] = _offset(s, ops, points, rs_n, mismatch)
    out["flop"] = flop_aperture_ns((_pdk() / LIBERTY).read_text())
    out["flop"]["aperture_ui"] = (out["flop"]["setup"] + max(out["flop"]["hold"], 0.0)) * 1e-9 * BIT_RATE
    out["flop"]["eye_width_limit_ui"] = spec.load().row("eye_width").limit.min
    out["flop"]["margin_ui"] = out["flop"]["eye_width_limit_ui"] - out["flop"]["aperture_ui"]
    out["dcc"] = dcc_loop(s.i_cp, s.c_loop, s.dv_dcc, s.duty_dcc, 7, s.duty_dcc)
    ripple_limit = spec.load().row("dcc_ripple").limit.max * 1e-3
    out["dcc"]["ripple_limit_v"] = ripple_limit
    out["dcc"]["t_lock_min_s"] = out["dcc"]["ripple_x_lock"] / ripple_limit
    out["offset"]["div_gain_p"] = 1 / s.a_p
    out["area"] = _area(s, rs_n, cs_p)
    return out


def _offset(s: Start, ops, points, rs_n, mismatch) -> dict:
    """Single-pair regions at the headroom corner: the worst case (no averaging of two pairs)."""
    from . import passives
    hp = HEADROOM_CORNER if HEADROOM_CORNER in points else points[0]
    (pn, pp), _, (fn, fp), (ln_, _), _ = ops[hp]
    pel_n = mismatch.measure(hp, "n", [(s.w_n, s.l_n), (s.w_tail_n, s.l_tail_n), (s.w_latch, s.l_latch)])
    pel_p = mismatch.measure(hp, "p", [(s.w_p, s.l_p), (s.w_tail_p, s.l_tail_p)])
    sig_latch = s.latch_load_factor * pelgrom_sigma(pel_n.a_vt, s.w_latch, s.l_latch)
    a_r = kit_res_mismatch((_pdk() / "libs.tech/combined/continuous/models_global.spice").read_text())
    r141 = passives.res("1p41")
    vdd = 1.62
    res = {"corner": hp, "avt_n": pel_n.a_vt, "avt_p": pel_p.a_vt, "sig_latch": sig_latch, "a_r": a_r}
    # both folding sources feed the outputs whichever pair conducts: top (pfet) and bottom (nfet)
    sig_top = pelgrom_sigma(pel_p.a_vt, s.w_tail_p, s.l_tail_p)
    sig_bot = pelgrom_sigma(pel_n.a_vt, s.w_tail_n, s.l_tail_n)
    src_curr = math.sqrt((fp.gm * sig_top) ** 2 + (fn.gm * sig_bot) ** 2)
    for tag, a, pair, gm_in, avt_in in (("n", s.a_n, (s.w_n, s.l_n), pn.gm, pel_n.a_vt),
                                        ("p", s.a_p, (s.w_p, s.l_p), pp.gm, pel_p.a_vt)):
        adc = dc_gain(gm_in, rs_n[1] * (1 if tag == "n" else s.gm_ratio), s.rl, 1.0)
        r_total = 2 * s.r_div
        legs = (r_total * (1 - a), r_total * a)
        sig_r = math.sqrt(sum((a_r / math.sqrt(s.w_rdiv * r141.length(r))) ** 2 for r in legs) / 2)
        # voltage across the divider at the end of the pair's range where it is largest
        v_across = vdd - ICMR[0] if tag == "n" else ICMR[1]
        res[f"sig_pair_{tag}"] = pelgrom_sigma(avt_in, *pair)
        res[f"sig_src_{tag}"] = src_curr / gm_in
        res[f"sig_div_{tag}"] = divider_sigma(a, v_across, sig_r)
        res[f"sig_latch_{tag}"] = sig_latch / adc
        res[f"sig_{tag}"] = input_offset_sigma(a, res[f"sig_pair_{tag}"], gm_in, src_curr / gm_in, gm_in,
                                               sig_latch, adc, res[f"sig_div_{tag}"])
    res["three_sigma"] = 3 * max(res["sig_n"], res["sig_p"])
    return res


# ----------------------------------------------------------------------------- sections 5 and 7

def _power(s: Start, vdd: float) -> dict:
    """Supply current per block when both pairs conduct (the most current the CTLE can draw)."""
    blocks = {
        "ctle_n_pair_and_folds": 2 * (s.i_side_n + s.i_fold),  # top sources feed n pair + p cascodes
        "ctle_p_pair": 2 * s.i_side_p,                         # p tails; their current leaves via bottom folds
        "dividers": 2 * vdd / (2 * s.r_div),                  # VDD -> R -> gate_n -> R -> in, in -> R -> gate_p -> R -> 0
        "latch": s.i_latch,
        "cml2cmos": s.i_cml2cmos,
        "dcc": s.i_dcc,
        "bias": s.i_bias,
    }
    p = {f"p_{k}": v * vdd for k, v in blocks.items()}
    p["p_total"] = sum(p.values())
    p["e_bit_pj"] = p["p_total"] / BIT_RATE * 1e12
    return p


MIM_F_PER_UM2 = 2e-15          # cap_mim_m3_1, kit: ~2 fF/um^2 (TOOLCHAIN.md)
HIPO_OHM_SQ = 320.0            # res_high_po, ~320 ohm/sq (TOOLCHAIN.md)


def _area(s: Start, rs_codes: list[float], cs_p: float) -> dict:
    """Lane area estimate from MIM and res_high_po densities plus device and routing overhead."""
    mim = (s.cs + cs_p) / MIM_F_PER_UM2 * 1.3                 # both pairs' Cs, 30 % plate margin
    mim += 4 * 0.9e-12 / MIM_F_PER_UM2 * 1.3                  # divider compensation caps (section 3)
    mim += 1e-12 / MIM_F_PER_UM2 * 1.3                        # DCC loop capacitor (section 8.2)
    from . import passives
    w_res = 0.35
    squares = (2.5 * max(rs_codes) + 2 * s.rl) / HIPO_OHM_SQ  # both pairs' Rs, the loads
    res = squares * w_res * w_res * 3.0                       # length x width x (pitch + dummies) factor
    leg = passives.res("1p41")                                # divider legs: 4 per side, 2 sides
    res += 2 * 2 * sum(s.w_rdiv * leg.length(r) for r in (2 * s.r_div * s.a_n, 2 * s.r_div * (1 - s.a_n))) * 2.0
    fets = 2 * (2 * s.w_n * s.l_n + 2 * s.w_p * s.l_p) * 4.0  # input quads with dummies, diffusion, taps
    fets += 4000.0                                            # latch, cascodes, mirrors, inverters, DCC, bias
    total_um2 = (mim + res + fets) * 1.5                      # routing, guard rings, shields
    return {"mim_um2": mim, "res_um2": res, "fet_um2": fets, "total_mm2": total_um2 * 1e-6}


# ----------------------------------------------------------------------------- document

DOC_TEMPLATE = ROOT / "docs" / "src" / "hand_analysis.md.in"
DOC = ROOT / "docs" / "hand_analysis.md"
RESULT = BUILD / "hand.json"


def flatten(d: dict, prefix: str = "") -> dict:
    out = {}
    for k, v in d.items():
        key = f"{prefix}{k}"
        if isinstance(v, dict):
            out.update(flatten(v, key + "."))
        elif isinstance(v, (list, tuple)):
            for i, x in enumerate(v):
                out[f"{key}.{i}"] = x
        else:
            out[key] = v
    return out


_PLACE = re.compile(r"\{\{\s*([\w.]+)\s*(?::\s*([^}]+?))?\s*\}\}")


def render(template: str, numbers: dict) -> str:
    """Replace {{key}} or {{key:fmt}} (Python format spec, plus scale suffixes: `|m` milli, `|u` micro,
    `|n` nano, `|f` femto, `|M` mega, `|k` kilo, `|p` pico, `|%` ratio to percent) by the analysis' numbers.
    An unknown key is an error: the document never shows a figure the analysis did not produce."""
    flat = flatten(numbers)
    scale = {"m": 1e3, "u": 1e6, "n": 1e9, "f": 1e15, "M": 1e-6, "k": 1e-3, "p": 1e12, "%": 100.0}

    def sub(m: re.Match) -> str:
        key, fmt = m.group(1), (m.group(2) or ".3g")
        if key not in flat:
            raise IbrisError(f"{DOC_TEMPLATE.name}: no figure named '{key}' in the hand analysis")
        val = flat[key]
        if "|" in fmt:
            fmt, unit = fmt.split("|", 1)
            val = val * scale[unit]
        return format(val, fmt)

    return _PLACE.sub(sub, template)


def run() -> dict:
    numbers = analyse()
    atomic_write(RESULT, json.dumps(numbers, indent=1, default=float))
    text = render(DOC_TEMPLATE.read_text(), numbers)
    atomic_write(DOC, text)
    return numbers
