v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml2cmos -- inverter CML-to-CMOS converter (sizes: c2c_*)} -200 -300 0 0 0.8 0.8 {}
T {Connectivity is by net label: every terminal carries a lab_pin with its net name. This schematic is the cell's topology source.} -200 -250 0 0 0.4 0.4 {}
C {iopin.sym} -160 220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 260 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 300 0 0 {name=p3 lab=inp}
C {ipin.sym} -160 340 0 0 {name=p4 lab=inn}
C {opin.sym} -160 380 0 0 {name=p5 lab=out}
C {opin.sym} -160 420 0 0 {name=p6 lab=outb}
T {---- INV1 a/b: first gain stage; wide enough to switch with +-0.15 V of input at ss/1.62 V/-40 C, where
Vthn+|Vthp| is about VDD and an inverter at its trip point is in weak inversion} 200 -60 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=N1A W=\{c2c_wn1\} L=\{c2c_l1\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l_N1A_20_-30 sig_type=std_logic lab=a1}
C {lab_pin.sym} 180 60 0 0 {name=l_N1A_-20_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 90 0 1 {name=l_N1A_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 60 0 1 {name=l_N1A_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 60 0 0 {name=P1A W=\{c2c_wp1\} L=\{c2c_l1\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 90 0 1 {name=l_P1A_20_30 sig_type=std_logic lab=a1}
C {lab_pin.sym} 440 60 0 0 {name=l_P1A_-20_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 480 30 0 1 {name=l_P1A_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 60 0 1 {name=l_P1A_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 60 0 0 {name=N1B W=\{c2c_wn1\} L=\{c2c_l1\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l_N1B_20_-30 sig_type=std_logic lab=b1}
C {lab_pin.sym} 700 60 0 0 {name=l_N1B_-20_0 sig_type=std_logic lab=inn}
C {lab_pin.sym} 740 90 0 1 {name=l_N1B_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 60 0 1 {name=l_N1B_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 60 0 0 {name=P1B W=\{c2c_wp1\} L=\{c2c_l1\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 90 0 1 {name=l_P1B_20_30 sig_type=std_logic lab=b1}
C {lab_pin.sym} 960 60 0 0 {name=l_P1B_-20_0 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1000 30 0 1 {name=l_P1B_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 60 0 1 {name=l_P1B_20_0 sig_type=std_logic lab=vdd}
T {---- INV2} 200 180 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=N2A W=\{c2c_wn2\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l_N2A_20_-30 sig_type=std_logic lab=a2}
C {lab_pin.sym} 180 300 0 0 {name=l_N2A_-20_0 sig_type=std_logic lab=a1}
C {lab_pin.sym} 220 330 0 1 {name=l_N2A_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 300 0 1 {name=l_N2A_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 300 0 0 {name=P2A W=\{c2c_wp2\} L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 330 0 1 {name=l_P2A_20_30 sig_type=std_logic lab=a2}
C {lab_pin.sym} 440 300 0 0 {name=l_P2A_-20_0 sig_type=std_logic lab=a1}
C {lab_pin.sym} 480 270 0 1 {name=l_P2A_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 300 0 1 {name=l_P2A_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=N2B W=\{c2c_wn2\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l_N2B_20_-30 sig_type=std_logic lab=b2}
C {lab_pin.sym} 700 300 0 0 {name=l_N2B_-20_0 sig_type=std_logic lab=b1}
C {lab_pin.sym} 740 330 0 1 {name=l_N2B_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 300 0 1 {name=l_N2B_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 300 0 0 {name=P2B W=\{c2c_wp2\} L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 330 0 1 {name=l_P2B_20_30 sig_type=std_logic lab=b2}
C {lab_pin.sym} 960 300 0 0 {name=l_P2B_-20_0 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1000 270 0 1 {name=l_P2B_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 300 0 1 {name=l_P2B_20_0 sig_type=std_logic lab=vdd}
T {---- weak cross-coupled inverters: keep the two halves complementary; weaker than INV2 so they never
hold a state against it} 200 420 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=NXA W=\{c2c_wnx\} L=\{c2c_lx\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 510 0 1 {name=l_NXA_20_-30 sig_type=std_logic lab=b2}
C {lab_pin.sym} 180 540 0 0 {name=l_NXA_-20_0 sig_type=std_logic lab=a2}
C {lab_pin.sym} 220 570 0 1 {name=l_NXA_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 540 0 1 {name=l_NXA_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 540 0 0 {name=PXA W=\{c2c_wpx\} L=\{c2c_lx\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 570 0 1 {name=l_PXA_20_30 sig_type=std_logic lab=b2}
C {lab_pin.sym} 440 540 0 0 {name=l_PXA_-20_0 sig_type=std_logic lab=a2}
C {lab_pin.sym} 480 510 0 1 {name=l_PXA_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 540 0 1 {name=l_PXA_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 540 0 0 {name=NXB W=\{c2c_wnx\} L=\{c2c_lx\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 510 0 1 {name=l_NXB_20_-30 sig_type=std_logic lab=a2}
C {lab_pin.sym} 700 540 0 0 {name=l_NXB_-20_0 sig_type=std_logic lab=b2}
C {lab_pin.sym} 740 570 0 1 {name=l_NXB_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 540 0 1 {name=l_NXB_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 540 0 0 {name=PXB W=\{c2c_wpx\} L=\{c2c_lx\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l_PXB_20_30 sig_type=std_logic lab=a2}
C {lab_pin.sym} 960 540 0 0 {name=l_PXB_-20_0 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1000 510 0 1 {name=l_PXB_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 540 0 1 {name=l_PXB_20_0 sig_type=std_logic lab=vdd}
T {---- INV3, INV4 per side: out has inp's polarity after four inversions; both sides equally loaded} 200 660 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=N3A W=\{c2c_wn3\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l_N3A_20_-30 sig_type=std_logic lab=a3}
C {lab_pin.sym} 180 780 0 0 {name=l_N3A_-20_0 sig_type=std_logic lab=a2}
C {lab_pin.sym} 220 810 0 1 {name=l_N3A_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 780 0 1 {name=l_N3A_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 780 0 0 {name=P3A W=\{c2c_wp3\} L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 810 0 1 {name=l_P3A_20_30 sig_type=std_logic lab=a3}
C {lab_pin.sym} 440 780 0 0 {name=l_P3A_-20_0 sig_type=std_logic lab=a2}
C {lab_pin.sym} 480 750 0 1 {name=l_P3A_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 780 0 1 {name=l_P3A_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 780 0 0 {name=N3B W=\{c2c_wn3\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 750 0 1 {name=l_N3B_20_-30 sig_type=std_logic lab=b3}
C {lab_pin.sym} 700 780 0 0 {name=l_N3B_-20_0 sig_type=std_logic lab=b2}
C {lab_pin.sym} 740 810 0 1 {name=l_N3B_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 780 0 1 {name=l_N3B_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 780 0 0 {name=P3B W=\{c2c_wp3\} L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 810 0 1 {name=l_P3B_20_30 sig_type=std_logic lab=b3}
C {lab_pin.sym} 960 780 0 0 {name=l_P3B_-20_0 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1000 750 0 1 {name=l_P3B_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 780 0 1 {name=l_P3B_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 780 0 0 {name=N4A W=\{c2c_wn4\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 750 0 1 {name=l_N4A_20_-30 sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 780 0 0 {name=l_N4A_-20_0 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1260 810 0 1 {name=l_N4A_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 780 0 1 {name=l_N4A_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 780 0 0 {name=P4A W=\{c2c_wp4\} L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 810 0 1 {name=l_P4A_20_30 sig_type=std_logic lab=out}
C {lab_pin.sym} 1480 780 0 0 {name=l_P4A_-20_0 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1520 750 0 1 {name=l_P4A_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 780 0 1 {name=l_P4A_20_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 780 0 0 {name=N4B W=\{c2c_wn4\} L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 750 0 1 {name=l_N4B_20_-30 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1740 780 0 0 {name=l_N4B_-20_0 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1780 810 0 1 {name=l_N4B_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 780 0 1 {name=l_N4B_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 780 0 0 {name=P4B W=\{c2c_wp4\} L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 810 0 1 {name=l_P4B_20_30 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2000 780 0 0 {name=l_P4B_-20_0 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2040 750 0 1 {name=l_P4B_20_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 780 0 1 {name=l_P4B_20_0 sig_type=std_logic lab=vdd}
