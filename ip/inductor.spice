* Tank inductor model, 18 nH at Q 8 unless henry is given
.subckt inductor vdd out henry=18n

* series loss for Q 8 at 2.44 GHz, 34.5 ohm at 18 nH
L1 vdd mid {henry}
R1 mid out {34.5*(henry/18n)}
.ends
