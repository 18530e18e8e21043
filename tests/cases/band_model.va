// test model: parameter lines in the forms that gablo.va uses
module band_case(a, b);
    inout a, b;
    electrical a, b;
    parameter real vco_c0_f0 = 8.6e9, vco_c0_f1 = 8.64e9;
    parameter real vco_c0_d0 = 4.0e8;
    parameter real vco_vtune_min = 0.1;
    parameter real vco_growth = 2e9 from (0:inf);
    parameter real quad_switch = 0.6 from [0:1];
    parameter real buf_vcm = -0.5;
    real x;
    analog begin
        x = vco_c0_f0;
    end
endmodule
