band bench: band steps in fine codes over the band pairs that reach into 560 to 720 MHz

.option method=trap
.csparam supply = {vdd}
.include $ROOT/benches/dco_fixture.sp

vsupply vdd 0 {vdd}
vstart start 0 {vdd}

vc0 coarse0 0 0
vc1 coarse1 0 0
vc2 coarse2 0 0
vc3 coarse3 0 0
vc4 coarse4 0 0
vc5 coarse5 0 0
vf0 fine0 0 0
vf1 fine1 0 0
vf2 fine2 0 0
vf3 fine3 0 0
vf4 fine4 0 0
vf5 fine5 0 0
vf6 fine6 0 0
vf7 fine7 0 0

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

let low = 560
let high = 720
let half = supply/2
let weights = vector(9)
let weights[0] = 1
let count = 1
while count < 9
  let weights[count] = 2*weights[count - 1]
  let count = count + 1
end

* frequency in MHz of band b at fine codes 0, 128 and 255 at index 3b, 3b + 1 and 3b + 2, -1 until timed
let freq = vector(192)*0 - 1
let fines = vector(3)
let fines[1] = 128
let fines[2] = 255

* the period of the last run, kept here because destroy all takes the run's own vectors
let timed = vector(2)

* Searches. Stage 0 times both ends of the bank at fine 255. Stage 1 finds top, the last band whose whole
* range lies above 720 MHz (or band 0), and stage 2 finds bottom, the first band whose whole range lies
* below 560 MHz (or band 63). Stage 3 times every band from top to bottom at the three fine codes, so every
* pair that reaches into 560 to 720 MHz is in the table.
let stage = 0
let lower = 0
let upper = 63
let top = 0
let bottom = 63
let failed = 0
while stage < 4
  let need = -1

  if stage = 0
    if freq[2] < 0
      let need = 2
    else
      if freq[191] < 0
        let need = 191
      else
        let stage = 1
      end
    end
  end

  if stage = 1
    if freq[2] <= high
      let top = 0
      let stage = 2
    else
      if freq[191] > high
        let top = 63
        let stage = 2
      else
        let middle = floor((lower + upper)/2)
        let index = 3*middle + 2
        if freq[index] < 0
          let need = index
        else
          if freq[index] > high
            let lower = middle
          else
            let upper = middle
          end
          if upper - lower <= 1
            let top = lower
            let lower = top
            let upper = 63
            let stage = 2
          end
        end
      end
    end
  end

  if stage = 2
    let index = 3*top
    if freq[index] < 0
      let need = index
    else
      if freq[index] < low
        let bottom = top
        let stage = 3
      else
        if freq[189] < 0
          let need = 189
        else
          if freq[189] >= low
            let bottom = 63
            let stage = 3
          else
            let middle = floor((lower + upper)/2)
            let index = 3*middle
            if freq[index] < 0
              let need = index
            else
              if freq[index] < low
                let upper = middle
              else
                let lower = middle
              end
              if upper - lower <= 1
                let bottom = upper
                let stage = 3
              end
            end
          end
        end
      end
    end
  end

  if stage = 3
    let index = 3*top
    while index <= 3*bottom + 2
      if freq[index] < 0
        let need = index
        break
      end
      let index = index + 1
    end
    if need < 0
      let stage = 4
    end
  end

  if need >= 0
    let band = floor(need/3)
    let fine = fines[need - 3*band]
    foreach bit 0 1 2 3 4 5
      let level = supply*(floor(band/weights[$bit]) - 2*floor(band/weights[$bit + 1]))
      alter vc$bit dc = $&level
    end
    foreach bit 0 1 2 3 4 5 6 7
      let level = supply*(floor(fine/weights[$bit]) - 2*floor(fine/weights[$bit + 1]))
      alter vf$bit dc = $&level
    end

    * Period guess, linear in band plus fine code over 180 between the two ends once they are timed. A run
    * whose period lands under 84% or over 120% of its guess is made again on the period it found, so that
    * every timed period has at least 50 steps and its fourth rise falls inside the run.
    let guess = 1.2e-9
    if freq[2] > 0
      if freq[191] > 0
        let position = band + fine/180
        let guess = 1e-6/freq[2] + (1e-6/freq[191] - 1e-6/freq[2])*(position - 255/180)/63
      end
    end
    let period = -1
    let tries = 0
    while tries < 4
      let tries = tries + 1
      let step = guess/60
      let stop = 4.5*guess
      tran $&step $&stop 0 $&step

      * rises 2 to 4 of p0 and of p4, after the first period from the set state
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
      echo "band bench: no period at band $&band fine $&fine"
      let failed = 1
      break
    end
    let freq[need] = 1e-6/period
  end
end

* Table of the bands from top to bottom. echo keeps six digits, so the frequency is written as its whole
* MHz and the Hz beyond them.
echo "band fine mhz hz" > band_codes.txt
let index = 3*top
while index <= 3*bottom + 2
  if freq[index] > 0
    let band = floor(index/3)
    let fine = fines[index - 3*band]
    let mhz = floor(freq[index])
    let hz = floor((freq[index] - mhz)*1e6 + 0.5)
    echo "$&band $&fine $&mhz $&hz" >> band_codes.txt
  end
  let index = index + 1
end
echo "band_top = $&top"
echo "band_bottom = $&bottom"
echo "band_search_failed = $&failed"
rusage
quit
.endc

.end
