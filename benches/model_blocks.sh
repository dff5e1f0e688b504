# block runs that feed the loop model, sourced by the model and loop benches from their run folder.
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
    with_slot ngspice -b "$1.sp" > "$1.log" 2>&1 || fail "ngspice failed on $1.sp, see $work/$1.log"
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
