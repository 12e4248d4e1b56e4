* Test cell (b): pfet mirror 1:1; layout tests/cases/layout/pmirror.py
.subckt pmirror iref iout vdd
XM1 iref iref vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=4
XM2 iout iref vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=4
.ends pmirror
