* Bias generator, mirrors from the reference current
.subckt bias vdd vss iref vtail vcm_in vx_rep voff vfeed

* Junction geometry: fingers of width wf = w/nf, sources outside, outer strips
* 0.29 um and inner strips 0.58 um wide. This gives ad = as = 0.29*w for nf = 1
* or even nf, pd = ps = 2*(w+0.29) for nf = 1, and pd = nf*(wf+0.58), ps = pd+2*wf
* for even nf. For odd nf one outer strip is a drain, so ad = as = 0.29*(w+wf)
* and pd = ps = (nf-1)*(wf+0.58)+2*(wf+0.29).

* reference
XMNR iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos reference, wide-swing cascode
XMNP vbp iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR np0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
XMPRC vbp vbpc np0 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16

* pmos cascode bias
XMNPB vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input common mode
* The pair replica runs at the pairs' current density on a resistor, so the
* pairs' sources sit near 0.2 V whatever the threshold.
XMPCM np2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
XMPCMC vcm_hi vbpc np2 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
XRCMT vcm_hi vcm_in vss sky130_fd_pr__res_high_po w=1.41 l=1.3
XMNCM vcm_in vcm_in ncm vss sky130_fd_pr__nfet_01v8 w=1.333 l=0.15 nf=1 ad=0.3866 as=0.3866 pd=3.246 ps=3.246
XRCM ncm vss vss sky130_fd_pr__res_high_po w=1.41 l=22.2

* tail reference
* The cascode is a pair replica at vcm_in, which holds the tail replica at the
* tails' own drain voltage.
XMPT np3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
XMPTC vtail vbpc np3 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
XMNTC vtail vcm_in nt vss sky130_fd_pr__nfet_01v8 w=1.333 l=0.15 nf=1 ad=0.3866 as=0.3866 pd=3.246 ps=3.246
* 1/24 of a tail, widened from 4 um so the tails land on 1.2 mA
XMNT nt vtail vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.25 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18

* quad node replica
* The follower gate sits a small resistor drop above vcm_in, which puts vx_rep
* about 0.2 V above the pairs' sources. The DAC replicas push about 0.65 mA
* into this node, so the sink takes that and the follower's own 0.2 mA.
XMNXF vdd vcm_hi vx_rep vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=17.16 ps=33.16
XMNXS vx_rep vtail vss vss sky130_fd_pr__nfet_01v8 w=68 l=0.25 nf=17 ad=20.88 as=20.88 pd=81.86 ps=81.86

* hard-off level
* 60 uA into 11.5 kohm
XMPO np5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.25 nf=2 ad=13.92 as=13.92 pd=97.16 ps=97.16
XMPOC voff vbpc np5 vdd sky130_fd_pr__pfet_01v8 w=48 l=0.25 nf=2 ad=13.92 as=13.92 pd=97.16 ps=97.16
XROFF voff vss vss sky130_fd_pr__res_high_po w=1.41 l=48.8

* DAC feed reference
* Four 50 uA copies of the tail reference, so the DAC replica densities follow the
* tails over the corners. The pfet diode is wide and long to keep the feeds'
* Vdsat low under the top of the string.
* Four copies rather than one, because the threshold of a single 4.3 um by 0.25 um
* copy moved the span as much as the high replica does. Each copy is its own
* instance so that each draws its own mismatch.
XMPF vfeed vfeed vdd vdd sky130_fd_pr__pfet_01v8 w=432 l=0.5 nf=40 ad=125.28 as=125.28 pd=455.2 ps=476.8
XMNFC1 vfeed vcm_in nfeed1 vss sky130_fd_pr__nfet_01v8 w=1.333 l=0.15 nf=1 ad=0.3866 as=0.3866 pd=3.246 ps=3.246
XMNFC2 vfeed vcm_in nfeed2 vss sky130_fd_pr__nfet_01v8 w=1.333 l=0.15 nf=1 ad=0.3866 as=0.3866 pd=3.246 ps=3.246
XMNFC3 vfeed vcm_in nfeed3 vss sky130_fd_pr__nfet_01v8 w=1.333 l=0.15 nf=1 ad=0.3866 as=0.3866 pd=3.246 ps=3.246
XMNFC4 vfeed vcm_in nfeed4 vss sky130_fd_pr__nfet_01v8 w=1.333 l=0.15 nf=1 ad=0.3866 as=0.3866 pd=3.246 ps=3.246
XMNF1 nfeed1 vtail vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.25 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
XMNF2 nfeed2 vtail vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.25 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
XMNF3 nfeed3 vtail vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.25 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
XMNF4 nfeed4 vtail vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.25 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18

* dummies, every terminal on its own rail
* The mirror and cascode rows end in one pfet finger each side, the reference row in one nfet
* each side, and the pair replica and tail rows in two each.
XMDP1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMDP2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMDP3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMDP4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMDN1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1.333 l=0.15 nf=1 ad=0.3866 as=0.3866 pd=3.246 ps=3.246
XMDN4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1.333 l=0.15 nf=1 ad=0.3866 as=0.3866 pd=3.246 ps=3.246
XMDN5 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.25 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
XMDN6 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.25 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
.ends
