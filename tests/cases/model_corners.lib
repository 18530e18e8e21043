* test library: two corners, one with a garbled pair in a third
.lib typical
.model gablo_model gablo_va (
+ vco_c0_k0=8.5e9 vco_c0_k1=3.1e8
+ gm_eff=0.056 )
.endl typical
.lib slow
.model gablo_model gablo_va (
+ vco_c0_k0=8.3e9
+ )
.endl slow
.lib fast
.model gablo_model gablo_va (
+ vco_c0_k0=8.7e9 load_r=ohms
+ )
.endl fast
