VGA channel in transient, code and range stepped under a 2.44 GHz tone
.include ../ip/vga.spice
.include fixture.spice

* balanced tone, -30 dBm available
Vsp sp 0 dc 0 sin(0 14.14m 2.44g)
Vsn sn 0 dc 0 sin(0 -14.14m 2.44g)

* settings: high range code 15, high range code 0, low range code 15
* The low range lasts 200 ns, so that its window opens 100 ns after the range edge and still
* holds an early and a late 20 ns part for the settling figure.
Vrange range_hi_drive 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
Vcode0 code0_drive 0 pwl(0 {vdd} 150n {vdd} 150.1n 0 300n 0 300.1n {vdd})
Vcode1 code1_drive 0 pwl(0 {vdd} 150n {vdd} 150.1n 0 300n 0 300.1n {vdd})
Vcode2 code2_drive 0 pwl(0 {vdd} 150n {vdd} 150.1n 0 300n 0 300.1n {vdd})
Vcode3 code3_drive 0 pwl(0 {vdd} 150n {vdd} 150.1n 0 300n 0 300.1n {vdd})

.save v(outp) v(outn) i(vsupply) v(vdd) v(code0) v(code1) v(code2) v(code3) v(range_hi)

.control
set wr_vecnames=0
tran 5p 500n 0 6p
let vout = v(outp) - v(outn)
let isupply = -i(vsupply)
wrdata tran.dat vout isupply v(vdd) v(code0) v(code1) v(code2) v(code3) v(range_hi)
.endc
.end
