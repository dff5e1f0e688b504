* dco

.subckt dco_cap1 top bottom width=1.26 length=1.26
xc top bottom sky130_fd_pr__cap_mim_m3_1 w={width} l={length}   $ 4.0 fF, an eighth of one band step, since every bit is spread over the eight nodes. 1.26 um holds the step at ss and -40 C to 185 fine codes
.ends dco_cap1

.subckt dco_cap2 top bottom width=1.26 length=1.26
x1 top bottom dco_cap1 width={width} length={length}
x2 top bottom dco_cap1 width={width} length={length}
.ends dco_cap2

.subckt dco_cap4 top bottom width=1.26 length=1.26
x1 top bottom dco_cap2 width={width} length={length}
x2 top bottom dco_cap2 width={width} length={length}
.ends dco_cap4

.subckt dco_cap8 top bottom width=1.26 length=1.26
x1 top bottom dco_cap4 width={width} length={length}
x2 top bottom dco_cap4 width={width} length={length}
.ends dco_cap8

.subckt dco_cap16 top bottom width=1.26 length=1.26
x1 top bottom dco_cap8 width={width} length={length}
x2 top bottom dco_cap8 width={width} length={length}
.ends dco_cap16

.subckt dco_cap32 top bottom width=1.26 length=1.26
x1 top bottom dco_cap16 width={width} length={length}
x2 top bottom dco_cap16 width={width} length={length}
.ends dco_cap32

.subckt dco_stage in_a in_b out_a out_b vdd vss
xna out_a in_a vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58     $ fastest band above 1.2 GHz at 4 mW, 0.25 um against flicker noise
xpa out_a in_a vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.25 ad=4.35 as=4.35 pd=30.58 ps=30.58   $ 2.5 times the nmos for equal edges
xnb out_b in_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpb out_b in_b vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.25 ad=4.35 as=4.35 pd=30.58 ps=30.58

* cross-coupled latch
xnla out_a out_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58      $ a quarter of the main inverter, enough to hold the pair complementary
xpla out_a out_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.25 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xnlb out_b out_a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xplb out_b out_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.25 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
.ends dco_stage

.subckt dco_node node tap kick c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 vdd vss

* tap inverter
xnt tap node vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives the selector leg, a counter flop and 10 fF of wire
xpt tap node vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* kick pull-down, tied off on the nodes that are not kicked
xnk node kick vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ holds p0 at 0.2 V against the 15 um pmos of its stage, 3 um let the ring crawl

* coarse bits
* An off plate of bits 3 to 5 is pulled to vss through a resistor of 10 ns with its cells, slow against the ring's
* period, so the plate still follows its node but sits lower than the drain junction alone would hold it, and turning
* the bit on moves less charge onto the ring. At tt the pull-downs take the highest frequency from 946.8 to 940.4 MHz
* and raise the fine step at 625 MHz from 0.088 to 0.089 MHz, and at ss and -40 C the least band overlap falls from
* 27.7 to 24.5% (5 ns took it under 20%). Bits 0 to 2 would need 86 to 340 um of resistor, so their plates still
* float.
xm0 node b0 dco_cap1
xs0 b0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum width, the unit switch of one cell
xm1 node b1 dco_cap2
xs1 b1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84   $ 0.42 um and one drain a cell, so every bit has the same switch resistance and junction a cell and the carries stay even at every frequency
xm2 node b2 dco_cap4
xs2 b2 c2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=5.68 ps=5.68   $ 0.42 um a cell
xm3 node b3 dco_cap8 width=1.255 length=1.255   $ cells 5 nm smaller, since with equal cells the carry into bit 3 read 0.1 band step heavy at ss and -40 C
xs3 b3 c3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=11.36 ps=11.36   $ 0.42 um a cell
xr3 b3 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=42.8   $ 314 kOhm against 32 fF of cells
xm4 node b4 dco_cap16 width=1.255 length=1.255   $ cells 5 nm smaller, the carry into bit 4 read 0.12 band step heavy
xs4 b4 c4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72   $ 0.42 um a cell
xr4 b4 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=21.4   $ 157 kOhm against 64 fF
xm5 node b5 dco_cap32 width=1.25 length=1.255   $ cells 10 and 5 nm smaller, the carry into bit 5 read 0.23 band step heavy
xs5 b5 c5 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=45.44 ps=45.44   $ 0.42 um a cell
xr5 b5 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=10.7   $ 79 kOhm against 126 fF

* fine bits
* bits 0 to 3 are pairs of nmos capacitors driven in opposite senses, so a bit adds the
* capacitance of the width difference alone and the narrow-width error cancels
xfa0 fn0 node fn0 vss sky130_fd_pr__nfet_01v8 w=0.475 l=0.15 ad=0.1377 as=0.1377 pd=1.53 ps=1.53   $ 0.055 um over its partner, about 0.03 fF
xfb0 f0 node f0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum width partner
xfa1 fn1 node fn1 vss sky130_fd_pr__nfet_01v8 w=0.535 l=0.15 ad=0.1552 as=0.1552 pd=1.65 ps=1.65   $ 0.115 um over its partner
xfb1 f1 node f1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfa2 fn2 node fn2 vss sky130_fd_pr__nfet_01v8 w=0.645 l=0.15 ad=0.187 as=0.187 pd=1.87 ps=1.87   $ 0.225 um over its partner
xfb2 f2 node f2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfa3 fn3 node fn3 vss sky130_fd_pr__nfet_01v8 w=0.87 l=0.15 ad=0.2523 as=0.2523 pd=2.32 ps=2.32   $ 0.45 um over its partner
xfb3 f3 node f3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf4 fn4 node fn4 vss sky130_fd_pr__nfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5   $ single device, 2.13 times the difference of bit 3 because a lone device reads about 6% light
xf5 fn5 node fn5 vss sky130_fd_pr__nfet_01v8 w=1.92 l=0.15 ad=0.5568 as=0.5568 pd=4.42 ps=4.42   $ twice bit 4
xf6 fn6 node fn6 vss sky130_fd_pr__nfet_01v8 w=3.84 l=0.15 ad=1.1136 as=1.1136 pd=8.26 ps=8.26   $ twice bit 5
xf7 fn7 node fn7 vss sky130_fd_pr__nfet_01v8 w=7.68 l=0.15 ad=2.2272 as=2.2272 pd=15.94 ps=15.94   $ fine span 1.9 band steps at tt and 1.4 at ss and -40 C, and a fine step under 0.1 MHz at tt

cw node vss 2f   $ 15 um of wire to the buffer
.ends dco_node

.subckt dco_inv in out vdd vss wn=0.42 wp=1
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn + 0.58} ps={2*wn + 0.58}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp + 0.58} ps={2*wp + 0.58}
.ends dco_inv

.subckt dco p0 p1 p2 p3 p4 p5 p6 p7 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ coarse_in0 coarse_in1 coarse_in2 coarse_in3 coarse_in4 coarse_in5
+ fine_in0 fine_in1 fine_in2 fine_in3 fine_in4 fine_in5 fine_in6 fine_in7 start vdd_pin vss

* ring supply filter
* everything below runs on vdd, the filtered ring supply. vss is the ring's own ground pin, not filtered.
* the ring draws about 1.9 mA at 625 MHz, so the filter drops 19 mV (kick bench, tt), about 2% of frequency.
* into the decoupling it makes a 3 ns time constant, which smooths the package ringing near 180 MHz that a
* converter event couples into the ring's pins. more resistance costs drop and frequency at ss, less passes
* more of the ringing
xfilter vdd_pin vdd sky130_fd_pr__res_generic_po w=24 l=5   $ 10 ohm at tt, 8 to 12.5 over the corners, 2 mA in 24 um of poly
xdecap vss vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 m=1520   $ 300 pF of thin-oxide nfet (198 fF a device at 1.8 V), 38000 um2 of gate in the deep n-well. the ring takes 3 pC a period at 625 MHz, which moves it by 10 mV at most

* deep n-well under the ring and its decoupling, 240 um square, biased from the pin ahead of the filter
* its junction to the p-well is a linear capacitor of the kit's pw2dn value at 1.8 V, because the kit's diode
* of this area stopped kick runs with a time step too small and let two runs' edges walk 0.66 ps apart. its
* junction to the substrate lies in the analog top, which holds the main ground
cwell vss vdd_pin 14p   $ 22 pF at 0 V (0.38 fF/um2 and 0.37 fF/um of edge), 14 pF at 1.8 V

* code receivers
* every code bit and the start line enter through an inverter on the ring's rails, so the switch gates,
* the fine plates and the kick gate swing between the ring's own rails. with the logic's supply and vdd_pin
* each within 5% of 1.8 V, a logic high lies at most 160 mV under vdd (the filter drop narrows the gap), so a receiving
* pfet has less than half its threshold of gate drive and draws leakage alone, and a logic low held within
* 50 mV of vss by the package keeps the nfet as far off
xrc0 coarse_in0 coarsen0 vdd vss dco_inv
xrc1 coarse_in1 coarsen1 vdd vss dco_inv
xrc2 coarse_in2 coarsen2 vdd vss dco_inv
xrc3 coarse_in3 coarsen3 vdd vss dco_inv wn=0.84 wp=2
xrc4 coarse_in4 coarsen4 vdd vss dco_inv wn=1.68 wp=4
xrc5 coarse_in5 coarsen5 vdd vss dco_inv wn=3.36 wp=8   $ a quarter of its driver

* coarse drivers, each in proportion to its switch gates (0.42 um of switch a cell on each of eight nodes),
* so every bit reaches its gates in about 0.1 ns and a carry hop makes no glitch of many band steps
xdc0 coarsen0 coarse0 vdd vss dco_inv
xdc1 coarsen1 coarse1 vdd vss dco_inv wn=0.84 wp=2
xdc2 coarsen2 coarse2 vdd vss dco_inv wn=1.68 wp=4
xdc3 coarsen3 coarse3 vdd vss dco_inv wn=3.36 wp=8
xdc4 coarsen4 coarse4 vdd vss dco_inv wn=6.72 wp=16
xdc5 coarsen5 coarse5 vdd vss dco_inv wn=13.44 wp=32   $ 190 fF of switch gates

* ring p0 p5 p2 p7 p4 p1 p6 p3
xsa p0 p4 p5 p1 vdd vss dco_stage
xsb p5 p1 p2 p6 vdd vss dco_stage
xsc p2 p6 p7 p3 vdd vss dco_stage
xsd p7 p3 p4 p0 vdd vss dco_stage

* start kick
* p0 and p7 are pulled low, which holds p4 high through its own stage, so no
* pull-up has to fight an nmos and the ring cannot rest in its common-mode state
xik start kick vdd vss dco_inv

* fine complements, and the true sense of bits 0 to 3 for the partner plates
xif0 fine_in0 finen0 vdd vss dco_inv
xif1 fine_in1 finen1 vdd vss dco_inv
xif2 fine_in2 finen2 vdd vss dco_inv
xif3 fine_in3 finen3 vdd vss dco_inv
xif4 fine_in4 finen4 vdd vss dco_inv
xif5 fine_in5 finen5 vdd vss dco_inv
xif6 fine_in6 finen6 vdd vss dco_inv
xif7 fine_in7 finen7 vdd vss dco_inv
xtf0 finen0 fine0 vdd vss dco_inv
xtf1 finen1 fine1 vdd vss dco_inv
xtf2 finen2 fine2 vdd vss dco_inv
xtf3 finen3 fine3 vdd vss dco_inv

* node loads, tap_k taken from the complement of p_k
xl0 p0 tap4 kick coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 finen0 finen1 finen2 finen3 finen4 finen5 finen6 finen7 vdd vss dco_node
xl1 p1 tap5 vss coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 finen0 finen1 finen2 finen3 finen4 finen5 finen6 finen7 vdd vss dco_node
xl2 p2 tap6 vss coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 finen0 finen1 finen2 finen3 finen4 finen5 finen6 finen7 vdd vss dco_node
xl3 p3 tap7 vss coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 finen0 finen1 finen2 finen3 finen4 finen5 finen6 finen7 vdd vss dco_node
xl4 p4 tap0 vss coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 finen0 finen1 finen2 finen3 finen4 finen5 finen6 finen7 vdd vss dco_node
xl5 p5 tap1 vss coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 finen0 finen1 finen2 finen3 finen4 finen5 finen6 finen7 vdd vss dco_node
xl6 p6 tap2 vss coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 finen0 finen1 finen2 finen3 finen4 finen5 finen6 finen7 vdd vss dco_node
xl7 p7 tap3 kick coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 finen0 finen1 finen2 finen3 finen4 finen5 finen6 finen7 vdd vss dco_node

.ends dco
