#!/usr/bin/env bash
# tdc step, dither and code window on a vtdc source, as tables for the loop model
# usage: bash benches/tdc_table.sh [--no-window]   (--no-window: step and dither rows alone, without the scan)
set -euo pipefail

scan=window
case "${1:-}" in
    "") ;;
    --no-window) scan="" ;;
    *) echo "tdc table failed: unknown option $1" >&2; exit 1 ;;
esac

root=$(pwd)
work="${SIGNOFF_DIR:?}"
vdd="${SIGNOFF_VDD:?}"
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_TEMP:?}"
. "$root/benches/tdc_deck.sh"

fail() {
    echo "tdc table failed: $*" >&2
    exit 1
}

simulate() {
    local name="$work/tdc_table_$1"
    cat > "$name.sp"
    (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1) || fail "ngspice failed on $name.sp"
    ! grep -q '^FAILED' "$name.log" || fail "$(grep '^FAILED' "$name.log" | head -n 1) in $name.log"
    log="$name.log"
}

simulate source < <(source_deck 6 $scan)
awk '$1 == "POINT" { print $2, $3 }' "$log" > "$work/tdc_table_step.txt"
[ "$(wc -l < "$work/tdc_table_step.txt")" -eq 6 ] || fail "the sweep did not give six points, see $log"
nominal=$(awk '$1 == "NOMINAL" { print $2 }' "$log")
[ -n "$nominal" ] || fail "no vtdc of a 100 ps step in $log"

load_ms=$(awk -v v="$nominal" '$1 == "CURRENT" && $2 > 0 { printf "%.4f", 1e-3*$2/v; found = 1 }
    END { exit !found }' "$log") || fail "no supply current in $log"
dither=$(awk '$1 == "DITHER" { rise[$2] = $3; fall[$2] = $4; step[$2] = $5 }
    END {
        for (c = 0; c < 4; c++) if (!(c in rise)) exit 1
        for (c = 1; c < 4; c++)
            printf "row tdc_dither %d %.4f\n", c, ((rise[c] - rise[0]) + (fall[c] - fall[0]))/2/step[0]
    }' "$log") || fail "a dither code crossed no edge of each sense, see $log"
window=""
if [ -n "$scan" ]; then
    awk '$1 == "WINDOW" { print "window", $2, $3, $4 }' "$log" > "$work/tdc_table_window.txt"
    window=$("$root/build/bin/obeclk_fit" window-table --samples "$work/tdc_table_window.txt" \
        --resolution "$window_resolution_ps") || fail "no window table from the scan in $log"
fi

awk '{ printf "row tdc_step %.4f %.2f\n", $1, $2 }' "$work/tdc_table_step.txt"
echo "$dither"
[ -z "$window" ] || echo "$window"
echo "scalar tdc_load_ms $load_ms"
