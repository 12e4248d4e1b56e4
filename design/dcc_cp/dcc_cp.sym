v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -60 120 -60 {}
L 4 120 -60 120 60 {}
L 4 120 60 -120 60 {}
L 4 -120 60 -120 -60 {}
T {@symname} -50 -56 0 0 0.3 0.3 {}
T {@name} 125 -80 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout pinnumber=1}
L 7 0 -80 0 -60 {}
T {vdd} 4 -58 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout pinnumber=2}
L 7 0 80 0 60 {}
T {vss} 4 46 0 0 0.2 0.2 {}
B 5 -162.5 -22.5 -157.5 -17.5 {name=out dir=in pinnumber=3}
L 7 -160 -20 -120 -20 {}
T {out} -115 -26 0 0 0.2 0.2 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=en dir=in pinnumber=4}
L 7 -160 0 -120 0 {}
T {en} -115 -6 0 0 0.2 0.2 {}
B 5 -162.5 17.5 -157.5 22.5 {name=pd dir=in pinnumber=5}
L 7 -160 20 -120 20 {}
T {pd} -115 14 0 0 0.2 0.2 {}
B 5 -162.5 37.5 -157.5 42.5 {name=ibias dir=in pinnumber=6}
L 7 -160 40 -120 40 {}
T {ibias} -115 34 0 0 0.2 0.2 {}
B 5 157.5 -22.5 162.5 -17.5 {name=vdcc dir=out pinnumber=7}
L 7 120 -20 160 -20 {}
T {vdcc} 115 -26 0 1 0.2 0.2 {}
B 5 157.5 -2.5 162.5 2.5 {name=vdref dir=out pinnumber=8}
L 7 120 0 160 0 {}
T {vdref} 115 -6 0 1 0.2 0.2 {}
