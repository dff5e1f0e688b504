#!/usr/bin/env bash
set -euo pipefail

usage="usage: bash benches/dco_taps.sh [BAND FINE]"
root=$(pwd)
source "$root/benches/dco_deck.sh"
dco_bench dco_taps
cd "$SIGNOFF_DIR"

# code near 625 MHz, given or estimated from the end codes
if [ $# -eq 2 ]; then
    [[ $1 =~ ^[0-9]+$ && $2 =~ ^[0-9]+$ ]] && (( $1 <= 63 && $2 <= 255 )) || fail "bad code $1 $2, $usage"
    band=$1
    fine=$2
    period=1.6e-9
else
    [ $# -eq 0 ] || fail "$usage"
    end_codes_deck > dco_taps_ends.sp
    bash "$root/benches/simulator.sh" -b dco_taps_ends.sp > dco_taps_ends.log 2>&1 || fail "ngspice failed on the end codes, see $SIGNOFF_DIR/dco_taps_ends.log"
    grep '^end ' dco_taps_ends.log > dco_taps_ends.txt || true
    read -r band fine period < <(code_estimate_625 dco_taps_ends.txt) \
        || fail "no code near 625 MHz from the end codes, see $SIGNOFF_DIR/dco_taps_ends.log"
fi

taps_deck "$band" "$fine" "$period" > dco_taps_run.sp
bash "$root/benches/simulator.sh" -b dco_taps_run.sp > dco_taps_run.log 2>&1 || fail "ngspice failed on the tap delays, see $SIGNOFF_DIR/dco_taps_run.log"
grep '^tap ' dco_taps_run.log > dco_taps_run.txt || true
[ "$(wc -l < dco_taps_run.txt)" -eq 8 ] || fail "$(wc -l < dco_taps_run.txt) of 8 tap delays measured, see $SIGNOFF_DIR/dco_taps_run.log"

# offsets from the mean delay
awk '{ delay[$2] = $3; total += $3 } END { for (k = 0; k < 8; k++) printf "row tap_offset %d %.4f\n", k, delay[k] - total / 8 }' dco_taps_run.txt
