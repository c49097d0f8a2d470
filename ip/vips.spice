* Vector interpolator
.subckt vips ip in qp qn outp outn vdd vss iref phase0 phase1 phase2 phase3 phase4 mag0 mag1 itrim0
+ itrim1 itrim2 itrim3 itrim4 qtrim0 qtrim1 qtrim2 qtrim3 qtrim4

* state table, the synthesised decoder
Xdecoder phase0 phase1 phase2 phase3 phase4 mag0 mag1 i_sign i_sel0 i_sel1 i_sel2 i_sel3 i_sel4
+ i_sel5 i_sel6 i_sel7 i_sel8 i_sel9 i_sel10 i_sel11 i_sel12 i_sel13 i_sel14 i_sel15 i_sel16 i_sel17
+ i_sel18 i_sel19 i_sel20 i_sel21 i_sel22 i_sel23 i_sel24 i_sel25 i_sel26 i_sel27 i_sel28 i_sel29
+ i_sel30 i_sel31 i_sel32 q_sign q_sel0 q_sel1 q_sel2 q_sel3 q_sel4 q_sel5 q_sel6 q_sel7 q_sel8
+ q_sel9 q_sel10 q_sel11 q_sel12 q_sel13 q_sel14 q_sel15 q_sel16 q_sel17 q_sel18 q_sel19 q_sel20
+ q_sel21 q_sel22 q_sel23 q_sel24 q_sel25 q_sel26 q_sel27 q_sel28 q_sel29 q_sel30 q_sel31 q_sel32
+ vdd vss vips_decoder

* analog part
Xanalog ip in qp qn outp outn vdd vss iref i_sign i_sel0 i_sel1 i_sel2 i_sel3 i_sel4 i_sel5 i_sel6
+ i_sel7 i_sel8 i_sel9 i_sel10 i_sel11 i_sel12 i_sel13 i_sel14 i_sel15 i_sel16 i_sel17 i_sel18
+ i_sel19 i_sel20 i_sel21 i_sel22 i_sel23 i_sel24 i_sel25 i_sel26 i_sel27 i_sel28 i_sel29 i_sel30
+ i_sel31 i_sel32 q_sign q_sel0 q_sel1 q_sel2 q_sel3 q_sel4 q_sel5 q_sel6 q_sel7 q_sel8 q_sel9
+ q_sel10 q_sel11 q_sel12 q_sel13 q_sel14 q_sel15 q_sel16 q_sel17 q_sel18 q_sel19 q_sel20 q_sel21
+ q_sel22 q_sel23 q_sel24 q_sel25 q_sel26 q_sel27 q_sel28 q_sel29 q_sel30 q_sel31 q_sel32 itrim0
+ itrim1 itrim2 itrim3 itrim4 qtrim0 qtrim1 qtrim2 qtrim3 qtrim4 vips_analog
.ends
