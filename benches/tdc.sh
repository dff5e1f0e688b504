#!/usr/bin/env bash
# tdc step against skip density, with the converter supplying vtdc
set -euo pipefail

root=$(pwd)
deck_template="$root/benches/tdc.sp"
measure="$root/build/bin/obeclk_measure"
stdcells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
work="${SIGNOFF_DIR:?}"
vdd="${SIGNOFF_VDD:?}"
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_TEMP:?}"
started=$(date +%s)

fail() {
    echo "tdc bench failed: $*" >&2
    exit 1
}

[ -x "$measure" ] || fail "$measure is missing, build it with make -C model"

calc() {
    awk "BEGIN { printf \"%.6g\", $1 }"
}

within() {
    awk "BEGIN { exit !(($1) < ($2) && ($1) > -($2)) }"
}

clamp_vtdc() {
    calc "($1 < 0.3*$vdd) ? 0.3*$vdd : (($1 > 0.98*$vdd) ? 0.98*$vdd : $1)"
}

# one run from an .ic on vtdc, one period to start and then a window of whole periods
run_count=0
simulate() {
    local num=$1 den=$2 vinit=$3 periods=$4
    run_count=$((run_count + 1))
    local name="$work/tdc_run$run_count"
    sed -e "s#@HEADER@#$SIGNOFF_HEADER#" -e "s#@STDCELLS@#$stdcells#" \
        -e "s#@NETLIST@#$SIGNOFF_NETLIST#" -e "s#@NUM@#$num#" -e "s#@DEN@#$den#" \
        -e "s#@VINIT@#$vinit#" -e "s#@PERIODS@#$periods#" \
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
    [[ "$edges" =~ ^[0-9]+$ ]] && [ -n "$result_mean" ] && [ -n "$result_drift" ] \
        || fail "unreadable result in $name.log"
    # at the lowest densities of a slow corner an edge may not cross all eight cells, and
    # the run then serves for settling alone
    result_step=none
    [ "$edges" -gt 0 ] && result_step=$(field step_ps)
    echo "run $run_count density $num/$den vinit $vinit step_ps $result_step vtdc_mean_v $result_mean drift_v_per_s $result_drift" >> "$work/tdc_progress.txt"
}

# Settled vtdc follows r = vtdc/(vdd - vtdc), the ratio of converter to load conductance,
# which is nearly linear in density. Between densities settled so far r is interpolated, and
# elsewhere it comes from the nominal conductances.
decoupling=300e-12
load_siemens=5.7e-5
converter_siemens=8e-4
tolerance=0.006
declare -A ratio_of step_of vtdc_of unmeasured

predict_ratio() {
    local density=$1 below="" above="" d
    for d in "${!ratio_of[@]}"; do
        if awk "BEGIN { exit !($d <= $density) }"; then
            if [ -z "$below" ] || awk "BEGIN { exit !($d > $below) }"; then below=$d; fi
        fi
        if awk "BEGIN { exit !($d >= $density) }"; then
            if [ -z "$above" ] || awk "BEGIN { exit !($d < $above) }"; then above=$d; fi
        fi
    done
    if [ -n "$below" ] && [ -n "$above" ] && [ "$below" != "$above" ]; then
        calc "${ratio_of[$below]} + (${ratio_of[$above]} - ${ratio_of[$below]})*($density - $below)/($above - $below)"
    else
        calc "$converter_siemens*$density/$load_siemens"
    fi
}

predict_vtdc() {
    local ratio
    ratio=$(predict_ratio "$1")
    calc "$vdd*$ratio/(1 + $ratio)"
}

record() {
    local density=$1
    vtdc_of[$density]=$result_mean
    ratio_of[$density]=$(calc "$result_mean/($vdd - $result_mean)")
    if [ "$result_step" = none ]; then
        echo "no edge crossed the chain at density $density, left out of the table" >&2
        unmeasured[$density]=1
    else
        step_of[$density]=$result_step
    fi
}

# A density of n/16 repeats its pattern within four periods (two for even n), so its drift
# over the window is exact. It is settled from the prediction by a first step along the drift,
# then by secants on the last two drifts, falling back to halving the bracket of opposite
# drifts. Near 0.5 vdd the chain can stop passing edges, its load drops and the drift jumps,
# so a bracket narrower than the tolerance also settles it. A reach density that does not
# settle within its runs is left out, any other fails the bench.
settle() {
    local num=$1 optional=${2:-} density tau periods=4 v_last s_last v_next offset attempt=1
    local below="" above=""
    density=$(calc "$num/16")
    [ -n "${step_of[$density]:-}${unmeasured[$density]:-}" ] && return 0
    [ $((num % 2)) -eq 0 ] && periods=2
    tau=$(calc "$decoupling/($load_siemens + $converter_siemens*$density)")
    v_next=$(predict_vtdc "$density")
    simulate "$num" 16 "$v_next" "$periods"
    while ! within "($result_drift)*$tau" "$tolerance"; do
        if awk "BEGIN { exit !($result_drift > 0) }"; then below=$result_mean; else above=$result_mean; fi
        if [ -n "$below" ] && [ -n "$above" ] && within "$above - $below" "2*$tolerance"; then
            break
        fi
        if [ "$attempt" -ge 4 ]; then
            if [ -n "$optional" ]; then
                echo "vtdc did not settle at density $num/16 in $attempt runs, left out of the table" >&2
                unmeasured[$density]=1
                return 0
            fi
            fail "vtdc did not settle at density $num/16 (drift $result_drift V/s)"
        fi
        # vtdc starts a few mV off its .ic while the flying capacitors share charge, so the
        # next .ic carries the last offset
        offset=$(calc "$v_next - $result_mean")
        if [ "$attempt" -eq 1 ]; then
            v_next=$(calc "$result_mean + ($result_drift)*$tau")
        else
            v_next=$(calc "$result_mean - ($result_drift)*($result_mean - $v_last)/(($result_drift) - ($s_last))")
        fi
        if [ -n "$below" ] && [ -n "$above" ] \
            && ! awk "BEGIN { exit !(($v_next - $below)*($v_next - $above) < 0) }"; then
            v_next=$(calc "($below + $above)/2")
        fi
        v_last=$result_mean
        s_last=$result_drift
        v_next=$(clamp_vtdc "$(calc "$v_next + $offset")")
        attempt=$((attempt + 1))
        simulate "$num" 16 "$v_next" "$periods"
    done
    record "$density"
}

# vtdc that gives 100 ps, from step = a/(vtdc - v0) through two settled densities
target_vtdc() {
    local d1=$1 d2=$2
    awk "BEGIN { s1 = ${step_of[$d1]}; s2 = ${step_of[$d2]}; v1 = ${vtdc_of[$d1]}; v2 = ${vtdc_of[$d2]}
                 v0 = (s1*v1 - s2*v2)/(s1 - s2); printf \"%.6g\", v0 + s1*(v1 - v0)/100 }"
}

density_for_vtdc() {
    local v=$1 d1=$2 d2=$3
    awk "BEGIN { r = $v/($vdd - $v); r1 = ${ratio_of[$d1]}; r2 = ${ratio_of[$d2]}
                 printf \"%.6g\", $d1 + (r - r1)*($d2 - $d1)/(r2 - r1) }"
}

# reach
settle 16
settle 1 reach
full=$(calc "16/16")
least=$(calc "1/16")

# coarse bracket on n/16, at most four further densities
low=1
high=16
while [ -z "${step_of[$(calc "$low/16")]:-}" ] && [ "$low" -lt 4 ]; do
    low=$((low + 1))
    settle "$low"
done
[ -n "${step_of[$(calc "$low/16")]:-}" ] || fail "no edge crossed the chain up to density $low/16"
[ -n "${step_of[$full]:-}" ] || fail "no edge crossed the chain at full density"
tries=0
while [ $((high - low)) -gt 1 ] && [ "$tries" -lt 4 ]; do
    tries=$((tries + 1))
    low_density=$(calc "$low/16")
    high_density=$(calc "$high/16")
    if awk "BEGIN { exit !(${step_of[$low_density]} < 100 || ${step_of[$high_density]} > 100) }"; then
        break
    fi
    target=$(target_vtdc "$low_density" "$high_density")
    next=$(awk "BEGIN { n = int(16*$(density_for_vtdc "$target" "$low_density" "$high_density") + 0.5)
                        if (n <= $low) n = $low + 1; if (n >= $high) n = $high - 1; print n }")
    settle "$next"
    if awk "BEGIN { exit !(${step_of[$(calc "$next/16")]} > 100) }"; then low=$next; else high=$next; fi
done

# Fine densities of the 8-bit code between the bracket repeat only every 64 periods, too
# long to settle by drift, so each run starts from the vtdc interpolated between its settled
# neighbours and measures over four periods.
low_density=$(calc "$low/16")
high_density=$(calc "$high/16")
if [ $((high - low)) -eq 1 ] && awk "BEGIN { exit !(${step_of[$low_density]} > 100 && ${step_of[$high_density]} < 100) }"; then
    target=$(target_vtdc "$low_density" "$high_density")
    code=$(awk "BEGIN { c = int(256*$(density_for_vtdc "$target" "$low_density" "$high_density") + 0.5)
                        if (c <= 16*$low) c = 16*$low + 1; if (c >= 16*$high) c = 16*$high - 1; print c }")
    fine=0
    while [ "$fine" -lt 2 ]; do
        fine=$((fine + 1))
        density=$(calc "$code/256")
        [ -n "${step_of[$density]:-}" ] && break
        simulate "$code" 256 "$(predict_vtdc "$density")" 4
        [ "$result_step" = none ] && break
        step_of[$density]=$result_step
        vtdc_of[$density]=$result_mean
        within "$result_step - 100" 2 && break
        if awk "BEGIN { exit !($result_step > 100) }"; then neighbour=$high; else neighbour=$low; fi
        neighbour_step=${step_of[$(calc "$neighbour/16")]}
        code=$(awk "BEGIN { c = int($code + ($result_step - 100)*(16*$neighbour - $code)/($result_step - $neighbour_step) + 0.5)
                            if (c <= 16*$low) c = 16*$low + 1; if (c >= 16*$high) c = 16*$high - 1; print c }")
    done
fi

table="$work/tdc_step.txt"
echo "density step_ps" > "$table"
for density in $(printf '%s\n' "${!step_of[@]}" | sort -g); do
    echo "$density ${step_of[$density]}" >> "$table"
done

figures=$("$measure" tdc-step "$table" --target-ps 100) || fail "obeclk_measure tdc-step failed on $table"
echo "$figures"
best=$(echo "$figures" | awk '$1 == "best_density" { print $3 }')
best_key=$(calc "$best")
[ -n "${vtdc_of[$best_key]:-}" ] || fail "best density $best is not in the table"
echo "vtdc_v = ${vtdc_of[$best_key]}"
echo "step_min_ps = ${step_of[$full]}"
if [ -n "${step_of[$least]:-}" ]; then
    echo "step_max_ps = ${step_of[$least]}"
else
    echo "step_max_ps not printed: density 1/16 gave no settled step" >&2
fi
echo "runs = $run_count"
echo "bench_minutes = $(calc "($(date +%s) - $started)/60")"
