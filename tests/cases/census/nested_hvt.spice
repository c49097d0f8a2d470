* Census case: a foreign device two levels down
.subckt vga inp inn outp outn vdd vss
Xbias vdd vss bias
Xcore inp inn outp outn vdd vss core
Xlp vdd outp inductor
Xln vdd outn inductor
Xdac vdd vss dac
Cwire_outp outp vss 15f
.ends
.subckt bias vdd vss
XM1 vdd vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
XM2 vss vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
.subckt core inp inn outp outn vdd vss
Xgm inp inn xp xn vss gm
Xquad xp xn outp outn vdd vss commutator
Xtank outp outn vss tank_cap
.ends
.subckt gm inp inn xp xn vss
XM1 xp inp vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15
+ nf=4
XM2 xn inn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
.ends
.subckt commutator xp xn outp outn vdd vss
XM1 outp vdd xp vss sky130_fd_pr__nfet_01v8 w=32 l=0.15
XM2 outn vdd xn vss sky130_fd_pr__nfet_01v8 w=32 l=0.15
.ends
.subckt tank_cap outp outn vss
XC1 outp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XR1 outp outn vss sky130_fd_pr__res_high_po w=0.69 l=5
.ends
.subckt inductor vdd out
L1 vdd mid 12n
R1 mid out 23
.ends
.subckt dac vdd vss
XR1 vdd vss vss sky130_fd_pr__res_high_po w=0.69 l=50
Xinv vdd vss dac_inv
.ends
.subckt dac_inv vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 $ from a standard cell
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
