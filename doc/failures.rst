Design failures
===============

Each failure met while the stack was brought up, with its cause and fix.
Figures are from ngspice runs of the stack at the typical corner on the
schematic unless a corner is named.

Bleed pair led the transconductor at the first operating point
----------------------------------------------------------------

The first sizes gave the bleed pair 1.63 mA a side against 1.63 mA of Q1
current. The bleed drains went into triode, cp rose to 1.05 V and the quad
carried nothing. The PMOS diode had been sized for a 0.1 mA pref leg while the
pref npns ran at 0.2 mA each. We widened the diode and set the bleed to diode
ratio to about 3, and shortened the D1 degeneration to bring Q1 to 2.6 mA.
The bleed now takes 65% of the Q1 + Q2 current (lo bench, bleed_share_peak).

LO at 12.4 GHz with a 1.5 V swing and 4.9 dB of gain
------------------------------------------------------

With a 1.2 nH tank and little tuning capacitance the LO ran at 12.4 GHz. At a
1.85 nH tank it reached 8 GHz, but the differential swing was 1.25 V, far above
the split pairs' threshold, so the conducting device sat in triode most of the
cycle. The IF load fell to 59 ohm differential and conversion gain to 4.9 dB.
We cut the tank to 1.1 nH and doubled the bank and varactor capacitance, which
brought the swing at 8 GHz to about 0.6 V. The IF load rose to about 125 ohm
differential and the gain to 9 to 10 dB.

Varactor C-V step at the top of the vtune range
-------------------------------------------------

With the varactor gates biased at vlo (1.2 V) the inversion step sat at vtune
0.8 to 1.1 V, and code 2 tuned only from 7.23 to 7.29 GHz over vtune 0.1 to
0.5 V. We bias the gates at 0.7 of vlo from an rhigh divider, which centres the
step near vtune 0.6 V (code 2: 7.28 to 8.45 GHz).

Bank switches above the lv rating
---------------------------------

With the off drains pulled to vlo the tank swing took the off switch drains
to 1.72 V against the 1.5 V drain-to-source rating (lo bench, lv_vds_max_v).
The drains now sit at the 0.7 vlo node through 300 kohm, and the divider
carries 30 uA so that the on switches barely load it. The largest lv gate or
drain voltage fell to 1.34 V.

IF buffer sink near the edge of saturation
------------------------------------------

The first sinks (12/0.5 um at 0.93 mA) had a Vdsat of 0.40 V and only 0.07 V
of margin at the lowest v(ifp) (conv bench, sink_margin_v). They are now three
times wider with the diode scaled to match, at the same current.

False operating point in the trim
---------------------------------

A trim that moved vtune by ``alter`` between runs gave 7.18 GHz for every later
point. ngspice had started each operating point from the last solution and
converged on a false one, with the varactor bias node at -8.6 V. Every new
tuning point now uses ``alterparam`` and ``reset``, which keeps the mismatch
sample and starts the operating point afresh. Each .noise analysis starts
from a reset too.

ngspice stopped at the end point of a 30 ns run
-----------------------------------------------

At code 3 and vtune 0.1 V on the slow corner, ngspice 45 stopped with
'timestep too small' at exactly 30 ns. Every transient now runs 20 ps past
the end of its measurement window.

OSDI device totals in the .noise summary
----------------------------------------

ngspice 45 prints a wrong total for each OSDI device (the PSP transistors and
the kit's resistors) in the integrated .noise summary, while the parts of each
device add up to the circuit's total. Read as totals, the IF buffer's devices
gave 1e8 V^2. The noise bench sums the parts and fails when they differ from
the total by more than 1%.

Bias settling above its 3 ns budget
-----------------------------------

The Q1 + Q2 current reaches 90% of its final value 6.4 to 7.7 ns after the
enable edge (lo bench, bias_settle_ns, fast to slow), against the 3 ns that the
start-up budget gives the bias. The bias line settles with the D1 node
impedance (about 560 ohm with its degeneration) and the 1 kohm base feeds
driving two bases of about 1 pF each, mostly the 0.6 pF input couplers. Three
attempts were run with the lo bench at the slow corner, where it is worst:

1. Base feeds halved to 500 ohm (Rd halved to match): 6.57 ns, from 7.65 ns.
2. Input couplers cut to 0.34 pF as well: 4.86 ns, but the input resonance
   moved up, the conversion gain at the fast corner fell to 8.7 dB and S11 at
   7.8 GHz to -9.4 dB.
3. Couplers cut to 0.22 pF: 4.05 ns, with S11 at -4.4 dB and 5.4 dB of gain at
   the fast corner.

None reaches 3 ns without giving up the input match and the gain, so the
design keeps the 1 kohm feeds and 0.6 pF couplers. The start-up row is met,
and the bias budget stays on the pending list.

Start-up missed at the hot crossings
------------------------------------

After the tank was narrowed to the band and the split pairs cut to 14 um for
gain, the stack met every row at the three corners, but the crossings showed
that code 3 at vtune 0.1 V did not reach 90% of its amplitude within 30 ns at
the slow corner run hot (ss, 1.52 V, 70 C) nor at ff with the wcs passives and
bipolars (70 C). That state has the most tank capacitance and the most bank
switch loss, and a hot lv device has the least gm. Pairs of 17 and 20 um gave
19.1 and 16.3 ns at the slow and hot crossing. Doubling the bank switches
gave 14.1 ns with 17 um pairs but cut the top of the band below 8.5 GHz at the
slow corner, through their off capacitance. The design now has 17 um pairs,
switches of 90 um (bit 0) and 200 um (bit 1), a larger varactor (48 um with a
0.54 pF coupler) and a 0.13 pF fixed capacitor, which brings both crossings
under 15 ns (13.3 and 14.3 ns in the runs that settled the sizes) and keeps
the band. It cost about 0.6 dB of conversion gain at the fast corner.

LO drift after start-up
-----------------------

A 300 ns run at the trimmed point showed the LO still falling long after the
conversion window. Between the 14 to 34 ns window and the last 20 ns it fell
by 20.4, 9.3 and 14.8 MHz (typical, slow, fast). Start-up pumps the AC-coupled varactor gates about 20 mV down, and
they came back through 54 kohm on 0.85 pF, with the 7.7 kohm divider behind
them. The LO moves about 1.1 MHz per mV of varactor gate bias. With the gate
feeds cut to 2 kohm the drift at typical was still 7.1 MHz, because the
charge now had to leave through the divider. A divider of 1.5 kohm or 0.77
kohm (160 to 330 uA from vlo) brought it to 0.3 and 0.9 MHz. We chose an
NMOS follower from vlo instead, at about 50 uA, because the pumped charge
always pulls the gates down and a follower sources that charge at a few
hundred ohms. The quad gate feeds went from 57 to 10 kohm and the buffer gate
feeds from 82 to 5 kohm for the same reason.

Self-heating drift of the pref legs
-----------------------------------

With an ideal source on vbv the LO still rose by 1.2 MHz (typical), 1.5 MHz
(fast) and 2.4 MHz (slow) over the first 100 ns. Turning off self-heating in
every npn removed it, and turning it off in the pref legs alone left 0.07
MHz. The single-emitter pref legs ran about 1 K hotter than D1, so the bleed
crept up over about 15 ns, three times the device's own thermal time
constant.
The pref legs now have two emitters and the pref diode is twice as wide.
The same run then gave 0.04 MHz at typical, for 0.45 mA more supply current.

Bank code step on a running LO
------------------------------

Replacing the 270 kohm drain resistors with PMOS pull-ups from the varactor
bias node gave a 3 to 0 step of 47 ns at slow (vtune 0.1 V). The drains drew
their charge from vbv, which dipped by 21 mV, and the varactors followed it.
The bank now has its own follower (vbs) and pull-ups of 2/0.13 um, which
took the step to 24 ns at slow and 9 ns at fast. Wider pull-ups settle
faster but load the off bank. At code 0 and the fast corner the tank's net
conductance at start was -1.90 mS with the old resistors, -1.50 mS with the
2 um pull-ups and -1.27 mS with 4 um ones.

Start-up margin at the crossings
--------------------------------

With 15 fF more on each tank node, code 3 at vtune 0.1 V started in 15.2 ns
at ff with wcs passives (1.68 V, 70 C) and 14.1 ns at ss hot (1.52 V, 70 C).
There the mirror degeneration gives Q1 20% less current than at slow, and
the tank loss is almost all inductor (2.02 of 2.08 mS at 6.9 GHz). With the
bias held on from time zero the same case started in 11.9 ns, so the bias
ramp cost over 3 ns. Wider split pairs (21 um) gave 13.6 ns for 1.2 dB of
gain, and a smaller bleed (32 um) gave 10.5 ns for 3 dB. Instead the bleed
gates now lag the pref diode through 6 kohm, so the oscillator carries most
of the Q1 current for the first few ns. The base feeds were halved to 0.5
kohm. The ff, wcs case now starts in 10.8 ns and the ss hot case in 10.5 ns.
A longer lag (7.5 kohm) starts sooner but leaves the LO 1.5 MHz off its
final value in the conversion window at slow.

Standby current
---------------

The disabled stack draws the keep-alive current times about 40, because D1
mirrors it into Q1, Q2, the pref legs, the bleed and the buffer. The limit
is the pref legs: their collector sits at vdd less the pref diode's Vsg,
which at a few uA is only 0.24 V for a hot ff PMOS. Three attempts were run
for at most 20 uA at every corner, each judged by a short transient before
the enable edge (supply current and node voltages).

1. Keep-alive cut to 0.5 x 900 um rhigh: 7.7, 13 and 24 uA (slow, typical,
   fast), but the pref legs sat at 1.44 V before enable at fast.
2. The bleed pair, the pref diode and the nref leg as sg13_hv_pmos (higher
   threshold) with the same keep-alive: 7.5, 12.7 and 22.9 uA with the pref
   legs at 1.30 V, but their drains added enough capacitance at cp and cn to
   cut the gain over 14 to 34 ns at typical from 11.6 to 9.6 dB.
3. An NMOS cascode between pref and the pref legs, its gate at the middle
   of a 0.5 x 900 um keep-alive split in two: 7.7, 13 and 24 uA, with the
   pref legs' own collectors at 0.67 to 0.85 V before enable. Their Vce fell
   to 0.36 V when on at slow, code 3 at the ff, wcs crossing with 15 fF more
   per tank node started in 13.8 ns, and the lo bench, which takes the pref
   legs' Vce at pref, would read the diode node at 1.44 V.

The design keeps a 0.5 x 170 um keep-alive, the smallest that holds the pref
legs under 1.4 V at fast and at the ff, wcs crossing (1.364 and 1.392 V).
The disabled stack then draws 38, 64 and 115 uA (slow, typical, fast),
against 100, 167 and 294 uA before. The 20 uA target is not met.

The varactor and bank bias followers (see "LO drift after start-up") run
from vlo and draw 87, 102 and 120 uA from it at slow, typical and fast,
enabled or not. The lo bench counts that current in its standby figure, so
the disabled block takes 125, 166 and 235 uA from its supplies in all
(``make extract``, lo bench, ``standby_ua``).

Gain read low over the whole record
-----------------------------------

The conv bench took its DFT over every whole IF period back from 34 ns, so
the time before enable and the oscillator's growth counted as IF output. Over
the 14 to 34 ns window that its comment names, the same waveforms gave 11.36
dB at typical where the bench had printed 9.80 dB, and the noise bench's
quad-to-IF gain rose from -8.26 to -7.30 dB, which lowered the noise figure
from 4.55 to 4.20 dB. Earlier choices were judged on the low figure, among
them two of the three bias-settling attempts in "Bias settling against its 3
ns budget", whose gain losses are overstated by about 1.5 dB. Every DFT now
takes an explicit period count.

LO pulled by the S11 tones
--------------------------

With the LO settled, the s11 bench on the extracted core still saw the LO
move by 1.2 MHz between 14 to 24 ns and 24 to 34 ns, against 0.2 MHz in the
conv bench at the same tuning. The three -40 dBm tones pulled the LO at
their 40 MHz third-order beat with it (2 LO less 7.8 and 8.3 GHz). At -50
dBm the same run moved by 0.29 MHz, and the bench now uses that level.

Band after extraction
---------------------

The first extraction of the drawn core put the band about 250 MHz below the
schematic's (code 1, vtune 0.45 V at typical: 7.735 GHz against 8.0 GHz).
The tank nodes carry 35 fF of wiring each against the 20 fF estimate, and
the drawn devices' junctions add more. The circuit changes for the settled
LO then raised the band again, and Cf went from 9.2 to 9.35 um to balance
the margins on the extracted core (fast low end 7.404 GHz, slow high end
8.597 GHz, ``make extract``).

Trim start drift at ss with bcs passives
----------------------------------------

At the ss-transistor, bcs-passive crossing (1.52 V, -10 C) the trim started
from the fast corner's point (code 2, vtune 0.587 V), where this crossing's
LO runs at 8.27 GHz. The conv trim's first run read -2.34 MHz between 14 to
18 ns and 18 to 22 ns, and s11 read -1.05 MHz between 14 to 24 ns and 24 to
34 ns, so both stopped. No bias node follows the dip. From 14 to 34 ns vbv
and vbs hold within 0.06 mV, pref moves by 0.5 mV and the base of Q1 by 0.3
mV.

Two things add up to the dip. With no tone applied the LO falls by about 0.7
MHz in the trim's check, which is the pref legs' self-heating: with selft=0
in those two npns alone the run rises by 0.3 MHz instead, as it does with
self-heating off everywhere. The rest is the solver. With a tone on, reltol
1e-4 lets the LO wander by 1 to 1.5 MHz over 10 to 20 ns (also without the
8.3 GHz tone), while at reltol 1e-5 the same runs stay well within the
limit.

.. list-table:: LO drift at code 2, vtune 0.587 V
   :header-rows: 1

   * - Tones
     - reltol
     - 14-18 / 18-22 ns
     - 14-24 / 24-34 ns
   * - none
     - 1e-4
     - -0.69 MHz
     - -0.45 MHz
   * - none
     - 1e-5
     - -0.76 MHz
     - -0.47 MHz
   * - 8.3 GHz at -40 dBm (conv)
     - 1e-4
     - -2.34 MHz
     - -1.28 MHz
   * - 8.3 GHz at -40 dBm (conv)
     - 1e-5
     - -0.41 MHz
     - +0.53 MHz
   * - three at -50 dBm (s11)
     - 1e-4
     - -1.05 MHz
     - -1.05 MHz
   * - three at -50 dBm (s11)
     - 1e-5
     - -0.56 MHz
     - -0.32 MHz

No device value was changed, because the circuit's own drift is within the
limit and a resize would only move the solver's wander. The start point is
the fix. From code 3 at vtune 0.587 V (7.99 GHz at this crossing) the trim
closed in five runs, conv, noise and s11 read -0.22, -0.22 and -0.30 MHz,
and every row at the crossing was met.

Model gain with the published load equation
-------------------------------------------

The first form of the model took the split-pair load as the DC term of the
published trapezoid (Ho and Saavedra, Section II, equations (2) and (5)):
R_max less 2 tau_r / T_LO of its step down to 1 / (2 gm_dc). The model bench
on the extracted core at typical gives R_max = 386 ohm, 1 / (2 gm_dc) =
114 ohm and tau_r = 30 ps, so that term is 254 ohm, and the plain mean of
the load over the cycle is 181 ohm. With the bench's other factors
(Gm 56.3 mS, switching 0.625, buffer 0.743 loaded) those loads put the gain
at 16.4 and 13.5 dB against the transistors' 11.06 dB, an error of 2.4 to
5.4 dB. These two gains were computed from the printed factors; the model
itself was not run with them.

Our split pairs swing about 0.7 V, well past their threshold, so the load
peaks where the tank crosses zero and both pairs are nearly off, and it is
least at the peaks of the swing. In the published Fig. 8 the peak sits at
a swing of V_TH instead. The quad changes sides at the zero crossing, so
the commutated IF current barely sees the peak. The model now weights the
load by the quad's steering over the cycle (the fundamental of R(t) s(t)
over that of s(t)), which gives 133 ohm at typical. The model then reads
0.26 to 0.53 dB below the transistors at the three corners (model bench,
extracted core, before the final tuning fit). The published terms are still
printed beside it.

IIP3 stretch: three attempts
----------------------------

The stretch row asks for -10 dBm and the extracted core gives -16.78 dBm
(iip3 bench, tones 8.30 and 8.32 GHz at -30 dBm, CI at commit 63379a1).
The model bench's two-tone run (8.30 and 8.40 GHz at -30 dBm) refers the
third-order products to the input at four points along the chain. At
typical they are -10.9 dBm at the current into the quad, -19.3 dBm at the
current out of it, -19.4 dBm at the IF nodes and -19.7 dBm at the output.
The transconductor is therefore not the limit. The products appear where
the quad's IF current enters the split pairs, whose current is also the
oscillator's bias, so the IF swing modulates the LO amplitude and the
switching at the tones' beat. The intercept then moves with the split
pairs' share of the current and with the gain ahead of them.

Each attempt was run on the extracted core at typical, from commit f86f644.

1. Bleed pair M7 and M8 from 40 to 32 um, so the quad and the oscillator
   carry about 40% more current. The LO at the trim's first point moved by
   1.37 MHz between 14 to 18 ns and 18 to 22 ns, over the 1 MHz limit, so
   conv, iip3 and model could not trim, and lo_trim, conversion_gain and
   power went unmeasured.
2. Degeneration Ls from 0.15 to 0.22 nH (series resistance left at
   0.754 ohm). IIP3 rose to -15.85 dBm and the gain fell to 9.27 dB
   (transistors, model bench). S11 improved to -30.8, -21.8 and -15.8 dB.
   The gain at slow and fast was not run. The fast corner's gain would
   likely land near 8.7 dB against its 8 dB limit, for 0.9 dB of IIP3.
3. Bleed pair at 36 um, about 20% more current. IIP3 rose to -14.26 dBm,
   but the LO at the trim's first point moved by 1.007 MHz, so conv and
   model could not trim and their rows went unmeasured.

Reaching -10 dBm needs about 7 dB more. Trading gain for it costs about
2 dB of gain for each dB (attempt 2), against 2.5 dB of gain margin at
fast. Raising the oscillator's current trades with the LO settling that
the trim and every conversion row need (attempts 1 and 3). The design is
kept as it was, and the row stays on the pending list with its -16.78 dBm.

Model LO below its tuning curve
-------------------------------

The first model made its LO as a limit-cycle oscillator, two internal nodes
that rotate at the tuning curve's frequency with their amplitude held at 1.
Under the gear integration that every run uses, the rotation lost phase at
each step. With a 1 ps step the model's LO ran 6.8 MHz below its own
polynomial at all three corners (model bench with the fifth-degree tuning
fit). In a lone model deck at typical it ran 6.75 MHz low with gear at
1 ps and 1.69 MHz low at 0.5 ps, and 1.72 MHz low with trapezoidal
integration at 1 ps. The LO's phase is now a state that
integrates the tuning curve, and the LO is its cosine. Gear integrates a
ramp without error, so the LO lands on its curve whatever the step (within
70 Hz of 8.0 GHz with a 2 ps step in a lone model deck).

Model records against the transistors
-------------------------------------

``make band`` checks the model against the extracted core at three or more
points of each sweep (doc/records/band_check.rst). Three of its sweeps miss.

- Gain across the band. The model's block factors are taken at 8.3 GHz
  with the LO at 8.0 GHz, so its gain is flat across the band, while the
  transistors' falls as the LO rises: at slow from 11.76 dB at 7.8 GHz to
  8.71 dB at 8.8 GHz. The model is 1.35 dB low at 7.8 GHz and 1.69 dB high
  at 8.8 GHz at slow, and within 0.86 dB elsewhere. Block runs at the band
  edges would give the factors a frequency dependence; they are not built.
- Blockers. The model refers all of its compression, the quad's included,
  to the RF port, so a blocker far from the band compresses it as an
  in-band tone would. A 6.5 GHz blocker at -27 dBm desensitises the model
  by 6.0 dB and the transistors by 0.47 dB. The transconductor's own cubic
  alone would give about 0.6 dB, close to the transistors', which suggests
  that the quad's compression acts on the IF near the band only.
- IIP3 against level. The extracted core's IM3 does not grow as a cube
  between -35 and -30 dBm (IIP3 -10.2 and -16.8 dBm), and the model, with
  one cubic from tones 100 MHz apart, reads -19.5 to -18.5 dBm.

The datasheet gives these limits of the model beside its use.

Via arrays against the kit's DRC
--------------------------------

The first drawing of the via arrays on the RF, LO and tank nets failed
three rules at the IF couplers' TopVia1 pads (MIM.e, M5.b and TM1.b),
because the pad sat against the coupler's plate. The array now sits
0.35 um off the trunk, away from the coupler, with its TopMetal1 strip as
tall as the pad. Cf's 3 x 3 TopVia1 pad is taller than the 2 um tank bus
and must keep 1.64 um from Cf's top plate, so it hangs below the bus. The
quad couplers' Metal4 pads came 0.18 um from the b0 line and moved 0.25 um
down, and the source risers of in and cn would have shorted at full width,
so each is offset 0.36 um towards its own side.

Trim start after the via arrays
-------------------------------

The arrays add about 2.5 fF to each varactor gate and 1.2 fF to each tank
node, which lowered the LO by 12 to 24 MHz. At typical the committed trim
start (code 1, vtune 0.445 V) then gave 7.984 GHz, the trim stepped to
vtune 1.1 V, where the LO moved 1.2 MHz over 14 to 22 ns, and conv and
noise stopped in their trim. The start points were moved to where the
trim closed on that core (code 1 at 0.456 and 0.515 V at typical and slow,
code 2 at 0.596 V at fast), and conv at typical closed in one run.

Resistance extraction of the core
---------------------------------

Magic's RC extraction works on this core, varactors included (3.5 s,
1,718 resistors), but it leaves every finger on wire nodes of its own, so
the finger merge of ``make pex`` joins none of them (232 devices against
29). The first of the lo bench's eight runs then took 4.3 CPU minutes and
wrote a 272 MB waveform file, where the C-only netlist runs all eight in
2 min 28 s. The core stays C-only, and the wiring resistance that remains
on the RF, LO and tank nets after the via arrays is bounded by hand in the
design review table.

LO still moving at the band edge at two crossings
-------------------------------------------------

The 8.8 GHz conversion (LO 8.5 GHz) stopped in its trim at the ss and bcs
crossing (code 1, vtune 0.6 V) and at the ff and wcs crossing (code 0,
vtune 0.76 V), where the LO moved by -1.09 and +1.12 MHz between the 14 to
18 and 18 to 22 ns windows. The varactor and bank followers were suspected
first and ruled out (vbv flat within 0.1 mV from 12 ns). The cause is the
npn self-heating of the kit's model, with a thermal time constant of about
5.5 ns in Q1, Q2, the pref legs and D1. D1 warms far less than Q1, so Q1's
current rises while the core warms, and the split pairs, which carry Q1's
current less the bleed, see about three times that change. Turning
self-heating off in every npn (a diagnosis only) moved the ss and bcs drift
from -1.14 to +0.39 MHz. The pref legs warm too and partly cancel Q1's
rise through the bleed, by an amount that depends on their collector
voltage (pref 0.495 V against Q1's collector at 0.625 V at ss and bcs),
so the two crossings drifted in opposite directions. At ff and wcs the
bleed gate's RC (Rg) and the slow recovery of the bank's off drains added
to it.

Attempts, each on the trim's own path with the tone on (ss and bcs, ff and
wcs drift in MHz):

1. Bank pull-ups 8 um: -0.95 and -2.0, and the top of code 0 fell to
   8.507 GHz.
2. Bleed, diode and nref twice as wide with Rg 3 um: about -0.5 and -1.47.
3. The same 1.5 times as wide with Rg 6 um: -0.85 and -0.92, and with 8 um
   pull-ups -0.78 and -1.40. With 4 um pull-ups and Rg 8.5 um: -0.53 and
   +1.6.

The design now has the bleed, diode and nref 1.5 times as wide (M7 and M8
60 um, Md 39 um, Mn 3.9 um), Rg 6 um and 4 um pull-ups: -0.56 and +0.29
MHz, and both band edges convert. The wider diode lifted the pref legs to
Vce 1.4097 V at ff and wcs before enable, so the keep-alive resistor Rk
went from 170 to 100 um, which keeps them at 1.3853 V and raises the
standby current (standby current, on the open items). The ff and wcs
crossing's trims to 8.0 and 8.5 GHz need different start points, so a
crossing can now name a start for another target. A thermal match of D1
to Q1 would need another bias device, not a sizing change.

Trim to 7.5 GHz at the ff hot low-supply crossing
-------------------------------------------------

Before the bleed change the 7.8 GHz conversion at the ff, 70 C, 1.52 V
crossing ran out of its eight trim runs at 7.4949 GHz on the steep part of
code 3. With the new bias it converts in seven runs.

Model desensitisation against the transistors
---------------------------------------------

With the quad's cubic moved after the mixing, the first model run
desensitised by 10.26 dB against the transistors' 0.47 dB for -27 dBm at
6.5 GHz. An AC run at the operating point sees the tank's inductance
through the split pairs, so the IF node's capacitance came out as zero and
the blocker's own IF product reached the cubic at full size. The pole is
now taken from transient runs, and the quad's cubic gets a pole of its own
from how its third-order products fall with the tones' spacing (0.43 GHz
at typical). The model then still overstated desensitisation by 0.68 dB,
because the transconductor's cubic at the port came from tones 100 MHz
apart, whose products include the quad's. The port cubic now comes from
tones 500 MHz apart (IIP3 -7.3 against -10.9 dBm at typical), and the rest
goes with the quad's cubic. At slow the products fall faster than one pole
allows and the fitted pole stops at its 10 MHz lower bound, which still
gives a desensitisation error of 0.14 dB there.

Model IIP3 against level
------------------------

The transistors' third-order products are not a cube of the level, and
they depend on the tones' spacing. ``make band`` at commit f4ecd6b gives
the extracted core an IIP3 of -15.4, -17.1 and -17.1 dBm with tones at
-35, -30 and -25 dBm, 20 MHz apart at typical, while the model bench's
tones 100 MHz apart give -10.3 to -11.1 dBm along the chain. The model
takes its cubic from the 100 and 500 MHz pairs and so reads -10.8 dBm at
every level, 4.6 to 6.4 dB above the transistors. In the three ``make
band`` runs made while the model's compression was reworked (commits
53741e1, 4a89c52 and bc82e44, on the earlier bias) these points missed by
up to 9.7 dB the other way. Those runs aimed at desensitisation, not at
IIP3 against level, so this is not yet three attempts at this figure. The
points stay on the open items. A model of the products would need the
beat frequency's path through the oscillator's bias, which one cubic and
one pole cannot give.

Tank loops through single cuts and the ground ring
--------------------------------------------------

The via arrays of the first drawing reached every plate and gate bar, but
the varactors' source-drain straps each dropped to a 0.6 um Metal4 vtune
line through one cut a level, 132 um apart, and each bank switch's source
returned through one Via1, a 0.4 um Metal2 line and the ground ring. A
nodal solve of Magic's resistance extraction gave 77.8 ohm round the
varactor loop (74.6 of it in vtune) and 40.5 and 36.2 ohm round bank bits 0
and 1. The capacitance-only netlist of the rows showed none of it, and on
the resistance extraction the LO did not start at either band end.

The varactors now sit back to back over Cf on one source-drain strap, with
Metal2 to Metal4 under it and arrays along it, fed from vtune at its middle.
Their couplers moved next to Cf, the bank capacitors came inside the quad
couplers (bit 1 innermost, since it carries more current), and the switch
sources meet on a 5 um strap of Metal2 to Metal4 straight across the core,
through a row of cuts along each source bar. The loops are now 4.48, 4.06
and 2.45 ohm (``tests/loops.test``, commit 9e858e3). The redraw added fixed
capacitance, so Cf went from 9.35 to 8.85 um to put the band back.

Bleed mirrored from the far end of the pref bus
-----------------------------------------------

With both loops closed the LO still barely started on the resistance
extraction. We set one group of nets' wiring at a time to 1 mohm and ran
the tank's small-signal admittance at typical, code 3, vtune 0.1 V. Only
pref mattered. Its wiring alone moved the tank's net conductance at the
resonance from +0.38 to -1.04 mS, against -1.18 mS with every wire at zero.
Rg took the bleed's gate bias from the pref bus, behind about 60 ohm that
carry the diode's 1 mA, so the bleed's gate sat some 60 mV off its mirror's
and the bleed took current from the quad and the split pairs. Rg now takes
pref at the diode, next to its drain.

The resistance extraction still shows part of this, because signoff hangs
the mended npn13G2 collectors of the pref legs on one node of the net,
which lands on Rg's own contact, so the legs' current passes through it in
that netlist and not in the layout. Setting pref's wiring alone to zero
there moves the net conductance at ff and wcs, code 3, vtune 0.1 V from
+0.19 to -0.06 mS (commit 9e858e3).

Start-up margin below 2: three attempts
---------------------------------------

The split pairs' negative conductance over every other loss at the tank is
1.60, 1.67 and 1.50 at typical, slow and fast and 1.21 at the ff and wcs
crossing (lo bench, commit 9e858e3), against our aim of 2. The tank's
inductor alone is 80 to 85% of the loss, since its Q of 12 is set by the
specification. The split pairs are also the IF load, whose resistance
falls as their transconductance rises, so the gain falls with each step in
margin. Each attempt below was run on the merged extracted core with the
sizes changed in the netlist and the schematic together.

1. Less bleed current, so that the pairs carry more. With the bleed pair
   at half its width, and 1.2 times the inductance to keep the band, the
   margin was 2.69 to 2.85 at the three corners, but the pairs' gate-source
   voltage reached 1.65 V at slow, above the kit's 1.6 V, and the conv
   bench's trim stopped at every corner on an LO moving by 1.2 to 2.4 MHz
   between its windows. At 0.8 of its width alone the gain fell from 10.66
   to 8.98 dB at typical.
2. A larger tank inductance, 1.3 to 2 times 1.1 nH, with Cf and the bank
   cut to keep the band. Alone this reached 1.61 at ff and wcs at twice
   the inductance, where the band's top at slow fell to 7.9 GHz. With 1.7
   times, the bank at 0.65 of its area, the pairs 10% wider and the bleed
   5% narrower, the small-signal margin was 2.07 or more everywhere, but
   the larger swing took the gain to 5.7 dB at typical and opened gaps of
   99 and 197 MHz in the band at typical and slow.
3. Wider split pairs, 1.3 to 2.5 times. Twice as wide gave 1.39 at ff and
   wcs, and the added capacitance took the band's top at typical to
   8.12 GHz. With the pairs 1.3 times as wide, the bleed at 0.85 and 1.5
   times the inductance the margin was 1.98 at ff and wcs, and the gain
   5.3 dB at typical. That gain was taken with the npn self-heating
   switched off, because with it the trim stopped on a drifting LO.

A margin of 2 with the gain held needs the IF load set apart from the
pairs' transconductance, for example a resistor between each pair's common
source and its IF node, which the LO's differential current does not see.
That changes the architecture and needs a review first, so the row stays
on the open items with the figures above.

Quad gate straps and the inner bank switch broke two of the kit's rules
-----------------------------------------------------------------------

The quad's Metal4 gate straps, 1.14 um wide, ran side by side over 22 um
with 0.22 to 0.23 um between them, where Metal4 needs 0.24 um beside a line
wider than 0.39 um over a run of more than 1.0 um (M4.e). The inner bank
switch, 20.7 um wide, had its only substrate tie at its outer end, so its
inner end lay 21.9 um from a tie, past the 20 um that LU.b allows for every
part of N+ active outside NWell. Neither rule fired in the kit's KLayout
deck, as signoff runs it or in its full set. The gqn strap now sits 0.03 um
lower, 0.25 um from the gqp strap's gate pads, and the inner switch has a
second tie at its inner end under the vss strap.

The redraw raised the LO by about 3 MHz, and at typical the
committed trim start (code 1, vtune 0.456 V) gave 7.986 GHz. The trim then
tried vtune 1.1 V, where the LO runs at 8.361 GHz, 61 MHz from the 8.3 GHz
tone, which pulls it at the beat: the two 4 ns windows from 14 to 22 ns
disagreed by 1.616 MHz with the tone on (CI at commit 17a22de) and by
0.015 MHz with it off (one run of the trial outside the repository), and
conv, noise and model stopped in their trim. Typical's start is now
vtune 0.465 V, where the trim closes in its first run at 8.00028 GHz
(``signoff sim signoff/gablo.toml conv --corner typical`` at commit
f657e71).
