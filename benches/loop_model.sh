#!/usr/bin/env bash
# usage (inside the loop bench): bash benches/loop_model.sh BAND FINE RING_FIT
# writes $SIGNOFF_DIR/model_params.txt, the loop model's parameters for a trajectory near the preset code
set -euo pipefail

root=$(pwd)
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_CORNER:?}"
vdd=${SIGNOFF_VDD:?}
temp=${SIGNOFF_TEMP:?}
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
work=$SIGNOFF_DIR

fail() {
    echo "loop model parameters: $*" >&2
    exit 1
}

[ $# -eq 3 ] || fail "three arguments expected: BAND FINE RING_FIT"
band=$1
fine=$2
ring_fit=$3
[[ $band =~ ^[0-9]+$ && $fine =~ ^[0-9]+$ ]] && (( band <= 63 && fine <= 255 )) || fail "bad preset code $band $fine"
[ -f "$ring_fit" ] || fail "$ring_fit is missing"

source "$root/benches/model_blocks.sh"
mkdir -p "$work"
cd "$work"

# one deck at a time, since the settling run takes the other slot
tap_offsets "$band" "$fine"
# the loop bench runs the tdc table beside its decks
[ -s tdc_rows.txt ] || tdc_tables
converter_events

# the preset band's periods from the presets' own ring runs, the band that the settling run's fitted ring
# is built on. Neither run lasts long enough for a band hop, so no other band is measured.
periods=$(awk -v band="$band" '
    $1 == ".param" {
        for (i = 2; i <= NF; i++) {
            split($i, pair, "=")
            if (pair[1] == "fit_band") fitted = pair[2]
            if (pair[1] ~ /^period_f[0-9]+$/) {
                if (pair[2] !~ /^[0-9.]+p$/) exit 1
                printf "row dco_period %d %d %s\n", band, substr(pair[1], 9), substr(pair[2], 1, length(pair[2]) - 1)
            }
        }
    }
    END { if (fitted != band) exit 1 }' "$ring_fit") || fail "$ring_fit is not fitted at band $band in ps"
[ "$(grep -c '^row dco_period ' <<< "$periods")" -eq 5 ] || fail "$ring_fit holds no five periods"

{
    echo "# $SIGNOFF_CORNER, from the loop bench's block runs at band $band, fine code $fine"
    echo "scalar vdd $vdd"
    echo "scalar temp $temp"
    echo "$periods"
    block_rows
} > model_params.txt
