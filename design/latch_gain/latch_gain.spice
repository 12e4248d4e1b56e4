* latch_gain -- continuous-time latch gain stage of the Ibris lane (no clock in this tile).
* CML nfet pair (tail mirrored from the lane's nbias: reference = diode nfet W=2 L=0.5 at 10 uA),
* a weak cross-coupled nfet pair with its own tail (partial positive feedback: g_mx < 1/R_L, so no
* hysteresis), and a centre-tapped load: R_L (res_high_po_1p41) from each output to node cm, one
* R_C (res_high_po_0p35) from VDD to cm.
*   differential half circuit:  A = g_m / (1/R_L - g_mx)
*   output CM = VDD - (I_t + I_x)*(R_C + R_L/2)  (no divider current is wasted to set it)
* Polarity: outp - outn = +A*(inp - inn). docs/latch_cml2cmos.md.
* Sizes: design/latch_gain/latch_gain_params.spice (owned by the optimiser).
.subckt latch_gain vdd vss inp inn outp outn nbias
* input pair
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 W={lat_win} L={lat_lin} nf=1
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 W={lat_win} L={lat_lin} nf=1
XMT tail nbias vss vss sky130_fd_pr__nfet_01v8 W={lat_wt} L={lat_lt} nf=1
* cross-coupled pair
XM3 outn outp tx vss sky130_fd_pr__nfet_01v8 W={lat_wx} L={lat_lx} nf=1
XM4 outp outn tx vss sky130_fd_pr__nfet_01v8 W={lat_wx} L={lat_lx} nf=1
XMTX tx nbias vss vss sky130_fd_pr__nfet_01v8 W={lat_wtx} L={lat_lt} nf=1
* loads
XRLP outp cm vss sky130_fd_pr__res_high_po_1p41 L={lat_rl}
XRLN outn cm vss sky130_fd_pr__res_high_po_1p41 L={lat_rl}
XRC vdd cm vss sky130_fd_pr__res_high_po_0p35 L={lat_rc}
.ends latch_gain
