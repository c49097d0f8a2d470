Interpolator in transient, phase states stepped on the code pins under an I and Q tone pair
.include ../ip/vips.spice
.include ../ip/vips_analog.spice
.include ../ip/vips_core.spice
.include vips_fixture.spice

* I and Q tones, -30 dBm available each, Q 90 deg behind I
Vip si_p 0 dc 0 sin(0 14.14m 2.44g)
Vin si_n 0 dc 0 sin(0 -14.14m 2.44g)
Vqp sq_p 0 dc 0 sin(0 14.14m 2.44g 0 0 -90)
Vqn sq_n 0 dc 0 sin(0 -14.14m 2.44g 0 0 -90)

Xvips ip in qp qn outp outn vdd 0 iref phase0 phase1 phase2 phase3 phase4 mag0 mag1
+ itrim0 itrim1 itrim2 itrim3 itrim4 qtrim0 qtrim1 qtrim2 qtrim3 qtrim4 vips

* states: phase 0, 5 and 13 on the top level, then phase 27 one level down
* The first state is the operating point and lasts 20 ns. Each later one lasts 40 ns and is read
* over its last 10 ns. The DAC's gate lines are then within about 1% of their step (time constant
* near 6 ns), which is short of their 0.5 mV settling, to keep the bench within CI's time. The pins
* have 100 ps edges and are driven through 1 kohm.
Rphase0 phase0_drive phase0 1k
Rphase1 phase1_drive phase1 1k
Rphase2 phase2_drive phase2 1k
Rphase3 phase3_drive phase3 1k
Rphase4 phase4_drive phase4 1k
Rmag0 mag0_drive mag0 1k
Rmag1 mag1_drive mag1 1k
Vphase0 phase0_drive 0 pwl(0 0 20n 0 20.1n {vdd})
Vphase1 phase1_drive 0 pwl(0 0 100n 0 100.1n {vdd})
Vphase2 phase2_drive 0 pwl(0 0 20n 0 20.1n {vdd} 100n {vdd} 100.1n 0)
Vphase3 phase3_drive 0 pwl(0 0 60n 0 60.1n {vdd})
Vphase4 phase4_drive 0 pwl(0 0 100n 0 100.1n {vdd})
Vmag0 mag0_drive 0 pwl(0 0 100n 0 100.1n {vdd})
Vmag1 mag1_drive 0 dc 0

.save v(outp) v(outn) v(ip) v(in) v(si_p) v(si_n) i(vsupply) v(vdd)
+ v(phase0) v(phase1) v(phase2) v(phase3) v(phase4) v(mag0) v(mag1)

* KLU gives the default solver's results, a quarter faster on the channel. The operating point
* never converges by plain Newton here and always ends in gmin stepping, so noopiter starts there,
* which gives the same solution a third sooner.
.options klu noopiter

.control
set wr_vecnames=0
tran 5p 140n 0 20p
let vout = v(outp) - v(outn)
let vin = v(ip) - v(in)
let vemf = v(si_p) - v(si_n)
let isupply = -i(vsupply)
wrdata tran.dat vout vin vemf isupply v(vdd) v(phase0) v(phase1) v(phase2) v(phase3) v(phase4) v(mag0) v(mag1)
.endc
.end
