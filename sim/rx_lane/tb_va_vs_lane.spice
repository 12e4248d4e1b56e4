* tb_va_vs_lane: the transistor lane or its Verilog-A model (design/rx_lane/rx_lane.va) on the same bench.
* Used by ibris/vamodel.py (`python -m ibris.vamodel`, `make vamodel`): parameter extraction and the
* model-vs-lane comparison. The stimulus and load are tb_lane_prbs.spice's (PRBS7 on node bit, scaled by
* +-amp/2 behind 50 ohm per leg into the bench channel, 100 ohm centre-tapped termination at vcm, 20 fF
* per CMOS output, corrector held neutral), plus what the extraction needs and what is inert in the
* transient: an AC source in series with each leg (+-0.5 V AC, 0 V DC; the AC jobs set amp=0 so the
* inputs rest at zero differential) and a 0 V source in each input pin (its current: input admittance).
* The DUT placeholder is replaced by ibris/vamodel.py: the lane's netlist and its instance, or the model's OSDI load
* (a .control pre_osdi), its .model card and its instance. The model never enters the lane's netlists.
* The engine prepends .lib (corner), .temp and .param vdd=, and substitutes the ROOT, NETLIST and PARAMS paths.
.include {ROOT}/sim/channel/channel_rlgc.spice

* knobs the jobs change: input CM, amplitude, boost code bits, power down, corrector enable
.param vcm=0.9 amp=0.1 b1=1 b2=0 cout=20f pdv=0 env=0

Vdd  vdd 0 DC={vdd}
Vb1  bst1 0 DC={b1*vdd}
Vb2  bst2 0 DC={b2*vdd}
Vpd  pd 0 DC={pdv*vdd}
Ven  dcc_en 0 DC={env*vdd}

Vbit bit 0 {PRBS7_PWL}
Vcm  cm 0 DC={vcm}
Etp  sp cm bit 0 {amp/2}
Etn  sn cm bit 0 {-amp/2}
Vap  spx sp DC 0 AC 0.5 0
Van  snx sn DC 0 AC 0.5 180
Rsp  spx chp 50
Rsn  snx chn 50
XCH  chp chn rxp rxn channel_rlgc
Rtp  rxp cm 50
Rtn  rxn cm 50
Vmp  rxp lp DC 0
Vmn  rxn ln DC 0

* the offset-trim code (mid scale: no trim; the jobs set the pins with `alter vosK`)
.include {ROOT}/sim/rx_lane/offset_code.spice
{DUT}
Co   out 0 {cout}
Cob  outb 0 {cout}
.end
