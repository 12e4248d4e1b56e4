* tb_icmr_sweep: CTLE over the input common mode: AC boost and a PRBS7 eye through the channel (Ibris, issue 3)
* Measured by ibris/bench_ctle.py (icmr_sweep). Per CM step two jobs:
*   AC  (amp=0): |H| = |v(outp)-v(outn)| / |v(rxp)-v(rxn)|, the CTLE alone between its own pins;
*   tran (AC sources idle): PRBS7 through the channel, eye at v(outp)-v(outn).
* Stimulus: {PRBS7_PWL} is replaced by ibris/bench_ctle.py with ibris.eye.pwl(prbs7(N), 1.25n, 40p, 2),
* a +-1 V unit pattern on node `bit`; the per-leg sources scale it by +-amp/2 (EMF). With the 50 ohm
* source per leg into the matched channel, the differential swing launched at the channel input is
* +-amp/2, i.e. amp = 100 mV gives the brief's 100 mV differential (+-50 mV).
* The engine prepends .lib (corner), .temp and .param vdd=, and substitutes {ROOT} and {NETLIST}.
.include {PARAMS}
.include {NETLIST}/ctle_r2r.spice
.include {NETLIST}/latch_gain.spice
.include {ROOT}/sim/channel/channel_rlgc.spice

* knobs the jobs change: input common mode, differential amplitude, code bits, load per output
.param vcm=0.9 amp=0.1 b1=1 b2=0 ibias=10u

Vdd  vdd 0 DC={vdd}
* bias: into each cell's ibias pin, the current one output of the lane's bias cell delivers at this corner
* ({ibias}, set by the bench from the bias cell's DC bench: it is PTAT, so its corner value matters)
Ib   vdd ibias DC={ibias}
Ibl  vdd ibl DC={ibias}
Vb1  bst1 0 DC={b1*vdd}
Vb2  bst2 0 DC={b2*vdd}

* transmitter: unit PRBS7 pattern -> two legs around vcm, 50 ohm each
Vbit bit 0 {PRBS7_PWL}
Vcm  cm 0 DC={vcm}
Vacp ap cm DC=0 AC 0.5 0
Vacn an cm DC=0 AC 0.5 180
Etp  sp ap bit 0 {amp/2}
Etn  sn an bit 0 {-amp/2}
Rsp  sp chp 50
Rsn  sn chn 50
XCH  chp chn rxp rxn channel_rlgc
* receiver on-die termination: 100 ohm differential, centre tapped to the input common mode
Vtcm tcm 0 DC={vcm}
Rtp  rxp tcm 50
Rtn  rxn tcm 50

X1   vdd 0 rxp rxn outp outn bst1 bst2 ibias ctle_r2r
* the CTLE's real load: the lane's latch gain stage (its duty trim pair held neutral, vdcc = vdref)
Vdr  vdref 0 DC={0.6*vdd}
* the offset-trim code (mid scale unless the bench sets os_code)
.include {ROOT}/sim/rx_lane/offset_code.spice
XL   vdd 0 outp outn lp ln ibl vdref vdref os0 os1 os2 os3 os4 latch_gain
.end
