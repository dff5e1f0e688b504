#!/usr/bin/env bash
# tdc step against skip density, with the converter supplying vtdc
set -euo pipefail

root=$(pwd)
deck_template="$root/benches/tdc.sp"
measure="$root/build/bin/obeclk_measure"
work="${SIGNOFF_DIR:?}"
vdd="${SIGNOFF_VDD:?}"
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_TEMP:?}"
. "$root/benches/tdc_deck.sh"
started=$(date +%s)

fail() {
    echo "tdc bench failed: $*" >&2
    exit 1
}

[ -x "$measure" ] || fail "$measure is missing, build it with make -C model"

calc() {
    awk "BEGIN { printf \"%.6g\", $1 }"
}

# Chain on a vtdc source: the vtdc of a 100 ps step from two points, the supply current at
# 0.5 vdd, the dither delays and the supply current at that vtdc, and the step of code 0 there
# to correct that vtdc along the line.
source_log="$work/tdc_source.log"
source_deck 0 "" "$(calc "0.5*$vdd")" > "$work/tdc_source.sp"
(cd "$work" && bash "$root/benches/simulator.sh" -b "$work/tdc_source.sp" > "$source_log" 2>&1) || fail "ngspice failed on $work/tdc_source.sp"
! grep -q '^FAILED' "$source_log" || fail "$(grep '^FAILED' "$source_log" | head -n 1) in $source_log"
read -r source_vtdc chain_ua nominal line_slope < <(awk '
    $1 == "LINE" { slope = $2 } $1 == "NOMINAL" { v = $2 } $1 == "CURRENT" { i = $2 }
    $1 == "DITHER" && $2 == 0 { step = $5 }
    END { if (slope == "" || v == "" || i == "" || step == "") exit 1; print v, i, v + (1/100 - 1/step)/slope, slope }
    ' "$source_log") || fail "no line, nominal vtdc, current or step in $source_log"
figures=$(awk '$1 == "DITHER" { rise[$2] = $3; fall[$2] = $4; step[$2] = $5 }
    END {
        for (c = 0; c < 4; c++) if (!(c in rise)) exit 1
        for (c = 1; c < 4; c++)
            printf "dither%d_pct = %.2f\n", c, 100*((rise[c] - rise[0]) + (fall[c] - fall[0]))/2/step[0]
    }' "$source_log") || fail "a dither code crossed no edge of each sense, see $source_log"

# Converter runs from an .ic on vtdc, one period to start and then a window of whole periods,
# each recorded for obeclk_measure. The runs of one batch go side by side, at most two.
run_count=0
declare -A run_start run_density run_periods
prepare() {
    local name=$1 num=$2 den=$3 vinit=$4 periods=$5
    run_count=$((run_count + 1))
    run_start[$name]=$vinit
    run_density[$name]=$(calc "$num/$den")
    run_periods[$name]=$periods
    sed -e "s#@HEADER@#$SIGNOFF_HEADER#" -e "s#@NETLIST@#$SIGNOFF_NETLIST#" -e "s#@NUM@#$num#" \
        -e "s#@DEN@#$den#" -e "s#@VINIT@#$vinit#" -e "s#@TSTOP@#$((12 + 10 * periods + 1))n#" \
        -e "s#@RECORD@#$name.txt#" "$deck_template" > "$work/$name.sp"
}

launch() {
    local name pid jobs=() status=0
    [ $# -le 2 ] || fail "more than two simulators asked for at once: $*"
    for name in "$@"; do
        (cd "$work" && bash "$root/benches/simulator.sh" -b "$name.sp" > "$name.log" 2>&1) &
        jobs+=($!)
    done
    for pid in "${jobs[@]}"; do
        wait "$pid" || status=1
    done
    [ $status -eq 0 ] || fail "ngspice failed on one of $*, see their logs in $work"
    for name in "$@"; do
        ! grep -q -i -E '^error|fatal|timestep too small' "$work/$name.log" \
            || fail "ngspice reported an error in $work/$name.log"
        [ -s "$work/$name.txt" ] || fail "$name wrote no record, see $work/$name.log"
    done
}

field() {
    awk -v key="$1" '$1 == key && $2 == "=" { print $3 }' <<< "$2"
}

# result_* from one run's record
event=()
read_run() {
    local name=$1 optional=${2:-} result
    result=$("$measure" tdc-run "$work/$name.txt" --vdd "$vdd" --density "${run_density[$name]}" \
        --periods "${run_periods[$name]}" "${event[@]}") || fail "obeclk_measure tdc-run failed on $work/$name.txt"
    result_mean=$(field vtdc_mean_v "$result")
    result_drift=$(field drift_v_per_s "$result")
    result_offset=$(calc "$(field vtdc_start_v "$result") - ${run_start[$name]}")
    result_net=$(field net_drift_v_per_s "$result")
    result_step=$(field step_ps "$result")
    if [ -z "$result_step" ]; then
        [ -n "$optional" ] || fail "no edge crossed the chain in $name"
        result_step=none
    fi
    echo "$name density ${run_density[$name]} vinit ${run_start[$name]} $(tr '\n' ' ' <<< "$result")" \
        >> "$work/tdc_progress.txt"
}

# The converter raises vtdc at g d (vdd - v) volts a second at density d, and the chain and
# bleed lower it at (i(v)/c + b v), with c the 300 pF decoupling and i(v) the chain current on
# the source, linear between the two points measured and rising as v^1.2 above them. Near
# 0.5 vdd the chain passes fewer edges and its current falls faster than any power law. g and
# b start from four events a period of the flying capacitor and a 60 kOhm bleed.
loads=$(awk '$1 == "LOAD" { print $2, $3 }' "$source_log")
[ "$(echo "$loads" | wc -l)" -eq 1 ] || fail "no supply current at 0.5 vdd in $source_log"
loads=$(printf '%s\n%s %s\n' "$loads" "$source_vtdc" "$chain_ua" | sort -g)
gain=$(calc "4e8*2e-12/302e-12")
bleed=$(calc "1/(6e4*300e-12)")

model() {
    awk -v g="$gain" -v b="$bleed" -v s="$vdd" -v table="$loads" "
        function chain(v,   i) {
            if (v <= volt[1]) return amps[1]*v/volt[1]
            for (i = 1; i < n; i++)
                if (v <= volt[i + 1]) return amps[i] + (amps[i + 1] - amps[i])*(v - volt[i])/(volt[i + 1] - volt[i])
            return amps[n]*(v/volt[n])^1.2
        }
        function drift(d, v) { return g*d*(s - v) - 1e-6*chain(v)/300e-12 - b*v }
        function settled(d,   low, high, v, i) {
            low = 0.05*s; high = s
            for (i = 0; i < 60; i++) { v = (low + high)/2; if (drift(d, v) > 0) low = v; else high = v }
            return v
        }
        BEGIN { n = split(table, field, /[ \\n]+/)/2; for (i = 1; i <= n; i++) { volt[i] = field[2*i - 1]; amps[i] = field[2*i] } }
        $1"
}

settled() {
    model "BEGIN { printf \"%.4f\", settled($1) }"
}

# Full density for the short end of the reach, beside a run at a density with a one-period
# pattern from the vtdc of a 100 ps step. The two drifts give g and b. The near density is a
# quarter, a half or three quarters, whichever lies nearest the best density of the starting
# values.
near=$(model "BEGIN { d = (1e-6*chain($nominal)/300e-12 + b*$nominal)/(g*(s - $nominal))
    n = 4*int(4*d + 0.5); if (n < 4) n = 4; if (n > 12) n = 12; print n }")
prepare full 16 16 "$(settled 1)" 1
prepare near "$near" 16 "$nominal" 1
launch full near
read_run full
full_mean=$result_mean
full_drift=$result_drift
full_step=$result_step
full_offset=$result_offset
read_run near
near_offset=$result_offset
read -r gain bleed < <(model "BEGIN {
    sa = $full_drift + 1e-6*chain($full_mean)/300e-12; sb = $result_drift + 1e-6*chain($result_mean)/300e-12
    a11 = s - $full_mean; a12 = -$full_mean; a21 = $near/16*(s - $result_mean); a22 = -$result_mean
    det = a11*a22 - a12*a21
    printf \"%.6g %.6g\n\", (sa*a22 - a12*sb)/det, (a11*sb - a21*sa)/det }")
awk -v g="$gain" 'BEGIN { exit !(g > 0) }' \
    || fail "the converter drifts give no positive gain (g $gain, b $bleed), so it delivered no charge"
echo "fit gain_per_s $gain bleed_per_s $bleed" >> "$work/tdc_progress.txt"

# vtdc leaves its .ic by a few mV in the first period while the flying capacitors share charge,
# so each later run starts that far short of its aim, as found at the two runs so far
start_for() {
    awk -v v="$1" -v va="$full_mean" -v oa="$full_offset" -v vb="$nominal" -v ob="$near_offset" 'BEGIN {
        offset = ob + (oa - ob)*(v - vb)/(va - vb)
        if (offset > 0.02) offset = 0.02; if (offset < -0.02) offset = -0.02
        printf "%.4f", v - offset
    }'
}

# The drift model's code for a 100 ps step. Its pattern repeats only after hundreds of periods,
# so its level comes from two runs of eight periods 10 mV either side of the vtdc of a 100 ps
# step, each run's drift taken at the code's mean rate of events. Eight periods hold a whole
# number of tap cycles, so every run sees the same chain load. The charge of the events that
# the window holds over the mean comes from the run's own periods. Where every period holds the
# same count, it comes from the gain g of the drift model instead, g (vdd - v) over four events
# a period. The two runs also place the vtdc of a 100 ps step with the converter supplying the
# chain, and the code that would hold that level follows from their net drifts there.
model_code=$(model "BEGIN { printf \"%d\", 4096*(1e-6*chain($nominal)/300e-12 + b*$nominal)/(g*(s - $nominal)) + 0.5 }")
[ "$model_code" -ge 1 ] && [ "$model_code" -le 4096 ] || fail "density code $model_code of the drift model is out of range"
window=8
event=(--event-gain "$(calc "$gain*10e-9/4")")
prepare below "$model_code" 4096 "$(start_for "$(calc "$nominal - 0.01")")" $window
prepare above "$model_code" 4096 "$(start_for "$(calc "$nominal + 0.01")")" $window
launch below above
read_run below
below_offset=$(calc "$result_mean - ${run_start[below]}")
read_run above
above_offset=$(calc "$result_mean - ${run_start[above]}")
level=$("$measure" tdc-settled "$work/below.txt" --other "$work/above.txt" --vdd "$vdd" \
    --density "$(calc "$model_code/4096")" --periods $window "${event[@]}" --reach-mv 30 --target-ps 100) \
    || fail "the two runs at code $model_code near $nominal V give no code for a 100 ps step"
echo "$level" > "$work/tdc_level.txt"
drift_slope=$(field drift_slope_per_s "$level")
target=$(field target_v "$level")
code=$(awk -v d="$(field target_density "$level")" 'BEGIN { c = int(4096*d + 0.5); if (c < 1) c = 1; print c }')
[ "$code" -le 4096 ] || fail "best density code $code is out of range"
density=$(calc "$code/4096")

# The step is printed from a run of that code started at its level, which must hold it: the
# level its own drift leads to may move the step by at most 1%, an eighth of the row. A run
# that misses is run once more from that level before it is judged. Beside it runs the least
# density for the long end of the reach. Its one event in four periods lies after its window,
# so that run starts at its settled vtdc and decays slightly across the window. If no edge
# crosses all eight cells there, the step is past any target and is not printed.
launch_all() {
    while [ $# -gt 0 ]; do
        launch "${@:1:2}"
        shift $(($# < 2 ? $# : 2))
    done
}
hold() {
    "$measure" tdc-hold "$work/$1.txt" --vdd "$vdd" --density "$density" --periods $window "${event[@]}" \
        --slope "$drift_slope" --line-slope "$line_slope" --tolerance-pct 1
}
offset=$(calc "($below_offset + $above_offset)/2")
prepare held "$code" 4096 "$(calc "$target - $offset")" $window
prepare least 1 16 "$(start_for "$(settled 0.0625)")" 1
launch held least
again=()
if ! held=$(hold held); then
    read_run held
    prepare held_again "$code" 4096 \
        "$(calc "$result_mean - ($result_net)/($drift_slope) - $offset")" $window
    again+=(held_again)
fi
read_run least optional

# The least-density window holds no event, so its drift is the load alone, and with the events
# added the run shows how far its start lay from the settled vtdc. Beyond 15 mV it runs once
# more from the vtdc that this load, taken with the slope of the model, would hold. Of the runs
# that crossed the chain, the one nearer its settled vtdc is kept. One that lies above it still
# bounds the step from below, which is what the reach asks. The full-density run counts for the
# reach only if it lies within 15 mV of its settled vtdc, and is run again from there otherwise.
net_drift() {
    model "BEGIN { printf \"%.6g\", g/16*(s - $result_mean) + ($result_drift) }"
}
off_by_15mv() {
    awk -v a="$1" -v b="$2" 'BEGIN { exit !(a - b > 0.015 || b - a > 0.015) }'
}
least_net=$(net_drift)
least_step=$result_step
least_mean=$result_mean
least_settled=$(model "BEGIN { v = $result_mean; net = $least_net
    slope = g/16 + (drift(0, v - 0.01) - drift(0, v + 0.01))/0.02
    printf \"%.4f\", v + net/slope }")
full_settled=$(settled 1)
if off_by_15mv "$least_settled" "$least_mean"; then
    prepare least_again 1 16 "$(start_for "$least_settled")" 1
    again+=(least_again)
fi
if off_by_15mv "$full_settled" "$full_mean"; then
    prepare full_again 16 16 "$(start_for "$full_settled")" 1
    again+=(full_again)
fi
launch_all "${again[@]}"
if [[ " ${again[*]} " == *" held_again "* ]]; then
    held=$(hold held_again) || fail "the converter does not hold the level of code $code, see $work/held_again.txt"
fi
echo "held density $density $(tr '\n' ' ' <<< "$held")" >> "$work/tdc_progress.txt"
best_step=$(field step_ps "$held")
if [[ " ${again[*]} " == *" least_again "* ]]; then
    read_run least_again optional
    if [ "$result_step" != none ]; then
        second_net=$(net_drift)
        if [ "$least_step" = none ] \
            || awk -v a="$second_net" -v b="$least_net" 'BEGIN { exit !(a*a < b*b) }'; then
            least_step=$result_step
            least_mean=$result_mean
        fi
    fi
fi
if [[ " ${again[*]} " == *" full_again "* ]]; then
    read_run full_again
    full_mean=$result_mean
    full_step=$result_step
fi

table="$work/tdc_step.txt"
{
    echo "density step_ps"
    echo "1 $full_step"
    echo "$density $best_step"
    [ "$least_step" = none ] || echo "0.0625 $least_step"
} > "$table"

results=$("$measure" tdc-step "$table" --target-ps 100) || fail "obeclk_measure tdc-step failed on $table"
echo "$results"
echo "$figures"
best=$(field best_density "$results")
awk -v b="$best" -v c="$density" 'BEGIN { d = b - c; exit !(d < 1e-5 && d > -1e-5) }' \
    || echo "the least error is at density $best, not at the code of a 100 ps step" >&2
echo "best_code = $code"
echo "vtdc_v = $(field vtdc_mean_v "$held")"
echo "vtdc_settled_v = $(field settled_v "$held")"
echo "vtdc_offset_mv = $(field offset_mv "$held")"
echo "vtdc_net_drift_v_per_s = $(field net_drift_v_per_s "$held")"
echo "step_shift_pct = $(field step_shift_pct "$held")"
echo "settle_time_us = $(field settle_time_us "$level")"
echo "target_vtdc_v = $target"
echo "model_code = $model_code"
if grep -q '^settled_v ' <<< "$level"; then
    echo "model_code_vtdc_v = $(field settled_v "$level")"
    echo "model_code_step_ps = $(field settled_step_ps "$level")"
else
    echo "model_code_vtdc_v not printed: code $model_code settles more than 30 mV from its two runs" >&2
fi
echo "vtdc_full_v = $full_mean"
echo "vtdc_least_v = $least_mean"
echo "step_min_ps = $full_step"
if [ "$least_step" = none ]; then
    echo "step_max_ps not printed: no edge crossed all eight cells at density 1/16 (vtdc $least_mean V)" >&2
else
    echo "step_max_ps = $least_step"
fi
echo "runs = $run_count"
echo "bench_minutes = $(calc "($(date +%s) - $started)/60")"
