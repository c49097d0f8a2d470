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
in the channel's own ac bench and place the taps on that curve (tools/dac_share.py writes
tools/dac_share_tt.txt, and tools/dac_taps.py turns it into the string). The step error at tt
fell to 0.008 dB.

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
the first recorded attempt, and the row stays in signoff/pending until the corners are closed.

**Step error at the crossed corner ff_slow_rc is 1.06 dB.** The crossed-corner sweep (`make
crossed`, ac bench on the schematic, sweeps/README.md) puts fast, cold transistors at 1.9 V
against high resistors and capacitors, and the steps spread further than at ff_cold. The cause
is the same span tracking as above, so it waits for the DAC rework. Every other crossed corner
holds every row, with ss_fast_rc closest at 0.49 dB.
