v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latch_gain -- latch gain stage (sizes: lat_*, c2c_wn1/wp1/l1)} -200 -300 0 0 0.8 0.8 {}
T {Connectivity is by net label: every terminal carries a lab_pin with its net name. This schematic is the cell's topology source.} -200 -250 0 0 0.4 0.4 {}
C {iopin.sym} -160 220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 260 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 300 0 0 {name=p3 lab=inp}
C {ipin.sym} -160 340 0 0 {name=p4 lab=inn}
C {opin.sym} -160 380 0 0 {name=p5 lab=outp}
C {opin.sym} -160 420 0 0 {name=p6 lab=outn}
C {ipin.sym} -160 460 0 0 {name=p7 lab=ibias}
C {ipin.sym} -160 500 0 0 {name=p8 lab=vdcc}
C {ipin.sym} -160 540 0 0 {name=p9 lab=vdref}
T {---- bias: every tail mirrors the one ibias diode at L=lat_lb} 200 -60 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MB W=\{lat_wb\} L=\{lat_lb\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l_MB_20_-30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 180 60 0 0 {name=l_MB_-20_0 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 90 0 1 {name=l_MB_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 60 0 1 {name=l_MB_20_0 sig_type=std_logic lab=vss}
T {---- input pair: sized for gm at low current density, so its gate fits above a crushed tail at ss/1.62 V/-40 C} 200 180 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M1 W=\{lat_win\} L=\{lat_lin\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l_M1_20_-30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 300 0 0 {name=l_M1_-20_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 330 0 1 {name=l_M1_20_30 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 300 0 1 {name=l_M1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 300 0 0 {name=M2 W=\{lat_win\} L=\{lat_lin\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 270 0 1 {name=l_M2_20_-30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 440 300 0 0 {name=l_M2_-20_0 sig_type=std_logic lab=inn}
C {lab_pin.sym} 480 330 0 1 {name=l_M2_20_30 sig_type=std_logic lab=tail}
C {lab_pin.sym} 480 300 0 1 {name=l_M2_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=MT W=\{lat_wt\} L=\{lat_lb\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l_MT_20_-30 sig_type=std_logic lab=tail}
C {lab_pin.sym} 700 300 0 0 {name=l_MT_-20_0 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 740 330 0 1 {name=l_MT_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 300 0 1 {name=l_MT_20_0 sig_type=std_logic lab=vss}
T {---- cross-coupled pair: partial positive feedback, gmx*R_L well below 1 (gain without hysteresis)} 200 420 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=M3 W=\{lat_wx\} L=\{lat_lx\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 510 0 1 {name=l_M3_20_-30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 540 0 0 {name=l_M3_-20_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 570 0 1 {name=l_M3_20_30 sig_type=std_logic lab=tx}
C {lab_pin.sym} 220 540 0 1 {name=l_M3_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 540 0 0 {name=M4 W=\{lat_wx\} L=\{lat_lx\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 510 0 1 {name=l_M4_20_-30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 440 540 0 0 {name=l_M4_-20_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 480 570 0 1 {name=l_M4_20_30 sig_type=std_logic lab=tx}
C {lab_pin.sym} 480 540 0 1 {name=l_M4_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 540 0 0 {name=MTX W=\{lat_wtx\} L=\{lat_lb\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 510 0 1 {name=l_MTX_20_-30 sig_type=std_logic lab=tx}
C {lab_pin.sym} 700 540 0 0 {name=l_MTX_-20_0 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 740 570 0 1 {name=l_MTX_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 540 0 1 {name=l_MTX_20_0 sig_type=std_logic lab=vss}
T {---- duty trim: the corrector's vdcc against its reference vdref steers this tail between the outputs,
a differential offset after the place where the lane's own offset arises (so the loop absorbs it)} 200 660 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=M5 W=\{lat_wc\} L=\{lat_lc\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l_M5_20_-30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 780 0 0 {name=l_M5_-20_0 sig_type=std_logic lab=vdcc}
C {lab_pin.sym} 220 810 0 1 {name=l_M5_20_30 sig_type=std_logic lab=tc}
C {lab_pin.sym} 220 780 0 1 {name=l_M5_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 780 0 0 {name=M6 W=\{lat_wc\} L=\{lat_lc\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 750 0 1 {name=l_M6_20_-30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 440 780 0 0 {name=l_M6_-20_0 sig_type=std_logic lab=vdref}
C {lab_pin.sym} 480 810 0 1 {name=l_M6_20_30 sig_type=std_logic lab=tc}
C {lab_pin.sym} 480 780 0 1 {name=l_M6_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 780 0 0 {name=MTC W=\{lat_wtc\} L=\{lat_lb\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 750 0 1 {name=l_MTC_20_-30 sig_type=std_logic lab=tc}
C {lab_pin.sym} 700 780 0 0 {name=l_MTC_-20_0 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 740 810 0 1 {name=l_MTC_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 780 0 1 {name=l_MTC_20_0 sig_type=std_logic lab=vss}
T {---- loads to the common node cm; cm is fed by a fixed mirror (most of the current) plus MPF under CMFB} 200 900 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 1020 2 0 {name=RL1 L=\{lat_l_rl\} model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 200 990 0 1 {name=l_RL1_0_-30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 200 1050 0 1 {name=l_RL1_0_30 sig_type=std_logic lab=cm}
C {lab_pin.sym} 220 1020 0 1 {name=l_RL1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 460 1020 2 0 {name=RL2 L=\{lat_l_rl\} model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 460 990 0 1 {name=l_RL2_0_-30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 460 1050 0 1 {name=l_RL2_0_30 sig_type=std_logic lab=cm}
C {lab_pin.sym} 480 1020 0 1 {name=l_RL2_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1020 0 0 {name=MN9 W=\{lat_wb\} L=\{lat_lb\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 990 0 1 {name=l_MN9_20_-30 sig_type=std_logic lab=fb}
C {lab_pin.sym} 700 1020 0 0 {name=l_MN9_-20_0 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 740 1050 0 1 {name=l_MN9_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1020 0 1 {name=l_MN9_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 1020 0 0 {name=MP9 W=\{lat_wal\} L=\{lat_lf\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1050 0 1 {name=l_MP9_20_30 sig_type=std_logic lab=fb}
C {lab_pin.sym} 960 1020 0 0 {name=l_MP9_-20_0 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1000 990 0 1 {name=l_MP9_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1020 0 1 {name=l_MP9_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1020 0 0 {name=MPX W=\{lat_wfx\} L=\{lat_lf\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1050 0 1 {name=l_MPX_20_30 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1220 1020 0 0 {name=l_MPX_-20_0 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1260 990 0 1 {name=l_MPX_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1020 0 1 {name=l_MPX_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1020 0 0 {name=MPF W=\{lat_wf\} L=\{lat_lf\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1050 0 1 {name=l_MPF_20_30 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1480 1020 0 0 {name=l_MPF_-20_0 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1520 990 0 1 {name=l_MPF_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1020 0 1 {name=l_MPF_20_0 sig_type=std_logic lab=vdd}
T {cm is an AC ground for the differential signal, so its capacitor costs no bandwidth: it is the CM loop's
dominant pole} 200 1140 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1260 0 0 {name=CM W=\{lat_w_cm\} L=\{lat_w_cm\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 1230 0 1 {name=l_CM_0_-30 sig_type=std_logic lab=cm}
C {lab_pin.sym} 200 1290 0 1 {name=l_CM_0_30 sig_type=std_logic lab=vss}
T {---- CM sense: high-value resistors, a few percent of the load} 200 1380 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1500 2 0 {name=RS1 L=\{lat_l_rs\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1470 0 1 {name=l_RS1_0_-30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 200 1530 0 1 {name=l_RS1_0_30 sig_type=std_logic lab=scm}
C {lab_pin.sym} 220 1500 0 1 {name=l_RS1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 1500 2 0 {name=RS2 L=\{lat_l_rs\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 460 1470 0 1 {name=l_RS2_0_-30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 460 1530 0 1 {name=l_RS2_0_30 sig_type=std_logic lab=scm}
C {lab_pin.sym} 480 1500 0 1 {name=l_RS2_20_0 sig_type=std_logic lab=vss}
T {---- CMFB error amplifier: an inverter sized as the converter's first inverter, so its own trip point is
the reference in every corner (no nfet or pfet pair can compare at ~0.75 V at ss/1.62 V/-40 C).
PI feedback (Rz + Cf) around it: integral action (no static error beyond the inverter's finite gain),
one zero for phase margin (docs/lane.md: 56..79 degrees over the corners)} 200 1606 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 1754 0 0 {name=NE W=\{c2c_wn1\} L=\{c2c_l1\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1724 0 1 {name=l_NE_20_-30 sig_type=std_logic lab=vx}
C {lab_pin.sym} 180 1754 0 0 {name=l_NE_-20_0 sig_type=std_logic lab=ein}
C {lab_pin.sym} 220 1784 0 1 {name=l_NE_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1754 0 1 {name=l_NE_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 1754 0 0 {name=PE W=\{c2c_wp1\} L=\{c2c_l1\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1784 0 1 {name=l_PE_20_30 sig_type=std_logic lab=vx}
C {lab_pin.sym} 440 1754 0 0 {name=l_PE_-20_0 sig_type=std_logic lab=ein}
C {lab_pin.sym} 480 1724 0 1 {name=l_PE_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1754 0 1 {name=l_PE_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1754 2 0 {name=RIN L=\{lat_l_rin\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 1724 0 1 {name=l_RIN_0_-30 sig_type=std_logic lab=scm}
C {lab_pin.sym} 720 1784 0 1 {name=l_RIN_0_30 sig_type=std_logic lab=ein}
C {lab_pin.sym} 740 1754 0 1 {name=l_RIN_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 1754 2 0 {name=RZ L=\{lat_l_rz\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 980 1724 0 1 {name=l_RZ_0_-30 sig_type=std_logic lab=ein}
C {lab_pin.sym} 980 1784 0 1 {name=l_RZ_0_30 sig_type=std_logic lab=ez}
C {lab_pin.sym} 1000 1754 0 1 {name=l_RZ_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1754 0 0 {name=CF W=\{lat_w_cf\} L=\{lat_w_cf\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1240 1724 0 1 {name=l_CF_0_-30 sig_type=std_logic lab=ez}
C {lab_pin.sym} 1240 1784 0 1 {name=l_CF_0_30 sig_type=std_logic lab=vx}
T {---- transconductor: vx to current, degenerated, mirrored into cm by MPF} 200 1874 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 1994 0 0 {name=MX W=\{lat_wxm\} L=\{lat_lxm\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1964 0 1 {name=l_MX_20_-30 sig_type=std_logic lab=xd}
C {lab_pin.sym} 180 1994 0 0 {name=l_MX_-20_0 sig_type=std_logic lab=vx}
C {lab_pin.sym} 220 2024 0 1 {name=l_MX_20_30 sig_type=std_logic lab=xs}
C {lab_pin.sym} 220 1994 0 1 {name=l_MX_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 1994 2 0 {name=RX L=\{lat_l_rx\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 460 1964 0 1 {name=l_RX_0_-30 sig_type=std_logic lab=xs}
C {lab_pin.sym} 460 2024 0 1 {name=l_RX_0_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1994 0 1 {name=l_RX_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1994 0 0 {name=MBL W=\{lat_wal\} L=\{lat_lf\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2024 0 1 {name=l_MBL_20_30 sig_type=std_logic lab=xd}
C {lab_pin.sym} 700 1994 0 0 {name=l_MBL_-20_0 sig_type=std_logic lab=xd}
C {lab_pin.sym} 740 1964 0 1 {name=l_MBL_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1994 0 1 {name=l_MBL_20_0 sig_type=std_logic lab=vdd}
