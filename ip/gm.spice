* Input transconductor, slices A, B and D
.subckt gm inp inn xap xan xbp xbn xdp xdn tail_a tail_b tail_d vtail vcm_in vss

* Junction geometry: fingers of width wf = w/nf, sources outside, outer strips
* 0.29 um and inner strips 0.58 um wide. For even nf this gives
* ad = as = 0.29*w, pd = nf*(wf+0.58), ps = pd+2*wf.

* input coupling
XCAP inp gap sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCAN inn gan sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCBP inp gbp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCBN inn gbn sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* gate bias
* 20 kohm keeps the bias off the 50 ohm source and puts the corner near 10 MHz
XRAP vcm_in gap vss sky130_fd_pr__res_high_po w=0.35 l=19
XRAN vcm_in gan vss sky130_fd_pr__res_high_po w=0.35 l=19
XRBP vcm_in gbp vss sky130_fd_pr__res_high_po w=0.35 l=19
XRBN vcm_in gbn vss sky130_fd_pr__res_high_po w=0.35 l=19

* pair A
XMAP xap gap tail_a vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32
XMAN xan gan tail_a vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32
* wide and short so the tail stays saturated at 0.2 V
XMAT tail_a vtail vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.25 nf=24 ad=27.84 as=27.84 pd=109.9 ps=117.9

* pair B
XMBP xbp gbp tail_b vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32
XMBN xbn gbn tail_b vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32
XMBT tail_b vtail vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.25 nf=24 ad=27.84 as=27.84 pd=109.9 ps=117.9

* pair D, DC only
XMDP xdp vcm_in tail_d vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32
XMDN xdn vcm_in tail_d vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32
XMDT tail_d vtail vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.25 nf=24 ad=27.84 as=27.84 pd=109.9 ps=117.9
.ends
