#!/usr/bin/env bash
set -euo pipefail

usage="usage: bash benches/dco_frequency.sh COARSE FINE | COARSE:FINE [COARSE:FINE ...]"
root=$(pwd)
source "$root/benches/dco_deck.sh"
dco_bench dco_frequency

# codes
codes=()
if [ $# -eq 2 ] && [[ $1 != *:* ]]; then
    codes=("$1:$2")
    single=1
else
    [ $# -ge 1 ] || fail "$usage"
    codes=("$@")
    single=0
fi
for code in "${codes[@]}"; do
    [[ $code =~ ^[0-9]+:[0-9]+$ ]] || fail "bad code $code, $usage"
    (( ${code%:*} <= 63 && ${code#*:} <= 255 )) || fail "code $code out of range"
done

cd "$SIGNOFF_DIR"
deck="$SIGNOFF_DIR/dco_frequency_$$.sp"
log="$SIGNOFF_DIR/dco_frequency_$$.log"
{
    running_ring "dco frequency at given codes"
    for code in "${codes[@]}"; do
        band=${code%:*}
        fine=${code#*:}
        name="${band}_${fine}"
        set_code "$band" "$fine"
        # period guess from the typical tuning curve, run again three times longer when a slow corner outruns it
        guess=$(awk -v b="$band" -v f="$fine" 'BEGIN { print 0.83e-9 + 2.0e-9 * (b + f * 1.9 / 255) / 64.9 }')
        step=$(awk -v t="$guess" 'BEGIN { printf "%.4g", t / 70 }')
        stop=$(awk -v t="$guess" -v s="$settle_ns" 'BEGIN { printf "%.4g", t * 5.5 + s * 1e-9 }')
        long=$(awk -v t="$guess" -v s="$settle_ns" 'BEGIN { printf "%.4g", t * 16 + s * 1e-9 }')
        cat <<EOF
destroy all
tran $step $stop 0 $step
let ta = -1
let tb = -1
meas tran ta when v(p0)=$half rise=2 td=${settle_ns}n
meas tran tb when v(p0)=$half rise=4 td=${settle_ns}n
if tb < 0
  destroy all
  tran $step $long 0 $step
  let ta = -1
  let tb = -1
  meas tran ta when v(p0)=$half rise=2 td=${settle_ns}n
  meas tran tb when v(p0)=$half rise=4 td=${settle_ns}n
end
if ta > 0
  if tb > ta
    let f_$name = 2/(tb - ta)/1e6
    echo "code $band $fine \$&f_$name"
  end
end
EOF
    done
    echo "quit"
    echo ".endc"
    echo ".end"
} > "$deck"

bash "$root/benches/simulator.sh" -b "$deck" > "$log" 2>&1 || fail "ngspice failed, see $log"
results=$(grep '^code ' "$log" || true)
for code in "${codes[@]}"; do
    grep -q "^code ${code%:*} ${code#*:} " <<< "$results" || fail "no frequency for code $code, see $log"
done
if [ "$single" = 1 ]; then
    awk '{ print "freq_mhz = " $4 }' <<< "$results"
else
    awk '{ print "freq_mhz_" $2 "_" $3 " = " $4 }' <<< "$results"
fi
