// Gablo behavioural model: the enabled downconverter around its trimmed point

`include "constants.vams"
`include "disciplines.vams"

module gablo_va(rfp, rfn, ifp, ifn, ibias, vtune, b0, b1, vlo, vdd, vss);
    inout rfp, rfn, ifp, ifn, ibias, vtune, b0, b1, vlo, vdd, vss;
    electrical rfp, rfn, ifp, ifn, ibias, vtune, b0, b1, vlo, vdd, vss;

    // LO phase and its cosine; the RF port's series branch current (in mA)
    // and its capacitor voltage
    electrical phase, lox, rfi, rfc;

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

    real code, x, f, hold, a3, v, y, vmax, gain, vif, in2, i_rf;

    analog begin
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

        // LO: the phase, in cycles, integrates the tuning curve, so the LO
        // frequency is exact whatever the time step. The operating point is
        // held at zero phase by a conductance that fades over the first
        // picoseconds, because the phase has no DC solution of its own.
        hold = exp(-$abstime / 1e-12);
        I(phase) <+ 1e-9 * (ddt(V(phase)) - f * (1 - hold)) + hold * V(phase);
        I(lox) <+ V(lox) - cos(2 * `M_PI * V(phase));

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
