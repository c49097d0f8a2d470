VGA channel, noise figure at maximum gain against the 100 ohm source
.include ../ip/vga.spice
.include fixture.spice

* balanced source, 1 V differential
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180

* high range, code 15
Vrange range_hi_drive 0 dc {vdd}
Vcode0 code0_drive 0 dc {vdd}
Vcode1 code1_drive 0 dc {vdd}
Vcode2 code2_drive 0 dc {vdd}
Vcode3 code3_drive 0 dc {vdd}

.control
set wr_vecnames=0

* output noise of the channel and its mixer load
* The mixer load's 10 kohm gate bias resistors are counted in onoise as well, so nf_db reads a
* little high against the channel alone (about 0.03 dB at tt).
noise v(outp,outn) vsp lin 3 2.43g 2.45g 1
setplot noise1
wrdata noise.dat onoise_spectrum

* every device's share, for the split by group
* The last argument of noise adds each device's density to noise1. They go out as one ascii raw
* file, because wrdata would need every device named.
set filetype=ascii
write noise_split.raw

* gain from the source voltage
ac lin 3 2.43g 2.45g
let vout = v(outp) - v(outn)
let vemf = v(sp) - v(sn)
wrdata noise_gain.dat vout vemf
.endc
.end
