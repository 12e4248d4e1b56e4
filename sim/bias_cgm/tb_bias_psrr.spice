* tb_bias_psrr -- bias_cgm output current vs a small ripple on vdd (AC 1 V on the supply source).
* The engine prepends the corner (.lib section, .temp, .param vdd); {PARAMS} is the bias parameter file.
* PSRR is reported as 20 log10( |d I(ib0) / d VDD| / I(ib0)_DC ) in dB re 1/V: the relative change of the
* output current per volt of supply ripple (-40 dB = 1 %/V), at the pin (i(vs0)) and as the consumer
* copies it (i(vcp): a 1:1 nfet copy of the CTLE's ibias diode, drain held at 0.9 V) -- what the lane's
* mirrors see: at hundreds of MHz part of the pin current only charges the diode's gate capacitance.
.include {PARAMS}
.include {NETLIST}/bias_cgm.spice
VDD vdd 0 DC={vdd} AC=1
VSS vss 0 DC=0
VPD pd 0 DC=0
XB vdd vss pd ib0 ib1 ib2 ib3 bias_cgm
VS0 ib0 c0 DC=0
XD0 c0 c0 vss vss sky130_fd_pr__nfet_01v8 W=6 L=3 nf=1
XCP0 cpd c0 vss vss sky130_fd_pr__nfet_01v8 W=6 L=3 nf=1
VCP cpd 0 DC=0.9
VS1 ib1 c1 DC=0
XD1 c1 c1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
VS2 ib2 c2 DC=0
XD2 c2 c2 vss vss sky130_fd_pr__nfet_01v8 W=6 L=3 nf=1
VS3 ib3 c3 DC=0
XD3 c3 c3 vss vss sky130_fd_pr__nfet_01v8 W=6 L=3 nf=1
.end
