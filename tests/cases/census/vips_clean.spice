* Census case: the interpolator with a two-cell decoder
.subckt vips ip in qp qn outp outn vdd vss iref phase0 mag0
Xdecoder phase0 mag0 i_sign i_sel0 vdd vss vips_decoder
Xanalog ip in qp qn outp outn vdd vss iref i_sign i_sel0 vips_analog
.ends
.subckt vips_analog ip in qp qn outp outn vdd vss iref i_sign i_sel0
Xbias vdd vss iref vtail bias
Xcore ip in qp qn outp outn vss vtail i_pos i_neg vips_core
Xlp vdd outp inductor
Xln vdd outn inductor
Xdac vdd vss i_sign i_sel0 i_pos i_neg vips_dac
Cwire_i_sel0 i_sel0 vss 10f
.ends
.subckt bias vdd vss iref vtail
XM1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
.ends
.subckt vips_core ip in qp qn outp outn vss vtail i_pos i_neg
Xgm ip in ixp ixn vtail vss vips_gm
Xi ixp ixn outp outn i_pos i_neg vss polarity_quad
Xq ixp ixn outp outn i_pos i_neg vss polarity_quad
Xtank outp outn vss vips_tank_cap
.ends
.subckt vips_gm ip in ixp ixn vtail vss
XM1 ixp ip vtail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15
.ends
.subckt polarity_quad xp xn outp outn pos neg vss
XM1 outp pos xp vss sky130_fd_pr__nfet_01v8 w=32 l=0.15
XM2 outn neg xp vss sky130_fd_pr__nfet_01v8 w=32 l=0.15
.ends
.subckt vips_tank_cap outp outn vss
XC1 outp vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
.ends
.subckt inductor vdd out
L1 vdd mid 18n
R1 mid out 34.5
.ends
.subckt vips_dac vdd vss i_sign i_sel0 i_pos i_neg
XM1 i_pos i_sel0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM2 i_neg i_sign vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR1 i_pos i_neg vss sky130_fd_pr__res_high_po w=0.69 l=5
.ends
.subckt vips_decoder phase0 mag0 i_sign i_sel0 vdd vss
Xweight phase0 mag0 i_sign i_sel0 vdd vss vips_weight
.ends
.subckt vips_weight phase0 mag0 sign sel0 vdd vss
X0 phase0 vss vss vdd vdd sign sky130_fd_sc_hd__clkinv_1
X1 phase0 mag0 vss vss vdd vdd sel0 sky130_fd_sc_hd__nor2_1
.ends
