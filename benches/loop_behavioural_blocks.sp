* behavioural stand-ins for the analog blocks, same ports as the cells

.model block_to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model block_to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.model cell_delay d_buffer(rise_delay=100p fall_delay=100p input_load=0)
.model sample_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
.model toggle_flop d_tff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)

* ring: period linear in band and fine code, phase kept against 625 MHz for precision
.subckt dco_behavioural p0 p1 p2 p3 p4 p5 p6 p7 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 start vdd vss
.param period_zero=833p band_step=30p fine_step=0.256p nominal=625meg
bcode band 0 v = u(v(coarse0)-0.9) + 2*u(v(coarse1)-0.9) + 4*u(v(coarse2)-0.9) + 8*u(v(coarse3)-0.9)
+ + 16*u(v(coarse4)-0.9) + 32*u(v(coarse5)-0.9)
bfine finecode 0 v = u(v(fine0)-0.9) + 2*u(v(fine1)-0.9) + 4*u(v(fine2)-0.9) + 8*u(v(fine3)-0.9)
+ + 16*u(v(fine4)-0.9) + 32*u(v(fine5)-0.9) + 64*u(v(fine6)-0.9) + 128*u(v(fine7)-0.9)
bfreq offset 0 i = -u(time - 1p) * (u(v(start)-0.9) / (period_zero + band_step*v(band) + fine_step*v(finecode)) - nominal)
cphase offset 0 1 ic=0
rphase offset 0 1e12
bp0 p0 vss v = 0.9*(1 + tanh(3*sin(6.28318531*(v(offset) + nominal*time - 0/8))))
bp1 p1 vss v = 0.9*(1 + tanh(3*sin(6.28318531*(v(offset) + nominal*time - 1/8))))
bp2 p2 vss v = 0.9*(1 + tanh(3*sin(6.28318531*(v(offset) + nominal*time - 2/8))))
bp3 p3 vss v = 0.9*(1 + tanh(3*sin(6.28318531*(v(offset) + nominal*time - 3/8))))
bp4 p4 vss v = 0.9*(1 + tanh(3*sin(6.28318531*(v(offset) + nominal*time - 4/8))))
bp5 p5 vss v = 0.9*(1 + tanh(3*sin(6.28318531*(v(offset) + nominal*time - 5/8))))
bp6 p6 vss v = 0.9*(1 + tanh(3*sin(6.28318531*(v(offset) + nominal*time - 6/8))))
bp7 p7 vss v = 0.9*(1 + tanh(3*sin(6.28318531*(v(offset) + nominal*time - 7/8))))
rt0 p0 tap0 1
rt1 p1 tap1 1
rt2 p2 tap2 1
rt3 p3 tap3 1
rt4 p4 tap4 1
rt5 p5 tap5 1
rt6 p6 tap6 1
rt7 p7 tap7 1
ct0 tap0 vss 1f
ct1 tap1 vss 1f
ct2 tap2 vss 1f
ct3 tap3 vss 1f
ct4 tap4 vss 1f
ct5 tap5 vss 1f
ct6 tap6 vss 1f
ct7 tap7 vss 1f
.ends

.subckt clock_buffer_behavioural in out vdd vss
bout out vss v = v(in)
.ends

* selected tap passed while ref is low
.subckt phase_select_behavioural tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ref out vdd vss
bout out vss v = 1.8 * u(0.9 - v(ref)) * (u(v(sel0)-0.9)*u(v(tap0)-0.9) + u(v(sel1)-0.9)*u(v(tap1)-0.9)
+ + u(v(sel2)-0.9)*u(v(tap2)-0.9) + u(v(sel3)-0.9)*u(v(tap3)-0.9) + u(v(sel4)-0.9)*u(v(tap4)-0.9)
+ + u(v(sel5)-0.9)*u(v(tap5)-0.9) + u(v(sel6)-0.9)*u(v(tap6)-0.9) + u(v(sel7)-0.9)*u(v(tap7)-0.9))
.ends

* ideal 100 ps delay line sampled on the rising reference edge
.subckt tdc_behavioural start ref vtdc dither0 dither1 vdd vss q0 q1 q2 q3 q4 q5 q6 q7
abridge [start ref] [d0 clk] block_to_digital
a1 d0 d1 cell_delay
a2 d1 d2 cell_delay
a3 d2 d3 cell_delay
a4 d3 d4 cell_delay
a5 d4 d5 cell_delay
a6 d5 d6 cell_delay
a7 d6 d7 cell_delay
a8 d7 d8 cell_delay
as0 d1 clk null null s0 null sample_flop
as1 d2 clk null null s1 null sample_flop
as2 d3 clk null null s2 null sample_flop
as3 d4 clk null null s3 null sample_flop
as4 d5 clk null null s4 null sample_flop
as5 d6 clk null null s5 null sample_flop
as6 d7 clk null null s6 null sample_flop
as7 d8 clk null null s7 null sample_flop
aout [s0 s1 s2 s3 s4 s5 s6 s7] [q0 q1 q2 q3 q4 q5 q6 q7] block_to_analog
rload vtdc vss 24k
.ends

* count on tap0 rising, each sample one plus the tap0 rising edges before its retiming edge, as the
* transistor counter. the count settles 150 ps after the edge, so a sample taken on tap0 sees the old count.
.model count_flop d_tff(clk_delay=150p set_delay=10p reset_delay=10p ic=0 rise_delay=1p fall_delay=1p)
.subckt counter_behavioural tap0 tap4 ref ca0 ca1 ca2 ca3 ca4 cb0 cb1 cb2 cb3 cb4 vdd vss
abridge [tap0 tap4 ref] [t0 t4 r] block_to_digital
aone one_hi hold_high
.model hold_high d_pullup(load=0)
ab0 one_hi t0 null null b0 nb0 count_flop
ab1 one_hi nb0 null null b1 nb1 toggle_flop
ab2 one_hi nb1 null null b2 nb2 toggle_flop
ab3 one_hi nb2 null null b3 nb3 toggle_flop
ab4 one_hi nb3 null null b4 nb4 toggle_flop
ara1 r t0 null null ra1 null sample_flop
ara2 ra1 t0 null null ra2 null sample_flop
arb1 r t4 null null rb1 null sample_flop
arb2 rb1 t4 null null rb2 null sample_flop
aa0 b0 ra2 null null a0 null sample_flop
aa1 b1 ra2 null null a1 null sample_flop
aa2 b2 ra2 null null a2 null sample_flop
aa3 b3 ra2 null null a3 null sample_flop
aa4 b4 ra2 null null a4 null sample_flop
ac0 b0 rb2 null null c0 null sample_flop
ac1 b1 rb2 null null c1 null sample_flop
ac2 b2 rb2 null null c2 null sample_flop
ac3 b3 rb2 null null c3 null sample_flop
ac4 b4 rb2 null null c4 null sample_flop
aout [a0 a1 a2 a3 a4 c0 c1 c2 c3 c4] [ca0 ca1 ca2 ca3 ca4 cb0 cb1 cb2 cb3 cb4] block_to_analog
.ends

* ring fitted at the bench's corner: period piecewise linear in fine code through five points of the
* fitted band and linear in band beside it, scaled by the ring's own supply about the one it was fitted on,
* every node and tap at its own measured phase and edge time
.subckt dco_fitted p0 p1 p2 p3 p4 p5 p6 p7 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 start vdd vss
.param nominal={1/period_f128}
.param tap_k_rise={1.386/(6.28318531*nominal*tap_rise)} tap_k_fall={1.386/(6.28318531*nominal*tap_fall)}
.param node_k_rise={1.386/(6.28318531*nominal*node_rise)} node_k_fall={1.386/(6.28318531*nominal*node_fall)}
bcode band 0 v = u(v(coarse0)-0.5*v(vdd)) + 2*u(v(coarse1)-0.5*v(vdd)) + 4*u(v(coarse2)-0.5*v(vdd))
+ + 8*u(v(coarse3)-0.5*v(vdd)) + 16*u(v(coarse4)-0.5*v(vdd)) + 32*u(v(coarse5)-0.5*v(vdd))
bfine finecode 0 v = u(v(fine0)-0.5*v(vdd)) + 2*u(v(fine1)-0.5*v(vdd)) + 4*u(v(fine2)-0.5*v(vdd))
+ + 8*u(v(fine3)-0.5*v(vdd)) + 16*u(v(fine4)-0.5*v(vdd)) + 32*u(v(fine5)-0.5*v(vdd))
+ + 64*u(v(fine6)-0.5*v(vdd)) + 128*u(v(fine7)-0.5*v(vdd))
bperiod period 0 v = pwl(v(finecode), 0, period_f0, 64, period_f64, 128, period_f128, 192, period_f192,
+ 255, period_f255) + (v(band) - fit_band)*(v(band) < fit_band ? band_step_down : band_step_up)
bscaled scaled_period 0 v = v(period)*(1 - supply_sensitivity*(v(vdd, vss) - supply_fit))

* Phase kept against the nominal frequency for precision, and held while start is low. The codes, period and
* phase are held against the board ground, since against vss they would take on the package's ground bounce.
bfreq offset 0 i = -u(time - 1p)*(u(v(start) - 0.5*v(vdd))/v(scaled_period) - nominal)
cphase offset 0 1 ic=0
rphase offset 0 1e12
bcycle cycle 0 v = v(offset) + nominal*time

* Nodes and taps are driven against the board ground from vss, so the fitted ring draws no current through the
* package's pins. Returned through vss_dco, a die node of a few fF, it lengthened the tt settling run from 49,600 to
* 76,600 time points.
bp0 p0 0 v = v(vss) + edge(v(cycle) - phase_p0, node_k_rise, node_k_fall)*v(vdd, vss)
bp1 p1 0 v = v(vss) + edge(v(cycle) - phase_p1, node_k_rise, node_k_fall)*v(vdd, vss)
bp2 p2 0 v = v(vss) + edge(v(cycle) - phase_p2, node_k_rise, node_k_fall)*v(vdd, vss)
bp3 p3 0 v = v(vss) + edge(v(cycle) - phase_p3, node_k_rise, node_k_fall)*v(vdd, vss)
bp4 p4 0 v = v(vss) + edge(v(cycle) - phase_p4, node_k_rise, node_k_fall)*v(vdd, vss)
bp5 p5 0 v = v(vss) + edge(v(cycle) - phase_p5, node_k_rise, node_k_fall)*v(vdd, vss)
bp6 p6 0 v = v(vss) + edge(v(cycle) - phase_p6, node_k_rise, node_k_fall)*v(vdd, vss)
bp7 p7 0 v = v(vss) + edge(v(cycle) - phase_p7, node_k_rise, node_k_fall)*v(vdd, vss)
bt0 tap0_drive 0 v = v(vss) + edge(v(cycle) - phase_tap0, tap_k_rise, tap_k_fall)*v(vdd, vss)
bt1 tap1_drive 0 v = v(vss) + edge(v(cycle) - phase_tap1, tap_k_rise, tap_k_fall)*v(vdd, vss)
bt2 tap2_drive 0 v = v(vss) + edge(v(cycle) - phase_tap2, tap_k_rise, tap_k_fall)*v(vdd, vss)
bt3 tap3_drive 0 v = v(vss) + edge(v(cycle) - phase_tap3, tap_k_rise, tap_k_fall)*v(vdd, vss)
bt4 tap4_drive 0 v = v(vss) + edge(v(cycle) - phase_tap4, tap_k_rise, tap_k_fall)*v(vdd, vss)
bt5 tap5_drive 0 v = v(vss) + edge(v(cycle) - phase_tap5, tap_k_rise, tap_k_fall)*v(vdd, vss)
bt6 tap6_drive 0 v = v(vss) + edge(v(cycle) - phase_tap6, tap_k_rise, tap_k_fall)*v(vdd, vss)
bt7 tap7_drive 0 v = v(vss) + edge(v(cycle) - phase_tap7, tap_k_rise, tap_k_fall)*v(vdd, vss)
rt0 tap0_drive tap0 1
rt1 tap1_drive tap1 1
rt2 tap2_drive tap2 1
rt3 tap3_drive tap3 1
rt4 tap4_drive tap4 1
rt5 tap5_drive tap5 1
rt6 tap6_drive tap6 1
rt7 tap7_drive tap7 1
.ends

* rising crossing at a whole cycle, 20 to 80% in 1.386/(2 pi f k) for the rising and falling k
.func edge(x, krise, kfall) {0.5*(1 + tanh((0.5*(krise + kfall) + 0.5*(krise - kfall)*cos(6.28318531*x))*sin(6.28318531*x)))}

.subckt converter_behavioural ref en0 en1 en2 en3 vtdc vdd vss
bout vtdc vss v = 1.2
.ends
