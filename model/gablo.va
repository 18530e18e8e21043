// Gablo behavioural model: the enabled downconverter around its trimmed point

`include "constants.vams"
`include "disciplines.vams"

module gablo_va(rfp, rfn, ifp, ifn, ibias, vtune, b0, b1, vlo, vdd, vss);
    inout rfp, rfn, ifp, ifn, ibias, vtune, b0, b1, vlo, vdd, vss;
    electrical rfp, rfn, ifp, ifn, ibias, vtune, b0, b1, vlo, vdd, vss;

    // LO phase and its cosine; the RF port's series branch current (in mA)
    // and its capacitor voltage; the transconductor's drive and its rate;
    // the IF nodes (ip less in) and the same as the quad's compression sees it
    electrical phase, lox, rfi, rfc, drive, rate, ifx, ifq;

    // VCO tuning curves: for each bank code the LO frequency fK (Hz) and its
    // slope dK (Hz/V) at eleven evenly spaced knots from vco_vtune_min to
    // vco_vtune_max, joined by cubic Hermite pieces
    parameter real vco_c0_f0 = 8.40e9, vco_c0_f1 = 8.44e9, vco_c0_f2 = 8.48e9, vco_c0_f3 = 8.52e9;
    parameter real vco_c0_f4 = 8.56e9, vco_c0_f5 = 8.60e9, vco_c0_f6 = 8.64e9, vco_c0_f7 = 8.68e9;
    parameter real vco_c0_f8 = 8.72e9, vco_c0_f9 = 8.76e9, vco_c0_f10 = 8.80e9;
    parameter real vco_c0_d0 = 4.0e8, vco_c0_d1 = 4.0e8, vco_c0_d2 = 4.0e8, vco_c0_d3 = 4.0e8;
    parameter real vco_c0_d4 = 4.0e8, vco_c0_d5 = 4.0e8, vco_c0_d6 = 4.0e8, vco_c0_d7 = 4.0e8;
    parameter real vco_c0_d8 = 4.0e8, vco_c0_d9 = 4.0e8, vco_c0_d10 = 4.0e8;
    parameter real vco_c1_f0 = 8.00e9, vco_c1_f1 = 8.04e9, vco_c1_f2 = 8.08e9, vco_c1_f3 = 8.12e9;
    parameter real vco_c1_f4 = 8.16e9, vco_c1_f5 = 8.20e9, vco_c1_f6 = 8.24e9, vco_c1_f7 = 8.28e9;
    parameter real vco_c1_f8 = 8.32e9, vco_c1_f9 = 8.36e9, vco_c1_f10 = 8.40e9;
    parameter real vco_c1_d0 = 4.0e8, vco_c1_d1 = 4.0e8, vco_c1_d2 = 4.0e8, vco_c1_d3 = 4.0e8;
    parameter real vco_c1_d4 = 4.0e8, vco_c1_d5 = 4.0e8, vco_c1_d6 = 4.0e8, vco_c1_d7 = 4.0e8;
    parameter real vco_c1_d8 = 4.0e8, vco_c1_d9 = 4.0e8, vco_c1_d10 = 4.0e8;
    parameter real vco_c2_f0 = 7.70e9, vco_c2_f1 = 7.74e9, vco_c2_f2 = 7.78e9, vco_c2_f3 = 7.82e9;
    parameter real vco_c2_f4 = 7.86e9, vco_c2_f5 = 7.90e9, vco_c2_f6 = 7.94e9, vco_c2_f7 = 7.98e9;
    parameter real vco_c2_f8 = 8.02e9, vco_c2_f9 = 8.06e9, vco_c2_f10 = 8.10e9;
    parameter real vco_c2_d0 = 4.0e8, vco_c2_d1 = 4.0e8, vco_c2_d2 = 4.0e8, vco_c2_d3 = 4.0e8;
    parameter real vco_c2_d4 = 4.0e8, vco_c2_d5 = 4.0e8, vco_c2_d6 = 4.0e8, vco_c2_d7 = 4.0e8;
    parameter real vco_c2_d8 = 4.0e8, vco_c2_d9 = 4.0e8, vco_c2_d10 = 4.0e8;
    parameter real vco_c3_f0 = 7.40e9, vco_c3_f1 = 7.44e9, vco_c3_f2 = 7.48e9, vco_c3_f3 = 7.52e9;
    parameter real vco_c3_f4 = 7.56e9, vco_c3_f5 = 7.60e9, vco_c3_f6 = 7.64e9, vco_c3_f7 = 7.68e9;
    parameter real vco_c3_f8 = 7.72e9, vco_c3_f9 = 7.76e9, vco_c3_f10 = 7.80e9;
    parameter real vco_c3_d0 = 4.0e8, vco_c3_d1 = 4.0e8, vco_c3_d2 = 4.0e8, vco_c3_d3 = 4.0e8;
    parameter real vco_c3_d4 = 4.0e8, vco_c3_d5 = 4.0e8, vco_c3_d6 = 4.0e8, vco_c3_d7 = 4.0e8;
    parameter real vco_c3_d8 = 4.0e8, vco_c3_d9 = 4.0e8, vco_c3_d10 = 4.0e8;
    parameter real vco_vtune_min = 0.1;
    parameter real vco_vtune_max = 1.1;
    parameter real vco_bank_threshold = 0.6;

    // transconductor: DC transconductance into the quad, behind the input
    // network's second-order low-pass, and its cubic referred to the drive
    parameter real gm_eff = 0.056 from [0:inf);
    parameter real gm_f0 = 1e12 from (0:inf);
    parameter real gm_q = 0.7 from (0:inf);
    parameter real gm_a3 = 0.0 from [0:inf);

    // quad and split-pair load at three LO frequencies, linear between them
    parameter real lo_low = 7.5e9;
    parameter real lo_mid = 8.0e9;
    parameter real lo_high = 8.5e9;
    parameter real quad_switch_low = 0.6 from [0:1];
    parameter real quad_switch_mid = 0.6 from [0:1];
    parameter real quad_switch_high = 0.6 from [0:1];
    parameter real load_r_low = 130.0 from (0:inf);
    parameter real load_r_mid = 130.0 from (0:inf);
    parameter real load_r_high = 130.0 from (0:inf);

    // IF nodes: capacitance beside the load, and the quad's cubic there,
    // which acts behind a pole of its own
    parameter real if_c = 0.0 from [0:inf);
    parameter real quad_a3 = 0.0 from [0:inf);
    parameter real quad_fp = 1e12 from (0:inf);

    // buffer
    parameter real buf_gain = 0.8 from [0:inf);
    parameter real buf_rout = 200.0 from (0:inf);
    parameter real buf_cout = 0.0 from [0:inf);
    parameter real buf_vcm = 0.5;

    // RF port, noise and supplies
    parameter real rf_rs = 100.0 from (0:inf);
    parameter real rf_ls = 0.0 from [0:inf);
    parameter real rf_cs = 1.0 from (0:inf);
    parameter real noise_nf_dsb_db = 5.0 from [0:inf);
    parameter real noise_rs = 100.0 from (0:inf);
    parameter real supply_i = 8e-3 from [0:inf);
    parameter real vlo_i = 1e-4 from [0:inf);
    parameter real bias_r = 8.5e3 from (0:inf);

    real code, step, u, f, hold, w_in, y, share, quad_switch, load_r, i_mix, vif, in2, i_rf;

    // Cubic Hermite basis of one knot, t in knot steps from it: its value
    // and its slope part (times step and the knot's slope)
    analog function real knot_value;
        input t;
        real t;
        knot_value = abs(t) < 1 ? (2 * abs(t) - 3) * t * t + 1 : 0;
    endfunction

    analog function real knot_slope;
        input t;
        real t;
        knot_slope = abs(t) < 1 ? t * (1 - abs(t)) * (1 - abs(t)) : 0;
    endfunction

    analog function real curve;
        input u, step, f0, f1, f2, f3, f4, f5, f6, f7, f8, f9, f10, d0, d1, d2, d3, d4, d5, d6, d7, d8, d9, d10;
        real u, step, f0, f1, f2, f3, f4, f5, f6, f7, f8, f9, f10, d0, d1, d2, d3, d4, d5, d6, d7, d8, d9, d10;
        curve = f0 * knot_value(u) + f1 * knot_value(u - 1) + f2 * knot_value(u - 2)
            + f3 * knot_value(u - 3) + f4 * knot_value(u - 4) + f5 * knot_value(u - 5)
            + f6 * knot_value(u - 6) + f7 * knot_value(u - 7) + f8 * knot_value(u - 8)
            + f9 * knot_value(u - 9) + f10 * knot_value(u - 10)
            + step * (d0 * knot_slope(u) + d1 * knot_slope(u - 1) + d2 * knot_slope(u - 2)
            + d3 * knot_slope(u - 3) + d4 * knot_slope(u - 4) + d5 * knot_slope(u - 5)
            + d6 * knot_slope(u - 6) + d7 * knot_slope(u - 7) + d8 * knot_slope(u - 8)
            + d9 * knot_slope(u - 9) + d10 * knot_slope(u - 10));
    endfunction

    // v - a v^3, flat beyond its peak
    analog function real compress;
        input v, a;
        real v, a, peak;
        begin
            peak = a > 0 ? 1 / sqrt(3 * a) : 0;
            if (a <= 0)
                compress = v;
            else if (abs(v) < peak)
                compress = v - a * v * v * v;
            else
                compress = (v > 0 ? 1 : -1) * 2 * peak / 3;
        end
    endfunction

    analog begin
        // bank code and tuning point, held to the knots' range
        code = (V(b0, vss) > vco_bank_threshold ? 1 : 0) + (V(b1, vss) > vco_bank_threshold ? 2 : 0);
        step = (vco_vtune_max - vco_vtune_min) / 10;
        u = (min(max(V(vtune, vss), vco_vtune_min), vco_vtune_max) - vco_vtune_min) / step;
        if (code == 0)
            f = curve(u, step,
                vco_c0_f0, vco_c0_f1, vco_c0_f2, vco_c0_f3, vco_c0_f4, vco_c0_f5,
                vco_c0_f6, vco_c0_f7, vco_c0_f8, vco_c0_f9, vco_c0_f10,
                vco_c0_d0, vco_c0_d1, vco_c0_d2, vco_c0_d3, vco_c0_d4, vco_c0_d5,
                vco_c0_d6, vco_c0_d7, vco_c0_d8, vco_c0_d9, vco_c0_d10);
        else if (code == 1)
            f = curve(u, step,
                vco_c1_f0, vco_c1_f1, vco_c1_f2, vco_c1_f3, vco_c1_f4, vco_c1_f5,
                vco_c1_f6, vco_c1_f7, vco_c1_f8, vco_c1_f9, vco_c1_f10,
                vco_c1_d0, vco_c1_d1, vco_c1_d2, vco_c1_d3, vco_c1_d4, vco_c1_d5,
                vco_c1_d6, vco_c1_d7, vco_c1_d8, vco_c1_d9, vco_c1_d10);
        else if (code == 2)
            f = curve(u, step,
                vco_c2_f0, vco_c2_f1, vco_c2_f2, vco_c2_f3, vco_c2_f4, vco_c2_f5,
                vco_c2_f6, vco_c2_f7, vco_c2_f8, vco_c2_f9, vco_c2_f10,
                vco_c2_d0, vco_c2_d1, vco_c2_d2, vco_c2_d3, vco_c2_d4, vco_c2_d5,
                vco_c2_d6, vco_c2_d7, vco_c2_d8, vco_c2_d9, vco_c2_d10);
        else
            f = curve(u, step,
                vco_c3_f0, vco_c3_f1, vco_c3_f2, vco_c3_f3, vco_c3_f4, vco_c3_f5,
                vco_c3_f6, vco_c3_f7, vco_c3_f8, vco_c3_f9, vco_c3_f10,
                vco_c3_d0, vco_c3_d1, vco_c3_d2, vco_c3_d3, vco_c3_d4, vco_c3_d5,
                vco_c3_d6, vco_c3_d7, vco_c3_d8, vco_c3_d9, vco_c3_d10);

        // LO: the phase, in cycles, integrates the tuning curve, so the LO
        // frequency is exact whatever the time step. The operating point is
        // held at zero phase by a conductance that fades over the first
        // picoseconds, because the phase has no DC solution of its own.
        hold = exp(-$abstime / 1e-12);
        I(phase) <+ 1e-9 * (ddt(V(phase)) - f * (1 - hold)) + hold * V(phase);
        I(lox) <+ V(lox) - cos(2 * `M_PI * V(phase));

        // RF port: a series R, L and C across it, and the input-referred
        // noise of the DSB figure
        i_rf = 1e-3 * V(rfi);
        I(rfp, rfn) <+ i_rf;
        I(rfi) <+ rf_rs * i_rf + rf_ls * ddt(i_rf) + V(rfc) - V(rfp, rfn);
        I(rfc) <+ rf_cs * ddt(V(rfc)) - i_rf;
        in2 = (pow(10, noise_nf_dsb_db / 10) - 1) * 4 * `P_K * 290 / noise_rs;
        I(rfp, rfn) <+ white_noise(in2, "input");

        // Transconductor drive: the port voltage through the input network,
        // drive'' / w^2 + drive' / (w Q) + drive = V(rfp, rfn), with rate
        // holding drive' / w
        w_in = 2 * `M_PI * gm_f0;
        I(drive) <+ ddt(V(drive)) / w_in - V(rate);
        I(rate) <+ ddt(V(rate)) / w_in + V(rate) / gm_q + V(drive) - V(rfp, rfn);
        y = compress(V(drive), gm_a3);

        // quad switching and load at this LO frequency
        share = (min(max(f, lo_low), lo_high) - lo_mid) / (f < lo_mid ? lo_mid - lo_low : lo_high - lo_mid);
        if (share < 0) begin
            quad_switch = quad_switch_mid - share * (quad_switch_low - quad_switch_mid);
            load_r = load_r_mid - share * (load_r_low - load_r_mid);
        end else begin
            quad_switch = quad_switch_mid + share * (quad_switch_high - quad_switch_mid);
            load_r = load_r_mid + share * (load_r_high - load_r_mid);
        end

        // Mixing: the product with 2 cos(w t) puts the IF current at the RF
        // current's amplitude, with the sum frequency beside it, into the
        // load and the IF nodes' capacitance
        i_mix = 2 * quad_switch * gm_eff * y * V(lox);
        I(ifx) <+ V(ifx) / load_r + if_c * ddt(V(ifx)) - i_mix;

        // Open-circuit buffer output, less the quad's compression. The quad's
        // third-order products fall with their IF well inside the IF nodes'
        // bandwidth, so its cubic takes the IF nodes through quad_fp and a
        // blocker converted far from the IF hardly reaches it.
        I(ifq) <+ ddt(V(ifq)) / (2 * `M_PI * quad_fp) + V(ifq) - V(ifx);
        vif = buf_gain * (V(ifx) - V(ifq) + compress(V(ifq), quad_a3));
        I(ifp, vss) <+ (V(ifp, vss) - buf_vcm - vif / 2) * 2 / buf_rout + 2 * buf_cout * ddt(V(ifp, vss));
        I(ifn, vss) <+ (V(ifn, vss) - buf_vcm + vif / 2) * 2 / buf_rout + 2 * buf_cout * ddt(V(ifn, vss));

        // supplies and bias pin
        I(vdd, vss) <+ supply_i;
        I(vlo, vss) <+ vlo_i;
        I(ibias, vss) <+ V(ibias, vss) / bias_r;
    end
endmodule
