Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and a second review of the plan added one more
case. The first stack on the schematic was then reviewed in turn (R10 to
R15 below). Each finding is kept with the run or test that now covers it.

In the first table, figures come from ``signoff run signoff/gablo.toml`` in
``.ci/run`` on a clean clone at commit 48942d3, on the schematic netlist
(values in ``build/signoff/gablo/spec/values.csv`` and each bench's
``command.log``), except where another run is named. Those runs predate the
gain window fix of R10.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - With no bias current the bleed leakage pulled cp to the rail, so Q1 and
       Q2 sat at Vce = vdd. At enable the pref leg, fed straight from the diode
       node, came up first and the bleed carried all of the Q1 current.
     - high
     - A keep-alive of about 5 uA from vdd (rhigh) into the diode node keeps
       every npn lightly on. The pref leg is two npns whose bases sit on the
       Q1 and Q2 bases, behind the same RC.
     - lo bench at all corners, Vce of every npn from the first time point:
       least 0.454 V (slow), greatest 1.301 V (fast). Peak bleed share of the
       Q1 + Q2 current, as a 0.5 ns running mean through the LO ripple:
       0.675 to 0.683.
   * - R2
     - Bias settling is limited by the charge on the bases and couplers, and a
       node-voltage criterion read settled while the current was 3% of final.
     - high
     - Settling is judged by branch current. The keep-alive pre-charges the
       bases. The 3 ns bias budget is not met (three attempts in the failure
       notes), so it stays on the pending list.
     - lo bench, bias_settle_ns: 6.38 (fast), 7.09 (typical), 7.62 ns (slow).
       Open. The start-up row holds at 8.72 to 9.21 ns.
   * - R3
     - A kick at the enable edge decays to nV before the tank has gain, and
       start-up then follows the solver's noise.
     - high
     - Every bench fires the 1 mV kick 3 ns after the edge
       (``gablo::bench::stack``). Start-up still counts from the edge.
     - lo bench at slow, run outside CI as ``CORNER=slow RELTOL=1e-4 tclsh
       benches/lo.tcl`` and again with ``RELTOL=1e-5`` (circuit of commit
       020d7b9): start-up 9.208 and 9.200 ns, 0.008 ns apart.
   * - R4
     - The 90% start-up rule passed a dead oscillator, and a failed meas kept
       an old value.
     - high
     - A run counts only when the final envelope is above 0.2 V and its last
       two 5 ns means agree within 2%. Every figure is measured in Tcl on a
       waveform file written afresh by that run.
     - tcltest ``startup-2.*`` (decaying ring, late-growing envelope, dead
       tank) and ``read-2.*`` (empty, cut-short and garbled files): all fail as
       they must.
   * - R5
     - A model built from collector current and the load left out the loss at
       cp and cn and the overlap factor, about 2 dB in all.
     - high
     - The model bench takes Gm as the RF channel current of the quad's four
       devices, with the bleed and quad attached and the LO running, and the
       switching factor from the LO at the quad gates and the quad's
       overdrive. The load is the split pairs' over the LO cycle, weighted
       by that switching, because the published trapezoid overstates it by
       5.4 dB at our swing (design failures). The transistors' gain comes
       from a run of its own.
     - model bench in CI at commit 243ba4f: gain_error_db 0.33, 0.63 and
       0.20 dB (typical, slow, fast), against 1 dB. With the model of R18,
       at commit ba983df: 0.38, 0.72 and 0.47 dB.
   * - R6
     - Benches that share no results made CI three times the planned cost.
     - medium
     - Each trim starts from a committed code and vtune per corner
       (``benches/trim_start.tcl``). Leak and iip3 stay at typical.
     - The whole of ``.ci/run`` timed once on 8 cores at commit 48942d3:
       3 min 3 s wall, 20 CPU minutes. On the extracted core, with the
       fingers merged, at commit 63379a1: 9 min 32 s wall and 52 CPU
       minutes, of which the spec check of ``signoff/gablo.toml`` took
       413 s. With the model bench and its fault, at commit 243ba4f:
       16 min 9 s wall and 73 CPU minutes, of which that spec check took
       612 s and its faults 250 s. At commit d22bb49: 14 min 27 s wall and
       74 CPU minutes (spec 528 s, faults 240 s). With the blocker point in
       the model bench, at commit ba983df: 8 min 54 s wall and 40 CPU
       minutes (spec 293 s, faults 195 s).
   * - R7
     - A secant trim missed 10 MHz on steep tuning curves for 59 of 200
       targets.
     - medium
     - The trim brackets with the code's vtune ends and closes by regula falsi
       with the Illinois step, within 8 runs.
     - tcltest ``illinois-*`` and ``search-*`` on steep and shallow tanh
       curves with targets in the overlap zones. Within one code every target
       converges. Four cases that start two codes away still need 9 to 11
       runs for some targets and are listed misses (``tests/misses.txt``).
   * - R8
     - A follower read straight from ip had too little headroom for its sink.
     - medium
     - The buffer reads ip and in through 0.95 pF couplers biased from vlo.
       The sinks were widened to lower their Vdsat.
     - conv bench at slow: lowest v(ifp) 0.454 V, sink Vds less Vdsat
       0.226 V, gain 9.86 dB.
   * - R9
     - Bank switches at vdd saw more than the lv rating.
     - low
     - The bank pins take the 1.2 V logic level (vlogic). The off drains sat
       at 0.7 of vlo through 300 kohm, and since R13 they are pulled up to
       vbs (about 0.78 V) by PMOS devices, which keeps the tank swing on
       them inside the rating. The split pairs' drains still swing about
       2.2 V above the substrate, which the rail and topology force (R15).
     - lo bench at all corners, at commit 48942d3: largest lv gate voltage
       1.337 V, drain to source 1.227 V, drain junction 2.201 V (the split
       pairs). The present figures are under R15.
   * - N1
     - ngspice holds the noise bench's source resistors at the corner
       temperature, so at 70 C the noise figure of a 290 K source read low.
     - medium
     - The noise bench scales the source resistors' contribution to 290 K
       before it forms the noise factor.
     - noise bench at the fast corner: 4.82 dB against the 7.5 dB limit, with
       the source referred to 290 K.

Review of the first stack
-------------------------

These findings came from runs of the landed stack on the schematic. Unless
another run is named, the figures below are on the extracted core, from
``signoff sim signoff/gablo.toml conv lo s11 noise hop --out build/x_all -j
8`` at commit 8614ccd.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R10
     - conv and the noise bench took their DFTs over the whole record, so
       the time before enable and the LO's growth counted as IF output. The
       gain read 9.80 dB at typical where the 14 to 34 ns window gives
       11.36 dB.
     - high
     - Every DFT takes an explicit period count (a required argument of
       ``gablo::meas::dft``), and conv and noise print the window they used.
     - tcltest ``dft-*`` with a tone that starts halfway through the record.
       conv at typical on the schematic of commit 5405d56: 9.797 dB before,
       11.360 dB after; NF 4.547 dB before, 4.204 dB after. Extracted now:
       gain 11.06, 11.05 and 10.47 dB (typical, slow, fast).
   * - R11
     - The AC-coupled varactor, bank, quad and buffer gates settled over
       tens to hundreds of ns, so the trimmed LO fell 9 to 22 MHz after the
       trim and conversion windows.
     - high
     - Varactor gates fed through 2 kohm from an NMOS follower (vbv) with
       its own decoupling, quad and buffer gate feeds at 10 and 5 kohm,
       two-emitter pref legs against their self-heating drift. Every run
       that measures an LO frequency fails if the LO moves by more than
       1 MHz between its last two windows.
     - tcltest ``steady-*`` (a drifting tone fails, a steady one passes).
       ``make settle`` at commit 3c5b3af (300 ns at the trimmed point): the
       LO in its last 20 ns sits 0.23, 1.80 and 0.09 MHz from 8.0 GHz
       (typical, slow, fast) and 0.02, 0.31 and 0.16 MHz from the 14 to
       34 ns window. The schematic before the fix gave 21.7, 10.4 and
       19.5 MHz from 8.0 GHz.
   * - R12
     - Start-up at the ff, wcs crossing had 0.3 ns of margin, and 10 fF
       more per tank node failed it.
     - high
     - The bleed gates lag the pref diode through 6 kohm, so the oscillator
       carries most of the Q1 current for the first few ns, and the base
       feeds were halved.
     - The crossings with 15 fF more per tank node, on the schematic of
       commit 672a3e2 (scratch copies of ``spice/gablo.spice``): start-up
       10.46 ns (ss hot), 6.71 ns (ff hot at 1.52 V), 5.26 ns (ss with bcs
       passives), 10.85 ns (ff with wcs passives). On the extracted core
       see the crossing table below. Bias settling is still 6.1 to 6.8 ns
       against its 3 ns budget and stays on the pending list.
   * - R13
     - A bank code step on a running LO settled through 270 kohm drain
       resistors, 6.4 MHz off 75 ns after the step.
     - medium
     - The off drains are pulled up by 2/0.13 um PMOS devices gated by
       their own bit, from a second follower (vbs) with its own
       decoupling.
     - hop bench (3 to 0 at 20 ns, 0 to 3 at 70 ns, vtune 0.1 V) at commit
       fa4efa7, with the 4 um pull-ups of R19: 3 to 0 within 1 MHz after
       8.8, 14.9 and 3.4 ns, 0 to 3 after 1.4, 3.6 and 1.9 ns (typical,
       slow, fast). With the 2 um pull-ups they were 13.3, 23.0 and 8.9 ns
       and 2.6, 4.0 and 1.4 ns.
   * - R14
     - The disabled stack drew 100 to 294 uA, the keep-alive mirrored into
       every branch.
     - medium
     - The keep-alive is the smallest that holds the pref legs under 1.4 V
       before enable (0.5 x 100 um rhigh since the bias change of R19).
       Three attempts at 20 uA are in the failure notes, and the row stays
       on the pending list.
     - lo bench ``standby_ua``, rail and vlo together, in ``.ci/run`` at
       commit ba983df: 209, 151 and 310 uA (typical, slow, fast), of which
       vlo supplies 102, 87 and 120 uA to the bias followers. It was 166,
       125 and 235 uA until the keep-alive went from 170 to 100 um with
       the bias change of R19. The Vce rows hold from the first time point
       (0.452 to 1.356 V).
   * - R15
     - The split pairs exceed the kit's lv drain-bulk and gate-bulk limits,
       and the bench did not compute gate-bulk.
     - medium
     - The lo bench takes every lv device and its nets from the netlist
       being simulated and prints the worst of each terminal pair and the
       largest oxide voltage while the channel is formed.
     - lo bench, worst over corners: gate-bulk and drain-bulk 2.156 V (split
       pairs, over the 1.6 V limit, because the tank nodes sit at vdd and
       swing above it), drain-source 1.517 V at fast (under 1.6 V, over the
       1.5 V in the model header), gate-source 1.336 V, source-bulk
       1.308 V, oxide with the channel formed 1.336 V.

Review of the drawn core and the model
--------------------------------------

The drawn core, its extraction, the model and the records were reviewed
once both configurations passed (R16 to R20). Figures are on the extracted
core unless the model is named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R16
     - The varactor gates, base couplers, quad couplers, bank plates and
       the split pairs' and quad's gates and sources were reached through
       single-cut via stacks, about 36 ohm from Metal1 to a Metal5 plate,
       which the C-only extraction never shows. At the ff and wcs crossing
       that put about 1.35 mS across the tank at code 3.
     - high
     - Via arrays on every RF, LO and tank connection: 3 x 3 or more on
       each level, and one row (or column) of three where a 0.4 um Metal2
       track or quad drain bar is no wider. The varactor gate bar takes
       3 x 16 cuts on each of Via1 to Via4 along its whole length, so it
       is fed at both ends. Magic's RC extraction works on the core but
       leaves every finger unmerged (design failures), so the core stays
       C-only and the remaining wiring resistance is bounded by hand
       below.
     - tcltest ``vias-*``: the built GDS has its array at each of the 45
       listed connection sites, and a single-cut stack drawn by the test
       is refused. After the change: ``.ci/run`` at commit ba983df, which also
       carries the bias change of R19: every row met at every corner, gain
       10.82, 10.84 and 10.00 dB, start-up 7.04, 6.83 and 7.31 ns, S11 at
       worst -12.3 dB, NF at worst 5.45 dB (typical, slow, fast). With the
       arrays alone, at typical (``signoff sim`` at commit 32511a0): LO
       7.162 to 8.801 GHz (7.173 to 8.825 before), start-up 6.80 ns
       (6.77), S11 -17.8, -17.2 and -14.3 dB (-17.9, -17.4 and -14.4),
       gain 11.03 dB (11.06), NF 4.80 dB (4.79). The arrays add about
       2.5 fF to each varactor gate and 1.2 fF to each tank node, and a
       C-only extraction cannot show the resistance that they remove. At the ff and wcs
       crossing code 3 at vtune 0.1 V starts in 11.76 ns with the arrays
       alone (11.65 ns before) and 13.13 ns with the bias change of R19.
   * - R17
     - The fifth-degree tuning polynomials fell with vtune over part of
       0.75 to 1.05 V at every code and corner, by up to 25 MHz.
     - medium
     - A monotone cubic (Fritsch and Carlson slopes) through the eleven
       points of each code's sweep, in the model and in ``make model``.
       A fit with a falling sweep or a slope that is not positive
       anywhere over 0.1 to 1.1 V is refused.
     - tcltest on a saturating tanh sweep and on falling, flat, garbled
       and short sweeps. ``make model`` steps at commit fa4efa7: least
       slope 15.9 to 22.3 MHz/V (typical), 12.4 to 21.0 (slow), 7.0 to
       12.3 (fast). With each inner point left out in turn, so that the
       curve spans a 0.2 V gap, the worst error is 9.8 to 15.4 MHz, near
       the knee at 0.7 to 0.8 V and the slow start at 0.2 to 0.4 V. The
       3 MHz aim is not met on left-out points (open items). At the
       sweep's own points the model is within 0.01 MHz.
   * - R18
     - The model's gain was flat across the band while the transistors'
       fell by 3 dB at slow, and its whole cubic acted at the RF port, so
       a far blocker desensitised it by 6.04 dB against 0.47 dB.
     - medium
     - The transconductor's current comes from block runs at 6.5, 7.8,
       8.3 and 8.8 GHz through the input network's second-order
       response, with its cubic behind it. The switching and load come
       from runs at LO 7.5, 8.0 and 8.5 GHz. The quad's cubic acts on the
       IF nodes after the mixing, behind a pole fitted to how its
       third-order products fall with the tones' spacing. The CI model
       bench adds a -27 dBm blocker at 6.5 GHz and a row of our own on
       the desensitisation error.
     - Model bench in ``make model``'s steps at commit fa4efa7: gain
       error 0.38, 0.72 and 0.47 dB, desensitisation error 0.20, 0.53 and
       0.12 dB (typical, slow, fast). ``make band`` at commit f4ecd6b: every gain,
       noise and desensitisation point within 1 dB at every corner (worst
       -0.68 dB, gain at 7.8 GHz at slow; desensitisation 0.65 against
       0.45 dB for -27 dBm at 6.5 GHz). The two-tone points miss by 4.6 to
       6.4 dB and are on the open items.
   * - R19
     - The 8.8 GHz conversion could not trim at the ss and bcs and the ff
       and wcs crossings: the LO still moved by 1.09 and 1.12 MHz between
       the 14 to 18 and 18 to 22 ns windows.
     - medium
     - The cause is npn self-heating (about 5.5 ns), which D1 does not
       share with Q1, with the bleed gate's lag at ff and wcs. The bleed,
       diode and nref are 1.5 times as wide, Rg is 6 um and the bank
       pull-ups 4 um, so that the pref legs' own heating offsets Q1's
       better at every crossing. Rk went to 100 um to keep the pref legs
       under 1.4 V before enable. The ff and wcs crossing starts its
       8.5 GHz trim from a point of its own.
     - ``make edges`` at commit fa4efa7: 13 of the 14 band-edge
       conversions run, 8.04 to 11.81 dB, with the LO drift within
       0.45 MHz. The 7.8 GHz conversion at the ss, 70 C crossing stops in
       its trim at code 2, vtune 0.437 V (-1.069 MHz), so the finding is
       not closed at every code and vtune (open items, three attempts in
       the design failures). ``make crossings`` at 8.0 GHz converts at
       all four crossings.
   * - R20
     - The open items said every part was built while the quadrature
       version is not, and three test outputs were committed at the
       root.
     - medium
     - The quadrature version stands on the open items as not built.
       ``tests/all.tcl`` gives tcltest a scratch folder of its own
       (``-tmpdir``) and removes it after the run, and the three files
       are gone.
     - ``tclsh tests/all.tcl`` on a clean tree leaves ``git status``
       clean.

Review of the tank loops and the oscillation margin
---------------------------------------------------

The drawn core was then reviewed on Magic's resistance extraction (R21 to
R25), which the rows do not simulate. Loop figures are nodal solves of that
extraction's wiring resistors by ``tests/loops.test``. Margins are the lo
bench's, on the merged capacitance-only netlist that the rows simulate.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R21
     - Each varactor's source-drain strap dropped to the vtune line through
       one cut a level, and the two varactors met 132 um apart on a 0.6 um
       line, 77.8 ohm round the loop.
     - high
     - The varactors sit back to back over Cf on one source-drain strap,
       Metal1 to Metal4 with arrays along it, and vtune reaches the strap's
       middle, where only DC flows. Their couplers are the plates next to
       Cf.
     - ``tests/loops.test`` at commit 9e858e3: varactor loop 4.48 ohm
       (bound 6), of which 1.15 ohm on the strap. ``tests/vias.test``
       traces the strap.
   * - R22
     - Each bank switch's source returned through one Via1, a 0.4 um
       Metal2 line and the ground ring, 40.5 and 36.2 ohm round bits 0
       and 1.
     - high
     - The switch sources meet on a 5 um strap of Metal2 to Metal4
       straight across the core, through a row of cuts along each source
       bar. Bit 1 sits inside bit 0, where the strap is shorter. Each drain
       reaches its plate through one array along the whole drain bar. The
       b0 and b1 feeds of the switches and pull-ups are rows of three.
       The widths are unchanged, with their on-resistance and off
       capacitance noted in the schematic.
     - ``tests/loops.test`` at commit 9e858e3: bit 0 4.06 ohm (bound 6),
       bit 1 2.45 ohm (bound 3), of which 2.25 and 1.49 ohm on the strap.
   * - R23
     - The via test counted cuts only at the sites that the layout script
       listed, so unlisted single cuts passed.
     - medium
     - ``tests/vias.test`` traces each RF, LO and tank net in the GDS with
       KLayout from a pin or a listed site and refuses any cut cluster with
       fewer cuts than its site allows: a 3 x 3 array where both metals
       have room, a row of three on a narrower track.
     - The landed layout's strap and source drops, drawn again at test
       time, are refused. The present core passes at every traced net.
   * - R24
     - The review table said that the left-out tuning error was on the
       open items, and it was not.
     - medium
     - The error on points left out of the tuning fit stands on the open
       items with its figure.
     - ``signoff/pending``, row ``tuning_left_out``.
   * - R25
     - With both loops closed the LO still barely started on the
       resistance extraction, and the oscillator had too little margin
       for the loss that the capacitance-only netlist leaves out.
     - high
     - Setting each group of nets' wiring to zero in turn showed pref as
       the cause. Rg took the bleed's gate bias from the pref bus behind
       about 60 ohm that carry the diode's 1 mA, so the bleed's gate sat
       some 60 mV off its mirror's. Rg now takes pref at the diode, and
       the bleed gates are joined by a Metal4 strap with arrays at both
       ends of each gate bar. The lo bench prints the margin at every
       code's vtune ends, with a row of our own at 2. It is not met:
       three attempts in the design failures.
     - Net conductance at the resonance, code 3, vtune 0.1 V, typical:
       +0.38 mS before the pref change, -0.76 mS after, -1.21 mS at zero
       wiring. lo bench at commit 9e858e3: margin 1.60, 1.67 and 1.50
       (typical, slow, fast), 1.28, 1.54, 2.01 and 1.21 at the ss hot,
       ff hot low, ss bcs and ff wcs crossings. Open, with the resistance
       extraction's start at ff and wcs (``make wired``).

The hand bounds below were written before the loop test, and the loop test
now measures the tank's loops on Magic's resistance extraction.

Wiring resistance left on the RF, LO and tank nets after the via arrays,
bounded by hand at 9 ohm a cut for Via1 to Via4, 2.2 ohm for TopVia1, and
sheet resistances of 0.110 ohm (Metal1), 0.088 ohm (Metal2 to Metal5) and
0.018 ohm (TopMetal1). Magic's RC extraction of the same terminals is given
beside it where it reads them, before and after the arrays.

.. list-table::
   :header-rows: 1

   * - Net
     - Connection
     - Bound (ohm)
     - Before (ohm)
     - Magic RC before, after (ohm)
   * - gvp, gvn
     - gate bar to varactor coupler
     - 0.8
     - 36
     - 37.3, 1.6
   * - bq1, bq2
     - input coupler to Q1 and Q2 base
     - 5.3
     - 38
     - not read (Magic puts the npn base at Rb)
   * - gqp, gqn
     - quad coupler to quad gates
     - 10.6
     - 35
     - 39.5, 14.1
   * - d0p to d1n
     - bank switch drain to bank capacitor
     - 1.6
     - 9.4
     - 7.6, 1.9
   * - tp, tn
     - split pair drains to tank bus
     - 2.4
     - 7.3
     - not run
   * - tp, tn
     - cross-coupled gates
     - 8
     - not bounded
     - not run
   * - ip, in
     - split pair sources to quad drains and IF coupler
     - 13
     - not bounded
     - 46.1, 13.4
   * - cp, cn
     - quad sources to collector trunk
     - 8.5
     - not bounded
     - 10.0, 8.5

Crossings
---------

The lo, conv, s11 and noise benches were run once outside CI at the four
crossings of the corners, on the extracted core with the tank loops closed
inside the core. lo and conv ran as ``signoff sim benches/records.toml lo
conv --corner ...`` at commit 9e858e3, s11 and noise in the same way at
commit 76ab422, with the same circuit (the benches of ``make crossings``).
Band-edge gain is from ``make edges`` at commit 76ab422
(``doc/records/band_edges.rst``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Lowest LO (GHz)
     - Highest LO (GHz)
     - Start-up (ns)
     - Margin
     - npn Vce (V)
     - Gain 7.8 / 8.3 / 8.8 GHz (dB)
     - Worst S11 (dB)
     - NF (dB)
   * - ss, 1.52 V, 70 C, wcs passives
     - 6.955
     - 8.579
     - 11.99
     - 1.28
     - 0.504 to 1.136
     - 8.69 / 9.26 / 8.66
     - -11.6
     - 6.42
   * - ff, 1.52 V, 70 C, bcs passives
     - 7.380
     - 8.987
     - 7.31
     - 1.54
     - 0.591 to 1.205
     - 9.24 / 9.29 / 9.11
     - -15.5
     - 5.72
   * - ss, 1.52 V, -10 C, bcs passives
     - 7.460
     - 8.976
     - 5.50
     - 2.01
     - 0.441 to 1.068
     - 11.66 / 11.22 / 10.05
     - -19.4
     - 3.86
   * - ff, 1.68 V, 70 C, wcs passives
     - 6.893
     - 8.550
     - 13.01
     - 1.21
     - 0.615 to 1.385
     - 8.56 / 8.71 / 7.83
     - -11.6
     - 6.57

Every locked row that these benches measure is met at every crossing, and
the start-up margin of our own is met only at the ss and bcs crossing (open
items). At the ff and wcs crossing, start-up (13.01 ns at code 3, vtune
0.1 V, against 13.13 ns before the loops were closed), the greatest npn Vce
(1.385 V) and the highest LO (8.550 GHz) keep thin margins, and the gain at
8.8 GHz is 7.83 dB (8.04 dB before). Two band-edge conversions stopped in
their trim on an LO that moved by just over 1 MHz at vtune 1.1 V (8.8 GHz at
typical, 7.8 GHz at slow), and the one at the ss, 70 C crossing that stopped
before now converts (open items).

Solver tolerance
----------------

Every bench runs at reltol 1e-4 (``[spice] options`` in
``signoff/gablo.toml``). Once, outside CI, conv, lo, s11 and noise ran at
typical on the extracted core with reltol 1e-5 in a scratch copy of that
configuration (commit efb647b, otherwise unchanged). The gain moved from
11.063 to 11.076 dB and the noise figure from 4.788 to 4.802 dB. S11 moved
by at most 0.34 dB, start-up from 6.772 to 6.770 ns, and the least and
greatest npn Vce not at all in the fourth digit. The LO at a fixed
code and vtune read 10 to 22 MHz higher (7.1832 against 7.173 GHz at the
bottom of the band, 8.8465 against 8.8246 GHz at the top). Every figure
keeps its row met, and the band's margins (96 MHz at each end) cover the
shift. The ss and bcs crossing showed the other side of this tolerance: with
tones on, the LO wandered by 1 to 1.5 MHz over 10 to 20 ns at 1e-4 and not
at 1e-5 (see the failure notes).
