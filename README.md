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
| ibias | Bias current, 100 uA drawn from vdd. Enable is this current stepping on |
| vtune | Varactor control, 0.1 to 1.1 V (frequency rises with vtune) |
| b0, b1 | Bank code, static, 0 or the 1.2 V logic level. Code 0 is the highest band |
| vlo | Static bias of the quad, varactor and buffer gates, 1.2 V at every corner |

The core (`gablo_core`) adds tp and tn (tank inductor ends), gp and gn (base
side of Lg) and ep and en (top of Ls). The inductors are lumped models in
`gablo`: a centre-tapped 1.1 nH tank with Q 12, and Lg (1.35 nH) and Ls
(0.15 nH) with Q 10, all at 8 GHz. The testbenches fire a 1 mV differential
kick across the tank 3 ns after the enable edge.

## Results

All figures below come from one `signoff run signoff/gablo.toml` on a clean
clone (`.ci/run` at commit 48942d3, 2026-12-20), on the schematic netlist from
`make netlist`. Worst is the worst corner's value, and the leak row is the
worst of ten mismatch samples at typical.

| Row | Limit | Typical | Slow | Fast | Worst |
|---|---|---|---|---|---|
| Conversion gain, RF 8.3 GHz, LO 8.0 GHz (dB) | at least 8 | 9.80 | 9.86 | 9.52 | 9.52 |
| LO distance from 8.0 GHz after trim (MHz) | at most 10 | 0.28 | 0.61 | 4.35 | 4.35 |
| DSB noise figure, estimate (dB) | at most 7.5 | 4.55 | 4.28 | 4.82 | 4.82 |
| Lowest LO frequency (GHz) | at most 7.5 | 7.168 | 6.957 | 7.403 | 7.403 |
| Highest LO frequency (GHz) | at least 8.5 | 8.798 | 8.597 | 9.013 | 8.597 |
| Part of 7.5 to 8.5 GHz not covered (MHz) | at most 0 | 0 | 0 | 0 | 0 |
| Start-up, worst code and vtune (ns) | at most 15 | 9.06 | 9.21 | 8.72 | 9.21 |
| Least npn Vce, from before enable (V) | at least 0.3 | 0.523 | 0.454 | 0.604 | 0.454 |
| Greatest npn Vce, from before enable (V) | at most 1.4 | 1.179 | 1.054 | 1.301 | 1.301 |
| S11 at 7.8 GHz (dB) | at most -8 | -18.4 | -18.4 | -15.0 | -15.0 |
| S11 at 8.3 GHz (dB) | at most -8 | -19.4 | -15.9 | -19.8 | -15.9 |
| S11 at 8.8 GHz (dB) | at most -8 | -15.8 | -12.9 | -20.7 | -12.9 |
| LO power at the RF port, 10 mismatch samples (dBm) | at most -50 | -69.62 | | | -69.62 |
| Supply power, bias included (mW) | at most 15 | 12.52 | | | 12.52 |
| IIP3, stretch (dBm) | at least -10 | -18.1 | | | -18.1, missed |
| Model gain against the transistors (dB) | at most 1 | not built | | | |

Every figure is on the schematic netlist from xschem, with the kit's junction
areas and estimated wire loads, because the core is not drawn yet. The noise
figure is an estimate from .noise and the switching gain, as ngspice has no
periodic noise analysis. Rows that are not met, and parts that are not built,
are listed in `signoff/pending`, which CI prints.

## Use

| Command | What it does |
|---|---|
| `make sim` | Netlists the cells, trims the LO to 8.0 GHz and prints conversion gain, LO frequency and start-up time at the typical corner |
| `make sim CORNER=fast TEMP=70 VDD=1.68` | The same at another corner (typical, slow or fast), with temperature and supply overridden |
| `make check` | The test command: netlists, `signoff run` on every configuration in `signoff/`, the open items, then the Tcl tests |

`make check` is what `.ci/run` runs after installing Tcl and tcllib. It ends
with the Tcl tests' `N passed, N failed` line.

## Tools

| Tool | Use |
|---|---|
| ngspice (45, with the kit's OSDI models) | every bench |
| xschem | leaf cell schematics and their netlists |
| Magic | the core's layout and extraction (not built yet) |
| KLayout | DRC of the core (not built yet) |
| OpenVAF | the Verilog-A model (not built yet) |
| tclsh 8.6 with tcltest and tcllib | benches, measurement code and its tests |
| signoff | the project's sign-off |

The kit is IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2`. `signoff run
signoff/gablo.toml` runs every bench at the typical, slow and fast corners and
holds each figure to the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics and symbols: `gablo_gm`, `gablo_bleed`, `gablo_quad`, `gablo_vco`, `gablo_ifbuf` |
| `spice/` | `gablo_core` (the five leaves connected) and `gablo` (the core with its lumped inductors) |
| `benches/` | One Tcl testbench a figure group: conv, lo, s11, noise, leak, iip3, and the trim start points |
| `tcl/gablo/` | Measurement package, trim search, ngspice sessions and the shared testbench |
| `tests/` | tcltest cases for the measurement and trim code, their inputs in `tests/cases/` |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review table and design failure notes |
