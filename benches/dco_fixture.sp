* ring with its output buffers and selector, as placed in the analog top

* supply of the ring alone, through a sense source
vsense_dco vdd vdd_dco 0
xdco p0 p1 p2 p3 p4 p5 p6 p7 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ start vdd_dco 0 dco

* output buffers, each into the clock side of four lane samplers and 80 fF of wire
.subckt dco_bench_output in out vdd vss
xbuffer in out vdd vss clock_buffer
* four samplers' clock devices (a 1 um tail nmos and two 0.5 um reset pmos each)
* lumped into one device of each type, which halves the run time
xtails vss out vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xresets vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire out vss 80f
.ends dco_bench_output

xout0 p0 clk0 vdd 0 dco_bench_output
xout1 p1 clk1 vdd 0 dco_bench_output
xout2 p2 clk2 vdd 0 dco_bench_output
xout3 p3 clk3 vdd 0 dco_bench_output
xout4 p4 clk4 vdd 0 dco_bench_output
xout5 p5 clk5 vdd 0 dco_bench_output
xout6 p6 clk6 vdd 0 dco_bench_output
xout7 p7 clk7 vdd 0 dco_bench_output

* selector on the taps, its select sources in the deck
xselect tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ref selected vdd 0 phase_select
xfirst_cell selected 0 0 vdd vdd first_cell_out sky130_fd_sc_hd__inv_1
vref ref_source 0 pulse(0 {vdd} 0 200p 200p 4.8n 10n)
rref ref_source ref 50
cw_ref ref 0 30f
cw_sel0 sel0 0 40f
cw_sel1 sel1 0 40f
cw_sel2 sel2 0 40f
cw_sel3 sel3 0 40f
cw_sel4 sel4 0 40f
cw_sel5 sel5 0 40f
cw_sel6 sel6 0 40f
cw_sel7 sel7 0 40f

* tap wires to the selector, the counter's inputs in the deck
cw_tap0 tap0 0 10f
cw_tap1 tap1 0 10f
cw_tap2 tap2 0 10f
cw_tap3 tap3 0 10f
cw_tap4 tap4 0 10f
cw_tap5 tap5 0 10f
cw_tap6 tap6 0 10f
cw_tap7 tap7 0 10f
