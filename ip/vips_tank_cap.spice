* Interpolator tank capacitors and de-Q resistor
.subckt vips_tank_cap outp outn vss

* tank capacitors
* the bottom plate goes to vss to keep its parasitic off the outputs
XC1 outp vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XC2 outn vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* de-Q resistor
* two halves so the midpoint is the common-mode node of a symmetric layout
XR1 outp mid vss sky130_fd_pr__res_high_po w=1.41 l=4.5
XR2 mid outn vss sky130_fd_pr__res_high_po w=1.41 l=4.5
.ends
