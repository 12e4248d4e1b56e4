* latch_gain -- continuous-time latch gain stage of the Ibris lane (no clock).
* CML nfet pair, tail mirrored from the lane's nbias (ref: diode nfet W=2 L=0.5 at 10 uA),
* weak cross-coupled nfet pair with its own tail (partial positive feedback, g_x < 1/R_L),
* load: centre-tapped res_high_po R_L between the outputs, fed from VDD through one R_C.
*   output CM = VDD - (I_t + I_x)*(R_C + R_L/2) ~ VDD/2 ; differential load = R_L per side.
* Polarity: outp - outn = +A*(inp - inn).
* Sizes: design/latch_gain/latch_gain_params.spice (owned by the optimiser).
.subckt latch_gain vdd vss inp inn outp outn nbias
* input pair
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 W={lat_win} L={lat_lin} nf=1
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 W={lat_win} L={lat_lin} nf=1
XMT tail nbias vss vss sky130_fd_pr__nfet_01v8 W={lat_wt} L={lat_lt} nf=1
* cross-coupled pair (negative conductance -g_mx/2 per side... see docs/latch_cml2cmos.md)
XM3 outn outp tx vss sky130_fd_pr__nfet_01v8 W={lat_wx} L={lat_lx} nf=1
XM4 outp outn tx vss sky130_fd_pr__nfet_01v8 W={lat_wx} L={lat_lx} nf=1
XMTX tx nbias vss vss sky130_fd_pr__nfet_01v8 W={lat_wtx} L={lat_lt} nf=1
* loads
XRLP outp cm vss sky130_fd_pr__res_high_po_1p41 L={lat_rl}
XRLN outn cm vss sky130_fd_pr__res_high_po_1p41 L={lat_rl}
XRC vdd cm vss sky130_fd_pr__res_high_po_0p35 L={lat_rc}
.ends latch_gain
