v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_lane: one Ibris receiver lane} -200 -300 0 0 0.8 0.8 {}
T {Connectivity is by net label: every terminal carries a lab_pin with its net name. This schematic is the cell's topology source.} -200 -250 0 0 0.4 0.4 {}
C {iopin.sym} -160 220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 260 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 300 0 0 {name=p3 lab=inp}
C {ipin.sym} -160 340 0 0 {name=p4 lab=inn}
C {ipin.sym} -160 380 0 0 {name=p5 lab=bst1}
C {ipin.sym} -160 420 0 0 {name=p6 lab=bst2}
C {ipin.sym} -160 460 0 0 {name=p7 lab=os0}
C {ipin.sym} -160 500 0 0 {name=p8 lab=os1}
C {ipin.sym} -160 540 0 0 {name=p9 lab=os2}
C {ipin.sym} -160 580 0 0 {name=p10 lab=os3}
C {ipin.sym} -160 620 0 0 {name=p11 lab=os4}
C {ipin.sym} -160 660 0 0 {name=p12 lab=pd}
C {ipin.sym} -160 700 0 0 {name=p13 lab=dcc_en}
C {opin.sym} -160 740 0 0 {name=p14 lab=out}
C {opin.sym} -160 780 0 0 {name=p15 lab=outb}
C {opin.sym} -160 820 0 0 {name=p16 lab=ctle_outp}
C {opin.sym} -160 860 0 0 {name=p17 lab=ctle_outn}
C {opin.sym} -160 900 0 0 {name=p18 lab=lat_outp}
C {opin.sym} -160 940 0 0 {name=p19 lab=lat_outn}
C {opin.sym} -160 980 0 0 {name=p20 lab=vdcc}
T {---- every current in the lane mirrors one of the bias cell's four outputs} 200 -60 0 0 0.3 0.3 {layer=4}
C {bias_cgm/bias_cgm.sym} 200 60 0 0 {name=xbias}
C {lab_pin.sym} 200 -20 0 1 {name=l_BIAS_0_-80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 140 0 1 {name=l_BIAS_0_80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 40 0 0 {name=l_BIAS_-160_-20 sig_type=std_logic lab=pd}
C {lab_pin.sym} 360 40 0 1 {name=l_BIAS_160_-20 sig_type=std_logic lab=ib_ctle}
C {lab_pin.sym} 360 60 0 1 {name=l_BIAS_160_0 sig_type=std_logic lab=ib_lat}
C {lab_pin.sym} 360 80 0 1 {name=l_BIAS_160_20 sig_type=std_logic lab=ib_dcc}
C {lab_pin.sym} 360 100 0 1 {name=l_BIAS_160_40 sig_type=std_logic lab=ib_spare}
C {ctle_r2r/ctle_r2r.sym} 460 60 0 0 {name=xctle}
C {lab_pin.sym} 460 -30 0 1 {name=l_CTLE_0_-90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 150 0 1 {name=l_CTLE_0_90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 30 0 0 {name=l_CTLE_-160_-30 sig_type=std_logic lab=inp}
C {lab_pin.sym} 300 50 0 0 {name=l_CTLE_-160_-10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 30 0 1 {name=l_CTLE_160_-30 sig_type=std_logic lab=ctle_outp}
C {lab_pin.sym} 620 50 0 1 {name=l_CTLE_160_-10 sig_type=std_logic lab=ctle_outn}
C {lab_pin.sym} 300 70 0 0 {name=l_CTLE_-160_10 sig_type=std_logic lab=bst1}
C {lab_pin.sym} 300 90 0 0 {name=l_CTLE_-160_30 sig_type=std_logic lab=bst2}
C {lab_pin.sym} 300 110 0 0 {name=l_CTLE_-160_50 sig_type=std_logic lab=ib_ctle}
C {latch_gain/latch_gain.sym} 720 60 0 0 {name=xlat}
C {lab_pin.sym} 720 -80 0 1 {name=l_LAT_0_-140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 200 0 1 {name=l_LAT_0_140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -20 0 0 {name=l_LAT_-160_-80 sig_type=std_logic lab=ctle_outp}
C {lab_pin.sym} 560 0 0 0 {name=l_LAT_-160_-60 sig_type=std_logic lab=ctle_outn}
C {lab_pin.sym} 880 -20 0 1 {name=l_LAT_160_-80 sig_type=std_logic lab=lat_outp}
C {lab_pin.sym} 880 0 0 1 {name=l_LAT_160_-60 sig_type=std_logic lab=lat_outn}
C {lab_pin.sym} 560 20 0 0 {name=l_LAT_-160_-40 sig_type=std_logic lab=ib_lat}
C {lab_pin.sym} 560 40 0 0 {name=l_LAT_-160_-20 sig_type=std_logic lab=vdcc}
C {lab_pin.sym} 560 60 0 0 {name=l_LAT_-160_0 sig_type=std_logic lab=vdref}
C {lab_pin.sym} 560 80 0 0 {name=l_LAT_-160_20 sig_type=std_logic lab=os0}
C {lab_pin.sym} 560 100 0 0 {name=l_LAT_-160_40 sig_type=std_logic lab=os1}
C {lab_pin.sym} 560 120 0 0 {name=l_LAT_-160_60 sig_type=std_logic lab=os2}
C {lab_pin.sym} 560 140 0 0 {name=l_LAT_-160_80 sig_type=std_logic lab=os3}
C {lab_pin.sym} 560 160 0 0 {name=l_LAT_-160_100 sig_type=std_logic lab=os4}
C {cml2cmos/cml2cmos.sym} 980 60 0 0 {name=xc2c}
C {lab_pin.sym} 980 -20 0 1 {name=l_C2C_0_-80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 140 0 1 {name=l_C2C_0_80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 40 0 0 {name=l_C2C_-160_-20 sig_type=std_logic lab=lat_outp}
C {lab_pin.sym} 820 60 0 0 {name=l_C2C_-160_0 sig_type=std_logic lab=lat_outn}
C {lab_pin.sym} 1140 40 0 1 {name=l_C2C_160_-20 sig_type=std_logic lab=out}
C {lab_pin.sym} 1140 60 0 1 {name=l_C2C_160_0 sig_type=std_logic lab=outb}
C {dcc_cp/dcc_cp.sym} 1240 60 0 0 {name=xdcc}
C {lab_pin.sym} 1240 -20 0 1 {name=l_DCC_0_-80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 140 0 1 {name=l_DCC_0_80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 40 0 0 {name=l_DCC_-160_-20 sig_type=std_logic lab=out}
C {lab_pin.sym} 1080 60 0 0 {name=l_DCC_-160_0 sig_type=std_logic lab=dcc_en}
C {lab_pin.sym} 1080 80 0 0 {name=l_DCC_-160_20 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1080 100 0 0 {name=l_DCC_-160_40 sig_type=std_logic lab=ib_dcc}
C {lab_pin.sym} 1400 40 0 1 {name=l_DCC_160_-20 sig_type=std_logic lab=vdcc}
C {lab_pin.sym} 1400 60 0 1 {name=l_DCC_160_0 sig_type=std_logic lab=vdref}
T {---- the spare bias output terminates in a diode so its cascode stays biased like the others} 200 180 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=DSP W=\{lane_wsp\} L=\{lane_lsp\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l_DSP_20_-30 sig_type=std_logic lab=ib_spare}
C {lab_pin.sym} 180 300 0 0 {name=l_DSP_-20_0 sig_type=std_logic lab=ib_spare}
C {lab_pin.sym} 220 330 0 1 {name=l_DSP_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 300 0 1 {name=l_DSP_20_0 sig_type=std_logic lab=vss}
