* closed-loop harness: supplies, reference, logic in d_cosim, interface buffers and lane loads

* supplies: the analog top through the package from its two board sources, whose currents are its power.
* the logic, its interface buffers and the lane loads stay on vdig and the board ground, so the IP's own
* ground bounce reaches their inputs.
vana vdd_board 0 {vdd}
vana_dco vdd_dco_board 0 {vdd}
xpackage vdd_board vdd_dco_board vdd_a vss_a vdd_dco vss_dco package_network
vdig vdd_d 0 {vdd}

* TDC supply against the IP's own ground, for its spread
etdc_supply tdc_supply 0 vtdc vss_a 1

* reference: 200 ps edges through 50 Ohm
vref ref_source 0 pulse(0 {vdd} {ref_delay} 200p 200p 4.8n 10n)
rref ref_source ref_pad 50

vreset reset_level 0 pwl(0 0 {reset_release} 0 {reset_release+0.2n} {vdd})

* load clock for the register loader, its last pulse ending before the first reference edge
vload load_clock 0 pulse(0 {vdd} {load_start} 20p 20p {load_period/2-20p} {load_period} {load_edges})

xanalog ref_pad sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 en0 en1 en2 en3 start dither0 dither1 q0 q1 q2 q3 q4 q5 q6 q7 ca0 ca1 ca2 ca3 ca4 cb0 cb1 cb2 cb3 cb4 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 vtdc vdd_a vss_a vdd_dco vss_dco obeclk_analog

* lane loads
xload0 clk0 vdd_d 0 lane_clock_load
xload1 clk1 vdd_d 0 lane_clock_load
xload2 clk2 vdd_d 0 lane_clock_load
xload3 clk3 vdd_d 0 lane_clock_load
xload4 clk4 vdd_d 0 lane_clock_load
xload5 clk5 vdd_d 0 lane_clock_load
xload6 clk6 vdd_d 0 lane_clock_load
xload7 clk7 vdd_d 0 lane_clock_load

* logic
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
ainputs [load_clock ref_pad reset_level q7 q6 q5 q4 q3 q2 q1 q0 ca4 ca3 ca2 ca1 ca0 cb4 cb3 cb2 cb1 cb0] [dload dref drst dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 dca4 dca3 dca2 dca1 dca0 dcb4 dcb3 dcb2 dcb1 dcb0] to_digital
alogic [dload dref drst dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 dca4 dca3 dca2 dca1 dca0 dcb4 dcb3 dcb2 dcb1 dcb0] [dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0 dcoarse5 dcoarse4 dcoarse3 dcoarse2 dcoarse1 dcoarse0 dfine7 dfine6 dfine5 dfine4 dfine3 dfine2 dfine1 dfine0 den3 den2 den1 den0 ddither1 ddither0 dstart dlock] logic_model
aoutputs [dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0 dcoarse5 dcoarse4 dcoarse3 dcoarse2 dcoarse1 dcoarse0 dfine7 dfine6 dfine5 dfine4 dfine3 dfine2 dfine1 dfine0 den3 den2 den1 den0 ddither1 ddither0 dstart dlock] [sel7_raw sel6_raw sel5_raw sel4_raw sel3_raw sel2_raw sel1_raw sel0_raw coarse5_raw coarse4_raw coarse3_raw coarse2_raw coarse1_raw coarse0_raw fine7_raw fine6_raw fine5_raw fine4_raw fine3_raw fine2_raw fine1_raw fine0_raw en3_raw en2_raw en1_raw en0_raw dither1_raw dither0_raw start_raw lock] to_analog

* kit buffers from the logic to the blocks, the smallest where the line changes at most once a cycle
xdrive_sel7 sel7_raw 0 0 vdd_d vdd_d sel7 sky130_fd_sc_hd__buf_2
xdrive_sel6 sel6_raw 0 0 vdd_d vdd_d sel6 sky130_fd_sc_hd__buf_2
xdrive_sel5 sel5_raw 0 0 vdd_d vdd_d sel5 sky130_fd_sc_hd__buf_2
xdrive_sel4 sel4_raw 0 0 vdd_d vdd_d sel4 sky130_fd_sc_hd__buf_2
xdrive_sel3 sel3_raw 0 0 vdd_d vdd_d sel3 sky130_fd_sc_hd__buf_2
xdrive_sel2 sel2_raw 0 0 vdd_d vdd_d sel2 sky130_fd_sc_hd__buf_2
xdrive_sel1 sel1_raw 0 0 vdd_d vdd_d sel1 sky130_fd_sc_hd__buf_2
xdrive_sel0 sel0_raw 0 0 vdd_d vdd_d sel0 sky130_fd_sc_hd__buf_2
xdrive_coarse5 coarse5_raw 0 0 vdd_d vdd_d coarse5 sky130_fd_sc_hd__buf_1
xdrive_coarse4 coarse4_raw 0 0 vdd_d vdd_d coarse4 sky130_fd_sc_hd__buf_1
xdrive_coarse3 coarse3_raw 0 0 vdd_d vdd_d coarse3 sky130_fd_sc_hd__buf_1
xdrive_coarse2 coarse2_raw 0 0 vdd_d vdd_d coarse2 sky130_fd_sc_hd__buf_1
xdrive_coarse1 coarse1_raw 0 0 vdd_d vdd_d coarse1 sky130_fd_sc_hd__buf_1
xdrive_coarse0 coarse0_raw 0 0 vdd_d vdd_d coarse0 sky130_fd_sc_hd__buf_1
xdrive_fine7 fine7_raw 0 0 vdd_d vdd_d fine7 sky130_fd_sc_hd__buf_1
xdrive_fine6 fine6_raw 0 0 vdd_d vdd_d fine6 sky130_fd_sc_hd__buf_1
xdrive_fine5 fine5_raw 0 0 vdd_d vdd_d fine5 sky130_fd_sc_hd__buf_1
xdrive_fine4 fine4_raw 0 0 vdd_d vdd_d fine4 sky130_fd_sc_hd__buf_1
xdrive_fine3 fine3_raw 0 0 vdd_d vdd_d fine3 sky130_fd_sc_hd__buf_1
xdrive_fine2 fine2_raw 0 0 vdd_d vdd_d fine2 sky130_fd_sc_hd__buf_1
xdrive_fine1 fine1_raw 0 0 vdd_d vdd_d fine1 sky130_fd_sc_hd__buf_1
xdrive_fine0 fine0_raw 0 0 vdd_d vdd_d fine0 sky130_fd_sc_hd__buf_1
xdrive_en3 en3_raw 0 0 vdd_d vdd_d en3 sky130_fd_sc_hd__buf_2
xdrive_en2 en2_raw 0 0 vdd_d vdd_d en2 sky130_fd_sc_hd__buf_2
xdrive_en1 en1_raw 0 0 vdd_d vdd_d en1 sky130_fd_sc_hd__buf_2
xdrive_en0 en0_raw 0 0 vdd_d vdd_d en0 sky130_fd_sc_hd__buf_2
xdrive_dither1 dither1_raw 0 0 vdd_d vdd_d dither1 sky130_fd_sc_hd__buf_2
xdrive_dither0 dither0_raw 0 0 vdd_d vdd_d dither0 sky130_fd_sc_hd__buf_2
xdrive_start start_raw 0 0 vdd_d vdd_d start sky130_fd_sc_hd__buf_1

