// Gablo behavioural model: the enabled downconverter around its trimmed point

`include "constants.vams"
`include "disciplines.vams"

module gablo_va(rfp, rfn, ifp, ifn, ibias, vtune, b0, b1, vlo, vdd, vss);
    inout rfp, rfn, ifp, ifn, ibias, vtune, b0, b1, vlo, vdd, vss;
    electrical rfp, rfn, ifp, ifn, ibias, vtune, b0, b1, vlo, vdd, vss;

    // LO phasor (cosine, sine) with unit amplitude; the RF port's series
    // branch current (in mA) and its capacitor voltage
    electrical lox, loy, rfi, rfc;

    // VCO tuning curves: a fifth-degree polynomial in (vtune - vco_vmid) for
    // each bank code
    parameter real vco_c0_k0 = 8.6e9;
    parameter real vco_c0_k1 = 4.0e8;
    parameter real vco_c0_k2 = 0.0;
    parameter real vco_c0_k3 = 0.0;
    parameter real vco_c0_k4 = 0.0;
    parameter real vco_c0_k5 = 0.0;
    parameter real vco_c1_k0 = 8.2e9;
    parameter real vco_c1_k1 = 4.0e8;
    parameter real vco_c1_k2 = 0.0;
    parameter real vco_c1_k3 = 0.0;
    parameter real vco_c1_k4 = 0.0;
    parameter real vco_c1_k5 = 0.0;
    parameter real vco_c2_k0 = 7.9e9;
    parameter real vco_c2_k1 = 4.0e8;
    parameter real vco_c2_k2 = 0.0;
    parameter real vco_c2_k3 = 0.0;
    parameter real vco_c2_k4 = 0.0;
    parameter real vco_c2_k5 = 0.0;
    parameter real vco_c3_k0 = 7.6e9;
    parameter real vco_c3_k1 = 4.0e8;
    parameter real vco_c3_k2 = 0.0;
    parameter real vco_c3_k3 = 0.0;
    parameter real vco_c3_k4 = 0.0;
    parameter real vco_c3_k5 = 0.0;
    parameter real vco_vmid = 0.6;
    parameter real vco_vtune_min = 0.1;
    parameter real vco_vtune_max = 1.1;
    parameter real vco_bank_threshold = 0.6;
    parameter real vco_growth = 2e9 from (0:inf);

    // conversion: transconductor, switching quad, split-pair load, buffer
    parameter real gm_eff = 0.056 from [0:inf);
    parameter real gm_a3 = 0.0 from [0:inf);
    parameter real quad_a3 = 0.0 from [0:inf);
    parameter real quad_switch = 0.6 from [0:1];
    parameter real load_r = 130.0 from [0:inf);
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

    real code, x, f, w, w0, r2, a3, v, y, vmax, gain, vif, in2, i_rf;

    analog begin
        w0 = 2 * `M_PI * 8e9;

        // bank code and tuning point, held to the fitted range
        code = (V(b0, vss) > vco_bank_threshold ? 1 : 0) + (V(b1, vss) > vco_bank_threshold ? 2 : 0);
        x = min(max(V(vtune, vss), vco_vtune_min), vco_vtune_max) - vco_vmid;
        if (code == 0)
            f = vco_c0_k0 + x * (vco_c0_k1 + x * (vco_c0_k2 + x * (vco_c0_k3
                + x * (vco_c0_k4 + x * vco_c0_k5))));
        else if (code == 1)
            f = vco_c1_k0 + x * (vco_c1_k1 + x * (vco_c1_k2 + x * (vco_c1_k3
                + x * (vco_c1_k4 + x * vco_c1_k5))));
        else if (code == 2)
            f = vco_c2_k0 + x * (vco_c2_k1 + x * (vco_c2_k2 + x * (vco_c2_k3
                + x * (vco_c2_k4 + x * vco_c2_k5))));
        else
            f = vco_c3_k0 + x * (vco_c3_k1 + x * (vco_c3_k2 + x * (vco_c3_k3
                + x * (vco_c3_k4 + x * vco_c3_k5))));
        w = 2 * `M_PI * f;

        // LO: d(lox + j loy)/dt = (j w + vco_growth (1 - r^2)) (lox + j loy).
        // The amplitude settles at 1 and the frequency follows w at once. A
        // drive that fades over the first 100 ps starts it, because the
        // operating point is a rest state that the solver never leaves on its
        // own. Rows are scaled by 1/w0 to keep them near 1.
        r2 = V(lox) * V(lox) + V(loy) * V(loy);
        I(lox) <+ (ddt(V(lox)) + w * V(loy) - vco_growth * (1 - r2) * V(lox)
                   - 1e-3 * w0 * exp(-$abstime / 1e-10)) / w0;
        I(loy) <+ (ddt(V(loy)) - w * V(lox) - vco_growth * (1 - r2) * V(loy)) / w0;

        // compression of the transconductor and of the quad and load after
        // it, referred to the port: v - a3 v^3, flat beyond its peak
        a3 = gm_a3 + quad_a3;
        v = V(rfp, rfn);
        if (a3 > 0) begin
            vmax = 1 / sqrt(3 * a3);
            if (abs(v) < vmax)
                y = v - a3 * v * v * v;
            else
                y = (v > 0 ? 1 : -1) * 2 * vmax / 3;
        end else
            y = v;

        // RF port: a series R, L and C across it, and the input-referred
        // noise of the DSB figure
        i_rf = 1e-3 * V(rfi);
        I(rfp, rfn) <+ i_rf;
        I(rfi) <+ rf_rs * i_rf + rf_ls * ddt(i_rf) + V(rfc) - V(rfp, rfn);
        I(rfc) <+ rf_cs * ddt(V(rfc)) - i_rf;
        in2 = (pow(10, noise_nf_dsb_db / 10) - 1) * 4 * `P_K * 290 / noise_rs;
        I(rfp, rfn) <+ white_noise(in2, "input");

        // Open-circuit IF: the product with 2 cos(w t) gives the IF at
        // gain times the RF amplitude, with the sum frequency beside it
        gain = gm_eff * quad_switch * load_r * buf_gain;
        vif = 2 * gain * y * V(lox);
        I(ifp, vss) <+ (V(ifp, vss) - buf_vcm - vif / 2) * 2 / buf_rout + 2 * buf_cout * ddt(V(ifp, vss));
        I(ifn, vss) <+ (V(ifn, vss) - buf_vcm + vif / 2) * 2 / buf_rout + 2 * buf_cout * ddt(V(ifn, vss));

        // supplies and bias pin
        I(vdd, vss) <+ supply_i;
        I(vlo, vss) <+ vlo_i;
        I(ibias, vss) <+ V(ibias, vss) / bias_r;
    end
endmodule
