# deck pieces shared by the TDC benches, sourced with vdd set

# selector and TDC on a vtdc source, with the same loads as the converter deck
source_fixture() {
    cat <<EOF
$1

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param vtdc_set=$2
.option method=trap

vdd vdd 0 {vdd}

* reference buffer as in the analog top
rref ref_source ref_pad 50
xrefn1 ref_b ref_pad 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefp1 ref_b ref_pad vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefn2 ref ref_b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefp2 ref ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_ref ref 0 30f

* taps through kit inverters, tap 0 from its own phase source
.subckt tap_source tap vdd delay=0
vphase phase 0 pulse({vdd} 0 {delay} 60p 60p 740p 1.6n)
xdrive phase 0 0 vdd vdd tap sky130_fd_sc_hd__inv_2
cw_tap tap 0 10f
.ends
xdrive0 phase0 0 0 vdd vdd tap0 sky130_fd_sc_hd__inv_2
cw_tap0 tap0 0 10f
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

* dither code through kit buffers and its wire
xdither0 dither0_source 0 0 vdd vdd dither0 sky130_fd_sc_hd__buf_2
xdither1 dither1_source 0 0 vdd vdd dither1 sky130_fd_sc_hd__buf_2
cw_dither0 dither0 0 40f
cw_dither1 dither1 0 40f

* vtdc strap from a stiff source
vsupply vtdc_source 0 {vtdc_set}
rsupply vtdc_source vtdc 10
cw_vtdc vtdc 0 10f

* blocks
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

* The operating point of every run holds each bit's latch clear. Otherwise it starts from the state
* the previous run left, and a window sample would depend on the runs before it in the session.
.ic v(xtdc.xbit0.latch)=0 v(xtdc.xbit0.latch_b)=$vdd
.ic v(xtdc.xbit1.latch)=0 v(xtdc.xbit1.latch_b)=$vdd
.ic v(xtdc.xbit2.latch)=0 v(xtdc.xbit2.latch_b)=$vdd
.ic v(xtdc.xbit3.latch)=0 v(xtdc.xbit3.latch_b)=$vdd
.ic v(xtdc.xbit4.latch)=0 v(xtdc.xbit4.latch_b)=$vdd
.ic v(xtdc.xbit5.latch)=0 v(xtdc.xbit5.latch_b)=$vdd
.ic v(xtdc.xbit6.latch)=0 v(xtdc.xbit6.latch_b)=$vdd
.ic v(xtdc.xbit7.latch)=0 v(xtdc.xbit7.latch_b)=$vdd

vref ref_source 0 pulse(0 {vdd} 5n 200p 200p 4.8n 10n)
vphase0 phase0 0 pulse({vdd} 0 0.1n 60p 60p 740p 1.6n)
vdither0 dither0_source 0 pulse(0 0 0 100p 100p 1n 2n)
vdither1 dither1_source 0 pulse(0 0 0 100p 100p 1n 2n)
EOF
}

# Edges of tap 0 between t_search and t_end that cross all eight cells before t_end, as sums
# for each polarity of the delay from tap 0 to cell 0 and of the cell-to-cell step. Where the
# gate opens within a run, the search starts 800 ps after the reference falls, and cell 0 is
# looked for from 200 ps after the tap edge, so the front that the opening gate makes is never
# taken for a tap edge.
edge_sums() {
    cat <<'EOF'
  let rise_delay = 0
  let rise_step = 0
  let rises = 0
  let fall_delay = 0
  let fall_step = 0
  let falls = 0
  let attempt = 0
  while attempt lt 12
    let attempt = attempt + 1
    let t_tap = -1
    meas tran t_tap when v(tap0)=$&half cross=1 td=$&t_search
    if t_tap lt t_search
      break
    end
    let t_look = t_tap + 200p
    let t_first = -1
    meas tran t_first when v(xtdc.a0)=v(xtdc.b0) cross=1 td=$&t_look
    if t_first lt t_look
      break
    end
    let t_last = t_first
    let reached = 1
    foreach cell 1 2 3 4 5 6 7
      let t_next = -1
      meas tran t_next when v(xtdc.a$cell)=v(xtdc.b$cell) cross=1 td=$&t_last
      if t_next lt t_last
        let reached = 0
        break
      end
      let t_last = t_next
    end
    if reached eq 0
      break
    end
    if t_last gt t_end
      break
    end
    let t_probe = t_tap + 40p
    meas tran level find v(tap0) at=$&t_probe
    if level gt half
      let rise_delay = rise_delay + t_first - t_tap
      let rise_step = rise_step + (t_last - t_first)/7
      let rises = rises + 1
    else
      let fall_delay = fall_delay + t_first - t_tap
      let fall_step = fall_step + (t_last - t_first)/7
      let falls = falls + 1
    end
    let t_search = t_tap + 50p
  end
EOF
}

# step at the vtdc in vector value, from the edges in the first 3.6 ns with the gate open
sweep_point() {
    cat <<'EOF'
alter vsupply dc=$&value
tran 10p 3.6n 0 30p
let t_search = 0
let t_end = 3.6n
EOF
    edge_sums
    cat <<EOF
if rises eq 0
  echo "FAILED no rising edge crossed the chain at \$&value V"
  quit 1
end
if falls eq 0
  echo "FAILED no falling edge crossed the chain at \$&value V"
  quit 1
end
let step_ps = 1e12*(rise_step/rises + fall_step/falls)/2
echo "$1 \$&value \$&step_ps"
EOF
}

# Two points over the corner's range and a line through their 1/step against vtdc. With a
# count, that many points follow from the vtdc of a 125 ps step to that of an 80 ps step, and
# the vtdc of a 100 ps step is interpolated between the two that bracket it. Without, it comes
# from the line.
sweep() {
    local count=$1 fraction
    echo "let sum_v = 0"
    echo "let sum_g = 0"
    echo "let sum_vv = 0"
    echo "let sum_vg = 0"
    for fraction in 0.6 0.74; do
        echo "let value = $fraction*$vdd"
        sweep_point COARSE
        echo "let sum_v = sum_v + value"
        echo "let sum_g = sum_g + 1/step_ps"
        echo "let sum_vv = sum_vv + value*value"
        echo "let sum_vg = sum_vg + value/step_ps"
    done
    cat <<EOF
let slope = (2*sum_vg - sum_v*sum_g)/(2*sum_vv - sum_v*sum_v)
if slope le 0
  echo "FAILED the step does not fall as vtdc rises"
  quit 1
end
let intercept = (sum_g - slope*sum_v)/2
echo "LINE \$&slope \$&intercept"
EOF
    if [ "$count" -eq 0 ]; then
        echo "let nominal = (1/100 - intercept)/slope"
    else
        cat <<EOF
let volts = vector($count)
let steps = vector($count)
let point = 0
while point lt $count
  let value = (1/125 - intercept)/slope + (1/80 - 1/125)/slope*point/($count - 1)
EOF
        sweep_point POINT
        cat <<EOF
  let volts[point] = value
  let steps[point] = step_ps
  let point = point + 1
end
let nominal = -1
let point = 0
while point lt $count - 1
  if (steps[point] - 100)*(steps[point + 1] - 100) le 0
    if nominal lt 0
      let nominal = volts[point] + (volts[point + 1] - volts[point])*(1/100 - 1/steps[point])/(1/steps[point + 1] - 1/steps[point])
    end
  end
  let point = point + 1
end
if nominal lt 0
  echo "FAILED no step of 100 ps within the sweep"
  quit 1
end
EOF
    fi
    cat <<EOF
echo "NOMINAL \$&nominal"
EOF
}

# mean supply current over one reference period at each vtdc given, with the chain running
# while the reference is low
load_points() {
    local value
    echo "alter @vref[pulse] = [ 0 $vdd 2n 200p 200p 4.8n 10n ]"
    for value in "$@"; do
        cat <<EOF
alter vsupply dc=$value
tran 10p 12.2n 0 30p
let supply_current = 1
meas tran supply_current avg i(vsupply) from=2n to=12n
if supply_current ge 0
  echo "FAILED no supply current at $value V"
  quit 1
end
let current_ua = -1e6*supply_current
echo "LOAD $value \$&current_ua"
EOF
    done
}

# Delay from tap 0 to cell 0 for dither codes 0 to 3 at the vtdc in vector nominal, one
# reference period each, the code changing 1 ns after the rising reference edge as the logic
# sets it, and the mean supply current over the period of code 0.
dither_run() {
    cat <<EOF
alter vsupply dc=\$&nominal
alter @vref[pulse] = [ 0 $vdd 2n 200p 200p 4.8n 10n ]
alter @vdither0[pulse] = [ 0 $vdd 13n 100p 100p 9.9n 20n ]
alter @vdither1[pulse] = [ 0 $vdd 23n 100p 100p 19.9n 40n ]
EOF
    cat <<'EOF'
tran 10p 42.2n 0 30p
let supply_current = 1
meas tran supply_current avg i(vsupply) from=2n to=12n
if supply_current ge 0
  echo "FAILED no supply current"
  quit 1
end
let current_ua = -1e6*supply_current
echo "CURRENT $&current_ua"
let code = 0
while code lt 4
  let t_search = 7.8n + code*10n
  let t_end = 12n + code*10n
EOF
    edge_sums
    cat <<'EOF'
  if rises eq 0
    echo "FAILED no rising edge crossed the chain at dither code $&code"
    quit 1
  end
  if falls eq 0
    echo "FAILED no falling edge crossed the chain at dither code $&code"
    quit 1
  end
  let rise_ps = 1e12*rise_delay/rises
  let fall_ps = 1e12*fall_delay/falls
  let step_ps = 1e12*(rise_step/rises + fall_step/falls)/2
  echo "DITHER $&code $&rise_ps $&fall_ps $&step_ps"
  let code = code + 1
end
EOF
}

# One start edge into the chain from rest, then the next one 800 ps later as a 625 MHz tap
# gives. offset_ps sets the reference source's edge after the tap edge, and the time printed is
# measured at tap 0 and at the TDC's ref pin. The code is read 1.2 ns after the edge at the ref
# pin, still well before the falling edge on which the logic captures it, because at ss the
# samplers and latches take up to 900 ps to resolve a bit near its threshold. A q still between
# 20% and 80% of the supply there is read once more from a longer run, 600 ps later.
# The code is the highest cell set, the cells that the start edge has reached. Once the tap's
# falling edge enters the chain it clears the cells from q0 up, so leading ones would stop short.
# The samples run at a 5 ps maximum step. A sampler near its threshold takes over 100 ps to
# decide, and at 30 ps the thresholds moved by up to 5 ps, more than the resolution.
# A deck's first run goes 1.7 ns past the source's edge. Every later run stops 50 ps after its
# read, placed by the source-to-pin delay already measured (ref_lead), since the time after the
# read moves no level and was about an eighth of each run.
window_sample() {
    cat <<'EOF'
let ref_edge = 1e-12*(250 + offset_ps)
let stop = ref_edge + ref_lead + 1.2n
let reads = 0
let unsettled = 1
alter @vref[pulse] = [ 0 $&vdd_level $&ref_edge 200p 200p 5n 20n ]
while unsettled eq 1
  if reads eq 2
    echo "FAILED a code bit never settled at offset $&offset_ps"
    quit 1
  end
  tran 10p $&stop 0 5p
  let t_tap = -1
  let t_ref = -1
  meas tran t_tap when v(tap0)=$&half rise=1
  meas tran t_ref when v(ref)=$&half rise=1
  if t_tap lt 0
    echo "FAILED no tap edge at offset $&offset_ps"
    quit 1
  end
  if t_ref lt 0
    echo "FAILED no reference edge at offset $&offset_ps"
    quit 1
  end
  let t_read = t_ref + 1.2n + reads*600p
  if t_read ge stop
    echo "FAILED the code is read past the run at offset $&offset_ps"
    quit 1
  end
  let unsettled = 0
  let code = 0
  let cell = 0
  foreach bit q0 q1 q2 q3 q4 q5 q6 q7
    let level = -1
    meas tran level find v($bit) at=$&t_read
    if level lt -0.5
      echo "FAILED no level of $bit at offset $&offset_ps"
      quit 1
    end
    if level gt 0.2*vdd_level
      if level lt 0.8*vdd_level
        let unsettled = 1
      end
    end
    let cell = cell + 1
    if level gt half
      let code = cell
    end
  end
  let reads = reads + 1
  let stop = t_ref + 1.85n
end
let ref_lead = t_ref - ref_edge + 50p
let time_ps = 1e12*(t_ref - t_tap)
echo "WINDOW $&offset_ps $&time_ps $&code"
EOF
}

# lo[k] and hi[k] bound the offset at which the code reaches k, from every sample so far
window_update() {
    cat <<'EOF'
let bound = 1
while bound le 8
  if code ge bound
    if offset_ps lt hi[bound]
      let hi[bound] = offset_ps
    end
  else
    if offset_ps gt lo[bound]
      let lo[bound] = offset_ps
    end
  end
  let bound = bound + 1
end
EOF
}

window_resolution_ps=3.125

# Opening of a window deck at vtdc nominal: tap 0's edge late enough for the reference to lead it,
# both dither lines low, every bracket open
window_open() {
    local title=$1 nominal=$2
    source_fixture "$title" "$nominal"
    cat <<EOF

.control
set num_threads=1
set numdgt=12
EOF
    persistent_vectors
    cat <<EOF
let ref_lead = 0.5n
let bracket_low = 0
let bracket_high = 0
let lo = vector(9)*0 - 1e6
let hi = vector(9)*0 + 1e6
alter @vphase0[pulse] = [ $vdd 0 0.35n 60p 60p 740p 1.6n ]
EOF
}

window_close() {
    printf 'echo "END"\nquit\n.endc\n.end\n'
}

# The window is scanned from a late edge in 200 ps steps while the count is 0 and in 100 ps steps
# after, until every cell is passed or the next edge enters. The offset where the count falls is
# halved down to 12.5 ps or less, so that the samples taken on its way also bound the top
# thresholds. Each bracket is printed as BRACKET k with lo and hi at full precision.
window_coarse() {
    cat <<'EOF'
let peak = 0
let dropped = 1e6
let raised = -1e6
let offset_ps = -150
while offset_ps lt 1600
EOF
    window_sample
    cat <<'EOF'
  if raised lt -1e5
    if code gt 0
      echo "FAILED the scan starts at count $&code, offset $&offset_ps ps"
      quit 1
    end
  end
  if code lt peak
    let dropped = offset_ps
    break
  end
EOF
    window_update
    cat <<'EOF'
  let peak = code
  let raised = offset_ps
  if code eq 8
    break
  end
  if code eq 0
    let offset_ps = offset_ps + 200
  else
    let offset_ps = offset_ps + 100
  end
end
while dropped - raised gt 12.5
  if dropped gt 1e5
    break
  end
  let offset_ps = (dropped + raised)/2
EOF
    window_sample
    cat <<'EOF'
  if code lt peak
    let dropped = offset_ps
  else
EOF
    window_update
    cat <<'EOF'
    let peak = code
    let raised = offset_ps
  end
end
let k = 1
while k le 8
  let bracket_low = lo[k]
  let bracket_high = hi[k]
  echo "BRACKET $&k"
  print bracket_low
  print bracket_high
  let k = k + 1
end
EOF
}

# Thresholds whose brackets overlap, given as K:LO:HI, halved down to window_resolution_ps in
# order of count, every sample bounding every count as in one session. Both ends of each bracket
# are then sampled again from the top count down, and a threshold that has left its bracket stops
# the scan.
window_refine() {
    local entry k
    for entry in "$@"; do
        IFS=: read -r k low high <<< "$entry"
        echo "let lo[$k] = $low"
        echo "let hi[$k] = $high"
    done
    for entry in "$@"; do
        k=${entry%%:*}
        cat <<EOF
let k = $k
while hi[k] - lo[k] gt $window_resolution_ps
  let offset_ps = (hi[k] + lo[k])/2
EOF
        window_sample
        window_update
        echo "end"
    done
    for (( entry = $#; entry >= 1; entry-- )); do
        k=${!entry%%:*}
        cat <<EOF
let k = $k
let offset_ps = hi[k]
EOF
        window_sample
        cat <<'EOF'
if code lt k
  echo "FAILED count $&k is not reached again at $&offset_ps ps in the reverse pass"
  quit 1
end
let offset_ps = lo[k]
EOF
        window_sample
        cat <<'EOF'
if code ge k
  echo "FAILED count $&k is reached already at $&offset_ps ps in the reverse pass"
  quit 1
end
EOF
    done
}

# Vectors made before the first run stay in the const plot and outlive every later run, while
# those made after a run vanish with the next one.
persistent_vectors() {
    local name
    echo "let half = $vdd/2"
    echo "let vdd_level = $vdd"
    echo "let lo = vector(9)"
    echo "let hi = vector(9)"
    for name in value step_ps sum_v sum_g sum_vv sum_vg slope intercept volts steps point nominal \
        peak dropped raised offset_ps code k bound leading level t_tap t_ref t_read time_ps ref_edge stop \
        unsettled reads; do
        echo "let $name = 0"
    done
}

# One ngspice run: the sweep with count points, the supply current at the vtdc values given
# after the second argument, and the dither delays. The second argument must be empty, since the
# window scan has decks of its own (window_open).
source_deck() {
    local count=$1
    [ -z "${2:-}" ] || { echo "source_deck: no window scan in this run, see window_open" >&2; return 1; }
    shift 2 || shift $#
    source_fixture "tdc on a vtdc source: step and dither" "$(awk -v v="$vdd" 'BEGIN { print 0.6*v }')"
    echo ""
    echo ".control"
    echo "set num_threads=1"
    persistent_vectors
    sweep "$count"
    [ $# -eq 0 ] || load_points "$@"
    dither_run
    echo ".endc"
    echo ".end"
}
