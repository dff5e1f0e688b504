counter testbench: count differences from the slowest to the fastest band, sample margins, power

.param freq=625e6
.param period={1/freq}
.option method=trap

vdd vdd 0 {vdd}
vcnt vddc 0 {vdd}

* reference, 200 ps edges through 50 ohm, rising at 2.1 ns
vref refs 0 pulse(0 {vdd} 2n 200p 200p 4.8n 10n)
rref refs ref 50
cref ref 0 20f

* taps: kit inverters standing in for the ring's tap inverters. tap0 rises 0.2 ns before the
* first reference edge, so at 625 MHz the reference edge falls 0.2 ns from a tap0 or tap4 edge.
vtap0 t0s 0 pulse({vdd} 0 {1.87n - period} 60p 60p {period/2 - 60p} {period})
vtap4 t4s 0 pulse({vdd} 0 {1.87n - period/2} 60p 60p {period/2 - 60p} {period})
xtap0 t0s 0 0 vdd vdd tap0 sky130_fd_sc_hd__inv_2
xtap4 t4s 0 0 vdd vdd tap4 sky130_fd_sc_hd__inv_2
cwtap0 tap0 0 10f
cwtap4 tap4 0 10f

xcnt tap0 tap4 ref ca0 ca1 ca2 ca3 ca4 cb0 cb1 cb2 cb3 cb4 vddc 0 counter

* logic inputs
cla0 ca0 0 5f
cla1 ca1 0 5f
cla2 ca2 0 5f
cla3 ca3 0 5f
cla4 ca4 0 5f
clb0 cb0 0 5f
clb1 cb1 0 5f
clb2 cb2 0 5f
clb3 cb3 0 5f
clb4 cb4 0 5f

.control
set wr_singlescale
set wr_vecnames
save v(ref) v(tap0) v(tap4) v(vddc) i(vcnt)
save v(ca0) v(ca1) v(ca2) v(ca3) v(ca4) v(cb0) v(cb1) v(cb2) v(cb3) v(cb4)
save v(xcnt.clkc) v(xcnt.cn0) v(xcnt.cn1) v(xcnt.cn2) v(xcnt.cn3) v(xcnt.cn4) v(xcnt.sclka) v(xcnt.sclkb)
set num_threads=1

* the slowest band at ss, then the fastest bands at ss, tt and ff
foreach mhz 247 1000 1250 1600
  alterparam freq = {$mhz*1e6}
  reset
  tran 5p 100n 0 15p
  let vddv = v(vddc)[0]
  let per = 1/($mhz*1e6)

  * counts read twice after every rising reference edge from the third on, first once sample b
  * has had two and a half tap periods to follow it, then near the next edge. at the slowest
  * band the second read moves past that edge, still ahead of the next update.
  let first_read = 2.5*per + 0.5n
  if first_read < 6n
    let first_read = 6n
  end
  let second_read = 9.8n
  if first_read > 8.3n
    let second_read = first_read + 1.5n
  end
  let diffs_a = vector(6)
  let diffs_b = vector(6)
  let unstable = 0
  let weak = 0
  let k = 2
  while k < 9
    let sum_a = 0
    let sum_b = 0
    foreach late 0 1
      if $late = 0
        let ts = 2.1n + k*10n + first_read
      else
        let ts = 2.1n + k*10n + second_read
      end
      let cnt_a = 0
      let cnt_b = 0
      let weight = 1
      foreach bit 0 1 2 3 4
        meas tran va find v(ca$bit) at=$&ts
        meas tran vb find v(cb$bit) at=$&ts
        if va > vddv/2
          let cnt_a = cnt_a + weight
        end
        if vb > vddv/2
          let cnt_b = cnt_b + weight
        end
        if abs(va - vddv/2) < 0.4*vddv
          let weak = weak + 1
        end
        if abs(vb - vddv/2) < 0.4*vddv
          let weak = weak + 1
        end
        let weight = 2*weight
      end
      let sum_a = sum_a + cnt_a
      let sum_b = sum_b + cnt_b
    end
    if sum_a <> 2*cnt_a
      let unstable = unstable + 1
    end
    if sum_b <> 2*cnt_b
      let unstable = unstable + 1
    end
    if k > 2
      let da = cnt_a - prev_a
      let db = cnt_b - prev_b
      if da < 0
        let da = da + 32
      end
      if db < 0
        let db = db + 32
      end
      let diffs_a[k - 3] = da
      let diffs_b[k - 3] = db
    end
    let prev_a = cnt_a
    let prev_b = cnt_b
    let k = k + 1
  end

  * sample margins. hold runs from a sample clock edge to the next change of the count, and
  * setup from the end of the previous change, taken as the slowest ripple from bit 0 to the
  * last bit over 40 changes, so that every carry chain is seen. a failed meas keeps its old
  * value, so each search starts from a sentinel.
  let half = vddv/2
  let ripple = 0
  let m = 1
  while m <= 40
    let tchange = 0
    meas tran tchange when v(xcnt.cn0)=$&half cross=$&m from=30n to=95n
    if tchange > 0
      let tend = tchange + 0.9*per
      foreach bit 1 2 3 4
        let tlast = 0
        meas tran tlast when v(xcnt.cn$bit)=$&half cross=last from=$&tchange to=$&tend
        if tlast - tchange > ripple
          let ripple = tlast - tchange
        end
      end
    end
    let m = m + 1
  end
  let setup_a = 1
  let setup_b = 1
  let hold_a = 1
  let hold_b = 1
  let k = 1
  while k <= 10
    foreach side a b
      let tsample = 0
      meas tran tsample when v(xcnt.sclk$side)=$&half rise=$&k from=30n to=90n
      if tsample > 0
        let tafter = tsample + per
        let tnext = 1
        meas tran tnext when v(xcnt.cn0)=$&half cross=1 from=$&tsample to=$&tafter
        if tnext < 1
          if tnext - tsample < hold_$side
            let hold_$side = tnext - tsample
          end
          if per - (tnext - tsample) - ripple < setup_$side
            let setup_$side = per - (tnext - tsample) - ripple
          end
        end
      end
    end
    let k = k + 1
  end
  let ripple_ps = 1e12*ripple
  let setup_a_ps = 1e12*setup_a
  let setup_b_ps = 1e12*setup_b
  let hold_a_ps = 1e12*hold_a
  let hold_b_ps = 1e12*hold_b

  meas tran icnt avg i(vcnt) from=30n to=90n
  let power_mw = -1000*icnt*vddv

  * a difference is the tap0 edges of one reference period, the floor or the ceiling of the ratio
  let ratio = $mhz*1e6*10n
  let wrong = 0
  let k = 0
  while k < 6
    if abs(diffs_a[k] - ratio) >= 1
      let wrong = wrong + 1
    end
    if abs(diffs_b[k] - ratio) >= 1
      let wrong = wrong + 1
    end
    let k = k + 1
  end
  if abs(6*mean(diffs_a) - 6*ratio) > 1
    let wrong = wrong + 1
  end
  if abs(6*mean(diffs_b) - 6*ratio) > 1
    let wrong = wrong + 1
  end

  echo "count_a_differences_{$mhz}mhz $&diffs_a"
  echo "count_b_differences_{$mhz}mhz $&diffs_b"
  echo "count_errors_{$mhz}mhz = $&wrong"
  echo "unstable_samples_{$mhz}mhz = $&unstable"
  echo "weak_bits_{$mhz}mhz = $&weak"
  echo "count_ripple_{$mhz}mhz_ps = $&ripple_ps"
  echo "setup_a_{$mhz}mhz_ps = $&setup_a_ps"
  echo "hold_a_{$mhz}mhz_ps = $&hold_a_ps"
  echo "setup_b_{$mhz}mhz_ps = $&setup_b_ps"
  echo "hold_b_{$mhz}mhz_ps = $&hold_b_ps"
  echo "power_{$mhz}mhz_mw = $&power_mw"
  destroy all
end

* wall time of this run
shell bash $ROOT/benches/deck_minutes.sh
.endc

.end
