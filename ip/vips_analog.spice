* Interpolator analog part, everything but the decoder
.subckt vips_analog ip in qp qn outp outn vdd vss iref i_sign i_sel0 i_sel1 i_sel2 i_sel3 i_sel4
+ i_sel5 i_sel6 i_sel7 i_sel8 i_sel9 i_sel10 i_sel11 i_sel12 i_sel13 i_sel14 i_sel15 i_sel16 i_sel17
+ i_sel18 i_sel19 i_sel20 i_sel21 i_sel22 i_sel23 i_sel24 i_sel25 i_sel26 i_sel27 i_sel28 i_sel29
+ i_sel30 i_sel31 i_sel32 q_sign q_sel0 q_sel1 q_sel2 q_sel3 q_sel4 q_sel5 q_sel6 q_sel7 q_sel8
+ q_sel9 q_sel10 q_sel11 q_sel12 q_sel13 q_sel14 q_sel15 q_sel16 q_sel17 q_sel18 q_sel19 q_sel20
+ q_sel21 q_sel22 q_sel23 q_sel24 q_sel25 q_sel26 q_sel27 q_sel28 q_sel29 q_sel30 q_sel31 q_sel32
+ itrim0 itrim1 itrim2 itrim3 itrim4 qtrim0 qtrim1 qtrim2 qtrim3 qtrim4

* bias, the channel's block
Xbias vdd vss iref vtail vcm_in vx_rep voff vfeed bias

* core, the part drawn later
Xcore ip in qp qn outp outn vss vtail vcm_in i_pos i_neg q_pos q_neg vips_core

* tank inductors, outside the core
Xlp vdd outp inductor
Xln vdd outn inductor

* weight DAC
Xdac vdd vss vx_rep vfeed i_sign i_sel0 i_sel1 i_sel2 i_sel3 i_sel4 i_sel5 i_sel6 i_sel7
+ i_sel8 i_sel9 i_sel10 i_sel11 i_sel12 i_sel13 i_sel14 i_sel15 i_sel16 i_sel17 i_sel18 i_sel19
+ i_sel20 i_sel21 i_sel22 i_sel23 i_sel24 i_sel25 i_sel26 i_sel27 i_sel28 i_sel29 i_sel30 i_sel31
+ i_sel32 q_sign q_sel0 q_sel1 q_sel2 q_sel3 q_sel4 q_sel5 q_sel6 q_sel7 q_sel8 q_sel9 q_sel10
+ q_sel11 q_sel12 q_sel13 q_sel14 q_sel15 q_sel16 q_sel17 q_sel18 q_sel19 q_sel20 q_sel21 q_sel22
+ q_sel23 q_sel24 q_sel25 q_sel26 q_sel27 q_sel28 q_sel29 q_sel30 q_sel31 q_sel32 itrim0 itrim1
+ itrim2 itrim3 itrim4 qtrim0 qtrim1 qtrim2 qtrim3 qtrim4 i_pos i_neg q_pos q_neg vips_dac

* wire load estimates
* About 150 um of thick metal from the core to each inductor, 300 um of minimum metal for each
* gate line from the DAC to the core, and 150 um for each select line from the decoder.
Cwire_outp outp vss 15f
Cwire_outn outn vss 15f
Cwire_i_pos i_pos vss 25f
Cwire_i_neg i_neg vss 25f
Cwire_q_pos q_pos vss 25f
Cwire_q_neg q_neg vss 25f
Cwire_i_sign i_sign vss 10f
Cwire_q_sign q_sign vss 10f
Cwire_i_sel0 i_sel0 vss 10f
Cwire_i_sel1 i_sel1 vss 10f
Cwire_i_sel2 i_sel2 vss 10f
Cwire_i_sel3 i_sel3 vss 10f
Cwire_i_sel4 i_sel4 vss 10f
Cwire_i_sel5 i_sel5 vss 10f
Cwire_i_sel6 i_sel6 vss 10f
Cwire_i_sel7 i_sel7 vss 10f
Cwire_i_sel8 i_sel8 vss 10f
Cwire_i_sel9 i_sel9 vss 10f
Cwire_i_sel10 i_sel10 vss 10f
Cwire_i_sel11 i_sel11 vss 10f
Cwire_i_sel12 i_sel12 vss 10f
Cwire_i_sel13 i_sel13 vss 10f
Cwire_i_sel14 i_sel14 vss 10f
Cwire_i_sel15 i_sel15 vss 10f
Cwire_i_sel16 i_sel16 vss 10f
Cwire_i_sel17 i_sel17 vss 10f
Cwire_i_sel18 i_sel18 vss 10f
Cwire_i_sel19 i_sel19 vss 10f
Cwire_i_sel20 i_sel20 vss 10f
Cwire_i_sel21 i_sel21 vss 10f
Cwire_i_sel22 i_sel22 vss 10f
Cwire_i_sel23 i_sel23 vss 10f
Cwire_i_sel24 i_sel24 vss 10f
Cwire_i_sel25 i_sel25 vss 10f
Cwire_i_sel26 i_sel26 vss 10f
Cwire_i_sel27 i_sel27 vss 10f
Cwire_i_sel28 i_sel28 vss 10f
Cwire_i_sel29 i_sel29 vss 10f
Cwire_i_sel30 i_sel30 vss 10f
Cwire_i_sel31 i_sel31 vss 10f
Cwire_i_sel32 i_sel32 vss 10f
Cwire_q_sel0 q_sel0 vss 10f
Cwire_q_sel1 q_sel1 vss 10f
Cwire_q_sel2 q_sel2 vss 10f
Cwire_q_sel3 q_sel3 vss 10f
Cwire_q_sel4 q_sel4 vss 10f
Cwire_q_sel5 q_sel5 vss 10f
Cwire_q_sel6 q_sel6 vss 10f
Cwire_q_sel7 q_sel7 vss 10f
Cwire_q_sel8 q_sel8 vss 10f
Cwire_q_sel9 q_sel9 vss 10f
Cwire_q_sel10 q_sel10 vss 10f
Cwire_q_sel11 q_sel11 vss 10f
Cwire_q_sel12 q_sel12 vss 10f
Cwire_q_sel13 q_sel13 vss 10f
Cwire_q_sel14 q_sel14 vss 10f
Cwire_q_sel15 q_sel15 vss 10f
Cwire_q_sel16 q_sel16 vss 10f
Cwire_q_sel17 q_sel17 vss 10f
Cwire_q_sel18 q_sel18 vss 10f
Cwire_q_sel19 q_sel19 vss 10f
Cwire_q_sel20 q_sel20 vss 10f
Cwire_q_sel21 q_sel21 vss 10f
Cwire_q_sel22 q_sel22 vss 10f
Cwire_q_sel23 q_sel23 vss 10f
Cwire_q_sel24 q_sel24 vss 10f
Cwire_q_sel25 q_sel25 vss 10f
Cwire_q_sel26 q_sel26 vss 10f
Cwire_q_sel27 q_sel27 vss 10f
Cwire_q_sel28 q_sel28 vss 10f
Cwire_q_sel29 q_sel29 vss 10f
Cwire_q_sel30 q_sel30 vss 10f
Cwire_q_sel31 q_sel31 vss 10f
Cwire_q_sel32 q_sel32 vss 10f
.ends
