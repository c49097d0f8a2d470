* Interpolator transconductor, I and Q pairs
.subckt vips_gm ip in qp qn ixp ixn qxp qxn vtail vcm_in vss

* Junction geometry: fingers of width wf = w/nf, sources outside, outer strips
* 0.29 um and inner strips 0.58 um wide. For even nf this gives
* ad = as = 0.29*w, pd = nf*(wf+0.58), ps = pd+2*wf.

* input coupling
XCIP ip gip sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCIN in gin sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCQP qp gqp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCQN qn gqn sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* gate bias
* 20 kohm keeps the bias off the 50 ohm source and puts the corner near 10 MHz
XRIP vcm_in gip vss sky130_fd_pr__res_high_po w=0.35 l=19
XRIN vcm_in gin vss sky130_fd_pr__res_high_po w=0.35 l=19
XRQP vcm_in gqp vss sky130_fd_pr__res_high_po w=0.35 l=19
XRQN vcm_in gqn vss sky130_fd_pr__res_high_po w=0.35 l=19

* I pair
* the channel's pair device, sized for noise
XMIP ixp gip tail_i vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32
XMIN ixn gin tail_i vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32
* the channel's tail, about 1.1 mA
XMIT tail_i vtail vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.25 nf=24 ad=27.84 as=27.84 pd=109.9 ps=117.9

* Q pair
XMQP qxp gqp tail_q vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32
XMQN qxn gqn tail_q vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32
XMQT tail_q vtail vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.25 nf=24 ad=27.84 as=27.84 pd=109.9 ps=117.9
.ends
