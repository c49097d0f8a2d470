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
the band (2.73 GHz at typical), so the phase change of its output impedance cancels that lead.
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

The channel is three equal slices, each a differential pair with its own tail (about 1.1 mA) and
its own quad. Pairs A and B take the input, and pair D sits at the input common mode and carries DC
only. In the high range quads A and B follow the code and quad D dumps all of its current to
vdd. In the low range quad B dumps and quad D follows the code in its place. Either way two quads
follow the code and one is hard off, so the impedances at the input, at every quad node and at
the output stay the same while the signal current halves (6.02 dB). A hard-off quad has its load
gate on voff (about 0.68 V) and its dump gate at vdd, which keeps its node X high enough that no
quad device sees more than 1.95 V up to compression.

Each node X also couples about 6.2 fF to its own output through the strips of its quad. While a
quad follows the code that coupling is part of its share, but the hard-off quad B in the low
range still carries pair B's signal, so it would leak a leading current into the output that the
high range does not have. Every quad therefore carries a neutraliser, a comb of metal fingers from
xp to outn and from xn to outp of about 0.9 of the straight coupling, so the leak cancels in the
differential output. The ac bench prints the gap between the ranges (range_gap_deg), and it is
under 0.2 deg at every corner.

The DAC hangs a resistor string between two diode-connected replicas of the quad device, drawn
with the quad's own 4 um fingers. The high replica (four single fingers, about 600 uA) runs at
twice the quad's full current density and the low one at 1/20 of that, so the span covers the
moderate-inversion part of the steering curve that the codes use, and it stretches and shrinks
with it over process and temperature. The
replica feeds are copies of the tail reference, so their densities follow the tails, and the
string has a 20 uA feed of its own, so its current (which follows the poly sheet) does not move
the density ratio. Each code has its own pair of taps, placed symmetrically about the centre of
the string. The taps are placed on the gain that the channel's own ac bench measures, averaged
over both ranges and all five corners (`make taps`, with tools/dac_share.py and
tools/dac_taps.py), never per corner, because the step error is specified before trim.

## Layout

![Drawn channel: core, DAC and bias](doc/channel_layout.png)

Every block of the channel is drawn, each by a short Magic script that places the kit's own
device generators and wires them with straight metal, with no router. The picture shows, left to
right, the core, the DAC (with its filter capacitors on the edge towards the core) and the bias.
`make layout` writes build/layout/core.gds, dac.gds and bias.gds, and nothing drawn is committed.
The picture is made from those files by `make layout-png`. The drawing primitives are shared in
layout/draw.tcl.

| Block | Script | Size | Area | Devices in LVS | Own configuration and row |
|---|---|---|---|---|---|
| core | layout/core.tcl | 59.7 um by 132.7 um | 7,922 um2 | 45 | signoff/core.toml, core gain at least 9 dB |
| dac | layout/dac.tcl, layout/dac_decoder.tcl | 195.6 um by 365.5 um | 71,490 um2 | 418 MOSFETs, 55 resistors, 6 MIMs extracted | signoff/dac.toml, least code step of quad A's gate difference at least 6.5 mV |
| bias | layout/bias.tcl | 67.6 um by 90.6 um | 6,123 um2 | 100 MOSFETs, 3 resistors extracted | signoff/bias.toml, least tail current 1.03 to 1.18 mA |

The three slices A, B and D of the core are stacked on one vertical axis. Each slice is a tail
row, a pair row and a quad row, and every row is symmetric about the axis, so the outp and outn
routes are mirror images. Each pair is common-centroid (p, n, n, p) between two dummies. Each half
of a quad interleaves its load and dump devices and ends in a dummy unit at each end, and the gap
between the quad halves holds the two neutraliser combs (14 stacked m1 and m2 fingers each,
5.6 fF extracted). The tank capacitors sit above the slices and the input capacitors below.

The DAC is laid out in columns from the core's side: the six filter MIMs with the gate-line ports
on their top plates, the filter resistors, the range muxes, the string, a channel of one track a
tap, the load bank, the dump bank and the decoder. The string is one column of equal-width
res_high_po pieces with its taps on one side, and the script reads it from ip/dac.spice, so the
layout follows `make taps`. The banks run in code order on a 10 um pitch, and row k of the
decoder (rows of hand-drawn static CMOS gates) sits beside bank row k. The replicas are one
common-centroid row of 24 fingers between two dummies, the high replica's four at places 5, 11,
12 and 18, under a row of the three feed pfets in one n-well.

The bias holds its pfet mirrors interdigitated in one row (dummy, R, CM, T, O, O, T, CM, R, dummy)
over their cascodes, the iref reference row, the pair replica over the tail replica with the four
copies of the DAC's feed reference beside it, the vx_rep follower and its sink, and the three
resistors. The feed diode stands as one 40-finger row at the right end of the n-well.

Every via array and strap on a DC path of every block is sized by its script from a table at its
top, which holds the kit's current ratings from its technology LEF (at a junction temperature of
90 C) and the worst currents of the five corners with 10% added for the reference tolerance.
doc/design_notes.md lists the links. Each block's own configuration requires zero DRC errors in
the kit's KLayout deck and in Magic's full rules (which hold the latch-up rules), an LVS match,
and its row at the five corners on its extracted netlist. In signoff/vga.toml all three are taken
from the same GDS files, so every row of the channel runs on the three extracted blocks
(capacitance only), with only the inductor models and the wire loads between blocks left as
estimates.

## Behavioural model

model/ holds a numpy and scipy model of the channel. It builds the equivalent transimpedance of
each half circuit as in *Reduction of Phase and Gain Control Dependencies Within a 20 GHz
Beamforming Receiver IC* (Section III.A to III.C, equations 2, 8 and 11), summed over the three
slices that share the output. Each pair drives its own node X, the quad's load device takes the
share -y_ds/Y_X of that current to the output, and the output impedance collects the tank (MIM,
de-Q resistor and inductor model), the mixer load and the drain admittance of every quad.

The parameters are read at each corner from the netlist that is simulated. An operating point of
the channel at each of the 32 settings gives every pair and quad finger's gm, gmbs, gds and
capacitances, summed per device. The same run gives the MIMs, the poly resistors and the string
taps at that corner, and the extracted core's wiring capacitors are read from its netlist and
folded into the half circuit. A neutraliser from node X to the opposite output folds in as twice
its value to ground at both ends less a bridge of its value. The noise figure at maximum gain counts the drain noise of every
pair and quad device, from a .noise run of one finger of each alone at its own operating point
and corner, and the thermal noise of the gate bias resistors, the inductor loss, the de-Q
resistor and the mixer's bias resistors.

Mismatch draws the thresholds of every quad finger, of both DAC replicas and of the devices that
feed them, and the sheet of every string resistor, with the kit's matching constants. The feed
chain runs from the bias block's copies of the tail reference through its pfet diode on vfeed to
the DAC's feeds and the string's sink mirror, and the model solves it as a chain of mirrors from
each device's gm and gds at the operating point. The replicas then give the span of the seed. A
quad feels the span and its own fingers as a change of its load-less-dump gate difference, and the
model takes its devices' values at the new difference by interpolating between the codes. The
pairs, tails, tail reference and capacitors are left out, because their mismatch scales every
setting alike. The tail reference moves the span as well, but it moves the tails with it, so the
steps hold (doc/design_notes.md, "Mismatch spread of the model").

The `model` bench of signoff/vga.toml runs model/bench.py at each corner. One ngspice run gives
the operating points and the channel's own ac sweep of the 32 settings, and the bench prints the
model's figures beside the transistors':

| Figure | What it is |
|---|---|
| phase_var_error_deg | model phase variation less the transistors', magnitude (row model_agreement) |
| phase_var_deg, gain_range_db, step_error_db, max_gain_db | the model's figures, defined as in the ac bench |
| phase_var_transistor_deg and the other `_transistor_` figures | the same figures from the channel's ac sweep |
| nf_db | the model's noise figure at maximum gain, 2.44 GHz, against the 100 ohm source |
| pair_noise_gamma | pair A's drain noise over 4kT gm, from its finger's .noise run |
| mismatch_step_error_db, mismatch_phase_var_deg | the worst of 100 fixed model seeds |
| mismatch_step_error_p99_db, mismatch_phase_var_p99_deg | their 99th percentiles |
| mismatch_span_mean_v, mismatch_span_sigma_v | mean and sigma of the DAC span over the seeds |
| mismatch_gain_range_mean_db, mismatch_gain_range_sigma_db | the same of the gain range (row model_gain_range_sigma) |
| mismatch_step_error_mean_db, mismatch_step_error_sigma_db | the same of the step error |

A row of our own, model_step_error_mismatch, holds the worst step error of the 100 seeds at tt at
the specification's 0.5 dB. Another, model_gain_range_sigma, carries the sigma of the gain range
over the seeds, and a goal holds it within 20% of the transistors' 0.198 dB, the sigma of the 90
samples of `make mismatch-draws` at tt. The model gives 0.242 dB against the goal's 0.238 dB, so
the goal stands in signoff/pending. The model reads the gain range about 10 to 24% more sensitive
to the span than the transistors, because it interpolates each quad on its gate difference alone. `make model-long` runs the same bench with 1,000 seeds and 81
frequency points at the five corners (sweeps/model.toml), outside CI. Its runs are recorded in
sweeps/README.md. With the feed chain in the model, on the design of commit 6128926 (model bench at
the five corners, extracted channel), the 100 seeds give 0.406 dB at tt, 0.371 dB at ss_hot and
0.444 dB at ff_hot, but 0.614 dB at ss_cold and 0.787 dB at ff_cold, so the row stays at tt.

## Results

The figures below come from the whole `.ci/run` on a clean clone of commit bbe577a with an empty
HOME (build/signoff/vga/spec/table.md and values.csv, each run's post.log and the model bench's
log). doc/datasheet.md gives the same run's key parameters with their minimum, typical and
maximum over the corners, the reference current table and the main curves. The view of every row
is the extracted channel: the core, the DAC and the bias are simulated from the netlists that
Magic extracts from their layouts (capacitance only), and only the inductor models stay
schematic. signoff's table still calls this "met on the schematic", because the inductor models
are not drawn. Margins are against the specification's limits, or the project's own where the
row is marked so.

| Row | Limit | Typical | Worst corner | Worst value | Margin | View | Status |
|---|---|---|---|---|---|---|---|
| gain_range, high range at 2.44 GHz | at least 8 dB | 11.09 dB | ss_cold | 10.72 dB | 2.72 dB | extracted | met |
| max_gain, high range, least over the band | at least 8 dB | 11.80 dB | ss_hot | 9.58 dB | 1.58 dB | extracted | met |
| phase_variation, 32 settings, worst in band | at most 3 deg | 0.49 deg | ss_cold | 0.58 deg | 2.42 deg | extracted | met |
| phase_variation_mismatch, 30 samples at tt | at most 3 deg | | tt sample 8 | 0.54 deg | 2.46 deg | extracted | met |
| range_step at 2.44 GHz | 5 to 7 dB | 5.98 dB | ff_hot | 5.98 dB | 0.98 dB | extracted | met |
| step_error, from each range's code 15 | at most 0.5 dB | 0.080 dB | ff_cold | 0.285 dB | 0.215 dB | extracted | met |
| step_error_mismatch (own row), 30 samples at tt | at most 0.5 dB | | tt sample 10 | 0.378 dB | 0.122 dB | extracted | met |
| ip1db, available from 100 ohm | at least -15 dBm | -12.14 dBm | ff_cold | -13.32 dBm | 1.68 dB | extracted | met |
| power, excluding the mixer load | at most 9 mW | 8.17 mW | tt only | 8.17 mW | 0.83 mW | extracted | met |
| function_typical, transient gain range | at least 8 dB | 11.08 dB | tt only | 11.08 dB | 3.08 dB | extracted | met |
| function, transient gain range | at least 8 dB | 11.08 dB | ss_cold | 10.66 dB | 2.66 dB | extracted | met |
| model_agreement, model phase variation less the transistors' | at most 1 deg | 0.007 deg | ff_cold | 0.019 deg | 0.981 deg | model against the extracted channel | met |
| model_step_error_mismatch (own row), 100 model seeds at tt | at most 0.5 dB | 0.399 dB | tt only | 0.399 dB | 0.101 dB | model | met |
| wake_up (own row), reference edge to settled | at most 1000 ns | 353 ns | ss_cold | 410 ns | 590 ns | extracted | met |
| powerdown_current (own row), iref at zero | at most 5 uA | 0.007 uA | ff_hot | 0.84 uA | 4.16 uA | extracted | met |
| phase_variation_typical (stretch) | at most 1 deg | 0.49 deg | tt only | 0.49 deg | 0.51 deg | extracted | met |
| noise_figure (stretch) | at most 10 dB | 8.60 dB | ss_hot | 10.37 dB | -0.37 dB | extracted | missed at ss_hot |

A goal of our own holds the phase variation at 0.64 deg, 0.05 deg above its worst corner when the
neutraliser was sized, and another holds the worst quad device voltage at 1.95 V (1.873 V at
ff_cold). Both are met.

The noise figure misses its stretch target at ss_hot, where the maximum gain is least, and stands
in signoff/pending. It also counts the 10 kohm gate bias resistors of the mixer load, so it reads
a little high. They make 0.7 % of the output noise at 2.44 GHz, about 0.03 dB of the figure
(noise bench at tt, schematic, with the output noise split by device in a copy of its deck).

The channel is powered down by holding iref at zero, and it has no pin of its own for that. Every
mirror is then off and the decoder is static CMOS, so the supply draws 0.0015 to 0.84 uA over the
corners (the most at ff_hot). bench/wake.spice holds the reference at zero, steps it to 50 uA in
1 ns with no tone, and measures wake-up as the time from the reference edge until the supply
current is within 1% and every quad gate line within 1 mV of its settled value. It takes 291 to
410 ns (ss_cold the slowest), under the 1 us that a receiver needs to wake the channel between
the slots of a direction-finding tone. While powered down no quad device sees more than vdd
(1.9 V at the ff corners, the hard-off load device with its gate at 0 V), the decoder's outputs sit
within 0.2 mV of a rail, and the string, node X and the bias lines float at levels set by
leakage (the string from 0.21 V at ss_hot to 1.65 V at ff_hot), from which wake-up still meets its
limit at every corner.

Each drawn block passes its own configuration in the same CI run with `SIGNOFF PASS`: zero DRC
errors (KLayout deck and Magic), an LVS match and its own row at the five corners on its
extracted netlist.

| Block | Row (project's own limit) | tt | Worst corner | Wiring (fF) | Planted fault |
|---|---|---|---|---|---|
| core | core gain at 2.44 GHz, code 15 levels, at least 9 dB | 11.64 dB | 9.38 dB at ss_hot | 638 | outputs crossed, caught by LVS |
| dac | least code step of quad A's gate difference, at least 6.5 mV | 9.16 mV | 7.49 mV at ff_cold | 2,856 | two load taps swapped, caught by LVS |
| bias | least tail current of the three slices, 1.03 to 1.18 mA | 1.105 mA | 1.088 mA at ff_cold | 413 | none |

signoff/crossed.toml, with the two crossed corners kept in CI, and signoff/reference.toml, with
the reference current 10% either side of 50 uA, also end in `SIGNOFF PASS`.

The same run printed these figures of the plan's budgets (ac, p1db, tran and wake benches). The
worst quad device voltage is read over the input levels up to the first one at or past the
measured compression point.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Range gap, low range less high range (deg) | 0.17 | 0.15 | 0.13 | 0.16 | 0.19 |
| Output resonance (GHz) | 2.734 | 2.633 | 2.811 | 2.666 | 2.844 |
| Step error (dB) | 0.080 | 0.251 | 0.084 | 0.285 | 0.153 |
| DAC span (V) | 0.194 | 0.174 | 0.218 | 0.158 | 0.211 |
| vdd less the top of the string (V) | 0.440 | 0.291 | 0.252 | 0.655 | 0.601 |
| Least feed margin, Vds less Vdsat (V) | 0.348 | 0.212 | 0.149 | 0.576 | 0.498 |
| Least tail margin, Vds less Vdsat (V) | 0.119 | 0.166 | 0.144 | 0.101 | 0.072 |
| Worst quad device voltage (V) | 1.70 | 1.69 | 1.53 | 1.87 | 1.73 |
| Input level of that reading (dBm) | -11 | -11 | -10 | -13 | -11 |
| Transient range step (dB) | 5.98 | 5.98 | 5.98 | 5.98 | 5.98 |
| Low range settling, 100 ns after the range edge (dB) | -0.015 | -0.075 | -0.008 | -0.091 | -0.002 |
| High range code 0 settling, 100 ns after the code edge (dB) | 0.024 | 0.075 | 0.016 | 0.101 | 0.005 |
| Supply power (mW) | 8.17 | 7.51 | 7.63 | 8.78 | 8.87 |
| Wake-up (ns) | 353 | 410 | 362 | 343 | 291 |
| Supply current powered down (uA) | 0.0075 | 0.0015 | 0.030 | 0.0023 | 0.84 |

The step error at the cold corners rose when the DAC was drawn, from 0.187 to 0.251 dB at ss_cold
and from 0.186 to 0.285 dB at ff_cold. The drawn low replica is twenty single fingers, whose span
moves about 2% from that of the one 20-finger instance that the schematic had at the cold corners,
and the taps placed again on the extracted channel gained only tt. The specification's 0.5 dB
holds at every corner, and the plan's 0.25 dB budget, missed at both cold corners, stands in
signoff/pending (doc/design_notes.md has the analysis). The code settling figure compares the
first and last 20 ns of the code 0 window, which opens 100 ns after the edge. The drawn DAC's
wiring slowed it at the cold corners (0.101 dB at ff_cold, 0.069 dB before), and the plan's
0.05 dB within about 120 ns stays in signoff/pending. The resonance spreads by 211 MHz over the
corners, inside the plan's 240 MHz window but 24 MHz higher than planned, and the maximum gain at
ss_hot is 9.58 dB against the plan's 11 dB (the limit is 8 dB). Both budgets are closed by
analysis in doc/design_review.rst (B1 and B2), because the rows that they protected hold at every
corner.

The channel takes 50 uA into iref with a tolerance of 10% either side. signoff/reference.toml
holds the specification's ac rows at tt, ss_hot and ff_cold and ip1db at ff_cold with 45 and
55 uA, and every one is met (the datasheet's reference current table). The supply power at tt is
7.38 mW at 45 uA and 8.96 mW at 55 uA (power bench, a transient with no tone), so the 9 mW of the
specification, which applies at 50 uA, would only just hold at the top of the tolerance. The worst
quad device voltage at ff_cold is 1.947 V at 55 uA, under the 1.95 V goal by 3 mV.

Outside CI, the 30 fixed-seed samples of the ac bench were run at the cold corners on the
neutralised core with the DAC and bias still schematic (`signoff sim sweeps/cold_mismatch.toml
ac`, the simulations of `make cold-mismatch`). They were not run again on the drawn DAC. The
worst sample at each:

| Corner | Phase variation (deg) | Step error (dB) |
|---|---|---|
| ss_cold | 0.64 (sample 24) | 0.508 (sample 6), one of 30 samples above 0.5 dB |
| ff_cold | 0.65 (sample 24) | 0.510 (sample 2), one of 30 samples above 0.5 dB |

The step error under mismatch at the cold corners fails no row, because CI holds the samples at
tt and the specification holds step error at the corners before trim, but the plan's aim of
0.5 dB in the worst of 30 samples at ff_cold is missed, and stays in signoff/pending. The six
crossed corners (`make crossed`, commit 28fbf78, schematic DAC and bias) held every row, and the
two where a row was once missed or nearly so (ff_slow_rc and ss_fast_rc) are the corners of
signoff/crossed.toml, which CI runs with the ac rows at the specification's limits (0.70 deg of
phase variation at ff_slow_rc and 0.269 dB of step error there in the run above).

The corners are those of signoff/vga.limits.toml:

| Corner | Transistors | vdd | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical | typical |
| ss_cold | ss | 1.7 V | -40 C | high | high |
| ss_hot | ss | 1.7 V | 85 C | high | low |
| ff_cold | ff | 1.9 V | -40 C | low | high |
| ff_hot | ff | 1.9 V | 85 C | low | low |

What is still open stands in signoff/pending, which CI prints. Every binding row of the
specification is met at every corner and every part is built. The file holds the noise figure's
stretch row, missed at ss_hot, and three aims of the plan beyond the specification: the step
error under mismatch at the cold corners, the step error budget at the cold corners and the code
settling.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | input | RF input, AC coupled inside, for a 100 ohm differential source |
| outp, outn | output | RF output at vdd DC, to the mixer transconductor |
| iref | input | 50 uA reference current into the pin; zero powers the channel down |
| code0 to code3 | input | gain code, CMOS levels, 15 is the highest gain |
| range_hi | input | 1 selects the high range |

## Files

| Path | Contents |
|---|---|
| ip/ | one block a file: bias, gm, commutator, tank_cap, core, inductor, dac and the top, vga |
| layout/ | the Magic scripts that draw the core, the DAC (with its decoder) and the bias, their shared drawing primitives, and the script that renders the picture |
| bench/ | ngspice testbenches ac, p1db, noise, tran, power and wake, the core's, DAC's and bias's own benches, the fixture with the mixer load, and bench/post.py |
| model/ | the figure arithmetic that the post script uses (figures.py), and the behavioural model with its bench (bench.py) |
| tools/ | the DAC tap tools, the device census, the datasheet script and the spread of mismatch draws (mismatch_draws.py) |
| signoff/ | the sign-off configurations of the channel (vga.toml), of the drawn core, DAC and bias (core.toml, dac.toml, bias.toml), of two crossed corners (crossed.toml) and of the reference current's tolerance (reference.toml), the locked limits and the open items |
| sweeps/ | configurations that CI does not run (crossed corners, mismatch at the cold corners, the model's long records) and the recorded results of every target outside CI |
| tests/ | pytest tests with their cases, and the planted faults |
| doc/ | the datasheet with its plots, design notes, the design review table and the layout picture |

## Running

The project needs `signoff`, the sign-off command installed on the machine, which judges every
row at every corner. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. It also
needs ngspice, Magic, the SKY130 kit in `$PDK_ROOT` and Python 3 with numpy, and KLayout's Python
module (`$PYTHON_EXE`) for the layout picture. `.ci/run` installs scipy, matplotlib and pytest
from the package registry.

The main job, the ac bench at typical with its figures:

    make

The tests, then `signoff run` on each configuration in signoff/ and the device census:

    make test

One bench at one corner while designing, for example `make sim-tran CORNER=ss_cold`. Other
targets:

| Target | What it does |
|---|---|
| `make layout` | draws the core, the DAC and the bias into build/layout/NAME.gds (part of `make build`); `make layout-dac` draws one |
| `make layout-png` | renders doc/channel_layout.png from those files |
| `make datasheet` | redraws the datasheet's plots and regenerates its tables from a whole sign-off run (`RUN=folder`, build/signoff/vga by default, and `REFERENCE=folder` for the run of signoff/reference.toml) |
| `make taps` | runs the ac bench at the five corners and places the DAC taps again on their mean gain |
| `make crossed` | the ac and tran benches at the six crossed corners, outside CI |
| `make cold-mismatch` | the ac bench's 30 samples at ss_cold and ff_cold, outside CI |
| `make model-long` | the model bench with 1,000 seeds and 81 frequency points at the five corners, outside CI |
| `make mismatch-draws` | three more draws of the ac bench's 30 samples at tt and their spread, outside CI (about an hour at JOBS=2) |

A whole `.ci/run` on a clean clone of commit bbe577a with an empty HOME took 21 minutes 33 seconds
of wall time and 123.9 CPU-min on 8 cores, with nothing else running. This machine is slower than
the one where the earlier runs were timed: the model bench at tt took 131 s of CPU here with the
DAC schematic, against 72 s there, and took 201 s in this run with the DAC drawn. The same CI on a
clean clone of commit 1358dff (documents and the CPU print only) gave the same values.csv for
every configuration, but took 28 minutes 5 seconds and 163.0 CPU-min, as `.ci/run` printed: every
run was about a third slower, with nothing else running, so the machine's own speed moved that
much between the two runs.
It ended in `SIGNOFF PASS` for each of signoff/bias.toml, core.toml, crossed.toml, dac.toml,
reference.toml and vga.toml, with all four planted faults caught. The DAC and the bias drawn
doubled the time of every bench of the channel, because Magic extracts one device a finger (the
DAC alone brings 418 MOSFETs), and KLU, now the solver of every deck but the noise bench's, took a
quarter of it back (doc/design_review.rst has the CPU table). `.ci/run` prints its CPU minutes
beside its wall time.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, and the run fails unless the
patched copy fails its row.

| Fault | Patch | Configuration | Caught by |
|---|---|---|---|
| quad B's load and dump gate lines crossed at the core instance | tests/faults/quad_b_gates_crossed.patch | signoff/vga.toml | range_step |
| each tank link drawn to the far output trunk, shorting outp and outn | tests/faults/tank_outputs_crossed.patch | signoff/core.toml | LVS |
| three of the DAC's four high replica fingers tied off as dummies, in the layout and the schematic alike | tests/faults/replica_one_finger.patch | signoff/vga.toml | model_step_error_mismatch, a row on a model figure |
| the string taps of codes 3 and 4 drawn to each other's load switch | tests/faults/dac_load_taps_swapped.patch | signoff/dac.toml | LVS |

In the CI run of bbe577a the crossed gate lines gave a range step of -6.39 dB at ss_hot (and
outside 5 to 7 dB at every corner), and the one-finger replica gave 5.50 dB of model step error
at tt.

The channel has no synthesised logic, because the code decoder is hand-written static CMOS inside
the DAC (finding R12 of doc/design_review.rst). So there is no RTL, no OpenROAD flow and no logic
fault.
