Magic's resistance extraction of the core carries 1647 wiring resistors, which the C-only netlist of the sign-off runs leaves out. We run the lo bench at the band's two ends (code 3, vtune 0.1 V and code 0, vtune 1.1 V) at typical and at the ff_wcs crossing, and the conv bench at typical, on the extraction as it is and on the same netlist with every wiring resistor at 1 mohm. The difference is the first less the second, which is what the wiring costs.

The resistance extraction leaves every finger a device of its own, and the kit's model gives a lone finger more gate capacitance than a merged device, so the LO on the zero-wiring netlist runs lower than on the merged C-only netlist of make pex. That offset is measured at the same points: -154 MHz (lo_low at typical), -141 MHz (lo_low at ff_wcs), -423 MHz (lo_high at typical), -413 MHz (lo_high at ff_wcs). The wiring is therefore measured against the zero-wiring netlist, not against the merged one.

The figures come from ``make wired`` (``tclsh tools/records.tcl run_wired``) at commit 2c0f37b, in 15 minutes. For conv, the code and vtune are the point that its trim reached on each netlist, and the LO offset is its distance from 8.0 GHz.

=======  =======  =======================  ====  =========  ========  =============  =========  ===============
Bench    Corner   Netlist                  Code  Vtune (V)  LO (GHz)  Start-up (ns)  Gain (dB)  LO offset (MHz)
=======  =======  =======================  ====  =========  ========  =============  =========  ===============
lo_low   typical  As extracted             3     0.1        6.9722    9.01           ..         ..
lo_low   typical  Zero wiring              3     0.1        7.0065    7.28           ..         ..
lo_low   typical  Difference               3     0.1        -0.0343   1.73           ..         ..
lo_low   typical  Merged C-only            3     0.1        7.1603    7.01           ..         ..
lo_low   typical  Zero wiring less merged  3     0.1        -0.1538   0.27           ..         ..
lo_low   ff_wcs   As extracted             3     0.1        failed    failed         ..         ..
lo_low   ff_wcs   Zero wiring              3     0.1        6.7545    14.95          ..         ..
lo_low   ff_wcs   Difference               3     0.1        failed    failed         ..         ..
lo_low   ff_wcs   Merged C-only            3     0.1        6.8951    12.98          ..         ..
lo_low   ff_wcs   Zero wiring less merged  3     0.1        -0.1406   1.97           ..         ..
lo_high  typical  As extracted             0     1.1        8.3178    5.78           ..         ..
lo_high  typical  Zero wiring              0     1.1        8.3495    5.45           ..         ..
lo_high  typical  Difference               0     1.1        -0.0317   0.33           ..         ..
lo_high  typical  Merged C-only            0     1.1        8.7723    5.22           ..         ..
lo_high  typical  Zero wiring less merged  0     1.1        -0.4228   0.23           ..         ..
lo_high  ff_wcs   As extracted             0     1.1        8.0960    9.41           ..         ..
lo_high  ff_wcs   Zero wiring              0     1.1        8.1406    7.52           ..         ..
lo_high  ff_wcs   Difference               0     1.1        -0.0446   1.89           ..         ..
lo_high  ff_wcs   Merged C-only            0     1.1        8.5533    7.09           ..         ..
lo_high  ff_wcs   Zero wiring less merged  0     1.1        -0.4127   0.43           ..         ..
conv     typical  As extracted             0     0.4627     8.0000    6.05           8.90       0.01
conv     typical  Zero wiring              ..    ..         failed    failed         failed     failed
conv     typical  Difference               ..    ..         failed    failed         failed     failed
=======  =======  =======================  ====  =========  ========  =============  =========  ===============

- Failed: lo_low at ff_wcs, as extracted: lo: code 3 vtune 0.1: startup: dead oscillator, final envelope 5.6e-05 V is not above the floor of 0.2 V
- Failed: conv at typical, zero wiring: conv: trim run at code 0, vtune 1.1000: steady_frequency: the LO moves by +1.646 MHz from 8.34781 GHz over 14.0 .. 18.0 ns to 8.34946 GHz over 18.0 .. 22.0 ns, more than 1 MHz
