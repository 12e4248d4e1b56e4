# bias_cgm — constant-gm bias reference on pnp_05v5 (issue 4, bias part)

Cell `design/bias_cgm/bias_cgm.spice` (`.subckt bias_cgm vdd vss pd ib0 ib1 ib2 ib3`), schematic
`design/bias_cgm/bias_cgm.sch`/`.sym`, sizes `ibris/sizes_bias.py`, benches `sim/bias_cgm/` run by
`ibris/bench_bias.py`, tests `tests/test_bias_cgm.py`.

Every number below was printed by the command written above it (run from the repo root). The
commands that simulate:

```sh
# C1: full form (45 PVT points; DC, 4 ramps + pd release, PSRR); writes build/run/tb_bias_cgm/*/measured.json
IBRIS_FORM=full .venv/bin/python -c "from ibris import bench_bias; [print(l) for l in bench_bias.run_bench('tb_bias_cgm', 3)]"
# C2: per-corner table and C3: worst/best over the corners, both read what C1 wrote
.venv/bin/python -c "from ibris import bench_bias; bench_bias.print_summary()"
.venv/bin/python -c "from ibris import bench_bias; print('\n'.join(bench_bias.extremes()))"
# C4: hand analysis from the sizes (no simulation of the cell)
.venv/bin/python -c "from ibris import bench_bias; print(bench_bias.hand())"
# C5: headroom stacks at the headroom corner, from the cell's operating point
.venv/bin/python -c "from ibris import bench_bias; print('\n'.join(bench_bias.headroom_report('ss_1v62_m40')))"
# C6: mismatch Monte Carlo, 30 samples, seed 7, tt
.venv/bin/python -c "from ibris import bench_bias; print(bench_bias.mismatch_mc(30))"
# C7: planted fault (start-up removed) and C8: DC solution started from the former latch state
.venv/bin/python -c "from ibris import bench_bias; print(bench_bias.planted_fault())"
.venv/bin/python -c "from ibris import bench_bias; print(bench_bias.latch_check())"
# C9: the parameter values
.venv/bin/python -c "from ibris import sizes_bias; print(sizes_bias.derived())"
# C10-C13: the alternatives sections 4, 6 and 7 compare against (other sizes, same benches)
.venv/bin/python -c "from ibris import bench_bias as b; from ibris.sizes_bias import BiasSizes as S; print(b.mismatch_mc(30, sizes=S(w_ld=16, l_ld=8)))"
.venv/bin/python -c "from ibris import bench_bias as b; from ibris.sizes_bias import BiasSizes as S; print(b.mismatch_mc(30, sizes=S(w_p=10, l_p=1, r1=20.65e3)))"
.venv/bin/python -c "from ibris import bench_bias as b; from ibris.sizes_bias import BiasSizes as S; print(b.psrr(['ss_1v62_m40', 'tt_1v80_27'], sizes=S(w_ld=16, l_ld=8)))"
.venv/bin/python -c "from ibris import bench_bias as b; from ibris.sizes_bias import BiasSizes as S; print(b.startup(['ff_1v98_m40'], sizes=S(w_su3=1.0, l_su3=0.5)))"
```

The short (CI) form is `bench_bias.run_bench('tb_bias_cgm', 2)` with IBRIS_FORM unset: DC and
start-up (ramps 10 ns and 100 µs, pd release) at typ + `extreme_bias`, PSRR at typ only.
`pytest tests/test_bias_cgm.py` runs it (61-71 s on 2 cores in our runs, with ngspice taking ~10 s to
load the kit's models on this busy machine).

## 1. What the cell must hold

The CTLE's boost is K = 1 + gm·Rs/2, with gm of its n input device (nfet W=40 L=0.5, 7.67 × the 10 µA
reference, i.e. ~77 µA per side) and Rs a res_high_po_0p69. The figure of merit is therefore
**gm·R of a replica**: the same nfet, its tail mirrored 7.67:1 (W=46.02 L=3 from the W=6 L=3 ibias
diode that ib0 feeds, exactly as in the CTLE), Vds = 0.6 V, times the resistance of a
res_high_po_0p69 L=3 µm at the same corner. `bias_drift` = |gm·R / gm·R(tt_1v80_27) − 1| in %.

## 2. Topology and why: the headroom stack at ss / 1.62 V / −40 °C

A ΔVBE/R core: Q1 (one pnp_05v5_W3p40L3p40) and Q2 (eight of them, separate instances) fed by
equal pfet sources; R1 (res_high_po_0p69) in series with Q2. An **nfet-input error amplifier**
(XMA1..4, tail XMAT) forces V(na) = V(nb), so I = VT·ln 8 / R1 per branch. Cascoded pfet sources
(XP/XPC, gates pg and pc) copy the core to four outputs of four units each.

Why not a self-biased (amplifier-less) ΔVBE pair or an nfet beta multiplier? At the headroom corner
the cell's own operating point gives (C5):

```
operating point at ss_1v62_m40 (VDD = 1.62 V):
  core branch : VDD 1.620 = Vsd(XP1) 0.190 [Vdsat 0.074] + Vsd(XPC1) 0.610 [Vdsat 0.063] + VEB(Q1) 0.820
  output      : VDD 1.620 = Vsd(XPO0) 0.189 [Vdsat 0.073] + Vsd(XPCO0) 0.668 [Vdsat 0.062] + V(ib0) = nfet diode Vgs 0.764
  pfet gate   : Vsg(core pfet) = VDD - V(pg) = 1.195; cascode gate V(pc) = 0.268
  amplifier   : inputs at VEB 0.820 = Vgs(XMA1) + Vds(XMAT) 0.188 [Vdsat 0.053]; Vds(XMA1) 0.237, Vds(XMA2) 0.192 [Vdsat 0.041]
  cascode leg : Vds(XMNC) = V(pc) 0.268 [Vdsat 0.061]
  start-up    : V(s) = 2.5 mV (XSU3 off)
  margins Vds - Vdsat [V]: XP1 +0.116, XPC1 +0.547, XPO0 +0.116, XPCO0 +0.605, XMA1 +0.195, XMA2 +0.150, XMAT +0.135, XMNC +0.207
```

* A self-biased core puts an nfet (diode) and a pfet diode in series with the pnp: the pfet-diode
  branch needs VEB + Vdsat,n + Vsg,p = 0.820 + ~0.05 + 1.195 = 2.07 V > 1.62 V (VEB, Vsg and the nfet
  Vdsat from C5). It cannot work there; with the amplifier the core stack is VEB + two pfet Vsd, and
  the pfet gate can sit wherever the amplifier puts it (0.425 V = 1.620 − 1.195 here).
* The amplifier's input common mode is a VEB (0.82 V cold, C5): a pfet pair would need
  VDD − Vsg,p − Vdsat > VEB, i.e. 1.62 − 1.195 − 0.05 = 0.37 V < 0.82 V: nfet input it is. Its tail has
  0.188 V (Vdsat 0.053) at the cold corner; at 125 °C the tail drops into triode (Vds 0.080 V, Vdsat
  0.090 V at ff/1.98/125: `headroom.XMAT` in build/run/tb_bias_cgm/ff_1v98_125/measured.json from C1), which costs ~1 mV of systematic input error there
  (C2 column Vos: −1.1 mV at ff/snfp 125 °C) — the reason the hot fast corners have the lowest core gm·R.
* At the headroom corner every stack keeps ≥ 0.116 V above Vdsat (C5 margins). Of the devices the bench
  watches (`bench_bias.HEADROOM`), the only one that leaves saturation at any of the 45 points (C1 detail)
  is the amplifier tail at 125 °C (above).
* The beta-multiplier family sets gm·R of *its own* nfet in strong inversion; the CTLE's device runs
  in moderate inversion (gm·VT/I = 0.4465 at typ, C2), where a PTAT current gives the better match
  (section 3).

Amplifier tail: first drawn as a copy of the core current (pfet from pg into an nfet diode). The DC
solution at ss/1.62/−40 then found a **second stable state** of that draft (not reproducible from the
current files, so no numbers here): pg near 0 V, outputs over ten times nominal, both amplifier inputs
above its common-mode range and every amplifier device in triode. The tail now comes
from XPT, a 0.4 copy of the cascode-gate leg, whose current RB limits to ~VDD/RB whatever pg does, so
the higher input always wins and pulls pg back. C8 starts the DC solution from that former state
(`LATCH_GUESS`: pg 0.05 V, vbn 1.0 V, inputs 0.9/1.4 V) and it returns to the normal point at every
short-form corner (I(ib0) = 10.00 / 8.09 / 12.16 / 7.92 / 12.56 µA at tt / ss_1v62_m40 / ff_1v98_125 /
tt_1v80_m40 / tt_1v80_125). Its gate (pgb) tracks vdd, which also keeps the tail steady under supply
ripple (section 5). A first alternative, a pd-gated weak pfet with Vsg = VDD, bounded the tail too but
swung with VDD and made the PSRR at 1 MHz much worse.

## 3. Equations

Core (C4, tt, 27 °C): VT = 25.86 mV, ln 8 = 2.079, ΔVBE = VT ln 8 = 53.8 mV (41.8 mV at −40 °C,
71.3 mV at 125 °C). R1 = 21.2 kΩ (L = 43.9 µm of res_high_po_0p69), so

    I_core = VT ln 8 / R1 = 2.537 µA,   I_out = 4 · I_core = 10.15 µA,   I_rep = 7.67 · I_out = 77.8 µA

Measured (C2, typ): I(ib0) = 10.00 µA; the core's own figure I_E2·R1/VT ("core gm·R", ideally
ln 8 = 2.079) is 2.116 at typ and 2.079..2.119 over all 45 points (C3): the core holds its ΔVBE/R point.

Replica: write gm·R = (gm·VT/I) × (I·R/VT). The second factor is what the reference controls: with
I ∝ VT/R1 and R of the same family, I·R/VT = 7.67 · 4 · ln 8 · R/R1 is constant but for mirror and
amplifier errors. In ideal weak inversion gm·VT/I = 1/n and gm·R = 5.83/n (C4, `gmr_weak_inv_n1` =
5.834 for n = 1). The replica sits in moderate inversion (W/L = 80 at ~77 µA), so gm·VT/I is below 1/n
and it rises with temperature as the inversion level falls. C2 separates the two factors:

| corner | gm·VT/I | I·R/VT | gm·R | drift % |
|---|---|---|---|---|
| tt_1v80_27 | 0.4465 | 5.779 | 2.580 | +0.00 |
| ss_1v62_m40 | 0.4161 | 5.904 | 2.457 | −4.80 |
| tt_1v80_m40 | 0.4210 | 5.796 | 2.440 | −5.45 |
| tt_1v80_125 | 0.4672 | 5.674 | 2.651 | +2.73 |
| ff_1v98_125 | 0.4746 | 5.536 | 2.627 | +1.81 |

**Where the 10 % goes:** the inversion factor gm·VT/I moves −6.8 % (cold) to +6.3 % (ff hot) against
typ; the reference's I·R/VT moves +2.2 % (ss cold: the 7.67:1 tail mirror runs at a lower Vds than its
diode) to −4.2 % (ff hot: the amplifier's −1.1 mV systematic error in a 71 mV ΔVBE, and the pnp's
finite β), partly cancelling. Worst over the row's set: 5.45 % (tt_1v80_m40); over all 45 points:
−6.05 % (ff_1v98_m40) to +3.19 % (fnsp_1v62_125) (C3). The remaining margin (≥ 3.9 %) is for
mismatch, which the row does not count (section 7). The drift is set by the replica's inversion
level, i.e. by the CTLE's choice W/L = 80 at 77 µA; the cure, if ever needed, is in the CTLE (a wider
input device, closer to weak inversion) or a small CTAT admixture in the bias (VEB/R2 across each
branch, R2 in the MΩ range at this current: not worth its area today).

Cascode gate: a pfet diode XPB2 at the core's current density sits at pg's level; RB drops
I_b·RB = 0.203 V (C4, `v_casc_margin`, PTAT) below it, which is what each pfet source keeps across
it: measured 0.190 V at the headroom corner (C5).

Supply current: the core legs (2 branches, 16 output units, 2 half-unit legs = 19 units) draw
19 · I_core = 48.2 µA at typ (C4); measured Idd = 51.8 µA at typ, 40.4..65.5 µA over the 45 points,
maximum at ss_1v98_125 (C3) — under the 80 µA budget of hand_analysis section 5.

## 4. Start-up and power-down

Zero current is a stable state of any self-biased reference; here the MIM on pg even drags pg up with
a rising supply. Start-up: XSU1 (weak pfet, W/L = 0.42/20, gate = pd) charges node s; XSU2 (gate vbn,
a half-unit copy of the core current) sinks it away once the core runs; while s is high XSU3 pulls pg
down. XSU3 is weak (0.42/2) on purpose: with 1/0.5 the outputs overshoot to 331 µA at ff_1v98_m40 on pd
release (C13); now the peak over all corners is 128 µA (C3), for about a microsecond. Running, V(s) = 2.5 mV at ss/1.62/−40 (C5): XSU3 is off.

Power-down (pd = 1): pg and pgb to vdd (every pfet source and the amplifier tail off), vbn and s to
vss, XSU1 off through its gate. An inverter (no static current) makes pdb.

Measured over all 45 points (C3): every ramp (10 ns, 1 µs, 100 µs, 1 ms) and the pd release pass
(final current within 2 % of the DC operating point, flat over the last 5 µs); the latest settling is
1.38 µs after the ramp end / release (fnsp_1v62_m40); on slow ramps the outputs track the supply and
are settled before it ends. With pd high, max |I(ib*)| = 3.6e-11 A and Idd ≤ 2.2e-7 A (leakage,
ff_1v98_125).

Planted fault (C7): the same cell without XSU1-3 never starts: I(ib0) stays at 1.6e-11 A (10 ns
ramp), 1.1e-11 A (100 µs ramp) and 9.6e-12 A (pd release) at typ, and every case FAILS. The test
`test_planted_fault_no_startup_fails_slow_ramp` builds that copy in a tmp dir and requires the slow
ramp to fail.

## 5. PSRR

Definition: 20·log10(|dI/dVDD| / I_DC) in dB re 1/V (−40 dB = 1 %/V), at the ib0 pin and for the
consumer's 1:1 copy (nfet W=6 L=3 mirrored from the ib0 diode, drain at 0.9 V): what the lane's
mirrors actually see.

Expectation: at DC the loop holds ΔVBE/R1, so what leaks is the amplifier's input error moving with
VDD (~mV/V against 54 mV) and the cascoded sources' finite output resistance: −35..−40 dB. Above the
loop's crossover pg is held to vdd by its MIM and the pfet gate capacitance (XCPG 1 pF), pc likewise
(XCPC 0.5 pF). At hundreds of MHz the output cascode's Cgd and drain-to-nwell capacitance inject
jωC·v straight into the consumer diode: a 10 fF path is 2π·400 MHz·10 fF = 25 µA/V (arithmetic), i.e. > 0 dB at the pin
for 10 µA — but most of that current only charges the consumer's gate capacitance.

Measured (C2/C3): typ −37.2 dB at 1 MHz; +6.2 dB (pin) / −4.3 dB (copy) at 400 MHz. Worst corner
fnsp_1v62_m40: −23.1 dB at 1 kHz, −11.6 dB at 1 MHz, +8.7 dB (pin) / −1.6 dB (copy) at 400 MHz — at
1.62 V cold the pfet sources have the least Vsd margin. Over the 45 points the 1 MHz figure spans
−11.6..−40.4 dB.

## 6. Sizes (C9; `ibris/sizes_bias.py`, BiasSizes defaults)

| what | value | why |
|---|---|---|
| R1 | 21.2 kΩ, res_high_po_0p69 L = 43.9 µm | I_core = 2.54 µA; same family as Rs |
| Q1 : Q2 | 1 : 8 × pnp_05v5_W3p40L3p40 | ln 8 = 2.08; 3×3 common-centroid array |
| core pfet source | W/L = 20/2 (2.5 µA) | σ(I_out) 3.2 % (C6); 10/1 gave 5.3 % (C11) |
| core cascode | 10/0.5 | |
| output source / cascode | 80/2, 40/0.5 (4 units: 10 µA) | |
| amplifier input | 40/4 | offset adds to a 42..71 mV ΔVBE |
| amplifier load | 4/2 | 16/8 halves the amplifier's σ but costs PSRR: 1 MHz −23.1 dB at typ, −12.1 dB at ss_1v62_m40 (C12) |
| amplifier tail | 8/1 from a 2/1 diode fed by XPT 4/2 (~2 µA) | bounded, tracks vdd |
| vbn and cascode-gate legs | half units (1.25 µA) | |
| RB | 160 kΩ, res_high_po_0p35 L = 159.8 µm | 0.2 V across each pfet source |
| XCPG / XCPC | 1 pF (22.2 µm square) / 0.5 pF (15.7 µm) | dominant pole; HF PSRR |
| start-up | XSU1 0.42/20, XSU2 16/2, XSU3 0.42/2 | |
| pd switches, inverter | 1/0.15 | |

## 7. Mismatch (information; not part of `bias_drift`)

C6 (tt, 30 samples, seed 7): σ(I_out) = 3.2 %, σ(gm·R) = 2.4 %, amplifier input error
0.58 ± 1.20 mV. The amplifier's σ is the largest single term (1.2 mV in 53.8 mV); loads of 16/8 cut it
to 0.53 mV but σ(gm·R) only to 2.26 % (C10) — the pfet mirrors and the bench's own 7.67:1 tail mirror
share the rest — and they cost PSRR (C12), so they were not kept. A larger ΔVBE (N = 24: ln 24 / ln 8
= 1.53, arithmetic) would shrink every offset term by a third at three times the pnp area.

## 8. Open

* No layout yet; the pnp 3×3 common-centroid and the pg/pc MIMs are the area items.
* At 400 MHz the pin PSRR is positive (+3.4..+8.7 dB): inherent to a pfet output into a small
  diode; the consumer copy is −1.6..−7.4 dB. If the CTLE's boost must be quiet at Nyquist under
  supply noise, the fix is at the consumer (a small cap on its ibias node).
* The mismatch term (section 7) is not in any spec row; the lead may want a yield row for it.
