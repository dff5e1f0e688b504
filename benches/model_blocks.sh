# block runs that feed the loop model, sourced by the model, drift and loop benches from their run folder.
# The caller sets root, work, vdd and half, and defines fail.

fit="$root/build/bin/obeclk_fit"

calc() {
    awk "BEGIN { printf \"%.6g\", $1 }"
}

deck_start() {
    cat <<EOF
$1
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/benches/$2
.option method=trap
.control
set num_threads=1
set noaskquit
EOF
}

deck_end() {
    printf 'quit\n.endc\n.end\n'
}

# Simulator slots. open_slots N puts N tokens in a pipe on a spare descriptor, named in
# SIMULATOR_SLOTS for the scripts called from here, and every simulator run takes a token first
# and gives it back after, so the jobs drawing on one pipe never run more than N at once.
# add_slots DESCRIPTOR N puts N more tokens in an open pipe.
open_slots() {
    local pipe="$work/slots"
    rm -f "$pipe"
    mkfifo "$pipe"
    exec {SIMULATOR_SLOTS}<> "$pipe"
    rm "$pipe"
    export SIMULATOR_SLOTS
    add_slots "$SIMULATOR_SLOTS" "$1"
}

add_slots() {
    local count
    for (( count = 0; count < $2; count++ )); do echo; done >&"$1"
}

# a command holding one slot, in a subshell so that a failure inside still gives the slot back
with_slot() {
    local token status=0
    if [ -z "${SIMULATOR_SLOTS:-}" ]; then
        ( "$@" )
        return
    fi
    read -r -u "$SIMULATOR_SLOTS" token
    ( "$@" ) || status=$?
    echo >&"$SIMULATOR_SLOTS"
    return "$status"
}

# ngspice's exit status alone is not trusted. A failed measure is left to the lines that read
# it, since the ring runs expect some to fail.
run_deck() {
    with_slot bash "$root/benches/simulator.sh" -b "$1.sp" > "$1.log" 2>&1 || fail "ngspice failed on $1.sp, see $work/$1.log"
    if grep -i -E '^error|fatal|timestep too small' "$1.log" | grep -q -v -i '^error: measure'; then
        fail "ngspice reported an error in $1.sp, see $work/$1.log"
    fi
}

converter_deck() {
    local name=$1 num=$2 vinit=$3
    shift 3
    {
        echo "converter for the loop model"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".include $root/benches/model_converter.sp"
        echo ".option method=trap"
        echo ".param num=$num"
        echo ".param vinit=$vinit"
        printf '%s\n' "$@"
        printf '.control\nset num_threads=1\nset noaskquit\n'
    } > "$name.sp"
}

# converter: admittance of vtdc with every enable low and the event share from a run at full density,
# one deck after the other, into converter.txt as bleed_ms decap_pf event_share load_ms
converter_events() {
    [ -x "$fit" ] || fail "$fit is missing, build it with make -C model/fit"

    # the load's current passes through vload, so the converter's own admittance is the held
    # node's current less the load's
    converter_deck admittance 0 "$(calc "0.65*$vdd")" "vhold vtdc 0 dc $(calc "0.65*$vdd") ac 1"
    cat >> admittance.sp <<'EOF'
ac lin 1 1k 1k
let conductance_ms = real(-i(vhold) - i(vload))*1e3
set conductance = "$&conductance_ms"
ac lin 1 1meg 1meg
let capacitance_pf = imag(-i(vhold) - i(vload))/(2*pi*1e6)*1e12
echo "admittance $conductance $&capacitance_pf"
EOF
    deck_end >> admittance.sp

    converter_deck share 16 "$(calc "0.55*$vdd")"
    cat >> share.sp <<EOF
set wr_singlescale
set wr_vecnames
tran 20p 42n 0 30p
let rise = -1
meas tran rise when v(ref)=$half rise=2
echo "share_ref_rise \$&rise"
wrdata share.txt v(vtdc) i(vload)
EOF
    deck_end >> share.sp

    run_deck admittance
    run_deck share
    local bleed_ms decap_pf ref_rise share_from event_share share_load_ms
    read -r _ bleed_ms decap_pf < <(grep '^admittance ' admittance.log) || fail "no admittance, see $work/admittance.log"
    awk -v g="$bleed_ms" -v c="$decap_pf" 'BEGIN { exit !(g > 0 && c > 0) }' ||
        fail "admittance gave $bleed_ms mS and $decap_pf pF"
    ref_rise=$(awk '$1 == "share_ref_rise" && $2 > 0 { print $2 }' share.log)
    [ -n "$ref_rise" ] && [ -s share.txt ] || fail "the share run wrote no record, see $work/share.log"

    # a window that opens and closes 4.5 ns after a rising edge, between the second and third events
    share_from=$(calc "$ref_rise + 4.5e-9")
    "$fit" event-share --record share.txt --vdd "$vdd" --capacitance "$(calc "$decap_pf*1e-12")" \
        --conductance "$(calc "$bleed_ms*1e-3")" --from "$share_from" --to "$(calc "$share_from + 20e-9")" \
        --events 8 > share_figures.txt || fail "event share fit failed"
    event_share=$(awk '$1 == "conv_event_share" { print $3 }' share_figures.txt)
    share_load_ms=$(awk '$1 == "load_ms" { print $3 }' share_figures.txt)
    [ -n "$event_share" ] && [ -n "$share_load_ms" ] || fail "the event share fit gave no share, see $work/share_figures.txt"
    echo "$bleed_ms $decap_pf $event_share $share_load_ms" > converter.txt
}

# Step, dither and load rows from the tdc bench's table script, into tdc_sweep_rows.txt, its own
# files in the folder tdc. The script takes its slots itself.
tdc_sweep() {
    local rows name
    [ -f "$root/benches/tdc_table.sh" ] || fail "benches/tdc_table.sh is missing, so the tdc rows cannot be made"
    mkdir -p tdc
    rows=$(cd "$root" && SIGNOFF_DIR="$work/tdc" bash benches/tdc_table.sh --no-window) ||
        fail "benches/tdc_table.sh --no-window failed"
    for name in tdc_step tdc_dither; do
        grep -q "^row $name " <<< "$rows" || fail "benches/tdc_table.sh gave no $name row"
    done
    grep -q '^scalar tdc_load_ms ' <<< "$rows" || fail "benches/tdc_table.sh gave no tdc_load_ms"
    echo "$rows" > tdc_sweep_rows.txt
}

# window rows at the sweep's nominal vtdc, at most JOBS decks at once, then every tdc row into
# tdc_rows.txt in the table's own order
tdc_window() {
    local rows
    [ -s tdc_sweep_rows.txt ] || fail "no tdc sweep rows in $work, so the window cannot be scanned"
    rows=$(cd "$root" && SIGNOFF_DIR="$work/tdc" bash benches/tdc_table.sh --window-only --jobs "$1") ||
        fail "benches/tdc_table.sh --window-only failed"
    grep -q '^row tdc_window ' <<< "$rows" || fail "benches/tdc_table.sh gave no tdc_window row"
    {
        grep '^row ' tdc_sweep_rows.txt
        echo "$rows"
        grep '^scalar ' tdc_sweep_rows.txt
    } > tdc_rows.txt
}

# the whole table, JOBS window decks at once (one unless given)
tdc_tables() {
    tdc_sweep
    tdc_window "${1:-1}"
}

# tap offsets from the dco bench's own script at one code, which runs one deck
tap_offsets() {
    local rows
    mkdir -p taps
    rows=$(cd "$root" && SIGNOFF_DIR="$work/taps" with_slot bash benches/dco_taps.sh "$1" "$2") ||
        fail "benches/dco_taps.sh failed"
    [ "$(grep -c '^row tap_offset ' <<< "$rows")" -eq 8 ] || fail "benches/dco_taps.sh gave no eight tap offsets"
    echo "$rows" > tap_rows.txt
}

# the rows that both parameter files take from these runs
block_rows() {
    local bleed_ms decap_pf event_share
    read -r bleed_ms decap_pf event_share _ < converter.txt
    grep '^row tap_offset ' tap_rows.txt
    grep -E '^(row tdc_(step|dither|window)|scalar tdc_load_ms) ' tdc_rows.txt
    echo "scalar conv_event_share $event_share"
    echo "scalar conv_bleed_ms $bleed_ms"
    echo "scalar conv_decap_pf $decap_pf"
}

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

# Supply and temperature sensitivity at one code (BAND FINE PERIOD_S TEMP) into sense.sp: four periods
# of p0 after two, at vdd and temperature a small step (supply_step, temp_step) either side, every code
# level following the supply
sense_deck() {
    local band=$1 fine=$2 period=$3 temperature=$4 corner_vdd=$vdd
    sense_run() {
        local label=$1 supply=$2 temperature=$3
        vdd=$supply
        cat <<EOF
destroy all
alter vsupply dc=$supply
alter vstart dc=$supply
option temp=$temperature
EOF
        set_code "$band" "$fine"
        vdd=$corner_vdd
        cat <<EOF
tran $(calc "$period/50") $(calc "$period*8") 0 $(calc "$period/50")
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
        sense_run nominal "$vdd" "$temperature"
        sense_run supply_high "$(calc "$vdd + $supply_step")" "$temperature"
        sense_run supply_low "$(calc "$vdd - $supply_step")" "$temperature"
        sense_run temp_high "$vdd" "$(calc "$temperature + $temp_step")"
        sense_run temp_low "$vdd" "$(calc "$temperature - $temp_step")"
        deck_end
    } > sense.sp
}

# Ring noise runs at one code (BAND FINE PERIOD_S): the kicked and unkicked runs side by side, their
# edges and bias points in kicks.txt, and the stage deck noise.sp, which the caller runs
ring_noise_decks() {
    # An estimate. ngspice has no periodic noise analysis and its devices are silent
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
    local band=$1 fine=$2 period_nominal=$3 charge=10e-15 kick_width=20e-12
    local isf_start kick_spacing isf_stop name edges states rise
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
            set_code "$band" "$fine"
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

# ring noise fit from kicks.txt and the stage deck's log, its figures as NAME = VALUE lines
ring_noise_figures() {
    local points
    points=$(grep -c '^point ' noise.log || true)
    [ "$points" -eq "$kicks" ] || fail "$points of $kicks noise points, see $work/noise.log"
    "$fit" ring-noise --kicks kicks.txt --noise noise.log --band-low 1e6 --band-high 2e6 --nodes 8 \
        --offset 1e6 || fail "ring noise fit failed"
}

# band whose middle fine code lies nearest 1600 ps in a file of period lines, the period taken linear in
# band between the grid bands, which must hold fine 0 and 255
band_estimate() {
    awk '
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
        }' "$1"
}

# BAND FINE PERIOD_S of the preset code: the measured band whose fine range holds 625 MHz nearest its
# middle, and the fine code there, linear in period. Nothing is printed when no band holds it.
preset_code() {
    local band fine
    read -r band fine < <(awk '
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
        }' "$1") || return 1
    awk -v b="$band" -v f="$fine" '$2 == b && $3 == 0 { fast = $4 } $2 == b && $3 == 255 { slow = $4 }
        END { printf "%d %d %.6g\n", b, f, (fast + (slow - fast) * f / 255) * 1e-12 }' "$1"
}

# settled vtdc of the event model at a density, four events a reference period, with the
# stand-in's load, from the converter's fitted values
predict_settled() {
    awk -v d="$1" -v s="$event_share" -v c="$decap_pf" -v g="$bleed_ms" -v l="$share_load_ms" -v v="$vdd" \
        'BEGIN { a = 4 * d * s * c * 1e-12 / ((g + l) * 1e-3 * 10e-9); printf "%.6g", v * a / (1 + a) }'
}

# Converter: admittance and event share, then the settled vtdc at the densities given in sixteenths
# (NUM ...) as a check of the event model, into settled.txt
converter_runs() {
    local num side start predicted
    local -a names=()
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
    for num in "$@"; do
        predicted=$(predict_settled "$(calc "$num/16")")
        for side in -1 1; do
            start=$(calc "$predicted + $side*0.015")
            converter_deck "settle_${num}_$side" "$num" "$start"
            settle_run "$num $side" >> "settle_${num}_$side.sp"
            deck_end >> "settle_${num}_$side.sp"
            names+=("settle_${num}_$side")
        done
    done
    # as many settling runs at once as the slots allow
    side_by_side "${names[@]}"
    cat settle_*.log | grep '^settle ' > settle_runs.txt || true
    "$fit" settled --runs settle_runs.txt --reach 0.05 |
        awk '{ sub("settled_", "", $1); sub("_v", "", $1); print $1, $3 }' > settled.txt ||
        fail "vtdc did not settle near the event model, see $work/settle_*.log"
    [ "$(wc -l < settled.txt)" -eq $# ] || fail "settled vtdc at $(wc -l < settled.txt) of $# densities"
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
