* Interpolator tank capacitors and de-Q resistor
.subckt vips_tank_cap outp outn vss

* tank capacitors
* the bottom plate goes to vss to keep its parasitic off the outputs
* With the 18 nH inductors this puts the resonance near 2.72 GHz, and the MIM can shrink by
* about 60 fF when the drawn core's wiring is known.
XC1 outp vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XC2 outn vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* de-Q resistor
* two halves so the midpoint is the common-mode node of a symmetric layout
* The channel's value. A shorter resistor flattens the phase slope a little and costs about 1 dB
* of gain, which ss_hot cannot spare.
XR1 outp mid vss sky130_fd_pr__res_high_po w=1.41 l=4.5
XR2 mid outn vss sky130_fd_pr__res_high_po w=1.41 l=4.5
.ends
