* Gain DAC
.subckt dac vdd vss code0 code1 code2 code3 range_hi vx_rep voff vfeed a_load a_dump b_load b_dump d_load d_dump
* MOSFET junctions: ad=floor((nf+1)/2)*w/nf*0.29 as=floor((nf+2)/2)*w/nf*0.29
* pd=2*floor((nf+1)/2)*(w/nf+0.29) ps=2*floor((nf+2)/2)*(w/nf+0.29), so ad=as=w*0.29 and pd=ps=2*(w+0.29) for one finger

* code and range buffers
XIB0 code0 bit0_b vdd vss dac_inv
XIT0 bit0_b bit0 vdd vss dac_inv
XIB1 code1 bit1_b vdd vss dac_inv
XIT1 bit1_b bit1 vdd vss dac_inv
XIB2 code2 bit2_b vdd vss dac_inv
XIT2 bit2_b bit2 vdd vss dac_inv
XIB3 code3 bit3_b vdd vss dac_inv
XIT3 bit3_b bit3 vdd vss dac_inv
XRL range_hi range_low vdd vss dac_inv
XRH range_low range_high vdd vss dac_inv

* range hold
* range_late follows range_hi about 35 ns behind, so a quad that leaves the code lines first
* waits until quad A has settled near its new level.
XRD1 range_low hold1 vss sky130_fd_pr__res_high_po w=0.35 l=27
XRD2 hold1 hold2 vss sky130_fd_pr__res_high_po w=0.35 l=27
XRD3 hold2 hold3 vss sky130_fd_pr__res_high_po w=0.35 l=27
XRD4 hold3 range_hold vss sky130_fd_pr__res_high_po w=0.35 l=27
XRDC range_hold vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XRDO range_hold range_late vdd vss dac_inv
XRDB range_late late_low vdd vss dac_inv

* handover states
* both_high: quad B on the code lines, quad D hard off; both_low: the reverse. In between, the
* quad that enters and the quad that leaves hold their two lines shorted at their mean, so that
* neither draws a step of charge from the buses that quad A shares.
XHL range_high range_late both_low vdd vss dac_nor2
XHLB both_low both_low_b vdd vss dac_inv
XHH range_low late_low both_high vdd vss dac_nor2
XHHB both_high both_high_b vdd vss dac_inv
XHE both_low both_high even vdd vss dac_nor2
XHEB even even_b vdd vss dac_inv

* predecode, active low
XPL0 bit0_b bit1_b lower0_b vdd vss dac_nand2
XPL1 bit0 bit1_b lower1_b vdd vss dac_nand2
XPL2 bit0_b bit1 lower2_b vdd vss dac_nand2
XPL3 bit0 bit1 lower3_b vdd vss dac_nand2
XPU0 bit2_b bit3_b upper0_b vdd vss dac_nand2
XPU1 bit2 bit3_b upper1_b vdd vss dac_nand2
XPU2 bit2_b bit3 upper2_b vdd vss dac_nand2
XPU3 bit2 bit3 upper3_b vdd vss dac_nand2

* one-hot selects and complements
XS0 lower0_b upper0_b select0 vdd vss dac_nor2
XSB0 select0 select0_b vdd vss dac_inv
XS1 lower1_b upper0_b select1 vdd vss dac_nor2
XSB1 select1 select1_b vdd vss dac_inv
XS2 lower2_b upper0_b select2 vdd vss dac_nor2
XSB2 select2 select2_b vdd vss dac_inv
XS3 lower3_b upper0_b select3 vdd vss dac_nor2
XSB3 select3 select3_b vdd vss dac_inv
XS4 lower0_b upper1_b select4 vdd vss dac_nor2
XSB4 select4 select4_b vdd vss dac_inv
XS5 lower1_b upper1_b select5 vdd vss dac_nor2
XSB5 select5 select5_b vdd vss dac_inv
XS6 lower2_b upper1_b select6 vdd vss dac_nor2
XSB6 select6 select6_b vdd vss dac_inv
XS7 lower3_b upper1_b select7 vdd vss dac_nor2
XSB7 select7 select7_b vdd vss dac_inv
XS8 lower0_b upper2_b select8 vdd vss dac_nor2
XSB8 select8 select8_b vdd vss dac_inv
XS9 lower1_b upper2_b select9 vdd vss dac_nor2
XSB9 select9 select9_b vdd vss dac_inv
XS10 lower2_b upper2_b select10 vdd vss dac_nor2
XSB10 select10 select10_b vdd vss dac_inv
XS11 lower3_b upper2_b select11 vdd vss dac_nor2
XSB11 select11 select11_b vdd vss dac_inv
XS12 lower0_b upper3_b select12 vdd vss dac_nor2
XSB12 select12 select12_b vdd vss dac_inv
XS13 lower1_b upper3_b select13 vdd vss dac_nor2
XSB13 select13 select13_b vdd vss dac_inv
XS14 lower2_b upper3_b select14 vdd vss dac_nor2
XSB14 select14 select14_b vdd vss dac_inv
XS15 lower3_b upper3_b select15 vdd vss dac_nor2
XSB15 select15 select15_b vdd vss dac_inv

* replica feeds
* Each replica has its own long pfet on the bias block's tail-referenced vfeed.
* There is no room for a cascode under the top of the string at ss, 1.7 V.
XMF1 high vfeed vdd vdd sky130_fd_pr__pfet_01v8 w=1200 l=0.5 nf=120 ad=174 as=176.9 pd=1234.8 ps=1255.38
XMF2 low vfeed vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3

* string feed
* The string current comes in at the top and leaves at the bottom through its
* own pair of sources, so that only its excess over 20 uA (it follows the poly
* sheet) reaches the replicas.
XMFS high vfeed vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMSP sink vfeed vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMSD sink sink vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSS low sink vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replicas
* 600 uA in four 4 um fingers, twice the density of 0.6 mA in a quad device
* Four fingers rather than two, because its threshold mismatch moves the whole span. Each finger
* is its own instance, as in the extracted quads, because the kit's corners move a multi-finger
* instance differently.
XMH1 high high vx_rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH2 high high vx_rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH3 high high vx_rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH4 high high vx_rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 150 uA in twenty 4 um fingers, 1/20 of the high replica's density
* Each finger is its own instance, as drawn between the high fingers, because the kit's corners
* move one instance of 20 fingers about 2% off twenty single fingers at the cold corners.
XML1 low low vx_rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML2 low low vx_rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML3 low low vx_rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML4 low low vx_rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML5 low low vx_rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML6 low low vx_rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML7 low low vx_rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML8 low low vx_rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML9 low low vx_rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML10 low low vx_rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML11 low low vx_rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML12 low low vx_rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML13 low low vx_rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML14 low low vx_rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML15 low low vx_rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML16 low low vx_rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML17 low low vx_rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML18 low low vx_rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML19 low low vx_rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML20 low low vx_rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* end dummies of the replica row, which is common-centroid with the high fingers at 5, 11, 12
* and 18 of 24; every terminal on vss
XMXR1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMXR2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* string, written by tools/dac_taps.py
* span 0.1940 V at typical, 9.70 kohm
XRS0 low dump15 vss sky130_fd_pr__res_high_po w=5.7 l=17.1
XRS1 dump15 dump14 vss sky130_fd_pr__res_high_po w=5.7 l=11.33
XRS2 dump14 dump13 vss sky130_fd_pr__res_high_po w=5.7 l=9.13
XRS3 dump13 load0 vss sky130_fd_pr__res_high_po w=5.7 l=5.01
XRS4 load0 dump12 vss sky130_fd_pr__res_high_po w=5.7 l=1.64
XRS5a dump12 load1 vss sky130_fd_pr__res_high_po w=5.7 l=1.86
XRS5b dump12 load1 vss sky130_fd_pr__res_high_po w=5.7 l=1.86
XRS5c dump12 load1 vss sky130_fd_pr__res_high_po w=5.7 l=1.86
XRS6 load1 load2 vss sky130_fd_pr__res_high_po w=5.7 l=2.95
XRS7 load2 dump11 vss sky130_fd_pr__res_high_po w=5.7 l=1.88
XRS8a dump11 load3 vss sky130_fd_pr__res_high_po w=5.7 l=1.48
XRS8b dump11 load3 vss sky130_fd_pr__res_high_po w=5.7 l=1.48
XRS9 load3 load4 vss sky130_fd_pr__res_high_po w=5.7 l=3.6
XRS10a load4 dump10 vss sky130_fd_pr__res_high_po w=5.7 l=1.94
XRS10b load4 dump10 vss sky130_fd_pr__res_high_po w=5.7 l=1.94
XRS11 dump10 load5 vss sky130_fd_pr__res_high_po w=5.7 l=2.36
XRS12 load5 dump9 vss sky130_fd_pr__res_high_po w=5.7 l=2.47
XRS13a dump9 load6 vss sky130_fd_pr__res_high_po w=5.7 l=2.52
XRS13b dump9 load6 vss sky130_fd_pr__res_high_po w=5.7 l=2.52
XRS14 load6 dump8 vss sky130_fd_pr__res_high_po w=5.7 l=3.76
XRS15a dump8 load7 vss sky130_fd_pr__res_high_po w=5.7 l=1.81
XRS15b dump8 load7 vss sky130_fd_pr__res_high_po w=5.7 l=1.81
XRS15c dump8 load7 vss sky130_fd_pr__res_high_po w=5.7 l=1.81
XRS16 load7 dump7 vss sky130_fd_pr__res_high_po w=5.7 l=4.2
XRS17a dump7 load8 vss sky130_fd_pr__res_high_po w=5.7 l=1.81
XRS17b dump7 load8 vss sky130_fd_pr__res_high_po w=5.7 l=1.81
XRS17c dump7 load8 vss sky130_fd_pr__res_high_po w=5.7 l=1.81
XRS18 load8 dump6 vss sky130_fd_pr__res_high_po w=5.7 l=3.76
XRS19a dump6 load9 vss sky130_fd_pr__res_high_po w=5.7 l=2.52
XRS19b dump6 load9 vss sky130_fd_pr__res_high_po w=5.7 l=2.52
XRS20 load9 dump5 vss sky130_fd_pr__res_high_po w=5.7 l=2.47
XRS21 dump5 load10 vss sky130_fd_pr__res_high_po w=5.7 l=2.36
XRS22a load10 dump4 vss sky130_fd_pr__res_high_po w=5.7 l=1.94
XRS22b load10 dump4 vss sky130_fd_pr__res_high_po w=5.7 l=1.94
XRS23 dump4 dump3 vss sky130_fd_pr__res_high_po w=5.7 l=3.6
XRS24a dump3 load11 vss sky130_fd_pr__res_high_po w=5.7 l=1.48
XRS24b dump3 load11 vss sky130_fd_pr__res_high_po w=5.7 l=1.48
XRS25 load11 dump2 vss sky130_fd_pr__res_high_po w=5.7 l=1.88
XRS26 dump2 dump1 vss sky130_fd_pr__res_high_po w=5.7 l=2.95
XRS27a dump1 load12 vss sky130_fd_pr__res_high_po w=5.7 l=1.86
XRS27b dump1 load12 vss sky130_fd_pr__res_high_po w=5.7 l=1.86
XRS27c dump1 load12 vss sky130_fd_pr__res_high_po w=5.7 l=1.86
XRS28 load12 dump0 vss sky130_fd_pr__res_high_po w=5.7 l=1.64
XRS29 dump0 load13 vss sky130_fd_pr__res_high_po w=5.7 l=5.01
XRS30 load13 load14 vss sky130_fd_pr__res_high_po w=5.7 l=9.13
XRS31 load14 load15 vss sky130_fd_pr__res_high_po w=5.7 l=11.33
XRS32 load15 high vss sky130_fd_pr__res_high_po w=5.7 l=17.1

* load bank
XBL0 load0 load select0 select0_b vdd vss dac_switch
XBL1 load1 load select1 select1_b vdd vss dac_switch
XBL2 load2 load select2 select2_b vdd vss dac_switch
XBL3 load3 load select3 select3_b vdd vss dac_switch
XBL4 load4 load select4 select4_b vdd vss dac_switch
XBL5 load5 load select5 select5_b vdd vss dac_switch
XBL6 load6 load select6 select6_b vdd vss dac_switch
XBL7 load7 load select7 select7_b vdd vss dac_switch
XBL8 load8 load select8 select8_b vdd vss dac_switch
XBL9 load9 load select9 select9_b vdd vss dac_switch
XBL10 load10 load select10 select10_b vdd vss dac_switch
XBL11 load11 load select11 select11_b vdd vss dac_switch
XBL12 load12 load select12 select12_b vdd vss dac_switch
XBL13 load13 load select13 select13_b vdd vss dac_switch
XBL14 load14 load select14 select14_b vdd vss dac_switch
XBL15 load15 load select15 select15_b vdd vss dac_switch

* dump bank
XBD0 dump0 dump select0 select0_b vdd vss dac_switch
XBD1 dump1 dump select1 select1_b vdd vss dac_switch
XBD2 dump2 dump select2 select2_b vdd vss dac_switch
XBD3 dump3 dump select3 select3_b vdd vss dac_switch
XBD4 dump4 dump select4 select4_b vdd vss dac_switch
XBD5 dump5 dump select5 select5_b vdd vss dac_switch
XBD6 dump6 dump select6 select6_b vdd vss dac_switch
XBD7 dump7 dump select7 select7_b vdd vss dac_switch
XBD8 dump8 dump select8 select8_b vdd vss dac_switch
XBD9 dump9 dump select9 select9_b vdd vss dac_switch
XBD10 dump10 dump select10 select10_b vdd vss dac_switch
XBD11 dump11 dump select11 select11_b vdd vss dac_switch
XBD12 dump12 dump select12 select12_b vdd vss dac_switch
XBD13 dump13 dump select13 select13_b vdd vss dac_switch
XBD14 dump14 dump select14 select14_b vdd vss dac_switch
XBD15 dump15 dump select15 select15_b vdd vss dac_switch

* quad A, always on
* These switches are never opened. They give quad A the same series resistance as B and D,
* so the three quads settle together.
XWA1 load a_load_switched vdd vss vdd vss dac_switch
XWA2 dump a_dump_switched vdd vss vdd vss dac_switch

* range muxes
* A hard-off quad dumps with its gate at vdd, not at the top tap, so its node X sits about
* 0.6 V higher. Its load device then keeps its drain-source voltage under 1.95 V when the
* output swings past compression at ff_cold.

* quad B range mux
XWB1 load b_load_switched both_high both_high_b vdd vss dac_switch
XWB2 voff b_load_switched both_low both_low_b vdd vss dac_switch
XWB3 dump b_dump_switched both_high both_high_b vdd vss dac_switch
XWB4 vdd b_dump_switched both_low both_low_b vdd vss dac_switch
XWB5 b_load_switched b_dump_switched even even_b vdd vss dac_switch

* quad D range mux
XWD1 load d_load_switched both_low both_low_b vdd vss dac_switch
XWD2 voff d_load_switched both_high both_high_b vdd vss dac_switch
XWD3 dump d_dump_switched both_low both_low_b vdd vss dac_switch
XWD4 vdd d_dump_switched both_high both_high_b vdd vss dac_switch
XWD5 d_load_switched d_dump_switched even even_b vdd vss dac_switch

* gate filters
* 1.9 kohm and 2 pF give about 20 ns together with the string and switch resistance.
XRFAL a_load_switched a_load vss sky130_fd_pr__res_high_po w=1.41 l=7
XRFAD a_dump_switched a_dump vss sky130_fd_pr__res_high_po w=1.41 l=7
XRFBL b_load_switched b_load vss sky130_fd_pr__res_high_po w=1.41 l=7
XRFBD b_dump_switched b_dump vss sky130_fd_pr__res_high_po w=1.41 l=7
XRFDL d_load_switched d_load vss sky130_fd_pr__res_high_po w=1.41 l=7
XRFDD d_dump_switched d_dump vss sky130_fd_pr__res_high_po w=1.41 l=7
XCFAL a_load vss sky130_fd_pr__cap_mim_m3_1 w=32 l=31
XCFAD a_dump vss sky130_fd_pr__cap_mim_m3_1 w=32 l=31
XCFBL b_load vss sky130_fd_pr__cap_mim_m3_1 w=32 l=31
XCFBD b_dump vss sky130_fd_pr__cap_mim_m3_1 w=32 l=31
XCFDL d_load vss sky130_fd_pr__cap_mim_m3_1 w=32 l=31
XCFDD d_dump vss sky130_fd_pr__cap_mim_m3_1 w=32 l=31
.ends dac

* inverter
.subckt dac_inv in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_inv

* two-input NAND
.subckt dac_nand2 a b out vdd vss
XMN1 out a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_nand2

* two-input NOR
.subckt dac_nor2 a b out vdd vss
XMN1 out a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2 out b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1 out a mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 mid b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dac_nor2

* transmission gate
.subckt dac_switch a b on off vdd vss
XMN a on b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* taps sit 1.2 to 1.5 V, where the nfet is nearly off
XMP a off b vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends dac_switch
