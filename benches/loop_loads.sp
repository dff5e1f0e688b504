* lane clock load: the clock-side devices of four lane samplers (a 1 um tail nmos and two 0.5 um
* reset pmos each), lumped into one device of each kind with the same gate area, and the clock wire.
* the tail drain sits at ground, as in the sampler's evaluation phase, and the reset drains at vdd, because a
* drain floating on a few fF doubled the Newton iterations at every clock edge at ff and -40 C.
.subckt lane_clock_load clk vdd vss
xtails vss clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xresets vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire clk vss 80f
.ends

* reference input buffer and wire, as in the analog top
.subckt reference_buffer ref_in ref vdd vss
xrefn1 ref_b ref_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefp1 ref_b ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefn2 ref ref_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefp2 ref ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_ref ref vss 30f
.ends
