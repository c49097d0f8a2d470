# VGA channel datasheet

The channel is the variable-gain amplifier of one antenna in a Bluetooth angle-of-arrival
receiver on SKY130. It amplifies 2.40 to 2.48 GHz with a gain set by a range pin and a 4-bit
code in 0.75 dB steps, and its phase holds still while the gain moves, because the receiver
takes bearing from the phase difference between antennas.

The input drives three equal differential pairs, each with a tail of about 1.1 mA. Pairs A and B take the
signal and pair D sits at the input common mode. Each pair feeds a cascode commutator quad that
splits its current between the output tank and vdd. In the high range quads A and B follow the
code and quad D sends all of its current to vdd. In the low range quad B does that and quad D
follows the code instead. Two quads always follow the code and one is always hard off, so every
node sees the same impedance in both ranges while the signal current halves (6 dB). The hard-off
quad has its load gate on a 0.68 V line and its dump gate at vdd. Every quad also carries a metal
neutraliser from each node X to the opposite output, about 0.9 of the coupling that each node X
has to its own output. It cancels what the hard-off quad B would otherwise leak into the output
in the low range, so a code sits at nearly the same phase in both ranges.

Steering current through a quad adds a small phase lead at low gain. The tank (two 18 nH
inductors of Q 8 outside the core, small MIM capacitors and a de-Q resistor inside it) resonates
above the band, near 3.08 GHz at typical, so the phase change of its impedance as the code
moves cancels that lead. There is no compensation circuit (Gm and load optimisation, as in
*Reduction of Phase and Gain Control Dependencies Within a 20 GHz Beamforming Receiver IC*,
Sections III.B to III.D).

The DAC makes the six quad gate levels. A resistor string hangs between two diode-connected
replicas of the quad device, one at twice the quad's full current density (four 4 um fingers) and
one at 1/20 of it,
so its span stretches and shrinks with the steering curve over process and temperature. Each
code has its own pair of taps, symmetric about the string's centre, and the taps were placed on
the gain of the channel's own ac bench averaged over both ranges and the five corners. Range
muxes and RC filters sit between the taps and the quad gates. The replicas' feeds copy a feed
reference in the bias, drawn as four copies of the tail reference, so that no single device there
moves the span much under mismatch. The code decoder is hand-written static CMOS inside the DAC,
so the channel has no synthesised logic, and there is no RTL, no OpenROAD flow and no logic fault.

A range change is held for about 35 ns by an RC of res_high_po and MIM in the DAC. Going down to
the low range, quad B stays on the code lines while quad A takes the new code, and quad D waits
with its two gate lines shorted. Going up, quad D stays and quad B waits. Only then does the
leaving quad go hard off and the entering one take the code lines. The shorted lines settle near
the middle of the string, so the entering quad draws almost no charge from the buses that quad A
shares, and the gain moves between its two settled levels without falling under the lower one.
Going down it first rises about 3 dB above the new level for the length of the hold.
The gain settles well after the hold: in the tran bench on the extracted core, DAC and bias (CI
run of 6bc4df1), it is still 0.104 dB from its level 100 ns after a code edge at ff_cold
(code_settle_db).

## Key parameters

Min and Max are taken over the corners that the run holds, and Typ is the tt corner. Worst is
the value with the least margin to the limit, read at the row's own corners (tt alone for the
power, the typical transient gain range, the typical phase variation and the model's mismatch
row). A row held in mismatch samples gives the spread of its samples at tt and the worst
sample. The limits are the specification's, except the rows marked "project", which the project
holds on its own. The range gap is the largest phase difference between a code in the low range
and the same code in the high range over the band, and its aim is ours alone. The view
"extracted core, DAC and bias" means that every block of the channel is simulated from the
netlist that Magic extracts from its layout (capacitance only), and only the inductor models and
the wires between blocks, with their estimated loads, stay schematic. The view "model" marks the
model bench's figures, which it forms on the same netlist. Every row of the specification is met.
The noise figure's stretch target is missed at ss_hot (10.41 dB against 10 dB), and the model's
gain range sigma, a stretch row of our own, sits 0.013 dB over its bound. Both gate nothing and
stand in signoff/pending.

The table and plots committed here come from the whole `signoff run signoff/vga.toml` and
`signoff run signoff/reference.toml` that `.ci/run` made on a clean clone of commit 6bc4df1 with an
empty HOME, with the core, the DAC and the bias extracted (28 minutes 18 seconds of wall time and 164.6 CPU-min on 8 cores, as `.ci/run` printed). The grid table comes
from `make grid` on commit e51e204, the same channel. `make datasheet` after another whole run, a
run of signoff/reference.toml and a grid run replaces the tables and every plot with theirs
(`make datasheet RUN=folder REFERENCE=folder GRID=folder` for runs kept elsewhere).

<!-- key parameters: generated by tools/datasheet.py, do not edit -->
Generated from `build/signoff/vga/spec/values.csv` by `make datasheet`.

| Parameter | Unit | Limit | Min | Typ (tt) | Max | Worst | View | Bench and run |
|---|---|---|---|---|---|---|---|---|
| Gain range, high range, 2.44 GHz | dB | at least 8 | 10.73 | 11.08 | 11.90 | 10.73 at ss_cold | extracted core, DAC and bias | ac, 5 corners |
| Maximum gain, high range, least in band | dB | at least 8 | 9.41 | 10.64 | 11.89 | 9.41 at ss_hot | extracted core, DAC and bias | ac, 5 corners |
| Phase variation, 32 settings, worst in band | deg | at most 3 | 0.164 | 0.353 | 0.386 | 0.386 at ff_cold | extracted core, DAC and bias | ac, 5 corners |
| Phase variation under mismatch | deg | at most 3 | 0.297 | n/a | 0.436 | 0.436 at tt sample 7 | extracted core, DAC and bias | ac, 30 mismatch samples at tt |
| Range step, 2.44 GHz | dB | 5 to 7 | 5.98 | 5.98 | 5.99 | 5.98 at ff_hot | extracted core, DAC and bias | ac, 5 corners |
| Step error before trim, worse range | dB | at most 0.5 | 0.0852 | 0.0852 | 0.285 | 0.285 at ff_cold | extracted core, DAC and bias | ac, 5 corners |
| Input 1 dB compression, available power | dBm | at least -15 | -12.92 | -11.89 | -10.62 | -12.92 at ff_cold | extracted core, DAC and bias | p1db, 5 corners |
| Supply power, without the mixer load | mW | at most 9 at tt | tt only | 8.44 | tt only | 8.44 at tt | extracted core, DAC and bias | tran, tt |
| Transient gain range, typical | dB | at least 8 at tt | tt only | 11.07 | tt only | 11.07 at tt | extracted core, DAC and bias | tran, tt |
| Transient gain range | dB | at least 8 | 10.69 | 11.07 | 11.84 | 10.69 at ss_cold | extracted core, DAC and bias | tran, 5 corners |
| Model phase variation error | deg | at most 1 | 0.0128 | 0.0132 | 0.0282 | 0.0282 at ff_cold | model | model, 5 corners |
| Phase variation at typical | deg | at most 1 at tt (stretch) | tt only | 0.353 | tt only | 0.353 at tt | extracted core, DAC and bias | ac, tt |
| Noise figure, maximum gain, 2.44 GHz | dB | at most 10 (stretch) | 6.78 | 8.65 | 10.41 | 10.41 at ss_hot | extracted core, DAC and bias | noise, 5 corners |
| Worst quad device voltage up to compression | V | at most 1.95 (stretch, project) | 1.493 | 1.637 | 1.845 | 1.845 at ff_cold | extracted core, DAC and bias | p1db, 5 corners |
| Step error under mismatch | dB | at most 0.5 (project) | 0.0528 | n/a | 0.353 | 0.353 at tt sample 24 | extracted core, DAC and bias | ac, 30 mismatch samples at tt |
| Gain range under mismatch | dB | at least 8 (project) | 10.66 | n/a | 11.89 | 10.66 at tt sample 27 | extracted core, DAC and bias | ac, 30 mismatch samples at tt |
| Step error over 100 model mismatch seeds | dB | at most 0.5 at tt (project) | tt only | 0.429 | tt only | 0.429 at tt | model | model, tt |
| Gain range sigma over 100 model mismatch seeds | dB | 0.157 to 0.235 at tt (stretch, project) | tt only | 0.248 | tt only | 0.248 at tt | model | model, tt |
| Wake-up from power-down, reference edge to settled | ns | at most 1000 (project) | 290.02 | 352.08 | 408.92 | 408.92 at ss_cold | extracted core, DAC and bias | wake, 5 corners |
| Supply current powered down, iref at zero | uA | at most 5 (project) | 0.00158 | 0.00925 | 1.26 | 1.26 at ff_hot | extracted core, DAC and bias | wake, 5 corners |
| Range gap, same code in both ranges, worst in band | deg | aim under 0.3 (project) | 0.128 | 0.171 | 0.188 | 0.188 at ff_hot | extracted core, DAC and bias | ac, 5 corners |
| Output resonance, from ac_wide.dat | GHz | none | 3.031 | 3.082 | 3.139 |  | extracted core, DAC and bias | ac, 5 corners |
<!-- end of key parameters -->

## Whole operating range

The five corners pair each transistor corner with one supply, temperature and passive corner.
`make grid` runs the ac bench at all 80 crossings of process (tt, ss, ff, sf, fs), supply (1.7 and
1.9 V), temperature (-40 and 85 C) and both corners of the resistors and of the MIM capacitors,
outside CI, and sweeps/README.md records its runs. The table gives each ac row's worst crossing
beside its worst locked corner. Every row of the specification holds at every crossing. The four
crossings that are worst for phase variation, maximum gain and step error are those of
signoff/crossed.toml, which CI runs with a goal of 0.64 deg on the phase variation.

<!-- grid: generated by tools/datasheet.py, do not edit -->
Generated from `build/signoff/vga/spec/values.csv` and `build/sweeps/grid/spec/values.csv` by `make datasheet`.

| Parameter | Unit | Limit | Worst of the five corners | Worst of the 80 crossings |
|---|---|---|---|---|
| Gain range, high range, 2.44 GHz | dB | at least 8 | 10.73 at ss_cold | 10.66 at ss_1v7_cold_rlow_chigh |
| Maximum gain, high range, least in band | dB | at least 8 | 9.41 at ss_hot | 8.51 at ss_1v7_hot_rlow_clow |
| Phase variation, 32 settings, worst in band | deg | at most 3 | 0.386 at ff_cold | 0.635 at ff_1v7_cold_rhigh_chigh |
| Range step, 2.44 GHz | dB | 5 to 7 | 5.98 at ff_hot | 5.98 at ff_1v7_cold_rhigh_clow |
| Step error before trim, worse range | dB | at most 0.5 | 0.285 at ff_cold | 0.285 at ff_1v9_cold_rlow_clow |
<!-- end of grid -->

## Reference current

The channel is specified with 50 uA into iref, and we hold it to the specification with the
reference 10% either side of that. signoff/reference.toml runs the ac bench at tt, ss_hot and
ff_cold with iref at 45 and at 55 uA, the p1db bench at ff_cold, where compression is least, and
the power bench (a transient with no tone) at tt. The table sets these beside the main run at the
same corners, and every row of the specification holds at both ends. The supply power at 50 uA
is the tran bench's, read under a -30 dBm tone, so it is a slightly different reading from the
power bench's at the two ends. Least margin is the smallest distance to the limit, or to the
range gap's aim, over the three currents, and a negative margin marks a miss. The supply power
at 55 uA is 9.26 mW, over the 9 mW that the reference run holds as a stretch row of our own, and
it stands in signoff/pending. The specification's 9 mW applies at the nominal 50 uA, where the
channel draws 8.44 mW. The four-copy feed reference costs about 0.27 mW of that. The quad device
voltage, a goal of our own, holds at ff_cold with 55 uA at 1.83 V.

<!-- reference current: generated by tools/datasheet.py, do not edit -->
Generated by `make datasheet` from `build/signoff/reference` at 45 and 55 uA and from `build/signoff/vga` at 50 uA, both with the core, the DAC and the bias extracted.

| Corner | Parameter | Unit | Limit | 45 uA | 50 uA | 55 uA | Least margin |
|---|---|---|---|---|---|---|---|
| tt | Gain range, high range, 2.44 GHz | dB | at least 8 | 11.14 | 11.08 | 11.01 | 3.01 |
| tt | Maximum gain, high range, least in band | dB | at least 8 | 10.29 | 10.64 | 10.92 | 2.29 |
| tt | Phase variation, 32 settings, worst in band | deg | at most 3 | 0.303 | 0.353 | 0.406 | 2.59 |
| tt | Range gap, same code in both ranges, worst in band | deg | aim under 0.3 (project) | 0.189 | 0.171 | 0.154 | 0.111 |
| tt | Step error before trim, worse range | dB | at most 0.5 | 0.0773 | 0.0852 | 0.117 | 0.383 |
| tt | Range step, 2.44 GHz | dB | 5 to 7 | 5.98 | 5.98 | 5.98 | 0.982 |
| tt | Supply power, without the mixer load | mW | at most 9 | 7.62 | 8.44 | 9.26 | -0.256 |
| ss_hot | Gain range, high range, 2.44 GHz | dB | at least 8 | 11.14 | 11.10 | 11.03 | 3.03 |
| ss_hot | Maximum gain, high range, least in band | dB | at least 8 | 9.12 | 9.41 | 9.62 | 1.12 |
| ss_hot | Phase variation, 32 settings, worst in band | deg | at most 3 | 0.174 | 0.164 | 0.173 | 2.83 |
| ss_hot | Range gap, same code in both ranges, worst in band | deg | aim under 0.3 (project) | 0.176 | 0.128 | 0.0648 | 0.124 |
| ss_hot | Step error before trim, worse range | dB | at most 0.5 | 0.076 | 0.117 | 0.158 | 0.342 |
| ss_hot | Range step, 2.44 GHz | dB | 5 to 7 | 5.98 | 5.98 | 5.98 | 0.979 |
| ff_cold | Gain range, high range, 2.44 GHz | dB | at least 8 | 11.96 | 11.90 | 11.83 | 3.83 |
| ff_cold | Maximum gain, high range, least in band | dB | at least 8 | 11.46 | 11.89 | 12.24 | 3.46 |
| ff_cold | Phase variation, 32 settings, worst in band | deg | at most 3 | 0.304 | 0.386 | 0.47 | 2.53 |
| ff_cold | Range gap, same code in both ranges, worst in band | deg | aim under 0.3 (project) | 0.179 | 0.162 | 0.148 | 0.121 |
| ff_cold | Step error before trim, worse range | dB | at most 0.5 | 0.317 | 0.285 | 0.25 | 0.183 |
| ff_cold | Range step, 2.44 GHz | dB | 5 to 7 | 5.99 | 5.99 | 5.99 | 0.986 |
| ff_cold | Input 1 dB compression, available power | dBm | at least -15 | -13.34 | -12.92 | -12.62 | 1.66 |
| ff_cold | Worst quad device voltage up to compression | V | at most 1.95 (stretch, project) | 1.790 | 1.845 | 1.831 | 0.105 |
<!-- end of reference current -->

## Power-down and wake-up

The channel has no power-down pin. It is powered down by holding iref at zero, which turns every
mirror off, and the code decoder is static CMOS, so the supply then draws only leakage: 0.0016 to
1.26 uA over the corners, the most at ff_hot (wake bench). The code and range pins may stay
driven. When the reference returns, the channel wakes up in at most 409 ns (ss_cold), measured
from the reference edge until the supply current is within 1% and every quad gate line within
1 mV of its settled value, so a receiver can wake it between the slots of a direction-finding
tone. The rows wake_up (at most 1 us) and powerdown_current (at most 5 uA) in the table above
are the project's own.

![Wake-up](wake_up.png)

The wake bench holds iref at zero for 200 ns, steps it to 50 uA in 1 ns with no tone, at code 15
in the high range, and runs to 1.4 us. The left plot is the supply current, which overshoots
while the gate filters and the input coupling capacitors charge. The right plot is the largest
distance of any quad gate line from its settled level, with wake-up circled where the last line
enters the 1 mV band. While powered down, no quad device sees more than vdd (the hard-off load
device, with its gate at 0 V), and the decoder's outputs stay at the rails, while the string,
node X and the bias lines float at levels that leakage sets (the string from 0.21 V at ss_hot to
1.65 V at ff_hot). Wake-up meets its limit from each of them.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Wake-up (ns) | 352 | 409 | 361 | 343 | 290 |
| Supply current powered down (uA) | 0.0092 | 0.0016 | 0.034 | 0.0028 | 1.26 |
| Supply current awake, no tone (mA) | 4.69 | 4.56 | 4.64 | 4.77 | 4.82 |
| Largest quad device voltage powered down (V) | 1.80 | 1.70 | 1.70 | 1.90 | 1.90 |
| String level powered down (V) | 0.57 | 0.35 | 0.21 | 0.55 | 1.65 |
| Node X, lowest to highest, powered down (V) | 0.43 to 1.42 | 0.10 to 1.17 | 0.14 to 1.30 | 0.34 to 1.47 | 1.41 to 1.59 |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | input | RF input, AC coupled inside, for a 100 ohm differential source |
| outp, outn | output | RF output at vdd DC, to the mixer transconductor |
| iref | input | 50 uA reference current into the pin; zero powers the channel down |
| code0 to code3 | input | gain code, CMOS levels, 15 is the highest gain |
| range_hi | input | 1 selects the high range |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.7 to 1.9 V |
| Temperature | -40 to 85 C |
| Reference current | 50 uA into iref |
| Source | 100 ohm differential (50 ohm a side) |
| Load | the mixer transconductor below |
| Code and range pins | CMOS levels through 1 kohm |

The load is the transconductor of a Gilbert mixer with its bias. Each output is coupled through
1 pF to the gate of an nfet_01v8 of 16 um by 0.15 um, biased at 1.1 V through 10 kohm, and the
pair shares a 1 mA tail on the mixer's own supply. Every testbench loads the channel with this
circuit (bench/mixer_load.spice).

The corners are those of signoff/vga.limits.toml:

| Corner | Transistors | vdd | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical | typical |
| ss_cold | ss | 1.7 V | -40 C | high | high |
| ss_hot | ss | 1.7 V | 85 C | high | low |
| ff_cold | ff | 1.9 V | -40 C | low | high |
| ff_hot | ff | 1.9 V | 85 C | low | low |

## Curves

Every plot is drawn by `make datasheet` (tools/datasheet.py) from the same run as the table, at
the five corners with the core, the DAC and the bias extracted, and its footnote names that run.

![Gain against code](gain_code.png)

The gain at 2.44 GHz for every code of both ranges (ac bench). The high range sits 6 dB above
the low range at every code, and each range climbs in nearly even steps.

![Phase against code](phase_code.png)

The phase at 2.44 GHz of every setting against high range code 15 (ac bench). A gain change
moves the phase by this much, and the receiver would read it as bearing error. In the committed
run every setting stays within about 1.5 deg of high range code 15 at every corner. The solid and dashed
lines of one code sit apart by the range gap of the table.

![Phase variation across the band](phase_variation.png)

The phase variation at each frequency point of the band, the RMS over the 32 settings of each
setting's phase less their mean (ac bench). The circled point of each corner is its worst, which
is the phase variation figure of the table.

![Compression](compression.png)

The output level and the gain at high range code 15 and 2.44 GHz as the available input power
steps up (p1db bench). The gain is taken from the source EMF, and at -30 dBm it is within 0.1 dB
of the ac bench's gain at the pins at every corner, because the input impedance is high. The
circle marks the measured ip1db, where the gain has fallen 1 dB below its value at the lowest
level.

![Noise figure](noise_figure.png)

The noise figure at high range code 15 and 2.44 GHz from `.noise` against the 100 ohm source
(noise bench). The bench also gives 2.43 and 2.45 GHz, and the note at the top gives the
largest difference from 2.44 GHz at those points. The figure also counts the 10 kohm gate bias
resistors of the mixer load, so it reads a little high, by about 0.03 dB at tt (0.7 % of the
output noise in a split by device on the schematic).

![Transient settings](tran_settings.png)

The output amplitude of the transient bench under a -30 dBm tone, while the pins step from high
range code 15 to code 0 and then to low range code 15 (tran bench). Each point is taken over the
five cycles before it, so the steps show how fast the gate filters settle. At the range edge the
output first rises while quad B is held on the code lines with quad A, then falls to the low
range's level when quad B leaves, and never goes under the high range code 0 level that it left.
The bench prints the depth of any dip under the lower of the two settled levels (range_dip_db).

## Drawn blocks

![Drawn channel: core, DAC and bias](channel_layout.png)

The three blocks are drawn by Magic scripts from the kit's device generators (`make layout-png`
renders the picture, left to right: core, DAC, bias). Every via array and strap on a DC path is
sized from the kit's current ratings.

| Block | Script | Size (um) | Contents |
|---|---|---|---|
| core | layout/core.tcl | 59.7 by 127.2 | the three pairs with their tails, the input coupling capacitors and gate bias resistors, the three quads with their end dummies and neutraliser combs, the tank capacitors and the de-Q resistor |
| dac | layout/dac.tcl, layout/dac_decoder.tcl | 202.0 by 368.1 | the six gate filters at the edge towards the core, the range muxes with the shorting switches, the string, the two switch banks in code order, the decoder with the handover gates, the range hold's resistor and MIM over the decoder, the common-centroid replicas and their feeds |
| bias | layout/bias.tcl | 67.6 by 90.6 | the interdigitated pfet mirrors and cascodes, the reference, pair-replica and tail-replica rows, the four-copy feed reference and its 40-finger diode, the vx_rep follower and sink, and the three resistors |

In the core the slices A, B and D are stacked on one axis, and every row is symmetric about it,
so outp and outn are mirror images.

## Behavioural model

The Python model in model/ builds the equivalent transimpedance of each half circuit from the
operating points of the same netlist at each of the 32 settings, at each corner, and draws
mismatch seeds from the kit's matching constants: the thresholds of every quad finger, of both
DAC replicas and of their feed chain, and the sheet of every string resistor. A quad feels them as
a change of its load-less-dump gate difference, and the model takes its devices' values at the
new difference by interpolating between the codes. The
`model` bench prints its figures beside those of the channel's own ac sweep in the same run.
Its agreement on phase variation is the model_agreement row of the table above.

<!-- model against transistors: generated by tools/datasheet.py, do not edit -->
Generated from the model bench's folders under `build/signoff/vga/spec/model` by `make datasheet`.

| Corner | Phase variation, model / transistors (deg) | Difference (deg) | Gain range (dB) | Step error (dB) | Maximum gain (dB) | NF, model / noise bench (dB) | Worst of 100 seeds: step error (dB), phase variation (deg) |
|---|---|---|---|---|---|---|---|
| tt | 0.366 / 0.353 | 0.013 | 11.16 / 11.08 | 0.042 / 0.085 | 10.83 / 10.64 | 8.42 / 8.65 | 0.429, 0.39 |
| ss_cold | 0.340 / 0.324 | 0.017 | 10.82 / 10.73 | 0.203 / 0.244 | 11.51 / 11.26 | 7.35 / 7.60 | 0.622, 0.37 |
| ss_hot | 0.180 / 0.164 | 0.016 | 11.16 / 11.10 | 0.115 / 0.117 | 9.51 / 9.41 | 10.20 / 10.41 | 0.406, 0.20 |
| ff_cold | 0.414 / 0.386 | 0.028 | 12.02 / 11.90 | 0.340 / 0.285 | 12.20 / 11.89 | 6.52 / 6.78 | 0.851, 0.44 |
| ff_hot | 0.368 / 0.355 | 0.013 | 11.52 / 11.44 | 0.147 / 0.124 | 9.98 / 9.87 | 9.28 / 9.49 | 0.474, 0.39 |
<!-- end of model against transistors -->

![Model against transistors](model_transistors.png)

The phase and gain of every setting at 2.44 GHz and tt, from the model (dashed) and from the
transistors' ac sweep of the same run (solid).
