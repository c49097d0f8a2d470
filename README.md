# Phase-invariant VGA channel, 2.4 GHz, SKY130

This is the receive-path variable-gain amplifier of one antenna channel in a Bluetooth
angle-of-arrival receiver. It amplifies 2.40 to 2.48 GHz with a gain set by a range pin and a
4-bit code in 0.75 dB steps, and it keeps its phase still while the gain moves, because the
receiver finds bearing from phase differences between antennas. Every block is hand-written
SPICE on the SKY130 kit, built from nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, with a
lumped 12 nH inductor model outside the core.

We get the phase behaviour by Gm and load optimisation, as in *Reduction of Phase and Gain
Control Dependencies Within a 20 GHz Beamforming Receiver IC* (Sections III.B to III.D). The
signal current of each input pair is steered between the output tank and vdd by a cascode
commutator quad. Steering adds a small phase lead at low gain, and the tank resonates just above
the band (2.70 GHz at typical), so the phase change of its output impedance cancels that lead.
There is no compensation circuit.

```
                 vdd ──────────┬─────────────────┬──────────
                            inductor          inductor        12 nH, Q 8, outside the core
                               │                 │
 inp ──┤├──┬── pair A ── quad A ┼── outp ─ outn ─┼── tank_cap ── mixer load (testbench)
 inn ──┤├──┴── pair B ── quad B ┤                │
     vcm_in ── pair D ── quad D ┘   dump side of every quad to vdd
                          ▲ a_load a_dump  b_load b_dump  d_load d_dump
 code0..3, range_hi ── dac: decoder, replicas and string, tap banks, range muxes, RC filters
 iref ── bias: cascode mirrors ── vtail, vcm_in, vx_rep, voff, vfeed
```

The channel is three equal slices, each a differential pair with its own 1.2 mA tail and its own
quad. Pairs A and B take the input, and pair D sits at the input common mode and carries DC
only. In the high range quads A and B follow the code and quad D dumps all of its current to
vdd. In the low range quad B dumps and quad D follows the code in its place. Either way two quads
follow the code and one is hard off, so the impedances at the input, at every quad node and at
the output stay the same while the signal current halves (6.02 dB).

The DAC hangs a resistor string between two diode-connected replicas of the quad device, drawn
with the quad's own 4 um fingers. The high replica runs at twice the quad's full current density
and the low one at 1/20 of that, so the span covers the moderate-inversion part of the steering
curve that the codes use, and it stretches and shrinks with it over process and temperature. The
replica feeds are copies of the tail reference, so their densities follow the tails, and the
string has a 20 uA feed of its own, so its current (which follows the poly sheet) does not move
the density ratio. Each code has its own pair of taps, placed symmetrically about the centre of
the string. The taps are placed on the gain that the channel's own ac bench measures, averaged
over both ranges and all five corners (`make taps`, with tools/dac_share.py and
tools/dac_taps.py), never per corner, because the step error is specified before trim.

## Layout

![Drawn core](doc/core_layout.png)

The core (the three pairs with their tails, the input coupling capacitors and gate bias
resistors, the three quads and the tank capacitors with the de-Q resistor) is drawn by
layout/core.tcl, a Magic script that places the kit's own device generators and wires them with
straight metal. `make layout` writes build/layout/core.gds, and nothing drawn is committed. The
picture is made from that GDS by `make layout-png`.

The three slices A, B and D are stacked on one vertical axis. Each slice is a tail row, a pair row
and a quad row, and the slices differ only in where their gate lines join. Every row is
symmetric about the axis, so the outp and outn routes are mirror images. Each pair is
common-centroid (p, n, n, p) between two dummies tied to the pair's source. Each half of a quad
interleaves its load and dump devices as load, dump, dump, load, load, dump, dump, load. Each pair
row sits directly under its own quad, so the pair drains reach the quad sources through 2 um
links. The tank capacitors sit above the slices on either side of the axis, with the two de-Q
halves between them and their midpoint on the axis. The four input capacitors and their gate
bias resistors take the lower third of the cell. The quad rows have no end dummies.

Devices are built from two-finger units of 4 um fingers that share their source strips.

| Device | Units | Length | Total width |
|---|---|---|---|
| Pair device | 2 | 0.15 um | 16 um |
| Quad device | 4 | 0.15 um | 32 um |
| Tail | 12 | 0.25 um | 96 um |

The core measures 59.7 um by 132.7 um (7,922 um2). signoff/core.toml signs it off on its own:
zero DRC errors in the kit's KLayout deck and in Magic, an LVS match, and the gain of the
extracted core in a bench of its own (bench/core.spice, with the inductors, the mixer load and
the gate lines driven at the code 15 levels through the filter resistance). In signoff/vga.toml
the core is taken from the same GDS, so every row of the channel runs on the extracted core
(capacitance only) and the estimated wire loads of the core are gone.

## Results

All figures come from the schematic with estimated wire loads (no layout is drawn yet), from the
whole `signoff run signoff/vga.toml` that `.ci/run` made on a clean clone of commit 4a836d2 on
2026-12-20 (its build/signoff/vga/spec/table.md and values.csv). The locked rows that the specification asks
for on an extracted layout are judged on the schematic for now.

| Row | Limit | Typical | Worst corner | Worst value | View | Status |
|---|---|---|---|---|---|---|
| gain_range, high range at 2.44 GHz | at least 8 dB | 11.25 dB | ss_hot | 10.69 dB | schematic | met |
| max_gain, high range, least over the band | at least 8 dB | 13.86 dB | ff_hot | 11.66 dB | schematic | met |
| phase_variation, 32 settings, worst in band | at most 3 deg | 0.52 deg | ss_cold | 0.89 deg | schematic | met |
| phase_variation_mismatch, 30 samples at tt | at most 3 deg | | tt sample 14 | 0.54 deg | schematic | met |
| range_step at 2.44 GHz | 5 to 7 dB | 6.02 dB | ss_hot | 6.02 dB | schematic | met |
| step_error, from each range's code 15 | at most 0.5 dB | 0.008 dB | ff_cold | 0.83 dB | schematic | missed, pending |
| ip1db, available from 100 ohm | at least -15 dBm | -12.3 dBm | ff_cold | -13.4 dBm | schematic | met |
| power, excluding the mixer load | at most 9 mW | 6.71 mW | tt only | 6.71 mW | schematic | met |
| function_typical, transient gain range | at least 8 dB | 11.24 dB | tt only | 11.24 dB | schematic | met |
| function, transient gain range | at least 8 dB | 11.24 dB | ss_hot | 10.69 dB | schematic | met |
| model_agreement | at most 1 deg | | | | model | not built, pending |
| phase_variation_typical (stretch) | at most 1 deg | 0.52 deg | tt only | 0.52 deg | schematic | met |
| noise_figure (stretch) | at most 10 dB | 7.83 dB | ss_hot | 9.23 dB | schematic | met |

The noise figure also counts the 10 kohm gate bias resistors of the mixer load, so it reads a
little high. They make 0.7 % of the output noise at 2.44 GHz, about 0.03 dB of the figure (noise
bench at tt, schematic, with the output noise split by device in a copy of its deck).

The same run printed these figures of the plan's budgets. The worst quad device voltage at
-15 dBm input is bounded at 1.95 V by a goal of signoff/vga.toml.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Output resonance (GHz) | 2.670 | 2.546 | 2.760 | 2.591 | 2.810 |
| vdd less the top tap (V) | 0.321 | 0.178 | 0.152 | 0.530 | 0.479 |
| Worst quad device voltage at -15 dBm (V) | 1.57 | 1.59 | 1.38 | 1.80 | 1.58 |
| Step error (dB) | 0.008 | 0.16 | 0.32 | 0.83 | 0.22 |

The corners are those of signoff/vga.limits.toml:

| Corner | Transistors | vdd | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical | typical |
| ss_cold | ss | 1.7 V | -40 C | high | high |
| ss_hot | ss | 1.7 V | 85 C | high | low |
| ff_cold | ff | 1.9 V | -40 C | low | high |
| ff_hot | ff | 1.9 V | 85 C | low | low |

What is still open, with its figure and reason, is in signoff/pending, which CI prints. The step
error at ff_cold is the one binding row missed so far.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | input | RF input, AC coupled inside, for a 100 ohm differential source |
| outp, outn | output | RF output at vdd DC, to the mixer transconductor |
| iref | input | 50 uA reference current into the pin |
| code0 to code3 | input | gain code, CMOS levels, 15 is the highest gain |
| range_hi | input | 1 selects the high range |

## Files

| Path | Contents |
|---|---|
| ip/ | one block a file: bias, gm, commutator, tank_cap, core, inductor, dac and the top, vga |
| bench/ | ngspice testbenches ac, p1db, noise and tran, the fixture with the mixer load, and bench/post.py |
| model/figures.py | the figure arithmetic that the post script uses |
| tools/ | the DAC tap tools and the device census |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design notes and the design review table |

## Running

The project needs `signoff`, the sign-off command installed on the machine, which judges every
row at every corner. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. It also
needs ngspice, the SKY130 kit in `$PDK_ROOT` and Python 3 with numpy. `.ci/run` installs scipy,
matplotlib and pytest from the package registry.

The main job, the ac bench at typical with its figures:

    make

The tests, then `signoff run` on each configuration in signoff/ and the device census:

    make test

One bench at one corner while designing, for example `make sim-tran CORNER=ss_cold`.

A whole `.ci/run` on a clean clone with an empty HOME took 13 minutes 15 seconds of wall time on
8 cores (72 CPU-minutes), almost all of it in the sign-off run, and ended in `SIGNOFF OPEN`:
every miss is on the list in signoff/pending.
