* tb_ac_boost: CTLE small-signal differential response, ideal drive (Ibris, issue 3)
* Measured by ibris/bench_ctle.py (ac_boost): |H| = |v(outp)-v(outn)| / |v(inp)-v(inn)|,
* boost = 20log10(|H(400 MHz)| / |H(DC)|) per trim code, input CM {vcm}.
* The engine prepends .lib (corner), .temp and .param vdd=, and substitutes {ROOT} and {NETLIST}.
.include {PARAMS}
.include {NETLIST}/ctle_r2r.spice
.include {NETLIST}/latch_gain.spice

* knobs the jobs change: input common mode, boost code bits (0/1), load per output
.param vcm=0.9 b1=1 b2=0 ibias=10u

Vdd  vdd 0 DC={vdd}
* bias: into each cell's ibias pin, the current one output of the lane's bias cell delivers at this corner
* ({ibias}, set by the bench from the bias cell's DC bench: it is PTAT, so its corner value matters)
Ib   vdd ibias DC={ibias}
Ibl  vdd ibl DC={ibias}
Vb1  bst1 0 DC={b1*vdd}
Vb2  bst2 0 DC={b2*vdd}

* ideal differential drive around vcm: +-0.5 V AC per leg, 1 V differential
Vcm  cm 0 DC={vcm}
Vip  inp cm DC=0 AC 0.5 0
Vin  inn cm DC=0 AC 0.5 180

X1   vdd 0 inp inn outp outn bst1 bst2 ibias ctle_r2r
* the CTLE's real load: the lane's latch gain stage (its duty trim pair held neutral, vdcc = vdref)
Vdr  vdref 0 DC={0.6*vdd}
* the offset-trim code (mid scale unless the bench sets os_code)
.include {ROOT}/sim/rx_lane/offset_code.spice
XL   vdd 0 outp outn lp ln ibl vdref vdref os0 os1 os2 os3 os4 latch_gain
.end
