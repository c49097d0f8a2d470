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

## Core layout, second pass

**Each quad row now ends in dummies.** Each half of a quad row is a dummy unit, then load, dump,
dump, load, load, dump, dump, load, then another dummy, so every load finger has a dump finger
in the same surroundings. The dummies stand 0.3 um apart from the active units, so they share
no diffusion with node X, and every terminal (gate, drain, both sources) is tied by an m1 block
and a stub to the tap strip under the row. ip/commutator.spice has them as XMX1 to XMX4 with
their junction geometry, and LVS now matches 45 devices and 14 ports. The only capacitance they
add to a signal node is from the source strap, the load strap and the pair drain link crossing
the inner dummy in metal, about 0.2 fF a node by the kit's coefficients.

**Every via and strap on a DC path is sized from the kit's ratings.** The top of layout/core.tcl
holds the ratings of the kit's technology LEF (mA per cut, mA per um of width, at a junction
temperature of 90 C) and the worst currents, and the script computes each array and width from
them. The currents come from operating points of the channel at the five corners (a copy of the
ac bench's deck with the schematic core and a print of each device's drain current, at code 0
and 15 of both ranges): at most 1.139 mA a tail, 0.569 mA a pair device and 0.569 mA a quad
device (tail D and the dump device of the hard-off quad), at ff_hot on the final design. We add
10% to each, because every current follows iref and the channel must hold its rows at 55 uA. The supply trunks are rated
for the whole core (3.76 mA), because the supply may join a trunk at either end. The two vdd
trunks used to be joined by the vdd straps across the axis, and the neutraliser now sits there,
so they are joined by an m4 strap above the last quad, rated for the dump current of one side.

| DC link | Current (mA) | Drawn | Rating (mA) | Margin |
|---|---|---|---|---|
| tail strip to its strap, via1 | 0.104 | 1 cut | 0.29 | 2.78 |
| tail vss strap, m2 | 1.253 | 0.5 um | 1.40 | 1.12 |
| tail vss strap to vss trunk, via2 | 1.253 | 3 cuts | 1.44 | 1.15 |
| tail drain strap, m2 | 0.626 | 0.4 um | 1.12 | 1.79 |
| tail strap to axis trunk, via2 | 1.253 | 3 cuts | 1.44 | 1.15 |
| axis trunk, m3 | 1.253 | 0.4 um | 2.72 | 2.17 |
| axis trunk to pair source strap, via2 | 1.253 | 3 cuts | 1.44 | 1.15 |
| pair source strap, m2 | 0.626 | 0.4 um | 1.12 | 1.79 |
| pair source or drain strip to its strap, via1 | 0.313 | 2 cuts | 0.58 | 1.85 |
| pair drain strap, m2 | 0.626 | 0.4 um | 1.12 | 1.79 |
| pair drain to link, link to quad source strap, via2 | 0.626 | 2 cuts each | 0.96 | 1.53 |
| link, m3 | 0.626 | 0.4 um | 2.72 | 4.34 |
| quad source strap, m2 | 0.626 | 0.4 um | 1.12 | 1.79 |
| quad strip to its strap, via1 | 0.157 | 1 cut | 0.29 | 1.85 |
| load strap and vdd strap, m2 | 0.626 | 0.4 um | 1.12 | 1.79 |
| load strap to output trunk, vdd strap to vdd trunk, via2 | 0.626 | 2 cuts each | 0.96 | 1.53 |
| output trunk, m3 | 1.253 | 0.4 um | 2.72 | 2.17 |
| vdd trunk and vss trunk, m3 | 3.758 | 0.6 um | 4.08 | 1.09 |
| vdd trunks joined, m4 | 1.879 | 0.4 um | 2.72 | 1.45 |
| vdd trunk to the m4 strap, via3 | 1.879 | 4 cuts | 1.92 | 1.02 |
| device strip contacts, mcon (generator) | 0.313 | 11 cuts | 3.96 | 12.6 |
| device strip, m1 (generator) | 0.313 | 0.23 um | 0.64 | 2.04 |

The strip currents count two fingers, because the units share their strips. The LEF gives no
rating for li1 or licon. On each strip the licon and mcon cuts sit one over the other along the
whole 4 um, so li1 carries almost no current along its length. The tap strips carry no DC while
both trunks of a pair are fed, which the mirrored layout assumes. Before this pass one via2 cut
carried the whole 1.2 mA tail, one via1 cut carried 0.3 mA on every pair drain, and single via2
cuts carried 0.6 mA at the links and on the vdd straps.

## Neutraliser

**Every quad carries a cross-coupled comb.** The leak of the hard-off quad B into the output in
the low range is cancelled by a capacitance from xp to outn and from xn to outp in every quad,
drawn in plain metal so it tracks the straight coupling and does not move with the MIM corner.
The inner dummies of the two quad halves now stand 7.1 um apart, and each side of that gap holds
a comb of 14 fingers at 0.32 um pitch, m1 and m2 stacked, between that half's output (joined to its load
strap) and node X of the other half. Node X reaches the far side because each pair drain strap
already spans the whole pair row, so a riser from the far end of the strap brings it up into the
comb. The finger overlap sets the value, about 2.8 fF per um. ip/commutator.spice describes the
comb in a comment, because an ideal capacitor there would fail LVS.

The neutraliser moves both ranges, so each attempt retuned the tank MIM with it. The runs below
are all on the extracted core, and "cross" is the extracted xp to outn capacitance against the
straight coupling of node X to its own output (6.16 fF in every attempt).

| Attempt | Cross (fF) | MIM (um) | Corner | Resonance (GHz) | Max gain (dB) | Phase variation (deg) | Range gap (deg) | Step error (dB) |
|---|---|---|---|---|---|---|---|---|
| before (fd244dd) | none | 9.2 | tt | 2.701 | 12.25 | 0.795 | 2.46 | 0.097 |
| | | | ss_cold | 2.582 | 13.94 | 0.791 | 2.34 | 0.194 |
| | | | ss_hot | 2.796 | 9.76 | 0.870 | 2.66 | 0.074 |
| | | | ff_cold | 2.615 | 14.55 | 0.702 | 2.04 | 0.261 |
| | | | ff_hot | 2.831 | 10.51 | 0.848 | 2.52 | 0.196 |
| 1 | 4.91 (0.80) | 8.5 | tt | 2.685 | 12.32 | 0.487 | 0.35 | 0.066 |
| | | | ss_cold | 2.581 | 13.82 | 0.584 | 0.38 | 0.191 |
| | | | ss_hot | 2.765 | 9.98 | 0.146 | 0.18 | 0.214 |
| | | | ff_cold | 2.613 | 14.49 | 0.496 | 0.34 | 0.350 |
| | | | ff_hot | 2.797 | 10.74 | 0.405 | 0.29 | 0.159 |
| 2 (3ee10d9) | 5.60 (0.91) | 8.45 | tt | 2.677 | 12.38 | 0.567 | 0.03 | 0.084 |
| | | | ss_cold | 2.576 | 13.85 | 0.697 | 0.08 | 0.194 |
| | | | ss_hot | 2.756 | 10.07 | 0.216 | 0.20 | 0.237 |
| | | | ff_cold | 2.607 | 14.53 | 0.606 | 0.08 | 0.361 |
| | | | ff_hot | 2.787 | 10.82 | 0.436 | 0.05 | 0.167 |
| 3 (7d970b6) | 5.18 (0.84) | 8.25 | tt | 2.719 | 11.94 | 0.464 | 0.22 | 0.060 |
| | | | ss_cold | 2.617 | 13.43 | 0.553 | 0.27 | 0.178 |
| | | | ss_hot | 2.798 | 9.62 | 0.126 | 0.03 | 0.210 |
| | | | ff_cold | 2.650 | 14.13 | 0.509 | 0.24 | 0.359 |
| | | | ff_hot | 2.831 | 10.42 | 0.379 | 0.16 | 0.168 |

Attempt 1 was run from the working tree before 3ee10d9, with the finger overlap at 1.7 um and the
MIM at 8.5 um. The gain range stays between 11.06 and 12.02 dB and the range step between 5.976
and 5.985 dB at every corner of every attempt.

**Attempt 1 left the low range ahead.** At 0.80 of the straight coupling the gap fell from 2.46
to 0.35 deg at tt, but the low range still led at every corner (0.18 to 0.38 deg). The phase
variation fell to 0.49 deg at tt and 0.58 deg at ss_cold. The resonance fell 16 MHz at tt even
with the MIM taken from 9.2 to 8.5 um, because the cross capacitance loads the output much like
a Miller capacitance.

**Attempt 2 closed the gap but tilted the high range.** At 0.91 the gap is under 0.21 deg
everywhere, but the phase variation rose to 0.70 deg at ss_cold and 0.61 deg at ff_cold. The
ranges now agree, so the figure is the high range's own curve: at ss_cold its low codes sit up to
2.2 deg ahead of code 15 at 2.48 GHz, against 1.8 deg in attempt 1. More cross capacitance
removes more of the straight feedthrough that had partly offset the splitting lead in the quads
that follow the code, and it pulled the resonance down another 8 MHz (2.576 GHz at ss_cold,
under the 2.58 GHz floor).

**A higher resonance flattens the high range.** Three variants at tt and ss_cold, each with the
overlap at 1.8 um (5.18 fF), were run from scratch copies of the tree with `--corner ss_cold,tt`:

| Variant | tt resonance (GHz) | tt phase variation (deg) | ss_cold resonance (GHz) | ss_cold phase variation (deg) | ss_cold max gain (dB) |
|---|---|---|---|---|---|
| MIM 8.45 um | 2.687 | 0.508 | 2.584 | 0.617 | 13.78 |
| MIM 8.25 um | 2.719 | 0.464 | 2.617 | 0.553 | 13.43 |
| MIM 8.35 um, de-Q halves 8 um long instead of 10 | 2.706 | 0.462 | 2.603 | 0.557 | 13.19 |

Raising the resonance by 32 MHz takes 0.06 deg off the ss_cold figure, and lowering the de-Q
resistance by 20% does about the same at a lower resonance but costs another 0.25 dB of gain. We
kept the de-Q resistor as it was and raised the resonance, because the maximum gain at ss_hot is
the tighter margin.

**Attempt 3 meets every aim.** At 0.84 of the straight coupling with the MIM at 8.25 um, the gap
is at most 0.27 deg (ss_cold) and the phase variation at most 0.553 deg (ss_cold). The low range
still leads slightly at four corners and lags by 0.03 deg at ss_hot, where the off device's own
coupling is largest. The high range alone gives 0.520 deg at ss_cold and 0.476 deg at ff_cold
(0.590 and 0.583 deg before). The resonance is 2.719 GHz at tt, 2.617 GHz at ss_cold and
2.831 GHz at ff_hot, the same top end as before, so the spread is 214 MHz against 249 MHz before.
The maximum gain at ss_hot is 9.62 dB, 0.14 dB under the old figure, because the higher
resonance costs more gain at 2.40 GHz than the neutraliser gives back.

Each node X now has 28.4 fF of wiring against 19.7 fF before (5.2 fF of it the comb, 1.7 fF to
the other node X from the risers), and each output 62.3 fF against 41.7 fF (15.5 fF of it the
three combs). Each tank MIM has given up about 34 fF of the 60 fF that it held in hand.

**The quad voltage at 55 uA moved the neutraliser once more.** With the reference 10% high, the
compression point at ff_cold rises to -12.99 dBm, so the p1db bench reads the quad voltages up to
the -11 dBm level, and there the load device of the hard-off quad D saw 2.001 V from drain to
source (outp at 2.487 V against its node X at 0.484 V), over the 1.95 V goal. Its gate-drain
voltage was not the limit, so a higher voff did nothing for it: with the voff resistor 16% longer
(0.66 V at ff_cold) the figure stayed at 2.001 V, and the off device's larger gate voltage moved
the gap at ss_hot from +0.03 to -0.34 deg. We then put the dump gate of a hard-off quad at vdd
instead of the top tap (the range muxes in ip/dac.spice), which lifts its node X by about 0.6 V.
The load device's drain-source voltage fell well under the goal, and the worst device became a
load device of quad B (1.941 V at 55 uA, 1.867 V at 50 uA). The lifted node X changes the off
device's coupling, so the gap grew to 0.34 to 0.41 deg with the attempt 3 comb. A longer overlap
(1.95 um, 5.60 fF, 0.91 of the straight coupling) closed it again, and the MIM went to 8.1 um to
win back the resonance and the high range's flatness that attempt 2 had lost:

| Attempt 4 | Resonance (GHz) | Max gain (dB) | Phase variation (deg) | Range gap (deg) | Step error (dB) |
|---|---|---|---|---|---|
| tt | 2.734 | 11.81 | 0.492 | 0.17 | 0.086 |
| ss_cold | 2.633 | 13.19 | 0.590 | 0.16 | 0.187 |
| ss_hot | 2.811 | 9.53 | 0.165 | 0.13 | 0.121 |
| ff_cold | 2.666 | 13.95 | 0.556 | 0.15 | 0.186 |
| ff_hot | 2.844 | 10.33 | 0.401 | 0.18 | 0.174 |

These come from `signoff sim signoff/vga.toml ac` at the five corners on the extracted core with
the taps placed again (commit named in the README's results). The gap is at most 0.18 deg and the
phase variation at most 0.59 deg, so both aims hold with the quad voltage goal met at both ends of
the reference tolerance. The cost is 0.1 dB of maximum gain at ss_hot and a resonance of 2.844 GHz
at ff_hot. A goal in signoff/vga.toml now holds the phase variation at 0.64 deg, 0.05 deg above
this worst corner.

## DAC and bias, third pass

The high replica now has twice its old area at the same density. It is four 4 um by 0.15 um
fingers at about 600 uA (nominal), fed by a 1200 um pfet at the old feed's density, so the span
and the feed's Vdsat stay where they were. The extra 0.26 mA is paid for by trimming the hard-off
level from 120 uA to 60 uA and the DAC feed reference from 93 uA to 50 uA. Figures in this
section come from `signoff sim` on the channel with the core taken from its extracted layout
(capacitance only), while the bias and the DAC stay schematic.

**The vx_rep sink had to grow with the replica.** With only the replica and its feed doubled, the
follower that holds vx_rep lost almost all of its current, because the sink under it was sized for
the old 0.39 mA of replica current. At tt the follower carried 3 uA instead of 207 uA and vx_rep
rose from 0.440 V to 0.635 V, which lifted the whole string. At ss_hot vdd less the top of the
string fell to 0.115 V and the high feed kept only 11 mV above its Vdsat (operating point of a
scratch deck at each corner). The sink (XMNXS) now takes the replicas' 0.65 mA and the follower's
own 0.2 mA. We first widened it from 12 to 18 fingers, which put 247 uA in the follower and moved
vx_rep down by 12 mV at tt, and node X with it. It is now 17 fingers (68 um). The follower carries
176 to 234 uA over the corners, and vx_rep sits within 3 mV of its old level except at ff_hot
(8.5 mV higher).

**The trims keep the levels that the channel sees.** The voff mirror is halved to 48 um and its
resistor lengthened to 48.8 um (11.5 kohm), which keeps voff at 0.685 V at tt and within 1 mV of
its old level at every corner. The voff line now charges its 2 pF gate filter through about
13 kohm, a time constant near 28 ns. The feed reference is halved in current and in its pfet
diode, so vfeed and the feed currents stay within 0.3 % of their old values.

**A single 4 um finger in the feed reference tracked the tails 1.5 % high at ff_cold.** The first
trim made XMNF one 4 um finger. It gave 45.96 uA at tt and 46.64 uA at ff_cold, while the tail
reference XMNT (one 4.3 um finger) gave 49.77 and 49.81 uA, and the old two-finger XMNF had
tracked it within 0.03 %. The replica currents followed, the span at ff_cold grew by 0.8 %
relative to tt, and the step error at ff_cold rose from 0.261 dB to 0.296 dB (ac bench at the
five corners). XMNF and its cascode are now exact copies of the tail reference branch (4.3 um and
1.333 um, 49.7 uA), and XMPF is 108 um so that the feeds keep their currents.

**The kit moves a multi-finger instance differently at the corners.** The same four fingers drawn
as one nf=4 instance, as two nf=2 instances or as four single-finger instances give the same span
at tt (0.19413 V), but not at the corners (operating point, replica span).

| Corner | Old replica, one nf=2 instance (V) | One nf=4 instance (V) | Two nf=2 instances (V) | Four single fingers (V) |
|---|---|---|---|---|
| tt | 0.19382 | 0.19413 | 0.19413 | 0.19413 |
| ss_cold | 0.17608 | 0.17439 | 0.17514 | 0.17668 |
| ff_cold | 0.15616 | 0.15696 | 0.15629 | 0.15490 |
| ff_hot | 0.20799 | 0.21009 | 0.20939 | 0.20796 |

The codes need a smaller span at ff_cold and a larger one at ss_cold than the replicas give, so
the single fingers track best. They are also the form in which the quads are simulated, because
the extracted core has every quad finger as its own instance. With one nf=4 instance and the taps
placed again, the step error was 0.283 dB at ff_cold and 0.221 dB at ss_cold. The high replica is
therefore four separate instances (XMH1 to XMH4). The low replica stays one nf=20 instance,
because twenty single fingers move the span the wrong way (0.17378 V at ss_cold and 0.15764 V at
ff_cold). Note that the span will move again at the corners once the DAC is drawn and extracted,
if the extraction splits the low replica into single fingers.

We also tried the low replica at half its width (N = 10). The span at tt fell to 0.162 V, but its
ratio to tt moved by under 1 % at every corner (0.917 at ss_cold, 0.797 at ff_cold), so N is not
the lever for the cold corners and stays at 20.

**Step error and margins after the change.** `make taps` was run on the five ac runs of the new
DAC (the span at tt stayed 0.194 V, so SPAN is unchanged), and the ac bench was run again on the
new string (`signoff sim signoff/vga.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples
0`, commit d4f78ea). The figures before are the same bench on commit fd244dd.

| Corner | Span (V) | Span against tt | Step error (dB) | Step error before (dB) | vdd less the top of the string (V) | Feed margin (V) | Tail margin (V) |
|---|---|---|---|---|---|---|---|
| tt | 0.194 | 1.000 | 0.097 | 0.097 | 0.441 | 0.348 | 0.121 |
| ss_cold | 0.177 | 0.910 | 0.198 | 0.194 | 0.296 | 0.217 | 0.168 |
| ss_hot | 0.221 | 1.139 | 0.079 | 0.074 | 0.258 | 0.154 | 0.145 |
| ff_cold | 0.155 | 0.798 | 0.212 | 0.261 | 0.650 | 0.572 | 0.103 |
| ff_hot | 0.208 | 1.071 | 0.207 | 0.196 | 0.596 | 0.492 | 0.073 |

The span at ff_cold is now 0.798 of its tt value against 0.806 before, which takes about a fifth
of the step error at ff_cold away. The codes there need about 0.75, so the span is still a few
per cent wide. At ss_cold vdd less the top of the string is 0.296 V against the budget of 0.15 V
plus the feed's Vdsat (0.078 V). Every feed, sink and mirror that this change touched keeps at
least 76 mV above its Vdsat at every corner. The tightest is the feed reference at ff_hot, which
is now a copy of the tail reference branch, whose own margin there is 64 mV. The follower keeps
more than 1.1 V.

The rows that CI holds elsewhere still pass. The 30 samples at tt give at most 0.384 dB of step
error (sample 20, against 0.358 dB before) and 0.884 deg of phase variation (sample 23), from
`signoff sim signoff/vga.toml ac --corner tt` at commit e251422. At the crossed corners of
signoff/crossed.toml the step error is 0.172 dB at ff_slow_rc (0.239 dB before) and 0.083 dB at
ss_fast_rc (`signoff sim signoff/crossed.toml ac --samples 0`, same commit).

**Power at tt is 8.14 mW.** The tran bench gives 8.138 mW at tt with 50 uA, against 7.87 mW
before and the specification's 9 mW, and a low-range settling of -0.006 dB against -0.009 dB
before (`signoff sim signoff/vga.toml tran --corner tt --samples 0`, commit c6df7ac). The
operating point at the worst setting gives the same figure (4.521 mA at 1.8 V).

**Step error under mismatch at the cold corners.** `make cold-mismatch JOBS=2` (commit d4f78ea)
gives these worst samples.

| Corner | Worst step error (dB) | Samples over 0.5 dB | Mean (dB) | Worst phase variation (deg) |
|---|---|---|---|---|
| ss_cold | 0.447 (sample 18) | 0 | 0.248 | 0.909 (sample 23) |
| ff_cold | 0.684 (sample 18) | 1 | 0.241 | 0.784 (sample 23) |

Before the change ff_cold gave 0.782 dB with four samples over 0.5 dB. The second worst sample
at ff_cold is now 0.477 dB (sample 25), so sample 18 alone misses.

We split the ff_cold samples by block as before, with copies of the 30 generated decks in which
the kit's MC_MM_SWITCH is set to 0 inside every block but one (scratch decks run with signoff's
start-up file). With every block switched off the copy gives the nominal 0.212 dB exactly.

| Mismatch in | Worst step error (dB) | Mean (dB) | Samples over 0.5 dB | Gain range sigma (dB) |
|---|---|---|---|---|
| every block | 0.684 (sample 18) | 0.241 | 1 | 0.28 |
| core only (pairs and quads) | 0.469 (sample 18) | 0.236 | 0 | 0.14 |
| DAC only (replicas, string, switches) | 0.430 (sample 22) | 0.216 | 0 | 0.23 |

The DAC still sets most of the gain range spread (about two thirds of its variance, against a
quarter for the core), but each block alone now stays under 0.5 dB. Sample 18 misses because the
quads and the DAC push its steps the same way.

**The model's seeds still miss at the cold corners.** The model bench at the five corners
(`signoff sim signoff/vga.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`, commit c6df7ac)
reads the four replica instances from the netlist and draws each one's threshold.

| Corner | Worst of 100 seeds (dB) | 99th percentile (dB) | Model phase variation less the transistors' (deg) |
|---|---|---|---|
| tt | 0.489 | 0.483 | 0.053 |
| ss_cold | 0.536 | 0.516 | 0.031 |
| ss_hot | 0.466 | 0.371 | 0.051 |
| ff_cold | 0.802 | 0.698 | 0.040 |
| ff_hot | 0.508 | 0.467 | 0.058 |

The 100 seeds are not the ones drawn before, because the high replica now takes four draws, so
the tt figure (0.412 dB before) cannot be compared seed by seed. The long run of 1,000 seeds
(`make model-long JOBS=2`, commit 751debb) gives a worst of 0.526 dB at tt and 0.830 dB at
ff_cold, against 0.575 and 1.034 dB for the old replica, and improves every corner. The
model_step_error_mismatch row stays at tt, where its 100 seeds hold 0.5 dB with only 0.011 dB in
hand.

**More quad area would not close ff_cold on its own.** We scaled the model's threshold sigmas by
block and drew the same 1,000 seeds from the model bench's folders at ff_cold and tt. Quad area
at the same current is taken as the finger sigma over the square root of the area ratio, with the
operating points left as they are, so this is an estimate of the mismatch alone.

| Case | ff_cold worst (dB) | ff_cold 99th percentile (dB) | ff_cold seeds over 0.5 dB | tt worst (dB) |
|---|---|---|---|---|
| as built | 0.830 | 0.695 | 104 | 0.526 |
| high replica sigma as before (one 8 um instance) | 0.946 | 0.763 | 138 | 0.619 |
| high replica three times the old area | 0.795 | 0.653 | 83 | 0.477 |
| high replica four times the old area | 0.774 | 0.631 | 68 | |
| quads twice the area | 0.775 | 0.625 | 69 | 0.488 |
| quads four times the area | 0.755 | 0.592 | 47 | 0.464 |
| quads twice, high replica three times | 0.690 | 0.581 | 42 | 0.433 |
| mismatch in the DAC only | 0.711 | 0.546 | 24 | 0.445 |
| mismatch in the quads only | 0.624 | 0.535 | 23 | 0.349 |

The model reads the nominal step error at ff_cold as 0.267 dB against the transistors' 0.212 dB,
so it is pessimistic there. Even so, neither block alone holds 0.5 dB in 1,000 seeds at ff_cold,
because the nominal error leaves little room for either. Closing ff_cold needs the span's tracking
there as well as more area in both the quads and the high replica.

## Mismatch on the final design

The taps were placed again twice after the neutraliser and the larger replica were merged: once
on attempt 3 of the neutraliser, and once on the final core (attempt 4, with the hard-off dump gate
at vdd). Each time the 30 fixed-seed samples of the ac bench were run at tt (`signoff sim
signoff/vga.toml ac --corner tt`) and at the cold corners (`signoff sim sweeps/cold_mismatch.toml
ac`, the simulations of `make cold-mismatch`), all on the extracted core.

| Attempt | tt worst (dB) | ss_cold worst (dB) | ff_cold worst (dB) | Samples over 0.5 dB |
|---|---|---|---|---|
| before the replica change (c541f28) | 0.358 | 0.455 | 0.782 (sample 18) | 4 at ff_cold |
| 1, high replica at twice the area (d4f78ea) | 0.384 | 0.447 (sample 18) | 0.684 (sample 18) | 1 at ff_cold |
| 2, taps placed on the neutralised core (attempt 3 of the neutraliser) | 0.367 (sample 9) | 0.478 (sample 9) | 0.453 (sample 24) | none |
| 3, final core, taps placed again | 0.449 (sample 6) | 0.508 (sample 6) | 0.510 (sample 2) | 1 at ss_cold, 1 at ff_cold |

Phase variation stays within 0.66 deg in every sample of every corner of the final design.

**The worst of 30 samples is near 0.5 dB whichever draw we take.** Attempt 3 changed the nominal
step error by no more than 0.01 dB at the cold corners, yet single samples moved by up to 0.30 dB
either way (mean change 0.006 dB). The longer neutraliser comb renumbered the devices of the
extracted core, so the same seeds fall on other fingers, and attempts 2 and 3 are two draws from
about the same spread. The model gives the same picture with more seeds: over 100 seeds its worst
step error on the final design is 0.327 dB at tt, 0.396 dB at ss_cold, 0.450 dB at ss_hot,
0.383 dB at ff_hot and 0.732 dB at ff_cold (model bench at the five corners), and it reads the
nominal step error at ff_cold 0.05 dB higher than the transistors. Over 1,000 seeds (`make
model-long`, commit 8440700) every seed holds 0.5 dB at every corner but ff_cold, where the worst
is 0.815 dB and the 99th percentile 0.623 dB. The split by block of attempt
1 (table above) shows that the quads and the DAC each hold 0.5 dB alone, and that the worst
samples are those in which both push the steps the same way. With the quads at twice their area
the model's worst of 1,000 seeds at ff_cold falls only from 0.830 to 0.775 dB, so the rest is the
span's tracking at ff_cold, still a few per cent wide. We leave the aim open after these three
attempts, at 0.510 dB in the final draw and 0.453 dB in the best, and the model's mismatch row
stays at tt, where it holds 0.5 dB. The specification holds the step error at the corners before
trim, which the final design meets with at most 0.187 dB (ss_cold).

## Behavioural model, second pass

**The model must fold the neutraliser as a negative bridge.** A capacitor from xp to outn carries
C (vxp + voutp) in the differential half circuit, which is twice its value to ground at both ends
less a bridge of its value between node X and the output. Folding it to ground alone would leave
the model's share with the straight coupling that the neutraliser cancels. model/parameters.py
now folds every capacitor from a node X to the other output that way (tests/test_model.py has a
known answer for each orientation and a case where an equal neutraliser cancels the bridge). The
model's phase variation now lies within 0.006 to 0.018 deg of the transistors at the five corners
(model bench on the final design), against 0.03 to 0.06 deg before the quads were neutralised.

## Reference tolerance

The channel takes 50 uA into iref, with a tolerance of 10% either side. The fixture holds the
nominal value as `.param iref=50u` and the reference source is `Iref vdd iref {iref}`. signoff
writes a corner's `params` as `.param` lines both in the header at the top of the netlist and again
after the deck, and in ngspice the last `.param` of a name wins, so a corner that sets iref
overrides the fixture. In run.sp of the power bench at tt_iref55 the lines are `.param iref=5.5e-05`
(line 23), `.param iref=50u` (fixture, line 54) and `.param iref=5.5e-05` (line 82), and the deck
prints `reference_ua = 55`. The circuit follows: the supply power at tt is 7.10, 7.87 and 8.64 mW at
45, 50 and 55 uA. Note that the model bench includes its header before the fixture, so it always
runs at 50 uA.

signoff/reference.toml holds the reference tolerance. Its six corners are tt, ss_hot and ff_cold at
45 and 55 uA, each otherwise equal to the locked corner of its name. It runs the ac bench without
samples at all six, with the specification's ac rows at their limits, and the p1db bench at both
ff_cold corners, with ip1db at -15 dBm and the quad device voltage under the 1.95 V goal. The power
bench (bench/power.spice) runs at both tt corners. It is the tran bench's pin sequence with the
source held at zero, so it needs a 1 ns step and about 6 s a run, and the figure is the worst of the
three settled windows. At 50 uA and tt it gives 7.8714 mW, against 7.8715 mW from the tran bench
with its tone (a scratch configuration with the power bench at the locked tt corner). Its row holds
the specification's 9 mW as a stretch row, because that limit applies at the nominal 50 uA only.

The first run of signoff/reference.toml (commit 7c50400, before the neutraliser and the larger
high replica) held every row of the specification at both ends of the tolerance, but missed the
quad device voltage goal at ff_cold with 55 uA: 2.025 V at -11 dBm, the first level past a
compression point of -12.95 dBm, against 1.924 V at -13 dBm. The reading is taken on the bench's
2 dB grid, and we did not change the grid or the rule, because a reading at the compression point
itself would ease the check. The device really saw more than 1.95 V past about -12.5 dBm. The
circuit fix (the hard-off quad's dump gate at vdd) is described under the neutraliser above, and
the figures of the final design over the tolerance are in the datasheet's reference current table.

## Shorter tran and p1db benches

Both benches spend nearly all of their time in BSIM4 evaluation. A profile of one p1db level at
ff_cold (`rusage all` in a copy of the deck) gave 73% of the analysis time in matrix load, 12% in
factoring and 5% in solving, about 2.7 Newton iterations a time point and no rejected points. The
operating point before each `tran` needs dynamic gmin stepping, about 550 iterations or 1 s. So the
cost of a run is close to the number of time points, and we cut that number rather than the work per
point.

The tran bench now runs 400 ns instead of 500 ns, at a 15 ps step instead of 6 ps. The first setting
(high range, code 15) is the operating point of the run, so its record needs no settling time and we
cut it from 150 ns to 50 ns. In the run at commit fd244dd its amplitude over 5 to 25 ns and over 110
to 150 ns differ by less than 0.0001 dB at tt and at ss_cold. The window rule in model/figures.py
therefore lets the first segment open its window 10 ns after the start, while a segment after an
edge still waits 100 ns. The code 0 and low range segments keep their 150 ns and 200 ns, so their
windows sit exactly where they were. We did not shorten them, because at ss_cold both settings are
still moving 100 to 200 ns after their edges. In the run at fd244dd the low range amplitude over 100
to 140 ns after the range edge is 0.036 dB under that over 160 to 200 ns, so a 150 ns low range
segment would move range_step by about 0.03 dB and change what range_settle_db compares. We tried
12, 15 and 20 ps on the shorter record. The gain range moves up as the step grows, by 0.005, 0.009
and 0.017 dB at ss_cold, and we kept 15 ps. The range step, both settling figures and the power move
by at most 0.0015 dB and 0.0001 mW at any of the three steps.

The tran bench also prints code_settle_db, the early against the late 20 ns part of the high range
code 0 window, defined as range_settle_db is. It reads 0.017 dB at tt and 0.062 dB at ss_cold, so at
ss_cold code 0 is still falling 100 to 150 ns after its edge. The transient gain range reads low by
a few hundredths of a dB for this reason, which still leaves it 2.9 dB over its limit. To compare
with the plan's budget (0.05 dB within about 120 ns) we read the final design's gain in 12-cycle
windows after the same code edge, in a scratch copy of the tran deck: 0.048 dB from its settled
value 120 ns after the edge at ss_cold, 0.054 dB at ff_cold and 0.010 dB at tt. The gate lines
settle with a time constant of about 21 ns, close to the plan's 20 ns, so the budget is missed
by 0.004 dB at ff_cold and stands in signoff/pending.

The p1db bench keeps its levels and its 6 ns record but stops early. After each level the deck works
out the gain over the last 8 cycles on a uniform 2 ps grid, and it stops at the first level whose
gain has fallen 1.1 dB below that of the first level. post.py needs only the levels up to the first
one at or past 1 dB of compression, and the fall that the deck works out agrees with post.py's
within 0.001 dB, so the extra 0.1 dB makes sure that post.py always finds the crossing among the
levels run, and the figures are those that the whole list of levels would give. At ff_cold 7 of the
20 levels are run. The step limit went from 4 ps to 8 ps, which moves the gain at every level by
about 0.03 dB and ip1db by 0.013 to 0.016 dB. A shorter record was also tried: 4.5 ns in place of 6
ns moves ip1db at ff_cold by 0.10 dB, because the compression is still building up 1 to 3 ns after
the tone starts, so the record stays at 6 ns.

Note that the datasheet's compression plot now ends at the level where the run stopped, 1 to 2 dB
past compression, instead of at +4 dBm.

| Figure | Corner | Before (fd244dd) | After | Change |
|---|---|---|---|---|
| tran gain_range_db | tt | 11.0597 | 11.0637 | +0.0040 |
| tran gain_range_db | ss_cold | 10.9092 | 10.9179 | +0.0087 |
| tran range_step_db | tt | 5.98094 | 5.98029 | -0.0007 |
| tran range_step_db | ss_cold | 5.97980 | 5.97896 | -0.0008 |
| tran range_settle_db | tt | -0.00939 | -0.00941 | -0.00002 |
| tran range_settle_db | ss_cold | -0.05666 | -0.05685 | -0.0002 |
| tran power_mw | tt | 7.87157 | 7.87152 | -0.00005 |
| tran power_mw | ss_cold | 7.27815 | 7.27812 | -0.00003 |
| p1db ip1db_dbm | tt | -12.058 | -12.074 | -0.016 |
| p1db ip1db_dbm | ff_cold | -13.208 | -13.220 | -0.013 |
| p1db quad_vmax_v | tt | 1.7732 | 1.7746 | +0.0014 |
| p1db quad_vmax_v | ff_cold | 1.9320 | 1.9328 | +0.0008 |

The stated bounds were 0.05 dB for gains and ip1db, 0.02 mW for power and 5 mV for the quad voltage.
"After" is the tran bench at commit a942a71 and the p1db bench at commit f536a60 (runs after-tran-
CORNER and after-p1db-CORNER, with the fixture of commit 7056eb6, which changes no figure at 50 uA).

CPU seconds of one run at one corner:

| Bench | Corner | Before (fd244dd) | After (7056eb6) |
|---|---|---|---|
| ac | tt | 30 | 26 |
| p1db | tt | 158 | 37 |
| p1db | ff_cold | 174 | 37 |
| noise | tt | 5 | 4 |
| tran | tt | 386 | 128 |
| tran | ss_cold | 384 | 135 |
| model | tt | 72 | 72 |
| core (signoff/core.toml) | tt | 3 | 3 |

The review of the revised plan (H4) gives about 2.7 times these times for the same benches. We did
not find out why (another machine, or eight jobs at once in a CI run).

## DAC and bias drawn

Both blocks are drawn like the core, by short Magic scripts from the kit's device generators with
straight metal (layout/dac.tcl with layout/dac_decoder.tcl, and layout/bias.tcl). The drawing
primitives (rectangles, straps, rated via arrays, generator cells, port labels) moved out of
layout/core.tcl into layout/draw.tcl, which every script sources. The core's GDS was rebuilt
after the move and still gives an LVS match of 45 devices.

**DAC floorplan.** From the edge towards the core inwards: the six filter MIMs stacked in one
column with the gate-line ports on their top plates, the six filter resistors, the quad A pass
switches and the range muxes, the supply and range trunks, the string, a channel of 32 tracks
(one a tap), the load bank, the dump bank and the decoder. The string is one column of
res_high_po pieces at the kit's 5.73 um width, with parallel pieces side by side and every tap
on its right. layout/dac.tcl reads the string from ip/dac.spice when it runs, so the layout
follows `make taps` with no hand edit, and it stops on a line it cannot parse, a broken chain,
a width that is not a kit width or a tap count other than 32. The banks run in code order on a
10 um pitch, and the decoder's row k sits beside bank row k, so select k and its complement
cross both banks as two straight m2 lines. The replica row holds the high replica's four
fingers at places 5, 11, 12 and 18 among the low replica's 20, with a dummy at each end, and the
feed row above it holds the two replica feeds and the string feed in one n-well. The DAC
measures about 196 um by 360 um, most of it the filter MIMs and the decoder column.

**Decoder.** Each gate is one line of devices, nfets on the left and pfets on the right, with a
substrate tap at the left end and a well tap at the right end, and all rows share one n-well
stripe. The 16 select rows hold one NOR2 and its inverter each. The predecoders and the bit and
range buffers sit in 13 rows below them, and the predecoded and buffered lines run up 16 m3
columns beside the rows. It holds 148 transistors (26 inverters, 8 NAND2 and 16 NOR2).

**Bias floorplan.** One n-well holds the pfet mirror row on vbp over its cascode row on vbpc,
each ten one-finger columns (dummy, R, CM, T, O, O, T, CM, R, dummy), with every cascode finger
under its own mirror finger. Below the well sit the iref reference row, the pair-replica row over
the tail-replica row (XMNT and XMNF side by side, each cascode dropping straight onto its own
tail replica), and the vx_rep follower beside its sink. The three resistors stand at the left.
The bias measures about 44 um by 91 um.

**Current ratings.** Each script has the table of worst currents at its top (operating points of
the channel at the five corners, code 15 in the high range, plus 10% for the reference
tolerance) and sizes every via array and strap from draw.tcl's ratings. The largest DC currents
outside the core are the vx_rep sink in the bias (0.96 mA with the tolerance) and the high
replica's feed in the DAC (0.55 mA).

| Block | DC link | Current with 10% (mA) |
|---|---|---|
| DAC | high replica feed XMF1 | 0.554 |
| DAC | low replica feed XMF2 | 0.142 |
| DAC | each high replica finger | 0.137 |
| DAC | low replica | 0.146 |
| DAC | string feed and sink | 0.020 |
| DAC | vx_rep | 0.694 |
| bias | vx_rep sink XMNXS | 0.956 |
| bias | follower XMNXF | 0.257 |
| bias | offset branch XMPO and XROFF | 0.067 |
| bias | feed reference XMPF and XMNF | 0.056 |
| bias | each mirror branch | 0.056 |

**Schematic changes.** The schematics gained what the layouts draw. ip/dac.spice has the two end
dummies of the replica row (XMXR1 and XMXR2, every terminal on vss) and the low replica as twenty
single-finger instances, because each finger is drawn apart. ip/bias.spice has ten dummies (four pfets on vdd, six nfets on vss), and the eight
two-finger mirror and cascode pfets have the drain perimeter of two separate fingers. Neither
block had estimated wire loads to remove. The ac bench at tt moved by at most 0.0004 deg with the
bias junctions and is unchanged to 0.001 dB with the extracted DAC, apart from the step error
(0.0859 to 0.0877 dB).

**Probes.** Once the bias and the DAC are extracted, their devices are renumbered, so the ac
bench can no longer read the tails' and feeds' saturation margins from the bias's tail replica
and the feeds themselves. It now reads them from copies of the three tails and the two feeds in
the bench, outside the channel, whose gates and drains follow the real nodes through
voltage-controlled sources that load nothing. The feed margin at tt is unchanged (0.348 V), and
the tail margin reads 0.119 V against 0.121 V from the replica before.

**Model.** The model reads the string's widths to draw each piece's sheet mismatch. Magic writes
a drawn res_high_po as sky130_fd_pr__res_high_po_5p73 with no w, so the model bench stopped with
a KeyError on the extracted DAC. The width is now taken from the model name where w is missing.

**Drawing failures, DAC.**
- The feed pfets came out with 1,200 um fingers, because the generator's w is the width of one
  finger. They are drawn with w = 10 and nf = 120.
- The filter MIMs came out 30 um by 30 um, because the generator caps a side at 30 um unless
  wmax and lmax are raised.
- All six MIM top plates were shorted to vss. The generator always draws a bottom-plate m4
  contact at the cell's right end, and the m4 strap from each filter resistor crossed it. The
  caps are mirrored so that contact sits at the outer edge.
- The gate-line labels sat on paint inside the MIM cells and Magic moved them to "space". They
  are put on the script's own m4 strap.
- LVS left the load and dump nets unmatched, because the mux trunks stopped short of XWD3. They
  now run the whole height of the mux column.
- DRC: m1 minimum area on unused gate contacts (a pad fill), m3 minimum area on via stacks (a
  0.5 um m3 pad), and m1 spacing between the sink stubs and the wide l = 1 gate contacts (a jog).

**Drawing failures, decoder.**
- Metal 1 minimum area (met1.6) at 296 places in Magic and 74 in KLayout: the generator
  contacts every gate at both ends, and the unused pad (0.29 um by 0.23 um) is under the
  0.083 um2 minimum. Short m1 stubs were added to each unused pad, first at the nfet's pad
  position, which left the pfet pads (0.045 um further out) failing, and then by device type.

**Drawing failures, bias.**
- The reference row on a 1.6 um pitch left 0.02 um between the l = 1 cells' diffusions, which
  gave diffusion, licon, li and mcon errors and an iref to vss short in LVS. That row has a
  2.4 um pitch.
- npc.2 between the tail row's top gate contacts and the pair-replica row's bottom ones: the
  replica row moved up 0.4 um.
- m1 minimum area on unconnected gate contacts, m1.2 where a tap's m1 stopped 0.12 um short of
  the trunk's, m2.2 between via1 pads on neighbouring strips of the 0.73 um replicas, and via2.2
  between two resistor foot vias: each fixed where it stood.
- LVS found 18 pfets against 10, because each two-finger mirror device drawn as two columns had
  two mirror-to-cascode midpoints where the schematic has one. Each device's two midpoints are
  joined by an m3 strap.
- The strip pitch of an nf = 2, l = 0.15 generator cell is 0.48 um, not l + 0.29, so the script
  takes the pitch from the cell's width. Turning one gate contact off makes the cell asymmetric
  about its bounding box, so both contacts are kept and the unused one covered.

**Latch-up.** Magic's full DRC rules, which signoff runs, hold the kit's latch-up rules LU.2 and
LU.3 (every diffusion within 15 um of a contacted tap). The farthest diffusion from a tap is about
11.4 um in the DAC's feed row and about 13.5 um in the bias's pfet rows.

**Taps placed again, and the cold corners.** With the DAC and the bias extracted, the step error
moved from 0.086 to 0.088 dB at tt, but from 0.187 to 0.251 dB at ss_cold and from 0.186 to
0.282 dB at ff_cold (ac bench at the five corners on commit 2c0bda1 with KLU added). The
span moved the wrong way at both: 176.7 to 173.4 mV at ss_cold and 154.9 to 157.9 mV at
ff_cold. The schematic has the low replica as one instance of 20 fingers, while the layout draws
20 single fingers interleaved with the high replica, and the kit's corners move a multi-finger
instance differently from single fingers (the reason the high replica was already four
instances). The extracted view is the one that holds. The taps were placed again on the mean of
the five corners of the extracted channel (`make taps` with those runs), which brought tt to
0.080 dB and left ss_cold at 0.251 dB and ff_cold at 0.285 dB. The specification's 0.5 dB holds
at every corner, but the plan's 0.25 dB budget is missed at both cold corners, and the miss
stands in signoff/pending as step_error_budget. ip/dac.spice now writes the low replica as
twenty instances too, so the schematic and the layout agree at every corner. The span tracks
the steering curve less well at the cold ends on this view, and the density ratio was not
chosen again here: that and the taps placed last are the next attempt at the budget.

**Simulation time.** Magic extracts one device a finger, so the DAC brings 418 MOSFETs to every
bench where its schematic had about 250 instances (the high feed alone is 120 fingers), and the
first whole `make test` with the three blocks extracted took 36.5 minutes of wall time and 217
CPU-min on this machine, where the model bench at tt takes 131 s of CPU with the schematic DAC.
Two changes were tried against a 80 ns copy of the tran deck at tt:

| Change | CPU of the 80 ns tran (s) | Kept |
|---|---|---|
| extracted DAC, default solver | 160 | |
| the same with `.options klu` | 126 | yes, every deck but noise |
| the feed pfets merged into one device each (a hand-edited copy of the extracted netlist) | 138 | no |

KLU gives the same results as the default solver (every ac figure at tt to the last printed
digit, and the tran output within 1e-11 V on the same time points), and the noise bench keeps the
default solver, because KLU breaks .noise. To merge the feeds in the layout we drew them with
20 um fingers (60, 15 and 2 fingers) and taps above and below the row, which passed DRC and LVS
at once. The step error then rose to 0.135 dB at tt and 0.307 dB at ss_cold, because the
feeds left the finger width of the bias's feed diode XMPF (10.8 um) and no longer copied its
current in the same model bin. The 10 um fingers were kept.

**The model's planted fault.** tests/faults/replica_one_finger.patch changed only ip/dac.spice,
so once the DAC was simulated from its layout the fault no longer reached the model and the
fault check failed ("no item of spec:model_step_error_mismatch went from pass to fail"). The patch
now ties three of the four high replica fingers off as dummies in the layout and in the
schematic alike, so LVS still matches, and its build is `make layout-dac`. A copy of the project
with the patch gives 5.73 dB of model step error at tt.

## Power-down and wake-up

The channel is powered down by holding iref at zero. Every mirror is then off, and the decoder is
static CMOS, so the supply draws only leakage. bench/wake.spice holds the reference at zero for
200 ns, steps it to 50 uA in 1 ns, and runs to 1.4 us at code 15 in the high range with the
source at rest. The fixture's reference is a piecewise-linear source whose level before its edge
is iref times iref_rest, and by default that is iref with the edge at 1 s, past the end of every
run, so no other bench changes (the ac bench at tt gave byte-identical data files, and the power
bench at 45 uA the same 7.3753 mW).

Wake-up is the time from the reference edge until the supply current is within 1% and every quad
gate line within 1 mV of its settled value, and stays there. The settled values are the means of
the last 100 ns, and the bench prints how far they moved from the 100 ns before (at tt, 4e-6 % of
the supply current and under 1 nV on the gate lines). The 1 mV test sits near ngspice's default
tolerance on a 1.4 V line, so the tolerances were tightened until nothing moved:

| Tolerances | Largest step | wake_up_ns at tt | Settled supply current |
|---|---|---|---|
| defaults | 5 ns | 348.14 | 4.53730 mA |
| reltol 1e-4, vntol 1e-7, abstol 1e-13 (kept) | 2 ns | 348.50 | 4.53738 mA |
| reltol 1e-5, vntol 1e-8, abstol 1e-14 | 1 ns | 348.54 | 4.53738 mA |

The six gate lines settled within 1 uV of each other in all three runs (schematic DAC and bias).

While powered down the decoder's outputs sit at the rails, because its inputs are still driven.
The hard-off quad's load gate follows voff to 0 V and its dump gate stays at vdd, so its load
device holds vdd across its gate and drain, 1.9 V at the ff corners, which is the largest voltage
across any quad device while powered down (the 1.95 V budget holds). The string, node X and the
bias lines float to levels set by leakage, which move a lot with the corner (the string sits at
0.2 V at ss_hot and 1.65 V at ff_hot). None of them overstresses a device, and wake-up meets its
limit from each of them, so nothing is driven to a defined level while powered down.

The limit on the power-down current is the project's own, 5 uA at every corner: about six times
the worst corner (0.84 uA at ff_hot), far below the 4.5 mA awake, so that a receiver can leave
the channel powered down between the slots of a direction-finding tone.

## Range change

When the range and the code change together, the tran bench (high range code 0 to low range
code 15) showed the output falling to -40.4 dBV at tt for about 10 ns, 10.8 dB under the high
range code 0 level it left (-29.6 dBV), before it settled at the low range's -24.9 dBV. At
ff_cold it reached -55 dBV. The gate lines, saved from a copy of the tran bench at tt on the
extracted channel, show two causes that add up:
- Quad B leaves first. Its hard-off lines go straight to vdd and to voff through the switch and
  the 20 ns filter, and its share of the signal falls by about 9 dB within the first 8 ns,
  while quad A's lines reach the new code through the string's resistance and their own filter.
- Quad D's filter capacitors arrive charged to the hard-off levels (0.68 V and vdd) and share
  their charge with quad A's through the load and dump buses, which both quads take from the same
  bank switches. Quad A's gate difference moved 50 mV toward its dump side for about 10 ns, about
  5 dB of its share near code 0.

Each fix was tried on the schematic at tt with a short deck (high range code 0 from the operating
point, low range code 15 from 20 ns, 240 ns in all), and the dip is the two-cycle envelope's
depth under the lower settled level:

| Change | Dip (dB) | Low range settling (dB) |
|---|---|---|
| none | 11.7 | |
| 20 kohm in series with the hard-off switches of B and D | 8.5 | |
| quad B kept on the code lines for 35 ns after the range edge (RC hold) | 2.7 | |
| that, and 100 kohm in series with quad D's code switches | 0.0 | -0.43 |
| that, with 5 kohm | 0.03 | -0.11 |
| hold, and the quad that enters or leaves has its two lines shorted during the hold (kept) | 0.0 | -0.010 |

A slow quad D was the wrong cure, because the output gain moves by about 0.3 dB between quad D
hard off and quad D on the code (the hard-off quad's load device changes the output conductance),
so quad D has to arrive with the change, not after it. The kept design holds the old state of
each quad for the hold time and parks the quads that change in between:

- range_late follows range_hi about 35 ns behind, through four res_high_po pieces (27 um each)
  and a 15 um MIM on the inverted range line, then two inverters.
- Quad B is on the code lines while range_hi and range_late are both high, and hard off while
  both are low. Quad D is the reverse.
- In between, a transmission gate shorts the two lines of quad B and of quad D. Their filter
  capacitors then share charge with each other, settle near the middle of the string within a few
  ns, and draw almost nothing from the buses when they reach the code lines.

Going from high to low range, quads A and B both follow the new code during the hold, so the gain
first rises about 3 dB above the new level, and falls to it when quad B leaves. Going from low to
high range, quad B arrives parked at half its current and only then takes the code. The same
short deck in the other direction (low range code 15 to high range code 0) was run beside it. On
the extracted channel with the DAC drawn again, still with the 12 nH tank, at the five corners:

| Corner | Dip, high to low (dB) | Settling, high to low (dB) | Overshoot (dB) | Dip, low to high (dB) |
|---|---|---|---|---|
| tt | 0.01 | -0.023 | 3.05 | 0.00 |
| ss_cold | 0.01 | -0.128 | 2.88 | 0.95 |
| ss_hot | 0.01 | -0.041 | 3.19 | 0.05 |
| ff_cold | 0.01 | -0.082 | 2.71 | 0.00 |
| ff_hot | 0.01 | -0.004 | 3.18 | 0.00 |

The settling column compares the envelope 100 to 120 ns after the edge with 180 to 200 ns after
it, as the tran bench's low range settling does (-0.015 dB at tt, -0.075 dB at ss_cold and
-0.091 dB at ff_cold before the change, in the CI run of bbe577a). The hold delays the handover,
so the cold corners settle later than before by up to 0.05 dB, and the gain rises about 3 dB
over the new level for the 35 ns of the hold. The dip going back up to the high range, which the
tran bench does not run, is under 1 dB at every corner but only just at ss_cold (0.95 dB), where
quad B arrives parked at the mean of voff and vdd (1.19 V at 1.7 V), below the string's middle.
Before the change the same deck going up gave 16.2 dB of dip at ss_cold and 34.7 dB at ff_cold,
with -0.32 and -0.40 dB of settling (extracted channel at commit f95f6c0), so that direction
gains even more. Its settling at ff_cold is now 0.33 dB, quad B taking the code 0 lines after
the hold.
The tran bench at tt on the extracted channel printed range_dip_db = 0.014 dB (-0.024 dB of low
range settling, 8.17 mW, wake-up 352.6 ns), against 10.8 dB of dip before. On the final channel,
with the 18 nH tank and the four-copy feed reference, the CI run of 6bc4df1 gives range_dip_db of
0.006 to 0.044 dB and low range settling of -0.004 to -0.123 dB (ss_cold) over the five corners.

## Noise figure

The noise bench runs `.noise` at code 15 in the high range against the 100 ohm differential
source, and nf_db is read at 2.44 GHz. The analysis now carries its points-per-summary argument,
so ngspice also gives each device's share of the output noise. The deck writes them into one
ascii raw file (noise_split.raw, about 1.5 MB a run), and bench/post.py groups them by the nets
that each device joins in the netlist of the run: the input pairs A and B, pair D, the tails, the
quads' load and dump devices, the de-Q resistor, the gate bias resistors, the inductor loss, the
bias, the DAC, the mixer load and the bench's pin resistors. It prints each group's share of the
output noise power as `share_GROUP_pct` beside nf_db, and writes the groups and the twelve largest
devices in order to noise_split.txt in the run's folder. The densities must add up to onoise
within 0.1%, or the step fails. nf_db itself is unchanged (noise.dat is the same byte for byte,
10.3665 dB at ss_hot). The split costs about 0.3 s of ngspice and 0.5 s of Python a run, against
about 10 s for the run.

### Where the noise comes from

Split of the output noise at 2.44 GHz at ss_hot, from the noise bench on the extracted core, DAC
and bias (run build/base5 of commit 43f11e1, and run build/a3 of the final design below):

| Group | Share, 16 um pairs | Share, 20 um pairs |
|---|---|---|
| input pairs A and B | 69.3% | 72.0% |
| quad load devices | 12.0% | 11.5% |
| quad dump devices | 9.5% | 8.2% |
| inductor loss | 5.6% | 5.0% |
| de-Q resistor | 2.8% | 2.5% |
| mixer load (its gate bias resistors and pair) | 0.70% | 0.62% |
| gate bias resistors | 0.10% | 0.11% |
| everything else (bias, tails, DAC lines, pair D, pins) | under 0.01% | under 0.01% |
| nf_db | 10.37 dB | 9.81 dB |

The pairs dominate at every corner (71 to 77% at the other four), so ss_hot is not a corner where
the later stages take over. It is the corner where the pairs' gm is least. At ss_hot a 4 um
finger of pair B carries 137 uA with a gm of 0.93 mS (6.8 per volt), and each of the 16 signal
fingers gives 4.3% of the output noise. Of the pairs' 69.3%, 65.1% is their channel thermal
noise and 4.0% the kit's flicker term, which is still visible at 2.44 GHz. The quads come next,
and they were left as they are. The tank gives 8.4% together. With F - 1 = 9.88 at ss_hot, a
noiseless de-Q resistor at the same gain would bring the figure from 10.37 to 10.25 dB (0.11 dB),
a lossless inductor to 10.14 dB (0.23 dB) and both to 10.02 dB, so the tank alone cannot reach
10 dB. On the final design the same bounds are 0.10 and 0.20 dB.

### Attempts

Each attempt was judged by the noise bench at ss_hot first and then by the noise, ac and p1db
benches at the five corners, all without mismatch samples. Attempts 1 and 2 edit the extracted
netlist of the baseline runs in a scratch copy of each run folder, with the same decks and
signoff's start-up file, so their figures are extracted ones with the pair fingers or the bias
devices resized in place. Attempt 3 is drawn.

| Attempt | NF at tt / ss_cold / ss_hot / ff_cold / ff_hot (dB) | Power at tt | Worst ip1db | Worst phase variation | Runs |
|---|---|---|---|---|---|
| before, 16 um pairs | 8.60 / 7.56 / 10.37 / 6.73 / 9.43 | 8.17 mW | -13.32 dBm at ff_cold | 0.584 deg at ss_cold | build/base5, build/ref_base |
| 1, tails 7.5% up | 10.25 at ss_hot, others not run | not run | not run | not run | build/try/mnt40 |
| 2, 20 um pairs, replicas at their density | 8.11 / 7.12 / 9.77 / 6.77 / 9.68 | not run | -13.90 dBm at ss_cold | 0.611 deg at ss_cold | build/try/w5r |
| 3, 20 um pairs drawn, tails trimmed (kept) | 8.12 / 7.15 / 9.81 / 6.76 / 9.66 | 8.15 mW | -13.87 dBm at ss_cold | 0.628 deg at ss_cold | build/a3, build/a3_power50, build/a3_ref |

**Attempt 1, more tail current.** The tail replica in the bias went from 4.3 to 4.0 um, which
raises every tail, the node X sink and the DAC feeds by 7.5%. The figure at ss_hot fell only to
10.25 dB, because gm grows about as the square root of the current, while the supply would grow by
about 0.3 mA (some 0.6 mW at tt, estimated from the tails' share of the supply current and not
simulated) against 0.83 mW of margin. We stopped there.

**Attempt 2, wider pairs with the common-mode replicas at their density.** The pairs went from 16
to 20 um (four fingers of 5 um) at the same tail current, and the three pair replicas of the bias
from 1.333 to 1.667 um, so that vcm_in keeps the pairs' sources where they were. The figure met
10 dB at every corner (9.77 dB at ss_hot). Two side runs at ss_hot set the direction: 24 um pairs
(replicas likewise) gave 9.61 dB, and a 19% shorter common-mode resistor (22.2 to 18 um, which
lowers the pairs' sources and gives them more drain voltage) gave 10.36 dB on the 16 um pairs, so
it is the width that helps and not the pairs' drain voltage. The replicas at the new density lower vcm_in, vx_rep and, through the
DAC levels, node X by about 25 mV. That put the quad devices at 1.896 V at ff_cold (1.873 V
before), against a 1.95 V goal that had only 3 mV left at 55 uA, and needed the drawn bias's
replica row to change. We did not keep it.

**Attempt 3, wider pairs with the replicas as they were.** The same 20 um pairs, with the
replicas untouched, so they now run at 1.25 times the pairs' density and the pairs' sources sit 20
to 25 mV higher (0.254 to 0.276 V at tt). Node X, the DAC levels and the quad voltages stay where
they were. The core was drawn again with 5 um pair fingers. The taller pair rows needed the rows
and slices moved (slice pitch 24.4 to 24.5 um, tail row 4.1 to 3.85 um, pair row 11.6 to 11.5 um,
quad row 20.0 to 20.6 um), and the vdd join above the last quad was brought down so that it stays
under the tank's output risers, which it had shorted in the first draw. The first complete run
(runs build/a1_noise, build/a1_acp1db and build/a1_ref) gave 9.84 dB at ss_hot and held every row,
but the supply power at tt rose from 8.17 to 8.24 mW, and to 9.04 mW at 55 uA, over the 9 mW that
signoff/reference.toml prints there (8.96 mW before). The tails see the higher sources as more
drain voltage and carried 3.375 mA in place of 3.333 mA at tt. We widened the tail replica and the
feed reference in the bias from 4.3 to 4.35 um, which brings the tails back to their old current
while the feed stays a copy of the reference. `signoff run signoff/core.toml` and `signoff run
signoff/bias.toml` pass with no DRC error and an LVS match.

On the extracted channel every corner now holds 10 dB, the worst being 9.81 dB at ss_hot. The gain
rose by about 1.1 dB at tt and ss_hot, 0.87 dB at ss_cold and hardly at all at the ff corners,
where a wider pair adds little gm, so ff_hot lost 0.23 dB of noise figure. What the change costs is
compression and phase margin (figures before and after, runs build/base5 and build/a3):

| Corner | NF (dB) | Max gain (dB) | ip1db (dBm) | Quad voltage (V) | Phase variation (deg) |
|---|---|---|---|---|---|
| tt | 8.60 to 8.12 | 11.80 to 12.85 | -12.14 to -13.44 | 1.704 to 1.662 | 0.492 to 0.542 |
| ss_cold | 7.56 to 7.15 | 13.22 to 14.09 | -12.68 to -13.87 | 1.686 to 1.634 | 0.584 to 0.628 |
| ss_hot | 10.37 to 9.81 | 9.58 to 10.71 | -10.68 to -12.23 | 1.528 to 1.523 | 0.162 to 0.208 |
| ff_cold | 6.73 to 6.76 | 13.98 to 14.10 | -13.32 to -13.52 | 1.873 to 1.873 | 0.558 to 0.616 |
| ff_hot | 9.43 to 9.66 | 10.34 to 10.30 | -11.36 to -11.39 | 1.733 to 1.726 | 0.401 to 0.458 |

The compression point is now lowest at ss_cold instead of ff_cold, 1.1 dB inside the
specification's -15 dBm. The phase variation keeps the project's 0.64 deg goal at every corner,
but with 0.012 deg to spare at ss_cold instead of 0.056 deg, because the wider pairs' drains add
capacitance at node X. The gain range moved by at most 0.11 dB and the range step by under
0.01 dB. The step error moved by up to 0.06 dB either way, to 0.255 dB at ss_cold (0.251 dB
before) and 0.231 dB at ff_cold (0.285 dB before), on the taps placed for the 16 um pairs, which
were not placed again.

Over the reference tolerance (signoff/reference.toml, run build/a3_ref) every row still holds. The
supply power at tt is 7.36 and 8.93 mW at 45 and 55 uA (7.38 and 8.96 mW before), ip1db at ff_cold
is -13.83 and -13.23 dBm, and the worst quad device voltage there is 1.879 and 1.863 V (1.947 V
before at 55 uA, because compression now comes one input level earlier). The phase variation at
ff_cold with 55 uA is 0.695 deg (0.633 deg before), which no goal holds at that corner.

The model bench at tt (run build/a3_model) reads the wider pairs from the netlist as it is: its
phase variation lies 0.004 deg from the transistors', its worst step error of 100 seeds is
0.386 dB, and its own noise figure 7.91 dB against the noise bench's 8.12 dB. The wake bench at
ss_cold, its worst corner, gives 409 ns (run build/a3_wake, 410 ns before). We did not run the
tran bench, the 30 mismatch samples, the crossed corners or the model and wake benches at the
other corners on this design, and the README's and the datasheet's tables still give the figures
of the CI run of bbe577a.

**Attempt 3 undone with the new tank.** The reworked tank (next section) brought the grid's worst
phase variation to 0.634 deg with the 16 um pairs. With both changes together the ac bench on
the extracted channel (runs build/m1-ac and build/m1-crossed, the four crossings of
signoff/crossed.toml) gave 0.713 deg at ff_1v7_cold_rhigh_chigh and 0.674 deg at
fs_1v7_cold_rhigh_chigh, over the 0.64 deg goal, while the five locked corners stayed at 0.20 to
0.45 deg. The wider pairs' drain capacitance at node X raises the quads' own splitting lead,
which is what is left at ff and fs at 1.7 V once the tank no longer amplifies it. The phase
margin over the whole operating range counts for more than a stretch row, so the pairs went back
to 16 um and the tails' trim with them. The noise figure at ss_hot is then 10.41 dB on the new
tank (tank section), and the stretch row stands in signoff/pending with that figure after three
recorded attempts. The noise split stays in the noise bench.

## Tank over the passive corners

**The locked corners did not bound the phase variation.** The grid of every crossing of
process, supply, temperature and the two passive corners (`make grid JOBS=3` on commit ca001e4,
extracted core, DAC and bias, sweeps/README.md) gave 0.901 deg at ff_1v7_hot_rhigh_chigh and at
fs_1v7_cold_rhigh_chigh, against the 0.64 deg goal that signoff/vga.toml holds at the five
locked corners. Twenty of the 80 crossings were over it, and every one of the worst eight had the
MIM capacitors high. The worst frequency was always 2.48 GHz, and there the codes near the top
lag the more the nearer the resonance comes. At tt, 1.7 V and -40 C the phase of code 15 less
that of code 12 goes from -0.02 deg at 2.40 GHz to -0.59 deg at 2.48 GHz with the capacitors
high, and stays between +0.24 and +0.07 deg with them low.

**Cause.** We fitted each crossing's wide ac sweep with a parallel tank (the inductor model, a
conductance and a capacitance), and then each of the 32 settings with a fixed change of output
admittance and a fixed current factor, shared by the four passive crossings of one transistor
corner. The fit was a scratch least-squares script, not kept in the project. It reproduces the
transistors' phase variation within 0.01 to 0.08 deg and always reads the worst crossing low.
At tt, 1.7 V and -40 C code 0 has 4.4 fF less output capacitance than code 15 and up to 0.09 mS
more conductance. The conductance change is what cancels the splitting lead below resonance.
The capacitance change shifts the tank's phase by about ωΔC·G/(G² + B²), which grows as the
susceptance B shrinks towards resonance (capacitors high) and as G falls (resistors high). With
12 nH, the 8.1 um MIM was 137 fF of the 282 fF on each output at tt, so the cap corner moved the
tank capacitance by ±20 fF and the resonance by about ∓95 MHz, and the de-Q halves carried about
0.4 mS of the 1.2 mS tank conductance, moving it by ±0.05 mS with the resistor corner.

The cure is a tank whose capacitance comes from parts that no passive corner moves, with a lower
Q so that its phase slope in band depends less on where the resonance sits. A larger inductor at
the same Q 8 needs less capacitance, so the MIM can shrink until the devices and the wiring
(about 150 fF on each output) carry the resonance, and it raises the tank's impedance, which
pays for the shorter de-Q halves. The gain at ss_hot is the limit of the trade: the core's own
row in signoff/core.toml asks for 9 dB at 2.44 GHz and had 9.38 dB, and the least maximum gain
of the grid was 9.03 dB (ss_1v7_hot_rlow_clow).

**Attempts.** Each attempt was drawn in a scratch copy of the tree with the kit's generators,
passed DRC and LVS (`signoff run signoff/core.toml --only drc,lvs`), and ran the ac bench without
mismatch samples at the eight worst crossings of the baseline grid, the crossing with the least
gain and the five locked corners (`signoff sim CONFIG ac --corner ... --samples 0 -j 3`, where
CONFIG includes signoff/vga.toml and adds those crossings), on the extracted core, DAC and bias.
Attempt 2 also ran the two crossings that the fit ranked next.

| Attempt | Inductor | MIM | De-Q halves | Resonance at tt | Worst of those crossings | Least maximum gain | Core gain at ss_hot | Noise figure at ss_hot |
|---|---|---|---|---|---|---|---|---|
| baseline (f95f6c0) | 12 nH, 23 ohm | 8.1 um | 10 um | 2.734 GHz | 0.901 deg | 9.03 dB | 9.38 dB | 10.367 dB |
| 1 | 16.5 nH, 31.6 ohm | 3.8 um | 5 um | 2.993 GHz | 0.659 deg (ff_1v7_cold_rhigh_chigh) | 8.53 dB | not run | 10.402 dB |
| 2, kept (bcba5d5) | 18 nH, 34.5 ohm | 2.0 um | 4.5 um | 3.082 GHz | 0.634 deg (ff_1v7_cold_rhigh_chigh) | 8.51 dB | 9.008 dB | 10.409 dB |

The least maximum gain is at ss_1v7_hot_rlow_clow in every attempt. The baseline's core gain is
that of the CI run of bbe577a, and the noise figures come from the noise bench at ss_hot
(`signoff sim signoff/vga.toml noise --corner ss_hot --samples 0`) on the same machine, all on
the extracted channel. Attempt 2 ran with 34.49 ohm in the inductor model, and the kept design
rounds it to 34.5 ohm. Phase variation in degrees at each crossing:

| Crossing | Baseline | Attempt 1 | Attempt 2 |
|---|---|---|---|
| ff_1v7_hot_rhigh_chigh | 0.901 | 0.627 | 0.588 |
| fs_1v7_cold_rhigh_chigh | 0.901 | 0.647 | 0.611 |
| fs_1v9_cold_rhigh_chigh | 0.834 | 0.579 | 0.544 |
| ff_1v7_cold_rhigh_chigh | 0.827 | 0.659 | 0.634 |
| fs_1v7_hot_rhigh_chigh | 0.791 | 0.478 | 0.434 |
| fs_1v7_cold_rlow_chigh | 0.780 | 0.548 | 0.515 |
| tt_1v7_cold_rhigh_chigh | 0.777 | 0.553 | 0.521 |
| ff_1v9_hot_rhigh_chigh | 0.771 | 0.513 | 0.477 |
| ff_1v7_cold_rhigh_clow | 0.671 | not run | 0.619 |
| fs_1v7_cold_rhigh_clow | 0.635 | not run | 0.587 |
| tt | 0.492 | 0.367 | 0.353 |
| ss_cold | 0.584 | 0.355 | 0.324 |
| ss_hot | 0.162 | 0.159 | 0.164 |
| ff_cold | 0.558 | 0.406 | 0.386 |
| ff_hot | 0.401 | 0.355 | 0.356 |

The baseline's figures at the locked corners come from the grid's crossings of the same
conditions, and at tt from the CI run of bbe577a. In attempt 2 the gain range stays between
10.71 and 11.88 dB, the range step between 5.977 and 5.986 dB and the range gap between 0.12 and
0.19 deg. The step error is at most 0.277 dB (ff_cold), and it moved by at most 0.05 dB
(ff_1v7_hot_rhigh_chigh, 0.044 to 0.094 dB). The taps were not placed again.

**Attempt 1 took most of the passive spread out.** With 16.5 nH the MIM fell to 3.8 um and the
halves to 5 um, and the worst crossing fell from 0.90 to 0.66 deg. The fit had put it at
0.62 deg, because it reads the high-resistor, high-capacitor crossings low. The maximum gain fell
0.5 dB at ss_1v7_hot_rlow_clow, where the resonance was already highest.

**Attempt 2 leaves the MIM at its smallest.** The MIM at 2 um is about 9 fF, so the tank's
capacitance hardly moves with the cap corner, and 18 nH with halves of 4.5 um keeps the gain at
ss_hot. A MIM this small no longer reaches the riser from the output trunk between the two
trunks, so layout/core.tcl now moves a small MIM towards the output and takes its bottom plate to
the vss trunk with an m3 strap (the 8.1 um MIM would sit where it did). The worst crossing is
0.634 deg, and the core's own gain row holds with 9.008 dB at ss_hot, which leaves no room for a
lower Q. The fit's frontier with the smallest MIM trades about 0.1 dB of that gain for 0.01 deg,
so a third attempt between the two would have missed one or the other. The rest of the phase
variation at ff and fs and 1.7 V is the quads' own, which the tank no longer amplifies.

**The kept tank over the whole grid.** `make grid JOBS=2` on commit bcba5d5 (sweeps/README.md)
gives at most 0.634 deg at every one of the 80 crossings, against 0.901 deg before, and every
row of the specification holds. The capacitor corner now moves a crossing by at most 0.03 deg,
and what is left is the transistor corner: ff and fs at 1.7 V and -40 C. The other benches were
run once each on the same commit, on the extracted channel:

| Run | Figure | Before (CI run of bbe577a) |
|---|---|---|
| `signoff run signoff/core.toml` | `SIGNOFF PASS`, core gain 9.008 dB at ss_hot (limit 9 dB) | 9.38 dB |
| p1db bench at ff_cold | ip1db -12.92 dBm, quad device voltage 1.845 V | -13.32 dBm, 1.873 V |
| tran bench at tt | power 8.17 mW, gain range 11.05 dB | 8.17 mW |
| model bench at tt | agreement 0.013 deg, worst step error of 100 seeds 0.443 dB | 0.007 deg, 0.399 dB |
| noise bench at ss_hot | noise figure 10.409 dB | 10.37 dB |
| ac bench at tt with its 30 mismatch samples | worst phase variation 0.406 deg (sample 8), worst step error 0.383 dB (sample 28) | 0.542 deg, 0.378 dB |
| `signoff run signoff/crossed.toml` | `SIGNOFF PASS`, phase variation 0.634 deg with the 0.64 deg goal | |

The lower gain near resonance lowers the swing at ff_cold, so compression and the quad device
voltage improve. The noise figure at ss_hot rose by 0.04 dB (10.367 dB on the old tank on the
same machine), because the shorter de-Q halves add more noise current than the larger inductor
takes away. The model's seeds read a larger step error at tt because the nominal step error
there rose from 0.080 to 0.120 dB with the new tank. Not run on the new tank: the whole
signoff/vga.toml, with p1db, noise, tran and the model at the other corners, the wake bench and
the planted faults, and the crossed corners, the cold mismatch and the model's long records of
sweeps/.

## Mismatch spread of the model

The worst of 30 samples moves a lot from one draw to the next, so we compared the model's 100
seeds with the transistors' samples at tt by their spreads rather than by their worst cases. The
transistor figures are the fixed-seed samples of the CI run of bbe577a (build/signoff/vga,
extracted channel; the span is the ac bench's span_v of each sample). The model figures come from
the model bench at tt (`signoff sim signoff/vga.toml model --corner tt --samples 0`), which now
prints the mean and sigma of the span, the gain range and the step error over its seeds.

| At tt | Run | Span sigma | Gain range sigma | Step error mean | Step error sigma | Worst step error |
|---|---|---|---|---|---|---|
| transistors, 30 samples | CI run of bbe577a, extracted | 5.09 mV (2.62%) | 0.213 dB | 0.144 dB | 0.083 dB | 0.378 dB (sample 10) |
| model, replica thresholds only | a scratch copy of f95f6c0 with the spread printed | 3.50 mV (1.81%) | 0.228 dB | 0.121 dB | 0.086 dB | 0.399 dB |
| model, with the feed chain | f143344, build/model-tt-feeds | 4.18 mV (2.16%) | 0.272 dB | 0.139 dB | 0.095 dB | 0.429 dB |

**What moves the span.** We split the transistors' span by group with operating points of the
extracted channel at tt, the ac bench's sample deck with its analyses replaced by one `op`
(build/scratch-span). The kit's nfet_01v8, pfet_01v8 and res_high_po use their `mult` only in their
mismatch terms, so `mult=1e12` on an instance turns its mismatch off and nothing else. The groups
add up seed by seed to within 0.25 mV of the whole channel. The model's column draws the model's
feed chain alone from the operating points of build/model-tt-feeds.

| Group | Transistors, 30 seeds | Model, 20,000 draws |
|---|---|---|
| whole channel | 5.09 mV | |
| tail reference and the rest of the bias block | 4.08 mV | left out |
| high and low replicas | 3.18 mV | 3.40 mV (3.10 high, 1.39 low) |
| feed reference XMNF, its cascode and the diode XMPF | 2.25 mV (2.75 mV over 70 seeds) | 3.12 mV (3.02 XMNF, 0.77 XMPF) |
| DAC feeds and the string's sink mirror | 0.43 mV | 0.53 mV |
| string resistors | 0.01 mV | |

So the model left out the feed chain, mostly the single 4.3 um by 0.25 um copy of the tail
reference that sets the feed current. Its threshold sigma is 4.3 mV, about 5% of its current,
and the span moves by about 60 mV per unit of relative feed current. A deck of 200 such devices
alone gives 5.2% current sigma at 46 uA, which is the kit's delvto term and nothing else. The
kit's nfet_01v8 and pfet_01v8 carry no mobility or oxide mismatch, because those lines are
commented out in models_fet.spice, and the head term of res_high_po (6.3% over the square root of
the width) is part of the string's 0.01 mV. The model now solves the feed chain as mirrors from each device's gm and
gds, with the pfet sigma from sw_mm_vth0_sky130_fd_pr__pfet_01v8 over the square root of the
area (the kit adds the pfet's draw after its geometry factors).

The largest group of the transistors is the tail reference, and the model still leaves it out,
because it moves the tails and the feeds together. Two ac runs with only that group's mismatch, at
the two seeds that moved the span most (-9.2 and +5.3 mV), gave gain ranges of 11.108 and 11.067 dB
against 11.088 dB and step errors of 0.112 and 0.090 dB against 0.080 dB. Two runs with the feed
reference alone moved the span by -5.7 and +3.9 mV and the gain range by -0.254 and +0.178 dB,
with step errors of 0.192 and 0.011 dB.

The model reads the gain range more sensitive to the span than the transistors. A deck that
pulls 24 uA out of the top of the string, with no mismatch, narrows the span by 4.40 mV and the
gain range by 0.222 dB, where the model gives 0.245 dB for the same span (10% more). A span change
from the feeds also moves the gates' common level, which the model does not see, and there the
transistors give 0.045 dB per mV against the model's 0.056 dB per mV (24% more). So the model's
0.272 dB of gain range sigma stands for about 0.22 dB on the transistors, near the fixed draw's
0.213 dB, whose feed reference draw was also on the small side (2.25 mV against 2.75 mV over 70
seeds). We keep the model's interpolation as it is and hold its gain range sigma to the
transistors' with a goal (below).

## Feed reference in four copies

With the feed chain in the model, the two largest parts of the span's sigma were the high replica
(3.10 mV) and the feed reference (3.02 mV). The high replica sets the span through its density,
so more area needs more current: a half more area costs 0.54 mW and a larger vx_rep sink. The feed
reference can grow in copies. We drew XMNF and its cascode XMNFC as four copies, each its own
instance on its own node, and XMPF as 40 fingers instead of 10, so the DAC's feeds see the same
vfeed. The feed current goes from 50 to 200 uA.

In the layout the four copies continue the pair-replica and tail rows to the right of XMNT, with
the end dummies moved out, and each cascode drops straight onto its own tail copy as before. The
diode stays one row at the right end of the n-well, 40 fingers long, which leaves an empty stretch
of well under it, so the bias grows from 43.9 by 90.6 um to 67.6 by 90.6 um. `signoff run
signoff/bias.toml` passes (zero DRC errors, LVS match, least tail current 1.088 mA over the
corners, as before). The DAC is unchanged, but its own bench feeds it from ip/bias.spice, and
`signoff run signoff/dac.toml` passes too (zero DRC errors, LVS match, dac_step 7.49 mV at
ff_cold against 6.5 mV).

| At tt | Before | After | Run |
|---|---|---|---|
| span sigma, model, 20,000 draws | 4.57 mV (2.36%) | 3.75 mV (1.93%) | build/model-tt-feeds, build/model-tt-final |
| feed reference part of it | 3.02 mV | 1.51 mV | same |
| span sigma, model, 100 seeds | 4.18 mV | 3.98 mV | same |
| gain range sigma, model, 100 seeds | 0.272 dB | 0.242 dB | same |
| step error mean, sigma and worst, model, 100 seeds | 0.139, 0.095, 0.429 dB | 0.142, 0.091, 0.406 dB | same |
| nominal span and step error, transistors | 0.194067 V, 0.0804 dB | 0.194067 V, 0.0804 dB | CI run of bbe577a, build/ac-tt-final |
| supply power, tran bench | 8.169 mW | 8.437 mW | CI run of bbe577a, build/tran-tt-final |
| transistors, gain range sigma | 0.213 dB (30 samples) | 0.198 dB (90 samples) | CI run of bbe577a, `make mismatch-draws` |
| transistors, step error mean, sigma and worst | 0.144, 0.083, 0.378 dB | 0.135, 0.076, 0.331 dB | same |

All of these are on the extracted core, DAC and bias. The 100 seeds are new draws after the change
(the seed stream now draws four copies), so they move less than the 20,000 draws do. The high
replica is now the largest part by far, and the next step would be its area, which needs the
power and the vx_rep sink above. The taps were not placed again for the change (the nominal span
did not move).

The transistor figures after the change come from the three draws of `make mismatch-draws`
(sweeps/README.md), 90 samples in all, every one within 0.5 dB. The draws are other seeds than the
fixed draw before the change, so the two columns compare spreads, not samples.

**Goal on the model's gain range sigma.** The model bench prints the sigma of the gain range over
its 100 seeds, the row model_gain_range_sigma carries it, and a goal holds it between 0.8 and 1.2
times the transistors' 0.198 dB (0.158 to 0.238 dB). On the final design the model gives 0.242 dB
(0.226 dB over its first 200 seeds), so the goal misses by 0.004 dB and stands in signoff/pending.
The miss is the sensitivity above. In the pure span test the transistors' gain falls by a nearly
even 0.1 dB more than the model's at every code, which is the gates' common level at work, and
the range itself moves 10% less. Interpolating the quads on their gate level as well as on their
difference would need a second operating point sweep of the 32 settings. Split by source over
200 seeds, the model's gain range sigma is 0.204 dB from the span and 0.102 dB from the quads'
own fingers.

**On the final channel.** With the 18 nH tank, the range hold and the taps placed again (commit
5cd5bf4), the three draws pool to 0.196 dB of gain range sigma over 90 samples and the model bench
at tt gives 0.248 dB, so the goal's bounds are 0.157 to 0.235 dB and it misses by 0.013 dB. Split
over the same 100 seeds, 0.210 dB comes from the span and 0.103 dB from the quads' fingers. Half
of the seeds put code 0 or code 15 past the gate differences that the 32 operating points sample,
so we tried extending the quads' records past the end codes along their end slope instead of
their end cubic: 0.250 dB, so the extrapolation is not the cause (a scratch script over the same
operating points, not kept). The goal stays in signoff/pending.

**The model's seeds at the corners.** The model bench at the five corners gives the worst step
error of its 100 seeds as below, on the extracted channel, before the change with the feed chain
already in the model (build/model-tt-feeds and build/model-corners-feeds) and after it
(build/model-tt-final and build/model-corners-final).

| Corner | Before (dB) | After (dB) | Gain range sigma after (dB) | Span sigma after (mV) |
|---|---|---|---|---|
| tt | 0.429 | 0.406 | 0.242 | 3.98 |
| ss_cold | 0.615 | 0.614 | 0.269 | 4.11 |
| ss_hot | 0.373 | 0.371 | 0.213 | 4.00 |
| ff_cold | 0.829 | 0.787 | 0.322 | 3.90 |
| ff_hot | 0.460 | 0.444 | 0.223 | 3.81 |

The cold corners still miss 0.5 dB, where the nominal step error is largest (0.21 dB at ss_cold and
0.34 dB at ff_cold in the model), so the row model_step_error_mismatch keeps its corners = ["tt"].


## Interpolator decoder and benches

**Yosys's write_spice lists a cell's pins in an order of its own.** The first netlist was reordered
on the assumption that write_spice follows the Liberty's pin order. It does not, and it is not
alphabetical either: it follows the order in which Yosys first met each pin name, so nor4b_1 comes
out as A B C Y D_N and o211ai_1 as A1 A2 B1 Y C1, against the kit's A B C D_N and A1 A2 B1 C1
before the power pins. tools/vips_spice.py therefore takes each cell's order from the Verilog
blackboxes that the same Yosys run writes (write_verilog -blackboxes), and fails on a cell or a pin
that it cannot place. `make decoder` also runs the testbench on the gate-level Verilog with the
kit's cell models, which catches a mapping error but not a port-order error, so the order stays
the tool's own job.

**$isunknown missed nothing and still failed everything.** In Icarus 13, $isunknown on a
concatenation of a task's arguments returned true for known outputs, and the testbench reported
256 failures on a correct table. The testbench now tests the reduction XOR of the outputs against
1'bx, which is unknown exactly when a bit is X or Z.

**signoff includes a netlist cell only where a deck instantiates it.** With only vips_weight
listed, the benches that instantiate vips_decoder stopped on an unknown subcircuit, and with only
vips_decoder listed the ac bench, which instantiates the two vips_weight copies alone, did the
same. Both are listed in signoff/vips.toml with the one generated netlist, which signoff includes
once.

**The decoder's gates dominate the ac bench's time.** Its 126 cells put about 760 transistors
beside the analog part's 40 or so. At tt the kit's device models took 23 s of subcircuit and
parameter expansion for them, and each state's operating point, which needs gmin stepping because
of the bias mirrors, took about 1.3 s against 0.07 s with the select lines driven directly. Fewer
cells from the kit's library make no difference, since the expansion is per device instance. We
keep the weight instances, because the ac bench then sees the select lines at the levels that the
cells really drive, and hold the lower levels to three phase states away from typical.

**The first whole-interpolator runs miss most of the plan's aims.** The benches of commit 1f9aad5
(`signoff sim signoff/vips.toml BENCH --corner CORNER --samples 0`, schematic, with the first cuts
of the core and the DAC) put the RMS phase error at 2.69 deg at tt and 1.66 to 3.24 deg at the
other corners, against 0.5 deg. The error is worst on the top level (2.69, 1.55, 0.94 and 0.60 deg
from the top level down at tt) and repeats every 8 phase states, about +3.8 deg at k = 2 and -3.9
deg at k = 6, while the states at 45 deg sit 1.65 dB under the axis states. The states between the
axes therefore lean towards the nearer axis, which is what a realised weight that grows faster
than |cos| would give, so the small weights come out too small beside the large ones. The top
level also sits 3.18 dB above the next one where 2 dB is planned (2.62 and 2.35 dB for the next
steps), and the I response rises 1.12 dB and turns 1.68 deg when the Q weight moves from zero to
its top, against 0.1 dB and 0.3 deg. The tran bench agrees with the ac bench (3.22 deg of largest
phase error over its five states at tt). These belong to the core's and the DAC's placement of the
weights, so the rows stand in signoff/pending with their figures until the taps are placed on the
whole interpolator's measured weights.

## Interpolator core

The interpolator's core (ip/vips_gm.spice, ip/polarity_quad.spice, ip/vips_tank_cap.spice and
ip/vips_core.spice) is designed on its own bench, bench/vips_core.spice, which `make vips-core`
runs at the five corners through sweeps/vips_core.toml. The bench feeds the channel's bias block
with 50 uA, loads the core with the two tank inductors, the channel's 15 fF top-level wire loads
and the mixer load, and sets the gate lines about a centre level taken from a diode replica of
the quad device (275 uA, source on vx_rep). Each gate line has 1 kohm from its source and 2 pF to
ground, which stands for the DAC's filter capacitor, because a quad gate left on 1 kohm alone is
not at RF ground. Every figure in this section is from the schematic.

The bench prints the gain from the I pins to the loaded output with the I weight at 0.9, the least
over the band. It prints the gain-dependent phase as the largest phase spread of the I path over
all 32 nonzero weight levels, and also as the largest spread over the four magnitudes of one state
j (levels j, 8 + j, 16 + j and 24 + j), which is the I path's part of the interpolator's own
figure. Its crosstalk is the change with the I weight at 0.9 when the Q weight moves from 0 to
0.9, with only the I source driving.

That crosstalk moves the magnitude of the state vector, which no state of the table does. Since
the shared output's admittance is a + b w^2 + c w^4 in each path's weight, the states of one
magnitude share the quadratic part and differ only by c (x^4 + y^4). The bench therefore also sets
the Q weight to 0.9 cos(45 deg) and prints the state crosstalk, twice the change at that weight less
the change at 0.9, which is the change of the shared output from the axis state to the diagonal
state at the top magnitude. For example, at tt the Q weight moving to 0.9 raises the I path by
1.06 dB, but the diagonal state sees 0.18 dB less than the axis state from the shared output.

**The tails came out at 1.0 mA with 22 fingers.** The channel's 24-finger tail gives 1.10 mA
under signoff's ngspice (the 1.2 mA of its first cut was read without `ngbehavior=hsa`), so 22
fingers gave 1.006 mA at tt. The interpolator's tails now use the channel's 24 fingers, which
give 1.10 mA at tt and 1.08 to 1.11 mA over the corners.

**The 12 nH tank left 1.5 dB of gain.** The four quad drains on each output, the mixer load and
the wire load already hold about 110 fF, so a 12 nH tank needed an 81 um2 MIM for 2.74 GHz and
kept only two thirds of the 18 nH tank's parallel resistance. It gave 1.5 dB at tt. With the
channel's 18 nH inductors and a 6 um by 6 um MIM the resonance is 2.72 GHz at tt and the gain
3.1 dB (1.1 dB at ss_hot), so the interpolator uses the channel's inductor block as it is. The MIM still leaves about 60 fF in hand for the drawn core's wiring.

**Node X sits too low for the pairs.** Node X follows vx_rep, and vx_rep depends on the current
that the replicas push into it, because the bias block's follower carries the rest of a sink sized
for the channel's 0.65 mA of replicas. With 275 uA pushed, vx_rep sits at 0.36 V at tt instead of
the channel's 0.44 V, node X at 0.39 V, and the pairs are at the edge of triode: their drain-source
voltage is 13 mV under Vdsat at tt, 16 mV at ss_cold and 57 mV at ss_hot, and a pair device has
3.6 mS of gm against 1.8 mS of output conductance at tt. The core cannot fix this alone. A bias
whose vx_rep sink is 375 uA smaller (the bench's vx_push, which adds that current into vx_rep)
puts vx_rep back near 0.44 V, and then the pairs keep 17 mV (ss_hot) to 91 mV (ff_cold) above
Vdsat and the gain rises to 3.5 to 5.5 dB over the corners (runs below).

**Crosstalk is set by the quads' output conductance, which the tank cannot trade.** A quad device
of 0.15 um length has about 0.16 mS of output conductance at 0.275 mA. At w = 0 the two devices
on each node X carry equal currents, so node X stays at AC ground for an output voltage and each
drain shows its whole output conductance. At w = 0.9 the strong device's output current has to
pass node X, which the weak device hardly holds, so it is cascoded away. Each output's conductance
therefore falls by roughly one device's output conductance as a quad's weight grows, and with the
loaded tank that is about 1 dB of gain when the Q weight moves. The tank's slope only turns the
phase part of it (table below). Two cures were tried on scratch copies of the core, neither kept.
Quad devices of 0.25 um length bring the crosstalk to 0.29 to 0.45 dB, but node X's conductance
then falls 18 to 20% and its capacitance grows to 90 to 105 fF, so the gain-dependent phase rises
to 1.1 to 1.5 deg, and the DAC's replicas would have to follow. A shared cascode device
(64 um by 0.15 um, gate on the outputs' common mode) between both quads and each output brings it
to 0.17 to 0.32 dB and 0.28 to 0.42 deg, but the gain-dependent phase rises to 1.0 to 1.15 deg,
because the quads' own conductance change had been cancelling part of the splitting term, and the
lower quad drains pull node X down 30 mV, so the gain at ss_hot falls to -0.35 dB.

**A failed const assignment in the bench left the gates at 0.9 V.** The ngspice control section
keeps results across analyses in the constants plot. A `let const.NAME` made after an analysis
does not create the vector, so the first runs left the gate levels unset. The bench now creates
every such vector before the first analysis.

### Interpolator core at the corners

`make vips-core` on commit 19ed8c9 (build/sweeps/vips-core, schematic, vx_push at zero). The
margins are the least drain-source voltage over Vdsat of the quads, the pairs and the tails, with
the I weight at 0.9 and the Q weight at 0 and at 0.9.

| Corner | Gain (dB) | Gain-dependent phase (deg) | Of one state (deg) | Crosstalk (dB) | Crosstalk (deg) | State crosstalk (dB) | State crosstalk (deg) | X conductance change (%) | X capacitance (fF) | Resonance (GHz) | Pair margin (mV) | Tail margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.11 | 0.55 | 0.44 | 1.06 | 1.61 | -0.18 | -0.24 | -14.0 | 71 | 2.72 | -13 | 100 |
| ss_cold | 3.49 | 0.91 | 0.76 | 1.13 | 0.89 | -0.20 | 0.11 | -15.2 | 79 | 2.61 | -16 | 145 |
| ss_hot | 1.14 | 0.76 | 0.62 | 0.86 | 1.70 | -0.15 | -0.26 | -13.4 | 80 | 2.75 | -57 | 111 |
| ff_cold | 5.16 | 0.63 | 0.51 | 1.11 | 1.43 | -0.16 | -0.21 | -12.9 | 61 | 2.70 | 40 | 90 |
| ff_hot | 2.80 | 1.10 | 0.89 | 0.95 | 2.02 | -0.14 | -0.29 | -11.6 | 61 | 2.85 | 1 | 54 |

The quads keep at least 1.09 V above Vdsat (ss_hot). Node X's conductance is gm plus gmbs of its
two quad devices from the operating point, 8.4 to 12.2 mS at w = 0. The gain-dependent phase is
worst at the band's lower edge at every corner but ss_cold, where it is at the upper edge.

### Interpolator tank trade

`make vips-trade` on commit 19ed8c9 (build/sweeps/vips-trade, schematic, 15 tanks at the five
corners, 7 minutes and 12 CPU-min at JOBS=2), its table printed again from the same runs by
`python3 tools/vips_trade.py table build/sweeps/vips-trade` on commit 8b612b5. The MIM side sets
the resonance and the de-Q length the loaded Q. The resonance is at tt, and the other columns are
the worst corner.

| MIM side (um) | De-Q length (um) | Resonance (GHz) | Gain-dependent phase (deg) | Of one state (deg) | Crosstalk (dB) | Crosstalk (deg) | State crosstalk (dB) | State crosstalk (deg) | Least gain (dB) |
|---|---|---|---|---|---|---|---|---|---|
| 5 | 3 | 2.904 | 1.07 | 0.87 | 0.924 | 1.92 | -0.161 | -0.28 | -0.46 |
| 5 | 4.5 | 2.893 | 1.56 | 1.27 | 1.044 | 2.53 | -0.186 | -0.40 | 0.44 |
| 5 | 7 | 2.883 | 2.11 | 1.72 | 1.172 | 3.23 | -0.212 | -0.53 | 1.25 |
| 5.5 | 3 | 2.819 | 0.89 | 0.72 | 0.961 | 1.72 | -0.168 | -0.24 | -0.18 |
| 5.5 | 4.5 | 2.808 | 1.36 | 1.11 | 1.101 | 2.32 | -0.197 | -0.34 | 0.79 |
| 5.5 | 7 | 2.798 | 1.92 | 1.56 | 1.257 | 3.03 | -0.230 | -0.47 | 1.67 |
| 6 | 3 | 2.734 | 0.96 | 0.80 | 0.980 | 1.46 | -0.171 | -0.20 | 0.10 |
| 6 | 4.5 | 2.723 | 1.10 | 0.89 | 1.133 | 2.02 | -0.203 | -0.29 | 1.14 |
| 6 | 7 | 2.713 | 1.63 | 1.33 | 1.307 | 2.72 | -0.240 | -0.42 | 2.10 |
| 6.5 | 3 | 2.650 | 1.61 | 1.33 | 0.974 | 1.12 | -0.169 | 0.27 | 0.36 |
| 6.5 | 4.5 | 2.639 | 1.74 | 1.45 | 1.130 | 1.62 | -0.200 | 0.33 | 1.46 |
| 6.5 | 7 | 2.630 | 1.91 | 1.59 | 1.333 | 2.26 | -0.237 | 0.41 | 2.51 |
| 7 | 3 | 2.567 | 2.28 | 1.88 | 0.958 | -1.78 | -0.165 | 0.43 | 0.57 |
| 7 | 4.5 | 2.557 | 2.60 | 2.15 | 1.120 | -2.24 | -0.194 | 0.55 | 1.74 |
| 7 | 7 | 2.548 | 2.99 | 2.48 | 1.319 | -2.83 | -0.229 | 0.70 | 2.86 |

The trade is the one the plan foresaw, in the phase. Lowering the resonance turns the crosstalk's
phase from +1.9 deg through zero (near 2.6 GHz) to -1.8 deg, while the gain-dependent phase is
least near 2.73 to 2.82 GHz and is 1.6 to 3 deg on either side of that null. The state crosstalk's
phase crosses zero higher, near 2.68 GHz, and stays within 0.3 deg from 2.65 to 2.82 GHz with the
3 um de-Q resistor. A lower de-Q resistance flattens every phase but costs about 1 dB of gain for
each step. The crosstalk in dB hardly moves, since it comes from the quads' output conductance,
and the state crosstalk in dB stays at 0.16 to 0.24 dB.

We chose a 6 um MIM with the channel's de-Q resistor (2.72 GHz at tt). Of the tanks that keep at
least 1 dB of gain at every corner it has the least gain-dependent phase, 0.14 deg more than the
same MIM with a 3 um de-Q resistor, which leaves 0.1 dB at ss_hot. Against the aims at every
corner, the gain (at least 0 dB) and the state crosstalk's phase (0.29 deg against 0.3 deg) are
met, while the gain-dependent phase (1.10 deg over all levels and 0.89 deg over one state's four
magnitudes, against 0.5 deg), the crosstalk (1.13 dB and 2.02 deg against 0.1 dB and 0.3 deg) and
the state crosstalk's gain (0.20 dB against 0.1 dB) are not.

**Holding node X's conductance with wider quads.** Quad devices of 48 um (12 fingers) at the same
current and length, with the replica widened to match and the MIM cut to 4 um to hold the
resonance, were run at the five corners on a scratch copy of the core (commit 4adb1ee otherwise,
read as the runs below). They were not kept. The X conductance change improves by about 2.5 points and the gain-dependent
phase by about 0.1 deg, which a retune of the tank moves as much, while node X's capacitance grows
by a third, their output conductance raises the crosstalk by 0.08 dB, and the DAC's replicas would
have to follow the lower current density.

| Quad device | X conductance change (%) | X capacitance (fF) | Gain-dependent phase (deg) | Of one state (deg) | Crosstalk (dB) | Crosstalk (deg) | State crosstalk (dB) | State crosstalk (deg) | Least gain (dB) |
|---|---|---|---|---|---|---|---|---|---|
| 32 um, 6 um MIM (chosen) | -15.2 to -11.6 | 61 to 80 | 0.55 to 1.10 | 0.44 to 0.89 | 0.86 to 1.13 | 0.89 to 2.02 | -0.20 to -0.14 | -0.29 to 0.11 | 1.14 |
| 48 um, 4 um MIM | -12.9 to -9.3 | 83 to 108 | 0.44 to 1.00 | 0.35 to 0.81 | 0.97 to 1.22 | 1.11 to 1.94 | -0.20 to -0.13 | -0.25 to -0.12 | 1.40 |

At 64 um the drains alone put the resonance at 2.59 GHz with a 3 um MIM, below the tuning range
of the 18 nH tank, and node X holds 122 fF at tt for a change of -10.1%. The product of node X's
capacitance and its conductance change, which sets the splitting term, grows with the width in
moderate inversion, and even 64 um leaves twice the 5% change that the plan asks for.

**The other experiments at the five corners**, each on a scratch copy of the core at commit
4adb1ee with the one change and the bench otherwise as committed (a scratch script under build/
copies ip/ and the bench, makes the change and runs signoff sim at the five corners; it is not
kept). The gain-dependent phase of one state was read from the same runs by the post script of
commit 19ed8c9, which also ran the last row. Each range runs from the least to the greatest value over the corners.

| Change | Gain (dB) | Gain-dependent phase (deg) | Of one state (deg) | Crosstalk (dB) | Crosstalk (deg) | State crosstalk (dB) | State crosstalk (deg) | Pair margin (mV) |
|---|---|---|---|---|---|---|---|---|
| none (chosen) | 1.14 to 5.16 | 0.55 to 1.10 | 0.44 to 0.89 | 0.86 to 1.13 | 0.89 to 2.02 | -0.20 to -0.14 | -0.29 to 0.11 | -57 to 40 |
| vx_push = 375 uA | 3.50 to 5.46 | 0.48 to 1.15 | 0.39 to 0.95 | 1.01 to 1.29 | 0.94 to 2.23 | -0.22 to -0.15 | -0.31 to 0.13 | 17 to 91 |
| quads 32 um by 0.25 um, 6 um MIM | 0.93 to 5.44 | 1.09 to 1.52 | 0.89 to 1.27 | 0.29 to 0.45 | 0.48 to 0.73 | -0.10 to -0.06 | -0.12 to -0.06 | -64 to 22 |
| shared cascode, 7 um MIM | -0.35 to 5.38 | 0.99 to 1.15 | 0.80 to 0.94 | 0.17 to 0.32 | -0.42 to -0.28 | -0.04 to -0.03 | 0.08 to 0.09 | -81 to 10 |
| shared cascode and vx_push = 375 uA, 7 um MIM | 2.94 to 6.10 | 1.21 to 1.73 | 0.97 to 1.41 | 0.21 to 0.37 | -0.52 to -0.44 | -0.05 to -0.04 | 0.09 to 0.17 | -15 to 57 |

The shared cascode is the only change that meets the crosstalk aims between states, but it costs
the gain at ss_hot and a deeper triode for the pairs, and it adds a fourth device to the stack that
the plan keeps at three. With node X raised as well, the gain holds at every corner, but the
gain-dependent phase grows to 1.2 to 1.7 deg: a pair near triode had been holding node X's
conductance with its own output conductance, and a saturated pair no longer does (the change
reaches -18.8% at ss_hot). So the crosstalk and the gain-dependent phase need separate cures, the
first at the output and the second at node X.

## Interpolator DAC

The interpolator's weight DAC (ip/vips_dac.spice) hangs a string of 65 taps between two
diode-connected replicas of the quad device whose sources sit on vx_rep. The high replica carries
300 uA in two 4 um fingers, and the low one about 100 uA in 32 fingers, which puts the string's
centre within 0.7 mV of a 32 um device at 275 uA (the w = 0 current) at tt. The span is 243 mV at
tt and the string carries 40 uA (6.1 kohm). A ballast copy of vfeed brings the DAC's push into
vx_rep to about 0.65 mA, as the channel's replicas push. Each of the 32 nonzero levels has a pair
of taps at the centre plus and minus half of its gate difference, taken from the mean column of
tools/vips_split.txt, and tools/vips_taps.py writes the segments. Four banks of transmission gates
pick each path's upper and lower level from the decoder's selects, the sign swaps them onto pos and
neg, and each line reaches its 1 pF gate capacitor through 31 res_high_po segments of 99 ohm. On
the neg line the same segments carry the offset trim.

All figures below come from the schematic with `signoff sim` on bench/vips_dac.spice, which loads
each gate line with 115 fF for two quad gates and their wire.

**A trim tree in series with the neg line settled too slowly.** The first arrangement floated a
trim string on the neg line and read it out through a five-level tree of transmission gates, in
series with the filter. The lines sit between 1.1 and 1.4 V, where the nfet is all but off and the
pfet has about 0.5 V of back bias, so each gate was over a kohm. With 8 um pfets and 2 pF the
line's time constant was about 20 ns, and with 32 um pfets and 1 pF the neg line still took 64 ns
to come within 0.5 mV after a step to the top level (working states before commit 22124ed, at tt).
The tree now carries only the trim current. The current enters at the tap that the code picks and
leaves at tap 16, so no current flows beyond either and the gate end of the 31-segment string sits
(code - 16) steps from its switch end, whatever the switches' resistance. The pos line has the
same string with no current. The settling to 0.5 mV fell to 42 ns at tt (make vips-dac on
22124ed).

**The trim step followed its current copies' output conductance.** The step is the trim current
(about 5 uA from vfeed, so it follows iref) through one segment (it follows the poly sheet). With
0.5 um pfets, copies of vfeed's own diode, the step moved by -5.1% at -40 C and +4.4% at 85 C at
tt, against -12% and +11% for a step that scales with the span (`make vips-dac-temperature` on
22124ed). The copies sit at about 0.48 V of drain-source voltage against 1.0 V on vfeed's diode,
so their share of the feed moves with their output conductance, by -1.9% and +1.3%. The 1 um
segments are about half head resistance, whose temperature coefficient opposes the body's, but by
the difference they still rose by about 3% from -40 to 85 C. Trim pfets 0.9 um long lose share
with temperature at about that rate, and the step now holds within 1% over temperature at tt. Supply
still moves it by 1.8% for 0.1 V.

| tt, 1.8 V unless named | Step (mV) | Against 27 C | Codes 0 and 31 (mV) |
|---|---|---|---|
| -40 C | 0.5047 | 0.991 | -8.08, +7.57 |
| 27 C | 0.5094 | 1 | -8.15, +7.64 |
| 85 C | 0.5069 | 0.995 | -8.11, +7.60 |
| 1.7 V, 27 C | 0.5000 | 0.982 | -8.00, +7.50 |
| 1.9 V, 27 C | 0.5179 | 1.017 | -8.29, +7.77 |

These come from `make vips-dac-temperature` on commit 0f34ea1. At the process corners the step is
0.594 mV at ss_cold and 0.593 mV at ss_hot, and 0.417 and 0.423 mV at ff_cold and ff_hot, so a
code found at 27 C holds over temperature at ss and ff too. The res corner and the pfets' process
set the step's size at a corner, which the per-part search takes as it finds it. At ff the range is
only -6.7 to +6.3 mV.

**The span tracks the split curve only within about 4%.** At ff_cold the span is 0.813 of its tt
value and at ss_hot 1.129, where the split table's gate difference for w = 0.9 needs 0.763 and
1.165. The taps' worst error against the corner's own column is then +6.8 mV at ff_cold and
-9.7 mV at ss_hot, and the worst weight error is +0.029 and -0.025. A scratch DC scan of
single replica fingers at the five corners gave a span ratio between 0.805 and 0.810 at ff_cold
for every high density from 12 to 37.5 uA/um and every low density from 0.4 to 3 uA/um, so no
choice of the replica currents closes it. The cause is the drain voltage. The quad devices sit at
about 1.4 V and the replicas at their gate voltage, 0.7 to 0.9 V. In a scratch DC run of one 4 um
finger at a fixed drain-source voltage (tt, ff_cold and ss_hot, not kept), the gate difference
between the replicas' two densities was 0.790 of its tt value at ff_cold with 1.0 V on the drain
and 0.820 with 0.7 V, and that between the quad's two densities at w = 0.9 moved alike (0.789 and
0.816). A replica held at the quad's drain voltage needs a loop around it, so this is open.

**vx_rep fell with the smaller push.** The bias block's vx_rep sink takes a fixed 0.81 to 0.85 mA
at tt, and its follower makes up whatever the DAC's replicas do not push. The channel's replicas
push about 0.65 mA, but the first cut of this DAC pushed 0.48 mA, so vx_rep sat at 0.40 V at tt
instead of 0.44 V (0.32 V with the bias block alone), and node X and the pairs' drains with it.
The halved high replica also saved nothing: operating points at tt gave 1.278 mA for the bias
block alone with its 50 uA reference and 1.305 mA with that DAC (scratch decks on 3569e3d, not
kept). A ballast pfet on vfeed (340 um by 0.5 um) now pushes the rest into vx_rep, which puts it
at 0.442 V at tt, and the follower keeps 183 to 232 uA over the corners. The supply is 1.316 mA
with the ballast (the same deck on 0f34ea1), so the DAC adds 38 uA. With two 1.10 mA tails the
interpolator comes to about 6.3 mW at tt before the decoder, and only a smaller vx_rep sink would
bring it under 6 mW. The DAC's bench takes its own 275 uA centre reference back out of vx_rep, so
vx_rep sits there as in the interpolator.

Five corners, `make vips-dac` on commit 0f34ea1:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Span (mV) | 242.7 | 218.1 | 273.9 | 197.2 | 261.4 |
| Centre less the 275 uA reference (mV) | -0.66 | -0.39 | -0.65 | -2.51 | -1.40 |
| Worst tap error against the corner's column (mV) | -2.64 | -2.08 | -9.66 | +6.81 | -7.19 |
| Worst weight error | -0.009 | -0.013 | -0.025 | +0.029 | -0.014 |
| Trim step (mV) | 0.509 | 0.594 | 0.593 | 0.417 | 0.423 |
| Trim at codes 0 and 31 (mV) | -8.15, +7.64 | -9.50, +8.90 | -9.50, +8.89 | -6.68, +6.26 | -6.77, +6.34 |
| Line offset at code 16, neg less pos (mV) | 0.16 | 0.17 | 0.24 | 0.15 | 0.14 |
| Settling to 0.5 mV, zero to top level (ns) | 43.3 | 51.4 | 47.2 | 44.2 | 35.8 |
| Settling to 0.5 mV, sign flip at the top (ns) | 45.2 | 53.4 | 50.4 | 42.0 | 37.6 |
| vx_rep (V) | 0.442 | 0.429 | 0.488 | 0.384 | 0.446 |
| vdd less the high replica's gate (V) | 0.427 | 0.281 | 0.242 | 0.639 | 0.585 |
| DAC supply current, all into vx_rep (uA) | 646 | 604 | 636 | 652 | 686 |

The line offset at code 16 is the trim's push and pull mismatch flowing through the switches and
the string, a few tenths of a mV that the per-part trim takes up with the quads' own offset.

## Interpolator taps

**Taps placed on the DC current split gave the wrong weights.** With the first string, placed on
the quads' DC current split from the core's bench, the whole interpolator's RMS phase error was
2.44 deg at tt (`signoff sim signoff/vips.toml vips_ac --corner tt --samples 0` on the merge of the
three first cuts), the magnitude steps 2.34 to 3.11 dB and the states at 45 deg lay under the axis
states. The signal at node X divides by the two devices' source conductances, gm + gmbs, and in
moderate inversion that split rises more slowly with the gate difference than the DC current
split does: weight 0.5 needs 80 mV of gate difference, not 68 mV. The DC split had also been taken
with vx_rep about 80 mV low, because the core's bench pushed only its replica's 275 uA into vx_rep
where the DAC pushes 0.65 mA, so the bench now pushes the difference (vx_push = 375 uA).

**The gain of one path with the other at zero counts the output's loading twice.** The second
placement read each weight from the I path's gain at 2.44 GHz with the Q quad at w = 0. The RMS
phase error fell to 1.02 deg at tt and the magnitude steps to 2.06 to 2.16 dB, but the states at
45 deg now lay 0.52 dB above the axis states. Each quad loads the outputs differentially by an
amount that falls as its own weight grows, and in the table's states the other path carries the
rest of the magnitude, so the load differs from the one under which the gain was read.

**Kept: the signal split at node X.** The third placement reads (g_pos - g_neg)/(g_pos + g_neg) of
the two devices at node X from each operating point of the split sweep (gm + gmbs), scaled so that
the top weight keeps the DC split's 0.9 gate difference, and averages it over the five corners
(tools/vips_split.txt, `make vips-core` then `make vips-taps`). The RMS phase error is 0.63 deg at
tt and the RMS gain error 0.09 dB, and the 45 deg states lie 0.27 dB under the axis states. What
is left at tt is a twist of about 0.9 deg that repeats every 8 states on the top level and shrinks
down the levels (0.63, 0.38, 0.25 and 0.20 deg RMS), which follows the crosstalk between the paths.
The next step is to place the taps on weights fitted to the whole interpolator's ac states, as the
channel's taps are placed on its ac runs.

**The transient bench was too long for CI.** Its first form read five states over 318 ns at a
15 ps step and took 963 s of CPU at tt, 815 to 891 s at the other corners. It now reads four states
(phases 0, 5 and 13 on the top level and 27 one level down) over 140 ns at a 20 ps step, each
state read over its last 10 ns, 30 ns after its edge, where the gate lines are within about 1% of
their step. The function row reads 0.72 deg at tt, where the ac bench gives 0.63 deg RMS for the
same design. With it, the whole `signoff run signoff/vips.toml` took 8 minutes 53 seconds on 8
cores and 59.5 CPU-min in a run of its own, and 76.8 CPU-min within the CI run of 01cb762, where
the model bench at tt took 275 s of CPU, so about 19.5 CPU-min scaled to the machine where it
takes 70 s (doc/design_review.rst, CPU time of a CI run).
