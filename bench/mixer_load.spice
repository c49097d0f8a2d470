* Mixer transconductor load
.subckt mixer_load inp inn vddmix vss

* coupling, 1 pF a side
XCP inp gp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCN inn gn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* gate bias, 10 kohm a side
XRP gp gate_bias vss sky130_fd_pr__res_high_po w=0.69 l=20
XRN gn gate_bias vss sky130_fd_pr__res_high_po w=0.69 l=20
Vgate gate_bias vss 1.1

* pair, drains on the mixer supply
XMP vddmix gp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMN vddmix gn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* 1 mA tail, mirrored 10:1
Ibias vddmix tail_gate 100u
XMB tail_gate tail_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
.ends
