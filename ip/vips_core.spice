* Interpolator core, pairs, polarity quads and tank capacitors
.subckt vips_core ip in qp qn outp outn vss vtail vcm_in i_pos i_neg q_pos q_neg

xgm ip in qp qn ixp ixn qxp qxn vtail vcm_in vss vips_gm

* polarity quads
xi ixp ixn outp outn i_pos i_neg vss polarity_quad
xq qxp qxn outp outn q_pos q_neg vss polarity_quad

xtank outp outn vss vips_tank_cap

* wire load estimates, removed once drawn
* Each node X runs about 20 um from its pair drain to the quad's sources, and each output crosses
* both quads to the tank.
Cwire_ixp ixp vss 4f
Cwire_ixn ixn vss 4f
Cwire_qxp qxp vss 4f
Cwire_qxn qxn vss 4f
Cwire_outp outp vss 10f
Cwire_outn outn vss 10f
.ends
