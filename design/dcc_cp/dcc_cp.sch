v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcc_cp -- charge-pump duty-cycle corrector (sizes: dcc_*)} -200 -300 0 0 0.8 0.8 {}
T {Connectivity is by net label: every terminal carries a lab_pin with its net name. This schematic is the cell's topology source.} -200 -250 0 0 0.4 0.4 {}
C {iopin.sym} -160 220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 260 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 300 0 0 {name=p3 lab=out}
C {ipin.sym} -160 340 0 0 {name=p4 lab=en}
C {ipin.sym} -160 380 0 0 {name=p5 lab=pd}
C {ipin.sym} -160 420 0 0 {name=p6 lab=ibias}
C {opin.sym} -160 460 0 0 {name=p7 lab=vdcc}
C {opin.sym} -160 500 0 0 {name=p8 lab=vdref}
T {---- long devices: the pump's UP/DN ratio sets the duty it locks to, D = Iup/(Iup+Idn)} 200 -60 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MB W=\{dcc_wb\} L=\{dcc_lb\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l_MB_20_-30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 180 60 0 0 {name=l_MB_-20_0 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 90 0 1 {name=l_MB_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 60 0 1 {name=l_MB_20_0 sig_type=std_logic lab=vss}
T {---- the steering pairs need out and its complement with no skew between them: both are made here from out
alone (an inverter, and a transmission gate of matched delay), so the pump measures out's own duty} 200 180 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=IN1 W=\{dcc_wsw\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l_IN1_20_-30 sig_type=std_logic lab=sb}
C {lab_pin.sym} 180 300 0 0 {name=l_IN1_-20_0 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 330 0 1 {name=l_IN1_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 300 0 1 {name=l_IN1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 300 0 0 {name=IP1 W=\{dcc_wswp\} L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 330 0 1 {name=l_IP1_20_30 sig_type=std_logic lab=sb}
C {lab_pin.sym} 440 300 0 0 {name=l_IP1_-20_0 sig_type=std_logic lab=out}
C {lab_pin.sym} 480 270 0 1 {name=l_IP1_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 300 0 1 {name=l_IP1_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=TGN W=\{dcc_wsw\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l_TGN_20_-30 sig_type=std_logic lab=out}
C {lab_pin.sym} 700 300 0 0 {name=l_TGN_-20_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 330 0 1 {name=l_TGN_20_30 sig_type=std_logic lab=s}
C {lab_pin.sym} 740 300 0 1 {name=l_TGN_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 300 0 0 {name=TGP W=\{dcc_wswp\} L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 330 0 1 {name=l_TGP_20_30 sig_type=std_logic lab=out}
C {lab_pin.sym} 960 300 0 0 {name=l_TGP_-20_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 270 0 1 {name=l_TGP_20_-30 sig_type=std_logic lab=s}
C {lab_pin.sym} 1000 300 0 1 {name=l_TGP_20_0 sig_type=std_logic lab=vdd}
T {---- both pump sources run all the time; s/sb steer each current either into the loop node or into vdm,
which a follower holds at vdcc (below): the sources' drains do not move when they are steered, so no charge
is shared at each edge whatever the control voltage (a dump into vdref, |vdcc-vdref| up to ~50 mV, made a
switched-capacitor leak across CL and a lock error that grew with the correction)} 200 420 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=MDN W=\{dcc_wdn\} L=\{dcc_lb\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 510 0 1 {name=l_MDN_20_-30 sig_type=std_logic lab=dns}
C {lab_pin.sym} 180 540 0 0 {name=l_MDN_-20_0 sig_type=std_logic lab=pg}
C {lab_pin.sym} 220 570 0 1 {name=l_MDN_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 540 0 1 {name=l_MDN_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 540 0 0 {name=SD1 W=\{dcc_wsw\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 510 0 1 {name=l_SD1_20_-30 sig_type=std_logic lab=vdcc}
C {lab_pin.sym} 440 540 0 0 {name=l_SD1_-20_0 sig_type=std_logic lab=s}
C {lab_pin.sym} 480 570 0 1 {name=l_SD1_20_30 sig_type=std_logic lab=dns}
C {lab_pin.sym} 480 540 0 1 {name=l_SD1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 540 0 0 {name=SD2 W=\{dcc_wsw\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 510 0 1 {name=l_SD2_20_-30 sig_type=std_logic lab=vdm}
C {lab_pin.sym} 700 540 0 0 {name=l_SD2_-20_0 sig_type=std_logic lab=sb}
C {lab_pin.sym} 740 570 0 1 {name=l_SD2_20_30 sig_type=std_logic lab=dns}
C {lab_pin.sym} 740 540 0 1 {name=l_SD2_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 540 0 0 {name=MN1 W=\{dcc_wdn\} L=\{dcc_lb\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 510 0 1 {name=l_MN1_20_-30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 960 540 0 0 {name=l_MN1_-20_0 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1000 570 0 1 {name=l_MN1_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 540 0 1 {name=l_MN1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 540 0 0 {name=MP0 W=\{dcc_wup\} L=\{dcc_lb\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 570 0 1 {name=l_MP0_20_30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 540 0 0 {name=l_MP0_-20_0 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1260 510 0 1 {name=l_MP0_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 540 0 1 {name=l_MP0_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 540 0 0 {name=MUP W=\{dcc_wup\} L=\{dcc_lb\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l_MUP_20_30 sig_type=std_logic lab=ups}
C {lab_pin.sym} 1480 540 0 0 {name=l_MUP_-20_0 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 510 0 1 {name=l_MUP_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 540 0 1 {name=l_MUP_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 540 0 0 {name=SU1 W=\{dcc_wswp\} L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 570 0 1 {name=l_SU1_20_30 sig_type=std_logic lab=vdcc}
C {lab_pin.sym} 1740 540 0 0 {name=l_SU1_-20_0 sig_type=std_logic lab=s}
C {lab_pin.sym} 1780 510 0 1 {name=l_SU1_20_-30 sig_type=std_logic lab=ups}
C {lab_pin.sym} 1780 540 0 1 {name=l_SU1_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2020 540 0 0 {name=SU2 W=\{dcc_wswp\} L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 570 0 1 {name=l_SU2_20_30 sig_type=std_logic lab=vdm}
C {lab_pin.sym} 2000 540 0 0 {name=l_SU2_-20_0 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2040 510 0 1 {name=l_SU2_20_-30 sig_type=std_logic lab=ups}
C {lab_pin.sym} 2040 540 0 1 {name=l_SU2_20_0 sig_type=std_logic lab=vdd}
T {---- the loop runs only when en=1 and a start-up timer has expired: at power-up (and after pd) the bias,
the CTLE and the latch need time to settle, and a loop running meanwhile winds vdcc far past the trim pair's
range. The timer is a mirror of ibias discharging a MIM from vdd, so it starts when the bias runs. en=0 or
pd=1 recharges it. While the loop is off, vdcc and vdm are held at vdref (loop capacitor shorted: no trim
current in the latch). The pump sources and the follower run all the time (their gates sit on ibias): a
source switched on with the loop would start late on the UP side (its pfet mirror's gate charges through
the nfet leg) and drag vdcc the wrong way for a fraction of a microsecond at every start. So the pump's
current flows through the hold while the loop is off: the hold's pfets sit in their own well tied to vdref
(no body effect at 0.6 VDD) and are wide, so vdcc stays within a mV or two of vdref (the corrector is
neutral when dcc_en=0); an nfet there has no overdrive at ss/1.62 V/-40 C} 200 618 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 822 0 0 {name=TM W=\{dcc_wtm\} L=\{dcc_lb\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 792 0 1 {name=l_TM_20_-30 sig_type=std_logic lab=tm}
C {lab_pin.sym} 180 822 0 0 {name=l_TM_-20_0 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 852 0 1 {name=l_TM_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 822 0 1 {name=l_TM_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 822 0 0 {name=CT W=\{dcc_w_ct\} L=\{dcc_w_ct\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 460 792 0 1 {name=l_CT_0_-30 sig_type=std_logic lab=tm}
C {lab_pin.sym} 460 852 0 1 {name=l_CT_0_30 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 822 0 0 {name=PDI W=\{dcc_wsw\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 792 0 1 {name=l_PDI_20_-30 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 700 822 0 0 {name=l_PDI_-20_0 sig_type=std_logic lab=pd}
C {lab_pin.sym} 740 852 0 1 {name=l_PDI_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 822 0 1 {name=l_PDI_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 822 0 0 {name=PDP W=\{dcc_wswp\} L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 852 0 1 {name=l_PDP_20_30 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 960 822 0 0 {name=l_PDP_-20_0 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1000 792 0 1 {name=l_PDP_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 822 0 1 {name=l_PDP_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1240 822 0 0 {name=RT1 W=\{dcc_wswp\} L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 852 0 1 {name=l_RT1_20_30 sig_type=std_logic lab=tm}
C {lab_pin.sym} 1220 822 0 0 {name=l_RT1_-20_0 sig_type=std_logic lab=en}
C {lab_pin.sym} 1260 792 0 1 {name=l_RT1_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 822 0 1 {name=l_RT1_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 822 0 0 {name=RT2 W=\{dcc_wswp\} L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 852 0 1 {name=l_RT2_20_30 sig_type=std_logic lab=tm}
C {lab_pin.sym} 1480 822 0 0 {name=l_RT2_-20_0 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1520 792 0 1 {name=l_RT2_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 822 0 1 {name=l_RT2_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 822 0 0 {name=TI1 W=\{dcc_wsw\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 792 0 1 {name=l_TI1_20_-30 sig_type=std_logic lab=on}
C {lab_pin.sym} 1740 822 0 0 {name=l_TI1_-20_0 sig_type=std_logic lab=tm}
C {lab_pin.sym} 1780 852 0 1 {name=l_TI1_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 822 0 1 {name=l_TI1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 822 0 0 {name=TI2 W=\{dcc_wswp\} L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 852 0 1 {name=l_TI2_20_30 sig_type=std_logic lab=on}
C {lab_pin.sym} 2000 822 0 0 {name=l_TI2_-20_0 sig_type=std_logic lab=tm}
C {lab_pin.sym} 2040 792 0 1 {name=l_TI2_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 822 0 1 {name=l_TI2_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1062 0 0 {name=TI3 W=\{dcc_wsw\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1032 0 1 {name=l_TI3_20_-30 sig_type=std_logic lab=onb}
C {lab_pin.sym} 180 1062 0 0 {name=l_TI3_-20_0 sig_type=std_logic lab=on}
C {lab_pin.sym} 220 1092 0 1 {name=l_TI3_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1062 0 1 {name=l_TI3_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 1062 0 0 {name=TI4 W=\{dcc_wswp\} L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1092 0 1 {name=l_TI4_20_30 sig_type=std_logic lab=onb}
C {lab_pin.sym} 440 1062 0 0 {name=l_TI4_-20_0 sig_type=std_logic lab=on}
C {lab_pin.sym} 480 1032 0 1 {name=l_TI4_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1062 0 1 {name=l_TI4_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1062 0 0 {name=HN W=\{dcc_whold\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1032 0 1 {name=l_HN_20_-30 sig_type=std_logic lab=vdcc}
C {lab_pin.sym} 700 1062 0 0 {name=l_HN_-20_0 sig_type=std_logic lab=onb}
C {lab_pin.sym} 740 1092 0 1 {name=l_HN_20_30 sig_type=std_logic lab=vdref}
C {lab_pin.sym} 740 1062 0 1 {name=l_HN_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 1062 0 0 {name=HP W=\{dcc_whold\} L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1092 0 1 {name=l_HP_20_30 sig_type=std_logic lab=vdcc}
C {lab_pin.sym} 960 1062 0 0 {name=l_HP_-20_0 sig_type=std_logic lab=on}
C {lab_pin.sym} 1000 1032 0 1 {name=l_HP_20_-30 sig_type=std_logic lab=vdref}
C {lab_pin.sym} 1000 1062 0 1 {name=l_HP_20_0 sig_type=std_logic lab=vdref}
T {---- loop capacitor referenced to vdref: at power-up vdcc rises with vdref, so the loop starts neutral} 200 1182 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1302 0 0 {name=CL W=\{dcc_w_cl\} L=\{dcc_w_cl\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 1272 0 1 {name=l_CL_0_-30 sig_type=std_logic lab=vdcc}
C {lab_pin.sym} 200 1332 0 1 {name=l_CL_0_30 sig_type=std_logic lab=vdref}
T {---- reference 0.6 VDD: the trim pair's gate level, where its tail keeps saturation at ss/1.62 V/-40 C} 200 1422 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1542 2 0 {name=RR1 L=\{dcc_l_r1\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1512 0 1 {name=l_RR1_0_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 1572 0 1 {name=l_RR1_0_30 sig_type=std_logic lab=vdref}
C {lab_pin.sym} 220 1542 0 1 {name=l_RR1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 1542 2 0 {name=RR2 L=\{dcc_l_r2\} model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 460 1512 0 1 {name=l_RR2_0_-30 sig_type=std_logic lab=vdref}
C {lab_pin.sym} 460 1572 0 1 {name=l_RR2_0_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1542 0 1 {name=l_RR2_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1542 0 0 {name=CR W=\{dcc_w_cr\} L=\{dcc_w_cr\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 1512 0 1 {name=l_CR_0_-30 sig_type=std_logic lab=vdref}
C {lab_pin.sym} 720 1572 0 1 {name=l_CR_0_30 sig_type=std_logic lab=vss}
T {---- dump-node follower: a 5-transistor OTA in unity gain holds vdm at vdcc, so the steering switches
move nothing when they change sides. nfet pair: its tail keeps saturation with vdcc at 0.6 VDD at
ss/1.62 V/-40 C; its tail mirrors ibias like the pump's sources. CDM
absorbs the dumped current between the follower's corrections (a few mV of triangle)} 200 1580 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 1700 0 0 {name=MF1 W=\{dcc_wf\} L=\{dcc_lf\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1670 0 1 {name=l_MF1_20_-30 sig_type=std_logic lab=fd1}
C {lab_pin.sym} 180 1700 0 0 {name=l_MF1_-20_0 sig_type=std_logic lab=vdcc}
C {lab_pin.sym} 220 1730 0 1 {name=l_MF1_20_30 sig_type=std_logic lab=ft}
C {lab_pin.sym} 220 1700 0 1 {name=l_MF1_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 1700 0 0 {name=MF2 W=\{dcc_wf\} L=\{dcc_lf\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1670 0 1 {name=l_MF2_20_-30 sig_type=std_logic lab=vdm}
C {lab_pin.sym} 440 1700 0 0 {name=l_MF2_-20_0 sig_type=std_logic lab=vdm}
C {lab_pin.sym} 480 1730 0 1 {name=l_MF2_20_30 sig_type=std_logic lab=ft}
C {lab_pin.sym} 480 1700 0 1 {name=l_MF2_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1700 0 0 {name=MFT W=\{dcc_wft\} L=\{dcc_lb\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1670 0 1 {name=l_MFT_20_-30 sig_type=std_logic lab=ft}
C {lab_pin.sym} 700 1700 0 0 {name=l_MFT_-20_0 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 740 1730 0 1 {name=l_MFT_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1700 0 1 {name=l_MFT_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 1700 0 0 {name=MFL1 W=\{dcc_wfp\} L=\{dcc_lf\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1730 0 1 {name=l_MFL1_20_30 sig_type=std_logic lab=fd1}
C {lab_pin.sym} 960 1700 0 0 {name=l_MFL1_-20_0 sig_type=std_logic lab=fd1}
C {lab_pin.sym} 1000 1670 0 1 {name=l_MFL1_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1700 0 1 {name=l_MFL1_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1700 0 0 {name=MFL2 W=\{dcc_wfp\} L=\{dcc_lf\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1730 0 1 {name=l_MFL2_20_30 sig_type=std_logic lab=vdm}
C {lab_pin.sym} 1220 1700 0 0 {name=l_MFL2_-20_0 sig_type=std_logic lab=fd1}
C {lab_pin.sym} 1260 1670 0 1 {name=l_MFL2_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1700 0 1 {name=l_MFL2_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1700 0 0 {name=CDM W=\{dcc_w_cdm\} L=\{dcc_w_cdm\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 1670 0 1 {name=l_CDM_0_-30 sig_type=std_logic lab=vdm}
C {lab_pin.sym} 1500 1730 0 1 {name=l_CDM_0_30 sig_type=std_logic lab=vss}
T {---- vdm is held at vdref with vdcc while the loop is off, so the loop starts with no charge shared
between them, whatever state the follower is in at power-up} 200 1820 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 1940 0 0 {name=HMN W=\{dcc_whold\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1910 0 1 {name=l_HMN_20_-30 sig_type=std_logic lab=vdm}
C {lab_pin.sym} 180 1940 0 0 {name=l_HMN_-20_0 sig_type=std_logic lab=onb}
C {lab_pin.sym} 220 1970 0 1 {name=l_HMN_20_30 sig_type=std_logic lab=vdref}
C {lab_pin.sym} 220 1940 0 1 {name=l_HMN_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 1940 0 0 {name=HMP W=\{dcc_whold\} L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1970 0 1 {name=l_HMP_20_30 sig_type=std_logic lab=vdm}
C {lab_pin.sym} 440 1940 0 0 {name=l_HMP_-20_0 sig_type=std_logic lab=on}
C {lab_pin.sym} 480 1910 0 1 {name=l_HMP_20_-30 sig_type=std_logic lab=vdref}
C {lab_pin.sym} 480 1940 0 1 {name=l_HMP_20_0 sig_type=std_logic lab=vdref}
T {---- the pump sources' gate pg follows ibias only while the loop runs; while it is held (power-up timer,
en low, pd) pg is grounded: no pump current reaches vdcc or vdm, so the hold leaves vdcc exactly at vdref and
a lane with the corrector off carries no out-dependent offset (the eye benches and their Monte Carlo)} 200 2060 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 2180 0 0 {name=PGN W=\{dcc_wsw\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2150 0 1 {name=l_PGN_20_-30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 180 2180 0 0 {name=l_PGN_-20_0 sig_type=std_logic lab=on}
C {lab_pin.sym} 220 2210 0 1 {name=l_PGN_20_30 sig_type=std_logic lab=pg}
C {lab_pin.sym} 220 2180 0 1 {name=l_PGN_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 2180 0 0 {name=PGP W=\{dcc_wswp\} L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 2210 0 1 {name=l_PGP_20_30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 440 2180 0 0 {name=l_PGP_-20_0 sig_type=std_logic lab=onb}
C {lab_pin.sym} 480 2150 0 1 {name=l_PGP_20_-30 sig_type=std_logic lab=pg}
C {lab_pin.sym} 480 2180 0 1 {name=l_PGP_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 2180 0 0 {name=DIS W=\{dcc_wsw\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2150 0 1 {name=l_DIS_20_-30 sig_type=std_logic lab=pg}
C {lab_pin.sym} 700 2180 0 0 {name=l_DIS_-20_0 sig_type=std_logic lab=onb}
C {lab_pin.sym} 740 2210 0 1 {name=l_DIS_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 2180 0 1 {name=l_DIS_20_0 sig_type=std_logic lab=vss}
