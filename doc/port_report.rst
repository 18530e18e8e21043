Port report
===========

Gablo is the VCO-loaded stack of Ho and Saavedra, "A Low-Noise
Self-Oscillating Mixer Using a Balanced VCO Load" (IEEE Transactions on
Circuits and Systems I, vol. 58, no. 8, 2011), moved from 0.13 um CMOS to
IHP SG13G2. Their Section II stacks an LC oscillator, a switching quad and an
inductively degenerated transconductor on one DC current, and splits the
oscillator's cross-coupled pair in two so that each half is the IF load of
one side of the quad. We kept that stack, the split pairs and the
current-bleeding pair as they are. The changes are in the process and the
transconductor's device, the rail and its corners, the bias and enable, and
the parts around the tank: the bank, the AC-coupled varactors and an IF
buffer that is part of the product.

``make port`` prints the same comparison, with our device sizes read from the
netlists (``make netlist``), the inductors from ``spice/gablo.spice``, the
corners from the limits and our figures from the rows record.

What we kept
------------

The RF band (7.8 to 8.8 GHz), the 300 MHz IF and the double-balanced stack
are the published ones. The split pairs M9 to M12 carry the quad's IF
current to the tank, whose centre tap is a short to vdd at the IF, so the
pairs are the only IF load (Section II, Figs. 4 to 6). The quad's gates take
the LO from the tank through capacitors, and a PMOS bleed pair supplies most
of the transconductor's current so that the quad and the oscillator carry
only what sets the LO swing. Our gain budget is equation (4) of the paper,
with Gm taken as the RF current into the quad's sources so that the loss at
cp and cn is inside it.

The gain equation
-----------------

Equation (5) of the paper takes the split pairs' load as the DC term of a
trapezoid that is least (1 / (2 gm_dc)) where the tank crosses zero and
greatest (R_max) at a swing of V_TH. Our pairs swing about 0.7 V, well past
their threshold, and the load behaves the other way round. It peaks near
386 ohm at the zero crossing, where both pairs are nearly off, and falls to
about 95 ohm at the peaks of the swing (model bench, extracted core,
typical). The trapezoid's DC term is 254 ohm, which would put the gain
5.4 dB above the transistors'. The quad changes sides at the zero crossing,
so the commutated IF current barely sees the peak. Our model therefore
weights the load by the quad's steering over the LO cycle, which gives
133 ohm, and keeps equation (4)'s switching factor with the overlap taken
from the LO at the quad gates. The model bench prints both forms. The
datasheet's model section and the design failures ("Model gain with the
published load equation") give the figures at each corner.

What changed
------------

Passive values are nominal, from the kit's typical sheet resistance and MIM
capacitance.

.. list-table::
   :header-rows: 1
   :widths: 14 24 30 32

   * - Part
     - Published design
     - Gablo
     - Why
   * - Process
     - Standard 0.13 um CMOS with MOS transconductors (Sections I and II).
     - IHP SG13G2. npn13G2 transconductor, sg13_lv MOS elsewhere, cap_cmim
       capacitors, rppd and rhigh resistors.
     - The specification sets the kit and asks for an npn13G2
       transconductor. The lv MOS devices take the published MOS roles.
   * - Supply and corners
     - One 1.5 V supply, 8 mA in the core (Section IV). No corners are
       reported.
     - A regulated 1.52 to 1.68 V rail at -10 to 70 C, held at typical (tt,
       1.6 V, 27 C), slow (ss, 1.52 V, -10 C, wcs) and fast (ff, 1.68 V,
       70 C, bcs).
     - Every row must hold at every corner, so sizes were set at slow (least
       headroom, most capacitance) and at fast (most Vce, least capacitance).
   * - Transconductor
     - NMOS M1 and M2 with Lg and Ls, sized for simultaneous noise and
       impedance match (Section II, Fig. 3).
     - Q1 and Q2 are npn13G2 Nx=10 at 2.5 mA each. Input couplers of
       0.6 pF (20 x 20 um) after Lg, base-emitter capacitors Cx of 0.22 pF
       and base feeds of about 0.5 kohm.
     - Each npn runs at 0.25 mA per emitter near peak fT. Cx lowers the
       effective fT so that Ls sets a 50 ohm real part per side, and the
       couplers keep base current out of the 100 ohm source.
   * - Bias and enable
     - Gate bias set for least noise (Section II). No enable sequence is
       described.
     - The bench's ibias feeds the bias npn D1, which is mirrored into Q1
       and Q2. A keep-alive (rhigh 0.5 x 170 um) runs from vdd into D1. The
       pref legs Qp1 and Qp2 (Nx=2) drive the PMOS diode of the bleed.
     - Enable is ibias stepping on, and every npn must keep Vce between 0.3
       and 1.4 V from before enable. The keep-alive holds every npn lightly
       on while ibias is off. The pref legs sit behind the base RC of Q1 and
       Q2, so the bleed never leads the transconductor, and their two
       emitters halve the self-heating that drifted the LO.
   * - Current bleeding
     - PMOS M7 and M8 at the source-gate voltage for least noise (Section
       II).
     - M7 and M8 are sg13_lv_pmos 40/0.3 um, their gates behind 6 kohm from
       the PMOS diode.
     - The bleed carries about 65% of the Q1 + Q2 current and never more
       than 75% at any instant of enable. The 6 kohm lag lets the oscillator
       take most of the early current, which starts it sooner at the hot
       crossings.
   * - Switching quad
     - M3 to M6, gates fed from the tank through two series capacitors
       (Fig. 5), with L_shunt resonating the capacitance at the switch
       sources (Section II).
     - M3 to M6 are sg13_lv_nmos 20/0.13 um, gated through 0.22 pF couplers
       and biased from the static pin vlo through 10 kohm. There is no
       L_shunt.
     - vlo sets cp and cn, where the npn Vce window is held. Every
       AC-coupled gate is fed through a few kohm, because slower feeds let
       the LO drift by up to 22 MHz after the trim. The specification names
       no L_shunt, so the 1.5 to 3 dB lost at cp and cn is carried in the
       gain budget.
   * - Oscillator
     - Split cross-coupled NMOS pairs, each half a plain pair, with an IF
       load of 101 ohm at an 8.3 GHz LO by equation (2).
     - M9 to M12 are sg13_lv_nmos 17/0.13 um.
     - Unchanged in form. The width trades the IF load (gain) against
       start-up at the lowest bank code at the hot crossings.
   * - Inductors
     - A symmetrical tank inductor, and Lg and Ls at the transconductor
       (Section II, Figs. 3 and 5).
     - Lumped models outside the drawn core: a centre-tapped tank of 1.1 nH
       with Q 12, Lg of 1.35 nH and Ls of 0.15 nH with Q 10, all at 8 GHz.
     - The specification makes the inductors lumped models. Magic extracts
       no inductance and the kit has no inductor model, so the drawn core
       stops at the inductor ends.
   * - LO plan
     - LO above the RF, 8.1 to 9.7 GHz over Vtune 0.5 to 2 V (Section IV,
       Fig. 15).
     - LO below the RF, 7.5 to 8.5 GHz at every corner over vtune 0.1 to
       1.1 V, trimmed to 8.0 GHz by bank code and vtune for gain, noise and
       leakage.
     - The specification sets the LO band and the vtune range.
   * - Varactors and bank
     - Varactors on the tank. No bank is described (Section II, Fig. 2).
     - sg13_lv_nmos varactors (48/0.5 um) with source and drain at vtune,
       coupled through 0.54 pF and fed from the follower vbv through
       2 kohm. A 2-bit bank of 0.094 and 0.19 pF a side with 90 and 200 um
       switches, their off drains pulled to the follower vbs. A fixed
       0.13 pF across the tank.
     - The corners move the tank capacitance by about 10%, so typical must
       tune over a capacitance ratio of about 1.6, which the bank splits
       into four overlapping sub-bands. The tank sits at vdd, which moves
       with the corner, so the varactors are AC coupled with their own
       bias. Magic cannot extract the kit's svaricap, so they are MOS
       devices. The bank takes the 1.2 V logic level, and the pull-ups keep
       an off switch inside the lv rating.
   * - IF buffer
     - Output buffers for the measurement equipment, outside the 12 mW core
       power (Sections II and IV).
     - Source followers (48/0.13 um) with sinks mirrored from nref, reading
       ip and in through 0.94 pF with 5 kohm from vlo, into 2 kohm in
       parallel with 0.5 pF.
     - The buffer is part of Gablo, so its current counts in the power row.
       The couplers free its bias from ip, which sits only a Vgs below vdd
       at slow, so the split pairs could be sized for the load alone.

Figures
-------

The table sets our figures beside the published ones. The published figures
were measured on the chip (Section IV and Table I) and are context only.
Every limit is the specification's. Our figures come from the rows record
(``doc/records/rows.csv``), which holds the CI run at commit ae3fe25 on the
extracted core. Worst is over the three corners, and over the ten samples
for LO leakage.

.. list-table::
   :header-rows: 1

   * - Figure
     - Published
     - Typical
     - Worst
     - Limit
   * - Conversion gain (dB)
     - 11.6
     - 10.67
     - 9.64 (fast)
     - at least 8
   * - DSB noise figure (dB)
     - 4.39 (least over the band)
     - 4.84
     - 5.58 (fast)
     - at most 7.5
   * - Lowest LO (GHz)
     - 8.1
     - 7.158
     - 7.382 (fast)
     - at most 7.5
   * - Highest LO (GHz)
     - 9.7
     - 8.768
     - 8.553 (slow)
     - at least 8.5
   * - LO power at the RF port (dBm)
     - -59.1
     - -69.46
     - -69.46 (typical)
     - at most -50
   * - Power (mW)
     - 12 (core)
     - 13.15
     - 13.15 (typical)
     - at most 15
   * - IIP3 (dBm)
     - -8.3
     - -16.5
     - -16.5 (typical)
     - at least -10 (stretch)
   * - Input P1dB (dBm)
     - -13.6
     - between -20 and -10, no row (large-signal record)
     -
     -

The published S11 is a plot (Fig. 16) with no figure to compare, and start-up,
npn Vce, the trim and the model's gain error have no published counterpart.
``make port`` lists them with the rest of the rows.

The comparison needs some care. Our noise figure is an estimate from .noise
of the transconductor and the quad, combined with the switching gain,
because ngspice has no periodic noise analysis. The published one is the
least measured over the band. The published 12 mW leaves out the output
buffers, while ours includes the IF buffer, the bias and the current that
vlo supplies. The published LO runs above the RF and ours below it, so the
two tuning ranges serve the same RF band from opposite sides. Our IIP3 misses
its -10 dBm stretch row by 6.5 dB and sits 8.2 dB below the published
figure. Its third-order products depend on the tones' spacing: with tones
100 MHz apart the model bench refers them to the input at -10.3 to
-11.1 dBm all along the chain at typical, while 20 MHz apart they give
-17.1 dBm. So the limit is the quad's IF current entering the split pairs
and modulating the oscillator at the tones' beat. The
published design aims its LO swing at V_TH (Section II), where its load
is greatest, while ours swings well past it.
