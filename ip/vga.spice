* VGA channel
.subckt vga inp inn outp outn vdd vss iref code0 code1 code2 code3 range_hi

* bias
Xbias vdd vss iref vtail vcm_in vx_rep voff vfeed bias

* core, the drawn part
Xcore inp inn outp outn vdd vss vtail vcm_in a_load a_dump b_load b_dump d_load d_dump core

* tank inductors, outside the core
Xlp vdd outp inductor
Xln vdd outn inductor

* gain DAC
Xdac vdd vss code0 code1 code2 code3 range_hi vx_rep voff vfeed a_load a_dump b_load b_dump d_load d_dump dac

* wire load estimates
* About 150 um of thick metal from the core to each inductor, and 300 um of
* minimum metal for each gate line from the DAC to the core.
Cwire_outp outp vss 15f
Cwire_outn outn vss 15f
Cwire_a_load a_load vss 25f
Cwire_a_dump a_dump vss 25f
Cwire_b_load b_load vss 25f
Cwire_b_dump b_dump vss 25f
Cwire_d_load d_load vss 25f
Cwire_d_dump d_dump vss 25f
.ends
