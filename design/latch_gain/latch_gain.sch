v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latch_gain: continuous-time latch gain stage with duty and offset trim} -200 -300 0 0 0.8 0.8 {}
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
C {ipin.sym} -160 580 0 0 {name=p10 lab=os0}
C {ipin.sym} -160 620 0 0 {name=p11 lab=os1}
C {ipin.sym} -160 660 0 0 {name=p12 lab=os2}
C {ipin.sym} -160 700 0 0 {name=p13 lab=os3}
C {ipin.sym} -160 740 0 0 {name=p14 lab=os4}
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
dominant pole. Split half to each rail: on a supply step cm moves at once by half the step, as the
converter's trip point (which the loop servoes the outputs to) does, so the loop only trims the rest
(tb_supply_step: with all of it to vss the outputs sagged below the trip point and bits were lost)} 200 1126 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1274 0 0 {name=CM W=\{lat_w_cm\} L=\{lat_w_cm\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 1244 0 1 {name=l_CM_0_-30 sig_type=std_logic lab=cm}
C {lab_pin.sym} 200 1304 0 1 {name=l_CM_0_30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1274 0 0 {name=CMD W=\{lat_w_cm\} L=\{lat_w_cm\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 460 1244 0 1 {name=l_CMD_0_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 1304 0 1 {name=l_CMD_0_30 sig_type=std_logic lab=cm}
T {---- CM sense: high-value resistors, a few percent of the load} 200 1394 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1514 2 0 {name=RS1 L=\{lat_l_rs\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1484 0 1 {name=l_RS1_0_-30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 200 1544 0 1 {name=l_RS1_0_30 sig_type=std_logic lab=scm}
C {lab_pin.sym} 220 1514 0 1 {name=l_RS1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 1514 2 0 {name=RS2 L=\{lat_l_rs\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 460 1484 0 1 {name=l_RS2_0_-30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 460 1544 0 1 {name=l_RS2_0_30 sig_type=std_logic lab=scm}
C {lab_pin.sym} 480 1514 0 1 {name=l_RS2_20_0 sig_type=std_logic lab=vss}
T {---- CMFB error amplifier: an inverter sized as the converter's first inverter, so its own trip point is
the reference in every corner (no nfet or pfet pair can compare at ~0.75 V at ss/1.62 V/-40 C).
PI feedback (Rz + Cf) around it: integral action (no static error beyond the inverter's finite gain),
one zero for phase margin (docs/lane.md: 56..79 degrees over the corners)} 200 1620 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 1768 0 0 {name=NE W=\{c2c_wn1\} L=\{c2c_l1\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1738 0 1 {name=l_NE_20_-30 sig_type=std_logic lab=vx}
C {lab_pin.sym} 180 1768 0 0 {name=l_NE_-20_0 sig_type=std_logic lab=ein}
C {lab_pin.sym} 220 1798 0 1 {name=l_NE_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1768 0 1 {name=l_NE_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 1768 0 0 {name=PE W=\{c2c_wp1\} L=\{c2c_l1\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1798 0 1 {name=l_PE_20_30 sig_type=std_logic lab=vx}
C {lab_pin.sym} 440 1768 0 0 {name=l_PE_-20_0 sig_type=std_logic lab=ein}
C {lab_pin.sym} 480 1738 0 1 {name=l_PE_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1768 0 1 {name=l_PE_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1768 2 0 {name=RIN L=\{lat_l_rin\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 1738 0 1 {name=l_RIN_0_-30 sig_type=std_logic lab=scm}
C {lab_pin.sym} 720 1798 0 1 {name=l_RIN_0_30 sig_type=std_logic lab=ein}
C {lab_pin.sym} 740 1768 0 1 {name=l_RIN_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 1768 2 0 {name=RZ L=\{lat_l_rz\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 980 1738 0 1 {name=l_RZ_0_-30 sig_type=std_logic lab=ein}
C {lab_pin.sym} 980 1798 0 1 {name=l_RZ_0_30 sig_type=std_logic lab=ez}
C {lab_pin.sym} 1000 1768 0 1 {name=l_RZ_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1768 0 0 {name=CF W=\{lat_w_cf\} L=\{lat_w_cf\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1240 1738 0 1 {name=l_CF_0_-30 sig_type=std_logic lab=ez}
C {lab_pin.sym} 1240 1798 0 1 {name=l_CF_0_30 sig_type=std_logic lab=vx}
T {---- transconductor: vx to current, degenerated, mirrored into cm by MPF} 200 1888 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 2008 0 0 {name=MX W=\{lat_wxm\} L=\{lat_lxm\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1978 0 1 {name=l_MX_20_-30 sig_type=std_logic lab=xd}
C {lab_pin.sym} 180 2008 0 0 {name=l_MX_-20_0 sig_type=std_logic lab=vx}
C {lab_pin.sym} 220 2038 0 1 {name=l_MX_20_30 sig_type=std_logic lab=xs}
C {lab_pin.sym} 220 2008 0 1 {name=l_MX_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 2008 2 0 {name=RX L=\{lat_l_rx\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 460 1978 0 1 {name=l_RX_0_-30 sig_type=std_logic lab=xs}
C {lab_pin.sym} 460 2038 0 1 {name=l_RX_0_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 2008 0 1 {name=l_RX_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 2008 0 0 {name=MBL W=\{lat_wal\} L=\{lat_lf\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2038 0 1 {name=l_MBL_20_30 sig_type=std_logic lab=xd}
C {lab_pin.sym} 700 2008 0 0 {name=l_MBL_-20_0 sig_type=std_logic lab=xd}
C {lab_pin.sym} 740 1978 0 1 {name=l_MBL_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 2008 0 1 {name=l_MBL_20_0 sig_type=std_logic lab=vdd}
T {---- offset trim: a sign-magnitude current DAC set once by the controller's power-up calibration (inputs
at zero differential, successive approximation watching `out`; docs/lane.md). os0..os3 weigh 1, 2, 4, 8
units; os4 steers them into outp (high) or outn (low). All bits low (or os4 alone high) is no trim and
nothing flows: no standing current in the loads, so the latch keeps its headroom at 1.62 V (a fixed
half-scale leg against the other output costs the feed its headroom there). The units are long nfets on the latch's
bias, each weight gated at its gate by a transmission gate (a static trim: no speed needed); the
steering switches sit in series with the units' drains, where they carry a few uA at a few mV.} 200 2072 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 2304 0 0 {name=OIS W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2274 0 1 {name=l_OIS_20_-30 sig_type=std_logic lab=osbs}
C {lab_pin.sym} 180 2304 0 0 {name=l_OIS_-20_0 sig_type=std_logic lab=os4}
C {lab_pin.sym} 220 2334 0 1 {name=l_OIS_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2304 0 1 {name=l_OIS_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 2304 0 0 {name=OPS W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 2334 0 1 {name=l_OPS_20_30 sig_type=std_logic lab=osbs}
C {lab_pin.sym} 440 2304 0 0 {name=l_OPS_-20_0 sig_type=std_logic lab=os4}
C {lab_pin.sym} 480 2274 0 1 {name=l_OPS_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 2304 0 1 {name=l_OPS_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 2304 0 0 {name=OI0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2274 0 1 {name=l_OI0_20_-30 sig_type=std_logic lab=osb0}
C {lab_pin.sym} 700 2304 0 0 {name=l_OI0_-20_0 sig_type=std_logic lab=os0}
C {lab_pin.sym} 740 2334 0 1 {name=l_OI0_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 2304 0 1 {name=l_OI0_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 2304 0 0 {name=OP0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 2334 0 1 {name=l_OP0_20_30 sig_type=std_logic lab=osb0}
C {lab_pin.sym} 960 2304 0 0 {name=l_OP0_-20_0 sig_type=std_logic lab=os0}
C {lab_pin.sym} 1000 2274 0 1 {name=l_OP0_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 2304 0 1 {name=l_OP0_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2304 0 0 {name=OTN0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2274 0 1 {name=l_OTN0_20_-30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 2304 0 0 {name=l_OTN0_-20_0 sig_type=std_logic lab=os0}
C {lab_pin.sym} 1260 2334 0 1 {name=l_OTN0_20_30 sig_type=std_logic lab=og0}
C {lab_pin.sym} 1260 2304 0 1 {name=l_OTN0_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2304 0 0 {name=OTP0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2334 0 1 {name=l_OTP0_20_30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1480 2304 0 0 {name=l_OTP0_-20_0 sig_type=std_logic lab=osb0}
C {lab_pin.sym} 1520 2274 0 1 {name=l_OTP0_20_-30 sig_type=std_logic lab=og0}
C {lab_pin.sym} 1520 2304 0 1 {name=l_OTP0_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2304 0 0 {name=OOF0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2274 0 1 {name=l_OOF0_20_-30 sig_type=std_logic lab=og0}
C {lab_pin.sym} 1740 2304 0 0 {name=l_OOF0_-20_0 sig_type=std_logic lab=osb0}
C {lab_pin.sym} 1780 2334 0 1 {name=l_OOF0_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 2304 0 1 {name=l_OOF0_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 2304 0 0 {name=OD0 W=\{1*lat_wos\} L=\{lat_los\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 2274 0 1 {name=l_OD0_20_-30 sig_type=std_logic lab=od0}
C {lab_pin.sym} 2000 2304 0 0 {name=l_OD0_-20_0 sig_type=std_logic lab=og0}
C {lab_pin.sym} 2040 2334 0 1 {name=l_OD0_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 2304 0 1 {name=l_OD0_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 2544 0 0 {name=OSP0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2514 0 1 {name=l_OSP0_20_-30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 2544 0 0 {name=l_OSP0_-20_0 sig_type=std_logic lab=os4}
C {lab_pin.sym} 220 2574 0 1 {name=l_OSP0_20_30 sig_type=std_logic lab=od0}
C {lab_pin.sym} 220 2544 0 1 {name=l_OSP0_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 2544 0 0 {name=OSN0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 2514 0 1 {name=l_OSN0_20_-30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 440 2544 0 0 {name=l_OSN0_-20_0 sig_type=std_logic lab=osbs}
C {lab_pin.sym} 480 2574 0 1 {name=l_OSN0_20_30 sig_type=std_logic lab=od0}
C {lab_pin.sym} 480 2544 0 1 {name=l_OSN0_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 2544 0 0 {name=OI1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2514 0 1 {name=l_OI1_20_-30 sig_type=std_logic lab=osb1}
C {lab_pin.sym} 700 2544 0 0 {name=l_OI1_-20_0 sig_type=std_logic lab=os1}
C {lab_pin.sym} 740 2574 0 1 {name=l_OI1_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 2544 0 1 {name=l_OI1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 2544 0 0 {name=OP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 2574 0 1 {name=l_OP1_20_30 sig_type=std_logic lab=osb1}
C {lab_pin.sym} 960 2544 0 0 {name=l_OP1_-20_0 sig_type=std_logic lab=os1}
C {lab_pin.sym} 1000 2514 0 1 {name=l_OP1_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 2544 0 1 {name=l_OP1_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2544 0 0 {name=OTN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2514 0 1 {name=l_OTN1_20_-30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 2544 0 0 {name=l_OTN1_-20_0 sig_type=std_logic lab=os1}
C {lab_pin.sym} 1260 2574 0 1 {name=l_OTN1_20_30 sig_type=std_logic lab=og1}
C {lab_pin.sym} 1260 2544 0 1 {name=l_OTN1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2544 0 0 {name=OTP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2574 0 1 {name=l_OTP1_20_30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1480 2544 0 0 {name=l_OTP1_-20_0 sig_type=std_logic lab=osb1}
C {lab_pin.sym} 1520 2514 0 1 {name=l_OTP1_20_-30 sig_type=std_logic lab=og1}
C {lab_pin.sym} 1520 2544 0 1 {name=l_OTP1_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2544 0 0 {name=OOF1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2514 0 1 {name=l_OOF1_20_-30 sig_type=std_logic lab=og1}
C {lab_pin.sym} 1740 2544 0 0 {name=l_OOF1_-20_0 sig_type=std_logic lab=osb1}
C {lab_pin.sym} 1780 2574 0 1 {name=l_OOF1_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 2544 0 1 {name=l_OOF1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 2544 0 0 {name=OD1 W=\{2*lat_wos\} L=\{lat_los\} nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 2514 0 1 {name=l_OD1_20_-30 sig_type=std_logic lab=od1}
C {lab_pin.sym} 2000 2544 0 0 {name=l_OD1_-20_0 sig_type=std_logic lab=og1}
C {lab_pin.sym} 2040 2574 0 1 {name=l_OD1_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 2544 0 1 {name=l_OD1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 2784 0 0 {name=OSP1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2754 0 1 {name=l_OSP1_20_-30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 2784 0 0 {name=l_OSP1_-20_0 sig_type=std_logic lab=os4}
C {lab_pin.sym} 220 2814 0 1 {name=l_OSP1_20_30 sig_type=std_logic lab=od1}
C {lab_pin.sym} 220 2784 0 1 {name=l_OSP1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 2784 0 0 {name=OSN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 2754 0 1 {name=l_OSN1_20_-30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 440 2784 0 0 {name=l_OSN1_-20_0 sig_type=std_logic lab=osbs}
C {lab_pin.sym} 480 2814 0 1 {name=l_OSN1_20_30 sig_type=std_logic lab=od1}
C {lab_pin.sym} 480 2784 0 1 {name=l_OSN1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 2784 0 0 {name=OI2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2754 0 1 {name=l_OI2_20_-30 sig_type=std_logic lab=osb2}
C {lab_pin.sym} 700 2784 0 0 {name=l_OI2_-20_0 sig_type=std_logic lab=os2}
C {lab_pin.sym} 740 2814 0 1 {name=l_OI2_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 2784 0 1 {name=l_OI2_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 2784 0 0 {name=OP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 2814 0 1 {name=l_OP2_20_30 sig_type=std_logic lab=osb2}
C {lab_pin.sym} 960 2784 0 0 {name=l_OP2_-20_0 sig_type=std_logic lab=os2}
C {lab_pin.sym} 1000 2754 0 1 {name=l_OP2_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 2784 0 1 {name=l_OP2_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2784 0 0 {name=OTN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2754 0 1 {name=l_OTN2_20_-30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 2784 0 0 {name=l_OTN2_-20_0 sig_type=std_logic lab=os2}
C {lab_pin.sym} 1260 2814 0 1 {name=l_OTN2_20_30 sig_type=std_logic lab=og2}
C {lab_pin.sym} 1260 2784 0 1 {name=l_OTN2_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2784 0 0 {name=OTP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2814 0 1 {name=l_OTP2_20_30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1480 2784 0 0 {name=l_OTP2_-20_0 sig_type=std_logic lab=osb2}
C {lab_pin.sym} 1520 2754 0 1 {name=l_OTP2_20_-30 sig_type=std_logic lab=og2}
C {lab_pin.sym} 1520 2784 0 1 {name=l_OTP2_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2784 0 0 {name=OOF2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2754 0 1 {name=l_OOF2_20_-30 sig_type=std_logic lab=og2}
C {lab_pin.sym} 1740 2784 0 0 {name=l_OOF2_-20_0 sig_type=std_logic lab=osb2}
C {lab_pin.sym} 1780 2814 0 1 {name=l_OOF2_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 2784 0 1 {name=l_OOF2_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 2784 0 0 {name=OD2 W=\{4*lat_wos\} L=\{lat_los\} nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 2754 0 1 {name=l_OD2_20_-30 sig_type=std_logic lab=od2}
C {lab_pin.sym} 2000 2784 0 0 {name=l_OD2_-20_0 sig_type=std_logic lab=og2}
C {lab_pin.sym} 2040 2814 0 1 {name=l_OD2_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 2784 0 1 {name=l_OD2_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 3024 0 0 {name=OSP2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2994 0 1 {name=l_OSP2_20_-30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 3024 0 0 {name=l_OSP2_-20_0 sig_type=std_logic lab=os4}
C {lab_pin.sym} 220 3054 0 1 {name=l_OSP2_20_30 sig_type=std_logic lab=od2}
C {lab_pin.sym} 220 3024 0 1 {name=l_OSP2_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 3024 0 0 {name=OSN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 2994 0 1 {name=l_OSN2_20_-30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 440 3024 0 0 {name=l_OSN2_-20_0 sig_type=std_logic lab=osbs}
C {lab_pin.sym} 480 3054 0 1 {name=l_OSN2_20_30 sig_type=std_logic lab=od2}
C {lab_pin.sym} 480 3024 0 1 {name=l_OSN2_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 3024 0 0 {name=OI3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2994 0 1 {name=l_OI3_20_-30 sig_type=std_logic lab=osb3}
C {lab_pin.sym} 700 3024 0 0 {name=l_OI3_-20_0 sig_type=std_logic lab=os3}
C {lab_pin.sym} 740 3054 0 1 {name=l_OI3_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 3024 0 1 {name=l_OI3_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 3024 0 0 {name=OP3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 3054 0 1 {name=l_OP3_20_30 sig_type=std_logic lab=osb3}
C {lab_pin.sym} 960 3024 0 0 {name=l_OP3_-20_0 sig_type=std_logic lab=os3}
C {lab_pin.sym} 1000 2994 0 1 {name=l_OP3_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 3024 0 1 {name=l_OP3_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 3024 0 0 {name=OTN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2994 0 1 {name=l_OTN3_20_-30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 3024 0 0 {name=l_OTN3_-20_0 sig_type=std_logic lab=os3}
C {lab_pin.sym} 1260 3054 0 1 {name=l_OTN3_20_30 sig_type=std_logic lab=og3}
C {lab_pin.sym} 1260 3024 0 1 {name=l_OTN3_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3024 0 0 {name=OTP3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3054 0 1 {name=l_OTP3_20_30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1480 3024 0 0 {name=l_OTP3_-20_0 sig_type=std_logic lab=osb3}
C {lab_pin.sym} 1520 2994 0 1 {name=l_OTP3_20_-30 sig_type=std_logic lab=og3}
C {lab_pin.sym} 1520 3024 0 1 {name=l_OTP3_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 3024 0 0 {name=OOF3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2994 0 1 {name=l_OOF3_20_-30 sig_type=std_logic lab=og3}
C {lab_pin.sym} 1740 3024 0 0 {name=l_OOF3_-20_0 sig_type=std_logic lab=osb3}
C {lab_pin.sym} 1780 3054 0 1 {name=l_OOF3_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 3024 0 1 {name=l_OOF3_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 3024 0 0 {name=OD3 W=\{8*lat_wos\} L=\{lat_los\} nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 2994 0 1 {name=l_OD3_20_-30 sig_type=std_logic lab=od3}
C {lab_pin.sym} 2000 3024 0 0 {name=l_OD3_-20_0 sig_type=std_logic lab=og3}
C {lab_pin.sym} 2040 3054 0 1 {name=l_OD3_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 3024 0 1 {name=l_OD3_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 3264 0 0 {name=OSP3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3234 0 1 {name=l_OSP3_20_-30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 3264 0 0 {name=l_OSP3_-20_0 sig_type=std_logic lab=os4}
C {lab_pin.sym} 220 3294 0 1 {name=l_OSP3_20_30 sig_type=std_logic lab=od3}
C {lab_pin.sym} 220 3264 0 1 {name=l_OSP3_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 3264 0 0 {name=OSN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 3234 0 1 {name=l_OSN3_20_-30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 440 3264 0 0 {name=l_OSN3_-20_0 sig_type=std_logic lab=osbs}
C {lab_pin.sym} 480 3294 0 1 {name=l_OSN3_20_30 sig_type=std_logic lab=od3}
C {lab_pin.sym} 480 3264 0 1 {name=l_OSN3_20_0 sig_type=std_logic lab=vss}
