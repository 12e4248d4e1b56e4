* tb_dcc_lock: the whole lane from power-up with the duty-cycle corrector on (dcc_en=1).
* Measured by ibris/bench_dcc.py (dcc_lock), ONE transient per corner: VDD ramps from 0 in tramp;
* PATTERN_PWL is a +-1 V unit NRZ pattern with pulse-width distortion (falling edges late by
* (2 duty - 1) UI): 1010 at 45 % input duty from power-up, 1010 at 55 % after the step, then PRBS7 at 55 %.
* Rows: duty in lock at both input duties, lock time from power-up and after the step, duty per PRBS7
* period, peak-to-peak ripple of vdcc - vdref over the last PRBS7 period.
* The engine prepends .lib (corner), .temp and .param vdd=, and substitutes {ROOT} and {NETLIST}.
.include {PARAMS}
.include {NETLIST}/rx_lane.spice
.include {ROOT}/sim/channel/channel_rlgc.spice
.param vcm=0.9 amp=0.1 cout=20f

Vdd  vdd 0 DC={vdd} PWL(0 0 {tramp} {vdd})
Vb1  bst1 0 DC={vdd} PWL(0 0 {tramp} {vdd})
Vb2  bst2 0 DC=0
Vpd  pd 0 DC=0
Ven  dcc_en 0 DC={vdd} PWL(0 0 {tramp} {vdd})

Vbit bit 0 {PATTERN_PWL}
Vcm  cm 0 DC={vcm}
Etp  sp cm bit 0 {amp/2}
Etn  sn cm bit 0 {-amp/2}
Rsp  sp chp 50
Rsn  sn chn 50
XCH  chp chn rxp rxn channel_rlgc
Rtp  rxp cm 50
Rtn  rxn cm 50

* the offset-trim code (mid scale unless the bench sets os_code)
.include {ROOT}/sim/rx_lane/offset_code.spice
XL   vdd 0 rxp rxn bst1 bst2 os0 os1 os2 os3 os4 pd dcc_en out outb ctle_outp ctle_outn lat_outp lat_outn vdcc rx_lane
Co   out 0 {cout}
Cob  outb 0 {cout}
.end
