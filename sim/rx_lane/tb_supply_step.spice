* tb_supply_step: PRBS7 through the channel while VDD steps 1.8 -> 1.62 -> 1.98 V with 1 ns edges (issue 5).
* Measured by ibris/bench_lane.py (supply_step): bit decisions of `out` at the phase found before the first
* step; the recovery time after each step is from the step to the end of the last wrong bit it caused (0
* if none). The corner sets only process and temperature here: the supply is the step itself ({VDD_PWL}).
* The duty-cycle corrector is held neutral (dcc_en=0) as in tb_lane_prbs.
* The engine prepends .lib (corner), .temp and .param vdd=, and substitutes {ROOT} and {NETLIST}.
.include {PARAMS}
.include {NETLIST}/rx_lane.spice
.include {ROOT}/sim/channel/channel_rlgc.spice
.param vcm=0.9 amp=0.1 cout=20f

Vdd  vdd 0 {VDD_PWL}
Eb1  bst1 0 vdd 0 1
Vb2  bst2 0 DC=0
Vpd  pd 0 DC=0
Ven  dcc_en 0 DC=0

Vbit bit 0 {PRBS7_PWL}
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
