#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
began=$(date +%s)
model="$root/build/bin/obeclk_model"
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_CORNER:?}"
vdd=${SIGNOFF_VDD:?}
temp=${SIGNOFF_TEMP:?}
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
top=$SIGNOFF_DIR
work=$top
params="$top/drift_params.txt"

fail() {
    echo "drift bench: $*" >&2
    exit 1
}

source "$root/benches/jobs.sh"
source "$root/benches/dco_deck.sh"
source "$root/benches/model_blocks.sh"
[ -x "$fit" ] || fail "$fit is missing, build it with make -C model/fit"
[ -x "$model" ] || fail "$model is missing, build it with make -C model"
cd "$top"

supply_step=0.02
temp_step=10
kicks=20
simulators=3
# Supply sensitivity that sizes the first pass of band runs before the ring's own is measured. The
# measured one then checks the pass and a second pass adds what it left out.
sizing_ppm_per_mv=1200

# the ramps' supply span, toward the far end of the range and both ways from its middle
read -r supply_low supply_high < <(awk -v v="$vdd" 'BEGIN {
    if (v > 1.8 + 1e-3) print v - 0.09, v; else if (v < 1.8 - 1e-3) print v, v + 0.09; else print v - 0.09, v + 0.09 }')

# Both ends of the temperature range and a point between them: the corner's own temperature, or the middle of
# the range at a corner that sits on an end. The ring's period is far from linear in temperature at ss (the
# 10 C runs at 125 C give three times the slope of the line from -40 C), so two points alone are not enough.
# Each point has a folder, and the header of every point but the corner's own moves its .temp line alone.
awk -v t="$temp" 'BEGIN { exit !(t >= -40 && t <= 125) }' || fail "the corner's temperature $temp C lies outside -40 to 125 C"
[ "$(grep -c '^\.temp ' "$SIGNOFF_HEADER")" -eq 1 ] || fail "$SIGNOFF_HEADER holds no single .temp line"
# a temperature as it may stand in a figure's name (m40, 42p5)
label_of() {
    awk -v t="$1" 'BEGIN { label = sprintf("%g", t < 0 ? -t : t); sub(/\./, "p", label); printf "%s%s", t < 0 ? "m" : "", label }'
}
corner=$(label_of "$temp")
labels=()
declare -A temperature_of header_of
middle=$(awk -v t="$temp" 'BEGIN { print (t > -40 && t < 125) ? t : 42.5 }')
for point in -40 "$middle" "$temp" 125; do
    label=$(label_of "$point")
    [ -z "${temperature_of[$label]:-}" ] || continue
    labels+=("$label")
    temperature_of[$label]=$(awk -v t="$point" 'BEGIN { printf "%g", t }')
    mkdir -p "$top/temp_$label"
    if [ "$label" = "$corner" ]; then
        header_of[$label]=$SIGNOFF_HEADER
    else
        header_of[$label]="$top/temp_$label/header.spice"
        sed "s/^\.temp .*/.temp ${temperature_of[$label]}/" "$SIGNOFF_HEADER" > "${header_of[$label]}"
    fi
done
# in rising temperature
mapfile -t labels < <(for label in "${labels[@]}"; do echo "${temperature_of[$label]} $label"; done | sort -g | awk '{ print $2 }')

# a command in one point's folder, with its header and temperature
at_point() {
    local label=$1
    shift
    (
        work="$top/temp_$label"
        cd "$work"
        export SIGNOFF_HEADER=${header_of[$label]} SIGNOFF_TEMP=${temperature_of[$label]}
        "$@"
    )
}

# waits for every job given, then fails if one did
wait_all() {
    local job status=0
    for job in "$@"; do
        wait "$job" || status=1
    done
    return "$status"
}

# grid every eight bands at fine 0 and 255, two decks
grid_a=() grid_b=()
for band in 0 8 16 24 32 40 48 56 63; do
    if (( band / 8 % 2 == 0 )); then grid_a+=("$band:0") grid_b+=("$band:255"); else grid_a+=("$band:255") grid_b+=("$band:0"); fi
done
grid_runs() {
    : > periods.txt
    ring_deck grid_a "${grid_a[@]}"
    ring_deck grid_b "${grid_b[@]}"
    side_by_side grid_a grid_b
    check_periods grid_a "${grid_a[@]}"
    check_periods grid_b "${grid_b[@]}"
}

# the tdc sweep at every point, with the window scan after it at the corner's own temperature
tdc_runs() {
    if [ "$1" = "$corner" ]; then tdc_tables "$simulators"; else tdc_sweep; fi
}

# Every chain draws on one set of simulator slots. The tdc and converter chains run through to the
# end, while the ring runs wait for the grid of every point.
open_slots "$simulators"
chains=()
grid_jobs=()
for label in "${labels[@]}"; do
    at_point "$label" tdc_runs "$label" &
    chains+=("$!")
    at_point "$label" converter_runs 8 &
    chains+=("$!")
    at_point "$label" grid_runs &
    grid_jobs+=("$!")
done
# the ring's lead after a probe, at the corner's own temperature alone
at_point "$corner" probe_leads &
chains+=("$!")
wait_all "${grid_jobs[@]}" || { wait_all "${chains[@]}" || true; fail "a grid run failed"; }

# Bands whose fine range holds 1600 ps at a supply within the ramps' span at one point, widened by
# MARGIN bands either side. Unmeasured bands are taken linear in band between measured ones, and the
# supply at PPM per mV.
reach_bands() {
    local periods=$1 ppm=$2 margin=$3
    "$fit" period-table --periods "$periods" | awk -v v="$vdd" -v low="$supply_low" -v high="$supply_high" \
        -v k="$ppm" -v m="$margin" '
        $1 == "row" { period[$3, $4] = $5 }
        END {
            fast = 1 + k * 1e-3 * (high - v)
            slow = 1 + k * 1e-3 * (low - v)
            first = -1
            for (b = 0; b < 64; b++)
                if (period[b, 0] / fast <= 1600 && period[b, 255] / slow >= 1600) {
                    if (first < 0) first = b
                    last = b
                }
            if (first < 0) exit 1
            for (b = first - m; b <= last + m; b++) if (b >= 0 && b <= 63) print b
        }'
}

# bands that a point needs: those reached at it and at the points on either side, because the model
# interpolates between neighbouring points
needed_bands() {
    local ppm=$1 margin=$2 index=$3 other
    for (( other = index - 1; other <= index + 1; other++ )); do
        (( other < 0 || other >= ${#labels[@]} )) && continue
        reach_bands "$top/temp_${labels[other]}/periods.txt" "$ppm" "$margin" ||
            fail "no band holds 625 MHz at ${temperature_of[${labels[other]}]} C"
    done | sort -n -u
}

# Runs every code of the needed bands not measured yet at each point, in decks of at most eight codes
# side by side, and appends their periods once all are done. It is called where a failure does not end
# the shell, so each step is checked.
band_pass() {
    local pass=$1 ppm=$2 margin=$3 index label band bands fine name start
    local -a jobs=() decks=() codes=()
    declare -A deck_codes=()
    for index in "${!labels[@]}"; do
        label=${labels[index]}
        codes=()
        bands=$(needed_bands "$ppm" "$margin" "$index") || return 1
        for band in $bands; do
            for fine in 0 255; do
                grep -q "^period $band $fine " "$top/temp_$label/periods.txt" || codes+=("$band:$fine")
            done
        done
        for (( start = 0; start < ${#codes[@]}; start += 8 )); do
            name="bands${pass}_${#decks[@]}"
            decks+=("$label:$name")
            deck_codes[$label:$name]="${codes[*]:start:8}"
            at_point "$label" ring_deck "$name" "${codes[@]:start:8}" || return 1
            at_point "$label" run_deck "$name" &
            jobs+=("$!")
        done
    done
    wait_all "${jobs[@]}" || return 1
    for name in "${decks[@]}"; do
        # shellcheck disable=SC2086
        at_point "${name%%:*}" check_periods "${name#*:}" ${deck_codes[$name]} || return 1
    done
    echo "${#decks[@]}"
}

ring_status=0
ring_runs() {
    band_pass 1 "$sizing_ppm_per_mv" 1 > /dev/null || fail "the first band pass failed"

    # preset code at the corner, then its sensitivity runs beside the tap offsets
    read -r band625 fine625 period625 < <(preset_code "$top/temp_$corner/periods.txt") ||
        fail "no measured band reaches 625 MHz at $temp C"
    at_point "$corner" sense_deck "$band625" "$fine625" "$period625" "$temp" || fail "no sensitivity deck"
    at_point "$corner" run_deck sense &
    sense_job=$!
    at_point "$corner" tap_offsets "$band625" "$fine625" &
    taps_job=$!
    wait_all "$sense_job" "$taps_job" || fail "the sensitivity runs or the tap offsets failed"
    for name in nominal supply_high supply_low temp_high temp_low; do
        grep -q "^sense $name " "$top/temp_$corner/sense.log" ||
            fail "no period for the $name sensitivity run, see $top/temp_$corner/sense.log"
    done
    sense_period() {
        awk -v label="$1" '$1 == "sense" && $2 == label { printf "%.6g", $3 }' "$top/temp_$corner/sense.log"
    }
    supply_ppm=$("$fit" sensitivity --nominal "$(sense_period nominal)" --high "$(sense_period supply_high)" \
        --low "$(sense_period supply_low)" --step "$(calc "$supply_step*1e3")" | awk '{ print $3 }') ||
        fail "supply sensitivity fit failed"
    temp_ppm=$("$fit" sensitivity --nominal "$(sense_period nominal)" --high "$(sense_period temp_high)" \
        --low "$(sense_period temp_low)" --step "$temp_step" | awk '{ print $3 }') ||
        fail "temperature sensitivity fit failed"
    period_nominal=$(calc "$(sense_period nominal)*1e-12")
    echo "$band625 $fine625 $period_nominal $supply_ppm $temp_ppm" > "$top/preset.txt"

    # ring noise at the preset code, beside the check of the first pass against the measured supply
    # sensitivity, which adds any band that it left out
    { at_point "$corner" ring_noise_decks "$band625" "$fine625" "$period_nominal" &&
        at_point "$corner" run_deck noise; } &
    noise_job=$!
    second=$(band_pass 2 "$supply_ppm" 1) || { wait_all "$noise_job" || true; fail "the second band pass failed"; }
    echo "$second" > "$top/second_pass.txt"
    wait_all "$noise_job" || fail "the ring noise runs failed"
}
began_rings=$(date +%s)
ring_runs &
wait "$!" || ring_status=1
ring_minutes=$(minutes_since "$began_rings")
chain_status=0
wait_all "${chains[@]}" || chain_status=1
[ "$ring_status" -eq 0 ] || fail "the ring runs failed"
[ "$chain_status" -eq 0 ] || fail "a tdc, converter or probe run failed"
tables_minutes=$(minutes_since "$began")

read -r band625 fine625 period_nominal supply_ppm temp_ppm < "$top/preset.txt"

# every band that a point needs now holds both end codes there
for index in "${!labels[@]}"; do
    label=${labels[index]}
    bands=$(needed_bands "$supply_ppm" 1 "$index") || fail "no band list at ${temperature_of[$label]} C"
    for band in $bands; do
        for fine in 0 255; do
            grep -q "^period $band $fine " "$top/temp_$label/periods.txt" ||
                fail "band $band fine $fine is needed at ${temperature_of[$label]} C and was not run"
        done
    done
done
ring_figures=$(at_point "$corner" ring_noise_figures) || fail "ring noise fit failed"
ring_white=$(awk '$1 == "ring_white_dbc" { print $3 }' <<< "$ring_figures")
ring_corner=$(awk '$1 == "ring_flicker_corner_hz" { print $3 }' <<< "$ring_figures")

# The corner's own tables first, as the model bench writes them, then a section for each other point
# with the tables that move with temperature.
{
    echo "# $SIGNOFF_CORNER, from this bench's block simulations at $(for label in "${labels[@]}"; do printf '%s C ' "${temperature_of[$label]}"; done)"
    echo "scalar vdd $vdd"
    echo "scalar temp $temp"
    "$fit" period-table --periods "$top/temp_$corner/periods.txt" || fail "the period table at $temp C is incomplete"
    echo "scalar dco_supply_ppm_per_mv $supply_ppm"
    echo "scalar dco_temp_ppm_per_c $temp_ppm"
    at_point "$corner" block_rows
    awk '{ print "row conv_settled", $1, $2 }' "$top/temp_$corner/settled.txt"
    echo "scalar ring_white_dbc $ring_white"
    echo "scalar ring_flicker_corner_hz $ring_corner"
    cat "$top/temp_$corner/probe_leads.txt"
    for label in "${labels[@]}"; do
        [ "$label" != "$corner" ] || continue
        folder="$top/temp_$label"
        echo ""
        echo "temperature ${temperature_of[$label]}"
        "$fit" period-table --periods "$folder/periods.txt" || fail "the period table at ${temperature_of[$label]} C is incomplete"
        grep -E '^(row tdc_(step|dither)|scalar tdc_load_ms) ' "$folder/tdc_sweep_rows.txt"
        read -r bleed_ms decap_pf event_share _ < "$folder/converter.txt"
        echo "scalar conv_event_share $event_share"
        echo "scalar conv_bleed_ms $bleed_ms"
        echo "scalar conv_decap_pf $decap_pf"
    done
} > "$params"

# fitted values at each point
echo "band_625 = $band625"
echo "fine_625 = $fine625"
echo "dco_supply_ppm_per_mv = $supply_ppm"
echo "dco_temp_ppm_per_c = $temp_ppm"
echo "ring_white_dbc = $ring_white"
echo "ring_flicker_corner_hz = $ring_corner"
for label in "${labels[@]}"; do
    folder="$top/temp_$label"
    echo "measured_bands_$label = $(awk '$3 == 0 { print $2 }' "$folder/periods.txt" | sort -u | wc -l)"
    echo "vtdc_100ps_${label}_v = $(awk '$1 == "NOMINAL" { printf "%.4f", $2 }' "$folder/tdc/tdc_table_source.log")"
    read -r bleed_ms decap_pf event_share share_load_ms < "$folder/converter.txt"
    read -r density settled < "$folder/settled.txt"
    echo "conv_settled_${label}_error_mv = $(calc "($settled - $(predict_settled "$density"))*1e3")"
done
echo "second_pass_decks = $(cat "$top/second_pass.txt")"
echo "ring_minutes = $ring_minutes"
echo "tables_minutes = $tables_minutes"

# The drift cases on as many threads as the simulators had. A figure the model cannot make is left
# unprinted, so sign-off fails its row alone.
began_model=$(date +%s)
model_status=0
model_figures=$("$model" drift --params "$params" --jobs "$simulators" --trace "$top/drift_trace.txt" \
    2> "$top/model_errors.txt") || model_status=$?

# A band that the cases held, or probed beside the held one, must have been run at the two points that the
# model interpolates between at that temperature, because the period table fills the other bands in linearly
# between grid bands. A band is held from its trace line to the case's next one, so both temperatures count.
if [ -s "$top/drift_trace.txt" ]; then
    unmeasured=$(for label in "${labels[@]}"; do
        awk -v t="${temperature_of[$label]}" '$3 == 0 { print "measured", t, $2 }' "$top/temp_$label/periods.txt"
    done | awk '
        $1 == "measured" { if (!($2 in seen)) { seen[$2] = 1; points[n++] = $2 + 0 } run[$2 + 0, $3] = 1; next }
        FNR == 1 { for (i = 0; i < n; i++) for (j = i + 1; j < n; j++) if (points[j] < points[i]) { x = points[i]; points[i] = points[j]; points[j] = x } next }
        function check(temp, band,    i, b) {
            for (i = 1; i + 1 < n && points[i] < temp; i++);
            for (b = band - 1; b <= band + 1; b++)
                if (b >= 0 && b <= 63 && (!((points[i - 1], b) in run) || !((points[i], b) in run)))
                    printf "band %d between %g and %g C\n", b, points[i - 1], points[i]
        }
        { check($5, $6); if ($1 in last) check(last[$1], $6); last[$1] = $5 }
    ' - "$top/drift_trace.txt" | sort -u)
    [ -z "$unmeasured" ] || fail "the drift cases reached bands that were not run: $(paste -s -d, <<< "$unmeasured")"
fi
grep '^#' <<< "$model_figures" || true
grep -q '^drift\.' <<< "$model_figures" || fail "the loop model made no drift figure on $params: $(cat "$top/model_errors.txt")"
grep '^drift\.' <<< "$model_figures" | sed 's/^drift\.//'
if [ "$model_status" -ne 0 ]; then
    [ -s "$top/model_errors.txt" ] || fail "the loop model failed on $params with no message"
    sed 's/^/# drift figure not made: /' "$top/model_errors.txt"
fi
echo "model_minutes = $(minutes_since "$began_model")"
echo "bench_minutes = $(minutes_since "$began")"
