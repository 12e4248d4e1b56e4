v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle_r2r -- rail-to-rail CTLE (sizes: ctle_* in design/params.spice)} -200 -300 0 0 0.8 0.8 {}
T {Connectivity is by net label: every terminal carries a lab_pin with its net name. This schematic is the cell's topology source.} -200 -250 0 0 0.4 0.4 {}
C {iopin.sym} -160 220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 260 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 300 0 0 {name=p3 lab=inp}
C {ipin.sym} -160 340 0 0 {name=p4 lab=inn}
C {opin.sym} -160 380 0 0 {name=p5 lab=outp}
C {opin.sym} -160 420 0 0 {name=p6 lab=outn}
C {ipin.sym} -160 460 0 0 {name=p7 lab=bst1}
C {ipin.sym} -160 500 0 0 {name=p8 lab=bst2}
C {ipin.sym} -160 540 0 0 {name=p9 lab=ibias}
T {---- local bias, mirrored from ibias
Wide devices carry nf = their layout's finger count (ctle_nf_*, about one finger per ctle_wfing um of W):
shared diffusions halve the drain and source junction capacitance the simulation sees.
One diode sets vbn; every nfet source mirrors it by W at L=ctle_lb. A mirror leg into a pfet diode
sets vbp for the p-side sources. Cascode gates come from weak (long, narrow) diodes: their larger
|Vgs| leaves ~Vdsat across the sources under the cascodes. The two legs that drive the long sources'
gates (vbp, vbt: several pF) run at 4x the reference current, so the cell starts in ~0.3 us, not ~1 us.} 200 -116 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 116 0 0 {name=MB0 W=\{ctle_wb\} L=\{ctle_lb\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 86 0 1 {name=l_MB0_20_-30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 180 116 0 0 {name=l_MB0_-20_0 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 146 0 1 {name=l_MB0_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 116 0 1 {name=l_MB0_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 116 0 0 {name=MB1 W=\{ctle_wb4\} L=\{ctle_lb\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 86 0 1 {name=l_MB1_20_-30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 116 0 0 {name=l_MB1_-20_0 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 480 146 0 1 {name=l_MB1_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 116 0 1 {name=l_MB1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 116 0 0 {name=MB2 W=\{ctle_wbp4\} L=\{ctle_lb\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 146 0 1 {name=l_MB2_20_30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 700 116 0 0 {name=l_MB2_-20_0 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 740 86 0 1 {name=l_MB2_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 116 0 1 {name=l_MB2_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 116 0 0 {name=MB3 W=\{ctle_wbp\} L=\{ctle_lb\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 146 0 1 {name=l_MB3_20_30 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 960 116 0 0 {name=l_MB3_-20_0 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1000 86 0 1 {name=l_MB3_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 116 0 1 {name=l_MB3_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 116 0 0 {name=MB4 W=\{ctle_wcb\} L=\{ctle_lcb\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 86 0 1 {name=l_MB4_20_-30 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1220 116 0 0 {name=l_MB4_-20_0 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1260 146 0 1 {name=l_MB4_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 116 0 1 {name=l_MB4_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 116 0 0 {name=MB5 W=\{ctle_wb\} L=\{ctle_lb\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 86 0 1 {name=l_MB5_20_-30 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1480 116 0 0 {name=l_MB5_-20_0 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 146 0 1 {name=l_MB5_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 116 0 1 {name=l_MB5_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 116 0 0 {name=MB6 W=\{ctle_wcbp\} L=\{ctle_lcbp\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 146 0 1 {name=l_MB6_20_30 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1740 116 0 0 {name=l_MB6_-20_0 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1780 86 0 1 {name=l_MB6_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 116 0 1 {name=l_MB6_20_0 sig_type=std_logic lab=vdd}
T {---- input dividers (section 3)
n side: gate = a_n*in + (1-a_n)*vdd; p side: gate = a_p*in. MIM across the input legs compensates
the gate capacitance and then some: a gm-independent shelf that fills the crossover dip. Legs are 1.41 um
wide: their mismatch becomes offset as (VDD - Vin)*delta(a), and matching needs area whatever R is.} 200 222 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 370 2 0 {name=RIN1 L=\{ctle_l_rin_n\} model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 340 0 1 {name=l_RIN1_0_-30 sig_type=std_logic lab=inp}
C {lab_pin.sym} 200 400 0 1 {name=l_RIN1_0_30 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 220 370 0 1 {name=l_RIN1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 460 370 2 0 {name=RIN2 L=\{ctle_l_rin_n\} model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 460 340 0 1 {name=l_RIN2_0_-30 sig_type=std_logic lab=inn}
C {lab_pin.sym} 460 400 0 1 {name=l_RIN2_0_30 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 480 370 0 1 {name=l_RIN2_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 720 370 2 0 {name=RUP1 L=\{ctle_l_rup_n\} model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 720 340 0 1 {name=l_RUP1_0_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 400 0 1 {name=l_RUP1_0_30 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 740 370 0 1 {name=l_RUP1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 980 370 2 0 {name=RUP2 L=\{ctle_l_rup_n\} model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 980 340 0 1 {name=l_RUP2_0_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 400 0 1 {name=l_RUP2_0_30 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 1000 370 0 1 {name=l_RUP2_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 370 0 0 {name=CIN1 W=\{ctle_w_cin_n\} L=\{ctle_w_cin_n\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1240 340 0 1 {name=l_CIN1_0_-30 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1240 400 0 1 {name=l_CIN1_0_30 sig_type=std_logic lab=gn1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 370 0 0 {name=CIN2 W=\{ctle_w_cin_n\} L=\{ctle_w_cin_n\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 340 0 1 {name=l_CIN2_0_-30 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1500 400 0 1 {name=l_CIN2_0_30 sig_type=std_logic lab=gn2}
C {sky130_fd_pr/res_high_po_1p41.sym} 1760 370 2 0 {name=RIP1 L=\{ctle_l_rin_p\} model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 340 0 1 {name=l_RIP1_0_-30 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1760 400 0 1 {name=l_RIP1_0_30 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 1780 370 0 1 {name=l_RIP1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2020 370 2 0 {name=RIP2 L=\{ctle_l_rin_p\} model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 340 0 1 {name=l_RIP2_0_-30 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2020 400 0 1 {name=l_RIP2_0_30 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 2040 370 0 1 {name=l_RIP2_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 610 2 0 {name=RDN1 L=\{ctle_l_rdn_p\} model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 580 0 1 {name=l_RDN1_0_-30 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 200 640 0 1 {name=l_RDN1_0_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 610 0 1 {name=l_RDN1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 460 610 2 0 {name=RDN2 L=\{ctle_l_rdn_p\} model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 460 580 0 1 {name=l_RDN2_0_-30 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 460 640 0 1 {name=l_RDN2_0_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 610 0 1 {name=l_RDN2_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 610 0 0 {name=CIP1 W=\{ctle_w_cin_p\} L=\{ctle_w_cin_p\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 580 0 1 {name=l_CIP1_0_-30 sig_type=std_logic lab=inp}
C {lab_pin.sym} 720 640 0 1 {name=l_CIP1_0_30 sig_type=std_logic lab=gp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 610 0 0 {name=CIP2 W=\{ctle_w_cin_p\} L=\{ctle_w_cin_p\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 980 580 0 1 {name=l_CIP2_0_-30 sig_type=std_logic lab=inn}
C {lab_pin.sym} 980 640 0 1 {name=l_CIP2_0_30 sig_type=std_logic lab=gp2}
T {switched slice of the over-compensation: off at code 0, whose boost must stay below 2 dB even though
the shelf alone gives ~2 dB; the switch (a transmission gate: the gates swing from ~0.1 V to VDD)
sits at the gate (a DC node), the bleed resistor keeps the
floating plate's DC defined while the switch is open.} 200 716 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 864 0 0 {name=CBN1 W=\{ctle_w_cb_n\} L=\{ctle_w_cb_n\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 834 0 1 {name=l_CBN1_0_-30 sig_type=std_logic lab=inp}
C {lab_pin.sym} 200 894 0 1 {name=l_CBN1_0_30 sig_type=std_logic lab=cbn1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 864 0 0 {name=CBN2 W=\{ctle_w_cb_n\} L=\{ctle_w_cb_n\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 460 834 0 1 {name=l_CBN2_0_-30 sig_type=std_logic lab=inn}
C {lab_pin.sym} 460 894 0 1 {name=l_CBN2_0_30 sig_type=std_logic lab=cbn2}
C {sky130_fd_pr/pfet_01v8.sym} 720 864 0 0 {name=SBN1 W=\{ctle_wswc\} L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 894 0 1 {name=l_SBN1_20_30 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 700 864 0 0 {name=l_SBN1_-20_0 sig_type=std_logic lab=eny}
C {lab_pin.sym} 740 834 0 1 {name=l_SBN1_20_-30 sig_type=std_logic lab=cbn1}
C {lab_pin.sym} 740 864 0 1 {name=l_SBN1_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 864 0 0 {name=SBN2 W=\{ctle_wswc\} L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 894 0 1 {name=l_SBN2_20_30 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 960 864 0 0 {name=l_SBN2_-20_0 sig_type=std_logic lab=eny}
C {lab_pin.sym} 1000 834 0 1 {name=l_SBN2_20_-30 sig_type=std_logic lab=cbn2}
C {lab_pin.sym} 1000 864 0 1 {name=l_SBN2_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 864 0 0 {name=SBN3 W=\{ctle_wswc\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 834 0 1 {name=l_SBN3_20_-30 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 1220 864 0 0 {name=l_SBN3_-20_0 sig_type=std_logic lab=enyb}
C {lab_pin.sym} 1260 894 0 1 {name=l_SBN3_20_30 sig_type=std_logic lab=cbn1}
C {lab_pin.sym} 1260 864 0 1 {name=l_SBN3_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 864 0 0 {name=SBN4 W=\{ctle_wswc\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 834 0 1 {name=l_SBN4_20_-30 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 1480 864 0 0 {name=l_SBN4_-20_0 sig_type=std_logic lab=enyb}
C {lab_pin.sym} 1520 894 0 1 {name=l_SBN4_20_30 sig_type=std_logic lab=cbn2}
C {lab_pin.sym} 1520 864 0 1 {name=l_SBN4_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 864 2 0 {name=RBN1 L=\{ctle_l_bleed\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 834 0 1 {name=l_RBN1_0_-30 sig_type=std_logic lab=cbn1}
C {lab_pin.sym} 1760 894 0 1 {name=l_RBN1_0_30 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 1780 864 0 1 {name=l_RBN1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2020 864 2 0 {name=RBN2 L=\{ctle_l_bleed\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 834 0 1 {name=l_RBN2_0_-30 sig_type=std_logic lab=cbn2}
C {lab_pin.sym} 2020 894 0 1 {name=l_RBN2_0_30 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 2040 864 0 1 {name=l_RBN2_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1104 0 0 {name=CBP1 W=\{ctle_w_cb_p\} L=\{ctle_w_cb_p\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 1074 0 1 {name=l_CBP1_0_-30 sig_type=std_logic lab=inp}
C {lab_pin.sym} 200 1134 0 1 {name=l_CBP1_0_30 sig_type=std_logic lab=cbp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1104 0 0 {name=CBP2 W=\{ctle_w_cb_p\} L=\{ctle_w_cb_p\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 460 1074 0 1 {name=l_CBP2_0_-30 sig_type=std_logic lab=inn}
C {lab_pin.sym} 460 1134 0 1 {name=l_CBP2_0_30 sig_type=std_logic lab=cbp2}
C {sky130_fd_pr/nfet_01v8.sym} 720 1104 0 0 {name=SBP1 W=\{ctle_wswc\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1074 0 1 {name=l_SBP1_20_-30 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 700 1104 0 0 {name=l_SBP1_-20_0 sig_type=std_logic lab=enyb}
C {lab_pin.sym} 740 1134 0 1 {name=l_SBP1_20_30 sig_type=std_logic lab=cbp1}
C {lab_pin.sym} 740 1104 0 1 {name=l_SBP1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 1104 0 0 {name=SBP2 W=\{ctle_wswc\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1074 0 1 {name=l_SBP2_20_-30 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 960 1104 0 0 {name=l_SBP2_-20_0 sig_type=std_logic lab=enyb}
C {lab_pin.sym} 1000 1134 0 1 {name=l_SBP2_20_30 sig_type=std_logic lab=cbp2}
C {lab_pin.sym} 1000 1104 0 1 {name=l_SBP2_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1104 0 0 {name=SBP3 W=\{ctle_wswc\} L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1134 0 1 {name=l_SBP3_20_30 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 1220 1104 0 0 {name=l_SBP3_-20_0 sig_type=std_logic lab=eny}
C {lab_pin.sym} 1260 1074 0 1 {name=l_SBP3_20_-30 sig_type=std_logic lab=cbp1}
C {lab_pin.sym} 1260 1104 0 1 {name=l_SBP3_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1104 0 0 {name=SBP4 W=\{ctle_wswc\} L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1134 0 1 {name=l_SBP4_20_30 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 1480 1104 0 0 {name=l_SBP4_-20_0 sig_type=std_logic lab=eny}
C {lab_pin.sym} 1520 1074 0 1 {name=l_SBP4_20_-30 sig_type=std_logic lab=cbp2}
C {lab_pin.sym} 1520 1104 0 1 {name=l_SBP4_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 1104 2 0 {name=RBP1 L=\{ctle_l_bleed\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 1074 0 1 {name=l_RBP1_0_-30 sig_type=std_logic lab=cbp1}
C {lab_pin.sym} 1760 1134 0 1 {name=l_RBP1_0_30 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 1780 1104 0 1 {name=l_RBP1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2020 1104 2 0 {name=RBP2 L=\{ctle_l_bleed\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 1074 0 1 {name=l_RBP2_0_-30 sig_type=std_logic lab=cbp2}
C {lab_pin.sym} 2020 1134 0 1 {name=l_RBP2_0_30 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 2040 1104 0 1 {name=l_RBP2_20_0 sig_type=std_logic lab=vss}
T {---- n pair, split tails, Rs||Cs, trim} 200 1224 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 1344 0 0 {name=MN1 W=\{ctle_wn\} L=\{ctle_lnp\} nf=\{ctle_nfn\} mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1314 0 1 {name=l_MN1_20_-30 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 180 1344 0 0 {name=l_MN1_-20_0 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 220 1374 0 1 {name=l_MN1_20_30 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 220 1344 0 1 {name=l_MN1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 1344 0 0 {name=MN2 W=\{ctle_wn\} L=\{ctle_lnp\} nf=\{ctle_nfn\} mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1314 0 1 {name=l_MN2_20_-30 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 440 1344 0 0 {name=l_MN2_-20_0 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 480 1374 0 1 {name=l_MN2_20_30 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 480 1344 0 1 {name=l_MN2_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1344 0 0 {name=MTN1 W=\{ctle_wtn\} L=\{ctle_lb\} nf=\{ctle_nf_tn\} mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1314 0 1 {name=l_MTN1_20_-30 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 700 1344 0 0 {name=l_MTN1_-20_0 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 740 1374 0 1 {name=l_MTN1_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1344 0 1 {name=l_MTN1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 1344 0 0 {name=MTN2 W=\{ctle_wtn\} L=\{ctle_lb\} nf=\{ctle_nf_tn\} mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1314 0 1 {name=l_MTN2_20_-30 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 960 1344 0 0 {name=l_MTN2_-20_0 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1000 1374 0 1 {name=l_MTN2_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1344 0 1 {name=l_MTN2_20_0 sig_type=std_logic lab=vss}
T {main Rs (the high-boost value) in two halves: the middle is an AC ground} 200 1464 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 1584 2 0 {name=RSN1 L=\{ctle_l_rs_n\} model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1554 0 1 {name=l_RSN1_0_-30 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 200 1614 0 1 {name=l_RSN1_0_30 sig_type=std_logic lab=rsn_m}
C {lab_pin.sym} 220 1584 0 1 {name=l_RSN1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 460 1584 2 0 {name=RSN2 L=\{ctle_l_rs_n\} model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 460 1554 0 1 {name=l_RSN2_0_-30 sig_type=std_logic lab=rsn_m}
C {lab_pin.sym} 460 1614 0 1 {name=l_RSN2_0_30 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 480 1584 0 1 {name=l_RSN2_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1584 0 0 {name=CSN W=\{ctle_w_cs_n\} L=\{ctle_w_cs_n\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 1554 0 1 {name=l_CSN_0_-30 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 720 1614 0 1 {name=l_CSN_0_30 sig_type=std_logic lab=sn2}
T {X shunt (codes 0 and 1): a resistor pair whose switch sits at the branch middle (AC ground), so the
switch's capacitance is harmless. Y shunt (code 0 only): the switch alone; code 0 wants almost no
degeneration, and a resistor short enough would be below the kit's drawable length.} 200 1704 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 1824 2 0 {name=RXN1 L=\{ctle_l_rx_n\} model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1794 0 1 {name=l_RXN1_0_-30 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 200 1854 0 1 {name=l_RXN1_0_30 sig_type=std_logic lab=xn1}
C {lab_pin.sym} 220 1824 0 1 {name=l_RXN1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 1824 0 0 {name=SXN W=\{ctle_wsw\} L=0.15 nf=\{ctle_nf_sw\} mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1794 0 1 {name=l_SXN_20_-30 sig_type=std_logic lab=xn1}
C {lab_pin.sym} 440 1824 0 0 {name=l_SXN_-20_0 sig_type=std_logic lab=enx}
C {lab_pin.sym} 480 1854 0 1 {name=l_SXN_20_30 sig_type=std_logic lab=xn2}
C {lab_pin.sym} 480 1824 0 1 {name=l_SXN_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 1824 2 0 {name=RXN2 L=\{ctle_l_rx_n\} model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 720 1794 0 1 {name=l_RXN2_0_-30 sig_type=std_logic lab=xn2}
C {lab_pin.sym} 720 1854 0 1 {name=l_RXN2_0_30 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 740 1824 0 1 {name=l_RXN2_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 1824 0 0 {name=SYN W=\{ctle_wsw\} L=0.15 nf=\{ctle_nf_sw\} mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1794 0 1 {name=l_SYN_20_-30 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 960 1824 0 0 {name=l_SYN_-20_0 sig_type=std_logic lab=eny}
C {lab_pin.sym} 1000 1854 0 1 {name=l_SYN_20_30 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 1000 1824 0 1 {name=l_SYN_20_0 sig_type=std_logic lab=vss}
T {---- p pair (bulk = own source: no body effect)} 200 1944 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 200 2064 0 0 {name=MP1 W=\{ctle_wp\} L=\{ctle_lpp\} nf=\{ctle_nfp\} mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2094 0 1 {name=l_MP1_20_30 sig_type=std_logic lab=dp1}
C {lab_pin.sym} 180 2064 0 0 {name=l_MP1_-20_0 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 220 2034 0 1 {name=l_MP1_20_-30 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 220 2064 0 1 {name=l_MP1_20_0 sig_type=std_logic lab=sp1}
C {sky130_fd_pr/pfet_01v8.sym} 460 2064 0 0 {name=MP2 W=\{ctle_wp\} L=\{ctle_lpp\} nf=\{ctle_nfp\} mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 2094 0 1 {name=l_MP2_20_30 sig_type=std_logic lab=dp2}
C {lab_pin.sym} 440 2064 0 0 {name=l_MP2_-20_0 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 480 2034 0 1 {name=l_MP2_20_-30 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 480 2064 0 1 {name=l_MP2_20_0 sig_type=std_logic lab=sp2}
C {sky130_fd_pr/pfet_01v8.sym} 720 2064 0 0 {name=MTP1 W=\{ctle_wtp\} L=\{ctle_lb\} nf=\{ctle_nf_tp\} mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2094 0 1 {name=l_MTP1_20_30 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 700 2064 0 0 {name=l_MTP1_-20_0 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 740 2034 0 1 {name=l_MTP1_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 2064 0 1 {name=l_MTP1_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 2064 0 0 {name=MTP2 W=\{ctle_wtp\} L=\{ctle_lb\} nf=\{ctle_nf_tp\} mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 2094 0 1 {name=l_MTP2_20_30 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 960 2064 0 0 {name=l_MTP2_-20_0 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1000 2034 0 1 {name=l_MTP2_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 2064 0 1 {name=l_MTP2_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p69.sym} 1240 2064 2 0 {name=RSP1 L=\{ctle_l_rs_p\} model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 2034 0 1 {name=l_RSP1_0_-30 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 1240 2094 0 1 {name=l_RSP1_0_30 sig_type=std_logic lab=rsp_m}
C {lab_pin.sym} 1260 2064 0 1 {name=l_RSP1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 2064 2 0 {name=RSP2 L=\{ctle_l_rs_p\} model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2034 0 1 {name=l_RSP2_0_-30 sig_type=std_logic lab=rsp_m}
C {lab_pin.sym} 1500 2094 0 1 {name=l_RSP2_0_30 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 1520 2064 0 1 {name=l_RSP2_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 2064 0 0 {name=CSP W=\{ctle_w_cs_p\} L=\{ctle_w_cs_p\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1760 2034 0 1 {name=l_CSP_0_-30 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 1760 2094 0 1 {name=l_CSP_0_30 sig_type=std_logic lab=sp2}
T {p-side sources sit anywhere from ~0.8 V to VDD: the switches are transmission gates} 200 2184 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 2304 2 0 {name=RXP1 L=\{ctle_l_rx_p\} model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 200 2274 0 1 {name=l_RXP1_0_-30 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 200 2334 0 1 {name=l_RXP1_0_30 sig_type=std_logic lab=xp1}
C {lab_pin.sym} 220 2304 0 1 {name=l_RXP1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 2304 0 0 {name=SXPN W=\{ctle_wsw\} L=0.15 nf=\{ctle_nf_sw\} mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 2274 0 1 {name=l_SXPN_20_-30 sig_type=std_logic lab=xp1}
C {lab_pin.sym} 440 2304 0 0 {name=l_SXPN_-20_0 sig_type=std_logic lab=enx}
C {lab_pin.sym} 480 2334 0 1 {name=l_SXPN_20_30 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 480 2304 0 1 {name=l_SXPN_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 2304 0 0 {name=SXPP W=\{ctle_wswp\} L=0.15 nf=\{ctle_nf_swp\} mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2334 0 1 {name=l_SXPP_20_30 sig_type=std_logic lab=xp1}
C {lab_pin.sym} 700 2304 0 0 {name=l_SXPP_-20_0 sig_type=std_logic lab=enxb}
C {lab_pin.sym} 740 2274 0 1 {name=l_SXPP_20_-30 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 740 2304 0 1 {name=l_SXPP_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p69.sym} 980 2304 2 0 {name=RXP2 L=\{ctle_l_rx_p\} model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 980 2274 0 1 {name=l_RXP2_0_-30 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 980 2334 0 1 {name=l_RXP2_0_30 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 1000 2304 0 1 {name=l_RXP2_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2304 0 0 {name=SYPN W=\{ctle_wsw\} L=0.15 nf=\{ctle_nf_sw\} mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2274 0 1 {name=l_SYPN_20_-30 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 1220 2304 0 0 {name=l_SYPN_-20_0 sig_type=std_logic lab=eny}
C {lab_pin.sym} 1260 2334 0 1 {name=l_SYPN_20_30 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 1260 2304 0 1 {name=l_SYPN_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2304 0 0 {name=SYPP W=\{ctle_wswp\} L=0.15 nf=\{ctle_nf_swp\} mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2334 0 1 {name=l_SYPP_20_30 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 1480 2304 0 0 {name=l_SYPP_-20_0 sig_type=std_logic lab=enyb}
C {lab_pin.sym} 1520 2274 0 1 {name=l_SYPP_20_-30 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 1520 2304 0 1 {name=l_SYPP_20_0 sig_type=std_logic lab=vdd}
T {---- trim decode: shunt on = less boost
X shunt on unless bst2; Y shunt on unless bst1.} 200 2424 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 2544 0 0 {name=IX1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2514 0 1 {name=l_IX1_20_-30 sig_type=std_logic lab=enx}
C {lab_pin.sym} 180 2544 0 0 {name=l_IX1_-20_0 sig_type=std_logic lab=bst2}
C {lab_pin.sym} 220 2574 0 1 {name=l_IX1_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2544 0 1 {name=l_IX1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 2544 0 0 {name=IX2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 2574 0 1 {name=l_IX2_20_30 sig_type=std_logic lab=enx}
C {lab_pin.sym} 440 2544 0 0 {name=l_IX2_-20_0 sig_type=std_logic lab=bst2}
C {lab_pin.sym} 480 2514 0 1 {name=l_IX2_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 2544 0 1 {name=l_IX2_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 2544 0 0 {name=IX3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2514 0 1 {name=l_IX3_20_-30 sig_type=std_logic lab=enxb}
C {lab_pin.sym} 700 2544 0 0 {name=l_IX3_-20_0 sig_type=std_logic lab=enx}
C {lab_pin.sym} 740 2574 0 1 {name=l_IX3_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 2544 0 1 {name=l_IX3_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 2544 0 0 {name=IX4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 2574 0 1 {name=l_IX4_20_30 sig_type=std_logic lab=enxb}
C {lab_pin.sym} 960 2544 0 0 {name=l_IX4_-20_0 sig_type=std_logic lab=enx}
C {lab_pin.sym} 1000 2514 0 1 {name=l_IX4_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 2544 0 1 {name=l_IX4_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2544 0 0 {name=IY1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2514 0 1 {name=l_IY1_20_-30 sig_type=std_logic lab=eny}
C {lab_pin.sym} 1220 2544 0 0 {name=l_IY1_-20_0 sig_type=std_logic lab=bst1}
C {lab_pin.sym} 1260 2574 0 1 {name=l_IY1_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 2544 0 1 {name=l_IY1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2544 0 0 {name=IY2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2574 0 1 {name=l_IY2_20_30 sig_type=std_logic lab=eny}
C {lab_pin.sym} 1480 2544 0 0 {name=l_IY2_-20_0 sig_type=std_logic lab=bst1}
C {lab_pin.sym} 1520 2514 0 1 {name=l_IY2_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 2544 0 1 {name=l_IY2_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2544 0 0 {name=IY3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2514 0 1 {name=l_IY3_20_-30 sig_type=std_logic lab=enyb}
C {lab_pin.sym} 1740 2544 0 0 {name=l_IY3_-20_0 sig_type=std_logic lab=eny}
C {lab_pin.sym} 1780 2574 0 1 {name=l_IY3_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 2544 0 1 {name=l_IY3_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 2544 0 0 {name=IY4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 2574 0 1 {name=l_IY4_20_30 sig_type=std_logic lab=enyb}
C {lab_pin.sym} 2000 2544 0 0 {name=l_IY4_-20_0 sig_type=std_logic lab=eny}
C {lab_pin.sym} 2040 2514 0 1 {name=l_IY4_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 2544 0 1 {name=l_IY4_20_0 sig_type=std_logic lab=vdd}
T {---- folded cascode summing
Top sources: a fixed part on a static bias (its gates would make any loop through them slow) plus a small
fast part under CMFB. The fixed part is shorter than the tails (ctle_ltop): its drain sits on the folding
node, whose capacitance behind the cascode's 1/gm is the CTLE's highest-frequency pole. The bypass switches below keep
the folded currents independent of which pair conducts, so the CMFB only trims.} 200 2636 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 2812 0 0 {name=MB7 W=\{ctle_wb4\} L=\{ctle_lb\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2782 0 1 {name=l_MB7_20_-30 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 180 2812 0 0 {name=l_MB7_-20_0 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 2842 0 1 {name=l_MB7_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2812 0 1 {name=l_MB7_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 2812 0 0 {name=MB8 W=\{ctle_wbt4\} L=\{ctle_ltop\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 2842 0 1 {name=l_MB8_20_30 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 440 2812 0 0 {name=l_MB8_-20_0 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 480 2782 0 1 {name=l_MB8_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 2812 0 1 {name=l_MB8_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 2812 0 0 {name=MPT1 W=\{ctle_wpt\} L=\{ctle_ltop\} nf=\{ctle_nf_pt\} mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2842 0 1 {name=l_MPT1_20_30 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 700 2812 0 0 {name=l_MPT1_-20_0 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 740 2782 0 1 {name=l_MPT1_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 2812 0 1 {name=l_MPT1_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 2812 0 0 {name=MPT2 W=\{ctle_wpt\} L=\{ctle_ltop\} nf=\{ctle_nf_pt\} mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 2842 0 1 {name=l_MPT2_20_30 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 960 2812 0 0 {name=l_MPT2_-20_0 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1000 2782 0 1 {name=l_MPT2_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 2812 0 1 {name=l_MPT2_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2812 0 0 {name=MPF1 W=\{ctle_wpf\} L=\{ctle_lpf\} nf=\{ctle_nf_pf\} mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2842 0 1 {name=l_MPF1_20_30 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 1220 2812 0 0 {name=l_MPF1_-20_0 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1260 2782 0 1 {name=l_MPF1_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 2812 0 1 {name=l_MPF1_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2812 0 0 {name=MPF2 W=\{ctle_wpf\} L=\{ctle_lpf\} nf=\{ctle_nf_pf\} mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2842 0 1 {name=l_MPF2_20_30 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 1480 2812 0 0 {name=l_MPF2_-20_0 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1520 2782 0 1 {name=l_MPF2_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 2812 0 1 {name=l_MPF2_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2812 0 0 {name=MPC1 W=\{ctle_wpc\} L=0.15 nf=\{ctle_nf_pc\} mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2842 0 1 {name=l_MPC1_20_30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1740 2812 0 0 {name=l_MPC1_-20_0 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1780 2782 0 1 {name=l_MPC1_20_-30 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 1780 2812 0 1 {name=l_MPC1_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2020 2812 0 0 {name=MPC2 W=\{ctle_wpc\} L=0.15 nf=\{ctle_nf_pc\} mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 2842 0 1 {name=l_MPC2_20_30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2000 2812 0 0 {name=l_MPC2_-20_0 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2040 2782 0 1 {name=l_MPC2_20_-30 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 2040 2812 0 1 {name=l_MPC2_20_0 sig_type=std_logic lab=vdd}
T {bottom nfet sinks carry the p pair's current plus the cascode current, mirrored from ibias} 200 2932 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 3052 0 0 {name=MNB1 W=\{ctle_wnb\} L=\{ctle_lb\} nf=\{ctle_nf_nb\} mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3022 0 1 {name=l_MNB1_20_-30 sig_type=std_logic lab=dp1}
C {lab_pin.sym} 180 3052 0 0 {name=l_MNB1_-20_0 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 3082 0 1 {name=l_MNB1_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 3052 0 1 {name=l_MNB1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 3052 0 0 {name=MNB2 W=\{ctle_wnb\} L=\{ctle_lb\} nf=\{ctle_nf_nb\} mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 3022 0 1 {name=l_MNB2_20_-30 sig_type=std_logic lab=dp2}
C {lab_pin.sym} 440 3052 0 0 {name=l_MNB2_-20_0 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 480 3082 0 1 {name=l_MNB2_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 3052 0 1 {name=l_MNB2_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 3052 0 0 {name=MNC1 W=\{ctle_wnc\} L=0.15 nf=\{ctle_nf_nc\} mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3022 0 1 {name=l_MNC1_20_-30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 700 3052 0 0 {name=l_MNC1_-20_0 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 740 3082 0 1 {name=l_MNC1_20_30 sig_type=std_logic lab=dp1}
C {lab_pin.sym} 740 3052 0 1 {name=l_MNC1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 3052 0 0 {name=MNC2 W=\{ctle_wnc\} L=0.15 nf=\{ctle_nf_nc\} mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 3022 0 1 {name=l_MNC2_20_-30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 960 3052 0 0 {name=l_MNC2_-20_0 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1000 3082 0 1 {name=l_MNC2_20_30 sig_type=std_logic lab=dp2}
C {lab_pin.sym} 1000 3052 0 1 {name=l_MNC2_20_0 sig_type=std_logic lab=vss}
T {---- bypass current switches
When a pair runs out of headroom its tail current is steered, through a switch sharing its tail node, to
the folding node it would have fed: the folded currents, and so the outputs' common mode, do not depend
on the input common mode. Each switch's gate comes from a diode of the switch's own current density
plus I*R (~0.2 V): a switch conducts once its tail's Vds falls below I*R, i.e. as the tail leaves
saturation. When its pair is off, a switch pair acts as an input pair with its gates tied: its Vth
mismatch, divided by the degenerated DC transconductance, is offset, so the switches are large.} 200 3116 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 3348 0 0 {name=BYN1 W=\{ctle_wbyn\} L=\{ctle_lbyn\} nf=\{ctle_nf_byn\} mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3318 0 1 {name=l_BYN1_20_-30 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 180 3348 0 0 {name=l_BYN1_-20_0 sig_type=std_logic lab=vbyn}
C {lab_pin.sym} 220 3378 0 1 {name=l_BYN1_20_30 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 220 3348 0 1 {name=l_BYN1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 3348 0 0 {name=BYN2 W=\{ctle_wbyn\} L=\{ctle_lbyn\} nf=\{ctle_nf_byn\} mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 3318 0 1 {name=l_BYN2_20_-30 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 440 3348 0 0 {name=l_BYN2_-20_0 sig_type=std_logic lab=vbyn}
C {lab_pin.sym} 480 3378 0 1 {name=l_BYN2_20_30 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 480 3348 0 1 {name=l_BYN2_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 3348 0 0 {name=BYP1 W=\{ctle_wbyp\} L=\{ctle_lbyp\} nf=\{ctle_nf_byp\} mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3378 0 1 {name=l_BYP1_20_30 sig_type=std_logic lab=dp1}
C {lab_pin.sym} 700 3348 0 0 {name=l_BYP1_-20_0 sig_type=std_logic lab=vbyp}
C {lab_pin.sym} 740 3318 0 1 {name=l_BYP1_20_-30 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 740 3348 0 1 {name=l_BYP1_20_0 sig_type=std_logic lab=sp1}
C {sky130_fd_pr/pfet_01v8.sym} 980 3348 0 0 {name=BYP2 W=\{ctle_wbyp\} L=\{ctle_lbyp\} nf=\{ctle_nf_byp\} mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 3378 0 1 {name=l_BYP2_20_30 sig_type=std_logic lab=dp2}
C {lab_pin.sym} 960 3348 0 0 {name=l_BYP2_-20_0 sig_type=std_logic lab=vbyp}
C {lab_pin.sym} 1000 3318 0 1 {name=l_BYP2_20_-30 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 1000 3348 0 1 {name=l_BYP2_20_0 sig_type=std_logic lab=sp2}
C {sky130_fd_pr/pfet_01v8.sym} 1240 3348 0 0 {name=MB10 W=\{ctle_wbt\} L=\{ctle_ltop\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 3378 0 1 {name=l_MB10_20_30 sig_type=std_logic lab=vbyn}
C {lab_pin.sym} 1220 3348 0 0 {name=l_MB10_-20_0 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1260 3318 0 1 {name=l_MB10_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 3348 0 1 {name=l_MB10_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3348 0 0 {name=MB11 W=\{ctle_wdn\} L=\{ctle_lbyn\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3318 0 1 {name=l_MB11_20_-30 sig_type=std_logic lab=vbyn}
C {lab_pin.sym} 1480 3348 0 0 {name=l_MB11_-20_0 sig_type=std_logic lab=vbyn}
C {lab_pin.sym} 1520 3378 0 1 {name=l_MB11_20_30 sig_type=std_logic lab=byn_r}
C {lab_pin.sym} 1520 3348 0 1 {name=l_MB11_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 3348 2 0 {name=RBYN L=\{ctle_l_rby\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 3318 0 1 {name=l_RBYN_0_-30 sig_type=std_logic lab=byn_r}
C {lab_pin.sym} 1760 3378 0 1 {name=l_RBYN_0_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 3348 0 1 {name=l_RBYN_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 3348 0 0 {name=MB12 W=\{ctle_wb\} L=\{ctle_lb\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 3318 0 1 {name=l_MB12_20_-30 sig_type=std_logic lab=vbyp}
C {lab_pin.sym} 2000 3348 0 0 {name=l_MB12_-20_0 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2040 3378 0 1 {name=l_MB12_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 3348 0 1 {name=l_MB12_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 3588 2 0 {name=RBYP L=\{ctle_l_rby\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 3558 0 1 {name=l_RBYP_0_-30 sig_type=std_logic lab=byp_r}
C {lab_pin.sym} 200 3618 0 1 {name=l_RBYP_0_30 sig_type=std_logic lab=vbyp}
C {lab_pin.sym} 220 3588 0 1 {name=l_RBYP_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 3588 0 0 {name=MB13 W=\{ctle_wdp\} L=\{ctle_lbyp\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 3618 0 1 {name=l_MB13_20_30 sig_type=std_logic lab=byp_r}
C {lab_pin.sym} 440 3588 0 0 {name=l_MB13_-20_0 sig_type=std_logic lab=byp_r}
C {lab_pin.sym} 480 3558 0 1 {name=l_MB13_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 3588 0 1 {name=l_MB13_20_0 sig_type=std_logic lab=vdd}
T {---- load RL, common-mode feedback
RL in two halves: the middle node ocm is the output common mode; the CMFB holds it at 0.55 VDD (a
res_high_po divider), high enough for the latch's nfet pair at ss/1.62 V/-40 C.} 200 3708 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 3828 2 0 {name=RL1 L=\{ctle_l_rl\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 3798 0 1 {name=l_RL1_0_-30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 200 3858 0 1 {name=l_RL1_0_30 sig_type=std_logic lab=ocm}
C {lab_pin.sym} 220 3828 0 1 {name=l_RL1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 3828 2 0 {name=RL2 L=\{ctle_l_rl\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 460 3798 0 1 {name=l_RL2_0_-30 sig_type=std_logic lab=ocm}
C {lab_pin.sym} 460 3858 0 1 {name=l_RL2_0_30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 480 3828 0 1 {name=l_RL2_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 3828 2 0 {name=RR1 L=\{ctle_l_rref1\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 3798 0 1 {name=l_RR1_0_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 3858 0 1 {name=l_RR1_0_30 sig_type=std_logic lab=vref}
C {lab_pin.sym} 740 3828 0 1 {name=l_RR1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 3828 2 0 {name=RR2 L=\{ctle_l_rref2\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 980 3798 0 1 {name=l_RR2_0_-30 sig_type=std_logic lab=vref}
C {lab_pin.sym} 980 3858 0 1 {name=l_RR2_0_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 3828 0 1 {name=l_RR2_20_0 sig_type=std_logic lab=vss}
T {CMFB: the pair's ocm side drains to vdd (no mirror that an out-of-range input could collapse); its vref
side feeds a diode that the fast top part mirrors. ocm carries the loop's dominant pole (a differential
AC ground, so the capacitor costs the signal nothing).} 200 3948 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 4068 0 0 {name=MC0 W=\{ctle_wct\} L=\{ctle_lb\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4038 0 1 {name=l_MC0_20_-30 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 180 4068 0 0 {name=l_MC0_-20_0 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 4098 0 1 {name=l_MC0_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 4068 0 1 {name=l_MC0_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 4068 0 0 {name=MC1 W=\{ctle_wcp\} L=\{ctle_lcp\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 4038 0 1 {name=l_MC1_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 4068 0 0 {name=l_MC1_-20_0 sig_type=std_logic lab=ocm}
C {lab_pin.sym} 480 4098 0 1 {name=l_MC1_20_30 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 480 4068 0 1 {name=l_MC1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 4068 0 0 {name=MC2 W=\{ctle_wcp\} L=\{ctle_lcp\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 4038 0 1 {name=l_MC2_20_-30 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 700 4068 0 0 {name=l_MC2_-20_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 740 4098 0 1 {name=l_MC2_20_30 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 740 4068 0 1 {name=l_MC2_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 4068 0 0 {name=MC4 W=\{ctle_wcl\} L=\{ctle_lpf\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 4098 0 1 {name=l_MC4_20_30 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 960 4068 0 0 {name=l_MC4_-20_0 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1000 4038 0 1 {name=l_MC4_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 4068 0 1 {name=l_MC4_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 4068 0 0 {name=COCM W=\{ctle_w_cocm\} L=\{ctle_w_cocm\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1240 4038 0 1 {name=l_COCM_0_-30 sig_type=std_logic lab=ocm}
C {lab_pin.sym} 1240 4098 0 1 {name=l_COCM_0_30 sig_type=std_logic lab=vss}
T {most of that pole capacitance as a MOS capacitor (4x MIM density; ocm sits above an nfet threshold)} 200 4188 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 4308 0 0 {name=MCOC W=\{ctle_w_mcoc\} L=\{ctle_l_mcoc\} nf=\{ctle_nf_mcoc\} mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4278 0 1 {name=l_MCOC_20_-30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 4308 0 0 {name=l_MCOC_-20_0 sig_type=std_logic lab=ocm}
C {lab_pin.sym} 220 4338 0 1 {name=l_MCOC_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 4308 0 1 {name=l_MCOC_20_0 sig_type=std_logic lab=vss}
