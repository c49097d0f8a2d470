* VGA core, transconductor, quads and tank capacitors
.subckt core inp inn outp outn vdd vss vtail vcm_in a_load a_dump b_load b_dump d_load d_dump

xgm inp inn xap xan xbp xbn xdp xdn tail_a tail_b tail_d vtail vcm_in vss gm

* quads
xa xap xan outp outn vdd vss a_load a_dump commutator
xb xbp xbn outp outn vdd vss b_load b_dump commutator
xd xdp xdn outp outn vdd vss d_load d_dump commutator

xtank outp outn vss tank_cap

.ends
