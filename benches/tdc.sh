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
(cd "$work" && ngspice -b "$work/tdc_source.sp" > "$source_log" 2>&1) || fail "ngspice failed on $work/tdc_source.sp"
! grep -q '^FAILED' "$source_log" || fail "$(grep '^FAILED' "$source_log" | head -n 1) in $source_log"
read -r source_vtdc chain_ua nominal < <(awk '
    $1 == "LINE" { slope = $2 } $1 == "NOMINAL" { v = $2 } $1 == "CURRENT" { i = $2 }
    $1 == "DITHER" && $2 == 0 { step = $5 }
    END { if (slope == "" || v == "" || i == "" || step == "") exit 1; print v, i, v + (1/100 - 1/step)/slope }
    ' "$source_log") || fail "no line, nominal vtdc, current or step in $source_log"
figures=$(awk '$1 == "DITHER" { rise[$2] = $3; fall[$2] = $4; step[$2] = $5 }
    END {
        for (c = 0; c < 4; c++) if (!(c in rise)) exit 1
        for (c = 1; c < 4; c++)
            printf "dither%d_pct = %.2f\n", c, 100*((rise[c] - rise[0]) + (fall[c] - fall[0]))/2/step[0]
    }' "$source_log") || fail "a dither code crossed no edge of each sense, see $source_log"

# one converter run from an .ic on vtdc, one period to start and then a window of whole periods
run_count=0
simulate() {
    local num=$1 den=$2 vinit=$3 periods=$4 optional=${5:-}
    run_count=$((run_count + 1))
    local name="$work/tdc_run$run_count"
    sed -e "s#@HEADER@#$SIGNOFF_HEADER#" -e "s#@NETLIST@#$SIGNOFF_NETLIST#" -e "s#@NUM@#$num#" \
        -e "s#@DEN@#$den#" -e "s#@VINIT@#$vinit#" -e "s#@PERIODS@#$periods#" \
        -e "s#@TSTOP@#$((12 + 10 * periods + 1))n#" \
        "$deck_template" > "$name.sp"
    (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1) || fail "ngspice failed on $name.sp"
    local result
    result=$(grep '^RESULT' "$name.log" | tail -n 1) || fail "no result in $name.log"
    field() {
        echo "$result" | awk -v key="$1" '{ for (i = 2; i < NF; i++) if ($i == key) print $(i + 1) }'
    }
    local edges
    edges=$(field edges)
    result_mean=$(field vtdc_mean_v)
    result_drift=$(field drift_v_per_s)
    result_offset=$(calc "$(field vtdc_start_v) - $vinit")
    [[ "$edges" =~ ^[0-9]+$ ]] && [ -n "$result_mean" ] && [ -n "$result_drift" ] \
        || fail "unreadable result in $name.log"
    result_step=none
    if [ "$edges" -gt 0 ]; then
        result_step=$(field step_ps)
    elif [ -z "$optional" ]; then
        fail "no edge crossed the chain in $name.log"
    fi
    echo "run $run_count density $num/$den vinit $vinit step_ps $result_step vtdc_mean_v $result_mean drift_v_per_s $result_drift" >> "$work/tdc_progress.txt"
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

# Full density for the short end of the reach. A run at a density with a one-period pattern
# from the vtdc of a 100 ps step then fixes the load there, because the two drifts give g and
# b. The near density is a quarter, a half or three quarters, whichever lies nearest the best
# density of the starting values.
simulate 16 16 "$(settled 1)" 1
full_mean=$result_mean
full_drift=$result_drift
full_step=$result_step
full_offset=$result_offset
near=$(model "BEGIN { d = (1e-6*chain($nominal)/300e-12 + b*$nominal)/(g*(s - $nominal))
    n = 4*int(4*d + 0.5); if (n < 4) n = 4; if (n > 12) n = 12; print n }")
simulate "$near" 16 "$nominal" 1
near_offset=$result_offset
read -r gain bleed < <(model "BEGIN {
    sa = $full_drift + 1e-6*chain($full_mean)/300e-12; sb = $result_drift + 1e-6*chain($result_mean)/300e-12
    a11 = s - $full_mean; a12 = -$full_mean; a21 = $near/16*(s - $result_mean); a22 = -$result_mean
    det = a11*a22 - a12*a21
    printf \"%.6g %.6g\n\", (sa*a22 - a12*sb)/det, (a11*sb - a21*sa)/det }")
awk -v g="$gain" 'BEGIN { exit !(g > 0) }' \
    || fail "the converter drifts give no positive gain (g $gain, b $bleed), so it delivered no charge"

# vtdc leaves its .ic by a few mV in the first period while the flying capacitors share charge,
# so each later run starts that far short of its aim, as found at the two runs so far
start_for() {
    awk -v v="$1" -v va="$full_mean" -v oa="$full_offset" -v vb="$nominal" -v ob="$near_offset" 'BEGIN {
        offset = ob + (oa - ob)*(v - vb)/(va - vb)
        if (offset > 0.02) offset = 0.02; if (offset < -0.02) offset = -0.02
        printf "%.4f", v - offset
    }'
}

# The full-density run counts for the reach only if it lies within 15 mV of its settled vtdc,
# and is run again from there otherwise.
full_settled=$(settled 1)
if awk -v a="$full_settled" -v b="$full_mean" 'BEGIN { exit !(a - b > 0.015 || b - a > 0.015) }'; then
    simulate 16 16 "$(start_for "$full_settled")" 1
    full_mean=$result_mean
    full_step=$result_step
fi

# best density as a 12-bit code, started at the vtdc of a 100 ps step
code=$(model "BEGIN { printf \"%d\", 4096*(1e-6*chain($nominal)/300e-12 + b*$nominal)/(g*(s - $nominal)) + 0.5 }")
[ "$code" -ge 1 ] && [ "$code" -le 4096 ] || fail "best density code $code is out of range"
simulate "$code" 4096 "$(start_for "$nominal")" 1
best_mean=$result_mean
best_step=$result_step

# Least density for the long end of the reach. Its one event in four periods lies after this
# window, so the run starts at its settled vtdc and decays slightly across the window. If no
# edge crosses all eight cells there, the step is past any target and is not printed.
simulate 1 16 "$(start_for "$(settled 0.0625)")" 1 optional

# The window holds no event, so its drift is the load alone, and with the events added the run
# shows how far its start lay from the settled vtdc. Beyond 15 mV it runs once more from the
# vtdc that this load, taken with the slope of the model, would hold. Of the runs that crossed
# the chain, the one nearer its settled vtdc is kept. One that lies above it still bounds the
# step from below, which is what the reach asks.
net_drift() {
    model "BEGIN { printf \"%.6g\", g/16*(s - $result_mean) + ($result_drift) }"
}
least_net=$(net_drift)
least_step=$result_step
least_mean=$result_mean
least_settled=$(model "BEGIN { v = $result_mean; net = $least_net
    slope = g/16 + (drift(0, v - 0.01) - drift(0, v + 0.01))/0.02
    printf \"%.4f\", v + net/slope }")
if awk -v a="$least_settled" -v b="$result_mean" 'BEGIN { exit !(a - b > 0.015 || b - a > 0.015) }'; then
    simulate 1 16 "$(start_for "$least_settled")" 1 optional
    if [ "$result_step" != none ]; then
        second_net=$(net_drift)
        if [ "$least_step" = none ] \
            || awk -v a="$second_net" -v b="$least_net" 'BEGIN { exit !(a*a < b*b) }'; then
            least_step=$result_step
            least_mean=$result_mean
        fi
    fi
fi

table="$work/tdc_step.txt"
{
    echo "density step_ps"
    echo "1 $full_step"
    echo "$(calc "$code/4096") $best_step"
    [ "$least_step" = none ] || echo "0.0625 $least_step"
} > "$table"

results=$("$measure" tdc-step "$table" --target-ps 100) || fail "obeclk_measure tdc-step failed on $table"
echo "$results"
echo "$figures"
best=$(echo "$results" | awk '$1 == "best_density" { print $3 }')
awk -v b="$best" -v c="$code" 'BEGIN { d = b - c/4096; exit !(d < 1e-5 && d > -1e-5) }' \
    || echo "the least error is at density $best, not at the code of a 100 ps step" >&2
echo "best_code = $code"
echo "vtdc_v = $best_mean"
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
