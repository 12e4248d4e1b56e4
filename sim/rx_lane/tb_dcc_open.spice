* tb_dcc_open: the whole lane with the corrector's control node forced (open loop), 1010 at input duty
* distortion (PATTERN_PWL: a +-1 V unit 1010 whose high time is duty_in x 2 UI). Measured by
* ibris/bench_dcc.py (dcc_mc): vdcc is held at vdref + dv by an ideal source (bench only; the bench
* steps dv in time with `alter vdv pwl`), so i(edcc) is the pump's net current into the loop node, zero
* where the closed loop would settle, and the duty of `out` is what the lane gives at that control voltage.
* The engine prepends .lib (corner), .temp and .param vdd=, and substitutes {ROOT} and {NETLIST}.
.include {PARAMS}
.include {NETLIST}/rx_lane.spice
.include {ROOT}/sim/channel/channel_rlgc.spice
.param vcm=0.9 amp=0.1 cout=20f dv=0

Vdd  vdd 0 DC={vdd}
Vb1  bst1 0 DC={vdd}
Vb2  bst2 0 DC=0
Vpd  pd 0 DC=0
Ven  dcc_en 0 DC={vdd}

Vbit bit 0 {PATTERN_PWL}
Vcm  cm 0 DC={vcm}
Etp  sp cm bit 0 {amp/2}
Etn  sn cm bit 0 {-amp/2}
Rsp  sp chp 50
Rsn  sn chn 50
XCH  chp chn rxp rxn channel_rlgc
Rtp  rxp cm 50
Rtn  rxn cm 50

* vdcc forced at vdref + dv: vdref is the corrector's own divider inside the lane
Edcc vdcc vdv xl.vdref 0 1
Vdv vdv 0 DC={dv}
.include {ROOT}/sim/rx_lane/offset_code.spice
XL   vdd 0 rxp rxn bst1 bst2 os0 os1 os2 os3 os4 pd dcc_en out outb ctle_outp ctle_outn lat_outp lat_outn vdcc rx_lane
Co   out 0 {cout}
Cob  outb 0 {cout}
.end
