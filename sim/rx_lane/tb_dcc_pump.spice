* tb_dcc_pump: the duty-cycle corrector's pump alone (dcc_cp), UP/DN mismatch over corners.
* Measured by ibris/bench_dcc.py (dcc_pump): the cell's bias input takes the bias cell's output current at
* the corner (ib); vdcc is forced at vdref + dv by an ideal source (bench only), so i(edcc) is the pump's
* net current into the loop node. op with out low: Iup; out high: -Idn. An exact 50 % clock on out (edges
* tedge, about the converter's into the lane's 20 fF): the mean current gives the duty the pump locks to.
* The engine prepends .lib (corner), .temp and .param vdd=, and substitutes {ROOT} and {NETLIST}.
.include {PARAMS}
.include {NETLIST}/dcc_cp.spice
.param dv=0 ib=10u vout=0 tedge={tedge}
Vdd  vdd 0 DC={vdd}
Ven  en 0 DC={vdd}
Vpd  pd 0 DC=0
Ib   vdd ibias DC={ib}
Vclk out 0 DC={vout} PULSE(0 {vdd} 0 {tedge} {tedge} {1.25n-tedge} 2.5n)
Edcc vdcc vdv vdref 0 1
Vdv  vdv 0 DC={dv}
XD   vdd 0 out en pd ibias vdcc vdref dcc_cp
.end
