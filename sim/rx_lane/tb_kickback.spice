* tb_kickback: glitch the lane reflects onto its input pins while it decides (Ibris, issue 5).
* Measured by ibris/bench_lane.py (kickback): each input pin is driven through a 50 ohm source (no channel,
* no termination: the pin sees only the source, the worst case for a glitch) by a slow differential ramp
* that crosses zero once ({ramp} for +-{vramp} at the source), so the CTLE, the latch and the converter
* switch once in the middle of the run while the input itself moves smoothly. The kickback is the largest
* deviation of a pin from a smooth fit of its own waveform around the decision, single-ended and
* differential (what a neighbouring lane's pin, or this lane's own decision, would see).
* The engine prepends .lib (corner), .temp and .param vdd=, and substitutes {ROOT} and {NETLIST}.
.include {PARAMS}
.include {NETLIST}/rx_lane.spice
.param vcm=0.9 vramp=0.05 tramp=200n cout=20f

Vdd  vdd 0 DC={vdd}
Vb1  bst1 0 DC={vdd}
Vb2  bst2 0 DC=0
Vpd  pd 0 DC=0
Ven  dcc_en 0 DC=0
Vcm  cm 0 DC={vcm}
Vd   dp cm PWL(0 {-vramp/2} 20n {-vramp/2} {20n+tramp} {vramp/2})
Ed   dn cm dp cm -1
Rsp  dp inp 50
Rsn  dn inn 50
* the offset-trim code (mid scale unless the bench sets os_code)
.include {ROOT}/sim/rx_lane/offset_code.spice
XL   vdd 0 inp inn bst1 bst2 os0 os1 os2 os3 os4 pd dcc_en out outb ctle_outp ctle_outn lat_outp lat_outn vdcc rx_lane
Co   out 0 {cout}
Cob  outb 0 {cout}
.end
