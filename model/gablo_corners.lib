* Gablo model parameters by corner, written by model/fit.tcl (make model); do not edit
* Command: tclsh model/fit.tcl -tuning build/model/tuning -check build/model/check -lib model/gablo_corners.lib -records doc/records/tuning.csv -partial
* Tuning: signoff sim benches/records.toml tuning --corner typical,slow,fast --out build/model/tuning
* Blocks: signoff sim signoff/gablo.toml noise --corner typical,slow,fast --out build/model/check
* Run: commit 76fec3ede6657db7c4508193813c5925c820018f, extracted netlist
* Missing at typical: the model bench's block parameters (block.params)
* Missing at slow: the model bench's block parameters (block.params)
* Missing at fast: the model bench's block parameters (block.params)

.lib typical
.model gablo_model gablo_va (
+ vco_c0_k0=8572928781
+ vco_c0_k1=1297557432
+ vco_c0_k2=-624842410.7
+ vco_c0_k3=-2011640046
+ vco_c1_k0=8191971000
+ vco_c1_k1=1180587318
+ vco_c1_k2=-591728571.4
+ vco_c1_k3=-1917747685
+ vco_c2_k0=7880281938
+ vco_c2_k1=1088137741
+ vco_c2_k2=-574336607.1
+ vco_c2_k3=-1836043981
+ vco_c3_k0=7577317938
+ vco_c3_k1=988402288.4
+ vco_c3_k2=-539979464.3
+ vco_c3_k3=-1703101852
+ noise_nf_dsb_db=4.788)
.endl typical

.lib slow
.model gablo_model gablo_va (
+ vco_c0_k0=8460287937
+ vco_c0_k1=872520095.9
+ vco_c0_k2=-909686607.1
+ vco_c0_k3=-652192129.6
+ vco_c1_k0=8063072000
+ vco_c1_k1=772641534.4
+ vco_c1_k2=-883285714.3
+ vco_c1_k3=-556074074.1
+ vco_c2_k0=7730895125
+ vco_c2_k1=679019090.6
+ vco_c2_k2=-840626785.7
+ vco_c2_k3=-434988425.9
+ vco_c3_k0=7412551250
+ vco_c3_k1=588991101.2
+ vco_c3_k2=-787589285.7
+ vco_c3_k3=-312895833.3
+ noise_nf_dsb_db=4.455)
.endl slow

.lib fast
.model gablo_model gablo_va (
+ vco_c0_k0=8664039188
+ vco_c0_k1=1619219858
+ vco_c0_k2=-80818750
+ vco_c0_k3=-3055525463
+ vco_c1_k0=8308839000
+ vco_c1_k1=1457362979
+ vco_c1_k2=-82807142.86
+ vco_c1_k3=-2802210648
+ vco_c2_k0=8019684906
+ vco_c2_k1=1351026242
+ vco_c2_k2=-96562053.57
+ vco_c2_k3=-2675306713
+ vco_c3_k0=7736293344
+ vco_c3_k1=1225940068
+ vco_c3_k2=-94412946.43
+ vco_c3_k3=-2454109954
+ noise_nf_dsb_db=5.346)
.endl fast
