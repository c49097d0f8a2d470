.subckt pair a0 a1 y vdd vss
X0 a0 a1 vss vss vdd vdd 1 sky130_fd_sc_hd__nor4b_1
X1 1 vss vss vdd vdd y sky130_fd_sc_hd__clkinv_1
.ends

.subckt top a0 a1 y vdd vss
X0 a0 a1 y vdd vss pair
.ends
