* VGA core, transconductor, quads and tank capacitors
.subckt core inp inn outp outn vdd vss vtail vcm_in a_load a_dump b_load b_dump d_load d_dump

xgm inp inn xap xan xbp xbn xdp xdn vtail vcm_in vss gm

* quads
xa xap xan outp outn vdd vss a_load a_dump commutator
xb xbp xbn outp outn vdd vss b_load b_dump commutator
xd xdp xdn outp outn vdd vss d_load d_dump commutator

xtank outp outn vss tank_cap

* wire load estimate, removed once drawn
Cwire_inp inp vss 10f
Cwire_inn inn vss 10f
Cwire_xap xap vss 12f
Cwire_xan xan vss 12f
Cwire_xbp xbp vss 12f
Cwire_xbn xbn vss 12f
Cwire_xdp xdp vss 12f
Cwire_xdn xdn vss 12f
Cwire_outp outp vss 25f
Cwire_outn outn vss 25f
.ends
