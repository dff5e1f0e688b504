tdc testbench: chain step with the converter supplying vtdc at one skip density

.include @HEADER@
.include @NETLIST@

.param num=@NUM@
.param den=@DEN@
.param vinit=@VINIT@
.option method=trap

vdd vdd 0 {vdd}

* reference, 200 ps edges through 50 ohm, and its buffer as in the analog top
vref ref_source 0 pulse(0 {vdd} 2n 200p 200p 4.8n 10n)
rref ref_source ref_pad 50
xrefn1 ref_b ref_pad 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefp1 ref_b ref_pad vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefn2 ref ref_b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefp2 ref ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_ref ref 0 30f

* taps: eight 625 MHz phases 200 ps apart through kit inverters
.subckt tap_source tap vdd delay=0
vphase phase 0 pulse({vdd} 0 {delay} 60p 60p 740p 1.6n)
xdrive phase 0 0 vdd vdd tap sky130_fd_sc_hd__inv_2
cw_tap tap 0 10f
.ends
xtap0 tap0 vdd tap_source delay=0.1n
xtap1 tap1 vdd tap_source delay=0.3n
xtap2 tap2 vdd tap_source delay=0.5n
xtap3 tap3 vdd tap_source delay=0.7n
xtap4 tap4 vdd tap_source delay=0.9n
xtap5 tap5 vdd tap_source delay=1.1n
xtap6 tap6 vdd tap_source delay=1.3n
xtap7 tap7 vdd tap_source delay=1.5n

* select tap0
vsel_on sel_on 0 {vdd}
vsel_off sel_off 0 0
xsel0 sel_on 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_2
xsel1 sel_off 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_2
xsel2 sel_off 0 0 vdd vdd sel2 sky130_fd_sc_hd__buf_2
xsel3 sel_off 0 0 vdd vdd sel3 sky130_fd_sc_hd__buf_2
xsel4 sel_off 0 0 vdd vdd sel4 sky130_fd_sc_hd__buf_2
xsel5 sel_off 0 0 vdd vdd sel5 sky130_fd_sc_hd__buf_2
xsel6 sel_off 0 0 vdd vdd sel6 sky130_fd_sc_hd__buf_2
xsel7 sel_off 0 0 vdd vdd sel7 sky130_fd_sc_hd__buf_2

* skip pattern: first-order sigma-delta of num/den over the four enables of each period,
* changing 1 ns after the rising reference edge, through kit buffers
.func slot(i) {4*floor((time - 3.1n)/10n) + i}
.func bit(i) {floor((slot(i) + 1)*num/den) - floor(slot(i)*num/den)}
ben0 pattern0 0 v={vdd*bit(0)}
ben1 pattern1 0 v={vdd*bit(1)}
ben2 pattern2 0 v={vdd*bit(2)}
ben3 pattern3 0 v={vdd*bit(3)}
rpattern0 pattern0 edge0 1k
rpattern1 pattern1 edge1 1k
rpattern2 pattern2 edge2 1k
rpattern3 pattern3 edge3 1k
cpattern0 edge0 0 20f
cpattern1 edge1 0 20f
cpattern2 edge2 0 20f
cpattern3 edge3 0 20f
xen0 edge0 0 0 vdd vdd en0 sky130_fd_sc_hd__buf_2
xen1 edge1 0 0 vdd vdd en1 sky130_fd_sc_hd__buf_2
xen2 edge2 0 0 vdd vdd en2 sky130_fd_sc_hd__buf_2
xen3 edge3 0 0 vdd vdd en3 sky130_fd_sc_hd__buf_2
cw_en0 en0 0 30f
cw_en1 en1 0 30f
cw_en2 en2 0 30f
cw_en3 en3 0 30f

* dither code held at zero through kit buffers
xdither0 0 0 0 vdd vdd dither0 sky130_fd_sc_hd__buf_2
xdither1 0 0 0 vdd vdd dither1 sky130_fd_sc_hd__buf_2
cw_dither0 dither0 0 40f
cw_dither1 dither1 0 40f

* blocks
xconverter ref en0 en1 en2 en3 vtdc vdd 0 converter
cw_vtdc vtdc 0 10f
xselect tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ref start vdd 0 phase_select
cw_start start 0 2f
xtdc start ref vtdc dither0 dither1 vdd 0 q0 q1 q2 q3 q4 q5 q6 q7 tdc

* q loads: logic input and wire
.subckt q_load q vdd
xin q 0 0 vdd vdd out sky130_fd_sc_hd__buf_1
cw_q q 0 5f
.ends
xq0 q0 vdd q_load
xq1 q1 vdd q_load
xq2 q2 vdd q_load
xq3 q3 vdd q_load
xq4 q4 vdd q_load
xq5 q5 vdd q_load
xq6 q6 vdd q_load
xq7 q7 vdd q_load

.ic v(vtdc)={vinit}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(tap0) v(vtdc) v(xconverter.sa) v(xconverter.sb)
+ v(xtdc.a0) v(xtdc.a1) v(xtdc.a2) v(xtdc.a3) v(xtdc.a4) v(xtdc.a5) v(xtdc.a6) v(xtdc.a7)
+ v(xtdc.b0) v(xtdc.b1) v(xtdc.b2) v(xtdc.b3) v(xtdc.b4) v(xtdc.b5) v(xtdc.b6) v(xtdc.b7)
tran 10p @TSTOP@ 0 30p
wrdata @RECORD@ v(ref) v(tap0) v(vtdc) v(xconverter.sa) v(xconverter.sb)
+ v(xtdc.a0) v(xtdc.a1) v(xtdc.a2) v(xtdc.a3) v(xtdc.a4) v(xtdc.a5) v(xtdc.a6) v(xtdc.a7)
+ v(xtdc.b0) v(xtdc.b1) v(xtdc.b2) v(xtdc.b3) v(xtdc.b4) v(xtdc.b5) v(xtdc.b6) v(xtdc.b7)
.endc

.end
