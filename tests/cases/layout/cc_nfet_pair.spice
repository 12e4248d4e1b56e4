* Test cell (a): common-centroid nfet pair sharing a source; layout tests/cases/layout/cc_nfet_pair.py
.subckt cc_nfet_pair d1 d2 g1 g2 s vss
XM1 d1 g1 s vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=4
XM2 d2 g2 s vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=4
.ends cc_nfet_pair
