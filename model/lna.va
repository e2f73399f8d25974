// Behavioural model of the Semquell receive LNA, fitted per corner by semquell/model.py.
`include "disciplines.vams"

module lna(vdd, vss, in, outp, outn, iref, trim0, trim1, trim2, trim3);
    inout vdd, vss, in, outp, outn, iref, trim0, trim1, trim2, trim3;
    electrical vdd, vss, in, outp, outn, iref, trim0, trim1, trim2, trim3;
    electrical dcg, dcs;
    electrical lowin, lowp, lown;    // low-pass copies for the coupling high-passes

    // SUPPLY AND REFERENCE
    parameter real vdd0 = 1.8;                 // supply at which the fit was made
    parameter real iaux0 = 150e-6;             // bias, DAC and followers at code 0
    parameter real iaux1 = 0.0;                // their change per code
    parameter real iref0 = 10e-6;
    parameter real vref0 = 0.7;
    parameter real gref = 1e-4;

    // INPUT NODE
    parameter real vin0 = 0.45;
    parameter real cin = 1e-12;                // M1, M3 and Cc2 against M2's gate
    parameter real gsrc = 1e-5;                // M3 with Rdeg, and the CS input loss

    // COMMON-GATE BRANCH
    parameter real i1 = 88e-6;
    parameter real gm1 = 2e-3;                 // gm + gmb of M1
    parameter real gm1b = 0.0;                 // second-order term, A/V^2
    parameter real gm1c = 0.0;                 // third-order term, A/V^3
    parameter real go1 = 2e-5;
    parameter real cx1 = 0.0;                  // in to dcg
    parameter real rcg = 9e3;
    parameter real cdcg = 0.3e-12;             // M1 drain and R_CG

    // CANCELLING BRANCH, COEFFICIENTS IN CODE
    parameter real i2_0 = 300e-6, i2_1 = 10e-6, i2_2 = 0.0;
    parameter real k2_0 = 5e-3, k2_1 = 0.2e-3, k2_2 = 0.0;      // kc*gm2 from in
    parameter real k2b_0 = 0.0, k2b_1 = 0.0;                     // second order, A/V^2
    parameter real k2c_0 = 0.0, k2c_1 = 0.0;                     // third order, A/V^3
    parameter real go2_0 = 1e-4, go2_1 = 0.0, go2_2 = 0.0;       // ro2 and the bleed
    parameter real tau2 = 6e-6;                // Cc2 against R_b2
    parameter real cx2 = 0.0;                  // in to dcs through Cgd
    parameter real ib_0 = 130e-6, ib_1 = 7e-6;                  // bleed, which tracks the code
    parameter real rcs = 2.6e3;
    parameter real cdcs = 0.3e-12;             // M2 drain, bleed and R_CS

    // FOLLOWERS
    parameter real af1 = 0.8;                  // open-circuit gain from the drain
    parameter real af2 = 0.0;                  // 1/V
    parameter real af3 = 0.0;                  // 1/V^2
    parameter real gof = 5e-3;
    parameter real gof2 = 0.0;                 // A/V^2, the follower's current swing into its load
    parameter real gof3 = 0.0;                 // A/V^3
    parameter real cof = 0.1e-12;
    parameter real cff = 0.0;                  // drain to output through Cgs
    parameter real cinf = 0.1e-12;
    parameter real ginf = 2e-6;                // R_f seen through Cc_f
    parameter real tauf = 1.6e-6;              // Cc_f against R_f
    parameter real voutp0 = 0.35;
    parameter real voutn0 = 0.35;

    // NOISE CURRENT DENSITIES: WHITE IN A^2/Hz, 1/f IN A^2, 1/f^2 IN A^2 Hz
    parameter real sn1 = 0.0, fn1 = 0.0, gn1 = 0.0;                  // M1 and vbcg, from dcg to in
    parameter real sn3 = 0.0, fn3 = 0.0, gn3 = 0.0;                  // M3, Rdeg and vbsrc, at in
    parameter real sn2_0 = 0.0, sn2_1 = 0.0;                         // M2, bleed, R_b2 and vbcs, at dcs
    parameter real fn2_0 = 0.0, fn2_1 = 0.0, gn2_0 = 0.0, gn2_1 = 0.0;
    parameter real snrcg = 0.0, fnrcg = 0.0, gnrcg = 0.0;
    parameter real snrcs = 0.0, fnrcs = 0.0, gnrcs = 0.0;
    parameter real snf = 0.0, fnf = 0.0, gnf = 0.0;                  // each follower, at its output

    real code, x, y, i2, ib, k2, k2b, k2c, go2, vdcg0, vdcs0, hpp, hpn, up, un;

    analog function real level;
        input v, supply;
        real v, supply;
        level = 0.5 * (1.0 + tanh((v - 0.5 * supply) / 0.02));
    endfunction

    analog begin
        // TRIM CODE
        code = level(V(trim0, vss), V(vdd, vss)) + 2.0 * level(V(trim1, vss), V(vdd, vss))
             + 4.0 * level(V(trim2, vss), V(vdd, vss)) + 8.0 * level(V(trim3, vss), V(vdd, vss));
        i2 = i2_0 + i2_1 * code + i2_2 * code * code;
        k2 = k2_0 + k2_1 * code + k2_2 * code * code;
        k2b = k2b_0 + k2b_1 * code;
        k2c = k2c_0 + k2c_1 * code;
        go2 = go2_0 + go2_1 * code + go2_2 * code * code;
        ib = ib_0 + ib_1 * code;
        vdcg0 = vdd0 - rcg * i1;
        vdcs0 = vdd0 - rcs * (i2 - ib);

        // INPUT NODE
        I(in, vss) <+ i1 + gsrc * (V(in, vss) - vin0) + ddt(cin * V(in, vss));
        I(in, vss) <+ white_noise(sn3, "source") + flicker_noise(fn3, 1.0, "source_flicker") + flicker_noise(gn3, 2.0, "source_low");

        // COMMON-GATE BRANCH
        x = vin0 - V(in, vss);
        I(dcg, in) <+ i1 + gm1 * x + gm1b * x * x + gm1c * x * x * x + go1 * (V(dcg, in) - (vdcg0 - vin0));
        I(dcg, in) <+ ddt(cx1 * V(dcg, in));
        I(dcg, in) <+ white_noise(sn1, "m1") + flicker_noise(fn1, 1.0, "m1_flicker") + flicker_noise(gn1, 2.0, "m1_low");
        I(vdd, dcg) <+ V(vdd, dcg) / rcg;
        I(vdd, dcg) <+ white_noise(snrcg, "rcg") + flicker_noise(fnrcg, 1.0, "rcg_flicker") + flicker_noise(gnrcg, 2.0, "rcg_low");
        I(dcg, vss) <+ ginf * V(dcg, lowp) + ddt((cdcg + cinf) * V(dcg, vss));

        // CANCELLING BRANCH
        I(lowin, vss) <+ V(lowin, in) + ddt(tau2 * V(lowin, vss));
        y = V(in, lowin);
        I(dcs, vss) <+ i2 + k2 * y + k2b * y * y + k2c * y * y * y + go2 * (V(dcs, vss) - vdcs0);
        I(dcs, vss) <+ ginf * V(dcs, lown) + ddt((cdcs + cinf) * V(dcs, vss));
        I(dcs, vss) <+ white_noise(sn2_0 + sn2_1 * code, "m2") + flicker_noise(fn2_0 + fn2_1 * code, 1.0, "m2_flicker")
                       + flicker_noise(gn2_0 + gn2_1 * code, 2.0, "m2_low");
        I(in, dcs) <+ ddt(cx2 * V(in, dcs));
        I(vdd, dcs) <+ V(vdd, dcs) / rcs + ib;
        I(vdd, dcs) <+ white_noise(snrcs, "rcs") + flicker_noise(fnrcs, 1.0, "rcs_flicker") + flicker_noise(gnrcs, 2.0, "rcs_low");

        // FOLLOWERS
        // The low-pass nodes carry a unit conductance, so their time constants are tauf and tau2.
        I(lowp, vss) <+ V(lowp, dcg) + ddt(tauf * V(lowp, vss));
        I(lown, vss) <+ V(lown, dcs) + ddt(tauf * V(lown, vss));
        hpp = V(dcg, lowp);
        hpn = V(dcs, lown);
        up = voutp0 + af1 * hpp + af2 * hpp * hpp + af3 * hpp * hpp * hpp - V(outp, vss);
        un = voutn0 + af1 * hpn + af2 * hpn * hpn + af3 * hpn * hpn * hpn - V(outn, vss);
        I(vss, outp) <+ gof * up + gof2 * up * up + gof3 * up * up * up;
        I(vss, outn) <+ gof * un + gof2 * un * un + gof3 * un * un * un;
        I(outp, vss) <+ ddt(cof * V(outp, vss));
        I(outn, vss) <+ ddt(cof * V(outn, vss));
        I(dcg, outp) <+ ddt(cff * V(dcg, outp));
        I(dcs, outn) <+ ddt(cff * V(dcs, outn));
        I(outp, vss) <+ white_noise(snf, "follower_p") + flicker_noise(fnf, 1.0, "follower_p_flicker") + flicker_noise(gnf, 2.0, "follower_p_low");
        I(outn, vss) <+ white_noise(snf, "follower_n") + flicker_noise(fnf, 1.0, "follower_n_flicker") + flicker_noise(gnf, 2.0, "follower_n_low");

        // SUPPLY AND REFERENCE
        I(vdd, vss) <+ iaux0 + iaux1 * code;
        I(iref, vss) <+ iref0 + gref * (V(iref, vss) - vref0);
    end
endmodule
