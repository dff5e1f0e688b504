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

# Decks side by side, each in a simulator slot. All are waited for before a failure ends the
# bench, so no run is left behind.
side_by_side() {
    local name status=0
    local -a jobs=()
    for name in "$@"; do
        run_deck "$name" &
        jobs+=("$!")
    done
    for name in "${jobs[@]}"; do
        wait "$name" || status=1
    done
    [ "$status" -eq 0 ] || fail "a run of $* failed"
}

minutes_since() {
    awk -v s="$(( $(date +%s) - $1 ))" 'BEGIN { printf "%.2f", s / 60 }'
}

# period guess from the typical tuning curve, used only to size the run
guess_period() {
    awk -v b="$1" -v f="$2" 'BEGIN { printf "%.4g", 0.83e-9 + 2.0e-9 * (b + f * 1.9 / 255) / 64.9 }'
}

# one code, p0 timed over one period, run again longer when a slow corner outruns the guess
ring_code() {
    local band=$1 fine=$2 guess
    guess=$(guess_period "$band" "$fine")
    set_code "$band" "$fine"
    cat <<EOF
destroy all
tran $(calc "$guess/50") $(calc "$guess*5") 0 $(calc "$guess/50")
let ta = -1
let tb = -1
meas tran ta when v(p0)=$half rise=2
meas tran tb when v(p0)=$half rise=3
if tb < 0
  destroy all
  tran $(calc "$guess/50") $(calc "$guess*15") 0 $(calc "$guess/50")
  let ta = -1
  let tb = -1
  meas tran ta when v(p0)=$half rise=2
  meas tran tb when v(p0)=$half rise=3
end
if ta > 0
  if tb > ta
    let period_ps = (tb - ta)*1e12
    echo "period $band $fine \$&period_ps"
  end
end
EOF
}

ring_deck() {
    local name=$1 code
    shift
    {
        deck_start "model bench ring periods" model_ring.sp
        for code in "$@"; do ring_code "${code%:*}" "${code#*:}"; done
        deck_end
    } > "$name.sp"
}

check_periods() {
    local name=$1 code
    shift
    for code in "$@"; do
        grep -q "^period ${code%:*} ${code#*:} " "$name.log" || fail "no period for code $code, see $work/$name.log"
    done
    grep '^period ' "$name.log" >> periods.txt
}

# settled vtdc of the event model at a density, four events a reference period, with the
# stand-in's load
predict_settled() {
    awk -v d="$1" -v s="$event_share" -v c="$decap_pf" -v g="$bleed_ms" -v l="$share_load_ms" -v v="$vdd" \
        'BEGIN { a = 4 * d * s * c * 1e-12 / ((g + l) * 1e-3 * 10e-9); printf "%.6g", v * a / (1 + a) }'
}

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
    estimate=$(awk '
        { period[$2, $3] = $4; if ($3 == 0) bands[$2] = 1 }
        END {
            n = 0
            for (b in bands) list[n++] = b + 0
            for (i = 0; i < n; i++) for (j = i + 1; j < n; j++) if (list[j] < list[i]) { t = list[i]; list[i] = list[j]; list[j] = t }
            best = -1
            for (b = 0; b <= 63; b++) {
                for (i = 0; i + 1 < n && list[i + 1] < b; i++);
                lo = list[i]; hi = list[i + 1]
                mid_lo = (period[lo, 0] + period[lo, 255]) / 2
                mid_hi = (period[hi, 0] + period[hi, 255]) / 2
                mid = mid_lo + (mid_hi - mid_lo) * (b - lo) / (hi - lo)
                if (best < 0 || (mid - 1600)^2 < error) { best = b; error = (mid - 1600)^2 }
            }
            print best
        }' periods.txt)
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
    read -r band625 fine625 < <(awk '
        { period[$2, $3] = $4; if ($3 == 0) bands[$2] = 1 }
        END {
            best = -1
            for (b in bands) {
                if (!((b, 255) in period)) continue
                fast = period[b, 0]; slow = period[b, 255]
                if (fast > 1600 || slow < 1600) continue
                fine = 255 * (1600 - fast) / (slow - fast)
                if (best < 0 || (fine - 127.5)^2 < (bestfine - 127.5)^2) { best = b; bestfine = fine }
            }
            if (best < 0) exit 1
            printf "%d %d\n", best, int(bestfine + 0.5)
        }' periods.txt) || fail "no measured band reaches 625 MHz"
    period625=$(awk -v b="$band625" -v f="$fine625" '$2 == b && $3 == 0 { fast = $4 } $2 == b && $3 == 255 { slow = $4 }
        END { printf "%.6g", (fast + (slow - fast) * f / 255) * 1e-12 }' periods.txt)

    # supply and temperature sensitivity at the preset code: four periods of p0 after two, at
    # vdd and temperature a small step either side, every code level following the supply
    sense_run() {
        local label=$1 supply=$2 temperature=$3
        vdd=$supply
        cat <<EOF
destroy all
alter vsupply dc=$supply
alter vstart dc=$supply
option temp=$temperature
EOF
        set_code "$band625" "$fine625"
        vdd=$corner_vdd
        cat <<EOF
tran $(calc "$period625/50") $(calc "$period625*8") 0 $(calc "$period625/50")
let ta = -1
let tb = -1
meas tran ta when v(p0)=$(calc "$supply/2") rise=3
meas tran tb when v(p0)=$(calc "$supply/2") rise=7
if ta > 0
  if tb > ta
    let period_ps = (tb - ta)/4*1e12
    echo "sense $label \$&period_ps"
  end
end
EOF
    }
    {
        deck_start "model bench ring sensitivity" model_ring.sp
        sense_run nominal "$vdd" "$temp"
        sense_run supply_high "$(calc "$vdd + $supply_step")" "$temp"
        sense_run supply_low "$(calc "$vdd - $supply_step")" "$temp"
        sense_run temp_high "$vdd" "$(calc "$temp + $temp_step")"
        sense_run temp_low "$vdd" "$(calc "$temp - $temp_step")"
        deck_end
    } > sense.sp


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

    # Ring noise, an estimate. ngspice has no periodic noise analysis and its devices are silent
    # in a transient, so the two halves are simulated apart. Small charge kicks into ring node p5,
    # one every three periods and a twentieth of a period later each time, move the later edges
    # of p0 against an unkicked run with the same time points, which gives the phase step per
    # coulomb (the impulse sensitivity) at 20 phases of the cycle. At each kick the unkicked run's node
    # voltages bias one ring stage with every terminal held, and .noise gives the drain current
    # noise of each device on p5, white and flicker apart, from its rms over 1 to 2 MHz. The white
    # part enters through the cycle mean of the sensitivity squared times the density, the flicker
    # part through each device's cycle mean of the sensitivity times its noise amplitude, and the
    # eight nodes add in power. Noise of the tap inverter, buffer input and capacitor switches on
    # each node is left out.
    charge=10e-15
    kick_width=20e-12
    isf_start=$(calc "6*$period_nominal")
    kick_spacing=$(calc "3*$period_nominal + $period_nominal/$kicks")
    isf_stop=$(calc "$isf_start + $kicks*$kick_spacing + 3*$period_nominal")
    kick_time() {
        calc "$isf_start + $1*$kick_spacing"
    }
    isf_deck() {
        local name=$1 amplitude=$2 j t base
        {
            echo "model bench ring impulse sensitivity"
            echo ".include $SIGNOFF_HEADER"
            echo ".include $SIGNOFF_NETLIST"
            echo ".include $root/benches/model_ring.sp"
            echo ".option method=trap"
            printf 'ikick 0 p5 pwl(0 0'
            for (( j = 0; j < kicks; j++ )); do
                t=$(kick_time "$j")
                printf ' %s 0 %s %s %s 0' "$t" "$(calc "$t + $kick_width/2")" "$amplitude" "$(calc "$t + $kick_width")"
            done
            printf ')\n.control\nset num_threads=1\nset noaskquit\n'
            set_code "$band625" "$fine625"
            echo "tran $(calc "$period_nominal/80") $isf_stop 0 $(calc "$period_nominal/80")"
            echo "set numdgt=12"
            base=$(calc "$isf_start - $period_nominal")
            echo "let edge_base = -1"
            echo "meas tran edge_base trig at=$base targ v(p0) val=$half rise=1 td=$base"
            echo "let kick_edge_base = edge_base"
            echo "print kick_edge_base"
            echo "let rise = -1"
            echo "meas tran rise when v(p5)=$half rise=1 td=$(calc "$isf_start - 2*$period_nominal")"
            echo 'echo "kicked_node_rise $&rise"'
            for (( j = 0; j < kicks; j++ )); do
                t=$(kick_time "$j")
                cat <<EOF
let edge_$j = -1
meas tran edge_$j trig at=$(calc "$t + 2*$period_nominal") targ v(p0) val=$half rise=1 td=$(calc "$t + 2*$period_nominal")
let kick_edge_$j = edge_$j
print kick_edge_$j
meas tran s0 find v(p0) at=$t
meas tran s4 find v(p4) at=$t
meas tran s5 find v(p5) at=$t
meas tran s1 find v(p1) at=$t
echo "state $j $t \$&s0 \$&s4 \$&s5 \$&s1"
EOF
            done
            deck_end
        } > "$name.sp"
    }
    # impulse runs, two decks at once
    isf_deck isf_reference 0
    isf_deck isf_kicked "$(calc "2*$charge/$kick_width")"
    side_by_side isf_reference isf_kicked

    # edge of p0 after each kick from a search start common to both runs, printed at full
    # precision as kick_edge_J, the one before the kicks as J = -1
    isf_edges() {
        awk '$1 ~ /^kick_edge_(base|[0-9]+)$/ && $2 == "=" { j = substr($1, 11); if (j == "base") j = -1; print j, $3 }' "$1"
    }
    for name in isf_reference isf_kicked; do
        edges=$(isf_edges "$name.log" | awk '$2 > 0' | wc -l)
        [ "$edges" -eq $((kicks + 1)) ] || fail "$edges of $((kicks + 1)) edges timed in $name, see $work/$name.log"
    done
    states=$(grep -c '^state ' isf_reference.log || true)
    [ "$states" -eq "$kicks" ] || fail "$states of $kicks bias points read, see $work/isf_reference.log"
    rise=$(awk '$1 == "kicked_node_rise" && $2 > 0 { print $2 }' isf_reference.log)
    [ -n "$rise" ] || fail "no rise of p5 before the kicks, see $work/isf_reference.log"
    {
        echo "ring $period_nominal $rise $charge"
        paste <(isf_edges isf_reference.log) <(isf_edges isf_kicked.log) |
            awk 'NR == FNR { if ($1 == "state") time[$2] = $3; next }
                 $1 != $3 { exit 1 } $1 == -1 { print "baseline", $4 - $2; next } { print "kick", time[$1], $2, $4 }' \
                isf_reference.log -
    } > kicks.txt || fail "edges of the two impulse runs do not pair up"

    # one stage, p0 p4 into p5 p1 as in the ring, every terminal held at the kick's bias point,
    # run alone after the ring runs
    {
        echo "model bench ring stage noise"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        cat <<EOF
xstage in_a in_b out_a out_b vdd 0 dco_stage
vsupply vdd 0 {vdd}
vin_a in_a 0 dc 0 ac 1
vin_b in_b 0 dc 0
vout_a out_a 0 dc 0
vout_b out_b 0 dc 0
hsense sense 0 vout_a 1
.control
set num_threads=1
set noaskquit
EOF
        awk '$1 == "state" {
            printf "alter vin_a dc=%s\nalter vin_b dc=%s\nalter vout_a dc=%s\nalter vout_b dc=%s\n", $4, $5, $6, $7
            print "noise v(sense) vin_a lin 11 1meg 2meg 1"
            printf "echo \"point %s\"\n", $3
            print "print all"
            print "destroy all"
        }' isf_reference.log
        deck_end
    } > noise.sp
}

converter_runs() {
    # converter: admittance and event share, then the settled vtdc at three densities as a check of
    # the event model
    converter_events
    read -r bleed_ms decap_pf event_share share_load_ms < converter.txt

    # two runs 15 mV either side of the event model's settled vtdc
    settle_run() {
        local label=$1
        cat <<EOF
tran 20p 27n 0 30p
let rise = -1
meas tran rise when v(ref)=$half rise=2
if rise > 0
  let t_open = rise + 4.5n
  let t_close = t_open + 10n
  meas tran v_open find v(vtdc) at=\$&t_open
  meas tran v_close find v(vtdc) at=\$&t_close
  meas tran v_mean avg v(vtdc) from=\$&t_open to=\$&t_close
  meas tran i_mean avg i(vload) from=\$&t_open to=\$&t_close
  let drift = (v_close - v_open)/10n
  echo "settle $label \$&v_mean \$&drift \$&i_mean"
end
EOF
    }
    for num in 4 8 16; do
        predicted=$(predict_settled "$(calc "$num/16")")
        for side in -1 1; do
            start=$(calc "$predicted + $side*0.015")
            converter_deck "settle_${num}_$side" "$num" "$start"
            settle_run "$num $side" >> "settle_${num}_$side.sp"
            deck_end >> "settle_${num}_$side.sp"
        done
    done
    # six settling runs, as many at once as the slots allow
    side_by_side settle_4_-1 settle_4_1 settle_8_-1 settle_8_1 settle_16_-1 settle_16_1
    cat settle_*.log | grep '^settle ' > settle_runs.txt || true
    "$fit" settled --runs settle_runs.txt --reach 0.05 |
        awk '{ sub("settled_", "", $1); sub("_v", "", $1); print $1, $3 }' > settled.txt ||
        fail "vtdc did not settle near the event model, see $work/settle_*.log"
    [ "$(wc -l < settled.txt)" -eq 3 ] || fail "settled vtdc at $(wc -l < settled.txt) of 3 densities"
}

# the probe bench's deck at this corner, for the ring's lead over the period table after a probe
probe_leads() {
    {
        echo "model bench probe leads"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        tail -n +2 "$root/benches/probe.sp" | sed "s|\$ROOT|$root|g"
    } > probe.sp
    run_deck probe
    for side in faster slower; do
        "$root/build/bin/obeclk_measure" probe "probe_$side.txt" --reference "probe_${side}_reference.txt" \
            --steady "probe_${side}_steady.txt" --plan probe_plan.txt --signal 'v(p0)' --signal 'v(p4)' \
            --vdd "$vdd" --fine-step-ps "$(cat probe_fine_step.txt)" --name "$side" \
            || fail "the probe leads could not be measured, see $work/probe.log"
    done > probe_figures.txt
    awk '$1 ~ /_(one|two)_cycle_ps$/ { print "scalar probe_" $1, $3 }' probe_figures.txt > probe_leads.txt
    [ "$(wc -l < probe_leads.txt)" -eq 4 ] || fail "$(wc -l < probe_leads.txt) of 4 probe leads measured"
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
{ began_converter=$(date +%s); converter_runs; minutes_since "$began_converter" > converter.minutes; } &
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

points=$(grep -c '^point ' noise.log || true)
[ "$points" -eq "$kicks" ] || fail "$points of $kicks noise points, see $work/noise.log"
ring_figures=$("$fit" ring-noise --kicks kicks.txt --noise noise.log --band-low 1e6 --band-high 2e6 --nodes 8 \
    --offset 1e6) || fail "ring noise fit failed"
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

