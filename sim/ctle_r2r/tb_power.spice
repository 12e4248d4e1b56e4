* tb_power: CTLE supply power with PRBS7 at 800 Mb/s through the channel, input CM {vcm} (Ibris, issue 3)
* Measured by ibris/bench_ctle.py (power): mean of vdd * I(Vdd) over the last full PRBS7 period.
* Vdd feeds the CTLE and its 10 uA bias (the bias is part of the lane's budget); the transmitter and
* termination are bench elements on their own sources and are not counted.
* Stimulus as in tb_icmr_sweep.spice: {PRBS7_PWL} is replaced by ibris/bench_ctle.py (unit pattern).
* The engine prepends .lib (corner), .temp and .param vdd=, and substitutes {ROOT}.
.include {ROOT}/design/params.spice
.include {ROOT}/design/ctle_r2r/ctle_r2r.spice
.include {ROOT}/sim/channel/channel_rlgc.spice

.param vcm=0.9 amp=0.1 b1=1 b2=0 cload=60f

Vdd  vdd 0 DC={vdd}
Ib   vdd ibias DC=10u
Vb1  bst1 0 DC={b1*vdd}
Vb2  bst2 0 DC={b2*vdd}

Vbit bit 0 {PRBS7_PWL}
Vcm  cm 0 DC={vcm}
Etp  sp cm bit 0 {amp/2}
Etn  sn cm bit 0 {-amp/2}
Rsp  sp chp 50
Rsn  sn chn 50
XCH  chp chn rxp rxn channel_rlgc
Vtcm tcm 0 DC={vcm}
Rtp  rxp tcm 50
Rtn  rxn tcm 50

X1   vdd 0 rxp rxn outp outn bst1 bst2 ibias ctle_r2r
Clp  outp 0 {cload}
Cln  outn 0 {cload}
.end
