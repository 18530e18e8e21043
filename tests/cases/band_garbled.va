module band_case(a, b);
    parameter real vco_c0_k0 = 8.6e9;
    parameter real vco_c0_k1 = four;
endmodule
