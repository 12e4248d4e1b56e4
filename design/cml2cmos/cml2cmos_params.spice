* cml2cmos default sizes (um). Owned by the sizing optimiser.
* c2c_cw : MIM coupling cap side (W=L)          c2c_rb : res_high_po_0p35 bias resistor length
* c2c_cd : MIM decoupling side on the bias nodes u, w
* c2c_rd : VDD/2 divider resistor length (each)
* c2c_wnd/c2c_wpd : bias-amplifier driver, 8-high stack at L=c2c_l1 (sets the vdcc gain G;
*                    wpd/wnd a little above INV1's ratio: symmetric vdcc range)
* c2c_wnr/c2c_wpr : 4-high stacked replica load (keep the ratio and L of INV1)
* c2c_l1 : L of INV1, INV2 and the replica;  c2c_wn1/wp1, c2c_wn2/wp2 : INV1, INV2
* c2c_wnx/wpx/lx : weak cross-coupled pair;  c2c_wn3..6 / wp3..6 : INV3 and output buffers
.param c2c_cw=7 c2c_rb=300 c2c_rd=150 c2c_cd=7
.param c2c_wnd=0.42 c2c_wpd=1.5
.param c2c_l1=0.15 c2c_wn1=0.42 c2c_wp1=1 c2c_wnr=0.42 c2c_wpr=1
.param c2c_wn2=0.42 c2c_wp2=1
.param c2c_wnx=0.42 c2c_wpx=0.42 c2c_lx=0.3
.param c2c_wn3=0.42 c2c_wp3=1 c2c_wn4=0.42 c2c_wp4=1 c2c_wn6=1 c2c_wp6=2.4
