* obeclk analog top: the six blocks with the estimated wire loads between them
.subckt obeclk_analog ref_in sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 en0 en1 en2 en3 start dither0 dither1 q0 q1 q2 q3 q4 q5 q6 q7 ca0 ca1 ca2 ca3 ca4 cb0 cb1 cb2 cb3 cb4 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 vtdc vdd vss vdd_dco vss_dco

* reference input buffer
xrefn1 ref_b ref_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ first stage sized to the 50 Ohm source
xrefp1 ref_b ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ twice the nmos for equal edges
xrefn2 ref ref_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ drives about 100 fF of reference wire and inputs in 60 ps
xrefp2 ref ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ring on its own supply pins, output buffers on the main supply
* the ring's outputs swing to its filtered supply, at most 200 mV under vdd with each supply within 5% of
* 1.8 V, so a main-domain pfet that they hold off has less than half its threshold of gate drive and the
* buffers, the selector and the counter see full levels
xdco p0 p1 p2 p3 p4 p5 p6 p7 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 start vdd_dco vss_dco dco
xbuf0 p0 clk0 vdd vss clock_buffer
xbuf1 p1 clk1 vdd vss clock_buffer
xbuf2 p2 clk2 vdd vss clock_buffer
xbuf3 p3 clk3 vdd vss clock_buffer
xbuf4 p4 clk4 vdd vss clock_buffer
xbuf5 p5 clk5 vdd vss clock_buffer
xbuf6 p6 clk6 vdd vss clock_buffer
xbuf7 p7 clk7 vdd vss clock_buffer

* phase detection
xselect tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ref sel_out vdd vss phase_select
xtdc sel_out ref vtdc dither0 dither1 vdd vss q0 q1 q2 q3 q4 q5 q6 q7 tdc
xcounter tap0 tap4 ref ca0 ca1 ca2 ca3 ca4 cb0 cb1 cb2 cb3 cb4 vdd vss counter
xtap_load1 tap1 vdd vss counter_tap_load    $ the counter's input on the other six taps, so every tap sees the same load
xtap_load2 tap2 vdd vss counter_tap_load
xtap_load3 tap3 vdd vss counter_tap_load
xtap_load5 tap5 vdd vss counter_tap_load
xtap_load6 tap6 vdd vss counter_tap_load
xtap_load7 tap7 vdd vss counter_tap_load
xconverter ref en0 en1 en2 en3 vtdc vdd vss converter

* decoupling
xdecoupling vdd vss vdd_dco supply_decoupling

* wire loads
cw_ref ref vss 30f      $ 200 um of reference wire to four blocks
cw_tap0 tap0 vss 10f   $ 60 um from the ring to the selector
cw_tap1 tap1 vss 10f
cw_tap2 tap2 vss 10f
cw_tap3 tap3 vss 10f
cw_tap4 tap4 vss 10f
cw_tap5 tap5 vss 10f
cw_tap6 tap6 vss 10f
cw_tap7 tap7 vss 10f
cw_sel_out sel_out vss 2f  $ selector sits against the first tdc cell
cw_vtdc vtdc vss 10f     $ converter output strap to the chains
cw_sel0 sel0 vss 40f   $ 200 um from the logic
cw_sel1 sel1 vss 40f
cw_sel2 sel2 vss 40f
cw_sel3 sel3 vss 40f
cw_sel4 sel4 vss 40f
cw_sel5 sel5 vss 40f
cw_sel6 sel6 vss 40f
cw_sel7 sel7 vss 40f
cw_coarse0 coarse0 vss 40f
cw_coarse1 coarse1 vss 40f
cw_coarse2 coarse2 vss 40f
cw_coarse3 coarse3 vss 40f
cw_coarse4 coarse4 vss 40f
cw_coarse5 coarse5 vss 40f
cw_fine0 fine0 vss 40f
cw_fine1 fine1 vss 40f
cw_fine2 fine2 vss 40f
cw_fine3 fine3 vss 40f
cw_fine4 fine4 vss 40f
cw_fine5 fine5 vss 40f
cw_fine6 fine6 vss 40f
cw_fine7 fine7 vss 40f
cw_en0 en0 vss 40f
cw_en1 en1 vss 40f
cw_en2 en2 vss 40f
cw_en3 en3 vss 40f
cw_start start vss 40f
cw_dither0 dither0 vss 40f
cw_dither1 dither1 vss 40f
cw_q0 q0 vss 40f
cw_q1 q1 vss 40f
cw_q2 q2 vss 40f
cw_q3 q3 vss 40f
cw_q4 q4 vss 40f
cw_q5 q5 vss 40f
cw_q6 q6 vss 40f
cw_q7 q7 vss 40f
cw_ca0 ca0 vss 40f
cw_ca1 ca1 vss 40f
cw_ca2 ca2 vss 40f
cw_ca3 ca3 vss 40f
cw_ca4 ca4 vss 40f
cw_cb0 cb0 vss 40f
cw_cb1 cb1 vss 40f
cw_cb2 cb2 vss 40f
cw_cb3 cb3 vss 40f
cw_cb4 cb4 vss 40f
.ends obeclk_analog

* main and ring-to-substrate decoupling
* the vdd and vss bond wires with the 300 pF decoupling make a tank near 180 MHz with an impedance of about
* 2.8 ohm. the damping branch holds its peak impedance to 4.6 ohm from 15 and ends its ringing within about
* two cycles. a resistor in series with the whole decoupling damps as well, but lets the fast part of a
* converter event through to the pins and the clock buffers
.subckt supply_decoupling vdd vss vdd_dco
xdecap vss vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 m=1520   $ 300 pF of thin-oxide nfet (198 fF a device at 1.8 V), so the 2.3 pC that a converter event takes at the lowest vtdc sags vdd by 8 mV
xdamping vdd damping sky130_fd_pr__res_generic_po w=80 l=5   $ 3 ohm, about the tank's impedance
xdamping_cap vss damping vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 m=1520   $ 300 pF, as large as the decoupling, since a smaller branch damps less (7.8 ohm peak with 150 pF)

* the ring's deep n-well to the substrate, the only tie of the ring's domain to the main ground below the
* pins' inductance, as a linear capacitor like its junction to the p-well in the dco
csubstrate vss vdd_dco 3.5p   $ kit's dnw to substrate junction of 240 um square at 1.8 V (5.3 pF at 0 V)
.ends supply_decoupling
