v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -70 120 -70 {}
L 4 120 -70 120 70 {}
L 4 120 70 -120 70 {}
L 4 -120 70 -120 -70 {}
T {@symname} -50 -66 0 0 0.3 0.3 {}
T {@name} 125 -90 0 0 0.2 0.2 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout pinnumber=1}
L 7 0 -90 0 -70 {}
T {vdd} 4 -68 0 0 0.2 0.2 {}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout pinnumber=2}
L 7 0 90 0 70 {}
T {vss} 4 56 0 0 0.2 0.2 {}
B 5 -162.5 -32.5 -157.5 -27.5 {name=inp dir=in pinnumber=3}
L 7 -160 -30 -120 -30 {}
T {inp} -115 -36 0 0 0.2 0.2 {}
B 5 -162.5 -12.5 -157.5 -7.5 {name=inn dir=in pinnumber=4}
L 7 -160 -10 -120 -10 {}
T {inn} -115 -16 0 0 0.2 0.2 {}
B 5 157.5 -32.5 162.5 -27.5 {name=outp dir=out pinnumber=5}
L 7 120 -30 160 -30 {}
T {outp} 115 -36 0 1 0.2 0.2 {}
B 5 157.5 -12.5 162.5 -7.5 {name=outn dir=out pinnumber=6}
L 7 120 -10 160 -10 {}
T {outn} 115 -16 0 1 0.2 0.2 {}
B 5 -162.5 7.5 -157.5 12.5 {name=ibias dir=in pinnumber=7}
L 7 -160 10 -120 10 {}
T {ibias} -115 4 0 0 0.2 0.2 {}
B 5 -162.5 27.5 -157.5 32.5 {name=vdcc dir=in pinnumber=8}
L 7 -160 30 -120 30 {}
T {vdcc} -115 24 0 0 0.2 0.2 {}
B 5 -162.5 47.5 -157.5 52.5 {name=vdref dir=in pinnumber=9}
L 7 -160 50 -120 50 {}
T {vdref} -115 44 0 0 0.2 0.2 {}
