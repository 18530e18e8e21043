Magic's resistance extraction of the core carries 1588 wiring resistors, which the C-only netlist of the sign-off runs leaves out. We run the lo bench at the band's two ends (code 3, vtune 0.1 V and code 0, vtune 1.1 V) at typical and at the ff_wcs crossing, and the conv bench at typical, on the extraction as it is and on the same netlist with every wiring resistor at 1 mohm. The difference is the first less the second, which is what the wiring costs.

The resistance extraction leaves every finger a device of its own, and the kit's model gives a lone finger more gate capacitance than a merged device, so the LO on the zero-wiring netlist runs lower than on the merged C-only netlist of make pex. That offset is measured at the same points: -154 MHz (lo_low at typical), -140 MHz (lo_low at ff_wcs), -422 MHz (lo_high at typical), -412 MHz (lo_high at ff_wcs). The wiring is therefore measured against the zero-wiring netlist, not against the merged one.

The figures come from ``make wired`` (``tclsh tools/records.tcl run_wired``) at commit 5eaa8b8, in 34 minutes. For conv, the code and vtune are the point that its trim reached on each netlist, and the LO offset is its distance from 8.0 GHz.

=======  =======  =======================  ====  =========  ========  =============  =========  ===============
Bench    Corner   Netlist                  Code  Vtune (V)  LO (GHz)  Start-up (ns)  Gain (dB)  LO offset (MHz)
=======  =======  =======================  ====  =========  ========  =============  =========  ===============
lo_low   typical  As extracted             3     0.1        6.9702    9.02           ..         ..
lo_low   typical  Zero wiring              3     0.1        7.0045    7.29           ..         ..
lo_low   typical  Difference               3     0.1        -0.0343   1.73           ..         ..
lo_low   typical  Merged C-only            3     0.1        7.1581    7.02           ..         ..
lo_low   typical  Zero wiring less merged  3     0.1        -0.1536   0.27           ..         ..
lo_low   ff_wcs   As extracted             3     0.1        failed    failed         ..         ..
lo_low   ff_wcs   Zero wiring              3     0.1        6.7526    14.98          ..         ..
lo_low   ff_wcs   Difference               3     0.1        failed    failed         ..         ..
lo_low   ff_wcs   Merged C-only            3     0.1        6.8930    13.01          ..         ..
lo_low   ff_wcs   Zero wiring less merged  3     0.1        -0.1404   1.97           ..         ..
lo_high  typical  As extracted             0     1.1        8.3145    5.78           ..         ..
lo_high  typical  Zero wiring              0     1.1        8.3463    5.45           ..         ..
lo_high  typical  Difference               0     1.1        -0.0318   0.33           ..         ..
lo_high  typical  Merged C-only            0     1.1        8.7683    5.22           ..         ..
lo_high  typical  Zero wiring less merged  0     1.1        -0.4220   0.23           ..         ..
lo_high  ff_wcs   As extracted             0     1.1        8.0926    9.43           ..         ..
lo_high  ff_wcs   Zero wiring              0     1.1        8.1373    7.52           ..         ..
lo_high  ff_wcs   Difference               0     1.1        -0.0447   1.91           ..         ..
lo_high  ff_wcs   Merged C-only            0     1.1        8.5493    7.10           ..         ..
lo_high  ff_wcs   Zero wiring less merged  0     1.1        -0.4120   0.42           ..         ..
conv     typical  As extracted             ..    ..         failed    failed         failed     failed
conv     typical  Zero wiring              ..    ..         failed    failed         failed     failed
conv     typical  Difference               ..    ..         failed    failed         failed     failed
=======  =======  =======================  ====  =========  ========  =============  =========  ===============

- Failed: lo_low at ff_wcs, as extracted: lo: code 3 vtune 0.1: startup: dead oscillator, final envelope 5.49e-05 V is not above the floor of 0.2 V
- Failed: conv at typical, as extracted: device: no sg13_lv_nmos with d ifp g xdut/xcore/nref in the extracted netlist
- Failed: conv at typical, zero wiring: conv: trim run at code 0, vtune 1.1000: steady_frequency: the LO moves by +1.357 MHz from 8.34444 GHz over 14.0 .. 18.0 ns to 8.34580 GHz over 18.0 .. 22.0 ns, more than 1 MHz
