Gablo datasheet
===============

Gablo is a double-balanced self-oscillating downconverter for the 7.8 to
8.8 GHz receiver of a wearable UWB ranging radio, on IHP SG13G2. It takes a
differential RF input from a 100 ohm source and delivers a 300 MHz IF into
2 kohm in parallel with 0.5 pF, with its own LO tuned from 7.5 to 8.5 GHz by
a 2-bit bank and a varactor control. An npn13G2 transconductor, an sg13_lv
switching quad and an LC oscillator share one DC current, and the
oscillator's split cross-coupled pair is the quad's IF load. A PMOS bleed
pair supplies most of the transconductor's current, and a source follower
buffers the IF.

::

                              vdd
                               |
                 tank 1.1 nH, centre tap at vdd (lumped, Q 12)
          tp o-----------------+-----------------o tn
             |  varactors (vtune), bank (b0, b1), 0.13 pF fixed   |
             |  pair A: M9, M10 -> ip      pair B: M11, M12 -> in |
          ip o------+                                    +------o in ---> IF buffer ---> ifp, ifn
                    |  quad M3..M6, gates from tp, tn    |
                    |  through 0.22 pF, bias from vlo    |
          cp o------+------ bleed M7, M8 from vdd -------+------o cn
                    |                                    |
                   Q1  npn13G2 x10                      Q2
        rfp o-- Lg --o gp -||- base        base -||- gn o-- Lg --o rfn
                       emitter ep -- Ls -- vss

The drawn core (``gablo_core``) is everything but the inductors. The tank
(1.1 nH differential, Q 12), Lg (1.35 nH) and Ls (0.15 nH, both Q 10) are
lumped models in ``spice/gablo.spice``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - vdd, vss
     - supply
     - Rail, 1.52 to 1.68 V
   * - rfp, rfn
     - input
     - RF, 7.8 to 8.8 GHz, from a 100 ohm differential source
   * - ifp, ifn
     - output
     - IF, 300 MHz, into 2 kohm in parallel with 0.5 pF differential
   * - ibias
     - input
     - Bias current, 100 uA drawn from vdd. Stepping it on after the rail
       has settled enables the stack, and the start-up time and the npn Vce
       window hold from that enable. With the bias on while the rail ramps,
       start-up takes longer than 15 ns, and at fast the pref-leg npns
       exceed a Vce of 1.4 V
   * - vtune
     - input
     - Varactor control, 0.1 to 1.1 V. The LO rises with vtune
   * - b0, b1
     - input
     - Bank code, static, 0 V or the 1.2 V logic level. Code 0 (b1 b0 = 00)
       is the highest band
   * - vlo
     - input
     - Static bias of the quad, varactor and buffer gates, 1.2 V. It draws
       about 0.1 mA for the bias followers

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Typical
     - Slow
     - Fast
   * - Process (MOS, resistors, capacitors, HBT)
     - tt, typical
     - ss, wcs
     - ff, bcs
   * - Supply (V)
     - 1.60
     - 1.52
     - 1.68
   * - Temperature (C)
     - 27
     - -10
     - 70
   * - Logic level at b0, b1 (V)
     - 1.20
     - 1.08
     - 1.32

The crossings of these corners (slow silicon hot, fast silicon at the low
rail, and each process with the other extreme of the passives) are run
outside CI by ``make crossings``. Every row was met there; the design
review's crossing table gives the figures.

Electrical characteristics
--------------------------

Every row of the specification at every corner, measured on the extracted
core (fingers merged, ``make pex``) with its lumped inductors. Conversion
gain is the differential IF amplitude over the differential RF amplitude at
rfp and rfn, with an 8.3 GHz tone at -40 dBm and the LO trimmed to 8.0 GHz.
The noise figure is an estimate from .noise and the switching gain, because
ngspice has no periodic noise analysis. LO leakage is the worst of ten
mismatch samples at typical.

.. include:: records/rows.rst

The lo bench of the same run (``.ci/run`` at commit ae3fe25) also prints
these figures, which have no row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Supply current while disabled, rail and vlo (uA)
     - 209
     - 151
     - 310
   * - Of which from vlo (uA)
     - 102
     - 87
     - 120
   * - Q1 + Q2 at 90% of their current after enable (ns)
     - 6.31
     - 6.62
     - 5.78
   * - Largest gate-bulk and drain-bulk voltage of an lv device (V)
     - 2.09
     - 2.08
     - 2.08
   * - Largest gate-source voltage of an lv device (V)
     - 1.22
     - 1.21
     - 1.34
   * - Largest drain-source voltage of an lv device (V)
     - 1.36
     - 1.22
     - 1.49

Standby current
~~~~~~~~~~~~~~~

With ibias off the stack draws 151 to 310 uA from the rail and vlo
together, against a 20 uA target. A keep-alive from vdd holds every npn
lightly on so that no node floats and no Vce leaves its window at enable,
and the varactor and bank bias followers draw about 0.1 mA from vlo whether
the stack is enabled or not. The keep-alive was raised when the bleed was
widened to settle the LO at the crossings, because the wider diode would
otherwise have put the pref legs at 1.41 V before enable at the ff and wcs
crossing. The target is not met. It is on the pending list with its three
attempts.

Device voltages
~~~~~~~~~~~~~~~

Every npn keeps Vce between 0.45 and 1.36 V from before enable to steady
state at every corner, and between 0.44 and 1.39 V at the crossings. No lv
gate oxide sees more than 1.34 V while its channel is formed, and no lv
drain-source voltage exceeds 1.52 V (ff and wcs crossing), which is inside
the kit's 1.6 V but over the 1.5 V of its model header. The split pairs'
drains and gates swing about 2.1 V above the substrate (2.14 V at the ss
and bcs crossing), over the 1.6 V that the kit's lv model parameters give
for drain-bulk and gate-bulk. The tank nodes sit at vdd and swing above
it, which the rail and the topology force.

Start-up and tuning
-------------------

After ibias steps on, the bias settles in 5.8 to 6.6 ns (against a 3 ns
budget, on the pending list) and the LO reaches 90% of its final amplitude
6.8 to 7.3 ns after the edge at the worst bank code and vtune (limit 15 ns,
lo bench, ``.ci/run`` at commit ae3fe25), and in 13.0 ns at the ff and wcs
crossing (``signoff sim`` at commit 9e858e3). The split pairs' small-signal
negative conductance is 1.50 to 1.67 times every other loss at the tank
at the three corners and 1.21 times at the ff and wcs crossing, short of
the 2 that we aim for (open items). At the trimmed point it takes 5.4 to 6.3 ns (``make records`` at
commit fa4efa7). The benches fire a 1 mV kick across the tank
3 ns after the edge, so that start-up follows the circuit rather than the
solver's noise. At the trimmed point the envelope settles to about 0.6 to
0.8 V differential.

.. image:: plot_startup.png

The four bank codes split the 7.5 to 8.5 GHz band into overlapping
sub-bands at every corner. The LO is trimmed to 8.0 GHz by code and vtune,
and a receiver trims it to its own channel the same way. With vtune at
0.1 V, a step of the bank code on a running LO from code 0 to code 3
settles within 1 MHz in 1.29 to 3.49 ns, and a step from code 3 to code 0
in 9.28 ns at typical and 3.99 ns at fast. At slow the step from code 3 to
code 0 takes 16.46 ns, longer than 15 ns (hop bench, ``signoff sim
signoff/gablo.toml hop --corner C`` at each corner at commit 0625b5b,
outside CI).

.. image:: plot_tuning.png

Input match
-----------

Differential S11 with the LO running, from 7.0 to 9.6 GHz (``make
records``). Across 7.8 to 8.8 GHz it stays below -12.0 dB at every corner,
and below -8.9 dB over the whole sweep.

.. image:: plot_s11.png

Conversion gain across the band
-------------------------------

The lines are the model from ``make band`` and the points are the extracted
core at 7.8, 8.3 and 8.8 GHz with the LO 300 MHz below. The transistors'
gain falls as the LO rises, most at slow (11.45 to 8.84 dB), and the
model now follows it within 0.7 dB at every point and corner (band check
below).

.. image:: plot_gain_band.png

The band edges were also converted at the four crossings of the corners
(``make edges``). Thirteen of the fourteen runs convert, at 8.04 dB or
more. At the ss, 70 C crossing the trim to 7.5 GHz stops at one of its
trial points, where the LO still moves by 1.07 MHz between its two 4 ns
windows 14 ns after enable. The cause is the npns' self-heating, which
the bias tracks only in part, and it stays on the open items.

.. include:: records/band_edges.rst

Linearity
---------

Two tones at 8.30 and 8.32 GHz and -30 dBm give an IIP3 of -16.5 dBm at
typical on the extracted core (``.ci/run`` at commit ae3fe25), against the specification's stretch goal of
-10 dBm. The third-order products do not grow as a cube of the level, and
they depend strongly on the tones' spacing. With tones 100 MHz apart, the
model bench refers the products to the input at -11.1 dBm at the
transconductor's output and -10.3 to -10.6 dBm at the quad, the IF nodes
and the output, while 20 MHz apart the whole chain gives -15.4 to
-17.1 dBm (``make band`` at commit f4ecd6b). So the products close to the
carrier come from the IF current modulating the oscillator's bias and
amplitude at the tones' beat, which is slow enough to follow a close pair
of tones. Three attempts to raise the IIP3 are in the design failures. Each
either lost the LO settling that every conversion row needs or traded
about 2 dB of gain for each dB, so the stretch row stays unmet.

A single tone compresses the stack by 0.73 dB at -20 dBm and by 7.7 dB at
-10 dBm at typical, so the input 1 dB compression point lies between -20
and -10 dBm. The tone pulls the LO, by 10 MHz at -20 dBm, and at -15 dBm
the pulled LO was still moving by 3.2 MHz over the window, so that level
has no figure. The model compresses earlier, at -20.1 dBm, and does not
pull its LO.

.. image:: plot_large_signal.png

.. include:: records/large_signal.rst

The model
---------

``model/gablo.va`` is a Verilog-A model for OpenVAF with the same pins as
``gablo``. Its LO is the cosine of a phase that integrates the tuning curve
of the bank code that b0 and b1 select, so the frequency is exact at any
time step. Each curve is a monotone cubic through the eleven points of the
extracted tuning sweep, with slopes that can only be positive. The RF port
is a series R, L and C. The transconductor is a transconductance behind the
input network's second-order response, with its own cubic. The quad
multiplies that current by the LO, with the switching and the split pairs'
load interpolated on the LO frequency, and its compression acts on the IF
nodes after the mixing, behind a pole of its own. The buffer is a gain
with a parallel R and C at the output. Noise is a white input-referred
source set from the noise bench's figure. Build it and use it in a
system deck as follows::

    make osdi                       # build/model/gablo.osdi

    .control
    pre_osdi build/model/gablo.osdi
    .endc
    .lib model/gablo_corners.lib typical
    Nmix rfp rfn ifp ifn ibias vtune b0 b1 vlo vdd vss gablo_model

``model/gablo_corners.lib`` holds a section for each corner, written by
``make model`` from the tuning sweep, the model bench and the noise bench
at that corner. Its first lines name the runs.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block
     - Meaning
   * - vco_cC_fK, vco_cC_dK
     - oscillator
     - LO frequency and slope of bank code C at the eleven knots from
       vtune 0.1 to 1.1 V
   * - gm_eff, gm_f0, gm_q
     - transconductor
     - RF current into the quad's sources per volt at the RF port, with
       the bleed and the quad attached and the LO running, and the input
       network's resonance and Q fitted to that current at 6.5, 7.8, 8.3
       and 8.8 GHz
   * - gm_a3
     - transconductor
     - Cubic coefficient of the drive, from two tones 500 MHz apart at the
       transconductor's output
   * - quad_switch_low, _mid, _high
     - quad
     - Fundamental of the quad's steering over the LO cycle at LO 7.5, 8.0
       and 8.5 GHz (2/pi for a hard switch)
   * - load_r_low, _mid, _high, if_c
     - split pairs
     - IF load per side, weighted by the steering, at the same LO
       frequencies, and the IF nodes' capacitance from transient runs
   * - quad_a3, quad_fp
     - quad
     - The rest of the cubic, acting on the IF nodes behind its own pole,
       fitted to how the quad's third-order products fall with the tones'
       spacing
   * - buf_gain, buf_rout, buf_cout, buf_vcm
     - buffer
     - Open-circuit gain, output resistance and capacitance, and output
       level
   * - rf_rs, rf_ls, rf_cs
     - RF port
     - Series R, L and C fitted to the port's impedance at 6.5, 7.8, 8.3
       and 8.8 GHz
   * - noise_nf_dsb_db
     - whole stack
     - DSB noise figure of the noise bench, set as a white input noise
   * - supply_i, vlo_i, bias_r
     - supplies
     - Rail and vlo currents, and the ibias pin's resistance

The model bench (``benches/model.tcl``, in CI at every corner) sets these
parameters from block runs of the extracted core and then compares the
model with the transistors at the same tuning, on the conversion gain and
on the desensitisation by a -27 dBm blocker at 6.5 GHz. The locked row
holds the gain difference to 1 dB, and a row of our own holds the
desensitisation difference to 1 dB. The model is of the enabled, settled
block. It does not show start-up or bias settling, its LO is not pulled by
large inputs as the circuit's is (see the large-signal record), and its
noise is white and flat across the band. Its third-order products grow as
a cube of the level, while the transistors' do not (records below). Use
the transistor netlist for those, with its fingers merged as ``make pex``
writes it (the README, Layout, says why Magic's netlist with a device a
finger is not valid).

.. include:: records/model_check.rst

Records
-------

The sweeps below are too long for CI. ``make band`` runs them on the model
at each corner and checks at least three points of each against the
extracted transistors (``make band`` at commit f4ecd6b). That run, and the
S11, start-up and large-signal records named at commits before 9e858e3,
were taken before the tank's loops were redrawn and Cf cut to 8.85 um, and
have not been run again. The tuning record and the corner library are from
``make model``'s steps on the redrawn core (commit 5eaa8b8). Every gain, noise
figure and desensitisation point holds within 1 dB (worst -0.68 dB, gain
at 7.8 GHz at slow), and every tuning point of the sweep within 0.01 MHz.
The tuning curves were also checked against a second sweep halfway
between their points (``make model`` at commit fa4efa7), where they are
within 2.5 MHz at every code and corner. One point of that sweep (slow,
code 0, vtune 0.35 V) could not be measured, because the LO there still
moved by 1.01 MHz between its windows. The two-tone points miss (model
-10.8 dBm against -15.4 to -17.1 dBm), because the model's one cubic
cannot follow products that depend on the tones' spacing and level. This
is on the open items.

.. include:: records/band_gain.rst

.. include:: records/tuning_model.rst

.. include:: records/iip3_model.rst

.. include:: records/blocker.rst

.. include:: records/band_check.rst

Layout
------

The core is 185.6 by 131.4 um. It is symmetric about its vertical axis,
with Q1 and Q2 mirrored, the quad in two common-centroid ABBA rows and the
split pairs interleaved, so that each tank node sees the same capacitance.
The tank ends are on TopMetal1 at the top edge, the RF pins at the bottom
and the IF pins at the sides.

Every differential current of the tank closes inside the core. The two
varactors sit back to back on one source-drain strap fed from vtune at its
middle, and the bank switches' sources meet on a strap straight across the
core. The wiring resistance of these loops is solved from Magic's resistance
extraction by ``tests/loops.test``: 4.48 ohm round the varactors and 4.05
and 2.45 ohm round bank bits 0 and 1 (commit 17a22de). The quad couplers
reach their gates through 11.05 and 11.25 ohm, over the 6 ohm aim, which
adds about 2% to the tank's loss. The rows simulate the capacitance-only
extraction, and ``make wired`` records the LO and the gain on the
resistance extraction.

.. image:: gablo_core_layout.png

Port
----

Gablo ports the balanced VCO-loaded mixer of Ho and Saavedra ("A Low-Noise
Self-Oscillating Mixer Using a Balanced VCO Load", IEEE Transactions on
Circuits and Systems I, 2011) to IHP SG13G2. The port report says what
changed and why, and ``make port`` prints it with our figures beside the
published ones.
