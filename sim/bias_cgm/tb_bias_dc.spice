* tb_bias_dc -- bias_cgm outputs into the lane's consumers, and the gm*R figure of merit.
* The engine prepends the corner (.lib section, .temp, .param vdd); {PARAMS} is the bias parameter file.
* Ideal sources live here only. Output currents are read in 0 V sources in series with each consumer.
.include {PARAMS}
.include {NETLIST}/bias_cgm.spice
.param pdv=0
.param vgrep=1.1
VDD vdd 0 DC={vdd} AC=1
VSS vss 0 DC=0
VPD pd 0 DC={pdv}
XB vdd vss pd ib0 ib1 ib2 ib3 bias_cgm
* consumers: CTLE ibias diode (W=6 L=3), latch bias diode (W=2 L=0.5), DCC charge-pump reference, spare
VS0 ib0 c0 DC=0
XD0 c0 c0 vss vss sky130_fd_pr__nfet_01v8 W=6 L=3 nf=1
VS1 ib1 c1 DC=0
XD1 c1 c1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
VS2 ib2 c2 DC=0
XD2 c2 c2 vss vss sky130_fd_pr__nfet_01v8 W=6 L=3 nf=1
VS3 ib3 c3 DC=0
XD3 c3 c3 vss vss sky130_fd_pr__nfet_01v8 W=6 L=3 nf=1
* replica of the CTLE's n input device: its tail mirrors the ibias diode 7.67:1 (W=46.02 L=3) as in the
* CTLE; drain held 0.6 V above its source.
XTAIL rs c0 vss vss sky130_fd_pr__nfet_01v8 W=46.02 L=3 nf=1
XREP rd rg rs vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=1
VRG rg 0 DC={vgrep}
ERD rd rdx rs 0 1
VRDS rdx 0 DC=0.6
* the resistor of the figure of merit: res_high_po_0p69 L=3, 1 V across
VRR rr 0 DC=1
XRR rr 0 vss sky130_fd_pr__res_high_po_0p69 L=3
.end
