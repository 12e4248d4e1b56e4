* Test cell (c): res_high_po divider in three widths; layout tests/cases/layout/res_div.py
.subckt res_div top mid bot vss
XR1 top mid vss sky130_fd_pr__res_high_po_0p69 L=12
XR2 mid bot vss sky130_fd_pr__res_high_po_1p41 L=6
XR3 mid bot vss sky130_fd_pr__res_high_po_0p35 L=3
XR4 mid bot vss sky130_fd_pr__res_high_po_0p35 L=3
.ends res_div
