* Tank inductor model, 12 nH at Q 8
.subckt inductor vdd out

* 23 ohm sets Q 8 at 2.44 GHz
L1 vdd mid 12n
R1 mid out 23
.ends
