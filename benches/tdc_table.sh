#!/usr/bin/env bash
# tdc step, dither and code window on a vtdc source, as tables for the loop model
# usage: bash benches/tdc_table.sh [--no-window | --window-only] [--jobs N]
#   no option      step, dither, window and load rows
#   --no-window    step, dither and load rows, the sweep's log left in the folder for --window-only
#   --window-only  window rows alone, at the nominal vtdc of the sweep already run in this folder
#   --jobs N       the window thresholds spread over at most N decks run at once, 1 unless given
set -euo pipefail

parts="sweep window"
jobs=1
while [ $# -gt 0 ]; do
    case $1 in
        --no-window) parts="sweep" ;;
        --window-only) parts="window" ;;
        --jobs)
            [[ ${2:-} =~ ^[1-9][0-9]*$ ]] || { echo "tdc table failed: --jobs needs a count" >&2; exit 1; }
            jobs=$2
            shift
            ;;
        *) echo "tdc table failed: unknown option $1" >&2; exit 1 ;;
    esac
    shift
done

root=$(pwd)
work="${SIGNOFF_DIR:?}"
vdd="${SIGNOFF_VDD:?}"
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_TEMP:?}"
. "$root/benches/tdc_deck.sh"
source_log="$work/tdc_table_source.log"

fail() {
    echo "tdc table failed: $*" >&2
    exit 1
}

# ngspice on tdc_table_NAME.sp, a FAILED line reported before the exit status. Under a bench
# that shares its simulator slots in SIMULATOR_SLOTS (benches/model_blocks.sh), each run holds one.
simulate() {
    local name="$work/tdc_table_$1" status=0 token
    [ -z "${SIMULATOR_SLOTS:-}" ] || read -r -u "$SIMULATOR_SLOTS" token
    (cd "$work" && bash "$root/benches/simulator.sh" -b "$name.sp" > "$name.log" 2>&1) || status=$?
    [ -z "${SIMULATOR_SLOTS:-}" ] || echo >&"$SIMULATOR_SLOTS"
    ! grep -q '^FAILED' "$name.log" || fail "$(grep '^FAILED' "$name.log" | head -n 1) in $name.log"
    [ "$status" -eq 0 ] || fail "ngspice failed on $name.sp, see $name.log"
    if grep -i -E '^error|fatal|timestep too small' "$name.log" | grep -q -v -i '^error: measure'; then
        fail "ngspice reported an error in $name.sp, see $name.log"
    fi
}

# decks in order, at most $jobs at once, every one waited for before a failure ends the table
simulate_all() {
    local name pid finished status=0
    local -a running=() remaining
    for name in "$@"; do
        if [ "${#running[@]}" -ge "$jobs" ]; then
            wait -n -p finished "${running[@]}" || status=1
            remaining=()
            for pid in "${running[@]}"; do
                [ "$pid" = "$finished" ] || remaining+=("$pid")
            done
            running=("${remaining[@]}")
        fi
        simulate "$name" &
        running+=("$!")
    done
    for name in "${running[@]}"; do
        wait "$name" || status=1
    done
    [ "$status" -eq 0 ] || fail "a window deck failed, see $work/tdc_table_window_*.log"
}

# step sweep and dither, the nominal vtdc printed at full precision for the window decks
if [[ $parts == *sweep* ]]; then
    source_deck 6 | awk '$0 == ".endc" { print "set numdgt=12"; print "print nominal" } { print }' \
        > "$work/tdc_table_source.sp"
    simulate source
    awk '$1 == "POINT" { print $2, $3 }' "$source_log" > "$work/tdc_table_step.txt"
    [ "$(wc -l < "$work/tdc_table_step.txt")" -eq 6 ] || fail "the sweep did not give six points, see $source_log"

    nominal=$(awk '$1 == "NOMINAL" { print $2 }' "$source_log")
    [ -n "$nominal" ] || fail "no vtdc of a 100 ps step in $source_log"
    load_ms=$(awk -v v="$nominal" '$1 == "CURRENT" && $2 > 0 { printf "%.4f", 1e-3*$2/v; found = 1 }
        END { exit !found }' "$source_log") || fail "no supply current in $source_log"
    dither=$(awk '$1 == "DITHER" { rise[$2] = $3; fall[$2] = $4; step[$2] = $5 }
        END {
            for (c = 0; c < 4; c++) if (!(c in rise)) exit 1
            for (c = 1; c < 4; c++)
                printf "row tdc_dither %d %.4f\n", c, ((rise[c] - rise[0]) + (fall[c] - fall[0]))/2/step[0]
        }' "$source_log") || fail "a dither code crossed no edge of each sense, see $source_log"
fi

# Window at the sweep's nominal vtdc. The coarse deck brackets every threshold, then each group of
# thresholds whose brackets overlap is halved and sampled again, the groups spread over decks
# that run side by side. Every sample starts from rest, so the decks give the samples of one
# session.
if [[ $parts == *window* ]]; then
    [ -s "$source_log" ] || fail "no sweep in $work, run benches/tdc_table.sh --no-window there first"
    nominal=$(awk '$1 == "nominal" && $2 == "=" { print $3 }' "$source_log")
    [[ $nominal =~ ^[0-9.]+e[-+][0-9]+$ ]] || fail "no nominal vtdc at full precision in $source_log"
    rm -f "$work"/tdc_table_window_*

    window_open "tdc window on a vtdc source: coarse pass" "$nominal" > "$work/tdc_table_window_coarse.sp"
    window_coarse >> "$work/tdc_table_window_coarse.sp"
    window_close >> "$work/tdc_table_window_coarse.sp"
    simulate window_coarse
    coarse_log="$work/tdc_table_window_coarse.log"
    grep -q '^END$' "$coarse_log" || fail "the coarse pass stopped short, see $coarse_log"

    # one line a group, K:LO:HI for each threshold reached, a threshold joining the group before
    # when its bracket starts inside that group's
    groups=$(awk '$1 == "BRACKET" { k = $2; seen[k] = 1 }
        $1 == "bracket_low" && $2 == "=" { low[k] = $3 } $1 == "bracket_high" && $2 == "=" { high[k] = $3 }
        END {
            for (k = 1; k <= 8; k++) if (!(k in seen) || !(k in low) || !(k in high)) exit 1
            for (k = 1; k <= 8; k++) {
                if (high[k] + 0 > 1e5) continue
                if (line == "" || low[k] + 0 >= top) {
                    if (line != "") print line
                    line = k ":" low[k] ":" high[k]
                    top = high[k] + 0
                } else {
                    line = line " " k ":" low[k] ":" high[k]
                    if (high[k] + 0 > top) top = high[k] + 0
                }
            }
            if (line != "") print line
        }' "$coarse_log") || fail "the coarse pass gave no eight brackets, see $coarse_log"

    # the groups dealt in turn to as many decks as run at once, since each deck costs a start-up
    deals=()
    number=0
    while read -r group; do
        [ -n "$group" ] || continue
        deals[number % jobs]+="$group "
        number=$((number + 1))
    done <<< "$groups"
    decks=()
    for group in "${deals[@]}"; do
        name=window_${#decks[@]}
        read -r -a entries <<< "$group"
        counts=$(for entry in "${entries[@]}"; do printf ' %s' "${entry%%:*}"; done)
        {
            window_open "tdc window on a vtdc source: count$counts" "$nominal"
            window_refine "${entries[@]}"
            window_close
        } > "$work/tdc_table_$name.sp"
        decks+=("$name")
    done
    [ "${#decks[@]}" -eq 0 ] || simulate_all "${decks[@]}"
    for name in "${decks[@]}"; do
        grep -q '^END$' "$work/tdc_table_$name.log" || fail "$name stopped short, see $work/tdc_table_$name.log"
    done

    for name in window_coarse "${decks[@]}"; do
        awk '$1 == "WINDOW" { print "window", $2, $3, $4 }' "$work/tdc_table_$name.log"
    done > "$work/tdc_table_window.txt"
    window=$("$root/build/bin/obeclk_fit" window-table --samples "$work/tdc_table_window.txt" \
        --resolution "$window_resolution_ps") || fail "no window table from the scan in $work/tdc_table_window_*.log"
fi

if [[ $parts == *sweep* ]]; then
    awk '{ printf "row tdc_step %.4f %.2f\n", $1, $2 }' "$work/tdc_table_step.txt"
    echo "$dither"
fi
[[ $parts != *window* ]] || echo "$window"
[[ $parts != *sweep* ]] || echo "scalar tdc_load_ms $load_ms"
