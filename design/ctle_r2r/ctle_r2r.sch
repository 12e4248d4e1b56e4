v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle_r2r -- rail-to-rail CTLE (topology source; sizes are ctle_* parameters from design/params.spice)} -200 -1500 0 0 1.0 1.0 {}
T {Connectivity is by net label: every terminal carries a lab_pin with its net name. See docs/hand_analysis.md.} -200 -1440 0 0 0.5 0.5 {}
T {PORTS (subckt order)} -200 -1340 0 0 0.6 0.6 {layer=4}
C {iopin.sym} -160 -1260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 -1220 0 0 {name=p2 lab=vss}
C {ipin.sym} -100 -1180 0 0 {name=p3 lab=inp}
C {ipin.sym} -100 -1140 0 0 {name=p4 lab=inn}
C {opin.sym} -160 -1100 0 0 {name=p5 lab=outp}
C {opin.sym} -160 -1060 0 0 {name=p6 lab=outn}
C {ipin.sym} -100 -1020 0 0 {name=p7 lab=bst1}
C {ipin.sym} -100 -980 0 0 {name=p8 lab=bst2}
C {ipin.sym} -100 -940 0 0 {name=p9 lab=ibias}
T {LOCAL BIAS  (ibias -> vbn mirror; vbp, vbnc, vbpc)} 220 -1360 0 0 0.6 0.6 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1220 0 0 {name=MB0 W=\{ctle_wb\} L=\{ctle_lb\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 -1250 320 -1290 {lab=ibias}
N 320 -1190 320 -1150 {lab=vss}
C {lab_pin.sym} 320 -1290 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 -1220 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 -1150 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -1220 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 -1220 0 0 {name=MB1 W=\{ctle_wb\} L=\{ctle_lb\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 580 -1250 580 -1290 {lab=vbp}
N 580 -1190 580 -1150 {lab=vss}
C {lab_pin.sym} 580 -1290 0 1 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 -1220 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 580 -1150 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -1220 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 820 -1220 0 0 {name=MB2 W=\{ctle_wbp\} L=\{ctle_lb\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 840 -1190 840 -1150 {lab=vbp}
N 840 -1250 840 -1290 {lab=vdd}
C {lab_pin.sym} 840 -1150 0 1 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 800 -1220 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 840 -1290 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 -1220 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -1220 0 0 {name=MB3 W=\{ctle_wbp\} L=\{ctle_lb\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1100 -1190 1100 -1150 {lab=vbnc}
N 1100 -1250 1100 -1290 {lab=vdd}
C {lab_pin.sym} 1100 -1150 0 1 {name=l13 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1060 -1220 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1100 -1290 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 -1220 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -980 0 0 {name=MB4 W=\{ctle_wcb\} L=\{ctle_lcb\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 -1010 320 -1050 {lab=vbnc}
N 320 -950 320 -910 {lab=vss}
C {lab_pin.sym} 320 -1050 0 1 {name=l17 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 280 -980 0 0 {name=l18 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 320 -910 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -980 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 -980 0 0 {name=MB5 W=\{ctle_wb\} L=\{ctle_lb\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 580 -1010 580 -1050 {lab=vbpc}
N 580 -950 580 -910 {lab=vss}
C {lab_pin.sym} 580 -1050 0 1 {name=l21 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 540 -980 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 580 -910 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -980 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 820 -980 0 0 {name=MB6 W=\{ctle_wcbp\} L=\{ctle_lcbp\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 840 -950 840 -910 {lab=vbpc}
N 840 -1010 840 -1050 {lab=vdd}
C {lab_pin.sym} 840 -910 0 1 {name=l25 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 800 -980 0 0 {name=l26 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 840 -1050 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 -980 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {INPUT DIVIDERS + MIM compensation + switched boost slice} 1420 -1360 0 0 0.6 0.6 {layer=4}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 -1220 2 0 {name=RIN1 L=\{ctle_l_rin_n\} model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -1250 1 0 {name=l29 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1500 -1190 1 1 {name=l30 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 1520 -1220 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1760 -1220 2 0 {name=RIN2 L=\{ctle_l_rin_n\} model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 -1250 1 0 {name=l32 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1760 -1190 1 1 {name=l33 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 1780 -1220 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2020 -1220 2 0 {name=RUP1 L=\{ctle_l_rup_n\} model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 -1250 1 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -1190 1 1 {name=l36 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 2040 -1220 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2280 -1220 2 0 {name=RUP2 L=\{ctle_l_rup_n\} model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2280 -1250 1 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 -1190 1 1 {name=l39 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 2300 -1220 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 -1220 0 0 {name=CIN1 W=\{ctle_w_cin_n\} L=\{ctle_w_cin_n\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2540 -1250 1 0 {name=l41 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2540 -1190 1 1 {name=l42 sig_type=std_logic lab=gn1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -1220 0 0 {name=CIN2 W=\{ctle_w_cin_n\} L=\{ctle_w_cin_n\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2800 -1250 1 0 {name=l43 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2800 -1190 1 1 {name=l44 sig_type=std_logic lab=gn2}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 -980 2 0 {name=RIP1 L=\{ctle_l_rin_p\} model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -1010 1 0 {name=l45 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1500 -950 1 1 {name=l46 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 1520 -980 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1760 -980 2 0 {name=RIP2 L=\{ctle_l_rin_p\} model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 -1010 1 0 {name=l48 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1760 -950 1 1 {name=l49 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 1780 -980 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2020 -980 2 0 {name=RDN1 L=\{ctle_l_rdn_p\} model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 -1010 1 0 {name=l51 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 2020 -950 1 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 -980 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2280 -980 2 0 {name=RDN2 L=\{ctle_l_rdn_p\} model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2280 -1010 1 0 {name=l54 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 2280 -950 1 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 -980 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 -980 0 0 {name=CIP1 W=\{ctle_w_cin_p\} L=\{ctle_w_cin_p\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2540 -1010 1 0 {name=l57 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2540 -950 1 1 {name=l58 sig_type=std_logic lab=gp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -980 0 0 {name=CIP2 W=\{ctle_w_cin_p\} L=\{ctle_w_cin_p\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2800 -1010 1 0 {name=l59 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2800 -950 1 1 {name=l60 sig_type=std_logic lab=gp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -740 0 0 {name=CBN1 W=\{ctle_w_cb_n\} L=\{ctle_w_cb_n\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 -770 1 0 {name=l61 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1500 -710 1 1 {name=l62 sig_type=std_logic lab=cbn1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 -740 0 0 {name=CBN2 W=\{ctle_w_cb_n\} L=\{ctle_w_cb_n\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1760 -770 1 0 {name=l63 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1760 -710 1 1 {name=l64 sig_type=std_logic lab=cbn2}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -740 0 0 {name=SBN1 W=\{ctle_wswc\} L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2040 -710 2040 -670 {lab=gn1}
N 2040 -770 2040 -810 {lab=cbn1}
C {lab_pin.sym} 2040 -670 0 1 {name=l65 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 2000 -740 0 0 {name=l66 sig_type=std_logic lab=eny}
C {lab_pin.sym} 2040 -810 0 1 {name=l67 sig_type=std_logic lab=cbn1}
C {lab_pin.sym} 2040 -740 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -740 0 0 {name=SBN2 W=\{ctle_wswc\} L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2300 -710 2300 -670 {lab=gn2}
N 2300 -770 2300 -810 {lab=cbn2}
C {lab_pin.sym} 2300 -670 0 1 {name=l69 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 2260 -740 0 0 {name=l70 sig_type=std_logic lab=eny}
C {lab_pin.sym} 2300 -810 0 1 {name=l71 sig_type=std_logic lab=cbn2}
C {lab_pin.sym} 2300 -740 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -740 0 0 {name=SBN3 W=\{ctle_wswc\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2560 -770 2560 -810 {lab=gn1}
N 2560 -710 2560 -670 {lab=cbn1}
C {lab_pin.sym} 2560 -810 0 1 {name=l73 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 2520 -740 0 0 {name=l74 sig_type=std_logic lab=enyb}
C {lab_pin.sym} 2560 -670 0 1 {name=l75 sig_type=std_logic lab=cbn1}
C {lab_pin.sym} 2560 -740 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -740 0 0 {name=SBN4 W=\{ctle_wswc\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2820 -770 2820 -810 {lab=gn2}
N 2820 -710 2820 -670 {lab=cbn2}
C {lab_pin.sym} 2820 -810 0 1 {name=l77 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 2780 -740 0 0 {name=l78 sig_type=std_logic lab=enyb}
C {lab_pin.sym} 2820 -670 0 1 {name=l79 sig_type=std_logic lab=cbn2}
C {lab_pin.sym} 2820 -740 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -500 2 0 {name=RBN1 L=\{ctle_l_bleed\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -530 1 0 {name=l81 sig_type=std_logic lab=cbn1}
C {lab_pin.sym} 1500 -470 1 1 {name=l82 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 1520 -500 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 -500 2 0 {name=RBN2 L=\{ctle_l_bleed\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 -530 1 0 {name=l84 sig_type=std_logic lab=cbn2}
C {lab_pin.sym} 1760 -470 1 1 {name=l85 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 1780 -500 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 -500 0 0 {name=CBP1 W=\{ctle_w_cb_p\} L=\{ctle_w_cb_p\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2020 -530 1 0 {name=l87 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2020 -470 1 1 {name=l88 sig_type=std_logic lab=cbp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 -500 0 0 {name=CBP2 W=\{ctle_w_cb_p\} L=\{ctle_w_cb_p\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2280 -530 1 0 {name=l89 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2280 -470 1 1 {name=l90 sig_type=std_logic lab=cbp2}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -500 0 0 {name=SBP1 W=\{ctle_wswc\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2560 -530 2560 -570 {lab=gp1}
N 2560 -470 2560 -430 {lab=cbp1}
C {lab_pin.sym} 2560 -570 0 1 {name=l91 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 2520 -500 0 0 {name=l92 sig_type=std_logic lab=enyb}
C {lab_pin.sym} 2560 -430 0 1 {name=l93 sig_type=std_logic lab=cbp1}
C {lab_pin.sym} 2560 -500 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -500 0 0 {name=SBP2 W=\{ctle_wswc\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2820 -530 2820 -570 {lab=gp2}
N 2820 -470 2820 -430 {lab=cbp2}
C {lab_pin.sym} 2820 -570 0 1 {name=l95 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 2780 -500 0 0 {name=l96 sig_type=std_logic lab=enyb}
C {lab_pin.sym} 2820 -430 0 1 {name=l97 sig_type=std_logic lab=cbp2}
C {lab_pin.sym} 2820 -500 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -260 0 0 {name=SBP3 W=\{ctle_wswc\} L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1520 -230 1520 -190 {lab=gp1}
N 1520 -290 1520 -330 {lab=cbp1}
C {lab_pin.sym} 1520 -190 0 1 {name=l99 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 1480 -260 0 0 {name=l100 sig_type=std_logic lab=eny}
C {lab_pin.sym} 1520 -330 0 1 {name=l101 sig_type=std_logic lab=cbp1}
C {lab_pin.sym} 1520 -260 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -260 0 0 {name=SBP4 W=\{ctle_wswc\} L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1780 -230 1780 -190 {lab=gp2}
N 1780 -290 1780 -330 {lab=cbp2}
C {lab_pin.sym} 1780 -190 0 1 {name=l103 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 1740 -260 0 0 {name=l104 sig_type=std_logic lab=eny}
C {lab_pin.sym} 1780 -330 0 1 {name=l105 sig_type=std_logic lab=cbp2}
C {lab_pin.sym} 1780 -260 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2020 -260 2 0 {name=RBP1 L=\{ctle_l_bleed\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 -290 1 0 {name=l107 sig_type=std_logic lab=cbp1}
C {lab_pin.sym} 2020 -230 1 1 {name=l108 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 2040 -260 0 1 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2280 -260 2 0 {name=RBP2 L=\{ctle_l_bleed\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2280 -290 1 0 {name=l110 sig_type=std_logic lab=cbp2}
C {lab_pin.sym} 2280 -230 1 1 {name=l111 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 2300 -260 0 1 {name=l112 sig_type=std_logic lab=vss}
T {N PAIR, split tails, Rs || Cs degeneration, X/Y shunt trim} 220 140 0 0 0.6 0.6 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 300 280 0 0 {name=MN1 W=\{ctle_wn\} L=\{ctle_lnp\} nf=\{ctle_nfn\} mult=1 model=nfet_01v8 spiceprefix=X}
N 320 250 320 210 {lab=dn1}
N 320 310 320 350 {lab=sn1}
C {lab_pin.sym} 320 210 0 1 {name=l113 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 280 280 0 0 {name=l114 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 320 350 0 1 {name=l115 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 320 280 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 280 0 0 {name=MN2 W=\{ctle_wn\} L=\{ctle_lnp\} nf=\{ctle_nfn\} mult=1 model=nfet_01v8 spiceprefix=X}
N 580 250 580 210 {lab=dn2}
N 580 310 580 350 {lab=sn2}
C {lab_pin.sym} 580 210 0 1 {name=l117 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 540 280 0 0 {name=l118 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 580 350 0 1 {name=l119 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 580 280 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 280 0 0 {name=MTN1 W=\{ctle_wtn\} L=\{ctle_lb\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 840 250 840 210 {lab=sn1}
N 840 310 840 350 {lab=vss}
C {lab_pin.sym} 840 210 0 1 {name=l121 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 800 280 0 0 {name=l122 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 840 350 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 280 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 280 0 0 {name=MTN2 W=\{ctle_wtn\} L=\{ctle_lb\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1100 250 1100 210 {lab=sn2}
N 1100 310 1100 350 {lab=vss}
C {lab_pin.sym} 1100 210 0 1 {name=l125 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 1060 280 0 0 {name=l126 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1100 350 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 280 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1340 280 2 0 {name=RSN1 L=\{ctle_l_rs_n\} model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1340 250 1 0 {name=l129 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 1340 310 1 1 {name=l130 sig_type=std_logic lab=rsn_m}
C {lab_pin.sym} 1360 280 0 1 {name=l131 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 280 2 0 {name=RSN2 L=\{ctle_l_rs_n\} model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 250 1 0 {name=l132 sig_type=std_logic lab=rsn_m}
C {lab_pin.sym} 1600 310 1 1 {name=l133 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 1620 280 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 520 0 0 {name=CSN W=\{ctle_w_cs_n\} L=\{ctle_w_cs_n\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 490 1 0 {name=l135 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 300 550 1 1 {name=l136 sig_type=std_logic lab=sn2}
C {sky130_fd_pr/res_high_po_0p69.sym} 560 520 2 0 {name=RXN1 L=\{ctle_l_rx_n\} model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 560 490 1 0 {name=l137 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 560 550 1 1 {name=l138 sig_type=std_logic lab=xn1}
C {lab_pin.sym} 580 520 0 1 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 520 0 0 {name=SXN W=\{ctle_wsw\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 840 490 840 450 {lab=xn1}
N 840 550 840 590 {lab=xn2}
C {lab_pin.sym} 840 450 0 1 {name=l140 sig_type=std_logic lab=xn1}
C {lab_pin.sym} 800 520 0 0 {name=l141 sig_type=std_logic lab=enx}
C {lab_pin.sym} 840 590 0 1 {name=l142 sig_type=std_logic lab=xn2}
C {lab_pin.sym} 840 520 0 1 {name=l143 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1080 520 2 0 {name=RXN2 L=\{ctle_l_rx_n\} model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 490 1 0 {name=l144 sig_type=std_logic lab=xn2}
C {lab_pin.sym} 1080 550 1 1 {name=l145 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 1100 520 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1340 520 2 0 {name=RYN1 L=\{ctle_l_ry_n\} model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1340 490 1 0 {name=l147 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 1340 550 1 1 {name=l148 sig_type=std_logic lab=yn1}
C {lab_pin.sym} 1360 520 0 1 {name=l149 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 520 0 0 {name=SYN W=\{ctle_wsw\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1620 490 1620 450 {lab=yn1}
N 1620 550 1620 590 {lab=yn2}
C {lab_pin.sym} 1620 450 0 1 {name=l150 sig_type=std_logic lab=yn1}
C {lab_pin.sym} 1580 520 0 0 {name=l151 sig_type=std_logic lab=eny}
C {lab_pin.sym} 1620 590 0 1 {name=l152 sig_type=std_logic lab=yn2}
C {lab_pin.sym} 1620 520 0 1 {name=l153 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 760 2 0 {name=RYN2 L=\{ctle_l_ry_n\} model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 730 1 0 {name=l154 sig_type=std_logic lab=yn2}
C {lab_pin.sym} 300 790 1 1 {name=l155 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 320 760 0 1 {name=l156 sig_type=std_logic lab=vss}
T {P PAIR (bulk = own source), tails, Rs || Cs, X/Y transmission-gate trim} 1920 140 0 0 0.6 0.6 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 2000 280 0 0 {name=MP1 W=\{ctle_wp\} L=\{ctle_lpp\} nf=\{ctle_nfp\} mult=1 model=pfet_01v8 spiceprefix=X}
N 2020 310 2020 350 {lab=dp1}
N 2020 250 2020 210 {lab=sp1}
C {lab_pin.sym} 2020 350 0 1 {name=l157 sig_type=std_logic lab=dp1}
C {lab_pin.sym} 1980 280 0 0 {name=l158 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 2020 210 0 1 {name=l159 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 2020 280 0 1 {name=l160 sig_type=std_logic lab=sp1}
C {sky130_fd_pr/pfet_01v8.sym} 2260 280 0 0 {name=MP2 W=\{ctle_wp\} L=\{ctle_lpp\} nf=\{ctle_nfp\} mult=1 model=pfet_01v8 spiceprefix=X}
N 2280 310 2280 350 {lab=dp2}
N 2280 250 2280 210 {lab=sp2}
C {lab_pin.sym} 2280 350 0 1 {name=l161 sig_type=std_logic lab=dp2}
C {lab_pin.sym} 2240 280 0 0 {name=l162 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 2280 210 0 1 {name=l163 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 2280 280 0 1 {name=l164 sig_type=std_logic lab=sp2}
C {sky130_fd_pr/pfet_01v8.sym} 2520 280 0 0 {name=MTP1 W=\{ctle_wtp\} L=\{ctle_lb\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2540 310 2540 350 {lab=sp1}
N 2540 250 2540 210 {lab=vdd}
C {lab_pin.sym} 2540 350 0 1 {name=l165 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 2500 280 0 0 {name=l166 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2540 210 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 280 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2780 280 0 0 {name=MTP2 W=\{ctle_wtp\} L=\{ctle_lb\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2800 310 2800 350 {lab=sp2}
N 2800 250 2800 210 {lab=vdd}
C {lab_pin.sym} 2800 350 0 1 {name=l169 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 2760 280 0 0 {name=l170 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2800 210 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2800 280 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p69.sym} 3040 280 2 0 {name=RSP1 L=\{ctle_l_rs_p\} model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3040 250 1 0 {name=l173 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 3040 310 1 1 {name=l174 sig_type=std_logic lab=rsp_m}
C {lab_pin.sym} 3060 280 0 1 {name=l175 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3300 280 2 0 {name=RSP2 L=\{ctle_l_rs_p\} model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3300 250 1 0 {name=l176 sig_type=std_logic lab=rsp_m}
C {lab_pin.sym} 3300 310 1 1 {name=l177 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 3320 280 0 1 {name=l178 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 520 0 0 {name=CSP W=\{ctle_w_cs_p\} L=\{ctle_w_cs_p\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 490 1 0 {name=l179 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 2000 550 1 1 {name=l180 sig_type=std_logic lab=sp2}
C {sky130_fd_pr/res_high_po_0p69.sym} 2260 520 2 0 {name=RXP1 L=\{ctle_l_rx_p\} model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2260 490 1 0 {name=l181 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 2260 550 1 1 {name=l182 sig_type=std_logic lab=xp1}
C {lab_pin.sym} 2280 520 0 1 {name=l183 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 520 0 0 {name=SXPN W=\{ctle_wsw\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2540 490 2540 450 {lab=xp1}
N 2540 550 2540 590 {lab=xp2}
C {lab_pin.sym} 2540 450 0 1 {name=l184 sig_type=std_logic lab=xp1}
C {lab_pin.sym} 2500 520 0 0 {name=l185 sig_type=std_logic lab=enx}
C {lab_pin.sym} 2540 590 0 1 {name=l186 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 2540 520 0 1 {name=l187 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2780 520 0 0 {name=SXPP W=\{ctle_wswp\} L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2800 550 2800 590 {lab=xp1}
N 2800 490 2800 450 {lab=xp2}
C {lab_pin.sym} 2800 590 0 1 {name=l188 sig_type=std_logic lab=xp1}
C {lab_pin.sym} 2760 520 0 0 {name=l189 sig_type=std_logic lab=enxb}
C {lab_pin.sym} 2800 450 0 1 {name=l190 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 2800 520 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p69.sym} 3040 520 2 0 {name=RXP2 L=\{ctle_l_rx_p\} model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3040 490 1 0 {name=l192 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 3040 550 1 1 {name=l193 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 3060 520 0 1 {name=l194 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3300 520 2 0 {name=RYP1 L=\{ctle_l_ry_p\} model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3300 490 1 0 {name=l195 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 3300 550 1 1 {name=l196 sig_type=std_logic lab=yp1}
C {lab_pin.sym} 3320 520 0 1 {name=l197 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 760 0 0 {name=SYPN W=\{ctle_wsw\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2020 730 2020 690 {lab=yp1}
N 2020 790 2020 830 {lab=yp2}
C {lab_pin.sym} 2020 690 0 1 {name=l198 sig_type=std_logic lab=yp1}
C {lab_pin.sym} 1980 760 0 0 {name=l199 sig_type=std_logic lab=eny}
C {lab_pin.sym} 2020 830 0 1 {name=l200 sig_type=std_logic lab=yp2}
C {lab_pin.sym} 2020 760 0 1 {name=l201 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2260 760 0 0 {name=SYPP W=\{ctle_wswp\} L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2280 790 2280 830 {lab=yp1}
N 2280 730 2280 690 {lab=yp2}
C {lab_pin.sym} 2280 830 0 1 {name=l202 sig_type=std_logic lab=yp1}
C {lab_pin.sym} 2240 760 0 0 {name=l203 sig_type=std_logic lab=enyb}
C {lab_pin.sym} 2280 690 0 1 {name=l204 sig_type=std_logic lab=yp2}
C {lab_pin.sym} 2280 760 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p69.sym} 2520 760 2 0 {name=RYP2 L=\{ctle_l_ry_p\} model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2520 730 1 0 {name=l206 sig_type=std_logic lab=yp2}
C {lab_pin.sym} 2520 790 1 1 {name=l207 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 2540 760 0 1 {name=l208 sig_type=std_logic lab=vss}
T {TRIM DECODE  (enx = !bst2, eny = !bst1)} 3220 -1360 0 0 0.6 0.6 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -1220 0 0 {name=IX1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3320 -1250 3320 -1290 {lab=enx}
N 3320 -1190 3320 -1150 {lab=vss}
C {lab_pin.sym} 3320 -1290 0 1 {name=l209 sig_type=std_logic lab=enx}
C {lab_pin.sym} 3280 -1220 0 0 {name=l210 sig_type=std_logic lab=bst2}
C {lab_pin.sym} 3320 -1150 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 -1220 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3560 -1220 0 0 {name=IX2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3580 -1190 3580 -1150 {lab=enx}
N 3580 -1250 3580 -1290 {lab=vdd}
C {lab_pin.sym} 3580 -1150 0 1 {name=l213 sig_type=std_logic lab=enx}
C {lab_pin.sym} 3540 -1220 0 0 {name=l214 sig_type=std_logic lab=bst2}
C {lab_pin.sym} 3580 -1290 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 -1220 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3820 -1220 0 0 {name=IX3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3840 -1250 3840 -1290 {lab=enxb}
N 3840 -1190 3840 -1150 {lab=vss}
C {lab_pin.sym} 3840 -1290 0 1 {name=l217 sig_type=std_logic lab=enxb}
C {lab_pin.sym} 3800 -1220 0 0 {name=l218 sig_type=std_logic lab=enx}
C {lab_pin.sym} 3840 -1150 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3840 -1220 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4080 -1220 0 0 {name=IX4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 4100 -1190 4100 -1150 {lab=enxb}
N 4100 -1250 4100 -1290 {lab=vdd}
C {lab_pin.sym} 4100 -1150 0 1 {name=l221 sig_type=std_logic lab=enxb}
C {lab_pin.sym} 4060 -1220 0 0 {name=l222 sig_type=std_logic lab=enx}
C {lab_pin.sym} 4100 -1290 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4100 -1220 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -980 0 0 {name=IY1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3320 -1010 3320 -1050 {lab=eny}
N 3320 -950 3320 -910 {lab=vss}
C {lab_pin.sym} 3320 -1050 0 1 {name=l225 sig_type=std_logic lab=eny}
C {lab_pin.sym} 3280 -980 0 0 {name=l226 sig_type=std_logic lab=bst1}
C {lab_pin.sym} 3320 -910 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 -980 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3560 -980 0 0 {name=IY2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3580 -950 3580 -910 {lab=eny}
N 3580 -1010 3580 -1050 {lab=vdd}
C {lab_pin.sym} 3580 -910 0 1 {name=l229 sig_type=std_logic lab=eny}
C {lab_pin.sym} 3540 -980 0 0 {name=l230 sig_type=std_logic lab=bst1}
C {lab_pin.sym} 3580 -1050 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 -980 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3820 -980 0 0 {name=IY3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3840 -1010 3840 -1050 {lab=enyb}
N 3840 -950 3840 -910 {lab=vss}
C {lab_pin.sym} 3840 -1050 0 1 {name=l233 sig_type=std_logic lab=enyb}
C {lab_pin.sym} 3800 -980 0 0 {name=l234 sig_type=std_logic lab=eny}
C {lab_pin.sym} 3840 -910 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3840 -980 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4080 -980 0 0 {name=IY4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 4100 -950 4100 -910 {lab=enyb}
N 4100 -1010 4100 -1050 {lab=vdd}
C {lab_pin.sym} 4100 -910 0 1 {name=l237 sig_type=std_logic lab=enyb}
C {lab_pin.sym} 4060 -980 0 0 {name=l238 sig_type=std_logic lab=eny}
C {lab_pin.sym} 4100 -1050 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4100 -980 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {FOLDED CASCODE summing} 4420 -1360 0 0 0.6 0.6 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -1220 0 0 {name=MPT1 W=\{ctle_wpt\} L=\{ctle_lb\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 4520 -1190 4520 -1150 {lab=dn1}
N 4520 -1250 4520 -1290 {lab=vdd}
C {lab_pin.sym} 4520 -1150 0 1 {name=l241 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 4480 -1220 0 0 {name=l242 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 4520 -1290 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4520 -1220 0 1 {name=l244 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4760 -1220 0 0 {name=MPT2 W=\{ctle_wpt\} L=\{ctle_lb\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 4780 -1190 4780 -1150 {lab=dn2}
N 4780 -1250 4780 -1290 {lab=vdd}
C {lab_pin.sym} 4780 -1150 0 1 {name=l245 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 4740 -1220 0 0 {name=l246 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 4780 -1290 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4780 -1220 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5020 -1220 0 0 {name=MPC1 W=\{ctle_wpc\} L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 5040 -1190 5040 -1150 {lab=outn}
N 5040 -1250 5040 -1290 {lab=dn1}
C {lab_pin.sym} 5040 -1150 0 1 {name=l249 sig_type=std_logic lab=outn}
C {lab_pin.sym} 5000 -1220 0 0 {name=l250 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 5040 -1290 0 1 {name=l251 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 5040 -1220 0 1 {name=l252 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5280 -1220 0 0 {name=MPC2 W=\{ctle_wpc\} L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 5300 -1190 5300 -1150 {lab=outp}
N 5300 -1250 5300 -1290 {lab=dn2}
C {lab_pin.sym} 5300 -1150 0 1 {name=l253 sig_type=std_logic lab=outp}
C {lab_pin.sym} 5260 -1220 0 0 {name=l254 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 5300 -1290 0 1 {name=l255 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 5300 -1220 0 1 {name=l256 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -980 0 0 {name=MNB1 W=\{ctle_wnb\} L=\{ctle_lb\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 4520 -1010 4520 -1050 {lab=dp1}
N 4520 -950 4520 -910 {lab=vss}
C {lab_pin.sym} 4520 -1050 0 1 {name=l257 sig_type=std_logic lab=dp1}
C {lab_pin.sym} 4480 -980 0 0 {name=l258 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 4520 -910 0 1 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 -980 0 1 {name=l260 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4760 -980 0 0 {name=MNB2 W=\{ctle_wnb\} L=\{ctle_lb\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 4780 -1010 4780 -1050 {lab=dp2}
N 4780 -950 4780 -910 {lab=vss}
C {lab_pin.sym} 4780 -1050 0 1 {name=l261 sig_type=std_logic lab=dp2}
C {lab_pin.sym} 4740 -980 0 0 {name=l262 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 4780 -910 0 1 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4780 -980 0 1 {name=l264 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5020 -980 0 0 {name=MNC1 W=\{ctle_wnc\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 5040 -1010 5040 -1050 {lab=outn}
N 5040 -950 5040 -910 {lab=dp1}
C {lab_pin.sym} 5040 -1050 0 1 {name=l265 sig_type=std_logic lab=outn}
C {lab_pin.sym} 5000 -980 0 0 {name=l266 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 5040 -910 0 1 {name=l267 sig_type=std_logic lab=dp1}
C {lab_pin.sym} 5040 -980 0 1 {name=l268 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5280 -980 0 0 {name=MNC2 W=\{ctle_wnc\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 5300 -1010 5300 -1050 {lab=outp}
N 5300 -950 5300 -910 {lab=dp2}
C {lab_pin.sym} 5300 -1050 0 1 {name=l269 sig_type=std_logic lab=outp}
C {lab_pin.sym} 5260 -980 0 0 {name=l270 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 5300 -910 0 1 {name=l271 sig_type=std_logic lab=dp2}
C {lab_pin.sym} 5300 -980 0 1 {name=l272 sig_type=std_logic lab=vss}
T {LOAD RL + COMMON-MODE FEEDBACK} 3720 140 0 0 0.6 0.6 {layer=4}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 280 2 0 {name=RL1 L=\{ctle_l_rl\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3800 250 1 0 {name=l273 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3800 310 1 1 {name=l274 sig_type=std_logic lab=ocm}
C {lab_pin.sym} 3820 280 0 1 {name=l275 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4060 280 2 0 {name=RL2 L=\{ctle_l_rl\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4060 250 1 0 {name=l276 sig_type=std_logic lab=ocm}
C {lab_pin.sym} 4060 310 1 1 {name=l277 sig_type=std_logic lab=outn}
C {lab_pin.sym} 4080 280 0 1 {name=l278 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4320 280 2 0 {name=RR1 L=\{ctle_l_rref\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4320 250 1 0 {name=l279 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4320 310 1 1 {name=l280 sig_type=std_logic lab=vref}
C {lab_pin.sym} 4340 280 0 1 {name=l281 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4580 280 2 0 {name=RR2 L=\{ctle_l_rref\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4580 250 1 0 {name=l282 sig_type=std_logic lab=vref}
C {lab_pin.sym} 4580 310 1 1 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4600 280 0 1 {name=l284 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4840 280 0 0 {name=MC0 W=\{ctle_wct\} L=\{ctle_lb\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 4860 250 4860 210 {lab=ctail}
N 4860 310 4860 350 {lab=vss}
C {lab_pin.sym} 4860 210 0 1 {name=l285 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 4820 280 0 0 {name=l286 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 4860 350 0 1 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4860 280 0 1 {name=l288 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3800 520 0 0 {name=MC1 W=\{ctle_wcp\} L=\{ctle_lcp\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3820 490 3820 450 {lab=cd1}
N 3820 550 3820 590 {lab=ctail}
C {lab_pin.sym} 3820 450 0 1 {name=l289 sig_type=std_logic lab=cd1}
C {lab_pin.sym} 3780 520 0 0 {name=l290 sig_type=std_logic lab=ocm}
C {lab_pin.sym} 3820 590 0 1 {name=l291 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 3820 520 0 1 {name=l292 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4060 520 0 0 {name=MC2 W=\{ctle_wcp\} L=\{ctle_lcp\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 4080 490 4080 450 {lab=vcmfb}
N 4080 550 4080 590 {lab=ctail}
C {lab_pin.sym} 4080 450 0 1 {name=l293 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 4040 520 0 0 {name=l294 sig_type=std_logic lab=vref}
C {lab_pin.sym} 4080 590 0 1 {name=l295 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 4080 520 0 1 {name=l296 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4320 520 0 0 {name=MC3 W=\{ctle_wcl\} L=\{ctle_lb\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 4340 550 4340 590 {lab=cd1}
N 4340 490 4340 450 {lab=vdd}
C {lab_pin.sym} 4340 590 0 1 {name=l297 sig_type=std_logic lab=cd1}
C {lab_pin.sym} 4300 520 0 0 {name=l298 sig_type=std_logic lab=cd1}
C {lab_pin.sym} 4340 450 0 1 {name=l299 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4340 520 0 1 {name=l300 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4580 520 0 0 {name=MC4 W=\{ctle_wcl\} L=\{ctle_lb\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 4600 550 4600 590 {lab=vcmfb}
N 4600 490 4600 450 {lab=vdd}
C {lab_pin.sym} 4600 590 0 1 {name=l301 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 4560 520 0 0 {name=l302 sig_type=std_logic lab=cd1}
C {lab_pin.sym} 4600 450 0 1 {name=l303 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4600 520 0 1 {name=l304 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4840 520 0 0 {name=CC W=\{ctle_w_ccm\} L=\{ctle_w_ccm\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4840 490 1 0 {name=l305 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 4840 550 1 1 {name=l306 sig_type=std_logic lab=vdd}
