v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout pinnumber=1}
L 7 0 -100 0 -80 {}
T {vdd} 4 -78 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout pinnumber=2}
L 7 0 80 0 100 {}
T {vss} 4 66 0 0 0.2 0.2 {}
B 5 -162.5 -42.5 -157.5 -37.5 {name=inp dir=in pinnumber=3}
L 7 -160 -40 -120 -40 {}
T {inp} -115 -46 0 0 0.2 0.2 {}
B 5 -162.5 -22.5 -157.5 -17.5 {name=inn dir=in pinnumber=4}
L 7 -160 -20 -120 -20 {}
T {inn} -115 -26 0 0 0.2 0.2 {}
B 5 157.5 -22.5 162.5 -17.5 {name=outp dir=out pinnumber=5}
L 7 120 -20 160 -20 {}
T {outp} 115 -26 0 1 0.2 0.2 {}
B 5 157.5 17.5 162.5 22.5 {name=outn dir=out pinnumber=6}
L 7 120 20 160 20 {}
T {outn} 115 14 0 1 0.2 0.2 {}
B 5 -162.5 17.5 -157.5 22.5 {name=bst1 dir=in pinnumber=7}
L 7 -160 20 -120 20 {}
T {bst1} -115 14 0 0 0.2 0.2 {}
B 5 -162.5 37.5 -157.5 42.5 {name=bst2 dir=in pinnumber=8}
L 7 -160 40 -120 40 {}
T {bst2} -115 34 0 0 0.2 0.2 {}
B 5 -162.5 57.5 -157.5 62.5 {name=ibias dir=in pinnumber=9}
L 7 -160 60 -120 60 {}
T {ibias} -115 54 0 0 0.2 0.2 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} 125 -95 0 0 0.25 0.25 {}
T {rail-to-rail CTLE} -60 -30 0 0 0.2 0.2 {}
