#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
began=$(date +%s)
measure="$root/build/bin/obeclk_measure"
source "$root/benches/dco_deck.sh"
dco_bench "dco bench"
cd "$SIGNOFF_DIR"

[ -x "$measure" ] || fail "$measure is missing, build it with make -C model"

# ngspice runs in the background, two at a time at most
declare -A running
finished=" "
start_run() {
    bash "$root/benches/simulator.sh" -b "$1.sp" > "$1.log" 2>&1 &
    running[$1]=$!
}
await_run() {
    local pid name status=0
    wait -n -p pid "${running[@]}" || status=$?
    for name in "${!running[@]}"; do [ "${running[$name]}" = "$pid" ] && break; done
    unset "running[$name]"
    [ "$status" -eq 0 ] || fail "ngspice failed on $name, see $SIGNOFF_DIR/$name.log"
    finished+="$name "
}
has_finished() {
    [[ $finished == *" $1 "* ]]
}
trap 'kill "${running[@]}" 2> /dev/null || true' EXIT

# end codes, for run lengths and windows
end_codes_deck > dco_ends.sp
bash "$root/benches/simulator.sh" -b dco_ends.sp > dco_ends.log 2>&1 || fail "ngspice failed on the end codes, see $SIGNOFF_DIR/dco_ends.log"
grep '^end ' dco_ends.log > dco_ends.txt || true
estimate=$(period_estimate dco_ends.txt) || fail "the end codes were not all measured, see $SIGNOFF_DIR/dco_ends.log"

# Tuning sweep plan. Each run holds one fine code and bands whose periods lie within 30%, so a step of a
# fiftieth of the fastest period serves the whole run, and the band steps up every one and a half periods
# or so. A period is timed from the first crossing of p0, p5, p2 or p7 after a settling time, which is
# longer when coarse bits turn off because their floating plates pump for a cycle, and longest at the
# start of a run, where the ring's supply filter settles.
awk -v settle_ns="$settle_ns" "$estimate"'
    BEGIN {
        n = 0
        for (k = 0; k < 2; k++) {
            fine = 255 * k
            first = -1
            for (b = 0; b <= 63; b++) {
                p = period(b + fine * 1.9 / 255)
                if (first < 0 || p > 1.3 * period(first + fine * 1.9 / 255)) {
                    n++
                    first = b
                    start = 0
                    run_fine[n] = fine
                    run_step[n] = p / 50
                }
                if (start == 0) settle = 1.25 + settle_ns * 1e-9 / p
                else if (b % 2 == 0) settle = 0.625
                else settle = 0.25
                span = (settle + 1.125) * 1.05 * p
                codes[n] = codes[n] sprintf("%d %d %.6g %.6g %.6g\n", b, fine, start, start + settle * p, start + span)
                start += span
                run_stop[n] = start
            }
        }
        for (r = 1; r <= n; r++) cost[r] = run_stop[r] / run_step[r]
        load_a = load_b = 0
        for (i = 1; i <= n; i++) {
            best = 0
            for (r = 1; r <= n; r++) if (!(r in part) && (best == 0 || cost[r] > cost[best])) best = r
            if (load_a <= load_b) { part[best] = "a"; load_a += cost[best] } else { part[best] = "b"; load_b += cost[best] }
        }
        for (r = 1; r <= n; r++) {
            printf "run %s %d %d %.6g %.6g\n", part[r], r, run_fine[r], run_step[r], run_stop[r]
            printf "%s", codes[r]
        }
    }' > dco_plan.txt

coarse_pwl() {
    awk -v bit="$1" -v vdd="$vdd" '
        {
            value = int($1 / 2^bit) % 2 * vdd
            if (NR == 1) printf "0 %g", value
            else if (value != last) printf " %.6g %g %.6g %g", $3, last, $3 + 50e-12, value
            last = value
        }
        END { print "" }' "$2"
}

tuning_deck() {
    local part=$1 run fine step stop band start settle end node i
    preamble "dco tuning sweep, part $part"
    for i in 0 1 2 3 4 5; do echo "vc$i coarse$i 0 pwl(0 0)"; done
    for i in 0 1 2 3 4 5 6 7; do echo "vf$i fine$i 0 0"; done
    select_sources 6.25
    tap_loads
    ring_start
    control_start
    while read -r _ _ run fine step stop; do
        awk -v r="$run" '$1 == "run" { keep = ($3 == r); next } keep' dco_plan.txt > "dco_run_$run.txt"
        for i in 0 1 2 3 4 5; do echo "alter @vc$i[pwl] = [ $(coarse_pwl $i "dco_run_$run.txt") ]"; done
        for i in 0 1 2 3 4 5 6 7; do echo "alter vf$i dc=$(level $(( fine >> i & 1 )))"; done
        echo "tran $step $stop 0 $step"
        while read -r band fine start settle end; do
            echo "let total = 0"
            echo "let count = 0"
            for node in p0 p5 p2 p7; do
                cat <<EOF
let first = -1
let third = -1
meas tran first when v($node)=$half cross=1 td=$settle
meas tran third when v($node)=$half cross=3 td=$settle
if first > 0
  if third > first
    if third < $end
      let total = total + third - first
      let count = count + 1
    end
  end
end
EOF
            done
            echo "if count > 0"
            echo "  let frequency = count/total/1e6"
            echo "  echo \"row $band $fine \$&frequency\""
            echo "end"
        done < "dco_run_$run.txt"
        echo "destroy all"
    done < <(awk -v p="$part" '$1 == "run" && $2 == p' dco_plan.txt)
    echo "quit"
    echo ".endc"
    echo ".end"
}

tuning_deck a > dco_tuning_a.sp
tuning_deck b > dco_tuning_b.sp

# tap to selector delays near 625 MHz, the code from the end codes
read -r tap_band tap_fine tap_period < <(code_estimate_625 dco_ends.txt) || fail "no code near 625 MHz in the estimate"
taps_deck "$tap_band" "$tap_fine" "$tap_period" > dco_taps.sp

# start-up with every node at 0 V, a 100 ns supply ramp and start released at its end
# the run stops at the first check that finds ten full-swing cycles of p0
slow_step=$(awk "$estimate"' BEGIN { printf "%.3gp\n", period(64.9) / 50 * 1e12 }')
{
    preamble "dco start-up from 0 V"
    for i in 0 1 2 3 4 5; do echo "vc$i coarse$i 0 pwl(0 0 100n {vdd})"; done
    for i in 0 1 2 3 4 5 6 7; do echo "vf$i fine$i 0 pwl(0 0 100n {vdd})"; done
    select_sources 6.25
    tap_loads
    echo "vsupply vdd 0 pwl(0 0 100n {vdd})"
    echo "vstart start_source 0 pwl(0 0 100n 0 100.1n {vdd})"
    echo "rstart start_source start 50"
    control_start
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "let done = 0"
    first=1
    for check in 140 180 230; do
        echo "stop when time > ${check}n"
        if [ "$first" = 1 ]; then echo "tran $slow_step 310n 0 $slow_step uic"; first=0; else echo "resume"; fi
        cat <<EOF
let low = -1
let high = -1
meas tran low when v(p0)=$(awk -v v="$vdd" 'BEGIN { print 0.1 * v }') fall=11 td=100n
if low > 0
  meas tran high when v(p0)=$(awk -v v="$vdd" 'BEGIN { print 0.9 * v }') rise=1 td=\$&low
end
if high > 0
  let done = 1
end
delete all
if done = 0
EOF
    done
    echo "resume"
    for check in 140 180 230; do echo "end"; done
    echo "wrdata dco_startup.txt v(p0) v(vdd)"
    echo "quit"
    echo ".endc"
    echo ".end"
} > dco_startup.sp


# tuning table and the spacing deck, once both parts of the sweep are done
prepare_spacing() {
    # codes whose window missed are timed again alone, from a run long enough for any corner
    grep -h '^row ' dco_tuning_a.log dco_tuning_b.log | cut -d' ' -f2- > dco_rows.txt
    missing=$(awk 'NR == FNR { seen[$1 " " $2] = 1; next } $1 != "run" && !(($1 " " $2) in seen) { print $1 ":" $2 }' \
        dco_rows.txt dco_plan.txt)
    if [ -n "$missing" ]; then
        echo "dco bench: timing $(wc -w <<< "$missing") codes again alone" >&2
        (cd "$root" && bash benches/dco_frequency.sh $missing) > dco_missing.txt \
            || fail "the codes missed by the sweep could not be timed alone"
        awk -F'[_ =]+' '/^freq_mhz_/ { print $3, $4, $5 }' dco_missing.txt >> dco_rows.txt
    fi
    {
        echo "band fine freq_mhz"
        sort -n -k1,1 -k2,2 dco_rows.txt
    } > dco_tuning.txt
    rows=$(( $(wc -l < dco_tuning.txt) - 1 ))
    [ "$rows" -eq 128 ] || fail "$rows of 128 codes measured, see $SIGNOFF_DIR/dco_tuning_a.log and dco_tuning_b.log"
    "$measure" tuning dco_tuning.txt > dco_tuning.figures || fail "tuning measure failed"

    # the band whose fine range holds 625 MHz nearest its middle, and the fine code there
    read -r band625 fine625 step625 < <(awk '
        NR > 1 { if ($2 == 0) high[$1] = $3; else low[$1] = $3 }
        END {
            best = -1
            for (b in high) {
                if (!(b in low) || high[b] < 625 || low[b] > 625) continue
                fine = 255 * (high[b] - 625) / (high[b] - low[b])
                if (best < 0 || (fine - 127.5)^2 < (bestfine - 127.5)^2) { best = b; bestfine = fine }
            }
            if (best < 0) exit 1
            printf "%d %d %.6g\n", best, int(bestfine + 0.5), (high[best] - low[best]) / 255
        }' dco_tuning.txt) || fail "no band reaches 625 MHz"

    # Phase spacing at bands 1, 2, 4, 63 and band_625, each from its own start, with a fixed 10 ps step because
    # the edge shape does not scale with the band. Rises 4 to 6 of clk0 after the supply filter's settling time
    # are timed, which lies within 0.02 ps of rises 9 to 11 in band 1.
    # Each band takes the fine code nearest 625 MHz if its range holds it, otherwise 128.
    spacing_code() {
        awk -v band="$1" '
            NR > 1 && $1 == band { if ($2 == 0) high = $3; else low = $3 }
            END {
                if (!(low > 0) || !(high > 0)) exit 1
                fine = 128
                if (high >= 625 && low <= 625) fine = int(255 * (high - 625) / (high - low) + 0.5)
                period = 1e-6 / high + (1e-6 / low - 1e-6 / high) * fine / 255
                printf "%d %.4gn\n", fine, 6.6 * period * 1e9 + settle
            }' settle="$settle_ns" dco_tuning.txt
    }

    run_spacing() {
        local band=$1 fine=$2 stop=$3
        set_code "$band" "$fine"
        echo "tran 10p $stop 0 10p"
        spacing_edges "${settle_ns}n"
        cat <<EOF
if vecmin(edges) > 0
  if vecmin(spacings) > 0
    let deviation = vecmax(abs(spacings - (third - first)/16))*1e12
    echo "spacing $band \$&deviation"
    if deviation > \$worst
      set worst = "\$&deviation"
    end
  end
end
EOF
    }

    # power at the 625 MHz code over the same two periods
    run_power() {
        cat <<EOF
if first > 0
  if third > first
    let current = 0
    meas tran current avg i(vsense_dco) from=\$&first to=\$&third
    let frequency = 2/(third - first)/1e6
    let power = current*$vdd*1e3
    echo "point \$&frequency \$&power"
  end
end
EOF
    }

    spacing_bands="1 2 4 63"
    case " $spacing_bands " in *" $band625 "*) ;; *) spacing_bands="$spacing_bands $band625" ;; esac
    {
        running_ring "dco phase spacing and power"
        echo 'set worst = "-1"'
        for band in $spacing_bands; do
            read -r fine stop < <(spacing_code "$band") || fail "band $band is missing from the tuning table"
            if [ "$band" = "$band625" ]; then fine=$fine625; fi
            run_spacing "$band" "$fine" "$stop"
            if [ "$band" = "$band625" ]; then run_power; fi
            echo "destroy all"
        done
        echo 'echo "worst $worst"'
        echo "quit"
        echo ".endc"
        echo ".end"
    } > dco_spacing.sp
}

start_run dco_tuning_a
start_run dco_tuning_b
pending=(dco_spacing dco_taps dco_startup)
while [ ${#pending[@]} -gt 0 ] || [ ${#running[@]} -gt 0 ]; do
    if [ ${#running[@]} -lt 2 ] && [ ${#pending[@]} -gt 0 ]; then
        next=""
        for name in "${pending[@]}"; do
            if [ "$name" != dco_spacing ] || { has_finished dco_tuning_a && has_finished dco_tuning_b; }; then
                next=$name
                break
            fi
        done
        if [ -n "$next" ]; then
            if [ "$next" = dco_spacing ]; then prepare_spacing; fi
            start_run "$next"
            pending=($(printf '%s\n' "${pending[@]}" | grep -vx "$next" || true))
            continue
        fi
    fi
    await_run
done

spacings=$(grep -c '^spacing ' dco_spacing.log || true)
[ "$spacings" -eq "$(wc -w <<< "$spacing_bands")" ] || fail "$spacings of $(wc -w <<< "$spacing_bands") bands measured for spacing, see $SIGNOFF_DIR/dco_spacing.log"
read -r _ worst < <(grep '^worst ' dco_spacing.log) || fail "the spacing run gave no worst case, see $SIGNOFF_DIR/dco_spacing.log"
read -r _ freq625 power625 < <(grep '^point ' dco_spacing.log) || fail "the power run measured nothing, see $SIGNOFF_DIR/dco_spacing.log"
awk -v p="$power625" 'BEGIN { exit !(p > 0) }' || fail "the power run gave $power625 mW"

grep '^tap ' dco_taps.log > dco_taps.txt || true
[ "$(wc -l < dco_taps.txt)" -eq 8 ] || fail "$(wc -l < dco_taps.txt) of 8 tap delays measured, see $SIGNOFF_DIR/dco_taps.log"
tap_spread=$(awk '{ if (NR == 1 || $3 < low) low = $3; if (NR == 1 || $3 > high) high = $3 } END { print high - low }' dco_taps.txt)

[ -s dco_startup.txt ] || fail "the start-up run wrote no waveform, see $SIGNOFF_DIR/dco_startup.log"
"$measure" startup dco_startup.txt --signal 'v(p0)' --supply 'v(vdd)' --vdd "$vdd" --cycles 8 \
    > dco_startup.figures || fail "start-up measure failed"

cat dco_tuning.figures dco_startup.figures
echo "fine_step_mhz = $step625"
echo "power_mw = $power625"
echo "band_625 = $band625"
echo "fine_625 = $fine625"
echo "freq_625_mhz = $freq625"
echo "spacing_systematic_ps = $worst"
grep '^spacing ' dco_spacing.log | while read -r _ band deviation; do echo "spacing_band_${band}_ps = $deviation"; done
echo "tap_spread_ps = $tap_spread"
echo "tap_band = $tap_band"
echo "tap_fine = $tap_fine"
awk -v s="$(( $(date +%s) - began ))" 'BEGIN { printf "bench_minutes = %.2f\n", s / 60 }'
