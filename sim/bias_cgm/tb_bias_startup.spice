* tb_bias_startup -- bias_cgm start-up for supply ramps 0 -> vdd in tr, and release of pd with vdd up.
* The engine prepends the corner (.lib section, .temp, .param vdd); {PARAMS} is the bias parameter file.
* Jobs set tr (ramp time), tpd (pd falls 1 -> 0 at tpd; 0 = pd low throughout) and run `tran` to
* tr + settle. pd is a CMOS level: while high it follows the ramping supply.
.include {PARAMS}
.include {NETLIST}/bias_cgm.spice
* gear integration: trapezoidal rings step to step on the consumers' capacitive nodes at coarse steps
.options method=gear
.param tr=10n
.param tpd=0
.param pdon={tpd > 0 ? 1 : 0}
VDD vdd 0 PWL(0 0 {tr} {vdd})
VSS vss 0 DC=0
* pd = pdon * v(vdd) until tpd, then 0 within 1 ns
BPD pd 0 V = {pdon} * v(vdd) * (time < {tpd} ? 1 : max(0, 1 - (time - {tpd}) / 1n))
XB vdd vss pd ib0 ib1 ib2 ib3 bias_cgm
VS0 ib0 c0 DC=0
XD0 c0 c0 vss vss sky130_fd_pr__nfet_01v8 W=6 L=3 nf=1
VS1 ib1 c1 DC=0
XD1 c1 c1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
VS2 ib2 c2 DC=0
XD2 c2 c2 vss vss sky130_fd_pr__nfet_01v8 W=6 L=3 nf=1
VS3 ib3 c3 DC=0
XD3 c3 c3 vss vss sky130_fd_pr__nfet_01v8 W=6 L=3 nf=1
.end
