"""Lane sizes in physical units -> the one generated parameter file, design/params.spice.

The optimiser (issue 3) searches over `Sizes`; everything the netlists need is derived here, once:
mirror widths from current ratios (every source mirrors the one bias diode at the same L, so W ratio =
current ratio), resistor lengths from ohms via the kit's measured res_high_po (ibris.passives), MIM
sides from farads. The file is generated; nobody edits it by hand.
"""
from __future__ import annotations

from dataclasses import asdict, dataclass, fields

from . import hand, passives
from .paths import ROOT, atomic_write

PARAMS = ROOT / "design" / "params.spice"
I_REF = 10e-6          # the lane's bias input (a bench source until the constant-gm bias lands)


_HAND = hand.Start()   # the hand analysis' starting point: where the search begins


@dataclass
class Sizes:
    """Everything the optimiser may move. Units: A, ohm, F, um."""
    # input dividers (section 3): total leg resistance and ratio; compensation capacitors
    r_div: float = 2 * _HAND.r_div
    a_n: float = _HAND.a_n
    a_p: float = _HAND.a_p
    c_in_n: float = 900e-15         # over-compensated: a gm-independent HF shelf (fills the crossover dip)
    c_in_p: float = 900e-15
    c_in_sw: float = 450e-15        # the part of the shelf that code 0 switches off
    w_swc: float = 8.0
    # pairs
    i_side_n: float = _HAND.i_side_n
    i_side_p: float = _HAND.i_side_p
    w_n: float = _HAND.w_n
    l_n: float = _HAND.l_n
    w_p: float = _HAND.w_p
    l_p: float = _HAND.l_p
    # degeneration: high-boost Rs, and the two shunts that lower it for codes 1 and 0
    rs_hi: float = 3300.0
    rs_mid: float = 1900.0
    rs_lo: float = 200.0            # the divider shelf already gives ~1.5 dB: code 0 needs little Rs
    cs_n: float = _HAND.cs
    p_scale: float = 1.047          # Rs_p = p_scale * Rs_n, Cs_p = Cs_n / p_scale (same K, same zero)
    w_sw: float = 24.0              # at the shunt's AC ground: size costs no bandwidth, Ron would add to Rs
    # folded cascode and load
    i_cas: float = _HAND.i_fold
    rl: float = _HAND.rl
    w_casc_n: float = 8.0
    w_casc_p: float = 16.0
    # bias network
    l_bias: float = 3.0             # long: the folding sources' current mismatch is offset (section 6)
    w_bias: float = 6.0             # the ibias diode; sources scale from it
    w_bias_p: float = 12.0
    w_cb: float = 0.42              # weak nfet diode: vbnc = Vgs(casc) + Vdsat(sink) + margin
    l_cb: float = 1.6
    w_cbp: float = 1.0              # weak pfet diode: vbpc = VDD - Vsg(casc) - Vdsat(top) - margin
    l_cbp: float = 0.7
    top_wide: float = 1.5           # top sources wider than their mirror ratio: less Vdsat under the CMFB
    # CMFB
    i_cmfb: float = 20e-6
    w_cmfb: float = 4.0
    l_cmfb: float = 0.5
    w_cmfb_load: float = 4.0
    c_cmfb: float = 0.2e-12


def derived(s: Sizes) -> dict[str, float]:
    """The .param values the netlists read (prefix ctle_)."""
    r35, r69, r141, mim = passives.res("0p35"), passives.res("0p69"), passives.res("1p41"), passives.mim()
    k = lambda i: i / I_REF                         # mirror ratio from the reference current
    rin_n, rup_n = s.r_div * (1 - s.a_n), s.r_div * s.a_n
    rin_p, rdn_p = s.r_div * (1 - s.a_p), s.r_div * s.a_p
    # parallel shunts: rs_mid = rs_hi || rx ; rs_lo = rs_mid || ry
    rx = 1 / (1 / s.rs_mid - 1 / s.rs_hi)
    ry = 1 / (1 / s.rs_lo - 1 / s.rs_mid)
    p = {
        "wb": s.w_bias, "lb": s.l_bias, "wbp": s.w_bias_p,
        "wcb": s.w_cb, "wcbp": s.w_cbp, "lcb": s.l_cb, "lcbp": s.l_cbp,
        "l_rin_n": r141.length(rin_n), "l_rup_n": r141.length(rup_n),
        "l_rin_p": r141.length(rin_p), "l_rdn_p": r141.length(rdn_p),
        "w_cin_n": mim.side(s.c_in_n - s.c_in_sw), "w_cin_p": mim.side(s.c_in_p - s.c_in_sw),
        "w_cb_n": mim.side(s.c_in_sw), "w_cb_p": mim.side(s.c_in_sw), "wswc": s.w_swc,
        "l_bleed": r35.length(200e3),
        "wn": s.w_n, "lnp": s.l_n, "nfn": 1, "wp": s.w_p, "lpp": s.l_p, "nfp": 1,
        "wtn": s.w_bias * k(s.i_side_n), "wtp": s.w_bias_p * k(s.i_side_p),
        "l_rs_n": r69.length(s.rs_hi / 2), "l_rs_p": r69.length(s.p_scale * s.rs_hi / 2),
        "l_rx_n": r69.length(rx / 2), "l_rx_p": r69.length(s.p_scale * rx / 2),
        "l_ry_n": r69.length(ry / 2), "l_ry_p": r69.length(s.p_scale * ry / 2),
        "w_cs_n": mim.side(s.cs_n), "w_cs_p": mim.side(s.cs_n / s.p_scale),
        "wsw": s.w_sw, "wswp": 2 * s.w_sw,
        # top sources must carry the n pair plus the whole bottom sink current when the p pair is off
        "wpt": s.top_wide * s.w_bias_p * k(s.i_side_n + s.i_side_p + s.i_cas), "wpc": s.w_casc_p,
        "wnb": s.w_bias * k(s.i_side_p + s.i_cas), "wnc": s.w_casc_n,
        "l_rl": r35.length(s.rl), "l_rref": r35.length(50e3),
        "wct": s.w_bias * k(s.i_cmfb), "wcp": s.w_cmfb, "lcp": s.l_cmfb, "wcl": s.w_cmfb_load,
        "w_ccm": mim.side(s.c_cmfb),
    }
    return {f"ctle_{k_}": float(v) for k_, v in p.items()}


def to_spice(s: Sizes, header: str = "") -> str:
    lines = ["* GENERATED by ibris/params.py (make size) -- DO NOT EDIT. Sizes of every lane cell.",
             *(f"* {h}" for h in header.splitlines()),
             "* sizing variables (physical units):",
             *(f"*   {f.name} = {getattr(s, f.name):.6g}" for f in fields(s))]
    for name, v in derived(s).items():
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
