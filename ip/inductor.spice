* Tank inductor model, 18 nH at Q 8
.subckt inductor vdd out

* 34.5 ohm sets Q 8 at 2.44 GHz
L1 vdd mid 18n
R1 mid out 34.5
.ends
