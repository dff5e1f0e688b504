* selector and tdc on a held vtdc, tap 0 selected, for the step and the chain's current against vtdc

vblocks vdd 0 {vdd}
vchain vtdc 0 {vtdc_level}
vref ref_source 0 pulse(0 {vdd} 2n 200p 200p 4.8n 10n)
rref ref_source ref_pad 50
xreference ref_pad ref vdd 0 reference_buffer

* taps: 625 MHz phases 200 ps apart through kit inverters, tap 0 rising 3 ns before the sampling edge
.subckt loop_tap_source tap vdd delay=0
vphase phase 0 pulse({vdd} 0 {delay} 60p 60p 740p 1.6n)
xdrive phase 0 0 vdd vdd tap sky130_fd_sc_hd__inv_2
cw_tap tap 0 10f
.ends
xtap0 tap0 vdd loop_tap_source delay=0.1n
xtap1 tap1 vdd loop_tap_source delay=0.3n
xtap2 tap2 vdd loop_tap_source delay=0.5n
xtap3 tap3 vdd loop_tap_source delay=0.7n
xtap4 tap4 vdd loop_tap_source delay=0.9n
xtap5 tap5 vdd loop_tap_source delay=1.1n
xtap6 tap6 vdd loop_tap_source delay=1.3n
xtap7 tap7 vdd loop_tap_source delay=1.5n

vsel_on sel_on 0 {vdd}
xsel0 sel_on 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_2
cw_sel0 sel0 0 40f
xselect tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 sel0 0 0 0 0 0 0 0 ref sel_out vdd 0 phase_select
cw_sel_out sel_out 0 2f
xtdc sel_out ref vtdc 0 0 vdd 0 q0 q1 q2 q3 q4 q5 q6 q7 tdc

* logic inputs and their wires on the outputs
.subckt loop_q_load q vdd
xin q 0 0 vdd vdd out sky130_fd_sc_hd__buf_1
cw_q q 0 40f
.ends
xq0 q0 vdd loop_q_load
xq1 q1 vdd loop_q_load
xq2 q2 vdd loop_q_load
xq3 q3 vdd loop_q_load
xq4 q4 vdd loop_q_load
xq5 q5 vdd loop_q_load
xq6 q6 vdd loop_q_load
xq7 q7 vdd loop_q_load
