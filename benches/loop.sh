#!/usr/bin/env bash
# usage (inside signoff): bash benches/loop.sh [--whole | --behavioural [BLOCK,BLOCK...]]
# no option: the split closed loop, a settling run with the ring and counter behavioural beside two
# ten-cycle runs of the whole transistor deck, and the loop model on the same presets compared with both.
# --whole runs the whole transistor deck for 2 us. --behavioural alone puts every block in its behavioural
# form, a list names the ones that stay behavioural.
set -euo pipefail

root=$(pwd)
source "$root/benches/jobs.sh"
# The settling run is the longest chain of a sign-off run, so the loop bench's decks take the machine's free
# simulator slots before those of other benches (benches/simulator.sh).
export OBECLK_SIMULATOR_PRIORITY=first
measure=$root/build/bin/obeclk_measure
model=$root/build/bin/obeclk_model
cosim=$root/build/cosim/obeclk_cosim.so
for file in "$measure" "$model" "$cosim" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
  [ -f "$file" ] || { echo "loop: $file is missing (run make build first)" >&2; exit 1; }
done
mode=split
behavioural=""
case "${1:-}" in
  "") ;;
  --whole) mode=whole ;;
  --behavioural)
    mode=behavioural
    behavioural=${2:-dco,clock_buffer,phase_select,tdc,counter,converter}
    for block in ${behavioural//,/ }; do
      case $block in
        dco|clock_buffer|phase_select|tdc|counter|converter) ;;
        *) echo "loop: no block $block" >&2; exit 1 ;;
      esac
    done
    ;;
  *) echo "loop: unknown option $1" >&2; exit 1 ;;
esac

run_dir=$SIGNOFF_DIR
start_failed=""
vdd=$SIGNOFF_VDD
started=$(date +%s)

minutes_since() {
  awk -v s=$(( $(date +%s) - $1 )) 'BEGIN { printf "%.1f", s / 60 }'
}

# fixed settings
fcw=6.25
fref_mhz=100
target_mhz=$(awk -v f=$fcw -v r=$fref_mhz 'BEGIN { print f * r }')
reset_release=0.1n
ref_delay_ns=2
# the ring runs for the last 101 of them, which hold the agreement's 100 edges and the wander's 64 cycles
settling_cycles=103
quarter_offset=16        # start offsets in 1/64 cycle, positive for a late output
spacing_offset=8
quarter_ps=$(awk -v f="$target_mhz" -v o=$quarter_offset 'BEGIN { print 1e6 / f * o / 64 }')
spacing_ps=$(awk -v f="$target_mhz" -v o=$spacing_offset 'BEGIN { print 1e6 / f * o / 64 }')

# TDC tables at this corner, in the model's folder, one simulator at a time. The step and dither rows come first,
# for the dither weight preset before the decks. In the split run the window scan follows at the sweep's nominal
# vtdc beside the decks, and the whole table waits there in tdc_rows.txt for the block runs.
tdc_job=""
sweep_job=""
if [[ ,$behavioural, != *,tdc,* ]]; then
  mkdir -p "$run_dir/model"
  tdc_blocks() {
    ( work=$run_dir/model
      cd "$work"
      fail() { echo "loop: $*" >&2; exit 1; }
      source "$root/benches/model_blocks.sh"
      "$@" )
  }
  tdc_blocks tdc_sweep &
  sweep_job=$!
fi

# Presets at this corner, up to four decks at once (the two halves of a ring run beside the chain deck or the
# two converter decks), beside the two TDC tables above, so at most six simulators in this phase for a minute or
# two, and four or five for most of it.
if [[ ,$behavioural, == *,dco,* ]]; then
  # the stand-ins' own values: linear ring, ideal 100 ps chain, converter held at 1.2 V
  band=25; fine=66; kdco_mhz=0.1; band_step_fine=117; supply_code=672; vtdc_start=1.2
else
  presets=$(bash "$root/benches/loop_presets.sh" "$target_mhz" "$run_dir/ring_fit.sp") \
    || { echo "loop: presets failed at $SIGNOFF_CORNER" >&2; exit 1; }
  echo "$presets"
  preset() {
    awk -v name="$1" '$1 == name { print $3 }' <<< "$presets"
  }
  band=$(preset preset_band)
  fine=$(preset preset_fine)
  kdco_mhz=$(preset kdco_mhz)
  band_step_fine=$(preset band_step_fine)
  supply_code=$(preset preset_supply_code)
  vtdc_start=$(preset preset_vtdc_settled_v)
  for value in "$band" "$fine" "$kdco_mhz" "$band_step_fine" "$supply_code" "$vtdc_start"; do
    [ -n "$value" ] || { echo "loop: a preset is missing" >&2; exit 1; }
  done
fi

# Dither weight preset from the TDC table's dither shares at this corner, the least-squares slope against d that
# the weight's LMS settles on. The stand-in TDC has no dither load and keeps the reset weight of 64.
if [ -z "$sweep_job" ]; then
  dither_weight=64
else
  wait $sweep_job || { echo "loop: the TDC table for the dither weight failed at $SIGNOFF_CORNER" >&2; exit 1; }
  if [ $mode = split ]; then
    tdc_blocks tdc_window 1 &
    tdc_job=$!
  fi
  dither_weight=$(awk '$1 == "row" && $2 == "tdc_dither" {
      if ($3 !~ /^[123]$/ || $4 !~ /^[0-9]+(\.[0-9]+)?$/ || ($3 in share)) bad = 1
      share[$3] = $4; n++
    }
    END {
      if (bad || n != 3) exit 1
      for (c = 1; c < 4; c++) slope += (c - 1.5) * share[c] / 5
      printf "%.3f", slope * 256
    }' "$run_dir/model/tdc_sweep_rows.txt") \
    || { echo "loop: not one numeric dither row for each of codes 1 to 3 in $run_dir/model/tdc_sweep_rows.txt" >&2; exit 1; }
  awk -v w="$dither_weight" 'BEGIN { exit !(w < 48 || w > 80) }' \
    && echo "loop: dither weight $dither_weight from the TDC table lies outside 48 to 80, the register takes the nearer limit" >&2
fi
echo "dither_weight = $dither_weight"
echo "preset_minutes = $(minutes_since "$started")"

# normaliser gain in LSB per cycle-per-reference-period, Q12.4
gain=$(awk -v k="$kdco_mhz" -v r=$fref_mhz 'BEGIN { printf "%d", 16 * r / k + 0.5 }')

# The cosimulation's loader takes four clocks after reset release and one a write, so a load clock of four
# edges more than the writes, inside the 2 ns before the first reference edge, leaves the last write (enable
# and preset start) to the reference edge at 2 ns. The model's trajectory takes the same edges.
load_start_ns=0.4
load_period_ns=0.1
load_edges() {
  echo $(( $(grep -c . "$1") + 4 ))
}

# The settling run's ring: the fitted ring inside the dco's own supply network, so that it sees its supply as the
# transistor ring does. The network is every device of the dco whose nodes are all supply pins or nodes reached
# from them through resistors and inductors (a supply filter, decoupling, wells). The fitted ring sits on the
# nodes of each side that the rest of the dco uses most, and draws no supply current.
settling_ring() {
  awk '/^\+/ { joined = joined " " substr($0, 2); next }
       { if (NR > 1) print joined; joined = $0 }
       END { print joined }' "$1" |
  awk '{ sub(/[$].*/, "") }
    tolower($1) == ".subckt" && $2 == "dco" {
      inside = 1
      for (i = 3; i <= NF; i++) ports = ports " " $i
      side[$(NF - 1)] = "high"; side[$NF] = "low"
      next
    }
    inside && tolower($1) == ".ends" { inside = 0; found = 1; next }
    inside && NF {
      type = tolower(substr($1, 1, 1))
      if (type == "x") { for (last = 2; last <= NF && $last !~ /=/; last++) ; last -= 2 }
      else if (type ~ /^[rcld]$/) last = 3
      else if (type == "m") last = 5
      else next
      n++; text[n] = $0; count[n] = last - 1
      for (i = 2; i <= last; i++) node[n, i - 1] = $i
      series[n] = type ~ /^[rl]$/ || (type == "x" && tolower($(last + 1)) ~ /res/)
    }
    END {
      if (!found || split(ports, port, " ") != 33) exit 1
      do {
        grown = 0
        for (k = 1; k <= n; k++) if (series[k])
          for (j = 1; j <= 2; j++)
            if ((node[k, j] in side) && !(node[k, 3 - j] in side)) { side[node[k, 3 - j]] = side[node[k, j]]; grown = 1 }
      } while (grown)
      print ".subckt dco_settling" ports
      for (k = 1; k <= n; k++) {
        keep = 1
        for (j = 1; j <= count[k]; j++) if (!(node[k, j] in side)) keep = 0
        if (keep) print text[k]
        else for (j = 1; j <= count[k]; j++) used[node[k, j]]++
      }
      high = port[32]; low = port[33]
      for (name in side) {
        if (side[name] == "high" && used[name] > used[high]) high = name
        if (side[name] == "low" && used[name] > used[low]) low = name
      }
      fitted = "xfitted"
      for (i = 1; i <= 31; i++) fitted = fitted " " port[i]
      print fitted " " high " " low " dco_fitted"
      print ".ends dco_settling"
    }'
}

# the analog top's pins tied to the board supplies
board_pins='vtie_vdd vdd_board vdd_a 0\nvtie_vdd_dco vdd_dco_board vdd_dco 0\nvtie_vss vss_a 0 0\nvtie_vss_dco vss_dco 0 0'

# deck for one run in its own folder, since the cosimulation reads registers.hex from there
write_deck() {
  local folder=$1 kind=$2 offset=$3 stop=$4 step=$5 saved=$6 edges harness
  mkdir -p "$folder"
  bash "$root/benches/loop_registers.sh" "$fcw" "$band" "$fine" "$gain" "$supply_code" "$offset" \
    "$band_step_fine" "$dither_weight" > "$folder/registers.hex"
  # a load pulse that ran into the first reference edge would merge with it and move every write by one edge
  edges=$(load_edges "$folder/registers.hex")
  awk -v n="$edges" -v s="$load_start_ns" -v p="$load_period_ns" -v r="$ref_delay_ns" \
    'BEGIN { exit !(s + (n - 1) * p + 0.07 <= r - 0.1) }' \
    || { echo "loop: $edges load edges end within 100 ps of the first reference edge" >&2; exit 1; }
  {
    echo "* obeclk closed loop, $kind run at $SIGNOFF_CORNER"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    # the sign-off netlist keeps only subcircuits that a listed cell uses, so counter_tap_load comes from
    # the counter's own file, whose other definitions are ignored as repeats
    echo ".include $root/circuits/counter.spice"
    case $kind in
      settling)
        echo ".include $root/benches/loop_behavioural_blocks.sp"
        echo ".include $run_dir/ring_fit.sp"
        settling_ring "$SIGNOFF_NETLIST" || { echo "loop: no dco of 33 ports in $SIGNOFF_NETLIST" >&2; exit 1; }
        sed -E -e 's/ dco$/ dco_settling/' -e 's/ counter$/ counter_behavioural/' "$root/circuits/obeclk_analog.spice"
        ;;
      behavioural)
        echo ".include $root/benches/loop_behavioural_blocks.sp"
        sed -E "s/ (${behavioural//,/|})\$/ \\1_behavioural/" "$root/circuits/obeclk_analog.spice"
        ;;
      *)
        echo ".include $root/circuits/obeclk_analog.spice"
        ;;
    esac
    echo ".param ref_delay=${ref_delay_ns}n reset_release=$reset_release"
    echo ".param load_start=${load_start_ns}n load_period=${load_period_ns}n load_edges=$edges"
    echo ".include $root/benches/loop_loads.sp"
    echo ".include $root/benches/package.sp"
    # The behavioural loop keeps the IP's pins on the board supplies. Its stand-ins hold none of the blocks'
    # capacitance, and on the package network its trials stopped on a timestep too small within 15 ns.
    if [ "$kind" = behavioural ]; then
      harness=$(sed -E "s/^xpackage vdd_board vdd_dco_board vdd_a vss_a vdd_dco vss_dco package_network\$/$board_pins/" \
        "$root/benches/loop.sp")
      grep -q '^vtie_vss_dco ' <<< "$harness" || { echo "loop: no package in $root/benches/loop.sp" >&2; exit 1; }
      echo "$harness"
    else
      echo ".include $root/benches/loop.sp"
    fi
    echo ".model logic_model d_cosim(simulation=\"$cosim\" delay=0.7n)"
    echo ".ic v(vtdc)=$vtdc_start"
    # KLU, without which the ss ten-cycle run's operating point failed gmin and source stepping. Device bypass
    # stays off, because at ff it lifted vtdc by 4 to 5 mV before the first reference edge.
    echo ".options method=trap xtrtol=7 klu"
    echo ".control"
    echo "set num_threads=1"
    echo "tran $step $stop 0 $step"
    echo "rusage all"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "wrdata waves.txt $saved"
    echo "quit"
    echo ".endc"
    echo ".end"
  } > "$folder/deck.sp"
}

simulate() {
  local folder=$1 status=0
  (cd "$folder" && bash "$root/benches/simulator.sh" -b deck.sp > ngspice.log 2>&1) || status=$?
  [ "$status" -eq 0 ] || { echo "loop: ngspice failed, see $folder/ngspice.log" >&2; return 1; }
  if grep -iE '^(error|fatal)|simulation\(s\) aborted|timestep too small' "$folder/ngspice.log" | grep -qv '^Error: measure'; then
    echo "loop: ngspice reported an error, see $folder/ngspice.log" >&2
    return 1
  fi
  [ -s "$folder/waves.txt" ] || { echo "loop: no waves from $folder" >&2; return 1; }
}

timed() {
  local folder=$1 begun
  begun=$(date +%s)
  simulate "$folder" || return 1
  echo "$(minutes_since "$begun")" > "$folder/minutes"
}

# loop model parameters from block runs near the preset code, one deck at a time
model_parameters() {
  local folder=$run_dir/model begun
  begun=$(date +%s)
  mkdir -p "$folder"
  SIGNOFF_DIR=$folder bash "$root/benches/loop_model.sh" "$band" "$fine" "$run_dir/ring_fit.sp" \
    || { echo "loop: the model parameters failed, see $folder" >&2; return 1; }
  echo "$(minutes_since "$begun")" > "$folder/minutes"
}

# time of a series' first edge, moved by a shift
first_edge_ns() {
  awk -v shift="${2:-0}" 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == "time_ns") column = i; next }
                          column && NF { print $column + shift; exit }' "$1"
}

# model beside a measured series over CYCLES edges from the first that both hold, SKIPPED edges left out,
# its ring started where the run's WAVES show the ring's first tap 0 edge after the TDC's sampling edge.
# A figure the model cannot make is left unprinted, so sign-off fails its row alone and judges the others.
compare_model() {
  local name=$1 measured=$2 series=$3 step=$4 cycles=$5 skipped=$6 waves=$7 ring_start from
  shift 7
  ring_start=$("$measure" ring-start "$waves" --ref 'v(xanalog.ref)' --tap 'v(xanalog.tap0)' --vdd "$vdd" |
    awk '$1 == "ring_start_ps" { print $3 }') && [ -n "$ring_start" ] || { echo "# $name not made: no ring start"; return; }
  if ! "$model" trajectory "$@" --ring-start-ps "$ring_start" > "$series" 2> "$series.err"; then
    echo "# $name not made: $(tr '\n' ' ' < "$series.err")"
    return
  fi
  from=$(awk -v a="$(first_edge_ns "$measured")" -v b="$(first_edge_ns "$series" $ref_delay_ns)" \
             -v n="$skipped" -v r=$fref_mhz 'BEGIN { print (a > b ? a : b) + n * 1000 / r - 1 }')
  "$measure" agreement "$measured" --other "$series" --step-ps "$step" --cycles "$cycles" --from-ns "$from" \
    --shift-ns $ref_delay_ns | sed "s/^agreement_pct /$name /" || echo "# $name not made"
}

# ten-cycle run: reference edge 6 (counted from 0 at 2 ns) is the first that the aligned prediction is
# compared with, after the enable write on edge 0 and the sequencer's entry into the PLL. the run stops
# 9 ns after the tenth edge beyond it, once its count sample is out.
tracked_edge=6
tencycle_stop=$(awk -v k=$((tracked_edge + 10)) 'BEGIN { printf "%gn", 2 + 10 * k + 9 }')
loop_nets="v(ref_pad) v(clk0) v(vtdc) v(tdc_supply) i(vana) i(vana_dco) v(start) v(lock)"
start_nets="v(xanalog.ref) v(xanalog.tap0)"
# the retiming flops decide on their own clocks, which trail tap 0 and tap 4 by the counter's input buffers
# (about 130 and 85 ps at tt), so the retiming edges are read there. clka has one edge for each tap 0 edge.
count_nets="v(xanalog.xcounter.clka) v(xanalog.xcounter.clkb) v(ca0) v(ca1) v(ca2) v(ca3) v(ca4) v(cb0) v(cb1) v(cb2) v(cb3) v(cb4)"
# the logic's own lines, to set the twin beside the run edge by edge
logic_nets="v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)"
logic_nets+=" v(dither0) v(dither1) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7)"
logic_nets+=" v(coarse0) v(coarse1) v(coarse2) v(coarse3) v(coarse4) v(coarse5)"

case $mode in
  split)
    write_deck "$run_dir/settling" settling $quarter_offset "$((settling_cycles * 1000 / fref_mhz))n" 30p \
      "$loop_nets $start_nets"
    write_deck "$run_dir/tencycle" whole $spacing_offset "$tencycle_stop" 30p \
      "$loop_nets $start_nets $count_nets $logic_nets"
    write_deck "$run_dir/tencycle_reference" whole 0 "$tencycle_stop" 30p "$loop_nets $start_nets $logic_nets"
    # The settling run beside one chain of the ten-cycle run, its twin and the model's block runs, with the TDC
    # table's window scan beside that chain while it lasts: three simulators at most, two for most of the run.
    timed "$run_dir/settling" &
    settling_job=$!

    status=0
    timed "$run_dir/tencycle" || status=1
    [ $status -ne 0 ] || timed "$run_dir/tencycle_reference" || status=1
    [ -z "$tdc_job" ] || wait $tdc_job || { echo "loop: the model's TDC table failed at $SIGNOFF_CORNER, see $run_dir/model/tdc" >&2; status=1; }
    [ $status -ne 0 ] || model_parameters || status=1
    wait $settling_job || status=1
    [ $status -eq 0 ] || exit 1

    # settling run
    settling=$run_dir/settling/waves.txt
    "$measure" wander "$settling" --ref 'v(ref_pad)' --out 'v(clk0)' --vdd "$vdd" --fcw $fcw --cycles 64
    "$measure" spread "$settling" --ref 'v(ref_pad)' --signal 'v(tdc_supply)' --vdd "$vdd" --cycles 64
    "$measure" phase "$settling" --ref 'v(ref_pad)' --out 'v(clk0)' --vdd "$vdd" --fcw $fcw --settled 64 \
      > "$run_dir/settling_phase_error.txt"
    echo "settling_minutes = $(cat "$run_dir/settling/minutes")"

    # ten-cycle run against its twin started with no offset
    tencycle=$run_dir/tencycle/waves.txt
    "$measure" residual "$tencycle" --reference "$run_dir/tencycle_reference/waves.txt" --ref 'v(ref_pad)' \
      --out 'v(clk0)' --vdd "$vdd" --fcw $fcw --start-ps "$spacing_ps" --cycles 10 --series "$run_dir/tencycle_phase_error.txt"
    # the start error that the offset register leaves on the loop, so that a loop of the wrong sign started from a
    # small error cannot pass lock_correction
    first_error=$("$measure" first-error "$tencycle" --reference "$run_dir/tencycle_reference/waves.txt" \
      --prediction "$run_dir/tencycle/prediction.txt" --reference-prediction "$run_dir/tencycle_reference/prediction.txt" \
      --ref 'v(ref_pad)' --out 'v(clk0)' --vdd "$vdd" --fcw $fcw --cycles 10) \
      || { echo "loop: no start error from the ten-cycle runs" >&2; start_failed=1; }
    echo "$first_error"
    awk -v e="$(awk '$1 == "first_error_ps" { print $3 }' <<< "$first_error")" -v s="$spacing_ps" \
      'BEGIN { exit !(e != "" && e - s <= 25 && s - e <= 25) }' \
      || { echo "loop: the ten-cycle run starts from '$first_error', not within 25 ps of $spacing_ps ps" >&2; start_failed=1; }
    "$measure" counts "$tencycle" --ref 'v(xanalog.ref)' --tap0 'v(xanalog.xcounter.clka)' --tap4 'v(xanalog.xcounter.clkb)' \
      --a 'v(ca0)' --a 'v(ca1)' --a 'v(ca2)' --a 'v(ca3)' --a 'v(ca4)' \
      --b 'v(cb0)' --b 'v(cb1)' --b 'v(cb2)' --b 'v(cb3)' --b 'v(cb4)' --vdd "$vdd" --cycles 10 --aperture-ps 100
    "$measure" power "$tencycle" --ref 'v(ref_pad)' --current 'i(vana)' --current 'i(vana_dco)' --vdd "$vdd" --cycles 8
    echo "tencycle_minutes = $(awk '{ sum += $1 } END { printf "%.1f", sum }' "$run_dir/tencycle/minutes" "$run_dir/tencycle_reference/minutes")"
    echo "model_minutes = $(cat "$run_dir/model/minutes")"

    # model on the runs' own registers, start vtdc and ring start: the settling run over 1 us from the ring's
    # start, and the ten-cycle run, against the model's own twin, over the ten edges after its first tracked
    # edge. The twin starts its ring as the offset run does, since their registers differ in the offset alone.
    params=$run_dir/model/model_params.txt
    compare_model agreement_pct "$run_dir/settling_phase_error.txt" "$run_dir/settling_model.txt" "$quarter_ps" 100 0 \
      "$settling" --params "$params" --registers "$run_dir/settling/registers.hex" --cycles $settling_cycles \
      --settled 64 --vtdc "$vtdc_start" --preload-edges "$(load_edges "$run_dir/settling/registers.hex")"
    compare_model agreement_cycles_pct "$run_dir/tencycle_phase_error.txt" "$run_dir/tencycle_model.txt" "$spacing_ps" \
      10 1 "$tencycle" --params "$params" --registers "$run_dir/tencycle/registers.hex" \
      --twin "$run_dir/tencycle_reference/registers.hex" --start-ps "$spacing_ps" --cycles $((tracked_edge + 11)) \
      --vtdc "$vtdc_start" --preload-edges "$(load_edges "$run_dir/tencycle/registers.hex")"
    ;;

  whole|behavioural)
    # one simulator
    write_deck "$run_dir/closed_loop" "$mode" $quarter_offset 2u 30p "$loop_nets"
    timed "$run_dir/closed_loop"
    echo "closed_loop_minutes = $(cat "$run_dir/closed_loop/minutes")"
    waves=$run_dir/closed_loop/waves.txt
    "$measure" wander "$waves" --ref 'v(ref_pad)' --out 'v(clk0)' --vdd "$vdd" --fcw $fcw --cycles 64
    "$measure" power "$waves" --ref 'v(ref_pad)' --current 'i(vana)' --current 'i(vana_dco)' --vdd "$vdd" --cycles 64
    "$measure" spread "$waves" --ref 'v(ref_pad)' --signal 'v(tdc_supply)' --vdd "$vdd" --cycles 64
    "$measure" phase "$waves" --ref 'v(ref_pad)' --out 'v(clk0)' --vdd "$vdd" --fcw $fcw --settled 64 \
      > "$run_dir/closed_loop_phase_error.txt"
    ;;
esac

echo "preset_band = $band"
echo "preset_fine = $fine"
echo "preset_supply_code = $supply_code"
echo "run_minutes = $(minutes_since "$started")"
[ -z "$start_failed" ] || exit 1
