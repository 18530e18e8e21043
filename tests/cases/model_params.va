// Parameter declarations in the form that model/fit.tcl reads, for its tests
`include "disciplines.vams"

module gablo_va(rfp, rfn, ifp, ifn);
    inout rfp, rfn, ifp, ifn;
    electrical rfp, rfn, ifp, ifn;

    parameter real vco_vtune_min = 0.1, vco_vtune_max = 1.1;
    parameter real vco_c0_f0 = 8e9, vco_c0_f1 = 8e9, vco_c0_f2 = 8e9, vco_c0_f3 = 8e9, vco_c0_f4 = 8e9, vco_c0_f5 = 8e9,
        vco_c0_f6 = 8e9, vco_c0_f7 = 8e9, vco_c0_f8 = 8e9, vco_c0_f9 = 8e9, vco_c0_f10 = 8e9;
    parameter real vco_c0_d0 = 0, vco_c0_d1 = 0, vco_c0_d2 = 0, vco_c0_d3 = 0, vco_c0_d4 = 0, vco_c0_d5 = 0,
        vco_c0_d6 = 0, vco_c0_d7 = 0, vco_c0_d8 = 0, vco_c0_d9 = 0, vco_c0_d10 = 0;
    parameter real vco_c1_f0 = 8e9, vco_c1_f1 = 8e9, vco_c1_f2 = 8e9, vco_c1_f3 = 8e9, vco_c1_f4 = 8e9, vco_c1_f5 = 8e9,
        vco_c1_f6 = 8e9, vco_c1_f7 = 8e9, vco_c1_f8 = 8e9, vco_c1_f9 = 8e9, vco_c1_f10 = 8e9;
    parameter real vco_c1_d0 = 0, vco_c1_d1 = 0, vco_c1_d2 = 0, vco_c1_d3 = 0, vco_c1_d4 = 0, vco_c1_d5 = 0,
        vco_c1_d6 = 0, vco_c1_d7 = 0, vco_c1_d8 = 0, vco_c1_d9 = 0, vco_c1_d10 = 0;
    parameter real vco_c2_f0 = 8e9, vco_c2_f1 = 8e9, vco_c2_f2 = 8e9, vco_c2_f3 = 8e9, vco_c2_f4 = 8e9, vco_c2_f5 = 8e9,
        vco_c2_f6 = 8e9, vco_c2_f7 = 8e9, vco_c2_f8 = 8e9, vco_c2_f9 = 8e9, vco_c2_f10 = 8e9;
    parameter real vco_c2_d0 = 0, vco_c2_d1 = 0, vco_c2_d2 = 0, vco_c2_d3 = 0, vco_c2_d4 = 0, vco_c2_d5 = 0,
        vco_c2_d6 = 0, vco_c2_d7 = 0, vco_c2_d8 = 0, vco_c2_d9 = 0, vco_c2_d10 = 0;
    parameter real vco_c3_f0 = 8e9, vco_c3_f1 = 8e9, vco_c3_f2 = 8e9, vco_c3_f3 = 8e9, vco_c3_f4 = 8e9, vco_c3_f5 = 8e9,
        vco_c3_f6 = 8e9, vco_c3_f7 = 8e9, vco_c3_f8 = 8e9, vco_c3_f9 = 8e9, vco_c3_f10 = 8e9;
    parameter real vco_c3_d0 = 0, vco_c3_d1 = 0, vco_c3_d2 = 0, vco_c3_d3 = 0, vco_c3_d4 = 0, vco_c3_d5 = 0,
        vco_c3_d6 = 0, vco_c3_d7 = 0, vco_c3_d8 = 0, vco_c3_d9 = 0, vco_c3_d10 = 0;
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
