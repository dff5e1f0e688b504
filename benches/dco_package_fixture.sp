* ring with its output buffers and selector, as placed in the analog top, fed through the package

* ring on its own pins, the other blocks on the main pins. the lane loads, selects and codes stay on the board
* supply and ground, as in the closed-loop decks.
xpackage vdd vdd_dco_board vdd_main vss_main vdd_dco vss_dco package_network
xdco p0 p1 p2 p3 p4 p5 p6 p7 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ start vdd_dco vss_dco dco

* output buffers, each into the clock side of four lane samplers and 80 fF of wire
.subckt dco_package_output in out vdd vss board
xbuffer in out vdd vss clock_buffer
xtails 0 out 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xresets board out board board sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire out 0 80f
.ends dco_package_output

xout0 p0 clk0 vdd_main vss_main vdd dco_package_output
xout1 p1 clk1 vdd_main vss_main vdd dco_package_output
xout2 p2 clk2 vdd_main vss_main vdd dco_package_output
xout3 p3 clk3 vdd_main vss_main vdd dco_package_output
xout4 p4 clk4 vdd_main vss_main vdd dco_package_output
xout5 p5 clk5 vdd_main vss_main vdd dco_package_output
xout6 p6 clk6 vdd_main vss_main vdd dco_package_output
xout7 p7 clk7 vdd_main vss_main vdd dco_package_output

* selector on the taps, its select sources in the deck
xselect tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ref selected vdd_main vss_main phase_select
xfirst_cell selected vss_main vss_main vdd_main vdd_main first_cell_out sky130_fd_sc_hd__inv_1
vref ref_source 0 pulse(0 {vdd} 0 200p 200p 4.8n 10n)
rref ref_source ref 50
cw_ref ref vss_main 30f
cw_sel0 sel0 vss_main 40f
cw_sel1 sel1 vss_main 40f
cw_sel2 sel2 vss_main 40f
cw_sel3 sel3 vss_main 40f
cw_sel4 sel4 vss_main 40f
cw_sel5 sel5 vss_main 40f
cw_sel6 sel6 vss_main 40f
cw_sel7 sel7 vss_main 40f

* tap wires to the selector, the counter's inputs in the deck
cw_tap0 tap0 vss_main 10f
cw_tap1 tap1 vss_main 10f
cw_tap2 tap2 vss_main 10f
cw_tap3 tap3 vss_main 10f
cw_tap4 tap4 vss_main 10f
cw_tap5 tap5 vss_main 10f
cw_tap6 tap6 vss_main 10f
cw_tap7 tap7 vss_main 10f
