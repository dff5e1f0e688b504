#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
began=$(date +%s)
model="$root/build/bin/obeclk_model"
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_CORNER:?}"
vdd=${SIGNOFF_VDD:?}
temp=${SIGNOFF_TEMP:?}
corner_vdd=$vdd
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
work=$SIGNOFF_DIR
params="$work/model_params.txt"

fail() {
    echo "model bench: $*" >&2
    exit 1
}

# set_code from the dco benches, the converter, tdc and tap runs shared with the loop bench
source "$root/benches/dco_deck.sh"
source "$root/benches/model_blocks.sh"
[ -x "$fit" ] || fail "$fit is missing, build it with make -C model/fit"
cd "$work"

supply_step=0.02
temp_step=10
kicks=20

ring_runs() {
    # Period table. A grid every eight bands serves the first steps of the band search, which only
    # ask on which side of the target a band lies, and the bands between are filled in linearly in
    # band, marked so in the file. Every band within two of the 625 MHz band is measured, for the
    # last search steps, the neighbour check and the band hops, and that band also at its middle
    # fine code. The model interpolates linearly in fine within a band.
    : > periods.txt
    grid_a=() grid_b=()
    for band in 0 8 16 24 32 40 48 56 63; do
        if (( band / 8 % 2 == 0 )); then grid_a+=("$band:0") grid_b+=("$band:255"); else grid_a+=("$band:255") grid_b+=("$band:0"); fi
    done
    # grid, two decks at once
    ring_deck grid_a "${grid_a[@]}"
    ring_deck grid_b "${grid_b[@]}"
    side_by_side grid_a grid_b
    check_periods grid_a "${grid_a[@]}"
    check_periods grid_b "${grid_b[@]}"

    # band whose middle fine code lies nearest 1600 ps, the period taken linear in band between grid bands
    estimate=$(band_estimate periods.txt)
    [[ $estimate =~ ^[0-9]+$ ]] || fail "no band estimate from the grid"

    near_a=() near_b=()
    count=0
    for (( band = estimate - 2; band <= estimate + 2; band++ )); do
        (( band < 0 || band > 63 )) && continue
        for fine in 0 255; do
            grep -q "^period $band $fine " periods.txt && continue
            if (( count % 2 == 0 )); then near_a+=("$band:$fine"); else near_b+=("$band:$fine"); fi
            count=$((count + 1))
        done
    done
    # bands near 625 MHz, two decks at once
    near_b+=("$estimate:128")
    ring_deck near_a "${near_a[@]}"
    ring_deck near_b "${near_b[@]}"
    side_by_side near_a near_b
    check_periods near_a "${near_a[@]}"
    check_periods near_b "${near_b[@]}"

    # preset band: the measured band whose fine range holds 625 MHz nearest its middle, and the
    # fine code there, linear in period
    read -r band625 fine625 period625 < <(preset_code periods.txt) || fail "no measured band reaches 625 MHz"

    # supply and temperature sensitivity at the preset code
    sense_deck "$band625" "$fine625" "$period625" "$temp"

    # tap offsets from the dco bench's own script at the preset code, beside the sensitivity runs,
    # two simulators at once
    run_deck sense &
    sense_pid=$!
    tap_offsets "$band625" "$fine625" &
    taps_pid=$!
    sense_status=0
    taps_status=0
    wait "$sense_pid" || sense_status=1
    wait "$taps_pid" || taps_status=1
    [ "$sense_status" -eq 0 ] || fail "the sensitivity runs failed"
    [ "$taps_status" -eq 0 ] || fail "the tap offsets failed"
    for label in nominal supply_high supply_low temp_high temp_low; do
        grep -q "^sense $label " sense.log || fail "no period for the $label sensitivity run, see $work/sense.log"
    done
    period_nominal=$(awk '$1 == "sense" && $2 == "nominal" { printf "%.6g", $3 * 1e-12 }' sense.log)
    echo "$band625 $fine625 $period_nominal" > preset.txt

    ring_noise_decks "$band625" "$fine625" "$period_nominal"
}

# Three simulators at once, the most this bench runs. The tdc table (its sweep, its coarse window
# pass, then up to eight window decks) starts with one slot of its own, while the ring runs (two
# decks at once, the stage noise last), the converter (admittance and share one at a time, then
# six settling runs) and the probe deck share the other two. Once all three are done, their two
# slots go to the table's window decks. Each chain leaves its minutes in a file.
open_slots 1
tdc_slots=$SIMULATOR_SLOTS
open_slots 2
{ SIMULATOR_SLOTS=$tdc_slots; began_tdc=$(date +%s); tdc_tables 8; minutes_since "$began_tdc" > tdc.minutes; } &
tdc_pid=$!
{ began_ring=$(date +%s); ring_runs; run_deck noise; minutes_since "$began_ring" > ring.minutes; } &
ring_pid=$!
{ began_converter=$(date +%s); converter_runs 4 8 16; minutes_since "$began_converter" > converter.minutes; } &
converter_pid=$!
{ began_probe=$(date +%s); probe_leads; minutes_since "$began_probe" > probe.minutes; } &
probe_pid=$!
tdc_status=0
ring_status=0
converter_status=0
probe_status=0
wait "$ring_pid" || ring_status=1
wait "$converter_pid" || converter_status=1
wait "$probe_pid" || probe_status=1
add_slots "$tdc_slots" 2
wait "$tdc_pid" || tdc_status=1
[ "$tdc_status" -eq 0 ] || fail "the tdc tables failed"
[ "$ring_status" -eq 0 ] || fail "the ring runs failed"
[ "$converter_status" -eq 0 ] || fail "the converter runs failed"
[ "$probe_status" -eq 0 ] || fail "the probe runs failed"

read -r band625 fine625 period_nominal < preset.txt
read -r bleed_ms decap_pf event_share share_load_ms < converter.txt

sense_period() {
    awk -v label="$1" '$1 == "sense" && $2 == label { printf "%.6g", $3 }' sense.log
}
supply_ppm=$("$fit" sensitivity --nominal "$(sense_period nominal)" --high "$(sense_period supply_high)" \
    --low "$(sense_period supply_low)" --step "$(calc "$supply_step*1e3")" | awk '{ print $3 }') ||
    fail "supply sensitivity fit failed"
temp_ppm=$("$fit" sensitivity --nominal "$(sense_period nominal)" --high "$(sense_period temp_high)" \
    --low "$(sense_period temp_low)" --step "$temp_step" | awk '{ print $3 }') || fail "temperature sensitivity fit failed"

ring_figures=$(ring_noise_figures) || fail "ring noise fit failed"
ring_white=$(awk '$1 == "ring_white_dbc" { print $3 }' <<< "$ring_figures")
ring_corner=$(awk '$1 == "ring_flicker_corner_hz" { print $3 }' <<< "$ring_figures")

{
    echo "# $SIGNOFF_CORNER, from this bench's block simulations"
    echo "scalar vdd $vdd"
    echo "scalar temp $temp"
    "$fit" period-table --periods periods.txt || fail "the period table is incomplete"
    echo "scalar dco_supply_ppm_per_mv $supply_ppm"
    echo "scalar dco_temp_ppm_per_c $temp_ppm"
    block_rows
    awk '{ print "row conv_settled", $1, $2 }' settled.txt
    echo "scalar ring_white_dbc $ring_white"
    echo "scalar ring_flicker_corner_hz $ring_corner"
    cat probe_leads.txt
} > "$params"

# fitted values
awk '$1 == "scalar" { print $2 " = " $3 }
     $1 == "row" && $2 == "tap_offset" { print "tap_offset_" $3 "_ps = " $4 }
     $1 == "row" && $2 == "conv_settled" { print "conv_settled_" $3 "_v = " $4 }' "$params"
sort -k2,2n -k3,3n periods.txt | awk '{ print "dco_period_" $2 "_" $3 "_ps = " $4 }'
echo "tdc_rows = $(grep -c '^row tdc_' "$params")"
echo "band_625 = $band625"
echo "fine_625 = $fine625"
while read -r density settled; do
    echo "conv_settled_${density}_error_mv = $(calc "($settled - $(predict_settled "$density"))*1e3")"
done < settled.txt
echo "conv_load_ms = $share_load_ms"
awk '$1 != "ring_white_dbc" && $1 != "ring_flicker_corner_hz"' <<< "$ring_figures"

for chain in tdc ring converter probe; do
    echo "${chain}_minutes = $(cat "$chain.minutes")"
done
echo "fit_minutes = $(minutes_since "$began")"

[ -x "$model" ] || fail "$model is missing, so the loop figures cannot be made"
# a figure the model cannot make is left unprinted, so sign-off fails its row alone and judges the others
model_status=0
model_figures=$("$model" figures --params "$params" 2> model_errors.txt) || model_status=$?
grep -q '^model\.' <<< "$model_figures" || fail "the loop model made no figure on $params"
grep '^model\.' <<< "$model_figures" | sed 's/^model\.//'
if [ "$model_status" -ne 0 ]; then
    [ -s model_errors.txt ] || fail "the loop model failed on $params with no message"
    sed 's/^/# model figure not made: /' model_errors.txt
fi
echo "bench_minutes = $(minutes_since "$began")"

