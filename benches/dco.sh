#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
began=$(date +%s)
measure="$root/build/bin/obeclk_measure"
cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
cd "$SIGNOFF_DIR"

fail() {
    echo "dco bench: $*" >&2
    exit 1
}

[ -x "$measure" ] || fail "$measure is missing, build it with make -C model"

source "$root/benches/dco_deck.sh"

# one code, about five periods from the ring state below, two periods of p0 timed
# a failed meas keeps the value it had, so each name is set to -1 before it
run_code() {
    local band=$1 fine=$2 step=$3 stop=$4 name="${1}_${2}"
    set_code "$band" "$fine"
    cat <<EOF
let step = $step
let stop = $stop
tran \$&step \$&stop 0 \$&step
let ta_$name = -1
let tb_$name = -1
meas tran ta_$name when v(p0)=$half rise=2
meas tran tb_$name when v(p0)=$half rise=4
if ta_$name > 0
  if tb_$name > ta_$name
    let f_$name = 2/(tb_$name - ta_$name)/1e6
    echo "row $band $fine \$&f_$name"
  end
end
EOF
}

# tuning sweep
# the two end codes run long, and their periods set the run length of every other code
{
    running_ring "dco tuning sweep"
    run_code 0 0 12p 15n
    echo 'let period = (tb_0_0 - ta_0_0)/2'
    echo 'set period_fast = "$&period"'
    run_code 63 255 35p 45n
    echo 'let period = (tb_63_255 - ta_63_255)/2'
    echo 'set period_slow = "$&period"'
    for band in $(seq 0 63); do
        for fine in 0 255; do
            { [ "$band/$fine" = "0/0" ] || [ "$band/$fine" = "63/255" ]; } && continue
            echo "destroy all"
            period="(\$period_fast + (\$period_slow - \$period_fast)*($band + $fine*1.9/255)/64.9)"
            run_code "$band" "$fine" "$period/50" "5*$period"
        done
    done
    echo "quit"
    echo ".endc"
    echo ".end"
} > dco_tuning.sp

ngspice -b dco_tuning.sp > dco_tuning.log 2>&1 || fail "ngspice failed on the tuning sweep, see $SIGNOFF_DIR/dco_tuning.log"
{
    echo "band fine freq_mhz"
    grep '^row ' dco_tuning.log | cut -d' ' -f2- | sort -n -k1,1 -k2,2
} > dco_tuning.txt
rows=$(grep -c '^row ' dco_tuning.log || true)
[ "$rows" -eq 128 ] || fail "$rows of 128 codes measured, see $SIGNOFF_DIR/dco_tuning.log"
"$measure" tuning dco_tuning.txt > dco_tuning.figures || fail "tuning measure failed"

# the band whose fine range holds 625 MHz nearest its middle, and the fine code there
read -r band625 fine625 step625 < <(awk '
    NR > 1 { if ($2 == 0) high[$1] = $3; else low[$1] = $3 }
    END {
        best = -1
        for (b in high) {
            if (!(b in low) || high[b] < 625 || low[b] > 625) continue
            fine = 255 * (high[b] - 625) / (high[b] - low[b])
            if (best < 0 || (fine - 127.5)^2 < (bestfine - 127.5)^2) { best = b; bestfine = fine }
        }
        if (best < 0) exit 1
        printf "%d %d %.6g\n", best, int(bestfine + 0.5), (high[best] - low[best]) / 255
    }' dco_tuning.txt) || fail "no band reaches 625 MHz"

# power at that code
{
    running_ring "dco power near 625 MHz"
    set_code "$band625" "$fine625"
    cat <<EOF
tran 25p 15n 0 25p
let ta = -1
let tb = -1
meas tran ta when v(p0)=$half rise=3
meas tran tb when v(p0)=$half rise=7
if ta > 0
  if tb > ta
    let current = 0
    meas tran current avg i(vsense_dco) from=\$&ta to=\$&tb
    let frequency = 4/(tb - ta)/1e6
    let power = current*$vdd*1e3
    echo "point \$&frequency \$&power"
  end
end
quit
.endc
.end
EOF
} > dco_power.sp

ngspice -b dco_power.sp > dco_power.log 2>&1 || fail "ngspice failed on the power run, see $SIGNOFF_DIR/dco_power.log"
read -r _ freq625 power625 < <(grep '^point ' dco_power.log) || fail "the power run measured nothing, see $SIGNOFF_DIR/dco_power.log"
awk -v p="$power625" 'BEGIN { exit !(p > 0) }' || fail "the power run gave $power625 mW"

# phase spacing at bands 1, 2, 4, 63 and band_625, a fixed 10 ps step because the edge shape does not scale with the band
# each band sets the fine code nearest 625 MHz if its range holds it, otherwise 128, and runs twelve of its slowest periods
spacing_code() {
    awk -v band="$1" '
        NR > 1 && $1 == band { if ($2 == 0) high = $3; else low = $3 }
        END {
            if (!(low > 0) || !(high > 0)) exit 1
            fine = 128
            if (high >= 625 && low <= 625) fine = int(255 * (high - 625) / (high - low) + 0.5)
            printf "%d %.4gn\n", fine, 12e3 / low
        }' dco_tuning.txt
}

# edges of clk0 at its rises 9 to 11, and of every other output at its first rise after
# each of the first two, so the sixteen spacings in order span two periods
run_spacing() {
    local band=$1 fine=$2 stop=$3 k
    set_code "$band" "$fine"
    cat <<EOF
tran 10p $stop 0 10p
let edges = vector(17)
let first = -1
let second = -1
let third = -1
meas tran first when v(clk0)=$half rise=9
meas tran second when v(clk0)=$half rise=10
meas tran third when v(clk0)=$half rise=11
let edges[0] = first
let edges[8] = second
let edges[16] = third
EOF
    for k in 1 2 3 4 5 6 7; do
        cat <<EOF
let early$k = -1
let late$k = -1
meas tran early$k when v(clk$k)=$half rise=1 td=\$&first
meas tran late$k when v(clk$k)=$half rise=1 td=\$&second
let edges[$k] = early$k
let edges[$(( k + 8 ))] = late$k
EOF
    done
    cat <<EOF
let spacings = edges[1,16] - edges[0,15]
if vecmin(edges) > 0
  if vecmin(spacings) > 0
    let deviation = vecmax(abs(spacings - (third - first)/16))*1e12
    echo "spacing $band \$&deviation"
    if deviation > \$worst
      set worst = "\$&deviation"
    end
  end
end
EOF
}

spacing_bands="1 2 4 63"
case " $spacing_bands " in *" $band625 "*) ;; *) spacing_bands="$spacing_bands $band625" ;; esac
{
    running_ring "dco phase spacing"
    echo 'set worst = "-1"'
    for band in $spacing_bands; do
        read -r fine stop < <(spacing_code "$band") || fail "band $band is missing from the tuning table"
        if [ "$band" = "$band625" ]; then fine=$fine625; fi
        echo "destroy all"
        run_spacing "$band" "$fine" "$stop"
    done
    echo 'echo "worst $worst"'
    echo "quit"
    echo ".endc"
    echo ".end"
} > dco_spacing.sp

ngspice -b dco_spacing.sp > dco_spacing.log 2>&1 || fail "ngspice failed on the spacing run, see $SIGNOFF_DIR/dco_spacing.log"
spacings=$(grep -c '^spacing ' dco_spacing.log || true)
[ "$spacings" -eq "$(wc -w <<< "$spacing_bands")" ] || fail "$spacings of $(wc -w <<< "$spacing_bands") bands measured for spacing, see $SIGNOFF_DIR/dco_spacing.log"
read -r _ worst < <(grep '^worst ' dco_spacing.log) || fail "the spacing run gave no worst case, see $SIGNOFF_DIR/dco_spacing.log"

# start-up with every node at 0 V, a 100 ns supply ramp and start released at its end
{
    preamble "dco start-up from 0 V"
    for i in 0 1 2 3 4 5; do echo "vc$i coarse$i 0 pwl(0 0 100n {vdd})"; done
    for i in 0 1 2 3 4 5 6 7; do echo "vf$i fine$i 0 pwl(0 0 100n {vdd})"; done
    echo "vsupply vdd 0 pwl(0 0 100n {vdd})"
    echo "vstart start_source 0 pwl(0 0 100n 0 100.1n {vdd})"
    echo "rstart start_source start 50"
    cat <<EOF
.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 35p 310n 0 35p uic
wrdata dco_startup.txt v(p0) v(vdd)
quit
.endc
.end
EOF
} > dco_startup.sp

ngspice -b dco_startup.sp > dco_startup.log 2>&1 || fail "ngspice failed on the start-up run, see $SIGNOFF_DIR/dco_startup.log"
[ -s dco_startup.txt ] || fail "the start-up run wrote no waveform, see $SIGNOFF_DIR/dco_startup.log"
"$measure" startup dco_startup.txt --signal 'v(p0)' --supply 'v(vdd)' --vdd "$vdd" --cycles 8 \
    > dco_startup.figures || fail "start-up measure failed"

cat dco_tuning.figures dco_startup.figures
echo "fine_step_mhz = $step625"
echo "power_mw = $power625"
echo "band_625 = $band625"
echo "fine_625 = $fine625"
echo "freq_625_mhz = $freq625"
echo "spacing_systematic_ps = $worst"
grep '^spacing ' dco_spacing.log | while read -r _ band deviation; do echo "spacing_band_${band}_ps = $deviation"; done
awk -v s="$(( $(date +%s) - began ))" 'BEGIN { printf "bench_minutes = %.2f\n", s / 60 }'
