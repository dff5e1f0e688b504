#!/usr/bin/env bash
# closed loop at one corner: every analog block in transistors, the logic in d_cosim
# usage (inside signoff): bash benches/loop.sh [--behavioural [BLOCK,BLOCK...]]
# --behavioural alone puts every block in its behavioural form, a list names the ones that stay behavioural
set -euo pipefail

root=$(pwd)
measure=$root/build/bin/obeclk_measure
cosim=$root/build/cosim/obeclk_cosim.so
for file in "$measure" "$cosim" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
  [ -f "$file" ] || { echo "loop: $file is missing (run make build first)" >&2; exit 1; }
done
behavioural=""
if [ "${1:-}" = "--behavioural" ]; then
  behavioural=${2:-dco,clock_buffer,phase_select,tdc,counter,converter}
  for block in ${behavioural//,/ }; do
    case $block in
      dco|clock_buffer|phase_select|tdc|counter|converter) ;;
      *) echo "loop: no block $block" >&2; exit 1 ;;
    esac
  done
fi

run_dir=$SIGNOFF_DIR
cd "$run_dir"
started=$(date +%s)

# fixed settings
fcw=6.25
fref_mhz=100
target_mhz=$(awk -v f=$fcw -v r=$fref_mhz 'BEGIN { print f * r }')
stop_time=2u
phase_offset=16          # a quarter period in 1/64 cycle
reset_release=20n

# preset band and fine code from this corner's ring
if [[ ,$behavioural, == *,dco,* ]]; then
  band=25; fine=66; kdco_mhz=0.1
else
  frequency() {
    (cd "$root" && bash benches/dco_frequency.sh "$1" "$2") | awk -F'= *' '/freq_mhz/ { print $2; exit }'
  }
  low=0; high=63
  while [ $low -lt $high ]; do
    middle=$(( (low + high) / 2 ))
    f=$(frequency $middle 128)
    [ -n "$f" ] || { echo "loop: no frequency at band $middle" >&2; exit 1; }
    if awk -v f="$f" -v t="$target_mhz" 'BEGIN { exit !(f > t) }'; then low=$((middle + 1)); else high=$middle; fi
  done
  band=$low
  if [ $band -gt 0 ]; then
    f_here=$(frequency $band 128)
    f_above=$(frequency $((band - 1)) 128)
    if awk -v a="$f_above" -v b="$f_here" -v t="$target_mhz" 'BEGIN { exit !(a - t < t - b) }'; then
      band=$((band - 1))
    fi
  fi
  f_low=$(frequency $band 64)
  f_high=$(frequency $band 192)
  read -r kdco_mhz fine < <(awk -v a="$f_low" -v b="$f_high" -v t="$target_mhz" 'BEGIN {
    k = (a - b) / 128; f = 64 + (a - t) / k
    if (f < 0) f = 0; if (f > 255) f = 255
    printf "%.6g %d\n", k, f + 0.5 }')
fi

# registers: normaliser gain in LSB per cycle-per-reference-period, Q12.4
gain=$(awk -v k="$kdco_mhz" -v r=$fref_mhz 'BEGIN { printf "%d", 16 * r / k + 0.5 }')
# supply code and vtdc that give a 100 ps step at tt and 27 C in the TDC bench; other corners start off them
supply_code=${LOOP_SUPPLY_CODE:-42}
vtdc_start=${LOOP_VTDC_START:-1.15}
bash "$root/benches/loop_registers.sh" "$fcw" "$band" "$fine" "$gain" "$supply_code" "$phase_offset" > registers.hex

# deck
{
  echo "* obeclk closed loop at $SIGNOFF_CORNER"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  if [ -n "$behavioural" ]; then
    echo ".include $root/benches/loop_behavioural_blocks.sp"
    sed -E "s/ (${behavioural//,/|})\$/ \\1_behavioural/" "$root/circuits/obeclk_analog.spice"
  else
    echo ".include $root/circuits/obeclk_analog.spice"
  fi
  echo ".param ref_delay=2n reset_release=$reset_release"
  echo ".include $root/benches/loop.sp"
  echo ".model logic_model d_cosim(simulation=\"$cosim\" delay=0.7n)"
  echo ".ic v(vtdc)=$vtdc_start"
  echo ".options method=trap xtrtol=7"
  echo ".tran 30p $stop_time 0 30p"
  echo ".control"
  echo "run"
  echo "rusage all"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "wrdata loop_waves.txt v(ref_pad) v(clk0) v(vtdc) i(vana) v(lock)"
  echo ".endc"
  echo ".end"
} > loop_deck.sp

ngspice -b loop_deck.sp > loop_ngspice.log 2>&1 || { echo "loop: ngspice failed, see $run_dir/loop_ngspice.log" >&2; exit 1; }
if grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small' loop_ngspice.log; then
  echo "loop: ngspice reported an error, see $run_dir/loop_ngspice.log" >&2
  exit 1
fi

# figures
vdd=$SIGNOFF_VDD
"$measure" wander loop_waves.txt --ref 'v(ref_pad)' --out 'v(clk0)' --vdd "$vdd" --fcw $fcw --cycles 64
"$measure" power loop_waves.txt --ref 'v(ref_pad)' --current 'i(vana)' --vdd "$vdd" --cycles 64
"$measure" spread loop_waves.txt --ref 'v(ref_pad)' --signal 'v(vtdc)' --vdd "$vdd" --cycles 64
echo "preset_band = $band"
echo "preset_fine = $fine"
echo "kdco_mhz = $kdco_mhz"
echo "run_minutes = $(awk -v s=$(( $(date +%s) - started )) 'BEGIN { printf "%.1f", s / 60 }')"
