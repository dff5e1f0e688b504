probe bench: a carry pair near 625 MHz switched for one and two reference cycles as the band probe does

.option method=trap
.csparam supply = {vdd}
.include $ROOT/benches/dco_fixture.sp

vsupply vdd 0 {vdd}
vstart start 0 {vdd}

* Codes as the logic drives them. Each line moves from its held level to its probe level while the window is
* high, 0.7 ns after the reference edges at 10 and 50 ns (the logic's clock to output), with 100 ps edges, and
* reaches the ring through a kit buffer. The window's edges are the probes' only breakpoints, so a run whose
* probe levels equal its held levels has the same time points as the probe run.
vwindow window 0 pwl(0 0 10.7n 0 10.8n 1 20.7n 1 20.8n 0 50.7n 0 50.8n 1 70.7n 1 70.8n 0)
vhc0 held_coarse0 0 0
vpc0 probe_coarse0 0 0
bc0 coarse0_raw 0 v = v(held_coarse0) + (v(probe_coarse0) - v(held_coarse0))*v(window)
xdrive_coarse0 coarse0_raw 0 0 vdd vdd coarse0 sky130_fd_sc_hd__buf_1
vhc1 held_coarse1 0 0
vpc1 probe_coarse1 0 0
bc1 coarse1_raw 0 v = v(held_coarse1) + (v(probe_coarse1) - v(held_coarse1))*v(window)
xdrive_coarse1 coarse1_raw 0 0 vdd vdd coarse1 sky130_fd_sc_hd__buf_1
vhc2 held_coarse2 0 0
vpc2 probe_coarse2 0 0
bc2 coarse2_raw 0 v = v(held_coarse2) + (v(probe_coarse2) - v(held_coarse2))*v(window)
xdrive_coarse2 coarse2_raw 0 0 vdd vdd coarse2 sky130_fd_sc_hd__buf_1
vhc3 held_coarse3 0 0
vpc3 probe_coarse3 0 0
bc3 coarse3_raw 0 v = v(held_coarse3) + (v(probe_coarse3) - v(held_coarse3))*v(window)
xdrive_coarse3 coarse3_raw 0 0 vdd vdd coarse3 sky130_fd_sc_hd__buf_1
vhc4 held_coarse4 0 0
vpc4 probe_coarse4 0 0
bc4 coarse4_raw 0 v = v(held_coarse4) + (v(probe_coarse4) - v(held_coarse4))*v(window)
xdrive_coarse4 coarse4_raw 0 0 vdd vdd coarse4 sky130_fd_sc_hd__buf_1
vhc5 held_coarse5 0 0
vpc5 probe_coarse5 0 0
bc5 coarse5_raw 0 v = v(held_coarse5) + (v(probe_coarse5) - v(held_coarse5))*v(window)
xdrive_coarse5 coarse5_raw 0 0 vdd vdd coarse5 sky130_fd_sc_hd__buf_1
vhf0 held_fine0 0 0
vpf0 probe_fine0 0 0
bf0 fine0_raw 0 v = v(held_fine0) + (v(probe_fine0) - v(held_fine0))*v(window)
xdrive_fine0 fine0_raw 0 0 vdd vdd fine0 sky130_fd_sc_hd__buf_1
vhf1 held_fine1 0 0
vpf1 probe_fine1 0 0
bf1 fine1_raw 0 v = v(held_fine1) + (v(probe_fine1) - v(held_fine1))*v(window)
xdrive_fine1 fine1_raw 0 0 vdd vdd fine1 sky130_fd_sc_hd__buf_1
vhf2 held_fine2 0 0
vpf2 probe_fine2 0 0
bf2 fine2_raw 0 v = v(held_fine2) + (v(probe_fine2) - v(held_fine2))*v(window)
xdrive_fine2 fine2_raw 0 0 vdd vdd fine2 sky130_fd_sc_hd__buf_1
vhf3 held_fine3 0 0
vpf3 probe_fine3 0 0
bf3 fine3_raw 0 v = v(held_fine3) + (v(probe_fine3) - v(held_fine3))*v(window)
xdrive_fine3 fine3_raw 0 0 vdd vdd fine3 sky130_fd_sc_hd__buf_1
vhf4 held_fine4 0 0
vpf4 probe_fine4 0 0
bf4 fine4_raw 0 v = v(held_fine4) + (v(probe_fine4) - v(held_fine4))*v(window)
xdrive_fine4 fine4_raw 0 0 vdd vdd fine4 sky130_fd_sc_hd__buf_1
vhf5 held_fine5 0 0
vpf5 probe_fine5 0 0
bf5 fine5_raw 0 v = v(held_fine5) + (v(probe_fine5) - v(held_fine5))*v(window)
xdrive_fine5 fine5_raw 0 0 vdd vdd fine5 sky130_fd_sc_hd__buf_1
vhf6 held_fine6 0 0
vpf6 probe_fine6 0 0
bf6 fine6_raw 0 v = v(held_fine6) + (v(probe_fine6) - v(held_fine6))*v(window)
xdrive_fine6 fine6_raw 0 0 vdd vdd fine6 sky130_fd_sc_hd__buf_1
vhf7 held_fine7 0 0
vpf7 probe_fine7 0 0
bf7 fine7_raw 0 v = v(held_fine7) + (v(probe_fine7) - v(held_fine7))*v(window)
xdrive_fine7 fine7_raw 0 0 vdd vdd fine7 sky130_fd_sc_hd__buf_1

* the counter's input inverter on every tap, as in the DCO bench's tuning runs
xtap_load0 tap0 vdd 0 counter_tap_load
xtap_load1 tap1 vdd 0 counter_tap_load
xtap_load2 tap2 vdd 0 counter_tap_load
xtap_load3 tap3 vdd 0 counter_tap_load
xtap_load4 tap4 vdd 0 counter_tap_load
xtap_load5 tap5 vdd 0 counter_tap_load
xtap_load6 tap6 vdd 0 counter_tap_load
xtap_load7 tap7 vdd 0 counter_tap_load

* selection stepping as at FCW 6.25
rsel0 sel0_source sel0 50
rsel1 sel1_source sel1 50
rsel2 sel2_source sel2 50
rsel3 sel3_source sel3 50
rsel4 sel4_source sel4 50
rsel5 sel5_source sel5 50
rsel6 sel6_source sel6 50
rsel7 sel7_source sel7 50
vsel7 sel7_source 0 pulse(0 {vdd} 1n 100p 100p 9.9n 40n)
vsel1 sel1_source 0 pulse(0 {vdd} 11n 100p 100p 9.9n 40n)
vsel3 sel3_source 0 pulse(0 {vdd} 21n 100p 100p 9.9n 40n)
vsel5 sel5_source 0 pulse(0 {vdd} 31n 100p 100p 9.9n 40n)
vsel0 sel0_source 0 0
vsel2 sel2_source 0 0
vsel4 sel4_source 0 0
vsel6 sel6_source 0 0

.ic v(p0)=0 v(p4)={vdd} v(p5)={vdd} v(p1)=0 v(p2)=0 v(p6)={vdd} v(p7)={vdd} v(p3)=0

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames

let half = supply/2
let weights = vector(9)
let weights[0] = 1
let count = 1
while count < 9
  let weights[count] = 2*weights[count - 1]
  let count = count + 1
end

* the period of the last run, kept here because destroy all takes the run's own vectors
let timed = vector(2)

* Static periods. Stage 0 bisects for the first band whose period at fine code 128 is 1.6 ns or longer.
* Stage 1 takes the nearest band that a carry into bit 3 or above sets, and times the pair below it at the
* codes that give its band step. Each period is the mean of rises 2 to 4 of p0 and of p4 from the set ring.

let lower = 0
let upper = 63
let stage = 0
let high_band = -1
let pair = vector(4)*0 - 1
let failed = 0
let scale = 1
while stage < 2
  if stage = 0
    let band = floor((lower + upper)/2)
    let fine = 128
  else
    let band = high_band - 1
    let fine = 0
    if pair[0] > 0
      let fine = 255
    end
    if pair[1] > 0
      let fine = 128
    end
    if pair[2] > 0
      let band = high_band
    end
  end

  foreach bit 0 1 2 3 4 5
    let level = supply*(floor(band/weights[$bit]) - 2*floor(band/weights[$bit + 1]))
    alter vhc$bit dc = $&level
    alter vpc$bit dc = $&level
  end
  foreach bit 0 1 2 3 4 5 6 7
    let level = supply*(floor(fine/weights[$bit]) - 2*floor(fine/weights[$bit + 1]))
    alter vhf$bit dc = $&level
    alter vpf$bit dc = $&level
  end

  * The guess is the typical tuning curve scaled by the last period found. A run whose period lands under 84% or
  * over 120% of its guess is made again on the period it found.
  let curve = 0.85e-9 + 2.2e-9*(band + fine/134)/64
  let guess = scale*curve
  let period = -1
  let tries = 0
  while tries < 4
    let tries = tries + 1
    let step = guess/60
    let stop = 4.5*guess
    tran $&step $&stop 0 $&step
    let rise_p0 = -1
    let last_p0 = -1
    let rise_p4 = -1
    let last_p4 = -1
    meas tran rise_p0 when v(p0)=$&half rise=2
    meas tran last_p0 when v(p0)=$&half rise=4
    meas tran rise_p4 when v(p4)=$&half rise=2
    meas tran last_p4 when v(p4)=$&half rise=4
    let timed[0] = -1
    if rise_p0 > 0
      if last_p0 > rise_p0
        if rise_p4 > 0
          if last_p4 > rise_p4
            let timed[0] = (last_p0 - rise_p0 + last_p4 - rise_p4)/4
          end
        end
      end
    end
    destroy all
    let found = timed[0]
    if found < 0
      let guess = 2*guess
    else
      if found < 0.84*guess
        let guess = found
      else
        if found > 1.2*guess
          let guess = found
        else
          let period = found
          break
        end
      end
    end
  end
  if period < 0
    echo "probe bench: no period at band $&band fine $&fine"
    let failed = 1
    break
  end
  let scale = period/curve

  if stage = 0
    if period < 1.6e-9
      let lower = band
    else
      let upper = band
    end
    if upper - lower <= 1
      let high_band = 8*floor(upper/8 + 0.5)
      if high_band < 8
        let high_band = 8
      end
      if high_band > 56
        let high_band = 56
      end
      let stage = 1
    end
  else
    if band = high_band
      let pair[3] = period
      let stage = 2
    else
      if fine = 0
        let pair[0] = period
      end
      if fine = 255
        let pair[1] = period
      end
      if fine = 128
        let pair[2] = period
      end
    end
  end
end

* Band step in fine codes at the middle of the lower band, linear in fine. The faster probe holds the upper band
* in the lower outer quarter and probes the lower band with the step added to its fine code. The slower probe
* holds the lower band in the upper outer quarter and probes the upper band with the step taken off.
let slope = (pair[1] - pair[0])/255
let band_step = floor((pair[3] - pair[2])/slope + 0.5)
let low_fine = 40
if low_fine + band_step > 231
  let low_fine = 231 - band_step
end
let high_fine = 215
if high_fine - band_step < 24
  let high_fine = 24 + band_step
end
let period_guess = pair[2]
let fine_step_ps = slope*1e12
echo "pair_band = $&high_band"
echo "pair_step_codes = $&band_step"
echo "pair_fine_step_ps = $&fine_step_ps"
echo "$&fine_step_ps" > probe_fine_step.txt
echo "probe_search_failed = $&failed"

echo "cycles start_ns" > probe_plan.txt
echo "1 10.7" >> probe_plan.txt
echo "2 50.7" >> probe_plan.txt

* Each direction runs its held code alone, then the same code with the two probes, then the probe code
* alone, all at one fixed step.
let step = period_guess/60
let direction = 0
while direction < 2
  if failed = 1
    break
  end
  if direction = 0
    let held_band = high_band
    let held_fine = low_fine
    let probe_band = high_band - 1
    let probe_fine = low_fine + band_step
    echo "faster held $&held_band $&held_fine probe $&probe_band $&probe_fine"
  else
    let held_band = high_band - 1
    let held_fine = high_fine
    let probe_band = high_band
    let probe_fine = high_fine - band_step
    echo "slower held $&held_band $&held_fine probe $&probe_band $&probe_fine"
  end
  let run = 0
  while run < 3
    let first_band = held_band
    let first_fine = held_fine
    let second_band = probe_band
    let second_fine = probe_fine
    let stop = 91.5e-9
    if run = 0
      let second_band = held_band
      let second_fine = held_fine
    end
    if run = 2
      let first_band = probe_band
      let first_fine = probe_fine
      let stop = 25e-9
    end
    foreach bit 0 1 2 3 4 5
      let level = supply*(floor(first_band/weights[$bit]) - 2*floor(first_band/weights[$bit + 1]))
      alter vhc$bit dc = $&level
      let level = supply*(floor(second_band/weights[$bit]) - 2*floor(second_band/weights[$bit + 1]))
      alter vpc$bit dc = $&level
    end
    foreach bit 0 1 2 3 4 5 6 7
      let level = supply*(floor(first_fine/weights[$bit]) - 2*floor(first_fine/weights[$bit + 1]))
      alter vhf$bit dc = $&level
      let level = supply*(floor(second_fine/weights[$bit]) - 2*floor(second_fine/weights[$bit + 1]))
      alter vpf$bit dc = $&level
    end
    tran $&step $&stop 0 $&step
    if direction = 0
      if run = 0
        wrdata probe_faster_reference.txt v(p0) v(p4)
      end
      if run = 1
        wrdata probe_faster.txt v(p0) v(p4)
      end
      if run = 2
        wrdata probe_faster_steady.txt v(p0) v(p4)
      end
    else
      if run = 0
        wrdata probe_slower_reference.txt v(p0) v(p4)
      end
      if run = 1
        wrdata probe_slower.txt v(p0) v(p4)
      end
      if run = 2
        wrdata probe_slower_steady.txt v(p0) v(p4)
      end
    end
    destroy all
    let run = run + 1
  end
  let direction = direction + 1
end
rusage
quit
.endc
.end
