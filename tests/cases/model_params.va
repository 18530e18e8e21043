// Parameter declarations in the form that model/fit.tcl reads, for its tests
`include "disciplines.vams"

module gablo_va(rfp, rfn, ifp, ifn);
    inout rfp, rfn, ifp, ifn;
    electrical rfp, rfn, ifp, ifn;

    parameter real vco_c0_k0 = 8e9, vco_c0_k1 = 0, vco_c0_k2 = 0, vco_c0_k3 = 0,
        vco_c0_k4 = 0, vco_c0_k5 = 0;
    parameter real vco_c1_k0 = 8e9, vco_c1_k1 = 0, vco_c1_k2 = 0, vco_c1_k3 = 0,
        vco_c1_k4 = 0, vco_c1_k5 = 0;
    parameter real vco_c2_k0 = 8e9, vco_c2_k1 = 0, vco_c2_k2 = 0, vco_c2_k3 = 0,
        vco_c2_k4 = 0, vco_c2_k5 = 0;
    parameter real vco_c3_k0 = 8e9, vco_c3_k1 = 0, vco_c3_k2 = 0, vco_c3_k3 = 0,
        vco_c3_k4 = 0, vco_c3_k5 = 0;
    parameter real noise_nf_dsb_db = 5 from [0:inf);
    (* desc = "transconductance into the quad" *) parameter real gm_s = 0.07 from (0:inf);
    parameter real overlap = 0.9, load_ohm = 100;
    parameter real buffer_gain = 0.8;
    /* parameter real retired = 1; */
    // parameter real unused = 2;
    parameter real a3_per_v2 = 0;
    localparam real pi = 3.14159265358979;

    analog begin
        I(ifp, ifn) <+ gm_s * V(rfp, rfn);
    end
endmodule
