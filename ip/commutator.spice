* Commutator quad, one slice
.subckt commutator xp xn outp outn vdd vss load dump

* Junction geometry: fingers of width wf = w/nf, sources outside, outer strips
* 0.29 um and inner strips 0.58 um wide. For even nf this gives
* ad = as = 0.29*w, pd = nf*(wf+0.58), ps = pd+2*wf.

* load devices
* twice the pair width so the output capacitance holds from code to code
XML1 outp load xp vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=36.64 ps=44.64
XML2 outn load xn vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=36.64 ps=44.64

* dump devices
XMD1 vdd dump xp vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=36.64 ps=44.64
XMD2 vdd dump xn vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=36.64 ps=44.64
.ends
