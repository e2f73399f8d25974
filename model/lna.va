// Behavioural model of the Semquell receive LNA, fitted per corner by semquell/model.py.
`include "disciplines.vams"

module lna(vdd, vss, in, outp, outn, iref, trim0, trim1, trim2, trim3, t1, t2, t3, t4, t5, t6, t7);
    inout vdd, vss, in, outp, outn, iref, trim0, trim1, trim2, trim3, t1, t2, t3, t4, t5, t6, t7;
    electrical vdd, vss, in, outp, outn, iref, trim0, trim1, trim2, trim3, t1, t2, t3, t4, t5, t6, t7;
    electrical dcg, dcs, op, on;
    electrical lowin, lowg, lows;    // low-pass copies for the coupling high-passes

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
    parameter real span1 = 0.06;               // V, reach of M1's cubic

    // CANCELLING BRANCH, COEFFICIENTS IN CODE
    parameter real i2_0 = 300e-6, i2_1 = 10e-6, i2_2 = 0.0;
    parameter real k2_0 = 5e-3, k2_1 = 0.2e-3, k2_2 = 0.0;      // kc*gm2 from in
    parameter real k2b_0 = 0.0, k2b_1 = 0.0, k2b_2 = 0.0, k2b_3 = 0.0;   // second order, A/V^2
    parameter real k2c_0 = 0.0, k2c_1 = 0.0, k2c_2 = 0.0, k2c_3 = 0.0;   // third order, A/V^3
    parameter real span2 = 0.06;               // V, reach of M2's cubic
    parameter real go2_0 = 1e-4, go2_1 = 0.0, go2_2 = 0.0;       // ro2 and the bleed
    parameter real tau2 = 6e-6;                // Cc2 against R_b2
    parameter real cx2 = 0.0;                  // in to dcs through Cgd
    parameter real ib_0 = 130e-6, ib_1 = 7e-6;                  // bleed, which tracks the code
    parameter real rcs = 2.6e3;
    parameter real cdcs = 0.3e-12;             // M2 drain, bleed and R_CS
    parameter real vbleed = 0.05;              // the bleed's knee below vdd

    // TIME-GAIN STAGE, ONE VALUE PER STEP WHERE NUMBERED
    parameter real taug = 1.4e-6;              // coupling capacitor against the gate resistor
    parameter real gint = 2e-6;                // gate resistor seen through the coupling, at each drain
    parameter real cint = 0.1e-12;             // the pair's gate through the coupling, at each drain
    parameter real cinx = 0.0;                 // dcg to dcs through the pair
    parameter real gt0 = 3.2e-4, gt1 = 2.3e-4, gt2 = 1.6e-4, gt3 = 1.1e-4;   // differential transconductance, A/V
    parameter real gt4 = 8e-5, gt5 = 5.7e-5, gt6 = 4e-5, gt7 = 2.9e-5;
    parameter real gtb0 = 0.0, gtb1 = 0.0, gtb2 = 0.0, gtb3 = 0.0, gtb4 = 0.0, gtb5 = 0.0, gtb6 = 0.0, gtb7 = 0.0;   // A/V^2
    parameter real gtc0 = 0.0, gtc1 = 0.0, gtc2 = 0.0, gtc3 = 0.0, gtc4 = 0.0, gtc5 = 0.0, gtc6 = 0.0, gtc7 = 0.0;   // A/V^3
    parameter real gtd0 = 0.0, gtd1 = 0.0, gtd2 = 0.0, gtd3 = 0.0, gtd4 = 0.0, gtd5 = 0.0, gtd6 = 0.0, gtd7 = 0.0;   // A/V^4
    parameter real gte0 = 0.0, gte1 = 0.0, gte2 = 0.0, gte3 = 0.0, gte4 = 0.0, gte5 = 0.0, gte6 = 0.0, gte7 = 0.0;   // A/V^5
    parameter real gtf0 = 0.0, gtf1 = 0.0, gtf2 = 0.0, gtf3 = 0.0, gtf4 = 0.0, gtf5 = 0.0, gtf6 = 0.0, gtf7 = 0.0;   // A/V^6
    parameter real gtg0 = 0.0, gtg1 = 0.0, gtg2 = 0.0, gtg3 = 0.0, gtg4 = 0.0, gtg5 = 0.0, gtg6 = 0.0, gtg7 = 0.0;   // A/V^7
    parameter real spant0 = 0.25, spant1 = 0.35, spant2 = 0.5, spant3 = 0.6;    // V, reach of the polynomial
    parameter real spant4 = 0.75, spant5 = 0.8, spant6 = 0.85, spant7 = 0.9;
    parameter real imax0 = 100e-6, imax1 = 100e-6, imax2 = 100e-6, imax3 = 100e-6;  // largest differential current
    parameter real imax4 = 100e-6, imax5 = 100e-6, imax6 = 100e-6, imax7 = 100e-6;
    parameter real gcm = 0.0;                  // common-mode transconductance, A/V
    parameter real ccm = 0.0;                  // its capacitive part
    parameter real itl = 100e-6;               // each tail
    parameter real got = 3.4e-4;               // load and cascode at op and at on
    parameter real cot = 0.1e-12;

    // FOLLOWERS
    parameter real af1 = 0.8;                  // open-circuit gain from the gate
    parameter real af2 = 0.0;                  // 1/V
    parameter real af3 = 0.0;                  // 1/V^2
    parameter real gof = 5e-3;
    parameter real gof2 = 0.0;                 // A/V^2, the follower's current swing into its load
    parameter real gof3 = 0.0;                 // A/V^3
    parameter real isf = 250e-6;               // sink current, the most a follower can pull down
    parameter real spanf = 0.6;                // V, reach of the gain's cubic
    parameter real spano = 0.09;               // V, reach of the output's cubic
    parameter real cof = 0.1e-12;
    parameter real cff = 0.0;                  // gate to output through Cgs
    parameter real cinf = 0.1e-12;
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
    parameter real snt = 0.0, fnt = 0.0, gnt = 0.0;                  // time-gain stage at step 0, op to on
    parameter real rnt1 = 1.0, rnt2 = 1.0, rnt3 = 1.0, rnt4 = 1.0;   // its density at each step against step 0
    parameter real rnt5 = 1.0, rnt6 = 1.0, rnt7 = 1.0;

    real code, x, y, i2, ib, k2, k2b, k2c, go2, vdcg0, vdcs0, up, un;
    real reach1, reach2, reachf, reacho, levelp, leveln;
    real step, gt, rnt, vd, vc, ix, vop0, spant, imax;
    real gtb, gtc, gtd, gte, gtf, gtg;

    analog function real level;
        input v, supply;
        real v, supply;
        level = 0.5 * (1.0 + tanh((v - 0.5 * supply) / 0.02));
    endfunction

    // A parameter given once for each step, at step s. Each change is a rise 0.05 steps wide
    // halfway between two steps, so every whole step gets its own value and s can move smoothly.
    analog function real per_step;
        input s, v0, v1, v2, v3, v4, v5, v6, v7;
        real s, v0, v1, v2, v3, v4, v5, v6, v7;
        begin
            per_step = v0 + (v1 - v0) * rise(s - 0.5) + (v2 - v1) * rise(s - 1.5) + (v3 - v2) * rise(s - 2.5)
                     + (v4 - v3) * rise(s - 3.5) + (v5 - v4) * rise(s - 4.5) + (v6 - v5) * rise(s - 5.5)
                     + (v7 - v6) * rise(s - 6.5);
        end
    endfunction

    analog function real rise;
        input s;
        real s;
        rise = 0.5 * (1.0 + tanh(s / 0.05));
    endfunction

    // u within +-1 by u / (1 + u^8)^(1/8). The stage's fit takes its sweeps back through this
    // limiter, so the two together follow the sweep up to the fit's reach.
    analog function real clip;
        input u;
        real u;
        clip = u / pow(1.0 + pow(u, 8), 0.125);
    endfunction

    // A smooth max(v, 0), of width w
    analog function real floor0;
        input v, w;
        real v, w;
        floor0 = w * (max(v / w, 0.0) + ln(1.0 + exp(-abs(v / w))));
    endfunction

    analog function real band;
        input v, high, w;
        real v, high, w;
        band = floor0(v, w) - floor0(v - high, w);
    endfunction

    // Half-width about zero within which a1 + 2 a2 s + 3 a3 s^2 stays above a1/2, at most widest
    analog function real reach;
        input a1, a2, a3, widest;
        real a1, a2, a3, widest;
        real discriminant;
        begin
            reach = widest;
            discriminant = 4.0 * a2 * a2 - 6.0 * a3 * a1;
            if (a3 != 0.0 && discriminant >= 0.0) begin
                reach = min(reach, abs((-2.0 * a2 + sqrt(discriminant)) / (6.0 * a3)));
                reach = min(reach, abs((-2.0 * a2 - sqrt(discriminant)) / (6.0 * a3)));
            end else if (a3 == 0.0 && a2 != 0.0) begin
                reach = min(reach, abs(a1 / (4.0 * a2)));
            end
        end
    endfunction

    // The fitted cubic a1 v + a2 v^2 + a3 v^3 within +-span, continued at slope a1 beyond it.
    // The argument is limited by v / (1 + (v/span)^4)^(1/4), whose series has no v^2 or v^3
    // term, so the small-signal gain, HD2 and HD3 at low level are those of the cubic.
    analog function real cubic;
        input v, a1, a2, a3, span;
        real v, a1, a2, a3, span;
        real q, s;
        begin
            q = (v / span) * (v / span);
            s = v / sqrt(sqrt(1.0 + q * q));
            cubic = a1 * v + a2 * s * s + a3 * s * s * s;
        end
    endfunction

    // The stage's fitted polynomial a1 v + a2 s^2 + ... + a7 s^7 within +-span, continued at slope
    // a1 beyond it. s is v limited by v / (1 + (v/span)^16)^(1/16), which leaves every term up to
    // the seventh as fitted, so the steep onset of HD3 at the high steps is kept.
    analog function real stage_curve;
        input v, a1, a2, a3, a4, a5, a6, a7, span;
        real v, a1, a2, a3, a4, a5, a6, a7, span;
        real s;
        begin
            s = v / pow(1.0 + pow(v / span, 16), 0.0625);
            stage_curve = a1 * v + s * s * (a2 + s * (a3 + s * (a4 + s * (a5 + s * (a6 + s * a7)))));
        end
    endfunction

    analog begin
        // TRIM CODE
        code = level(V(trim0, vss), V(vdd, vss)) + 2.0 * level(V(trim1, vss), V(vdd, vss))
             + 4.0 * level(V(trim2, vss), V(vdd, vss)) + 8.0 * level(V(trim3, vss), V(vdd, vss));
        i2 = i2_0 + i2_1 * code + i2_2 * code * code;
        k2 = k2_0 + k2_1 * code + k2_2 * code * code;
        k2b = k2b_0 + k2b_1 * code + k2b_2 * code * code + k2b_3 * code * code * code;
        k2c = k2c_0 + k2c_1 * code + k2c_2 * code * code + k2c_3 * code * code * code;
        go2 = go2_0 + go2_1 * code + go2_2 * code * code;
        ib = ib_0 + ib_1 * code;
        vdcg0 = vdd0 - rcg * i1;
        vdcs0 = vdd0 - rcs * (i2 - ib);
        reach1 = reach(gm1, gm1b, gm1c, span1);
        reach2 = reach(k2, k2b, k2c, span2);
        reachf = reach(af1, af2, af3, spanf);
        reacho = reach(gof, gof2, gof3, spano);

        // TIME-GAIN STEP, THE NUMBER OF LINES HIGH
        step = level(V(t1, vss), V(vdd, vss)) + level(V(t2, vss), V(vdd, vss)) + level(V(t3, vss), V(vdd, vss))
             + level(V(t4, vss), V(vdd, vss)) + level(V(t5, vss), V(vdd, vss)) + level(V(t6, vss), V(vdd, vss))
             + level(V(t7, vss), V(vdd, vss));
        gt = per_step(step, gt0, gt1, gt2, gt3, gt4, gt5, gt6, gt7);
        rnt = per_step(step, 1.0, rnt1, rnt2, rnt3, rnt4, rnt5, rnt6, rnt7);
        gtb = per_step(step, gtb0, gtb1, gtb2, gtb3, gtb4, gtb5, gtb6, gtb7);
        gtc = per_step(step, gtc0, gtc1, gtc2, gtc3, gtc4, gtc5, gtc6, gtc7);
        gtd = per_step(step, gtd0, gtd1, gtd2, gtd3, gtd4, gtd5, gtd6, gtd7);
        gte = per_step(step, gte0, gte1, gte2, gte3, gte4, gte5, gte6, gte7);
        gtf = per_step(step, gtf0, gtf1, gtf2, gtf3, gtf4, gtf5, gtf6, gtf7);
        gtg = per_step(step, gtg0, gtg1, gtg2, gtg3, gtg4, gtg5, gtg6, gtg7);
        spant = per_step(step, spant0, spant1, spant2, spant3, spant4, spant5, spant6, spant7);
        imax = per_step(step, imax0, imax1, imax2, imax3, imax4, imax5, imax6, imax7);
        vop0 = vdd0 - itl / got;

        // INPUT NODE
        I(in, vss) <+ i1 + gsrc * (V(in, vss) - vin0) + ddt(cin * V(in, vss));
        I(in, vss) <+ white_noise(sn3, "source") + flicker_noise(fn3, 1.0, "source_flicker") + flicker_noise(gn3, 2.0, "source_low");

        // COMMON-GATE BRANCH
        // M1's current lies between zero and the current that pulls dcg down to in's rest level.
        x = vin0 - V(in, vss);
        I(dcg, in) <+ band(i1 + cubic(x, gm1, gm1b, gm1c, reach1) + go1 * (V(dcg, in) - (vdcg0 - vin0)),
                           (vdd0 - vin0) / rcg, 0.05 * i1);
        I(dcg, in) <+ ddt(cx1 * V(dcg, in));
        I(dcg, in) <+ white_noise(sn1, "m1") + flicker_noise(fn1, 1.0, "m1_flicker") + flicker_noise(gn1, 2.0, "m1_low");
        I(vdd, dcg) <+ V(vdd, dcg) / rcg;
        I(vdd, dcg) <+ white_noise(snrcg, "rcg") + flicker_noise(fnrcg, 1.0, "rcg_flicker") + flicker_noise(gnrcg, 2.0, "rcg_low");
        I(dcg, vss) <+ ddt(cdcg * V(dcg, vss));

        // CANCELLING BRANCH
        I(lowin, vss) <+ V(lowin, in) + ddt(tau2 * V(lowin, vss));
        y = V(in, lowin);
        // M2's current lies between zero and the current that pulls dcs down to vss.
        I(dcs, vss) <+ band(i2 + cubic(y, k2, k2b, k2c, reach2) + go2 * (V(dcs, vss) - vdcs0), ib + vdd0 / rcs, 0.05 * i2);
        I(dcs, vss) <+ ddt(cdcs * V(dcs, vss));
        I(dcs, vss) <+ white_noise(sn2_0 + sn2_1 * code, "m2") + flicker_noise(fn2_0 + fn2_1 * code, 1.0, "m2_flicker")
                       + flicker_noise(gn2_0 + gn2_1 * code, 2.0, "m2_low");
        I(in, dcs) <+ ddt(cx2 * V(in, dcs));
        I(vdd, dcs) <+ V(vdd, dcs) / rcs + ib * tanh(V(vdd, dcs) / vbleed);
        I(vdd, dcs) <+ white_noise(snrcs, "rcs") + flicker_noise(fnrcs, 1.0, "rcs_flicker") + flicker_noise(gnrcs, 2.0, "rcs_low");

        // TIME-GAIN STAGE
        // The low-pass nodes carry a unit conductance, so their time constant is taug.
        I(lowg, vss) <+ V(lowg, dcg) + ddt(taug * V(lowg, vss));
        I(lows, vss) <+ V(lows, dcs) + ddt(taug * V(lows, vss));
        I(dcg, vss) <+ gint * V(dcg, lowg) + ddt(cint * V(dcg, vss));
        I(dcs, vss) <+ gint * V(dcs, lows) + ddt(cint * V(dcs, vss));
        I(dcg, dcs) <+ ddt(cinx * V(dcg, dcs));
        vd = V(dcg, lowg) - V(dcs, lows);
        vc = 0.5 * (V(dcg, lowg) + V(dcs, lows));
        // The side driven from dcs drains op. The differential current stays within the step's
        // largest, which falls below the tail current at the high steps as the low side's tail
        // leaves saturation. The limiter has no term below the ninth order.
        ix = imax * clip(stage_curve(vd, gt, gtb, gtc, gtd, gte, gtf, gtg, spant) / imax);
        I(op, vss) <+ itl - ix + gcm * vc + ddt(ccm * vc);
        I(on, vss) <+ itl + ix + gcm * vc + ddt(ccm * vc);
        I(vdd, op) <+ got * V(vdd, op);
        I(vdd, on) <+ got * V(vdd, on);
        I(op, vss) <+ ddt((cot + cinf) * V(op, vss));
        I(on, vss) <+ ddt((cot + cinf) * V(on, vss));
        I(op, on) <+ white_noise(rnt * snt, "stage") + flicker_noise(rnt * fnt, 1.0, "stage_flicker")
                     + flicker_noise(rnt * gnt, 2.0, "stage_low");

        // FOLLOWERS
        // The open-circuit level stays within the rails, and a follower pulls down at most its sink current.
        levelp = band(voutp0 + cubic(V(op, vss) - vop0, af1, af2, af3, reachf), vdd0, 0.02);
        leveln = band(voutn0 + cubic(V(on, vss) - vop0, af1, af2, af3, reachf), vdd0, 0.02);
        up = levelp - V(outp, vss);
        un = leveln - V(outn, vss);
        I(vss, outp) <+ floor0(isf + cubic(up, gof, gof2, gof3, reacho), 0.05 * isf) - isf;
        I(vss, outn) <+ floor0(isf + cubic(un, gof, gof2, gof3, reacho), 0.05 * isf) - isf;
        I(outp, vss) <+ ddt(cof * V(outp, vss));
        I(outn, vss) <+ ddt(cof * V(outn, vss));
        I(op, outp) <+ ddt(cff * V(op, outp));
        I(on, outn) <+ ddt(cff * V(on, outn));
        I(outp, vss) <+ white_noise(snf, "follower_p") + flicker_noise(fnf, 1.0, "follower_p_flicker") + flicker_noise(gnf, 2.0, "follower_p_low");
        I(outn, vss) <+ white_noise(snf, "follower_n") + flicker_noise(fnf, 1.0, "follower_n_flicker") + flicker_noise(gnf, 2.0, "follower_n_low");

        // SUPPLY AND REFERENCE
        I(vdd, vss) <+ iaux0 + iaux1 * code;
        I(iref, vss) <+ iref0 + gref * (V(iref, vss) - vref0);
    end
endmodule
