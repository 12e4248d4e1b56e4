* tb_ac_boost: CTLE small-signal differential response, ideal drive (Ibris, issue 3)
* Measured by ibris/bench_ctle.py (ac_boost): |H| = |v(outp)-v(outn)| / |v(inp)-v(inn)|,
* boost = 20log10(|H(400 MHz)| / |H(DC)|) per trim code, input CM {vcm}.
* The engine prepends .lib (corner), .temp and .param vdd=, and substitutes {ROOT}.
.include {ROOT}/design/params.spice
.include {ROOT}/design/ctle_r2r/ctle_r2r.spice

* knobs the jobs change: input common mode, boost code bits (0/1), load per output
.param vcm=0.9 b1=1 b2=0 cload=60f

Vdd  vdd 0 DC={vdd}
* bias: 10 uA sunk into the ibias pin, fed from vdd (ideal, until the constant-gm reference exists)
Ib   vdd ibias DC=10u
Vb1  bst1 0 DC={b1*vdd}
Vb2  bst2 0 DC={b2*vdd}

* ideal differential drive around vcm: +-0.5 V AC per leg, 1 V differential
Vcm  cm 0 DC={vcm}
Vip  inp cm DC=0 AC 0.5 0
Vin  inn cm DC=0 AC 0.5 180

X1   vdd 0 inp inn outp outn bst1 bst2 ibias ctle_r2r
* latch input stand-in, one per output, until the lane top exists
Clp  outp 0 {cload}
Cln  outn 0 {cload}
.end
