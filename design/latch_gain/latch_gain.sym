v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
T {@symname} -50 -116 0 0 0.3 0.3 {}
T {@name} 125 -140 0 0 0.2 0.2 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout pinnumber=1}
L 7 0 -140 0 -120 {}
T {vdd} 4 -118 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout pinnumber=2}
L 7 0 140 0 120 {}
T {vss} 4 106 0 0 0.2 0.2 {}
B 5 -162.5 -82.5 -157.5 -77.5 {name=inp dir=in pinnumber=3}
L 7 -160 -80 -120 -80 {}
T {inp} -115 -86 0 0 0.2 0.2 {}
B 5 -162.5 -62.5 -157.5 -57.5 {name=inn dir=in pinnumber=4}
L 7 -160 -60 -120 -60 {}
T {inn} -115 -66 0 0 0.2 0.2 {}
B 5 157.5 -82.5 162.5 -77.5 {name=outp dir=out pinnumber=5}
L 7 120 -80 160 -80 {}
T {outp} 115 -86 0 1 0.2 0.2 {}
B 5 157.5 -62.5 162.5 -57.5 {name=outn dir=out pinnumber=6}
L 7 120 -60 160 -60 {}
T {outn} 115 -66 0 1 0.2 0.2 {}
B 5 -162.5 -42.5 -157.5 -37.5 {name=ibias dir=in pinnumber=7}
L 7 -160 -40 -120 -40 {}
T {ibias} -115 -46 0 0 0.2 0.2 {}
B 5 -162.5 -22.5 -157.5 -17.5 {name=vdcc dir=in pinnumber=8}
L 7 -160 -20 -120 -20 {}
T {vdcc} -115 -26 0 0 0.2 0.2 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=vdref dir=in pinnumber=9}
L 7 -160 0 -120 0 {}
T {vdref} -115 -6 0 0 0.2 0.2 {}
B 5 -162.5 17.5 -157.5 22.5 {name=os0 dir=in pinnumber=10}
L 7 -160 20 -120 20 {}
T {os0} -115 14 0 0 0.2 0.2 {}
B 5 -162.5 37.5 -157.5 42.5 {name=os1 dir=in pinnumber=11}
L 7 -160 40 -120 40 {}
T {os1} -115 34 0 0 0.2 0.2 {}
B 5 -162.5 57.5 -157.5 62.5 {name=os2 dir=in pinnumber=12}
L 7 -160 60 -120 60 {}
T {os2} -115 54 0 0 0.2 0.2 {}
B 5 -162.5 77.5 -157.5 82.5 {name=os3 dir=in pinnumber=13}
L 7 -160 80 -120 80 {}
T {os3} -115 74 0 0 0.2 0.2 {}
B 5 -162.5 97.5 -157.5 102.5 {name=os4 dir=in pinnumber=14}
L 7 -160 100 -120 100 {}
T {os4} -115 94 0 0 0.2 0.2 {}
