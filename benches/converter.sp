converter testbench: vtdc against skip density, ripple at reference edges, event step, power
* run from a folder whose header.spice holds the corner's models, .temp, .param vdd and the
* sky130_fd_sc_hd spice library:  ngspice -b /path/to/benches/converter.sp

.include header.spice
.include ../circuits/converter.spice

.param num=16
* start from the ideal switched conductance, 0.8 mS at full density
.param gload={1/20k + 1/60k}
.param side=1
.param vinit={vdd*0.8m*num/16/(0.8m*num/16 + gload) + (2*side - 1)*40m}
.option method=trap

vdd vdd 0 {vdd}
vconv vddc 0 {vdd}

* reference, 200 ps edges through 50 ohm
vref refs 0 pulse(0 {vdd} 2n 200p 200p 4.8n 10n)
rref refs ref 50
cref ref 0 20f

* skip pattern, first-order sigma-delta of num/16 over the four enables of each period
* the enables change 1 ns after the rising edge, as the logic's flops do, through kit buffers
.func slot(i) {4*floor((time - 3.1n)/10n) + i}
.func bit(i) {floor((slot(i) + 1)*num/16) - floor(slot(i)*num/16)}
ben0 e0 0 v={vdd*bit(0)}
ben1 e1 0 v={vdd*bit(1)}
ben2 e2 0 v={vdd*bit(2)}
ben3 e3 0 v={vdd*bit(3)}
re0 e0 f0 1k
re1 e1 f1 1k
re2 e2 f2 1k
re3 e3 f3 1k
cf0 f0 0 20f
cf1 f1 0 20f
cf2 f2 0 20f
cf3 f3 0 20f
xeb0 f0 0 0 vdd vdd en0 sky130_fd_sc_hd__buf_2
xeb1 f1 0 0 vdd vdd en1 sky130_fd_sc_hd__buf_2
xeb2 f2 0 0 vdd vdd en2 sky130_fd_sc_hd__buf_2
xeb3 f3 0 0 vdd vdd en3 sky130_fd_sc_hd__buf_2
cwen0 en0 0 30f
cwen1 en1 0 30f
cwen2 en2 0 30f
cwen3 en3 0 30f

xconv ref en0 en1 en2 en3 vtdc vddc 0 converter

* tdc stand-in: 20 kohm, and a small chain toggling at 625 MHz while ref is low
xrtdc vtdc 0 0 sky130_fd_pr__res_high_po_0p35 l=19
vtog togs 0 pulse(0 {vdd} 0 50p 50p 750p 1.6n)
xtog ref togs 0 0 vdd vdd tog sky130_fd_sc_hd__nor2_1
xc1 tog 0 0 vtdc vtdc c1 sky130_fd_sc_hd__inv_1
xc2 c1 0 0 vtdc vtdc c2 sky130_fd_sc_hd__inv_1
xc3 c2 0 0 vtdc vtdc c3 sky130_fd_sc_hd__inv_1
xc4 c3 0 0 vtdc vtdc c4 sky130_fd_sc_hd__inv_1

.ic v(vtdc)={vinit}

.control
set wr_singlescale
set wr_vecnames
save v(vtdc) v(ref) v(vddc) i(vconv) v(en0) v(en1) v(en2) v(en3)
save v(xconv.a1gc) v(xconv.a1gd) v(xconv.a2gc) v(xconv.a2gd)
save v(xconv.b1gc) v(xconv.b1gd) v(xconv.b2gc) v(xconv.b2gd)

* 300 pF takes microseconds to settle, so each density is run from 40 mV under and 40 mV over
* the estimate, and the settled vtdc is taken where the drift of the two runs crosses zero
foreach n 1 4 8 16
  foreach side 0 1
    alterparam num = $n
    alterparam side = $side
    reset
    tran 10p 320n 0 30p
    let vddv = v(vddc)[0]
    set vdd_value = "$&vddv"

    meas tran early avg v(vtdc) from=160n to=200n
    meas tran late avg v(vtdc) from=280n to=320n
    set mean_$side = "$&late"
    let drift = (late - early)/120n
    set drift_$side = "$&drift"

    * ripple at the rising reference edges of the last pattern
    let edges = vector(4)
    let k = 0
    while k < 4
      let te = 282.1n + k*10n
      meas tran vedge find v(vtdc) at=$&te
      let edges[k] = vedge
      let k = k + 1
    end
    let ripple_mv = 1000*(maximum(edges) - minimum(edges))

    * event step: rise over the three nanoseconds after each reference edge of the last
    * pattern, corrected by the load's fall over the next two event-free nanoseconds
    let step = 0
    let k = 0
    while k < 8
      let t0 = 272.6n + k*5n
      let t1 = t0 + 3n
      let t2 = t1 + 2n
      meas tran va find v(vtdc) at=$&t0
      meas tran vb find v(vtdc) at=$&t1
      meas tran vc find v(vtdc) at=$&t2
      let rise = vb - va + 1.5*(vb - vc)
      if rise > step
        let step = rise
      end
      let k = k + 1
    end
    let step_mv = 1000*step

    meas tran iconv avg i(vconv) from=280n to=320n
    let power_mw = -1000*iconv*vddv

    * break-before-make: the higher gate of each module never comes near an on level
    let gate_high = vector(4)
    let gate_high[0] = minimum((v(xconv.a1gc) + v(xconv.a1gd) + abs(v(xconv.a1gc) - v(xconv.a1gd)))/2)
    let gate_high[1] = minimum((v(xconv.a2gc) + v(xconv.a2gd) + abs(v(xconv.a2gc) - v(xconv.a2gd)))/2)
    let gate_high[2] = minimum((v(xconv.b1gc) + v(xconv.b1gd) + abs(v(xconv.b1gc) - v(xconv.b1gd)))/2)
    let gate_high[3] = minimum((v(xconv.b2gc) + v(xconv.b2gd) + abs(v(xconv.b2gc) - v(xconv.b2gd)))/2)
    let gate_high_min = minimum(gate_high)

    echo "run density $n/16 start $side: mean_v $&late drift_v_per_s $&drift ripple_mv $&ripple_mv step_mv $&step_mv power_mw $&power_mw gate_high_min_v $&gate_high_min"
    wrdata converter$n v(vtdc) v(ref) v(en0) v(en1) v(en2) v(en3) v(xconv.a1gd) v(xconv.a1gc) v(xconv.a2gd) v(xconv.a2gc) v(xconv.b1gd) v(xconv.b1gc) v(xconv.b2gd) v(xconv.b2gc) i(vconv)
    destroy all
  end

  let vsettled = $mean_0 - $drift_0*($mean_1 - $mean_0)/($drift_1 - $drift_0)
  let ratio = vsettled/$vdd_value
  echo "density $n/16 vtdc_v $&vsettled vtdc_over_vdd $&ratio"
end
.endc

.end
