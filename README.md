# Gablo

Gablo is a double-balanced self-oscillating downconverter for the 7.8 to 8.8 GHz
receiver of a wearable UWB ranging radio, on IHP SG13G2. An inductively
degenerated npn13G2 transconductor, an sg13_lv switching quad and an LC
oscillator share one DC current from a 1.52 to 1.68 V rail. The oscillator's
split cross-coupled pair is also the mixer's IF load, so the stack needs no LO
buffer and no IF load resistors. A PMOS bleed pair supplies most of the
transconductor's current, and a source-follower buffer drives the 300 MHz IF
into 2 kohm in parallel with 0.5 pF. The technique is ported from the balanced
VCO-loaded mixer of Ho and Saavedra ("A Low-Noise Self-Oscillating Mixer Using a
Balanced VCO Load", IEEE Transactions on Circuits and Systems I, 2011, Section II).

```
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
```

## Pins

| Pin | Use |
|---|---|
| vdd, vss | Rail, 1.52 to 1.68 V |
| rfp, rfn | RF input, 7.8 to 8.8 GHz, from a 100 ohm differential source |
| ifp, ifn | IF output, 300 MHz, into 2 kohm in parallel with 0.5 pF differential |
| ibias | Bias current, 100 uA drawn from vdd. Enable is this current stepping on after the rail has settled, and the start-up time and the npn Vce window hold from that enable. With the bias on while the rail ramps, start-up takes longer than 15 ns, and at fast the pref-leg npns exceed a Vce of 1.4 V |
| vtune | Varactor control, 0.1 to 1.1 V (frequency rises with vtune) |
| b0, b1 | Bank code, static, 0 or the 1.2 V logic level. Code 0 is the highest band |
| vlo | Static bias of the quad, varactor and buffer gates, 1.2 V at every corner. It also feeds the varactor and bank bias followers, about 0.1 mA |

The core (`gablo_core`) adds tp and tn (tank inductor ends), gp and gn (base
side of Lg) and ep and en (top of Ls), and it is the drawn block. The
inductors are lumped models in `gablo`: a centre-tapped 1.1 nH tank with
Q 12, and Lg (1.35 nH) and Ls (0.15 nH) with Q 10, all at 8 GHz. The testbenches fire a 1 mV differential
kick across the tank 3 ns after the enable edge.

## Results

Every row below is measured on the extracted core (fingers merged, `make
pex`) with its lumped inductors, by `signoff run signoff/gablo.toml` in
`.ci/run` on a clean clone at commit ae3fe25
(`build/signoff/gablo/spec/values.csv`, kept as the rows record
`doc/records/rows.csv`). Worst is the worst corner's value, and the leak row
is the worst of ten mismatch samples at typical. `signoff/gablo_core.toml`
ends `SIGNOFF PASS`. `signoff/gablo.toml` ends `SIGNOFF OPEN`, because the
start-up margin of our own misses and stands on the open items.

| Row | Limit | Typical | Slow | Fast | Worst |
|---|---|---|---|---|---|
| Conversion gain, RF 8.3 GHz, LO 8.0 GHz (dB) | at least 8 | 10.67 | 10.79 | 9.64 | 9.64 |
| LO distance from 8.0 GHz after trim (MHz) | at most 10 | 0.17 | 0.24 | 0.80 | 0.80 |
| DSB noise figure, estimate (dB) | at most 7.5 | 4.84 | 4.47 | 5.58 | 5.58 |
| Lowest LO frequency (GHz) | at most 7.5 | 7.158 | 6.965 | 7.382 | 7.382 |
| Highest LO frequency (GHz) | at least 8.5 | 8.768 | 8.553 | 8.995 | 8.553 |
| Part of 7.5 to 8.5 GHz not covered (MHz) | at most 0 | 0 | 0 | 0 | 0 |
| Start-up, worst code and vtune (ns) | at most 15 | 7.02 | 6.80 | 7.31 | 7.31 |
| Least npn Vce, from before enable (V) | at least 0.3 | 0.522 | 0.451 | 0.603 | 0.451 |
| Greatest npn Vce, from before enable (V) | at most 1.4 | 1.222 | 1.089 | 1.356 | 1.356 |
| S11 at 7.8 GHz (dB) | at most -8 | -18.4 | -17.9 | -15.7 | -15.7 |
| S11 at 8.3 GHz (dB) | at most -8 | -17.9 | -15.3 | -19.7 | -15.3 |
| S11 at 8.8 GHz (dB) | at most -8 | -14.8 | -12.4 | -18.8 | -12.4 |
| Supply power, bias and vlo included (mW) | at most 15 | 13.15 | | | 13.15 |
| LO power at the RF port, 10 mismatch samples (dBm) | at most -50 | -69.46 | | | -69.46 |
| IIP3, stretch (dBm) | at least -10 | -16.5 | | | -16.5, missed |
| Model gain against the transistors (dB) | at most 1 | 0.30 | 0.68 | 0.81 | 0.81 |
| Model desensitisation against the transistors, -27 dBm at 6.5 GHz (dB, our own row) | at most 1 | 0.07 | 0.13 | 0.44 | 0.44 |
| Start-up margin, split pairs over the other losses (our own row) | at least 2 | 1.60 | 1.67 | 1.50 | 1.50, open |

`signoff run signoff/gablo_core.toml` in the same run gave zero DRC errors,
an LVS match and a conversion gain on the extracted core of 10.67, 10.79
and 9.64 dB (typical, slow, fast). The noise figure is an estimate from
.noise and the switching gain, as ngspice has no periodic noise analysis.
The stretch row gates nothing. Figures that miss without a gating row are
listed in `signoff/pending`, which CI prints. The whole `.ci/run` took
23 min 28 s on 8 cores, while the runs of `make wired` used about half of
the machine beside it, and 19 min 42 s on its own at commit 3a4bf13, with
the same figures.

Other figures from the lo bench of the same run, and the bank steps from
the hop bench (vtune 0.1 V) of `signoff sim signoff/gablo.toml hop --corner
C` at each corner at commit 0625b5b (hop has no row, so CI does not run it):

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Supply current while disabled, rail and vlo (uA) | 209 | 151 | 310 |
| Of which from vlo (uA) | 102 | 87 | 120 |
| Q1 + Q2 at 90% of their current after enable (ns) | 6.31 | 6.62 | 5.78 |
| Bank step 3 to 0, LO within 1 MHz of settled (ns) | 9.28 | 16.46 | 3.99 |
| Bank step 0 to 3, LO within 1 MHz of settled (ns) | 1.29 | 3.49 | 1.63 |
| Largest gate-bulk and drain-bulk voltage of an lv device (V) | 2.09 | 2.08 | 2.08 |
| Largest gate-source voltage of an lv device (V) | 1.22 | 1.21 | 1.34 |
| Largest drain-source voltage of an lv device (V) | 1.36 | 1.22 | 1.49 |

A step from code 3 to code 0 at slow takes longer than 15 ns to settle
within 1 MHz. The disabled current misses its 20 uA target, and the bias
settles in about 6 ns against its 3 ns budget. Both are on the pending list,
with their attempts in `doc/failures.rst`. The disabled current rose from
166 to 209 uA at typical when the keep-alive was raised to hold the pref
legs under 1.4 V with the bias that settles the LO at the crossings. The
split pairs' drains and gates swing about 2.1 V above the substrate, over
the 1.6 V that the kit's lv model parameters give for drain-bulk and
gate-bulk. The rail and the topology force this, because the tank nodes sit
at vdd and swing above it. No gate oxide sees more than 1.34 V while its
channel is formed.

The lo bench also prints the oscillator's start-up margin, the split pairs'
small-signal negative conductance over every other loss at the tank. It is
taken at the resonance of an AC sweep at the operating point with the bias
on, at every bank code with vtune at both ends. Our own row `startup_margin`
asks for at least 2, because the C-only netlist shows none of the wiring
loss. At commit 9e858e3 the least of the eight points is 1.60, 1.67 and
1.50 at typical, slow and fast, and 1.21 at the ff, wcs crossing (`signoff
sim`), so the row is on the open items. The tank inductor's Q of 12 is most
of the loss, and the split pairs are also the IF load, so each step in
margin costs gain. The three attempts are in `doc/failures.rst`.

The crossings of the corners, the band edges, the tuning curves between
their points and the large-signal record are outside CI. Their figures are
in the design review table and the datasheet, each with its run.

## Quadrature version

The specification also asks for a quadrature version, two stacks held
90 degrees apart by superharmonic coupling with I and Q IF outputs from one
RF port. It is not built yet. Its locked rows are in
`signoff/gablo_iq.limits.toml`, which no configuration includes until the
version exists, and it stands on the open items (`signoff/pending`) as not
built.

## Layout

`make layout` draws `gablo_core` from the kit's PCells in one Magic Tcl
script (`layout/gablo_core.tcl` with a file for each block), wired by
explicit paths. The core is symmetric about its vertical axis: Q1 and Q2
mirrored, the quad in two common-centroid ABBA rows, the split pairs
interleaved (M9 M11 | M10 M12), the varactors, bank halves and bias
followers mirrored. The tank ends are on TopMetal1 at the top edge, the RF
pins at the bottom and the IF pins at the sides.

![gablo_core layout](doc/gablo_core_layout.png)

The core is 185.6 um by 131.4 um (24,392 um2, `signoff run
signoff/gablo_core.toml` in the same run).
Every differential tank current closes inside the core. The two varactors
sit back to back over Cf on one source-drain strap (Metal1 to Metal4, with
via arrays along it), which vtune feeds at its middle, where only DC flows,
and their couplers are the plates next to Cf. The bank capacitors come
next, bit 1 inside bit 0, and the bank switches' sources meet on a 5 um
strap of Metal2 to Metal4 straight across the core, so no tank current
returns through the ground ring. The quad couplers are the outer plates and
reach the quad's gate tracks on Metal5 and on Metal4 straps over the
tracks. The picture comes from `layout/render.py`, and its caption names
the commit of the layout scripts that it shows. The inductors are lumped
models in `spice/gablo.spice` and are not drawn.

The rows simulate Magic's capacitance-only extraction, which shows no
wiring resistance. `tests/loops.test` therefore runs Magic's resistance
extraction of the built core (`signoff extract` with a scratch
configuration in the test's own folder) and solves each tank loop's wiring
resistance from it. A bound keeps each branch's Q at five times the tank's
at 7.5 GHz. On a small case that the test draws, two plates joined by
single cuts and thin lines, the solve gives 121.49 ohm against 121.50 ohm
from the kit's sheet and via figures.

| Loop (ohm, commit 17a22de) | Bound | Before | Now |
|---|---|---|---|
| Varactors, plate to plate | 6 | 77.78 | 4.48 |
| Bank bit 0, plate to plate | 6 | 40.52 | 4.05 |
| Bank bit 1, plate to plate | 3 | 36.20 | 2.45 |
| Varactor coupler to its gates | 1.9 | 1.60 | 1.67 |
| Quad coupler to its gates | 6 | 14.13, 14.63 | 11.05, 11.25, missed |
| Tank pin to the split pairs' drains | 6 | 3.33, 3.32 | 3.37, 3.35 |

`tests/vias.test` traces each RF, LO and tank net in the GDS with KLayout,
from its pin or a listed site, and refuses any cluster of cuts smaller than
its site allows: a 3 x 3 array where both metals have room for one, a row
of three along a narrower track. The quad couplers' wiring misses its bound
and is on the open items.

`make wired` runs the LO at both ends of the band, at typical and at the ff,
wcs crossing, on Magic's resistance extraction as extracted and with every
wiring resistor at 1 mohm (`doc/records/wired.rst`, commit 2c0f37b). At
typical the LO starts at both ends, in 9.01 and 5.78 ns against 7.28 and
5.45 ns with the wiring at zero. At the ff, wcs crossing the top of the band
starts in 9.41 ns (7.52 ns at zero wiring), but code 3 at vtune 0.1 V does
not start with its wiring, and takes 14.95 ns without it. Its fingers are
unmerged, so its LO runs below the merged netlist's (next paragraph), and
each run is compared with the same netlist at zero wiring. The conversion
at typical gives 8.90 dB with the wiring (trimmed to code 0, vtune 0.463 V),
but at zero wiring its trim stopped on an LO moving by 1.65 MHz at code 0,
vtune 1.1 V, so the wiring's share of the gain is not measured. These
misses are on the open items.

The kit's lv MOS model scales the outer fringe capacitance with 1/ng
(`cfrw = 2e-16 / ng` in its model card), so each drawn device must be
simulated as one device of `ng` fingers. Magic, and `signoff extract` as it writes
`build/extracted/gablo_core.spice`, give every finger a device of its own,
each with the fringe of a lone device. That netlist is therefore not a valid
view of the core for the kit's model. Its LO runs 141 to 423 MHz lower
(Magic's resistance extraction with the wiring at zero, `make wired`, commit
2c0f37b), and its highest LO, code 0 at vtune 1.1 V, is 8.344 GHz at typical
and 8.151 GHz at slow (lo bench, `signoff sim benches/wired.toml lo_high
--corner C -D netlist=build/extracted/gablo_core.spice` at commit 0625b5b),
so it misses the top of the band (8.5 GHz), where the merged netlist gives
8.768 and 8.553 GHz (Results). `make pex` therefore merges the parallel
fingers of each device (`layout/merge_fingers.tcl`), with the summed width,
junction areas and perimeters that the kit's model takes for `ng` fingers.
Both sign-off configurations simulate this netlist, and
`signoff/gablo_core.toml` checks it against the schematic and Magic's
capacitance.

## Model and datasheet

`model/gablo.va` is the behavioural model for system decks, compiled by
OpenVAF (`make osdi`), with a section of parameters for each corner in
`model/gablo_corners.lib` (`make model`). Its LO follows a monotone cubic
through the extracted tuning sweep for each bank code, so it only rises
with vtune. Its conversion gain is built from block runs of the extracted
core: the RF current into the quad behind the input network's response,
the quad's steering and the split pairs' load at three LO frequencies, and
the buffer. The transconductor's cubic acts behind the input network and
the quad's after the mixing, behind the IF node's pole, so a blocker far
from the band compresses the model as little as it does the transistors.
The model bench in CI sets these at each corner and holds the model's gain,
and its desensitisation by a -27 dBm blocker at 6.5 GHz, within 1 dB of
the transistors'. The datasheet
(`doc/datasheet.rst`) gives the rows, the plots, the long records that
`make band` makes on the model with their checks against the transistors,
and how to use the model. The port report (`doc/port_report.rst`, `make
port`) says what changed from the published design and why.

## Use

| Command | What it does |
|---|---|
| `make sim` | Netlists the cells, trims the LO to 8.0 GHz and prints conversion gain, LO frequency and start-up time at the typical corner, on the schematic |
| `make sim CORNER=fast TEMP=70 VDD=1.68` | The same at another corner (typical, slow or fast), with temperature and supply overridden |
| `make layout` | Draws the core (`build/layout/gablo_core.gds`) and writes the LVS schematic |
| `make pex` | Extracts the core through `signoff extract` and merges its fingers (`build/pex/gablo_core.spice`) |
| `make extract` | Runs every bench on the extracted core at each of its rows' corners and prints each row's figure |
| `make crossings` | Runs lo, conv, s11 and noise, and conv at 7.8 and 8.8 GHz (LO 7.5 and 8.5 GHz), on the extracted core at the four crossings of the corners |
| `make settle` | Trims the LO and runs 300 ns at the trimmed point at each corner, on the extracted core |
| `make osdi` | Compiles the Verilog-A model with OpenVAF (`build/model/gablo.osdi`) |
| `make model` | Sweeps the LO of every bank code over vtune at each corner, fits a rising curve to each code and prints its least slope and the error at each point left out in turn, runs the model and noise benches, writes `model/gablo_corners.lib`, prints the model's gain, desensitisation and LO error at each corner, and checks the curves against a second sweep halfway between their points |
| `make edges` | Conversion at 7.8 and 8.8 GHz (LO 7.5 and 8.5 GHz) on the extracted core at the three corners and four crossings, into `doc/records/band_edges.*` |
| `make large-signal` | Gain and LO shift against the level of an 8.3 GHz tone, -40 to -10 dBm, at typical on the extracted core (trimmed with the RF off) and on the model, into `doc/records/large_signal.*` |
| `make wired` | The LO at both band ends (typical and ff_wcs) and conv at typical on Magic's resistance extraction of the core, as extracted and with every wiring resistor at 1 mohm, with the LO also on the merged C-only netlist, into `doc/records/wired.*` (about an hour, six simulations at a time) |
| `make band` | The long records on the model (gain and noise figure across the band, tuning curves, two-tone IIP3 against level, blockers), each checked at three or more points against the extracted transistors, into `doc/records/` |
| `make port` | Prints what changed from the published design and why, with our figures beside the published ones |
| `make rows VALUES=... RUN=...` | Writes the rows record (`doc/records/rows.csv` and its table) from a sign-off run's `spec/values.csv` |
| `make records` | S11 from 7.0 to 9.6 GHz and the start-up envelope on the extracted core at each corner, into `doc/records/` |
| `make plots` | The datasheet's plots from `doc/records/` (needs gnuplot) |
| `make check` | The test command: netlists, layout and extraction, the model, `signoff run` on every configuration in `signoff/`, the open items, then the Tcl tests |

`make check` is what `.ci/run` runs after installing Tcl and tcllib. It ends
with the Tcl tests' `N passed, N failed` line.

## Tools

| Tool | Use |
|---|---|
| ngspice (45, with the kit's OSDI models) | every bench |
| xschem | leaf cell schematics and their netlists |
| KLayout (Python module in `$PYTHON_EXE`) | the kit's PCells for every device, and the layout picture |
| Magic | placement, wiring and extraction of the core |
| OpenVAF | the Verilog-A model, compiled for ngspice |
| gnuplot (Debian package gnuplot-nox) | the datasheet's plots, outside CI |
| tclsh 8.6 with tcltest and tcllib | benches, measurement code and its tests |
| signoff | the project's sign-off |

The kit is IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2`. `signoff run
signoff/gablo.toml` runs every bench on the extracted core at the typical,
slow and fast corners and holds each figure to the specification.
`signoff run signoff/gablo_core.toml` judges the drawn core: DRC with the
kit's KLayout deck, LVS, the extraction, and the conversion gain on it.
That deck does not report two of the kit's rules as they are worded: 0.24
um on Metal2 to Metal5 beside a line wider than 0.39 um over a run of more
than 1.0 um (Mn.e), and at most 20 um from every part of N+ active outside
NWell to a substrate tie (LU.b). The core at commit 17a22de keeps both, as
a KLayout script outside the repository that reads the two rules as worded
found; CI does not check them.
Gablo has no logic, so the specification's logic items (a self-checking
bench, an Icarus reset test and the OpenROAD flow) do not apply. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics and symbols: `gablo_gm`, `gablo_bleed`, `gablo_quad`, `gablo_vco`, `gablo_ifbuf` |
| `spice/` | `gablo_core` (the five leaves connected) and `gablo` (the core with its lumped inductors) |
| `layout/` | The core's layout: PCell generation, the Magic script and a file a block, the finger merge and the picture |
| `benches/` | One Tcl testbench a figure group: conv, lo, s11, noise, leak, iip3, model, hop, settle, tuning, s11_band, envelope; the trim start points; the configuration of the runs outside CI |
| `tcl/gablo/` | Measurement package, netlist reader, finger merge, trim search, ngspice sessions and the shared testbench |
| `tests/` | tcltest cases, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | The two sign-off configurations, the locked limits and the pending list |
| `model/` | The Verilog-A model, its corner library (generated by `make model`) and the fit |
| `tools/` | The rows record, the port report, the records and plots of the datasheet, and the band records |
| `doc/` | Datasheet, port report, design review table, design failure notes, the records in `doc/records/` and the plots |
