VGA channel waking from power-down, reference stepped from zero with no tone
.include ../ip/vga.spice
.include fixture.spice

* reference held at zero for 200 ns, then stepped to iref in 1 ns
.param iref_rest=0 iref_edge=200n

* source at rest, high range code 15
Vsp sp 0 dc 0
Vsn sn 0 dc 0
Vrange range_hi_drive 0 dc {vdd}
Vcode0 code0_drive 0 dc {vdd}
Vcode1 code1_drive 0 dc {vdd}
Vcode2 code2_drive 0 dc {vdd}
Vcode3 code3_drive 0 dc {vdd}

.save i(vsupply) v(vdd) @iref[current]
+ v(xvga.a_load) v(xvga.a_dump) v(xvga.b_load) v(xvga.b_dump) v(xvga.d_load) v(xvga.d_dump)
+ v(outp) v(outn) v(xvga.xcore.xap) v(xvga.xcore.xan) v(xvga.xcore.xbp) v(xvga.xcore.xbn)
+ v(xvga.xcore.xdp) v(xvga.xcore.xdn) v(xvga.xdac.high) v(xvga.xdac.low) v(xvga.voff)
+ v(xvga.vtail) v(xvga.vcm_in) v(xvga.vx_rep) v(xvga.vfeed)
+ v(xvga.xdac.range_high) v(xvga.xdac.range_low) v(xvga.xdac.both_high) v(xvga.xdac.both_high_b)
+ v(xvga.xdac.both_low) v(xvga.xdac.both_low_b) v(xvga.xdac.even) v(xvga.xdac.even_b)
+ v(xvga.xdac.select0) v(xvga.xdac.select1) v(xvga.xdac.select2) v(xvga.xdac.select3)
+ v(xvga.xdac.select4) v(xvga.xdac.select5) v(xvga.xdac.select6) v(xvga.xdac.select7)
+ v(xvga.xdac.select8) v(xvga.xdac.select9) v(xvga.xdac.select10) v(xvga.xdac.select11)
+ v(xvga.xdac.select12) v(xvga.xdac.select13) v(xvga.xdac.select14) v(xvga.xdac.select15)
+ v(xvga.xdac.select0_b) v(xvga.xdac.select1_b) v(xvga.xdac.select2_b) v(xvga.xdac.select3_b)
+ v(xvga.xdac.select4_b) v(xvga.xdac.select5_b) v(xvga.xdac.select6_b) v(xvga.xdac.select7_b)
+ v(xvga.xdac.select8_b) v(xvga.xdac.select9_b) v(xvga.xdac.select10_b) v(xvga.xdac.select11_b)
+ v(xvga.xdac.select12_b) v(xvga.xdac.select13_b) v(xvga.xdac.select14_b) v(xvga.xdac.select15_b)

* KLU gives the default solver's results, a quarter faster on the extracted channel
.options klu

* tolerances
* The 1 mV settle test sits near the default tolerance on a 1.4 V line, so reltol, vntol and
* abstol are tightened until the settled values and the wake-up time stop moving.
.options reltol=1e-4 vntol=1e-7 abstol=1e-13

.control
set wr_vecnames=0
tran 1n 1400n 0 2n
let isupply = -i(vsupply)
let reference = @iref[current]
wrdata wake.dat isupply reference v(xvga.a_load) v(xvga.a_dump) v(xvga.b_load) v(xvga.b_dump) v(xvga.d_load) v(xvga.d_dump)

* node levels, powered down and awake
wrdata quad.dat v(vdd) v(outp) v(outn) v(xvga.xcore.xap) v(xvga.xcore.xan) v(xvga.xcore.xbp) v(xvga.xcore.xbn) v(xvga.xcore.xdp) v(xvga.xcore.xdn) v(xvga.a_load) v(xvga.a_dump) v(xvga.b_load) v(xvga.b_dump) v(xvga.d_load) v(xvga.d_dump)
wrdata levels.dat v(xvga.xdac.high) v(xvga.xdac.low) v(xvga.voff) v(xvga.vtail) v(xvga.vcm_in) v(xvga.vx_rep) v(xvga.vfeed)
wrdata decoder.dat v(xvga.xdac.range_high) v(xvga.xdac.range_low) v(xvga.xdac.both_high) v(xvga.xdac.both_high_b) v(xvga.xdac.both_low) v(xvga.xdac.both_low_b) v(xvga.xdac.even) v(xvga.xdac.even_b) v(xvga.xdac.select0) v(xvga.xdac.select1) v(xvga.xdac.select2) v(xvga.xdac.select3) v(xvga.xdac.select4) v(xvga.xdac.select5) v(xvga.xdac.select6) v(xvga.xdac.select7) v(xvga.xdac.select8) v(xvga.xdac.select9) v(xvga.xdac.select10) v(xvga.xdac.select11) v(xvga.xdac.select12) v(xvga.xdac.select13) v(xvga.xdac.select14) v(xvga.xdac.select15) v(xvga.xdac.select0_b) v(xvga.xdac.select1_b) v(xvga.xdac.select2_b) v(xvga.xdac.select3_b) v(xvga.xdac.select4_b) v(xvga.xdac.select5_b) v(xvga.xdac.select6_b) v(xvga.xdac.select7_b) v(xvga.xdac.select8_b) v(xvga.xdac.select9_b) v(xvga.xdac.select10_b) v(xvga.xdac.select11_b) v(xvga.xdac.select12_b) v(xvga.xdac.select13_b) v(xvga.xdac.select14_b) v(xvga.xdac.select15_b)
.endc
.end
