* Commutator quad, one slice
.subckt commutator xp xn outp outn vdd vss load dump

* Junction geometry: fingers of width wf = w/nf, sources outside, outer strips
* 0.29 um and inner strips 0.58 um wide. For even nf this gives
* ad = as = 0.29*w, pd = nf*(wf+0.58), ps = pd+2*wf.

* load devices
* twice the pair width so the output capacitance holds from code to code
XML1 outp load xp vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=36.64 ps=44.64
XML2 outn load xn vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=36.64 ps=44.64

* neutraliser, drawn in the layout only
* A comb of stacked m1 and m2 fingers (14 fingers, 1.95 um overlap) in the gap between the two
* halves joins xp to outn and xn to outp, 5.60 fF each in the extracted core against 6.16 fF of
* node X to its own output. An ideal capacitor here would fail LVS, so the comb shows only in
* the extracted netlist.

* dump devices
XMD1 vdd dump xp vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=36.64 ps=44.64
XMD2 vdd dump xn vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=36.64 ps=44.64

* end dummies, one two-finger unit at each end of each half row, every terminal on vss
XMX1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16
XMX2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16
XMX3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16
XMX4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16
.ends
