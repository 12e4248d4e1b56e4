"""Lane sizes in physical units -> the one generated parameter file, design/params.spice.

Every cell's sizes live here (the bias cell's in ibris/sizes_bias.py); everything the netlists need is
derived once: mirror widths from current ratios (every source mirrors its cell's one bias diode at the same
L, so W ratio = current ratio), resistor lengths from ohms via the kit's measured res_high_po
(ibris.passives), MIM sides from farads. `make size` (ibris/size.py) moves the CTLE's `Sizes`; the other
cells' sizes are design choices argued in docs/lane.md. The file is generated; nobody edits it by hand.
"""
from __future__ import annotations

from dataclasses import asdict, dataclass, fields

from . import hand, passives, sizes_bias
from .paths import ROOT, atomic_write

PARAMS = ROOT / "design" / "params.spice"
I_REF = 10e-6          # each cell's bias input: one output of bias_cgm (10 uA at typ, PTAT)


_HAND = hand.Start()   # the hand analysis' starting point: where the search begins


@dataclass
class Sizes:
    """The CTLE: everything the optimiser may move, and the CTLE's fixed choices. Units: A, ohm, F, um."""
    # input dividers (section 3): total leg resistance and ratio; compensation capacitors
    r_div: float = 40e3
    a_n: float = 0.705              # the search space's starting point is the previous sizing release's pick
    a_p: float = 0.713
    c_in_n: float = 704e-15         # over-compensated: a gm-independent HF shelf (fills the crossover dip)
    c_in_p: float = 949e-15
    c_in_sw: float = 312e-15        # the part of the shelf that code 0 switches off
    w_swc: float = 8.0
    # pairs
    i_side_n: float = 76.7e-6
    i_side_p: float = 73.7e-6
    # pair widths: above the hand start (less 1/f and Vth mismatch), below where the gate and junction
    # capacitance at the input and folding nodes cost boost at ss; their offset is trimmed (latch_gain)
    w_n: float = 60.0
    l_n: float = _HAND.l_n
    w_p: float = 180.0
    l_p: float = _HAND.l_p
    # degeneration: high-boost Rs, and the shunt that lowers it for code 1; code 0 shunts with a switch
    rs_hi: float = 3746.0
    rs_mid: float = 2772.0
    cs_n: float = 668e-15
    p_scale: float = 1.047          # Rs_p = p_scale * Rs_n, Cs_p = Cs_n / p_scale (same K, same zero)
    w_sw: float = 24.0              # shunt switches: their on-resistance adds to the shunt (code 0: is it)
    # folded cascode and load
    i_cas: float = 70.7e-6
    rl: float = 1535.0
    w_casc_n: float = 8.0
    w_casc_p: float = 16.0
    # bias network
    l_bias: float = 3.0             # long: the folding sources' current mismatch is offset (section 6)
    w_bias: float = 6.0             # the ibias diode; sources scale from it
    w_bias_p: float = 12.0
    w_cb: float = 0.42              # weak nfet diode: vbnc = Vgs(casc) + Vdsat(sink) + margin
    l_cb: float = 1.6
    w_cbp: float = 2.0              # weak pfet diode: vbpc = VDD - Vsg(casc) - Vdsat(top) - margin
    l_cbp: float = 0.7
    top_wide: float = 1.5           # top sources wider than their mirror ratio: less Vdsat
    l_top: float = 1.0              # fixed top sources and their diode: shorter than the tails (folding-node
                                    # pole), long enough that their mismatch stays small against Gm_DC
    top_fixed: float = 0.76         # share of (n pair + cascode) current the static top sources carry
    # bypass current switches (docs/lane.md): gates a tail saturation voltage inside each pair's limit
    w_byn: float = 80.0             # when its pair is off its Vth mismatch is offset, trimmed with the rest;
    l_byn: float = 0.5              # short: its drain and gate load the folding node (the boost at ss)
    w_byp: float = 120.0
    l_byp: float = 0.5
    r_by: float = 20e3
    # CMFB: pair -> diode -> fast top part; ocm's capacitance is the loop's dominant pole
    cm_ratio: float = 0.58          # output common mode / VDD: the latch's nfet pair needs it at ss/1.62 V
    i_cmfb: float = 20e-6           # its vref half, mirrored x(w_ctrl/w_cmfb_load), is the controlled top part
    w_cmfb: float = 40.0
    l_cmfb: float = 0.5
    w_cmfb_load: float = 8.0
    w_ctrl: float = 40.0            # controlled top part, mirror ratio w_ctrl / w_cmfb_load
    l_ctrl: float = 2.0
    w_finger: float = 8.0           # layout finger width of the wide devices: sets their nf (junction caps)
    c_ocm: float = 1e-12            # MIM part of ocm's capacitance
    w_mcoc: float = 20.0            # MOS part: nfet gate on ocm, ~3 pF
    l_mcoc: float = 20.0


@dataclass
class LatchSizes:
    """latch_gain (docs/lane.md, section 'latch'). Units: A, ohm, F, um."""
    w_bias: float = 2.0             # the ibias diode (10 uA), L = l_bias for every mirror
    l_bias: float = 1.0
    w_in: float = 16.0              # its offset, divided by the CTLE's DC gain (< 1), counts at the input
    l_in: float = 0.5
    i_tail: float = 90e-6
    w_x: float = 1.0                # cross-coupled pair: weak positive feedback
    l_x: float = 0.5
    i_x: float = 2.1e-6
    w_c: float = 16.0               # duty trim pair: large, its Vth mismatch is offset at the latch output
    l_c: float = 0.5
    i_c: float = 30e-6             # trim range and loop gain K = dD/dV: lock time ~ C/(2 Icp K)
    r_l: float = 7.6e3              # res_high_po_0p69: swing +-i_tail*r_l/2 per side around the trip point
    w_feed_diode: float = 20.0      # pfet diodes of the feed mirrors (10 uA)
    l_feed: float = 1.0
    i_feed_fixed: float = 100e-6    # fixed share of cm's current: MPF carries the rest (~1/4), so the CMFB
                                    # inverter sits near its trip point, where its gain is (loop gain, make loops)
    k_ctrl: float = 3.0             # controlled share: MPF mirrors the transconductor's diode x k_ctrl
    r_sense: float = 100e3
    r_in: float = 150e3             # PI network of the CMFB inverter
    r_z: float = 150e3
    c_f: float = 0.1e-12            # PI zero near the unity gain: a short settling tail after a supply
                                    # step (tb_supply_step), phase margin kept (make loops)
    w_xm: float = 4.0               # transconductor nfet and its degeneration: wide enough that its Vgs
                                    # leaves the CMFB inverter mid-rail at snfp/1.62 V/125 C (make loops)
    l_xm: float = 1.0
    r_x: float = 10e3
    c_cm: float = 0.52e-12
    # offset trim DAC (sign-magnitude): one LSB sinks i_os_lsb from one output, i_os_lsb/gm of the latch
    # pair at its input, that over the CTLE's DC gain at the lane input (largest where one pair works
    # alone, tb_offset_mc's detail). +-15 LSB must cover the raw offset's +-4 sigma and the residual after
    # calibration stays below one LSB (docs/lane.md, offset trim)
    i_os_lsb: float = 1.0e-6
    l_os: float = 2.1               # long units: a static trim, area is cheap next to matching


@dataclass
class C2cSizes:
    """cml2cmos; INV1 is also the latch's CMFB reference inverter. Units: um."""
    # INV1 meets the latch's +-0.1 V around its trip point at ss/1.62 V/-40 C, where it runs in weak
    # inversion: its drive there is exponential in its Vth, so under mismatch the 1.5/3.0 inverter missed
    # isolated bits (eye width at out 0.20 UI in one of eight samples, `make mc`). Twice as wide: twice the
    # drive into the same INV2, and its Vth spread (and the replica's) down by sqrt(2). It also follows a
    # supply step faster (tb_supply_step at ss: one wrong bit, 11 ns, against two and 20 ns before)
    wn1: float = 3.0
    wp1: float = 6.0
    l1: float = 0.15
    wn2: float = 0.84
    wp2: float = 1.68
    wnx: float = 0.42
    wpx: float = 0.84
    lx: float = 0.15                # keepers: at L = 0.5 they were too slow to follow a supply step
                                    # (tb_supply_step at ss and typ lost bits after 1.62 -> 1.98 V)
    wn3: float = 1.0
    wp3: float = 2.0
    wn4: float = 2.0
    wp4: float = 4.0


@dataclass
class DccSizes:
    """dcc_cp. Units: A, ohm, F, um."""
    w_bias: float = 16.0            # the ibias diode (10 uA) at L = l_bias; long for UP/DN matching
    l_bias: float = 8.0
    # pump current and loop capacitor scaled together (ripple Icp*UI/C and lock time unchanged): the lock
    # error the pump's switching leaves (a charge per period, docs/lane.md section 5) falls as 1/Icp
    i_pump: float = 2.5e-6          # ripple over PRBS7's running disparity ~ Icp*UI/C per bit: <= 10 mV
    w_up: float = 8.0               # pfet diode and UP source (2.5 uA)
    w_sw: float = 0.42
    w_swp: float = 0.84
    c_loop: float = 6e-12           # ripple per bit Icp*UI/C ~0.5 mV: a 7-bit run stays under the 10 mV row
    r1: float = 80e3                # vdref = 0.6 VDD
    r2: float = 120e3
    c_ref: float = 0.5e-12
    w_hold: float = 16.0            # hold switches: the pump's current crosses them while the loop is off
    # dump-node follower (docs/lane.md, section 5): a 5T OTA holding vdm at vdcc; its tail sinks
    # i_follow, several times the pump current it must absorb from the dump switches
    i_follow: float = 5e-6
    w_f: float = 4.0                # its nfet pair and pfet mirror, at L = l_f; the mirror wide (low
    w_fp: float = 32.0              # Vsg): the pair keeps its Vds with vdcc at 0.6 VDD at ss/1.62 V/-40 C
    l_f: float = 1.0
    c_dump: float = 0.3e-12         # vdm's capacitor: the dumped current between corrections, a few mV
    w_timer: float = 0.42           # start-up timer: ibias x (0.42/16) ~0.26 uA discharging c_timer from vdd
    c_timer: float = 0.22e-12       # ~0.8 us (typ), ~1.5 us at ss/-40 C (PTAT bias) after the bias runs: the
                                    # lane's outputs toggle by then (tb_dcc_lock windows)


@dataclass
class LaneSizes:
    latch: LatchSizes
    c2c: C2cSizes
    dcc: DccSizes
    w_spare: float = 2.0            # diode terminating the bias cell's spare output
    l_spare: float = 1.0


def lane_defaults() -> LaneSizes:
    return LaneSizes(LatchSizes(), C2cSizes(), DccSizes())


def derived(s: Sizes) -> dict[str, float]:
    """The .param values of the CTLE (prefix ctle_)."""
    r35, r69, r141, mim = passives.res("0p35"), passives.res("0p69"), passives.res("1p41"), passives.mim()
    k = lambda i: i / I_REF                         # mirror ratio from the reference current
    rin_n, rup_n = s.r_div * (1 - s.a_n), s.r_div * s.a_n
    rin_p, rdn_p = s.r_div * (1 - s.a_p), s.r_div * s.a_p
    # parallel shunt: rs_mid = rs_hi || rx
    rx = 1 / (1 / s.rs_mid - 1 / s.rs_hi)
    wbt = s.top_wide * s.w_bias_p * s.l_top / s.l_bias    # same current density at the shorter L
    p = {
        "wb": s.w_bias, "lb": s.l_bias, "wbp": s.w_bias_p, "wb4": 4 * s.w_bias, "wbp4": 4 * s.w_bias_p,
        "wbt": wbt, "wbt4": 4 * wbt, "ltop": s.l_top,
        "wcb": s.w_cb, "wcbp": s.w_cbp, "lcb": s.l_cb, "lcbp": s.l_cbp,
        "l_rin_n": r141.length(rin_n), "l_rup_n": r141.length(rup_n),
        "l_rin_p": r141.length(rin_p), "l_rdn_p": r141.length(rdn_p),
        "w_cin_n": mim.side(s.c_in_n - s.c_in_sw), "w_cin_p": mim.side(s.c_in_p - s.c_in_sw),
        "w_cb_n": mim.side(s.c_in_sw), "w_cb_p": mim.side(s.c_in_sw), "wswc": s.w_swc,
        "l_bleed": r35.length(200e3),
        "wn": s.w_n, "lnp": s.l_n, "wp": s.w_p, "lpp": s.l_p,
        "wtn": s.w_bias * k(s.i_side_n), "wtp": s.w_bias_p * k(s.i_side_p),
        "l_rs_n": r69.length(s.rs_hi / 2), "l_rs_p": r69.length(s.p_scale * s.rs_hi / 2),
        "l_rx_n": r69.length(rx / 2), "l_rx_p": r69.length(s.p_scale * rx / 2),
        "w_cs_n": mim.side(s.cs_n), "w_cs_p": mim.side(s.cs_n / s.p_scale),
        "wsw": s.w_sw, "wswp": 2 * s.w_sw,
        "wpt": wbt * k(s.top_fixed * (s.i_side_n + s.i_cas)), "wpc": s.w_casc_p,
        "wpf": s.w_ctrl, "lpf": s.l_ctrl,
        "wnb": s.w_bias * k(s.i_side_p + s.i_cas), "wnc": s.w_casc_n,
        "wbyn": s.w_byn, "lbyn": s.l_byn, "wbyp": s.w_byp, "lbyp": s.l_byp, "l_rby": r35.length(s.r_by),
        "wdn": s.w_byn * I_REF / s.i_side_n, "wdp": s.w_byp * I_REF / s.i_side_p,
        "l_rl": r35.length(s.rl),
        "l_rref1": r35.length(100e3 * (1 - s.cm_ratio)), "l_rref2": r35.length(100e3 * s.cm_ratio),
        "wct": s.w_bias * k(s.i_cmfb), "wcp": s.w_cmfb, "lcp": s.l_cmfb, "wcl": s.w_cmfb_load,
        "w_cocm": mim.side(s.c_ocm), "w_mcoc": s.w_mcoc, "l_mcoc": s.l_mcoc,
    }
    # finger counts of the wide devices (even, so the drains share diffusions symmetrically)
    nf = lambda w: max(1, 2 * round(w / s.w_finger / 2))
    for key, w in (("pt", p["wpt"]), ("pf", s.w_ctrl), ("nb", p["wnb"]), ("tn", p["wtn"]), ("tp", p["wtp"]),
                   ("byn", s.w_byn), ("byp", s.w_byp), ("pc", s.w_casc_p), ("nc", s.w_casc_n),
                   ("sw", s.w_sw), ("swp", 2 * s.w_sw), ("mcoc", s.w_mcoc)):
        p[f"nf_{key}"] = nf(w)
    p["nfn"], p["nfp"] = nf(s.w_n), nf(s.w_p)
    return {f"ctle_{k_}": float(v) for k_, v in p.items()}


def derived_lane(ls: LaneSizes) -> dict[str, float]:
    """The .param values of latch_gain (lat_), cml2cmos (c2c_), dcc_cp (dcc_) and rx_lane (lane_)."""
    r35, r69, mim = passives.res("0p35"), passives.res("0p69"), passives.mim()
    la, c, d = ls.latch, ls.c2c, ls.dcc
    kl = lambda i: la.w_bias * i / I_REF
    out = {
        "lat_wb": la.w_bias, "lat_lb": la.l_bias, "lat_win": la.w_in, "lat_lin": la.l_in,
        "lat_wt": kl(la.i_tail), "lat_wx": la.w_x, "lat_lx": la.l_x, "lat_wtx": kl(la.i_x),
        "lat_wc": la.w_c, "lat_lc": la.l_c, "lat_wtc": kl(la.i_c), "lat_l_rl": r69.length(la.r_l),
        "lat_wal": la.w_feed_diode, "lat_lf": la.l_feed,
        "lat_wfx": la.w_feed_diode * la.i_feed_fixed / I_REF, "lat_wf": la.k_ctrl * la.w_feed_diode,
        "lat_l_rs": r35.length(la.r_sense), "lat_l_rin": r35.length(la.r_in), "lat_l_rz": r35.length(la.r_z),
        "lat_w_cf": mim.side(la.c_f), "lat_wxm": la.w_xm, "lat_lxm": la.l_xm, "lat_l_rx": r35.length(la.r_x),
        "lat_w_cm": mim.side(la.c_cm / 2),   # half to each rail (design/latch_gain)
        "lat_wos": la.w_bias * la.i_os_lsb / I_REF * la.l_os / la.l_bias, "lat_los": la.l_os,
        "dcc_wb": d.w_bias, "dcc_lb": d.l_bias, "dcc_wdn": d.w_bias * d.i_pump / I_REF, "dcc_wup": d.w_up,
        "dcc_wsw": d.w_sw, "dcc_wswp": d.w_swp, "dcc_w_cl": mim.side(d.c_loop),
        "dcc_l_r1": r35.length(d.r1), "dcc_l_r2": r35.length(d.r2), "dcc_w_cr": mim.side(d.c_ref),
        "dcc_wf": d.w_f, "dcc_wfp": d.w_fp, "dcc_lf": d.l_f, "dcc_wft": d.w_bias * d.i_follow / I_REF,
        "dcc_w_cdm": mim.side(d.c_dump),
        "dcc_whold": d.w_hold, "dcc_wtm": d.w_timer, "dcc_w_ct": mim.side(d.c_timer),
        "lane_wsp": ls.w_spare, "lane_lsp": ls.l_spare,
    }
    out.update({f"c2c_{f.name}": float(getattr(c, f.name)) for f in fields(c)})
    return {k_: float(v) for k_, v in out.items()}


def all_params(s: Sizes, ls: LaneSizes | None = None) -> dict[str, float]:
    """Every .param of the lane: CTLE, the other cells, the bias cell."""
    return {**derived(s), **derived_lane(ls or lane_defaults()), **sizes_bias.derived()}


def to_spice(s: Sizes, header: str = "") -> str:
    lines = ["* GENERATED by ibris/params.py (make size) -- DO NOT EDIT. Sizes of every lane cell.",
             *(f"* {h}" for h in header.splitlines()),
             "* sizing variables (physical units):",
             *(f"*   {f.name} = {getattr(s, f.name):.6g}" for f in fields(s))]
    for name, v in all_params(s).items():
        lines.append(f".param {name}={v:.6g}")
    return "\n".join(lines) + "\n"


def write(s: Sizes, header: str = "") -> None:
    atomic_write(PARAMS, to_spice(s, header))


def as_dict(s: Sizes) -> dict:
    return asdict(s)


def read_sizes(path=PARAMS) -> Sizes:
    """The sizing variables recorded in a generated parameter file's header (what `make size` chose)."""
    import re
    from .errors import IbrisError
    vals = {}
    for line in path.read_text().splitlines():
        m = re.match(r"\*\s+(\w+) = ([-+0-9.eE]+)$", line)
        if m:
            vals[m.group(1)] = float(m.group(2))
    known = {f.name for f in fields(Sizes)}
    missing = known - set(vals)
    if missing:
        raise IbrisError(f"{path}: sizing variables missing from the header: {', '.join(sorted(missing))}")
    return Sizes(**{k: v for k, v in vals.items() if k in known})
