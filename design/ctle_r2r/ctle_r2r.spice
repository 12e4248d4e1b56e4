* ctle_r2r -- rail-to-rail CTLE: complementary n/p input pairs behind passive dividers, split tails with
* source degeneration Rs||Cs and three boost trim codes, summed in a folded cascode with a resistive load
* and common-mode feedback. Equations and the reasons for each choice: docs/hand_analysis.md.
* Sizes are parameters (prefix ctle_) set by the one generated parameter file, design/params.spice.
*
* Pins: vdd vss | inp inn: lane inputs | outp outn: to the latch | bst1 bst2: boost code (CMOS levels;
* 00 = low, 10 = nominal, 11 = high) | ibias: bias current sunk into the cell (10 uA nominal).
.subckt ctle_r2r vdd vss inp inn outp outn bst1 bst2 ibias

* ---------------------------------------------------------------- local bias, mirrored from ibias
* One diode sets vbn; every nfet source mirrors it by W at L=ctle_lb. A mirror leg into a pfet diode
* sets vbp for the p-side sources. Cascode gates come from weak (long, narrow) diodes: their larger
* |Vgs| leaves ~Vdsat across the sources under the cascodes.
XMB0  ibias ibias vss vss sky130_fd_pr__nfet_01v8 W={ctle_wb} L={ctle_lb} nf=1
XMB1  vbp   ibias vss vss sky130_fd_pr__nfet_01v8 W={ctle_wb} L={ctle_lb} nf=1
XMB2  vbp   vbp   vdd vdd sky130_fd_pr__pfet_01v8 W={ctle_wbp} L={ctle_lb} nf=1
XMB3  vbnc  vbp   vdd vdd sky130_fd_pr__pfet_01v8 W={ctle_wbp} L={ctle_lb} nf=1
XMB4  vbnc  vbnc  vss vss sky130_fd_pr__nfet_01v8 W={ctle_wcb} L={ctle_lcb} nf=1
XMB5  vbpc  ibias vss vss sky130_fd_pr__nfet_01v8 W={ctle_wb} L={ctle_lb} nf=1
XMB6  vbpc  vbpc  vdd vdd sky130_fd_pr__pfet_01v8 W={ctle_wcbp} L={ctle_lcbp} nf=1

* ---------------------------------------------------------------- input dividers (section 3)
* n side: gate = a_n*in + (1-a_n)*vdd; p side: gate = a_p*in. MIM across the input legs compensates
* the gate capacitance and then some: a gm-independent shelf that fills the crossover dip. Legs are 1.41 um
* wide: their mismatch becomes offset as (VDD - Vin)*delta(a), and matching needs area whatever R is.
XRIN1 inp gn1 vss sky130_fd_pr__res_high_po_1p41 L={ctle_l_rin_n}
XRIN2 inn gn2 vss sky130_fd_pr__res_high_po_1p41 L={ctle_l_rin_n}
XRUP1 vdd gn1 vss sky130_fd_pr__res_high_po_1p41 L={ctle_l_rup_n}
XRUP2 vdd gn2 vss sky130_fd_pr__res_high_po_1p41 L={ctle_l_rup_n}
XCIN1 inp gn1 sky130_fd_pr__cap_mim_m3_1 W={ctle_w_cin_n} L={ctle_w_cin_n} MF=1
XCIN2 inn gn2 sky130_fd_pr__cap_mim_m3_1 W={ctle_w_cin_n} L={ctle_w_cin_n} MF=1
XRIP1 inp gp1 vss sky130_fd_pr__res_high_po_1p41 L={ctle_l_rin_p}
XRIP2 inn gp2 vss sky130_fd_pr__res_high_po_1p41 L={ctle_l_rin_p}
XRDN1 gp1 vss vss sky130_fd_pr__res_high_po_1p41 L={ctle_l_rdn_p}
XRDN2 gp2 vss vss sky130_fd_pr__res_high_po_1p41 L={ctle_l_rdn_p}
XCIP1 inp gp1 sky130_fd_pr__cap_mim_m3_1 W={ctle_w_cin_p} L={ctle_w_cin_p} MF=1
XCIP2 inn gp2 sky130_fd_pr__cap_mim_m3_1 W={ctle_w_cin_p} L={ctle_w_cin_p} MF=1
* switched slice of the over-compensation: off at code 0, whose boost must stay below 2 dB even though
* the shelf alone gives ~2 dB; the switch (a transmission gate: the gates swing from ~0.1 V to VDD)
* sits at the gate (a DC node), the bleed resistor keeps the
* floating plate's DC defined while the switch is open.
XCBN1 inp cbn1 sky130_fd_pr__cap_mim_m3_1 W={ctle_w_cb_n} L={ctle_w_cb_n} MF=1
XCBN2 inn cbn2 sky130_fd_pr__cap_mim_m3_1 W={ctle_w_cb_n} L={ctle_w_cb_n} MF=1
XSBN1 gn1 eny cbn1 vdd sky130_fd_pr__pfet_01v8 W={ctle_wswc} L=0.15 nf=1
XSBN2 gn2 eny cbn2 vdd sky130_fd_pr__pfet_01v8 W={ctle_wswc} L=0.15 nf=1
XSBN3 gn1 enyb cbn1 vss sky130_fd_pr__nfet_01v8 W={ctle_wswc} L=0.15 nf=1
XSBN4 gn2 enyb cbn2 vss sky130_fd_pr__nfet_01v8 W={ctle_wswc} L=0.15 nf=1
XRBN1 cbn1 gn1 vss sky130_fd_pr__res_high_po_0p35 L={ctle_l_bleed}
XRBN2 cbn2 gn2 vss sky130_fd_pr__res_high_po_0p35 L={ctle_l_bleed}
XCBP1 inp cbp1 sky130_fd_pr__cap_mim_m3_1 W={ctle_w_cb_p} L={ctle_w_cb_p} MF=1
XCBP2 inn cbp2 sky130_fd_pr__cap_mim_m3_1 W={ctle_w_cb_p} L={ctle_w_cb_p} MF=1
XSBP1 gp1 enyb cbp1 vss sky130_fd_pr__nfet_01v8 W={ctle_wswc} L=0.15 nf=1
XSBP2 gp2 enyb cbp2 vss sky130_fd_pr__nfet_01v8 W={ctle_wswc} L=0.15 nf=1
XSBP3 gp1 eny cbp1 vdd sky130_fd_pr__pfet_01v8 W={ctle_wswc} L=0.15 nf=1
XSBP4 gp2 eny cbp2 vdd sky130_fd_pr__pfet_01v8 W={ctle_wswc} L=0.15 nf=1
XRBP1 cbp1 gp1 vss sky130_fd_pr__res_high_po_0p35 L={ctle_l_bleed}
XRBP2 cbp2 gp2 vss sky130_fd_pr__res_high_po_0p35 L={ctle_l_bleed}

* ---------------------------------------------------------------- n pair, split tails, Rs||Cs, trim
XMN1  dn1 gn1 sn1 vss sky130_fd_pr__nfet_01v8 W={ctle_wn} L={ctle_lnp} nf={ctle_nfn}
XMN2  dn2 gn2 sn2 vss sky130_fd_pr__nfet_01v8 W={ctle_wn} L={ctle_lnp} nf={ctle_nfn}
XMTN1 sn1 ibias vss vss sky130_fd_pr__nfet_01v8 W={ctle_wtn} L={ctle_lb} nf=1
XMTN2 sn2 ibias vss vss sky130_fd_pr__nfet_01v8 W={ctle_wtn} L={ctle_lb} nf=1
* main Rs (the high-boost value) in two halves: the middle is an AC ground
XRSN1 sn1 rsn_m vss sky130_fd_pr__res_high_po_0p69 L={ctle_l_rs_n}
XRSN2 rsn_m sn2 vss sky130_fd_pr__res_high_po_0p69 L={ctle_l_rs_n}
XCSN  sn1 sn2 sky130_fd_pr__cap_mim_m3_1 W={ctle_w_cs_n} L={ctle_w_cs_n} MF=1
* shunt branches; their switch sits at the branch middle (AC ground), so its capacitance is harmless
XRXN1 sn1 xn1 vss sky130_fd_pr__res_high_po_0p69 L={ctle_l_rx_n}
XSXN  xn1 enx xn2 vss sky130_fd_pr__nfet_01v8 W={ctle_wsw} L=0.15 nf=1
XRXN2 xn2 sn2 vss sky130_fd_pr__res_high_po_0p69 L={ctle_l_rx_n}
XRYN1 sn1 yn1 vss sky130_fd_pr__res_high_po_0p69 L={ctle_l_ry_n}
XSYN  yn1 eny yn2 vss sky130_fd_pr__nfet_01v8 W={ctle_wsw} L=0.15 nf=1
XRYN2 yn2 sn2 vss sky130_fd_pr__res_high_po_0p69 L={ctle_l_ry_n}

* ---------------------------------------------------------------- p pair (bulk = own source: no body effect)
XMP1  dp1 gp1 sp1 sp1 sky130_fd_pr__pfet_01v8 W={ctle_wp} L={ctle_lpp} nf={ctle_nfp}
XMP2  dp2 gp2 sp2 sp2 sky130_fd_pr__pfet_01v8 W={ctle_wp} L={ctle_lpp} nf={ctle_nfp}
XMTP1 sp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W={ctle_wtp} L={ctle_lb} nf=1
XMTP2 sp2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W={ctle_wtp} L={ctle_lb} nf=1
XRSP1 sp1 rsp_m vss sky130_fd_pr__res_high_po_0p69 L={ctle_l_rs_p}
XRSP2 rsp_m sp2 vss sky130_fd_pr__res_high_po_0p69 L={ctle_l_rs_p}
XCSP  sp1 sp2 sky130_fd_pr__cap_mim_m3_1 W={ctle_w_cs_p} L={ctle_w_cs_p} MF=1
* p-side sources sit anywhere from ~0.8 V to VDD: transmission gates
XRXP1 sp1 xp1 vss sky130_fd_pr__res_high_po_0p69 L={ctle_l_rx_p}
XSXPN xp1 enx xp2 vss sky130_fd_pr__nfet_01v8 W={ctle_wsw} L=0.15 nf=1
XSXPP xp1 enxb xp2 vdd sky130_fd_pr__pfet_01v8 W={ctle_wswp} L=0.15 nf=1
XRXP2 xp2 sp2 vss sky130_fd_pr__res_high_po_0p69 L={ctle_l_rx_p}
XRYP1 sp1 yp1 vss sky130_fd_pr__res_high_po_0p69 L={ctle_l_ry_p}
XSYPN yp1 eny yp2 vss sky130_fd_pr__nfet_01v8 W={ctle_wsw} L=0.15 nf=1
XSYPP yp1 enyb yp2 vdd sky130_fd_pr__pfet_01v8 W={ctle_wswp} L=0.15 nf=1
XRYP2 yp2 sp2 vss sky130_fd_pr__res_high_po_0p69 L={ctle_l_ry_p}

* ---------------------------------------------------------------- trim decode: shunt on = less boost
* X shunt on unless bst2; Y shunt on unless bst1.
XIX1 enx  bst2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XIX2 enx  bst2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XIX3 enxb enx  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XIX4 enxb enx  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XIY1 eny  bst1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XIY2 eny  bst1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XIY3 enyb eny  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XIY4 enyb eny  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1

* ---------------------------------------------------------------- folded cascode summing
* top pfet sources carry the n pair's current plus the cascode current; their gate is the CMFB output
XMPT1 dn1 vcmfb vdd vdd sky130_fd_pr__pfet_01v8 W={ctle_wpt} L={ctle_lb} nf=1
XMPT2 dn2 vcmfb vdd vdd sky130_fd_pr__pfet_01v8 W={ctle_wpt} L={ctle_lb} nf=1
XMPC1 outn vbpc dn1 vdd sky130_fd_pr__pfet_01v8 W={ctle_wpc} L=0.15 nf=1
XMPC2 outp vbpc dn2 vdd sky130_fd_pr__pfet_01v8 W={ctle_wpc} L=0.15 nf=1
* bottom nfet sinks carry the p pair's current plus the cascode current, mirrored from ibias
XMNB1 dp1 ibias vss vss sky130_fd_pr__nfet_01v8 W={ctle_wnb} L={ctle_lb} nf=1
XMNB2 dp2 ibias vss vss sky130_fd_pr__nfet_01v8 W={ctle_wnb} L={ctle_lb} nf=1
XMNC1 outn vbnc dp1 vss sky130_fd_pr__nfet_01v8 W={ctle_wnc} L=0.15 nf=1
XMNC2 outp vbnc dp2 vss sky130_fd_pr__nfet_01v8 W={ctle_wnc} L=0.15 nf=1

* ---------------------------------------------------------------- load RL, common-mode feedback
* RL in two halves per side: the middle node is the output common mode; the CMFB amplifier holds it
* at vdd/2 (a res_high_po divider) by moving the top sources.
XRL1 outp ocm vss sky130_fd_pr__res_high_po_0p35 L={ctle_l_rl}
XRL2 ocm outn vss sky130_fd_pr__res_high_po_0p35 L={ctle_l_rl}
XRR1 vdd vref vss sky130_fd_pr__res_high_po_0p35 L={ctle_l_rref}
XRR2 vref vss vss sky130_fd_pr__res_high_po_0p35 L={ctle_l_rref}
XMC0 ctail ibias vss vss sky130_fd_pr__nfet_01v8 W={ctle_wct} L={ctle_lb} nf=1
XMC1 cd1 ocm  ctail vss sky130_fd_pr__nfet_01v8 W={ctle_wcp} L={ctle_lcp} nf=1
XMC2 vcmfb vref ctail vss sky130_fd_pr__nfet_01v8 W={ctle_wcp} L={ctle_lcp} nf=1
XMC3 cd1 cd1 vdd vdd sky130_fd_pr__pfet_01v8 W={ctle_wcl} L={ctle_lb} nf=1
XMC4 vcmfb cd1 vdd vdd sky130_fd_pr__pfet_01v8 W={ctle_wcl} L={ctle_lb} nf=1
XCC  vcmfb vdd sky130_fd_pr__cap_mim_m3_1 W={ctle_w_ccm} L={ctle_w_ccm} MF=1
.ends ctle_r2r
