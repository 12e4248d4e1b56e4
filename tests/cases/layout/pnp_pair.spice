* Test cell (e): two pnp_05v5, one of each fixed size; layout tests/cases/layout/pnp_pair.py
.subckt pnp_pair e1 e2 b vss
XQ1 vss b e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2 vss b e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pnp_pair
