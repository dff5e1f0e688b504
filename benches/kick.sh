#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
began=$(date +%s)
measure="$root/build/bin/obeclk_measure"
source "$root/benches/dco_deck.sh"
source "$root/benches/jobs.sh"
dco_bench "kick bench"
cd "$SIGNOFF_DIR"

[ -x "$measure" ] || fail "$measure is missing, build it with make -C model"

# One converter event of pair a: en0 is high for the reference cycle from 3 ns, its toggle takes it at the
# falling edge at 7.1 ns, and the event follows about 0.6 ns later, when the ring's filtered supply lies within
# 0.2 mV of its running level. vtdc starts at 0.37 vdd, the lowest level that the converter reaches (1/16
# density at ss with low rc), so the recharged module takes the most charge.
# The step is 5 ps, 320 a period, because runs at 10 ps took longer. The half-step pair runs to 8 ns after
# the event, which holds the largest difference at every corner (4.4 to 4.8 ns after the event).
enable_from=3
enable_to=13
null_edge=3
stop=62
half_stop=19
short_ns=8
step=5p
half_step=2.5p
vtdc_start=0.37

# The 625 MHz code of each corner, from the drift bench's presets behind the ring's supply filter and the
# off-plate pull-downs. The bench fails when the ring's frequency in the skipped run leaves 610 to 640 MHz.
case $SIGNOFF_CORNER in
    tt) band=17 fine=155 ;;
    ss) band=5 fine=135 ;;
    ff) band=40 fine=119 ;;
    *) fail "no 625 MHz code for corner $SIGNOFF_CORNER" ;;
esac

# Run decks. Every deck holds the same sources, so the runs share their time grid up to the event: the event
# run raises en0, and the null run switches an isolated copy of the enable's buffer as en0 rises, which may
# move the time grid and nothing else. The sources are smooth and set no breakpoints, because runs with pulse
# sources stopped with a time step too small at the package's wires, mostly at a corner of the reference, and
# a time point may take 100 Newton iterations in place of 10.
kick_deck() {
    local name=$1 event=$2 null=$3 pin_l=$4 step=$5 stop=$6 k
    cat <<EOF
* obeclk kick bench, run $name at $SIGNOFF_CORNER
.include $SIGNOFF_HEADER
.include $cells
.include $SIGNOFF_NETLIST
.include $root/circuits/obeclk_analog.spice
.include $root/benches/package.sp
.include $root/benches/loop_loads.sp

* board supplies and the package
vboard vdd_board 0 {vdd}
vboard_dco vdd_dco_board 0 {vdd}
vlane vdd_lane 0 {vdd}
xpackage vdd_board vdd_dco_board vdd vss vdd_dco vss_dco package_network pin_l=$pin_l

* The analog top's ring, output buffers, converter, reference buffer and decoupling, with the wires that
* they drive. The selector, the TDC and the counter are left out to hold the bench in its time, because
* they draw the same current in both runs of a pair. The counter's input inverter loads every tap.
xdco p0 p1 p2 p3 p4 p5 p6 p7 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 start vdd_dco vss_dco dco
xref ref_pad ref vdd vss reference_buffer
xconverter ref en0 en1 en2 en3 vtdc vdd vss converter
xdecoupling vdd vss vdd_dco supply_decoupling
cw_vtdc vtdc vss 10f
EOF
    for k in 0 1 2 3 4 5 6 7; do
        echo "xbuf$k p$k clk$k vdd vss clock_buffer"
        echo "xtap_load$k tap$k vdd vss counter_tap_load"
        echo "cw_tap$k tap$k vss 10f"
    done
    for k in 0 1 2 3; do echo "cw_en$k en$k vss 40f"; done
    cat <<EOF

* lane loads
EOF
    for k in 0 1 2 3 4 5 6 7; do echo "xload$k clk$k vdd_lane 0 lane_clock_load"; done
    cat <<EOF

* reference (a sine squared by tanh) and static codes, referred to the board ground as the logic's buffers are
bref ref_source 0 v = {vdd}/2*(1 + tanh(8*sin(2*pi*1e8*(time - 2.1e-9))))
rref ref_source ref_pad 50
vstart start 0 {vdd}
EOF
    for k in 0 1 2 3 4 5; do echo "vcoarse$k coarse$k 0 $(level $(( band >> k & 1 )))"; done
    for k in 0 1 2 3 4 5 6 7; do echo "vfine$k fine$k 0 $(level $(( fine >> k & 1 )))"; done
    cat <<EOF

* enables through the logic's buffers, en0 raised for one cycle in the event run alone
ben0 en0_raw 0 v = $(level "$event")/2*(tanh((time - ${enable_from}.05e-9)/20e-12) - tanh((time - ${enable_to}.05e-9)/20e-12))
xen0 en0_raw 0 0 vdd_lane vdd_lane en0 sky130_fd_sc_hd__buf_2
xen1 0 0 0 vdd_lane vdd_lane en1 sky130_fd_sc_hd__buf_2
xen2 0 0 0 vdd_lane vdd_lane en2 sky130_fd_sc_hd__buf_2
xen3 0 0 0 vdd_lane vdd_lane en3 sky130_fd_sc_hd__buf_2

* null edge, a copy of the enable's buffer into the same load, isolated from the IP
bnull null_raw 0 v = $(level "$null")/2*(1 + tanh((time - ${null_edge}.05e-9)/20e-12))
xnull null_raw 0 0 vdd_lane vdd_lane null sky130_fd_sc_hd__buf_2
cnull null 0 40f

.ic v(vtdc)={$vtdc_start*vdd}
.ic v(p0)=0 v(p4)={vdd} v(p5)={vdd} v(p1)=0
.ic v(p2)=0 v(p6)={vdd} v(p7)={vdd} v(p3)=0
.options method=trap itl4=100
.save v(p0) v(clk0) v(vdd_dco) v(vss_dco) v(xdco.vdd) v(xconverter.sa) v(vdd) v(vss)

.control
set num_threads=1
tran $step ${stop}n 0 $step
let event = -1
meas tran event when v(xconverter.sa)=$half cross=1 td=${enable_from}n
if event > 0
  echo "converter_event \$&event"
end
set wr_singlescale
set wr_vecnames
wrdata kick_$name.txt v(p0) v(xdco.vdd) v(vss_dco) v(clk0) v(vdd_dco)
rusage
quit
.endc
.end
EOF
}

kick_deck event 1 0 2n $step $stop > kick_event.sp
kick_deck skipped 0 0 2n $step $stop > kick_skipped.sp
kick_deck null 0 1 2n $step $stop > kick_null.sp
kick_deck event_half 1 0 2n $half_step $half_stop > kick_event_half.sp
kick_deck skipped_half 0 0 2n $half_step $half_stop > kick_skipped_half.sp
kick_deck event_3nh 1 0 3n $step $stop > kick_event_3nh.sp
kick_deck skipped_3nh 0 0 3n $step $stop > kick_skipped_3nh.sp

simulate() {
    bash "$root/benches/simulator.sh" -b "$1.sp" > "$1.log" 2>&1 || { echo "kick bench: ngspice failed on $1, see $SIGNOFF_DIR/$1.log" >&2; return 1; }
    if grep -iE '^(error|fatal)|simulation\(s\) aborted|timestep too small' "$1.log" | grep -qv '^Error: measure'; then
        echo "kick bench: ngspice reported an error on $1, see $SIGNOFF_DIR/$1.log" >&2
        return 1
    fi
    [ -s "kick_${1#kick_}.txt" ] || { echo "kick bench: $1 wrote no waveform" >&2; return 1; }
}

# two simulators at once, the half-step pair first because it is the longest
pending=(kick_event_half kick_skipped_half kick_event kick_skipped kick_null kick_event_3nh kick_skipped_3nh)
running=0
while [ ${#pending[@]} -gt 0 ] || [ "$running" -gt 0 ]; do
    if [ ${#pending[@]} -gt 0 ] && [ "$running" -lt 2 ]; then
        simulate "${pending[0]}" &
        pending=("${pending[@]:1}")
        running=$(( running + 1 ))
        continue
    fi
    wait -n || fail "a run failed"
    running=$(( running - 1 ))
done

# exactly one event, in the event runs alone
for run in kick_event kick_event_half kick_event_3nh; do
    [ "$(grep -c '^converter_event ' "$run.log")" = 1 ] || fail "no event in $run, see $SIGNOFF_DIR/$run.log"
done
for run in kick_skipped kick_null kick_skipped_half kick_skipped_3nh; do
    if grep -q '^converter_event ' "$run.log"; then fail "$run has an event, see $SIGNOFF_DIR/$run.log"; fi
done
event_ns=$(awk '$1 == "converter_event" { printf "%.4f", $2 * 1e9 }' kick_event.log)
event_3nh_ns=$(awk '$1 == "converter_event" { printf "%.4f", $2 * 1e9 }' kick_event_3nh.log)
to_ns=$(awk -v e="$event_ns" 'BEGIN { print e + 50 }')
to_3nh_ns=$(awk -v e="$event_3nh_ns" 'BEGIN { print e + 50 }')

ring=(--signal 'v(p0)' --high 'v(xdco.vdd)' --low 'v(vss_dco)')
"$measure" kick kick_event.txt --other kick_skipped.txt "${ring[@]}" --from-ns "$event_ns" --to-ns "$to_ns" \
    --name phase > kick_phase.figures || fail "the kick measure failed"
"$measure" kick kick_null.txt --other kick_skipped.txt "${ring[@]}" --from-ns "$event_ns" --to-ns "$to_ns" \
    --name floor > kick_floor.figures || fail "the floor measure failed"
"$measure" kick kick_event.txt --other kick_skipped.txt --signal 'v(clk0)' --level "$half" --from-ns "$event_ns" \
    --to-ns "$to_ns" --name output > kick_output.figures || fail "the output measure failed"
"$measure" kick kick_null.txt --other kick_skipped.txt --signal 'v(clk0)' --level "$half" --from-ns "$event_ns" \
    --to-ns "$to_ns" --name output_floor > kick_output_floor.figures || fail "the output floor measure failed"
"$measure" kick kick_event_3nh.txt --other kick_skipped_3nh.txt "${ring[@]}" --from-ns "$event_3nh_ns" \
    --to-ns "$to_3nh_ns" --name phase_3nh > kick_3nh.figures || fail "the 3 nH kick measure failed"

# step halving over the first 8 ns after the event
short_to_ns=$(awk -v e="$event_ns" -v s="$short_ns" 'BEGIN { print e + s }')
"$measure" kick kick_event.txt --other kick_skipped.txt "${ring[@]}" --from-ns "$event_ns" \
    --to-ns "$short_to_ns" --name phase_short > kick_short.figures || fail "the kick measure over $short_ns ns failed"
"$measure" kick kick_event_half.txt --other kick_skipped_half.txt "${ring[@]}" --from-ns "$event_ns" \
    --to-ns "$short_to_ns" --name phase_half_step > kick_half.figures || fail "the half-step kick measure failed"

halving=$(awk '$1 == "phase_short_signed_ps" { a = $3 } $1 == "phase_half_step_signed_ps" { b = $3 }
    END { printf "%.4f", (a > b ? a - b : b - a) }' kick_short.figures kick_half.figures)
floor=$(awk '$1 == "floor_ps" { print $3 }' kick_floor.figures)

# drop across the ring's supply filter, averaged from the enable to the event
drop_mv=$(awk -v from="$enable_from" -v to="$event_ns" '
    NR == 1 { for (k = 1; k <= NF; k++) column[$k] = k; next }
    $1 * 1e9 >= from && $1 * 1e9 <= to {
        drop = $column["v(vdd_dco)"] - $column["v(xdco.vdd)"]
        if (count > 0) area += 0.5 * (drop + last) * ($1 - t)
        last = drop; t = $1; if (count == 0) start = $1; count++
    }
    END { if (count < 2) exit 1; printf "%.2f", area / (t - start) * 1e3 }' kick_skipped.txt) \
    || fail "no rows of the skipped run before the event"

cat kick_phase.figures kick_floor.figures kick_output.figures kick_output_floor.figures kick_3nh.figures \
    kick_short.figures kick_half.figures
# ring frequency over the skipped run's last 40 ns, from the rising edges of p0 at the ring's own mid-supply
ring_mhz=$(awk -v from="$(( stop - 40 ))" '
    NR == 1 { for (k = 1; k <= NF; k++) column[$k] = k; next }
    {
        level = ($column["v(xdco.vdd)"] + $column["v(vss_dco)"]) / 2
        above = $column["v(p0)"] > level
        if ($1 * 1e9 >= from && count_rows > 0 && above && !was_above) {
            edge = last_t + (level - last_v) / ($column["v(p0)"] - last_v) * ($1 - last_t)
            if (edges == 0) first = edge
            last = edge; edges++
        }
        was_above = above; last_t = $1; last_v = $column["v(p0)"]; count_rows++
    }
    END { if (edges < 3) exit 1; printf "%.1f", (edges - 1) / (last - first) / 1e6 }' kick_skipped.txt) \
    || fail "fewer than three ring edges in the skipped run's last 40 ns"
awk -v f="$ring_mhz" 'BEGIN { exit !(f >= 610 && f <= 640) }' ||
    fail "band $band fine $fine runs at $ring_mhz MHz, outside 610 to 640 MHz"

echo "step_halving_ps = $halving"
echo "ring_mhz = $ring_mhz"
echo "ring_filter_drop_mv = $drop_mv"
echo "event_ns = $event_ns"
echo "band = $band"
echo "fine = $fine"
awk '/^Total elapsed time/ { sum += $NF } END { printf "simulator_minutes = %.2f\n", sum / 60 }' kick_*.log
awk -v s="$(( $(date +%s) - began ))" 'BEGIN { printf "bench_minutes = %.2f\n", s / 60 }'

# the figures stand in the log either way, but a floor or a step dependence of 0.1 ps or more leaves them unjudged
awk -v d="$halving" 'BEGIN { exit !(d < 0.1) }' || fail "the kick moved by $halving ps when the step was halved, not under 0.1 ps"
awk -v f="$floor" 'BEGIN { exit !(f < 0.1) }' || fail "the null run differs by $floor ps from the skipped run, not under 0.1 ps"
