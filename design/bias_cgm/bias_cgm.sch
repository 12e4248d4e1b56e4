v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_cgm -- constant-gm bias on pnp_05v5 (sizes: bias_*, ibris/sizes_bias.py)} -200 -300 0 0 0.8 0.8 {}
T {Connectivity is by net label: every terminal carries a lab_pin with its net name. This schematic is the cell's topology source.} -200 -250 0 0 0.4 0.4 {}
C {iopin.sym} -160 220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 260 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 300 0 0 {name=p3 lab=pd}
C {opin.sym} -160 340 0 0 {name=p4 lab=ib0}
C {opin.sym} -160 380 0 0 {name=p5 lab=ib1}
C {opin.sym} -160 420 0 0 {name=p6 lab=ib2}
C {opin.sym} -160 460 0 0 {name=p7 lab=ib3}
T {---------------------------------------------------------------- Delta-VBE core
Why an amplifier and not a self-biased nfet pair: at ss/1.62 V/-40 C a pnp VEB of ~0.84 V plus an nfet
Vgs of ~0.7 V plus a pfet Vsg of ~1.2 V does not fit in 1.62 V; with the amplifier the core stack is
only VEB + two pfet Vsd (~0.82 + 0.19 + >0.06). Cascodes on the core make its pfets see the same Vsd as the
output pfets, so the outputs copy the core current and not a Vds-dependent error of it.} 200 -88 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 200 88 0 0 {name=P1 W=\{bias_wp\} L=\{bias_lp\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 118 0 1 {name=l_P1_20_30 sig_type=std_logic lab=xa}
C {lab_pin.sym} 180 88 0 0 {name=l_P1_-20_0 sig_type=std_logic lab=pg}
C {lab_pin.sym} 220 58 0 1 {name=l_P1_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 88 0 1 {name=l_P1_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 88 0 0 {name=PC1 W=\{bias_wpc\} L=\{bias_lpc\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 118 0 1 {name=l_PC1_20_30 sig_type=std_logic lab=na}
C {lab_pin.sym} 440 88 0 0 {name=l_PC1_-20_0 sig_type=std_logic lab=pc}
C {lab_pin.sym} 480 58 0 1 {name=l_PC1_20_-30 sig_type=std_logic lab=xa}
C {lab_pin.sym} 480 88 0 1 {name=l_PC1_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pnp_05v5.sym} 720 88 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 740 118 0 1 {name=l_Q1_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 88 0 0 {name=l_Q1_-20_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 58 0 1 {name=l_Q1_20_-30 sig_type=std_logic lab=na}
C {sky130_fd_pr/pfet_01v8.sym} 980 88 0 0 {name=P2 W=\{bias_wp\} L=\{bias_lp\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 118 0 1 {name=l_P2_20_30 sig_type=std_logic lab=xb}
C {lab_pin.sym} 960 88 0 0 {name=l_P2_-20_0 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1000 58 0 1 {name=l_P2_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 88 0 1 {name=l_P2_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1240 88 0 0 {name=PC2 W=\{bias_wpc\} L=\{bias_lpc\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 118 0 1 {name=l_PC2_20_30 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 88 0 0 {name=l_PC2_-20_0 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1260 58 0 1 {name=l_PC2_20_-30 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1260 88 0 1 {name=l_PC2_20_0 sig_type=std_logic lab=vdd}
T {Same resistor family as the CTLE's Rs, so gm*Rs does not move with the resistor corner or its TC.} 200 208 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 328 2 0 {name=R1 L=\{bias_l_r1\} model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 200 298 0 1 {name=l_R1_0_-30 sig_type=std_logic lab=nb}
C {lab_pin.sym} 200 358 0 1 {name=l_R1_0_30 sig_type=std_logic lab=ne2}
C {lab_pin.sym} 220 328 0 1 {name=l_R1_20_0 sig_type=std_logic lab=vss}
T {Eight unit pnps, each its own instance: netgen rejects m= on the pnp, and eight units around the one
Q1 unit give a common-centroid 3x3 array in layout.} 200 448 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pnp_05v5.sym} 200 568 0 0 {name=Q2A model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 220 598 0 1 {name=l_Q2A_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 568 0 0 {name=l_Q2A_-20_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 538 0 1 {name=l_Q2A_20_-30 sig_type=std_logic lab=ne2}
C {sky130_fd_pr/pnp_05v5.sym} 460 568 0 0 {name=Q2B model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 480 598 0 1 {name=l_Q2B_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 568 0 0 {name=l_Q2B_-20_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 538 0 1 {name=l_Q2B_20_-30 sig_type=std_logic lab=ne2}
C {sky130_fd_pr/pnp_05v5.sym} 720 568 0 0 {name=Q2C model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 740 598 0 1 {name=l_Q2C_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 568 0 0 {name=l_Q2C_-20_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 538 0 1 {name=l_Q2C_20_-30 sig_type=std_logic lab=ne2}
C {sky130_fd_pr/pnp_05v5.sym} 980 568 0 0 {name=Q2D model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 598 0 1 {name=l_Q2D_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 568 0 0 {name=l_Q2D_-20_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 538 0 1 {name=l_Q2D_20_-30 sig_type=std_logic lab=ne2}
C {sky130_fd_pr/pnp_05v5.sym} 1240 568 0 0 {name=Q2E model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 598 0 1 {name=l_Q2E_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 568 0 0 {name=l_Q2E_-20_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 538 0 1 {name=l_Q2E_20_-30 sig_type=std_logic lab=ne2}
C {sky130_fd_pr/pnp_05v5.sym} 1500 568 0 0 {name=Q2F model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 598 0 1 {name=l_Q2F_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 568 0 0 {name=l_Q2F_-20_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 538 0 1 {name=l_Q2F_20_-30 sig_type=std_logic lab=ne2}
C {sky130_fd_pr/pnp_05v5.sym} 1760 568 0 0 {name=Q2G model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1780 598 0 1 {name=l_Q2G_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 568 0 0 {name=l_Q2G_-20_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 538 0 1 {name=l_Q2G_20_-30 sig_type=std_logic lab=ne2}
C {sky130_fd_pr/pnp_05v5.sym} 2020 568 0 0 {name=Q2H model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 2040 598 0 1 {name=l_Q2H_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 568 0 0 {name=l_Q2H_-20_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 538 0 1 {name=l_Q2H_20_-30 sig_type=std_logic lab=ne2}
T {---------------------------------------------------------------- error amplifier
nfet input: its common mode is a VEB (0.5..0.85 V), too low for a pfet pair under 1.62 V. nb (the
resistor side, the larger small-signal impedance) goes to the non-inverting input so that the overall
loop is negative. Long devices: the amplifier's offset adds directly to VT ln(8) = 54 mV.} 200 674 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 822 0 0 {name=MA1 W=\{bias_win\} L=\{bias_lin\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 792 0 1 {name=l_MA1_20_-30 sig_type=std_logic lab=pg}
C {lab_pin.sym} 180 822 0 0 {name=l_MA1_-20_0 sig_type=std_logic lab=na}
C {lab_pin.sym} 220 852 0 1 {name=l_MA1_20_30 sig_type=std_logic lab=tl}
C {lab_pin.sym} 220 822 0 1 {name=l_MA1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 822 0 0 {name=MA2 W=\{bias_win\} L=\{bias_lin\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 792 0 1 {name=l_MA2_20_-30 sig_type=std_logic lab=dl}
C {lab_pin.sym} 440 822 0 0 {name=l_MA2_-20_0 sig_type=std_logic lab=nb}
C {lab_pin.sym} 480 852 0 1 {name=l_MA2_20_30 sig_type=std_logic lab=tl}
C {lab_pin.sym} 480 822 0 1 {name=l_MA2_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 822 0 0 {name=MA3 W=\{bias_wld\} L=\{bias_lld\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 852 0 1 {name=l_MA3_20_30 sig_type=std_logic lab=dl}
C {lab_pin.sym} 700 822 0 0 {name=l_MA3_-20_0 sig_type=std_logic lab=dl}
C {lab_pin.sym} 740 792 0 1 {name=l_MA3_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 822 0 1 {name=l_MA3_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 822 0 0 {name=MA4 W=\{bias_wld\} L=\{bias_lld\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 852 0 1 {name=l_MA4_20_30 sig_type=std_logic lab=pg}
C {lab_pin.sym} 960 822 0 0 {name=l_MA4_-20_0 sig_type=std_logic lab=dl}
C {lab_pin.sym} 1000 792 0 1 {name=l_MA4_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 822 0 1 {name=l_MA4_20_0 sig_type=std_logic lab=vdd}
T {The tail must not grow without bound with the core current: a tail mirrored straight from pg has a
second stable state (pg near 0 V, core at ~15x its current, both inputs pushed above the amplifier's
common-mode range, every device in triode), found by the DC solution at ss/1.62/-40. XPT copies the
cascode-gate leg instead (gate pgb), whose current RB caps at ~VDD/RB whatever pg does. Its gate
tracks vdd, so the tail does not swing with a supply ripple (a tail from a pfet with Vsg = VDD did,
and its common-mode current leaked into pg through the mirror's phase lag: ~20 dB worse PSRR at 1 MHz).} 200 900 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 1104 0 0 {name=MAT W=\{bias_wtl\} L=\{bias_ltl\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1074 0 1 {name=l_MAT_20_-30 sig_type=std_logic lab=tl}
C {lab_pin.sym} 180 1104 0 0 {name=l_MAT_-20_0 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 220 1134 0 1 {name=l_MAT_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1104 0 1 {name=l_MAT_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 1104 0 0 {name=MTB W=\{bias_wtb\} L=\{bias_ltl\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1074 0 1 {name=l_MTB_20_-30 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 440 1104 0 0 {name=l_MTB_-20_0 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 480 1134 0 1 {name=l_MTB_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1104 0 1 {name=l_MTB_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1104 0 0 {name=PT W=\{bias_wpt\} L=\{bias_lpt\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1134 0 1 {name=l_PT_20_30 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 700 1104 0 0 {name=l_PT_-20_0 sig_type=std_logic lab=pgb}
C {lab_pin.sym} 740 1074 0 1 {name=l_PT_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1104 0 1 {name=l_PT_20_0 sig_type=std_logic lab=vdd}
T {A half-unit copy of the core current into an nfet diode: vbn tells the start-up the core runs, and
sinks the cascode-gate leg.} 200 1224 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 200 1344 0 0 {name=PB W=\{bias_wph\} L=\{bias_lp\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1374 0 1 {name=l_PB_20_30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 1344 0 0 {name=l_PB_-20_0 sig_type=std_logic lab=pg}
C {lab_pin.sym} 220 1314 0 1 {name=l_PB_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1344 0 1 {name=l_PB_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 460 1344 0 0 {name=MNB W=\{bias_wnb\} L=\{bias_lnb\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1314 0 1 {name=l_MNB_20_-30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 1344 0 0 {name=l_MNB_-20_0 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 480 1374 0 1 {name=l_MNB_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1344 0 1 {name=l_MNB_20_0 sig_type=std_logic lab=vss}
T {Dominant pole of the loop, and at high frequency it holds Vsg of every pfet source against VDD ripple.} 200 1464 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1584 0 0 {name=CPG W=\{bias_w_cpg\} L=\{bias_w_cpg\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 1554 0 1 {name=l_CPG_0_-30 sig_type=std_logic lab=pg}
C {lab_pin.sym} 200 1614 0 1 {name=l_CPG_0_30 sig_type=std_logic lab=vdd}
T {---------------------------------------------------------------- cascode gate
A pfet diode at the core's current density sits where pg sits; the resistor then drops I*RB (PTAT,
~0.2 V) below it, which is what every pfet source keeps across it, at every corner, whatever the
pfet threshold does. The nfet sink's Vds (VDD - Vsg - 0.2) is still ~0.27 V at ss/1.62/-40 (Vdsat
~0.06 V). RB also caps this leg's current near VDD/RB, which bounds the amplifier tail (XPT).} 200 1676 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 200 1852 0 0 {name=PB2 W=\{bias_wph\} L=\{bias_lp\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1882 0 1 {name=l_PB2_20_30 sig_type=std_logic lab=pgb}
C {lab_pin.sym} 180 1852 0 0 {name=l_PB2_-20_0 sig_type=std_logic lab=pgb}
C {lab_pin.sym} 220 1822 0 1 {name=l_PB2_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1852 0 1 {name=l_PB2_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 1852 2 0 {name=RB L=\{bias_l_rb\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 460 1822 0 1 {name=l_RB_0_-30 sig_type=std_logic lab=pgb}
C {lab_pin.sym} 460 1882 0 1 {name=l_RB_0_30 sig_type=std_logic lab=pc}
C {lab_pin.sym} 480 1852 0 1 {name=l_RB_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1852 0 0 {name=MNC W=\{bias_wnb\} L=\{bias_lnb\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1822 0 1 {name=l_MNC_20_-30 sig_type=std_logic lab=pc}
C {lab_pin.sym} 700 1852 0 0 {name=l_MNC_-20_0 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 740 1882 0 1 {name=l_MNC_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1852 0 1 {name=l_MNC_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1852 0 0 {name=CPC W=\{bias_w_cpc\} L=\{bias_w_cpc\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 980 1822 0 1 {name=l_CPC_0_-30 sig_type=std_logic lab=pc}
C {lab_pin.sym} 980 1882 0 1 {name=l_CPC_0_30 sig_type=std_logic lab=vdd}
T {---------------------------------------------------------------- outputs (four core units each, 10 uA)} 200 1972 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 200 2092 0 0 {name=PO0 W=\{bias_wpo\} L=\{bias_lp\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2122 0 1 {name=l_PO0_20_30 sig_type=std_logic lab=xo0}
C {lab_pin.sym} 180 2092 0 0 {name=l_PO0_-20_0 sig_type=std_logic lab=pg}
C {lab_pin.sym} 220 2062 0 1 {name=l_PO0_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2092 0 1 {name=l_PO0_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 2092 0 0 {name=PCO0 W=\{bias_wpco\} L=\{bias_lpc\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 2122 0 1 {name=l_PCO0_20_30 sig_type=std_logic lab=ib0}
C {lab_pin.sym} 440 2092 0 0 {name=l_PCO0_-20_0 sig_type=std_logic lab=pc}
C {lab_pin.sym} 480 2062 0 1 {name=l_PCO0_20_-30 sig_type=std_logic lab=xo0}
C {lab_pin.sym} 480 2092 0 1 {name=l_PCO0_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 2092 0 0 {name=PO1 W=\{bias_wpo\} L=\{bias_lp\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2122 0 1 {name=l_PO1_20_30 sig_type=std_logic lab=xo1}
C {lab_pin.sym} 700 2092 0 0 {name=l_PO1_-20_0 sig_type=std_logic lab=pg}
C {lab_pin.sym} 740 2062 0 1 {name=l_PO1_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 2092 0 1 {name=l_PO1_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 2092 0 0 {name=PCO1 W=\{bias_wpco\} L=\{bias_lpc\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 2122 0 1 {name=l_PCO1_20_30 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 960 2092 0 0 {name=l_PCO1_-20_0 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1000 2062 0 1 {name=l_PCO1_20_-30 sig_type=std_logic lab=xo1}
C {lab_pin.sym} 1000 2092 0 1 {name=l_PCO1_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2092 0 0 {name=PO2 W=\{bias_wpo\} L=\{bias_lp\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2122 0 1 {name=l_PO2_20_30 sig_type=std_logic lab=xo2}
C {lab_pin.sym} 1220 2092 0 0 {name=l_PO2_-20_0 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1260 2062 0 1 {name=l_PO2_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 2092 0 1 {name=l_PO2_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2092 0 0 {name=PCO2 W=\{bias_wpco\} L=\{bias_lpc\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2122 0 1 {name=l_PCO2_20_30 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 1480 2092 0 0 {name=l_PCO2_-20_0 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1520 2062 0 1 {name=l_PCO2_20_-30 sig_type=std_logic lab=xo2}
C {lab_pin.sym} 1520 2092 0 1 {name=l_PCO2_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2092 0 0 {name=PO3 W=\{bias_wpo\} L=\{bias_lp\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2122 0 1 {name=l_PO3_20_30 sig_type=std_logic lab=xo3}
C {lab_pin.sym} 1740 2092 0 0 {name=l_PO3_-20_0 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1780 2062 0 1 {name=l_PO3_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 2092 0 1 {name=l_PO3_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2020 2092 0 0 {name=PCO3 W=\{bias_wpco\} L=\{bias_lpc\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 2122 0 1 {name=l_PCO3_20_30 sig_type=std_logic lab=ib3}
C {lab_pin.sym} 2000 2092 0 0 {name=l_PCO3_-20_0 sig_type=std_logic lab=pc}
C {lab_pin.sym} 2040 2062 0 1 {name=l_PCO3_20_-30 sig_type=std_logic lab=xo3}
C {lab_pin.sym} 2040 2092 0 1 {name=l_PCO3_20_0 sig_type=std_logic lab=vdd}
T {---------------------------------------------------------------- start-up (devices XSU*)
Zero current is a second stable state (pg at VDD, amplifier tail off): the cap on pg even drags pg up
with a ramping supply. A weak pfet charges s unless the running core's vbn sinks it away; while s is
high, XSU3 pulls pg down and the core conducts. Once running, s sits near 0 V: XSU3 is off and the
start-up costs only the weak pfet's sub-uA. XSU3 is weak on purpose: it only has to beat the pg cap;
a strong pull drives pg far below its operating point and the outputs overshoot ~30x for ~1 us.} 200 2170 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 200 2374 0 0 {name=SU1 W=\{bias_wsu1\} L=\{bias_lsu1\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2404 0 1 {name=l_SU1_20_30 sig_type=std_logic lab=s}
C {lab_pin.sym} 180 2374 0 0 {name=l_SU1_-20_0 sig_type=std_logic lab=pd}
C {lab_pin.sym} 220 2344 0 1 {name=l_SU1_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2374 0 1 {name=l_SU1_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 460 2374 0 0 {name=SU2 W=\{bias_wsu2\} L=\{bias_lnb\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 2344 0 1 {name=l_SU2_20_-30 sig_type=std_logic lab=s}
C {lab_pin.sym} 440 2374 0 0 {name=l_SU2_-20_0 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 480 2404 0 1 {name=l_SU2_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 2374 0 1 {name=l_SU2_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 2374 0 0 {name=SU3 W=\{bias_wsu3\} L=\{bias_lsu3\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2344 0 1 {name=l_SU3_20_-30 sig_type=std_logic lab=pg}
C {lab_pin.sym} 700 2374 0 0 {name=l_SU3_-20_0 sig_type=std_logic lab=s}
C {lab_pin.sym} 740 2404 0 1 {name=l_SU3_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 2374 0 1 {name=l_SU3_20_0 sig_type=std_logic lab=vss}
T {---------------------------------------------------------------- power-down
pd=1: pg and pgb to vdd (every pfet off, amplifier tail with them), vbn and s to vss (cascode sink and
start-up off); XSU1's gate is pd itself. Nothing then conducts but leakage.} 200 2494 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 200 2614 0 0 {name=PDI1 W=\{bias_wsw\} L=\{bias_lsw\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2644 0 1 {name=l_PDI1_20_30 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 180 2614 0 0 {name=l_PDI1_-20_0 sig_type=std_logic lab=pd}
C {lab_pin.sym} 220 2584 0 1 {name=l_PDI1_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2614 0 1 {name=l_PDI1_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 460 2614 0 0 {name=PDI2 W=\{bias_wsw\} L=\{bias_lsw\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 2584 0 1 {name=l_PDI2_20_-30 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 440 2614 0 0 {name=l_PDI2_-20_0 sig_type=std_logic lab=pd}
C {lab_pin.sym} 480 2644 0 1 {name=l_PDI2_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 2614 0 1 {name=l_PDI2_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 2614 0 0 {name=PD1 W=\{bias_wsw\} L=\{bias_lsw\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2644 0 1 {name=l_PD1_20_30 sig_type=std_logic lab=pg}
C {lab_pin.sym} 700 2614 0 0 {name=l_PD1_-20_0 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 740 2584 0 1 {name=l_PD1_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 2614 0 1 {name=l_PD1_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 2614 0 0 {name=PD2 W=\{bias_wsw\} L=\{bias_lsw\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 2584 0 1 {name=l_PD2_20_-30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 960 2614 0 0 {name=l_PD2_-20_0 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1000 2644 0 1 {name=l_PD2_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 2614 0 1 {name=l_PD2_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2614 0 0 {name=PD3 W=\{bias_wsw\} L=\{bias_lsw\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2584 0 1 {name=l_PD3_20_-30 sig_type=std_logic lab=s}
C {lab_pin.sym} 1220 2614 0 0 {name=l_PD3_-20_0 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1260 2644 0 1 {name=l_PD3_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 2614 0 1 {name=l_PD3_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2614 0 0 {name=PD4 W=\{bias_wsw\} L=\{bias_lsw\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2644 0 1 {name=l_PD4_20_30 sig_type=std_logic lab=pgb}
C {lab_pin.sym} 1480 2614 0 0 {name=l_PD4_-20_0 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1520 2584 0 1 {name=l_PD4_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 2614 0 1 {name=l_PD4_20_0 sig_type=std_logic lab=vdd}
