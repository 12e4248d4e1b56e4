* Test cell (d): two MIM capacitors; layout tests/cases/layout/mim_pair.py
.subckt mim_pair top1 top2 bot
XC1 top1 bot sky130_fd_pr__cap_mim_m3_1 W=10 L=8 MF=1
XC2 top2 bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
.ends mim_pair
