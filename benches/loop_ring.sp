* ring with its buffers, lane loads and selector, as placed in the analog top

vring vdd_ring 0 {vdd}
vblocks vdd 0 {vdd}
vref ref_source 0 pulse(0 {vdd} 2n 200p 200p 4.8n 10n)
rref ref_source ref_pad 50
xreference ref_pad ref vdd 0 reference_buffer

xdco p0 p1 p2 p3 p4 p5 p6 p7 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ start vdd_ring 0 dco
vstart start 0 {vdd}

xbuf0 p0 clk0 vdd 0 clock_buffer
xbuf1 p1 clk1 vdd 0 clock_buffer
xbuf2 p2 clk2 vdd 0 clock_buffer
xbuf3 p3 clk3 vdd 0 clock_buffer
xbuf4 p4 clk4 vdd 0 clock_buffer
xbuf5 p5 clk5 vdd 0 clock_buffer
xbuf6 p6 clk6 vdd 0 clock_buffer
xbuf7 p7 clk7 vdd 0 clock_buffer
xload0 clk0 vdd 0 lane_clock_load
xload1 clk1 vdd 0 lane_clock_load
xload2 clk2 vdd 0 lane_clock_load
xload3 clk3 vdd 0 lane_clock_load
xload4 clk4 vdd 0 lane_clock_load
xload5 clk5 vdd 0 lane_clock_load
xload6 clk6 vdd 0 lane_clock_load
xload7 clk7 vdd 0 lane_clock_load

* selector with every gate shut, loaded by the first tdc cell
xselect tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 0 0 0 0 0 0 0 ref sel_out vdd 0 phase_select
xfirst_cell sel_out 0 0 vdd vdd first_cell_out sky130_fd_sc_hd__inv_1
cw_sel_out sel_out 0 2f

cw_tap0 tap0 0 10f
cw_tap1 tap1 0 10f
cw_tap2 tap2 0 10f
cw_tap3 tap3 0 10f
cw_tap4 tap4 0 10f
cw_tap5 tap5 0 10f
cw_tap6 tap6 0 10f
cw_tap7 tap7 0 10f

.ic v(p0)=0 v(p4)={vdd} v(p5)={vdd} v(p1)=0 v(p2)=0 v(p6)={vdd} v(p7)={vdd} v(p3)=0
