# Ibris lane — hand analysis

<!-- docs/hand_analysis.md is GENERATED from docs/src/hand_analysis.md.in by `make hand`
     (python -m ibris hand). Edit the template; every number comes from ibris/hand.py. -->

Every number below is computed by `make hand` (`python -m ibris hand`, code in `ibris/hand.py`).
Operating points (gm, Vgs, Vdsat, Cgg) come from ngspice runs of the kit's BSIM4 models at the
stated bias (`ibris/devices.py`); Pelgrom coefficients come from the kit's `_mm` mismatch sections
(`ibris/mismatch.py`). Nothing is a textbook constant except where the text says so (the MIM and
res_high_po densities of section 7). Raw figures: `build/hand.json`.

The three corners quoted are typical (tt, 1.80 V, 27 °C), the **headroom corner** (ss, 1.62 V,
−40 °C) and the fast/hot corner (ff, 1.98 V, 125 °C).

## 1. Architecture

```
 inp/inn ──┬─ divider to VDD (ratio a_n) ── n pair ─┐            folded cascode      ┌ latch ┐   ┌ inverter ┐   ┌ charge-pump ┐
           │                                       ├─ Rs‖Cs ──► (sums n and p pair) ─► gain  ├──►│ CML→CMOS ├──►│ duty-cycle  ├─► out
           └─ divider to GND (ratio a_p) ── p pair ─┘  trim       RL load, CMFB      │ stage │   └──────────┘   │ corrector   │
                                                                                     └───────┘                  └─────────────┘
                               constant-gm reference (pnp_05v5) ─► every current source
```

* **Rail-to-rail input**: complementary n and p input pairs, each with split tails and source
  degeneration Rs‖Cs, summed in a folded cascode (brief). Section 3 shows that at the headroom corner
  neither pair alone, nor both together, reaches the middle of the input common mode: a passive,
  capacitively compensated resistive divider in front of each pair moves its gate toward its own
  working range. A divider is linear at every input voltage, so it has none of the dead zone of an
  active level shifter (the thesis seed, table 2.1); what it costs is attenuation (sections 2, 6).
* **Boost trim**: three codes switch Rs (transistor switches, their on-resistance is part of Rs); Cs
  stays, so the zero moves down as the boost rises.
* **Bias**: a constant-gm reference on pnp_05v5 whose gm is set by a res_high_po resistor. The CTLE's
  boost K = 1 + gm·Rs/2 then depends on a ratio of two res_high_po resistors, not on the process
  corner (section 8.5).

## 2. The CTLE equations

Per pair, with gm the transconductance of one input device at its per-side current (the thesis seed,
eqs. 3.1–3.5):

| quantity | equation | code |
|---|---|---|
| zero | ωz = 1/(Rs·Cs) | `hand.zero_hz` |
| first pole | ωp1 = (1 + gm·Rs/2)/(Rs·Cs) | `hand.pole1_hz` |
| boost factor | K = 1 + gm·Rs/2 = ωp1/ωz | `hand.boost_factor` |
| roll-off pole | ωp2 = 1/(RL·CL) | `hand.pole2_hz` |
| DC gain | A = a·gm·RL/(1 + gm·Rs/2) | `hand.dc_gain` |
| transfer | H = A (1 + s/ωz)/((1 + s/ωp1)(1 + s/ωp2)) | `hand.response` |
| boost at 400 MHz | 20·log10 \|H(400 MHz)\|/\|H(0)\| | `hand.boost_db` |

K is the plateau ratio; what the spec rows measure is the gain at 400 MHz over the DC gain, which is
smaller than K because ωp1 and ωp2 are near 400 MHz. The trim codes are therefore solved numerically:
`hand.rs_for_boost` finds the Rs that gives each code's target at 400 MHz at typ, with
Cs = 0.50 pF, RL = 2000 Ω and CL = 60 fF (latch input, cascode
drains and wiring; issue 3 replaces it by the extracted value). The p pair's Rs is scaled by
gm,n/gm,p = 1.151 (typ) so both pairs have the same K, and its Cs by the inverse so both have the
same zero: Cs,p = 0.434 pF.

| code | target at typ | Rs,n | Rs,p | zero |
|---|---|---|---|---|
| 0 (low) | 1.5 dB | 837 Ω | 964 Ω | 380 MHz |
| 1 (nominal) | 5.6 dB | 1987 Ω | 2287 Ω | 160 MHz |
| 2 (high) | 8.0 dB | 2881 Ω | 3317 Ω | 110 MHz |

The targets sit above the rows (≤ 2, ≥ 4, ≥ 6 dB) by the crossover dip of section 4 and the bias
drift of section 8.5. Roll-off pole: RL·CL gives 1326 MHz, above Nyquist so the
peak is near 400 MHz.

Boost at 400 MHz, per pair, **at a fixed current** (no constant-gm bias), per corner:

| | tt/1.80/27 | ss/1.62/−40 | ff/1.98/125 |
|---|---|---|---|
| gm,n (mS) at 100 µA | 1.759 | 2.025 | 1.451 |
| gm,p (mS) at 100 µA | 1.528 | 1.945 | 1.148 |
| code 0, n / p (dB) | 1.50 / 1.50 | 1.64 / 1.74 | 1.31 / 1.22 |
| code 1, n / p (dB) | 5.60 / 5.60 | 5.94 / 6.17 | 5.11 / 4.86 |
| code 2, n / p (dB) | 8.00 / 8.00 | 8.44 / 8.73 | 7.36 / 7.04 |
| K code 1, n | 2.75 | 3.01 | 2.44 |
| DC gain code 1, n / p | 0.896 / 0.723 | 0.941 / 0.784 | 0.832 / 0.645 |

At a fixed current gm,n falls from 1.76 mS (typ) to 1.45 mS (ff/125 °C) and the
boost with it; this spread is what the constant-gm bias removes (section 8.5). The DC gain is below one:
the CTLE equalises, the latch gives gain (the thesis' choice, section 3.2.3).

## 3. Headroom and input common-mode range

A pair conducts when its gate common mode leaves room for its gate-source voltage and its tail's
saturation voltage: the n pair needs V_G ≥ Vgs,n + Vdsat,tn, the p pair V_G ≤ VDD − |Vgs,p| − Vdsat,tp.
Both conduct at one common mode only if

  VDD ≥ Vgs,n + |Vgs,p| + Vdsat,tn + Vdsat,tp  (`hand.vdd_min_both`).

Operating points at the design currents (100 µA per side; n pair W/L =
60/0.50, p pair 180/0.15, tails 60/3.00 and
120/3.00):

| | tt/1.80/27 | ss/1.62/−40 | ff/1.98/125 |
|---|---|---|---|
| Vgs,n (V) | 0.672 | 0.728 | 0.608 |
| \|Vgs,p\| (V) | 0.695 | 0.908 | 0.398 |
| Vdsat tail n / p (V) | 0.181 / 0.237 | 0.143 / 0.207 | 0.233 / 0.273 |
| **VDD needed for both pairs** (V) | 1.785 | **1.986** | 1.511 |
| VDD available (V) | 1.80 | **1.62** | 1.98 |
| p pair works for gate CM ≤ (V) | 0.868 | 0.505 | 1.309 |
| n pair works for gate CM ≥ (V) | 0.854 | 0.871 | 0.841 |

**At ss/1.62 V/−40 °C a plain complementary pair needs 1.99 V and has 1.62 V**:
between 0.51 V and 0.87 V of input common mode
**neither pair conducts** — a dead zone of 366 mV in the middle of the 0.2–1.6 V range,
where the eye would close. The cause is sky130's thresholds at the cold slow corner (Vth,n =
0.700 V, |Vth,p| = 0.923 V at these lengths; at L = 0.5 µm and the same current
density the pfet's |Vth| is 1.123 V and |Vgs| 1.246 V, which is why the p pair
uses minimum length). No device of the allowed set (nfet_01v8,
pfet_01v8) has a lower threshold.

**What carries the signal in the middle.** Each pair sees the input through a passive divider:
the n pair's gate sits at a_n·Vin + (1 − a_n)·VDD (a leg to VDD), the p pair's at a_p·Vin (a leg to
ground), with a_n = 0.70 and a_p = 0.65 (legs totalling 20 kΩ per side here; the
optimiser of issue 3 owns the final values). A MIM capacitor across each input leg compensates the gate
capacitance — and is deliberately larger than flat compensation needs: the divider then has a
high-frequency shelf of its own, a boost that does not depend on any pair's gm (section 4). Part of that
capacitor is switched out at trim code 0, whose boost must stay below 2 dB. The input ranges then become
(`hand.n_input_min`, `hand.p_input_max`):

| | tt/1.80/27 | ss/1.62/−40 | ff/1.98/125 |
|---|---|---|---|
| n pair amplifies for Vin ≥ (V) | 0.448 | **0.550** | 0.352 |
| p pair amplifies for Vin ≤ (V) | 1.336 | **0.778** | 2.014 |
| overlap (both pairs) (V) | 0.888 | **0.227** | 1.662 |

At the headroom corner the p pair covers 0.2 V up to 0.78 V and the n pair
0.55 V up to 1.6 V: the whole 0.2–1.6 V range is covered with an overlap of
227 mV, so at every input common mode at least one pair with its full current,
its full gm and so its full boost carries the signal. Boost ≥ 4 dB at the nominal code holds with a
single pair at every corner of the table of section 2, and in the overlap with the dip of section 4.
The upper ends are safe too: the n pair's gate never exceeds VDD, which keeps it saturated against its
folded drains (VDD − Vdsat of the top sources), and the p pair's gate never goes below 0 V.

The divider's costs, counted where they land: the signal at the gates is a·Vin (in the DC gain of
section 2 and the offset of section 6); each input pin draws at most VDD/(2·20 kΩ) from the
transmitter; the legs burn the current in section 5.

## 4. Crossover: no jump in gain, offset or boost

The pairs are not current-steered: each keeps its own tail, so where both conduct their outputs add.
Both pairs have the same K and the same zero by construction (section 2), so adding them changes the
gain but not the shape of the response: in the overlap the DC and high-frequency gain both rise by
20·log10(1 + A_p/A_n) = 5.3 dB (ss/1.62/−40) and the boost is unchanged. The change
is a ramp over the range in which the second pair's tail comes out of triode (a few hundred mV), not
a step, and the latch that follows limits, so the eye after it depends little on it.

Where one pair is only partly on (a fraction f of its current, gm ∝ f in moderate inversion), its K
is lower and it adds relatively more DC than high-frequency gain: the boost dips. The worst over
0 ≤ f ≤ 1 beside a fully-on pair (`hand.crossover_boost_db`):

| code | tt/1.80/27 | ss/1.62/−40 | ff/1.98/125 | typ gm −10 % (constant-gm, section 8.5) |
|---|---|---|---|---|
| 1 (nominal) | 4.55 dB | 4.83 dB | 4.15 dB | 4.34 dB |
| 2 (high) | 6.54 dB | 6.90 dB | 6.02 dB | 6.27 dB |

This is why the code targets of section 2 sit above the rows. Simulation of the cell (issue 3) found
the dip deeper than this first-order estimate where the n pair turns on at low common mode (the p pair
is then also near triode); the cure used is gm-independent boost: the input dividers' over-compensated
MIM capacitors give every path the same high-frequency shelf whatever its current, so the sum keeps its
boost while the pairs hand over. `tb_icmr_sweep` and `reports/sizing.md` show the result. The boost and trim rows are measured at
0.9 V input common mode (ONFI's reference, VccQ/2), which at the headroom corner lies at the p pair's
edge, i.e. inside this dip; the ICMR row covers every other common mode. Offset does not jump either: in the
overlap the input offset is the gain-weighted mean of the two pairs' offsets, which moves continuously
from one to the other; the single-pair regions are the worst case and are what section 6 bounds.
The ICMR row measures the boost at every 50 mV step (`tb_icmr_sweep`), so a dip deeper than this
analysis predicts fails the table.

## 5. Power budget at 1.98 V

Currents per block, with both pairs conducting (the most the CTLE draws):

| block | current basis | power at ff/1.98/125 |
|---|---|---|
| n pair + top folding sources | 2 × (100 + 60) µA | 0.634 mW |
| p pair tails | 2 × 100 µA | 0.396 mW |
| input dividers | 2 × VDD/(2 R) | 0.196 mW |
| latch gain stage | 150 µA | 0.297 mW |
| CML-to-CMOS inverters (crowbar + CV²f) | 180 µA | 0.356 mW |
| duty-cycle corrector | 40 µA | 0.079 mW |
| constant-gm bias + mirrors | 80 µA | 0.158 mW |
| **total** | | **2.12 mW = 2.65 pJ/bit** |

Against the brief's 4 mW (5 pJ/bit) this leaves 2.12 mW used, margin for the CMFB, the
trim switches' drivers and the extracted parasitics' extra CV²f. The latch, inverter and DCC currents
are budgets the schematic must meet (issue 3 measures them); the CTLE and divider figures follow
from the sizes above.

## 6. Offset (Pelgrom)

A_VT measured from the kit's `_mm` sections at the headroom corner (60 instances per geometry, one
operating point; `ibris/mismatch.py`): nfet 5.28 mV·µm, pfet 7.28 mV·µm (pair,
i.e. √2 × single device). The kit writes Vth mismatch as sw_mm_vth0 × k_bin / √(W·L) with a bin factor
k_bin (`continuous/models_fet.spice`), plus oxide and mobility terms, hence a measurement rather than one
constant from the files.

Input-referred sigma of one pair's path (`hand.input_offset_sigma`), referred through its divider:

  σ_in = (1/a) · √( σ_pair² + (gm_src/gm_in · σ_src)² + σ_div² + (σ_latch / A_ctle · a)² )

with σ_div = √2 · V_across · a(1 − a) · √2 · σ_R (`hand.divider_sigma`): each side's ratio error times the
voltage across its divider (largest at the far end of the pair's range), two independent sides. The
kit's res_high_po matching constant A_R (`sw_mm_sky130_fd_pr__res_high_po` in the kit's
`models_global.spice`, read by `hand.kit_res_mismatch`) gives σ_R = A_R/√(W·L) per leg. Because
R = ρ·L/W, the area W·L = R·W²/ρ needed for a given σ_R does not depend on R: matching costs area
whatever the resistance, so the legs are 1.41 µm wide. Simulation of issue 3 showed this term
dominating when the legs were 0.35 µm wide.

| term (at the gate) | n path | p path |
|---|---|---|
| input pair, A_VT/√(WL) | 0.96 mV | 1.40 mV |
| folding current sources, top and bottom (both feed the outputs in every region), ÷ gm_in | 0.35 mV | 0.36 mV |
| latch (16/0.50 nfet pair × 1.3 for its loads: 2.43 mV) / A_ctle | 1.80 mV | 2.01 mV |
| divider ratio error, res_high_po 1.41 µm legs (0.0206 relative·µm, kit) | 1.22 mV | 1.43 mV |
| **σ at the input** (÷ a) | **2.91 mV** | **3.72 mV** |

Worst path: **3σ = 11.2 mV** against the brief's 15 mV. The estimate is for the
single-pair regions; in the overlap the two independent paths average and the offset is lower. The
margin is thin: the divider multiplies the p path's offset by 1.54 and the CTLE's DC gain is below one, so the
latch's offset counts almost fully; the tails and folding sources are long (3 µm) so their current
mismatch stays small. Pairs and a latch large enough for the row untrimmed load the CTLE's folding and
output nodes and cost the boost at ss (issue 3's optimiser measured both), so the lane has an offset
trim: a sign-magnitude current DAC on the latch outputs, set by a power-up calibration (`docs/lane.md`,
section 3). The brief's offset row is the lane as a user gets it, untrimmed (`tb_offset_lane`, decided at
`out`, the lane's own bias, over the input common-mode grid); what a trim search reaches is the derived row
`offset_cal` (`tb_offset_mc`). The limit is not revised.

## 7. Area estimate

From the kit densities (MIM ≈ 2 fF/µm², res_high_po ≈ 320 Ω/□ at 0.35 µm width; TOOLCHAIN.md) plus
factors for dummies, plate margins, guard rings and routing (`hand._area`): MIM
3597 µm², resistors 1945 µm², transistors 4912 µm²; with 1.5× routing,
**0.0157 mm²** against 0.02 mm². This is a hand estimate of the devices and their spacing only; the row is measured on the layout (`make sim`, bench `layout_area`), never taken from here, and the layout measures far more (spec/unmet.yaml).

## 8. Derived rows: why each limit

### 8.1 Eye at the sampler
* **Eye height ≥ 200 mV differential at the latch output.** The latch output drives the inverter
  CML-to-CMOS converter. ±100 mV per side around the inverter's trip point is the smallest swing that
  a few inverter stages of gain ~5–10 each (an assumption; issue 3 measures the converter) turn into
  full CMOS levels at 1.62 V, and it stays well above the inverter's own trip-point mismatch (a few mV).
* **Eye width ≥ 0.6 UI at the CMOS output.** The controller captures data in a flop. The kit's slow
  liberty (0.346 ns setup and -0.055 ns hold for `sky130_fd_sc_hd__dfxtp_1` at
  ss/−40 °C/1.60 V, fastest slews; read by `hand.flop_aperture_ns`) needs an aperture of
  0.28 UI at 800 Mb/s. The row's 0.6 UI leaves 0.32 UI beyond that aperture for
  strobe skew and jitter on the controller's side.

### 8.2 Duty-cycle corrector
The pump integrates duty error; over a run of N identical bits (N = 7 for PRBS7) the control node walks
N·Icp·UI/C — that is the ripple; from a duty error e the mean pump current is 2e·Icp, so correcting e
takes t = C·ΔV/(2e·Icp). **Ripple × lock time depends only on the run length and the control gain**
(`hand.dcc_loop`): with Icp = 0.80 µA, C = 1.0 pF and ±10 % of duty per
0.6 V of control:

| per-bit step | ripple (7-bit run) | duty wobble from ripple | lock from 10 % error | ripple × lock |
|---|---|---|---|---|
| 1.00 mV | 7.0 mV | 0.117 % | 3.75 µs | 26.2 ns·V |

* **Ripple ≤ 10 mV**: keeps the duty wobble an order of magnitude inside the ±2 % window.
* **Lock ≤ 5 µs**: with ripple held at 10 mV the loop cannot lock in less than
  ripple×lock / 10 mV = 2.62 µs at a 10 % error; 5 µs leaves margin and is far inside a NAND interface's power-up (the controller
  waits for the device's own power-on reset, which is orders of magnitude longer).

### 8.3 Kickback ≤ 10 mV
A tenth of the 100 mV sensitivity, through a 50 Ω source: glitches coupled back from the latch must not
reach a neighbouring lane's input as a meaningful fraction of its own signal.

### 8.4 Supply-step recovery ≤ 20 ns
A step from 1.8 to 1.62 or 1.98 V with a 1 ns edge shifts the CMFB and the inverter trip points; the
CTLE and latch settle in a few RC time constants (ns), while the DCC loop (section 8.2) takes µs and
only moves the duty cycle, not the decisions. 20 ns = 16 UI bounds the burst of disturbed bits a rare
supply event may cause to a short error burst that a NAND page's ECC corrects; no error is allowed
outside it.

### 8.5 Bias gm drift ≤ 10 %
With a constant-gm reference gm·R_bias is fixed, and Rs is the same res_high_po, so K = 1 + gm·Rs/2 is a
ratio of like resistors. The row allows the reference to drift 10 %; at typ gm −10 % the single-pair
boost at the nominal code is 5.33 dB and the crossover minimum 4.34 dB,
still above the 4 dB row; the high code keeps 7.66 dB with a single pair and
6.27 dB in the crossover, above the 6 dB row.

## 9. Channel
The bench channel is a 16-section lumped RLGC ladder per leg fitted to 4.0 dB at 400 MHz; see
`docs/channel.md` (`make channel`).

## 10. Review of the specification table (milestone 1a)
Each brief row was checked against this analysis; **none is revised**:
* supply 1.62–1.98 V: covered by the dividers of section 3 at the headroom corner;
* boost ≥ 4 dB and trim codes spanning 2–6 dB: sections 2, 4 and 8.5 leave margin for the crossover
  dip and the bias drift;
* ICMR 0.2–1.6 V: section 3;
* 100 mV sensitivity: with a = 0.65 the gates see ≥ 50 mV, the latch amplifies it (issue 3 measures);
* duty 50 ± 2 %: the DCC loop of section 8.2;
* 4 mW: 2.12 mW budget (section 5);
* 3σ offset 15 mV: 11.2 mV estimated untrimmed (section 6); met by the offset trim, whose residual the Monte Carlo measures;
* area 0.02 mm²: 0.0157 mm² by hand (section 7); the layout measures the row (spec/unmet.yaml).
