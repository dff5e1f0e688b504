* ring with its output buffers, selector, counter inputs and tap wires

vsupply vdd 0 {vdd}
vstart start 0 {vdd}
vc0 coarse0 0 0
vc1 coarse1 0 0
vc2 coarse2 0 0
vc3 coarse3 0 0
vc4 coarse4 0 0
vc5 coarse5 0 0
vf0 fine0 0 0
vf1 fine1 0 0
vf2 fine2 0 0
vf3 fine3 0 0
vf4 fine4 0 0
vf5 fine5 0 0
vf6 fine6 0 0
vf7 fine7 0 0

xdco p0 p1 p2 p3 p4 p5 p6 p7 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ start vdd 0 dco

* lane loads
* the clock devices of four samplers are lumped into one device of each type
.subckt model_ring_output in out vdd vss
xbuffer in out vdd vss clock_buffer
xtails vss out vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xresets vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire out vss 80f
.ends model_ring_output

xout0 p0 clk0 vdd 0 model_ring_output
xout1 p1 clk1 vdd 0 model_ring_output
xout2 p2 clk2 vdd 0 model_ring_output
xout3 p3 clk3 vdd 0 model_ring_output
xout4 p4 clk4 vdd 0 model_ring_output
xout5 p5 clk5 vdd 0 model_ring_output
xout6 p6 clk6 vdd 0 model_ring_output
xout7 p7 clk7 vdd 0 model_ring_output

* reference, 200 ps edges through 50 ohm, high for the first half of each period
vref ref_source 0 pulse(0 {vdd} 0 200p 200p 4.8n 10n)
rref ref_source ref 50
cw_ref ref 0 30f

* selection: tap k is selected in reference periods k, k + 8, ... from 1 ns after the rising edge
.subckt model_ring_select sel vdd delay=0
vsel source 0 pulse(0 {vdd} {delay} 100p 100p 9.9n 80n)
rsel source sel 50
cw_sel sel 0 40f
.ends model_ring_select
xsel0 sel0 vdd model_ring_select delay=1n
xsel1 sel1 vdd model_ring_select delay=11n
xsel2 sel2 vdd model_ring_select delay=21n
xsel3 sel3 vdd model_ring_select delay=31n
xsel4 sel4 vdd model_ring_select delay=41n
xsel5 sel5 vdd model_ring_select delay=51n
xsel6 sel6 vdd model_ring_select delay=61n
xsel7 sel7 vdd model_ring_select delay=71n

xselect tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ref selected vdd 0 phase_select
cw_selected selected 0 2f
* first tdc cell stand-in, a kit inverter as the dco bench uses
xfirst_cell selected 0 0 vdd vdd first_cell_out sky130_fd_sc_hd__inv_1

* counter inputs alone, its first inverter on each tap at the counter's sizes, because the
* whole counter would make every ring run three times slower. signoff drops the counter's own
* copy of that stage, which no cell uses.
xcount_a tap0 count_clock_a vdd 0 counter_inverter wn=0.52 wp=0.79
xcount_b tap4 count_clock_b vdd 0 counter_inverter wn=0.52 wp=0.79
cw_count_a count_clock_a 0 5f
cw_count_b count_clock_b 0 5f

cw_tap0 tap0 0 10f
cw_tap1 tap1 0 10f
cw_tap2 tap2 0 10f
cw_tap3 tap3 0 10f
cw_tap4 tap4 0 10f
cw_tap5 tap5 0 10f
cw_tap6 tap6 0 10f
cw_tap7 tap7 0 10f

.ic v(p0)=0 v(p4)={vdd} v(p5)={vdd} v(p1)=0 v(p2)=0 v(p6)={vdd} v(p7)={vdd} v(p3)=0
