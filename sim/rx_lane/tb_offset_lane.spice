* tb_offset_lane: the untrimmed input offset of the whole lane as a user gets it, decided at `out`.
* Measured by ibris/bench_offset.py (offset_lane). Per Monte Carlo sample (kit _mm sections, engine
* mismatch=True; `mc_source` before the sample's first analysis draws every device's mismatch afresh) ONE
* transient powers the lane up from zero (uic, VDD ramped over tpu), then, at each input common mode in
* turn, ramps the input differential slowly UP from -span to +span and back DOWN: each sweep follows its own
* branch of the converter's hysteresis, as a DC sweep with continuation would (ngspice's DC sweep does not
* continue on this lane: its Newton fails at every point and the fallback re-solves from scratch, see
* bench_offset.py). The trip point of a sweep is where v(out) crosses VDD/2; the ramps are slow enough to be
* quasi-static (bench_offset.py gives the figures).
* The lane is the whole rx_lane with its OWN bias (bias_cgm inside it; no ideal current), boost code nominal
* (bst1 high, bst2 low), pd low, the duty-cycle corrector off and neutral (dcc_en low: vdcc held at vdref),
* the offset trim at its no-trim reset code (the pins of bench_lane.code_bits(OS_MID), written in by the bench); the
* bench never calibrates. Pins that are high follow the supply as the controller's outputs would.
* Stimulus: the bench sets both PWLs with `alter` (no .param changes: alterparam + reset would redraw the
* mismatch): Vcm the common-mode schedule, Vid the differential; inp = cm + vid/2, inn = cm - vid/2.
* The engine prepends .lib (corner), .temp and .param vdd=, and substitutes {ROOT}, {PARAMS} and {NETLIST}.
.include {PARAMS}
.include {NETLIST}/rx_lane.spice
.param tpu=1u

* power-up: VDD from 0 over tpu (the transient starts from all nodes at 0 V: uic)
Vdd  vdd 0 DC=0 PWL(0 0 {tpu} {vdd})
Eb1  bst1 0 vdd 0 1
Vb2  bst2 0 DC=0
Vpd  pd 0 DC=0
Ven  dcc_en 0 DC=0

* the offset-trim pins at the reset code (never changed by this bench)
{OS_PINS}

Vcm  cm 0 DC=0.9 PWL(0 0.9 1u 0.9)
Vid  vid 0 DC=0 PWL(0 -0.06 1u -0.06)
Ep   inp cm vid 0 0.5
En   inn cm vid 0 -0.5

XL   vdd 0 inp inn bst1 bst2 os0 os1 os2 os3 os4 pd dcc_en out outb ctle_outp ctle_outn lat_outp lat_outn vdcc rx_lane
* the lane's CMOS outputs drive a flop and its wire in the tile
Co   out 0 20f
Cob  outb 0 20f
.end
