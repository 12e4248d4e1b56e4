v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -130 120 -130 {}
L 4 120 -130 120 130 {}
L 4 120 130 -120 130 {}
L 4 -120 130 -120 -130 {}
T {@symname} -50 -126 0 0 0.3 0.3 {}
T {@name} 125 -150 0 0 0.2 0.2 {}
B 5 -2.5 -152.5 2.5 -147.5 {name=vdd dir=inout pinnumber=1}
L 7 0 -150 0 -130 {}
T {vdd} 4 -128 0 0 0.2 0.2 {}
B 5 -2.5 147.5 2.5 152.5 {name=vss dir=inout pinnumber=2}
L 7 0 150 0 130 {}
T {vss} 4 116 0 0 0.2 0.2 {}
B 5 -162.5 -92.5 -157.5 -87.5 {name=inp dir=in pinnumber=3}
L 7 -160 -90 -120 -90 {}
T {inp} -115 -96 0 0 0.2 0.2 {}
B 5 -162.5 -72.5 -157.5 -67.5 {name=inn dir=in pinnumber=4}
L 7 -160 -70 -120 -70 {}
T {inn} -115 -76 0 0 0.2 0.2 {}
B 5 -162.5 -52.5 -157.5 -47.5 {name=bst1 dir=in pinnumber=5}
L 7 -160 -50 -120 -50 {}
T {bst1} -115 -56 0 0 0.2 0.2 {}
B 5 -162.5 -32.5 -157.5 -27.5 {name=bst2 dir=in pinnumber=6}
L 7 -160 -30 -120 -30 {}
T {bst2} -115 -36 0 0 0.2 0.2 {}
B 5 -162.5 -12.5 -157.5 -7.5 {name=os0 dir=in pinnumber=7}
L 7 -160 -10 -120 -10 {}
T {os0} -115 -16 0 0 0.2 0.2 {}
B 5 -162.5 7.5 -157.5 12.5 {name=os1 dir=in pinnumber=8}
L 7 -160 10 -120 10 {}
T {os1} -115 4 0 0 0.2 0.2 {}
B 5 -162.5 27.5 -157.5 32.5 {name=os2 dir=in pinnumber=9}
L 7 -160 30 -120 30 {}
T {os2} -115 24 0 0 0.2 0.2 {}
B 5 -162.5 47.5 -157.5 52.5 {name=os3 dir=in pinnumber=10}
L 7 -160 50 -120 50 {}
T {os3} -115 44 0 0 0.2 0.2 {}
B 5 -162.5 67.5 -157.5 72.5 {name=os4 dir=in pinnumber=11}
L 7 -160 70 -120 70 {}
T {os4} -115 64 0 0 0.2 0.2 {}
B 5 -162.5 87.5 -157.5 92.5 {name=pd dir=in pinnumber=12}
L 7 -160 90 -120 90 {}
T {pd} -115 84 0 0 0.2 0.2 {}
B 5 -162.5 107.5 -157.5 112.5 {name=dcc_en dir=in pinnumber=13}
L 7 -160 110 -120 110 {}
T {dcc_en} -115 104 0 0 0.2 0.2 {}
B 5 157.5 -92.5 162.5 -87.5 {name=out dir=out pinnumber=14}
L 7 120 -90 160 -90 {}
T {out} 115 -96 0 1 0.2 0.2 {}
B 5 157.5 -72.5 162.5 -67.5 {name=outb dir=out pinnumber=15}
L 7 120 -70 160 -70 {}
T {outb} 115 -76 0 1 0.2 0.2 {}
B 5 157.5 -52.5 162.5 -47.5 {name=ctle_outp dir=out pinnumber=16}
L 7 120 -50 160 -50 {}
T {ctle_outp} 115 -56 0 1 0.2 0.2 {}
B 5 157.5 -32.5 162.5 -27.5 {name=ctle_outn dir=out pinnumber=17}
L 7 120 -30 160 -30 {}
T {ctle_outn} 115 -36 0 1 0.2 0.2 {}
B 5 157.5 -12.5 162.5 -7.5 {name=lat_outp dir=out pinnumber=18}
L 7 120 -10 160 -10 {}
T {lat_outp} 115 -16 0 1 0.2 0.2 {}
B 5 157.5 7.5 162.5 12.5 {name=lat_outn dir=out pinnumber=19}
L 7 120 10 160 10 {}
T {lat_outn} 115 4 0 1 0.2 0.2 {}
B 5 157.5 27.5 162.5 32.5 {name=vdcc dir=out pinnumber=20}
L 7 120 30 160 30 {}
T {vdcc} 115 24 0 1 0.2 0.2 {}
