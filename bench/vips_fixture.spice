* Interpolator fixture: supplies, reference, sources, trim pins and mixer load
.include mixer_load.spice

* supplies
Vsupply vdd 0 {vdd}
Vmixer vddmix 0 {vdd}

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
* The trim search moves these sources.
Vitrim0 itrim0_drive 0 dc 0
Vitrim1 itrim1_drive 0 dc 0
Vitrim2 itrim2_drive 0 dc 0
Vitrim3 itrim3_drive 0 dc 0
Vitrim4 itrim4_drive 0 dc {vdd}
Ritrim0 itrim0_drive itrim0 1k
Ritrim1 itrim1_drive itrim1 1k
Ritrim2 itrim2_drive itrim2 1k
Ritrim3 itrim3_drive itrim3 1k
Ritrim4 itrim4_drive itrim4 1k
Vqtrim0 qtrim0_drive 0 dc 0
Vqtrim1 qtrim1_drive 0 dc 0
Vqtrim2 qtrim2_drive 0 dc 0
Vqtrim3 qtrim3_drive 0 dc 0
Vqtrim4 qtrim4_drive 0 dc {vdd}
Rqtrim0 qtrim0_drive qtrim0 1k
Rqtrim1 qtrim1_drive qtrim1 1k
Rqtrim2 qtrim2_drive qtrim2 1k
Rqtrim3 qtrim3_drive qtrim3 1k
Rqtrim4 qtrim4_drive qtrim4 1k

* next stage
Xmixer outp outn vddmix 0 mixer_load
