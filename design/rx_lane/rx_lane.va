// rx_lane.va -- behavioural (Verilog-A) model of the Ibris receiver lane `rx_lane` (Ibris, issue 6).
//
// A bench-side / user-side view of the lane for system simulation: it is NOT part of the signed-off lane and
// no design cell instantiates it. Pins: the same names and order as `.subckt rx_lane` (design/rx_lane/rx_lane.sym).
// The equations live here; every parameter default comes from the generated file rx_lane_params.vams
// (written by `python -m ibris.vamodel extract` from simulations of the transistor lane at typ) -- the one
// source of the values. What the model covers and does not: docs/vamodel.md.
// Compile: openvaf design/rx_lane/rx_lane.va -o build/vamodel/rx_lane.osdi   (make vamodel does it)
//
// Signal path (all differential quantities in volts, internal state nodes are normalised RC sections):
//   vid = V(inp,inn) - vos
//   CTLE   H(s) = A(code) g(cm) (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)), boost code from bst1/bst2,
//          times a first-order Pade delay td(code) (the phase of the higher poles), the zero's
//          high-frequency ratio r = wp1/wz scaled by r(cm); then a tanh limit vlim_ctle
//   trim   os0..os3 weights (per sign, os4 high: units sink from outp) as an offset at the latch input
//   latch  vlim_lat tanh(g_lat v / vlim_lat), one pole fp_lat and a Pade delay td_lat
//   out    decision -> two re-limiting RC stages -> output edge RC; delays tpd_r/tpd_f (latch crossing to
//          out at VDD/2) and 20-80 % edges tr_out/tf_out; out has the input's polarity, outb its complement
//   dcc_en the corrector as ideal in its range: the rise/fall delay skew (pulse-width distortion) is removed
//          up to +-dcc_range; beyond it the excess remains. Its lock transient is not modelled.
//   pd     signal path off, outputs at their power-down levels, supply current i_pd

`include "disciplines.vams"
`include "constants.vams"
`include "rx_lane_params.vams"

// piecewise-linear interpolation over the CM knots 0.0, 0.1, ... 1.8 V as a sum of hat functions
`define HAT(k, y) (y) * max(0.0, 1.0 - abs(xcm - 0.1 * (k)) / 0.1)

module rx_lane(vdd, vss, inp, inn, bst1, bst2, os0, os1, os2, os3, os4, pd, dcc_en,
               out, outb, ctle_outp, ctle_outn, lat_outp, lat_outn, vdcc);
    inout vdd, vss;
    input inp, inn, bst1, bst2, os0, os1, os2, os3, os4, pd, dcc_en;
    output out, outb, ctle_outp, ctle_outn, lat_outp, lat_outn, vdcc;
    electrical vdd, vss, inp, inn, bst1, bst2, os0, os1, os2, os3, os4, pd, dcc_en;
    electrical out, outb, ctle_outp, ctle_outn, lat_outp, lat_outn, vdcc;
    electrical na, nc, nt, nl, nlt, nd1, nd2, ne; // internal states: CTLE poles and delay, latch pole and
                                                  // delay, output chain

    // ---- CTLE: DC gain (V/V), zero and poles (Hz) per boost code (bst1 bst2)
    parameter real a_00 = `VA_A_00;   parameter real fz_00 = `VA_FZ_00;
    parameter real fp1_00 = `VA_FP1_00; parameter real fp2_00 = `VA_FP2_00;
    parameter real td_00 = `VA_TD_00;  // excess delay (s): the higher poles' phase, as a Pade delay
    parameter real a_10 = `VA_A_10;   parameter real fz_10 = `VA_FZ_10;
    parameter real fp1_10 = `VA_FP1_10; parameter real fp2_10 = `VA_FP2_10;
    parameter real td_10 = `VA_TD_10;  // excess delay (s): the higher poles' phase, as a Pade delay
    parameter real a_11 = `VA_A_11;   parameter real fz_11 = `VA_FZ_11;
    parameter real fp1_11 = `VA_FP1_11; parameter real fp2_11 = `VA_FP2_11;
    parameter real td_11 = `VA_TD_11;  // excess delay (s): the higher poles' phase, as a Pade delay
    parameter real a_01 = `VA_A_01;   parameter real fz_01 = `VA_FZ_01;
    parameter real fp1_01 = `VA_FP1_01; parameter real fp2_01 = `VA_FP2_01;
    parameter real td_01 = `VA_TD_01;  // excess delay (s): the higher poles' phase, as a Pade delay
    // input common mode: DC-gain ratio g(cm) and zero-ratio factor r(cm) vs CM 0.9 V, knots 0.0..1.8 V
    parameter real g00 = `VA_G00; parameter real g01 = `VA_G01; parameter real g02 = `VA_G02;
    parameter real g03 = `VA_G03; parameter real g04 = `VA_G04; parameter real g05 = `VA_G05;
    parameter real g06 = `VA_G06; parameter real g07 = `VA_G07; parameter real g08 = `VA_G08;
    parameter real g09 = `VA_G09; parameter real g10 = `VA_G10; parameter real g11 = `VA_G11;
    parameter real g12 = `VA_G12; parameter real g13 = `VA_G13; parameter real g14 = `VA_G14;
    parameter real g15 = `VA_G15; parameter real g16 = `VA_G16; parameter real g17 = `VA_G17;
    parameter real g18 = `VA_G18;
    parameter real r00 = `VA_R00; parameter real r01 = `VA_R01; parameter real r02 = `VA_R02;
    parameter real r03 = `VA_R03; parameter real r04 = `VA_R04; parameter real r05 = `VA_R05;
    parameter real r06 = `VA_R06; parameter real r07 = `VA_R07; parameter real r08 = `VA_R08;
    parameter real r09 = `VA_R09; parameter real r10 = `VA_R10; parameter real r11 = `VA_R11;
    parameter real r12 = `VA_R12; parameter real r13 = `VA_R13; parameter real r14 = `VA_R14;
    parameter real r15 = `VA_R15; parameter real r16 = `VA_R16; parameter real r17 = `VA_R17;
    parameter real r18 = `VA_R18;
    parameter real vlim_ctle = `VA_VLIM_CTLE;     // CTLE differential output limit (V)
    parameter real kcm_ctle = `VA_KCM_CTLE;       // CTLE output common mode / VDD
    parameter real cin = `VA_CIN;                 // input capacitance per pin to vss (F)
    parameter real vos = `VA_VOS;                 // input-referred offset (V); mismatch is not modelled: set it
    // ---- offset trim: volts at the latch input per os0..os3 unit, os4 high (p) and low (n)
    parameter real tp0 = `VA_TP0; parameter real tp1 = `VA_TP1; parameter real tp2 = `VA_TP2;
    parameter real tp3 = `VA_TP3;
    parameter real tn0 = `VA_TN0; parameter real tn1 = `VA_TN1; parameter real tn2 = `VA_TN2;
    parameter real tn3 = `VA_TN3;
    // ---- latch gain stage
    parameter real g_lat = `VA_G_LAT;             // small-signal gain (V/V)
    parameter real fp_lat = `VA_FP_LAT;           // pole (Hz)
    parameter real td_lat = `VA_TD_LAT;           // excess delay (s), Pade
    parameter real vlim_lat = `VA_VLIM_LAT;       // differential output limit (V)
    parameter real kcm_lat = `VA_KCM_LAT;         // output common mode / VDD
    // ---- CMOS output
    parameter real tpd_r = `VA_TPD_R;             // latch zero crossing to out rising through VDD/2 (s)
    parameter real tpd_f = `VA_TPD_F;             // ... falling (s)
    parameter real tr_out = `VA_TR_OUT;           // out 20-80 % rise (s) at the bench's 20 fF load
    parameter real tf_out = `VA_TF_OUT;           // out 80-20 % fall (s)
    parameter real rout = 50.0;                   // output resistance (ohm) beyond the intrinsic edge
    parameter real v_dec = 5e-3;                  // decision sensitivity at the converter input (V)
    // ---- corrector, power
    parameter real dcc_range = `VA_DCC_RANGE;     // pulse-width skew the corrector removes (s)
    parameter real i_on = `VA_I_ON;               // supply current, on, PRBS7 at 800 Mb/s (A)
    parameter real i_pd = `VA_I_PD;               // supply current, pd high (A)
    parameter real kout_pd = `VA_KOUT_PD;         // out / VDD at pd (outb the complement)
    parameter real kctle_pd = `VA_KCTLE_PD;       // ctle_outp/n / VDD at pd
    parameter real klat_pd = `VA_KLAT_PD;         // lat_outp/n / VDD at pd
    parameter real kvdcc = 0.6;                   // vdcc / VDD (the corrector's reference; its loop is not modelled)

    real vd, xcm, hi_th, wb1, wb2, w00, w10, w11, w01, pdw, on, enw;
    real a0, wz, wp1, wp2, td, gcm, rcm, r, u, x1, vct, vlat;
    real s4, vtrim, vlat_s, wl, y0, y1, y2, dir, tau, tau_r, tau_f, tpr, tpf, skew, corr, ro;
    real C0, G;

    analog function real lg;                      // logic level of a pin: 0..1, smooth around VDD/2
        input v, vh;
        real v, vh;
        lg = 0.5 * (1.0 + tanh((v - vh) / (0.05 * vh + 1e-3)));
    endfunction

    analog function real clip;
        input x, lo, hi;
        real x, lo, hi;
        clip = min(max(x, lo), hi);
    endfunction

    analog begin
        C0 = 1e-12;                               // state capacitance of the normalised sections
        G = 20.0;                                 // re-limiting gain of the output chain stages
        vd = V(vdd, vss);
        hi_th = 0.5 * max(vd, 0.1);
        xcm = clip(0.5 * (V(inp, vss) + V(inn, vss)), 0.0, 1.8);
        wb1 = lg(V(bst1, vss), hi_th);  wb2 = lg(V(bst2, vss), hi_th);
        w00 = (1 - wb1) * (1 - wb2);  w10 = wb1 * (1 - wb2);  w11 = wb1 * wb2;  w01 = (1 - wb1) * wb2;
        pdw = lg(V(pd, vss), hi_th);
        on = 1.0 - pdw;
        enw = lg(V(dcc_en, vss), hi_th) * on;

        // ---- CTLE
        a0 = w00 * a_00 + w10 * a_10 + w11 * a_11 + w01 * a_01;
        wz = `M_TWO_PI * (w00 * fz_00 + w10 * fz_10 + w11 * fz_11 + w01 * fz_01);
        wp1 = `M_TWO_PI * (w00 * fp1_00 + w10 * fp1_10 + w11 * fp1_11 + w01 * fp1_01);
        wp2 = `M_TWO_PI * (w00 * fp2_00 + w10 * fp2_10 + w11 * fp2_11 + w01 * fp2_01);
        td = max(w00 * td_00 + w10 * td_10 + w11 * td_11 + w01 * td_01, 1e-15);
        gcm = `HAT(0, g00) + `HAT(1, g01) + `HAT(2, g02) + `HAT(3, g03) + `HAT(4, g04) + `HAT(5, g05)
            + `HAT(6, g06) + `HAT(7, g07) + `HAT(8, g08) + `HAT(9, g09) + `HAT(10, g10) + `HAT(11, g11)
            + `HAT(12, g12) + `HAT(13, g13) + `HAT(14, g14) + `HAT(15, g15) + `HAT(16, g16)
            + `HAT(17, g17) + `HAT(18, g18);
        rcm = `HAT(0, r00) + `HAT(1, r01) + `HAT(2, r02) + `HAT(3, r03) + `HAT(4, r04) + `HAT(5, r05)
            + `HAT(6, r06) + `HAT(7, r07) + `HAT(8, r08) + `HAT(9, r09) + `HAT(10, r10) + `HAT(11, r11)
            + `HAT(12, r12) + `HAT(13, r13) + `HAT(14, r14) + `HAT(15, r15) + `HAT(16, r16)
            + `HAT(17, r17) + `HAT(18, r18);
        r = wp1 / wz * rcm;                       // high-frequency / DC ratio of the zero's section
        u = V(inp, inn) - vos;
        I(na) <+ C0 * wp1 * (V(na) - u);          // the first pole
        I(na) <+ C0 * ddt(V(na));
        x1 = on * a0 * gcm * (r * u + (1.0 - r) * V(na));
        I(nc) <+ C0 * wp2 * (V(nc) - x1);         // the second pole
        I(nc) <+ C0 * ddt(V(nc));
        I(nt) <+ C0 * 2.0 / td * (V(nt) - V(nc));  // Pade delay: (1 - s td/2)/(1 + s td/2) = 2 lp - 1
        I(nt) <+ C0 * ddt(V(nt));
        vct = vlim_ctle * tanh((2.0 * V(nt) - V(nc)) / vlim_ctle);

        // ---- offset trim (sign-magnitude; os4 high sinks from outp: a negative offset at the latch input)
        s4 = lg(V(os4, vss), hi_th);
        vtrim = -s4 * (tp0 * lg(V(os0, vss), hi_th) + tp1 * lg(V(os1, vss), hi_th)
                       + tp2 * lg(V(os2, vss), hi_th) + tp3 * lg(V(os3, vss), hi_th))
                + (1 - s4) * (tn0 * lg(V(os0, vss), hi_th) + tn1 * lg(V(os1, vss), hi_th)
                       + tn2 * lg(V(os2, vss), hi_th) + tn3 * lg(V(os3, vss), hi_th));

        // ---- latch gain stage: limiting transconductance into its RC pole
        wl = `M_TWO_PI * fp_lat;
        vlat_s = on * vlim_lat * tanh(g_lat * (vct + on * vtrim) / vlim_lat);
        I(nl) <+ C0 * wl * (V(nl) - vlat_s);
        I(nl) <+ C0 * ddt(V(nl));
        I(nlt) <+ C0 * 2.0 / max(td_lat, 1e-15) * (V(nlt) - V(nl));
        I(nlt) <+ C0 * ddt(V(nlt));
        vlat = 2.0 * V(nlt) - V(nl);

        // ---- converter and CMOS output: decision, two re-limiting stages, output edge.
        // A stage following a step crosses its midpoint after tau*ln2, and a single RC edge takes tau*ln4
        // from 20 to 80 %: the edge sets the last stage's tau, the rest of the delay is split over the two.
        skew = tpd_r - tpd_f;
        corr = enw * clip(skew, -dcc_range, dcc_range);   // the corrector, ideal inside its range
        tpr = tpd_r - 0.5 * corr;
        tpf = tpd_f + 0.5 * corr;
        y0 = tanh(vlat / v_dec);
        tau_r = max((tpr - tr_out / 2.0) / (2 * ln(2.0)), 1e-12);   // tr_out/ln4*ln2 = tr_out/2
        tau_f = max((tpf - tf_out / 2.0) / (2 * ln(2.0)), 1e-12);
        dir = 0.5 * (1 + tanh((y0 - V(nd1)) / 0.05));
        tau = tau_f + (tau_r - tau_f) * dir;
        I(nd1) <+ C0 * (V(nd1) - y0) / tau;
        I(nd1) <+ C0 * ddt(V(nd1));
        y1 = tanh(G * V(nd1));
        dir = 0.5 * (1 + tanh((y1 - V(nd2)) / 0.05));
        tau = tau_f + (tau_r - tau_f) * dir;
        I(nd2) <+ C0 * (V(nd2) - y1) / tau;
        I(nd2) <+ C0 * ddt(V(nd2));
        y2 = tanh(G * V(nd2));
        dir = 0.5 * (1 + tanh((y2 - V(ne)) / 0.05));
        tau = (tf_out + (tr_out - tf_out) * dir) / ln(4.0);
        I(ne) <+ C0 * (V(ne) - y2) / tau;
        I(ne) <+ C0 * ddt(V(ne));

        ro = max(rout, 1e-3);
        I(out, vss) <+ (V(out, vss) - vd * (on * 0.5 * (1 + V(ne)) + pdw * kout_pd)) / ro;
        I(outb, vss) <+ (V(outb, vss) - vd * (on * 0.5 * (1 - V(ne)) + pdw * (1 - kout_pd))) / ro;
        I(ctle_outp, vss) <+ (V(ctle_outp, vss) - (vd * (on * kcm_ctle + pdw * kctle_pd) + 0.5 * vct)) / ro;
        I(ctle_outn, vss) <+ (V(ctle_outn, vss) - (vd * (on * kcm_ctle + pdw * kctle_pd) - 0.5 * vct)) / ro;
        I(lat_outp, vss) <+ (V(lat_outp, vss) - (vd * (on * kcm_lat + pdw * klat_pd) + 0.5 * vlat)) / ro;
        I(lat_outn, vss) <+ (V(lat_outn, vss) - (vd * (on * kcm_lat + pdw * klat_pd) - 0.5 * vlat)) / ro;
        I(vdcc, vss) <+ (V(vdcc, vss) - kvdcc * vd) / 1e4;

        // ---- input pins and supply
        I(inp, vss) <+ ddt(cin * V(inp, vss));
        I(inn, vss) <+ ddt(cin * V(inn, vss));
        I(vdd, vss) <+ on * i_on + pdw * i_pd;
    end
endmodule
