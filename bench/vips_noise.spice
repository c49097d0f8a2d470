Interpolator, noise figure at phase 0 on the top level against both 100 ohm sources
.include ../ip/vips.spice
.include ../ip/vips_analog.spice
.include ../ip/vips_core.spice
.include vips_fixture.spice

* I and Q, 1 V differential each, Q 90 deg behind I; the gains are taken one source at a time
Vip si_p 0 dc 0 ac 0.5
Vin si_n 0 dc 0 ac 0.5 180
Vqp sq_p 0 dc 0 ac 0.5 -90
Vqn sq_n 0 dc 0 ac 0.5 90

Xvips ip in qp qn outp outn vdd 0 iref phase0 phase1 phase2 phase3 phase4 mag0 mag1
+ itrim0 itrim1 itrim2 itrim3 itrim4 qtrim0 qtrim1 qtrim2 qtrim3 qtrim4 vips

* phase 0, top level, through 1 kohm
Rphase0 phase0_drive phase0 1k
Rphase1 phase1_drive phase1 1k
Rphase2 phase2_drive phase2 1k
Rphase3 phase3_drive phase3 1k
Rphase4 phase4_drive phase4 1k
Rmag0 mag0_drive mag0 1k
Rmag1 mag1_drive mag1 1k
Vphase0 phase0_drive 0 dc 0
Vphase1 phase1_drive 0 dc 0
Vphase2 phase2_drive 0 dc 0
Vphase3 phase3_drive 0 dc 0
Vphase4 phase4_drive 0 dc 0
Vmag0 mag0_drive 0 dc 0
Vmag1 mag1_drive 0 dc 0

* The operating point always ends in gmin stepping, so noopiter starts there. KLU breaks .noise.
.options noopiter

.control
set wr_vecnames=0

* output noise of the interpolator and its mixer load
* The mixer load's gate bias resistors count in onoise too, so nf_db reads a little high.
noise v(outp,outn) vip lin 3 2.43g 2.45g
setplot noise1
wrdata noise.dat onoise_spectrum

* gain from each source's voltage, the other one off
alter vqp acmag = 0
alter vqn acmag = 0
ac lin 3 2.43g 2.45g
let vout = v(outp) - v(outn)
let vemf = v(si_p) - v(si_n)
wrdata noise_gain_i.dat vout vemf
destroy

alter vqp acmag = 0.5
alter vqn acmag = 0.5
alter vip acmag = 0
alter vin acmag = 0
ac lin 3 2.43g 2.45g
let vout = v(outp) - v(outn)
let vemf = v(sq_p) - v(sq_n)
wrdata noise_gain_q.dat vout vemf
.endc
.end
