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
B 5 -162.5 -22.5 -157.5 -17.5 {name=pd dir=in pinnumber=3}
L 7 -160 -20 -120 -20 {}
T {pd} -115 -26 0 0 0.2 0.2 {}
B 5 157.5 -22.5 162.5 -17.5 {name=ib0 dir=out pinnumber=4}
L 7 120 -20 160 -20 {}
T {ib0} 115 -26 0 1 0.2 0.2 {}
B 5 157.5 -2.5 162.5 2.5 {name=ib1 dir=out pinnumber=5}
L 7 120 0 160 0 {}
T {ib1} 115 -6 0 1 0.2 0.2 {}
B 5 157.5 17.5 162.5 22.5 {name=ib2 dir=out pinnumber=6}
L 7 120 20 160 20 {}
T {ib2} 115 14 0 1 0.2 0.2 {}
B 5 157.5 37.5 162.5 42.5 {name=ib3 dir=out pinnumber=7}
L 7 120 40 160 40 {}
T {ib3} 115 34 0 1 0.2 0.2 {}
