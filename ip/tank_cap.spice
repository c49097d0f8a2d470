* Output tank capacitors and de-Q resistor
.subckt tank_cap outp outn vss

* tank capacitors
* the bottom plate goes to vss to keep its parasitic off the outputs
* Kept at the smallest size, so the devices and wiring carry the resonance and the MIM corner
* hardly moves it.
XC1 outp vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC2 outn vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0

* de-Q resistor
* two halves so the midpoint is the common-mode node of a symmetric layout
* The low tank Q keeps the phase slope in band flat against the passive corners.
XR1 outp mid vss sky130_fd_pr__res_high_po w=1.41 l=4.5
XR2 mid outn vss sky130_fd_pr__res_high_po w=1.41 l=4.5
.ends
