* tb_lane_prbs: the whole lane (rx_lane, its own bias) receiving PRBS7 through the bench channel.
* Used by ibris/bench_lane.py for tb_eye_prbs7 (eye at the latch output and at the CMOS output, bit errors),
* tb_sensitivity (the amplitude bisected) and tb_power (mean vdd*I(Vdd) over one PRBS7 period).
* Stimulus: {PRBS7_PWL} is replaced by ibris.eye.pwl(prbs7(N), 1.25n, 40p, 2): a +-1 V unit pattern on node
* `bit`; the per-leg sources scale it by +-amp/2 (EMF) behind 50 ohm each into the matched channel, so
* amp = 100 mV launches the brief's 100 mV differential. Receiver termination: 100 ohm differential,
* centre-tapped to the input common mode (bench elements, outside the lane).
* The duty-cycle corrector is held neutral (dcc_en=0): these runs are ~200 ns, far shorter than its lock,
* so an unlocked loop would only add a drift no real link has (its locked behaviour: tb_dcc_lock).
* The engine prepends .lib (corner), .temp and .param vdd=, and substitutes {ROOT} and {NETLIST}.
.include {PARAMS}
.include {NETLIST}/rx_lane.spice
.include {ROOT}/sim/channel/channel_rlgc.spice

* knobs the jobs change: input common mode, differential amplitude, boost code bits
.param vcm=0.9 amp=0.1 b1=1 b2=0 cout=20f

Vdd  vdd 0 DC={vdd}
Vb1  bst1 0 DC={b1*vdd}
Vb2  bst2 0 DC={b2*vdd}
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
* the lane's CMOS outputs drive a flop and its wire in the tile
Co   out 0 {cout}
Cob  outb 0 {cout}
.end
