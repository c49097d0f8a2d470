* Interpolator fixture: supplies, reference, sources, trim pins and mixer load
.include mixer_load.spice

* supplies
Vsupply vdd 0 {vdd}
Vmixer vddmix 0 {vdd}
Vpins pins_high 0 {vdd}

* reference current, drawn from vdd
* A corner's params come after the deck in signoff's netlist, and the last .param wins.
.param iref=50u
Iref vdd iref dc {iref}

* I and Q from 100 ohm differential sources
* The source resistors are noiseless so that .noise counts the interpolator alone.
Rsource_ip si_p ip 50 noisy=0
Rsource_in si_n in 50 noisy=0
Rsource_qp sq_p qp 50 noisy=0
Rsource_qn sq_n qn 50 noisy=0

* offset trims at code 16, the centre, through 1 kohm
Ritrim0 0 itrim0 1k
Ritrim1 0 itrim1 1k
Ritrim2 0 itrim2 1k
Ritrim3 0 itrim3 1k
Ritrim4 pins_high itrim4 1k
Rqtrim0 0 qtrim0 1k
Rqtrim1 0 qtrim1 1k
Rqtrim2 0 qtrim2 1k
Rqtrim3 0 qtrim3 1k
Rqtrim4 pins_high qtrim4 1k

* next stage
Xmixer outp outn vddmix 0 mixer_load
