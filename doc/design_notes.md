# Design notes

Each design failure met while building the channel, with its cause and fix. Figures come from
schematic simulations with ngspice and the kit's combined models, unless a note says otherwise.

## Bias

**The feed reference pfet could not carry its current.** The first vfeed reference was a
diode-connected pfet_01v8 of 4 um by 2 um at 20 uA. The kit's pfet threshold grows with length
(about 0.65 V at 0.15 um, 0.90 V at 0.25 um and 1.03 V at 2 um, tt), so that device needed about
1.56 V of source-gate voltage, vfeed fell to 0.28 V and the nfet sink under it left saturation.
It carried 17 uA at tt and about 14 uA at ss, -40 C. We widened the diode to 16 um at the same
length, which brings vfeed up and keeps the sink saturated.

**Long PMOS mirrors ran out of headroom.** A first cut with 1 um PMOS mirrors put their gate line
at 0.53 V, and a PMOS follower for vx_rep sat at 1.2 V instead of near node X. The mirrors now use
0.25 um devices with wide-swing cascodes, and vx_rep comes from an nfet follower with its own sink.

**The tails came out 7 to 10 % above 1.2 mA.** The tail replica was one 4 um finger while the
tails had 12 um fingers, so the narrow-width effect differed. The tails are now 24 fingers of
4 um, and the replica was widened to 4.3 um, which gives 1.205 mA at tt. At ss, -40 C the tail is
about 6 % low (1.13 mA), which is left for the corner work.

## DAC

**The replica feeds had no headroom at vfeed's density.** A feed copying vfeed directly needs
about 0.41 to 0.47 V, while the high replica gate sits at about 1.51 V at ss, -40 C, 1.7 V. The
feed would lose about 30 % of its current there and the span with it. The DAC now copies 10 uA
from vfeed into a wide, low-density diode (20 um by 2 um) and the two feeds mirror that diode.
The high feed loses about 2.5 % between 1.9 V and 1.7 V, which moves the span by 1.7 %.

**The poly head resistance is larger than the short tap segments.** A res_high_po of 2.85 um width
has about 115 ohm of contact head at each end, more than several of the 33 segments need.
tools/dac_taps.py sizes each segment with the model's head and width and length offsets, and makes
a short segment from parallel copies.

**The span came out wider than estimated.** The 2 um high replica gave 0.248 V at tt instead of
the 0.209 V estimated, and the string current moves with the span. The tap placement was repeated
on the measured span until the string current settled at 20 uA.

**Taps placed on the short-circuit share missed the channel's steps.** The first taps were placed
on the share of a lone quad half with both drains at an AC ground. In the channel the top steps
came out at 0.9 to 1.0 dB and the bottom ones at 0.72 dB, so the step error was 0.63 dB at tt
(ac bench, signoff sim at tt). The load devices' output conductance changes with code, and the
tank is not a short, so the gain follows the share only in part. We now measure each code's gain
in the channel's own ac bench and place the taps on that curve (tools/dac_share.py writes the
share table, now tools/dac_share_mean.txt, and tools/dac_taps.py turns it into the string). The
step error at tt fell to 0.008 dB.

## Tank

**Layout capacitance would have moved the resonance into the band.** The resonance moves about
4.5 MHz per fF on each output, and the first wire loads (20 fF on each output, 5 fF on each
node X) were guesses. We estimated them again from a floorplan of the core before it is drawn.
The three slices sit side by side at a pitch of about 20 um, each with its common-centroid pair
and tail under its quad and the pair's drains beside the quad's sources. outp and outn run as
mirrored metal3 buses, 1 um wide and 3 um apart, across the load drains of the three quads to
the two tank MIMs and the de-Q resistor on the centre axis. A quad device (W=32, nf=8) has four
drain and five source fingers of 4 um, with li1 and metal1 on each and 0.5 um between a drain
finger and its neighbours. The coefficients are those of the extract section of the kit's
sky130A.tech, in aF/um² and aF/um.

| Node | Part | Geometry and coefficient | C (fF) |
|---|---|---|---|
| outp, outn | load drain fingers, three devices | 12 fingers, 2 edges of 4 um facing the sources: li1 sidewall 25.5/(s+0.14), metal1 44/(s+0.25) at s = 0.56 and 0.50 um, li1 fringe to poly 25.14 | 11.5 |
| | drain straps and vias | metal1 6 by 0.5 um over poly (44.81 area, 40.57 edge) and a via stack, three devices | 2.4 |
| | bus | metal3 1 by 60 um, 12.37 area and 40.99 edge, 34.54 over the 24 um that cross metal1 | 6.2 |
| | the other output | metal3 sidewall 74/(s+0.40) at 3 um over 60 um, 1.3 fF counted twice for the differential mode | 2.6 |
| | gate line crossings | six metal2 lines 0.5 um wide, 86.19 area and fringe | 0.8 |
| | riser and contacts | metal4 1 by 10 um (8.42 area, 36.68 edge), MIM top plate and de-Q head | 1.3 |
| | total, entered as 25 fF | | 24.8 |
| xap to xdn | load source fingers | 8 edges of 4 um facing the output drains, as above | 3.0 |
| | dump source fingers | 8 edges of 4 um facing the vdd drains | 3.0 |
| | source fringe to the gates | 16 edges of 4 um at 25.14 | 1.6 |
| | source straps and vias | two devices | 1.6 |
| | pair drain fingers and strap | 2 fingers, 4 edges facing the tail node | 2.4 |
| | link from pair to quad | metal2 0.5 by 6 um (17.5 area, 37.76 edge) and vias | 0.7 |
| | total, entered as 12 fF | | 12.3 |

The drain-to-source coupling of a load device is one capacitance between an output and its node
X, but the Cwire lines can only go to vss, so it is counted to vss on both nodes. The output
estimate is 5 fF above the old guess and the X estimate 7 fF above it. We took the added
capacitance and 8 fF more from the tank MIMs, which went from 9.4 um to 9.05 um a side (about
170 fF each at tt), so the resonance moved from 2.670 GHz to 2.705 GHz at tt. Each MIM can still
give up about 160 fF before it reaches 2 um a side, which leaves room to retune after extraction.

| Corner | Resonance (GHz) | Phase variation (deg) | Maximum gain (dB) |
|---|---|---|---|
| tt | 2.705 | 0.52 | 13.45 |
| ss_cold | 2.583 | 0.83 | 15.59 |
| ss_hot | 2.791 | 0.15 | 11.61 |
| ff_cold | 2.629 | 0.66 | 15.42 |
| ff_hot | 2.842 | 0.35 | 11.34 |

These come from the ac bench on the schematic at each corner (`signoff sim signoff/vga.toml ac
--samples 0` at commit 2b7d0c5). The 2.58 GHz budget at cap high is met at ss_cold and ff_cold,
and the phase variation at ss_cold fell from 0.89 deg to 0.83 deg.

**The cap-low resonance overshoots the plan's 2.82 GHz at ff_hot.** The resonance spreads by
259 MHz from ss_cold to ff_hot, while the plan's window from 2.58 GHz to 2.82 GHz is 240 MHz
wide. Most of the spread is the MIM corner (about 13 % of 170 fF, or 100 MHz each way), and the
rest comes from the devices and the supply. No MIM size meets both ends, so we held the cap-high
floor, because a resonance in the band adds phase, and let the cap-low end rise to 2.842 GHz at
ff_hot. The cost is maximum gain at 2.40 GHz, which is 11.34 dB at ff_hot and 11.61 dB at ss_hot
(budget 11 dB at ss_hot, limit 8 dB). The overshoot stays in signoff/pending until the extracted
core is retuned.

## Open at the corners

**Step error at ff_cold is 0.83 dB (limit 0.5 dB).** With the taps placed at tt, the ac bench at
ff_cold gives steps of about 0.98 dB at the bottom of the code range and 0.6 dB at the top, and
a gain range of 13.0 dB against 11.25 dB (ac bench, signoff sim at ff_cold). The other corners
stay within the limit (0.16 dB at ss_cold, 0.32 dB at ss_hot, 0.22 dB at ff_hot). The span
tracks the steering curve from -5 % to +4 % at those corners, but not at fast and cold. This is
the first recorded attempt, and the row stays in signoff/pending until the corners are closed. The
second attempt (below, under the DAC and bias) closed it.

## Core layout

**A rebuild drew the core twice.** Magic's `load core` reads a core.mag left by the previous
run, so the script drew every device a second time on top of it. LVS then reported each tank
capacitor at 94.94 um² against 88.36 um², because two copies offset by 0.7 um overlapped. The
layout target now empties build/layout before Magic starts.

**Metal 3 came too close to the tank capacitors.** The outp and outn trunks ended 1.09 um below
the tank MIM's bottom plate, while the kit asks 1.2 um from a bottom plate to other metal 3
(capm.2b_a) and 1.34 um from the MIM (capm.11). The tank capacitors now sit 2.2 um above the
tank links instead of 1.5 um.

**The top quad rows were too far from a substrate tap.** With one tap strip under each tail, the
quad of each slice was 19.7 um from it, past the 15 um of LU.2 (Magic DRC). Every slice now has
a second tap strip between its pair and quad rows.

**An L-shaped metal 3 joint was too narrow at its inside corner.** The links from the input
capacitors' bottom plates stopped at the centre of the gate line trunk, and the trunk started at
the centre of the link, so the corner left 0.28 um across the diagonal (m3.1). Each link now
runs to the trunk's far edge and the trunk starts at the link's lower edge.

## DAC and bias, second pass

**Step error, attempt 2: the span now follows the codes' part of the steering curve.** The
first cut missed at ff_cold for four reasons. The low replica sat at 1/50 of the high density,
deep enough in weak inversion that the span hardly shrank at fast and cold. The 2 um high replica
fell in another model bin than the quad's 4 um fingers. The replica feeds came from iref while the
tails moved, and the 20 uA string current was drawn from the high replica's 40 uA feed, so the
density ratio moved with the poly sheet. We swept a lone 4 um finger replica at all five corners
and compared the span with the gate difference that each corner's measured gain asks for. A high
replica at twice the quad's full density and N = 20 stays within 3 % of the need at every corner,
while N = 8 at full density tracks as well but gives only 0.14 V of span, less than code 15 needs.

The replicas are now XMH (8 um, two 4 um fingers, 300 uA) and XML (80 um, twenty fingers,
150 uA), both fed by long pfets from a vfeed that the bias block makes from a cascoded copy of the
tail reference. The string has its own 20 uA pfet at the top and an nfet sink at the bottom, so
only its excess current (it follows the poly sheet) reaches the replicas. The taps were placed
twice on the gain averaged over both ranges of all five corners (`make taps`), each time from ac
runs made with the string then committed. The figures below come from the ac bench, signoff sim at
each corner, schematic.

| Corner | Span (V) | Gain range (dB) | Step error (dB) |
|---|---|---|---|
| tt | 0.194 | 11.09 | 0.080 |
| ss_cold | 0.176 | 10.74 | 0.248 |
| ss_hot | 0.219 | 11.16 | 0.101 |
| ff_cold | 0.156 | 11.85 | 0.263 |
| ff_hot | 0.208 | 11.39 | 0.179 |

Code 15 keeps the gate difference it had (0.152 V at tt, 78 % of the span), so the maximum gain
fell by about 1.2 dB to 12.62 dB at tt and 10.26 dB at ss_hot, where the lower node X (below) also
costs some pair gain.

**Mismatch moved every tap through the high replica.** In the 30 mismatch samples at tt the first
cut's step error reached 0.43 dB. The high replica now has four times the old area, and the string
is drawn 5.7 um wide with no segment shorter than 1 um (short segments are parallel copies). The
ac bench with its 30 samples at tt (signoff sim, schematic) gives 0.043 to 0.376 dB (sample 16),
and the step_error_mismatch row holds it at 0.5 dB. The span spreads by 2.8 % (one sigma) and
explains only part of the spread in gain range (correlation 0.44), so the quads themselves are the
other contributor. A run with mismatch in one block at a time has not been made.

**A feed pfet of 1 um length had a Vdsat of 0.27 V.** At 2.5 uA/um the first feeds were in strong
inversion and sat at the edge of triode at ss_hot. They are now 0.5 um long at 1 uA/um in 10 um
fingers, with a Vdsat of 0.08 to 0.11 V. vdd less the top of the string is at least 0.260 V
(ss_hot), which leaves the high feed 0.156 V above its Vdsat, and 0.213 V at ss_cold (ac bench,
feed_margin_v).

**The tail at ff_hot had 27 mV above its Vdsat.** The pairs' sources come from the vcm replica's
poly drop, which is smallest at res low, while the tail's Vdsat is largest when hot. XRCM is
now 24 % longer, which puts the least tail margin at 72 mV (ff_hot). To keep the top of the string
under vdd we moved node X down instead, by shortening XRCMT, so vx_rep sits about 0.44 V at tt.
The pairs then keep 47 mV above their Vdsat at ss_hot and code 15, the tightest point.

**The hard-off level settled in about 58 ns.** voff was 23 uA into 29 kohm. It is now 120 uA into
5.7 kohm at the same 0.68 V, so with the 2 pF gate filter it settles as fast as a code change.

**Scratch decks run without signoff's start-up file give other figures.** signoff runs ngspice
with `ngbehavior=hsa`. Without it the same netlist gave 8 % more tail current at tt (1.20 mA
against 1.10 mA) and a 16 mV wider span. Every figure here comes from signoff sim, and scratch
decks must load the same start-up file.

**The bias and DAC changes cost 1.2 mW.** The replicas, the feed reference, the larger vx_rep sink
and the stiffer voff raise the supply power at tt from 6.71 mW to 7.87 mW (tran bench, signoff sim
at tt, schematic), within the 9 mW limit. The same run gives a transient gain range of 11.08 dB
against 11.09 dB in the ac bench, so the codes are read settled.

**Step error at the crossed corner ff_slow_rc is 1.06 dB.** The crossed-corner sweep (`make
crossed`, ac bench on the schematic, sweeps/README.md) puts fast, cold transistors at 1.9 V
against high resistors and capacitors, and the steps spread further than at ff_cold. The cause
is the same span tracking as above. Every other crossed corner held every row, with ss_fast_rc
closest at 0.49 dB. After the DAC rework, on the extracted core, ff_slow_rc gives 0.239 dB and
every crossed corner holds every row (`make crossed` at commit c541f28).

## Extracted core

**The drawn core moved the resonance and the steps.** With the core taken from its GDS (Magic
extraction, capacitance only) and the tank MIMs still at 9.4 um, the ac bench gave 2.665 GHz at
tt and 2.545 GHz at ss_cold, under the 2.58 GHz floor. Each output carries about 42 fF of wiring
in the drawn core against the 25 fF estimate, while the drawn junctions are smaller than the
schematic's ad and pd. At 9.05 um the resonance rose to 2.728 GHz at tt and 2.608 GHz at
ss_cold, but to 2.859 GHz at ff_hot with only 9.47 dB of maximum gain at ss_hot. We chose 9.2 um,
in layout/core.tcl and ip/tank_cap.spice together, which puts the cap-high floor just above
2.58 GHz. The extraction also moved the steps (0.22 dB at tt with the schematic's taps), so the
taps were placed again twice with `make taps` on the extracted channel.

| Corner | Resonance (GHz) | Max gain (dB) | Gain range (dB) | Step error (dB) | Phase variation (deg) | Tail margin (V) | Feed margin (V) |
|---|---|---|---|---|---|---|---|
| tt | 2.701 | 12.25 | 11.07 | 0.097 | 0.80 | 0.120 | 0.351 |
| ss_cold | 2.582 | 13.94 | 10.94 | 0.194 | 0.79 | 0.168 | 0.213 |
| ss_hot | 2.796 | 9.76 | 11.15 | 0.074 | 0.87 | 0.145 | 0.156 |
| ff_cold | 2.615 | 14.55 | 11.84 | 0.261 | 0.70 | 0.103 | 0.573 |
| ff_hot | 2.831 | 10.51 | 11.27 | 0.196 | 0.85 | 0.072 | 0.502 |

These come from `signoff sim signoff/vga.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` at
commit c541f28, on the extracted core. The resonance still spreads by 249 MHz against the plan's
240 MHz window, so ff_hot stays above 2.82 GHz, and the maximum gain at ss_hot is 1.2 dB short of
the plan's 11 dB budget (the limit is 8 dB). Both stay in signoff/pending as budgets.

**Mismatch hurts the step error most at ff_cold.** The same run drew the 30 fixed-seed samples at
every corner. The step error stays within 0.36 dB at tt, ss_hot and ff_hot and 0.45 dB at
ss_cold, but reaches 0.78 dB at ff_cold (four samples above 0.5 dB, worst sample 18). There the
span is smallest (0.156 V), so the same threshold mismatch of the replicas and quads is a larger
share of each step. The step_error_mismatch row holds the samples at tt only, and the
specification asks for step error at the corners before trim, so no row fails, but a part at
fast and cold can miss 0.5 dB. Phase variation stays within 0.97 deg in every sample of every
corner.

**The core bench held the gate lines at typical levels at every corner.** bench/core.spice first
drove the six gate lines from levels read at tt on the first cut's DAC. After the DAC rework moved
node X down by about 0.12 V, the tt levels at ss_hot left the pairs near triode and the core's
gain fell to 7.19 dB against its 9 dB row. The levels are now parameters of each corner in
signoff/core.toml, read from an operating point of the whole channel at code 15 in the high range
with the extracted core, so the core sees the gate levels that the DAC gives at that corner.
`signoff run signoff/core.toml` then gives 12.10 dB at tt and 9.55 dB at ss_hot.

**The quads and the DAC share the step error under mismatch about equally.** To find the other
contributor we copied the 30 ff_cold sample decks of the run above and set the kit's
MC_MM_SWITCH to 0 inside the subcircuits of every block but one, so only that block draws its
mismatch (scratch decks run with signoff's start-up file; with every block switched off the deck
gives the nominal 0.261 dB exactly).

| Mismatch in | Worst step error (dB) | Mean (dB) | Samples over 0.5 dB | Gain range sigma (dB) |
|---|---|---|---|---|
| every block | 0.782 (sample 18) | 0.296 | 4 | 0.32 |
| core only (pairs and quads) | 0.523 (sample 18) | 0.284 | 1 | 0.14 |
| DAC only (replicas, string, switches) | 0.535 (sample 22) | 0.276 | 1 | 0.27 |

In sample 18 the bias block alone moves the step error by less than 0.01 dB. The DAC sets most of
the gain range spread, while the quads' own threshold mismatch shifts single steps. Both would
have to shrink to hold 0.5 dB at ff_cold in every sample, for example with wider quad devices at
the same density, which costs output capacitance, or a larger low replica.

## Behavioural model

**A rerun of the model's deck outside signoff gave other transistor figures.** While building the
model we ran its deck again by hand in the run folder, and the transistors' gain range at tt came
out at 12.00 dB against 11.07 dB from the bench. That ngspice had no start-up file, so it ran
without signoff's `ngbehavior=hsa` and single thread, and it overwrote the ac data in the folder.
The model's deck is now only ever run by model/bench.py inside `signoff sim` or `signoff run`,
which give every run the same start-up file.

**ngspice notes split the printed operating points.** The first model run failed on a missing
`css` of one quad finger. ngspice writes its gmin-stepping notes to stderr, and with both streams
in one log a note landed in the middle of a printed line. The bench now sends stdout and stderr
to separate files, reads values from stdout only, and still fails on an error in either.

**Channel noise of 4kT gm alone reads the noise figure low.** With gamma = 1 the model gave
6.85 dB at tt against 8.56 dB from the noise bench. One pair device (16 um by 0.15 um, 0.8 mA)
in a .noise run of its own at tt gives a drain noise of 1.19e-11 A/sqrt(Hz) against a gm of
5.63 mS, which is gamma = 1.51 for the kit's holistic thermal noise model (tnoimod = 1), and the
ratio moves with bias. The model bench now simulates one finger of each slice's pair, load and
dump device alone at its own operating point (code 15, high range) with .noise at each corner,
and takes each device's drain noise as that finger's times the number of fingers. In the CI
run of commit 5c225be the pair's ratio comes out at 1.58 to 1.75 over the corners, and the model
reads the noise figure 0.21 to 0.26 dB under the noise bench (8.34 dB against 8.56 dB at tt). The
rest is noise that the half circuit leaves out, such as the bias network's.

**Where the model stands against the transistors.** The model is built from the operating points
of the extracted channel at each of the 32 settings, and compared with the same netlist's ac
sweep in the same run (model bench in the CI run of commit 5c225be, five corners):

| Corner | Phase variation, model / transistors (deg) | Gain range (dB) | Step error (dB) | Maximum gain (dB) |
|---|---|---|---|---|
| tt | 0.848 / 0.795 | 11.15 / 11.07 | 0.058 / 0.097 | 12.41 / 12.25 |
| ss_cold | 0.822 / 0.791 | 11.03 / 10.94 | 0.179 / 0.194 | 14.18 / 13.94 |
| ss_hot | 0.921 / 0.870 | 11.22 / 11.15 | 0.078 / 0.074 | 9.86 / 9.76 |
| ff_cold | 0.743 / 0.702 | 11.95 / 11.84 | 0.316 / 0.261 | 14.84 / 14.55 |
| ff_hot | 0.906 / 0.848 | 11.36 / 11.27 | 0.189 / 0.196 | 10.63 / 10.51 |

The model reads the phase variation 0.03 to 0.06 deg high and the gain 0.1 to 0.3 dB high at
every corner. At tt, a seed with every mismatch at zero gives back the nominal model within
0.001 dB and 0.0004 deg, so the interpolation between codes adds nothing of its own.
