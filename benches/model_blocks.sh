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

# ngspice's exit status alone is not trusted. A failed measure is left to the lines that read
# it, since the ring runs expect some to fail.
run_deck() {
    ngspice -b "$1.sp" > "$1.log" 2>&1 || fail "ngspice failed on $1.sp, see $work/$1.log"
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

# tdc tables from the tdc bench's own script, which runs one deck at a time, in a folder of its own
tdc_tables() {
    local rows name
    [ -f "$root/benches/tdc_table.sh" ] || fail "benches/tdc_table.sh is missing, so the tdc rows cannot be made"
    mkdir -p tdc
    rows=$(cd "$root" && SIGNOFF_DIR="$work/tdc" bash benches/tdc_table.sh) || fail "benches/tdc_table.sh failed"
    for name in tdc_step tdc_dither tdc_window; do
        grep -q "^row $name " <<< "$rows" || fail "benches/tdc_table.sh gave no $name row"
    done
    grep -q '^scalar tdc_load_ms ' <<< "$rows" || fail "benches/tdc_table.sh gave no tdc_load_ms"
    echo "$rows" > tdc_rows.txt
}

# tap offsets from the dco bench's own script at one code
tap_offsets() {
    local rows
    mkdir -p taps
    rows=$(cd "$root" && SIGNOFF_DIR="$work/taps" bash benches/dco_taps.sh "$1" "$2") || fail "benches/dco_taps.sh failed"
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
