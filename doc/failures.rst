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
