tdc decode testbench: q code against the delay from the selected tap edge to the reference edge
* run by hand from a folder whose header.spice holds the corner's models, .temp, .param vdd and
* the sky130_fd_sc_hd spice library:  ngspice -b /path/to/benches/tdc_decode.sp
* The reference period is 10.025 ns, so the tap edge slides 425 ps (17 steps of 25 ps) a period
* and 64 periods visit every 25 ps step of the 1.6 ns tap period once.

.include header.spice
.include ../circuits/phase_select.spice
.include ../circuits/tdc.spice
.include ../circuits/converter.spice

* skip density and settled vtdc from the tdc bench at tt, 27 C
.param num=42
.param den=256
.param vinit=1.15
.param period=10.025n
.option method=trap

vdd vdd 0 {vdd}

* reference, 200 ps edges through 50 ohm, and its buffer as in the analog top
vref ref_source 0 pulse(0 {vdd} 2n 200p 200p {period/2 - 200p} {period})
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
.func slot(i) {4*floor((time - 3.1n)/period) + i}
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

* blocks
xconverter ref en0 en1 en2 en3 vtdc vdd 0 converter
cw_vtdc vtdc 0 10f
xselect tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ref start vdd 0 phase_select
cw_start start 0 2f
xtdc start ref vtdc 0 0 vdd 0 q0 q1 q2 q3 q4 q5 q6 q7 tdc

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
tran 10p 655n 0 30p

let half = v(vdd)[0]/2
let dxy = abs(v(xtdc.xbit0.x) - v(xtdc.xbit0.y))
meas tran tap_first when v(tap0)=$&half rise=1
meas tran ref_first when v(ref)=$&half rise=1
meas tran vtdc_mean avg v(vtdc) from=12n to=655n
echo "vtdc_mean_v $&vtdc_mean"
echo "delay_ps q0..q7 leading_ones leading_zeros unsteady"
let margin_min = 1
let cycle = 1
while cycle lt 65
  let t_ref = ref_first + cycle*10.025n
  let t_tap = tap_first + floor((t_ref - tap_first)/1.6n)*1.6n
  let delay = 1e12*(t_ref - t_tap)

  * code at the falling edge, and the bits that differ 0.5 ns after the rising edge or just
  * before the next one
  let t_fall = t_ref + 5n
  let t_early = t_ref + 0.5n
  let t_late = t_ref + 10n
  set bits = ""
  let ones = 0
  let zeros = 0
  let leading = 1
  let leading_zero = 1
  let unsteady = 0
  foreach bit q0 q1 q2 q3 q4 q5 q6 q7
    meas tran level find v($bit) at=$&t_fall
    meas tran level_early find v($bit) at=$&t_early
    meas tran level_late find v($bit) at=$&t_late
    let value = level gt half
    if (level_early gt half) ne value
      let unsteady = unsteady + 1
    end
    if (level_late gt half) ne value
      let unsteady = unsteady + 1
    end
    if value eq 1
      if leading eq 1
        let ones = ones + 1
      end
      let leading_zero = 0
    else
      let leading = 0
      if leading_zero eq 1
        let zeros = zeros + 1
      end
    end
    set bits = "$bits$&value"
  end
  echo "ROW $&delay $bits $&ones $&zeros $&unsteady"

  * closing margin: when start is high at the sampling clock, the falling front that closing
  * makes must reach cell 0 after the first sampler has decided
  let t_before = t_ref - 1n
  meas tran t_clock when v(xtdc.clk)=$&half rise=1 td=$&t_before
  meas tran start_level find v(start) at=$&t_clock
  if start_level gt half
    meas tran t_close when v(start)=$&half fall=1 td=$&t_clock
    meas tran t_front when v(xtdc.b0)=v(xtdc.a0) fall=1 td=$&t_close
    meas tran t_decide when dxy=$&half rise=1 td=$&t_clock
    let margin = t_front - t_decide
    let decide_ps = 1e12*(t_decide - t_clock)
    let close_ps = 1e12*(t_close - t_clock)
    let front_ps = 1e12*(t_front - t_clock)
    let margin_ps = 1e12*margin
    echo "MARGIN $&delay decide_after_clock_ps $&decide_ps start_fall_after_clock_ps $&close_ps front_after_clock_ps $&front_ps margin_ps $&margin_ps"
    if margin lt margin_min
      let margin_min = margin
    end
  end
  let cycle = cycle + 1
end
let margin_min_ps = 1e12*margin_min
echo "closing_margin_min_ps $&margin_min_ps"
.endc

.end
