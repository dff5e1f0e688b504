counter testbench: count differences at 625 MHz and 1.2 GHz, sample margins, power
* run from a folder whose header.spice holds the corner's models, .temp, .param vdd and the
* sky130_fd_sc_hd spice library:  ngspice -b /path/to/benches/counter.sp

.include header.spice
.include ../circuits/counter.spice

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
save v(xcnt.q0) v(xcnt.sclka) v(xcnt.sclkb)

foreach f 625e6 1.2e9
  alterparam freq = $f
  reset
  tran 5p 160n 0 15p
  let vddv = v(vddc)[0]
  let per = 1/$f

  * counts at 6 ns and 9.8 ns after every rising reference edge from the third on
  let diffs_a = vector(12)
  let diffs_b = vector(12)
  let unstable = 0
  let weak = 0
  let k = 2
  while k < 15
    let sum_a = 0
    let sum_b = 0
    foreach late 6n 9.8n
      let ts = 2.1n + k*10n + $late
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

  * sample margins: sample a before the next count change, sample b after the last one
  meas tran tsa when v(xcnt.sclka)=0.9 rise=1 from=70n
  meas tran tca when v(xcnt.q0)=0.9 cross=1 from=$&tsa
  let tbegin = tsa + 20n
  meas tran tsb when v(xcnt.sclkb)=0.9 rise=1 from=$&tbegin
  let tsearch = tsb - per
  meas tran tcb when v(xcnt.q0)=0.9 cross=last from=$&tsearch to=$&tsb
  let margin_a_ps = 1e12*(tca - tsa)
  let margin_b_ps = 1e12*(tsb - tcb)

  meas tran icnt avg i(vcnt) from=40n to=140n
  let power_mw = -1000*icnt*vddv

  echo "frequency_hz $f"
  echo "count_a_differences $&diffs_a"
  echo "count_b_differences $&diffs_b"
  echo "unstable_samples $&unstable weak_bits $&weak margin_a_ps $&margin_a_ps margin_b_ps $&margin_b_ps power_mw $&power_mw"
  destroy all
end
.endc

.end
