converter testbench: vtdc against skip density, ripple at reference edges, event times and step, power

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
set num_threads=1
let step_worst = 0
let gate_high_worst = 10
let shortest_on = 1
let silent_runs = 0

* 300 pF takes microseconds to settle, so each density is run from 40 mV under and 40 mV over
* the estimate, and the settled vtdc is taken where the drift of the two runs crosses zero
foreach n 1 4 16
  foreach side 0 1
    alterparam num = $n
    alterparam side = $side
    reset
    tran 10p 180n 0 50p
    let vddv = v(vddc)[0]
    set vdd_value = "$&vddv"

    meas tran early avg v(vtdc) from=90n to=120n
    meas tran late avg v(vtdc) from=150n to=180n
    set mean_$side = "$&late"
    let drift = (late - early)/60n
    set drift_$side = "$&drift"

    * ripple at the rising reference edges of the last pattern
    let edges = vector(4)
    let k = 0
    while k < 4
      let te = 142.1n + k*10n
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
      let t0 = 132.6n + k*5n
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

    meas tran iconv avg i(vconv) from=140n to=180n
    let power_mw = -1000*iconv*vddv

    * break-before-make: the higher gate of each module never comes near an on level
    let gate_high = vector(4)
    let gate_high[0] = minimum((v(xconv.a1gc) + v(xconv.a1gd) + abs(v(xconv.a1gc) - v(xconv.a1gd)))/2)
    let gate_high[1] = minimum((v(xconv.a2gc) + v(xconv.a2gd) + abs(v(xconv.a2gc) - v(xconv.a2gd)))/2)
    let gate_high[2] = minimum((v(xconv.b1gc) + v(xconv.b1gd) + abs(v(xconv.b1gc) - v(xconv.b1gd)))/2)
    let gate_high[3] = minimum((v(xconv.b2gc) + v(xconv.b2gd) + abs(v(xconv.b2gc) - v(xconv.b2gd)))/2)
    let gate_high_min = minimum(gate_high)

    * switch on-times over the last 80 ns: a runt is any low gate pulse much shorter than a phase
    * a failed meas keeps its old value, so each search starts from a sentinel
    let half = vddv/2
    let shortest = 1
    foreach gate a1gc a1gd a2gc a2gd b1gc b1gd b2gc b2gd
      let k = 1
      let going = 1
      while going > 0
        let tdown = 0
        meas tran tdown when v(xconv.$gate)=$&half fall=$&k from=100n to=180n
        if tdown > 0
          let tup = 0
          meas tran tup when v(xconv.$gate)=$&half rise=1 from=$&tdown to=180n
          if tup > 0
            let width = tup - tdown
            if width < shortest
              let shortest = width
            end
            let k = k + 1
          else
            let going = 0
          end
        else
          let going = 0
        end
        if k > 20
          let going = 0
        end
      end
    end
    let shortest_ns = 1e9*shortest

    if step_mv > step_worst
      let step_worst = step_mv
    end
    if gate_high_min < gate_high_worst
      let gate_high_worst = gate_high_min
    end
    if shortest < shortest_on
      let shortest_on = shortest
    end
    if shortest = 1
      let silent_runs = silent_runs + 1
    end

    echo "run density $n/16 start $side: mean_v $&late drift_v_per_s $&drift ripple_mv $&ripple_mv step_mv $&step_mv power_mw $&power_mw gate_high_min_v $&gate_high_min shortest_on_ns $&shortest_ns"

    * event delays from the 50% points of the last reference edges, at full density
    if $n = 16
      if $side = 1
        foreach pair a b
          foreach edge 0 1
            let tedge = 162.1n - 5n*$edge
            let tlast = tedge + 4.5n
            let t1 = 1
            let t2 = 1
            meas tran t1 when v(xconv.{$pair}1gd)=$&half fall=1 from=$&tedge to=$&tlast
            meas tran t2 when v(xconv.{$pair}2gd)=$&half fall=1 from=$&tedge to=$&tlast
            if t2 < t1
              let t1 = t2
            end
            if t1 < 1
              let tevent = 1e9*(t1 - tedge)
              if $edge = 0
                echo "event_{$pair}_after_rise_ns = $&tevent"
              else
                echo "event_{$pair}_after_fall_ns = $&tevent"
              end
            end
          end
        end
      end
    end
    destroy all
  end

  let vsettled = $mean_0 - $drift_0*($mean_1 - $mean_0)/($drift_1 - $drift_0)
  let ratio = vsettled/$vdd_value
  echo "vtdc_over_vdd_{$n}of16 = $&ratio"
  echo "vtdc_{$n}of16_v = $&vsettled"
end

* the on-time is left out if in any run no switch ever turned on
let shortest_on_ns = 1e9*shortest_on
echo "step_max_mv = $&step_worst"
echo "gate_high_min_v = $&gate_high_worst"
if silent_runs = 0
  echo "shortest_switch_on_ns = $&shortest_on_ns"
end

* wall time of this run
shell bash $ROOT/benches/deck_minutes.sh
.endc

.end
