* Polarity quad, one path
.subckt polarity_quad xp xn outp outn pos neg vss

* Junction geometry: fingers of width wf = w/nf, sources outside, outer strips
* 0.29 um and inner strips 0.58 um wide. For even nf this gives
* ad = as = 0.29*w, pd = nf*(wf+0.58), ps = pd+2*wf.

* straight devices
* twice the pair's width, in moderate inversion at 0.275 mA
* The DAC's replicas copy this device, so a change here moves tools/vips_split.txt and the taps.
XMP1 outp pos xp vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=36.64 ps=44.64
XMP2 outn pos xn vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=36.64 ps=44.64

* crossed devices
XMN1 outn neg xp vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=36.64 ps=44.64
XMN2 outp neg xn vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=36.64 ps=44.64

* end dummies, one two-finger unit at each end of each half row, every terminal on vss
XMX1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16
XMX2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16
XMX3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16
XMX4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16
.ends
