#!/usr/bin/env bash
# usage (inside signoff, from the project's root): bash benches/loop_presets.sh TARGET_MHZ FIT_FILE
set -euo pipefail

[ $# -eq 2 ] || { echo "loop_presets: usage: bash benches/loop_presets.sh TARGET_MHZ FIT_FILE" >&2; exit 1; }
target_mhz=$1
fit_file=$2
root=$(pwd)
source "$root/benches/jobs.sh"
vdd=${SIGNOFF_VDD:?}
work=${SIGNOFF_DIR:?}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}"
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

fail() {
    echo "loop_presets: $*" >&2
    exit 1
}

calc() {
    awk "BEGIN { printf \"%.6g\", $1 }"
}

preamble() {
    echo "$1"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/benches/loop_loads.sp"
    echo ".include $root/benches/$2"
}

simulate() {
    local name=$1
    (cd "$work" && bash "$root/benches/simulator.sh" -b "$name.sp" > "$name.log" 2>&1) || fail "ngspice failed, see $work/$name.log"
    if grep -iE '^(error|fatal)|simulation\(s\) aborted|timestep too small' "$work/$name.log" | grep -qv '^Error: measure'; then
        fail "ngspice reported an error, see $work/$name.log"
    fi
}

# ring
code_sources() {
    local i
    for i in 0 1 2 3 4 5; do echo "vc$i coarse$i 0 0"; done
    for i in 0 1 2 3 4 5 6 7; do echo "vf$i fine$i 0 0"; done
}

set_code() {
    local band=$1 fine=$2 i
    for i in 0 1 2 3 4 5; do echo "alter vc$i dc=$(calc "$(( band >> i & 1 )) * $vdd")"; done
    for i in 0 1 2 3 4 5 6 7; do echo "alter vf$i dc=$(calc "$(( fine >> i & 1 )) * $vdd")"; done
}

# frequency at each BAND:FINE from p0's rising edges 3 to 8, the codes shared between two decks run side by
# side; a code whose run was too short for its band is run again three times longer
ring_deck() {
    local name=$1 code band fine stop step
    shift
    {
        preamble "* loop presets: ring frequency" loop_ring.sp
        code_sources
        echo ".control"
        echo "set num_threads=1"
        for code in "$@"; do
            band=${code%:*}
            fine=${code#*:}
            set_code "$band" "$fine"
            stop=$(calc "9.5e-6 / $ring_guess_mhz")
            step=$(calc "0.025e-6 / $ring_guess_mhz")
            cat <<EOF
destroy all
let t3 = -1
let t8 = -1
tran $step $stop 0 $step
meas tran t3 when v(p0)=$half rise=3
meas tran t8 when v(p0)=$half rise=8
if t8 < 0
  destroy all
  tran $step $(calc "3 * $stop") 0 $step
  meas tran t3 when v(p0)=$half rise=3
  meas tran t8 when v(p0)=$half rise=8
end
if t3 > 0
  if t8 > t3
    let f_mhz = 5/(t8 - t3)/1e6
    echo "ring $band $fine \$&f_mhz"
  end
end
EOF
        done
        echo "quit"
        echo ".endc"
        echo ".end"
    } > "$work/$name.sp"
}

ring_frequencies() {
    local name=$1 codes count half_count status=0
    shift
    codes=("$@")
    count=${#codes[@]}
    half_count=$(( (count + 1) / 2 ))
    ring_deck "${name}_1" "${codes[@]:0:$half_count}"
    ring_deck "${name}_2" "${codes[@]:$half_count}"
    simulate "${name}_1" &
    local first=$!
    simulate "${name}_2" || status=1
    wait $first || status=1
    [ $status -eq 0 ] || fail "ring runs failed at $SIGNOFF_CORNER"
    for code in "$@"; do
        grep -q "^ring ${code%:*} ${code#*:} " "$work/${name}_1.log" "$work/${name}_2.log" \
            || fail "no frequency at code $code, see $work/${name}_1.log and ${name}_2.log"
    done
    grep -h '^ring ' "$work/${name}_1.log" "$work/${name}_2.log"
}

frequency_of() {
    awk -v b="$1" -v f="$2" '$2 == b && $3 == f { print $4; exit }' <<< "$3"
}

target_ps=$(calc "1e6 / $target_mhz")

# tdc step and chain current against vtdc
chain_deck() {
    local name=$1 level
    shift
    {
        preamble "* loop presets: tdc step against vtdc" loop_chain.sp
        echo ".param vtdc_level=$1"
        echo ".control"
        echo "set num_threads=1"
        for level in "$@"; do
            cat <<EOF
destroy all
alterparam vtdc_level=$level
reset
let current = 1e30
tran 10p 23n 0 10p
meas tran current avg i(vchain) from=12.1n to=22.1n
let total = 0
let edges = 0
let t_search = 17.2n
let attempt = 0
while attempt lt 3
  let attempt = attempt + 1
  let first = -1
  meas tran first when v(xtdc.a0)=v(xtdc.b0) cross=1 td=\$&t_search
  if first lt t_search
    break
  end
  let t_cell = first
  let reached = 1
  foreach cell 1 2 3 4 5 6 7
    let next = -1
    meas tran next when v(xtdc.a\$cell)=v(xtdc.b\$cell) cross=1 td=\$&t_cell
    if next lt t_cell
      let reached = 0
      break
    end
    let t_cell = next
  end
  if reached eq 0
    break
  end
  if t_cell gt 22n
    break
  end
  let total = total + (t_cell - first)/7
  let edges = edges + 1
  let t_search = first + 1n
end
if edges gt 0 and current lt 1e29
  let step_ps = 1e12*total/edges
  let current_ua = -1e6*current
  echo "chain $level \$&step_ps \$&current_ua"
end
EOF
        done
        echo "quit"
        echo ".endc"
        echo ".end"
    } > "$work/$name.sp"
}

# converter current on a held vtdc
converter_deck() {
    local name=$1 num=$2 level
    {
        preamble "* loop presets: converter current on a held vtdc" loop_converter.sp
        echo ".param vtdc_level=$vtdc num=$num"
        echo ".control"
        echo "set num_threads=1"
        for level in $vtdc $(calc "$vtdc + 0.04"); do
            cat <<EOF
destroy all
alterparam vtdc_level=$level
reset
let current = 1e30
tran 20p 53n 0 20p
meas tran current avg i(vconverter) from=12.1n to=52.1n
if current lt 1e29
  let current_ua = 1e6*current
  echo "converter $num $level \$&current_ua"
end
EOF
        done
        echo "quit"
        echo ".endc"
        echo ".end"
    } > "$work/$name.sp"
}

# tdc step, chain current and converter at this corner, which need nothing of the ring, so they run
# beside the ring's decks
tdc_presets() {
    target_step=$(calc "$target_ps / 16")
    levels=$(calc "0.55 * $vdd")" "$(calc "0.7 * $vdd")" "$(calc "0.85 * $vdd")
    chain_deck loop_chain_sweep $levels
    simulate loop_chain_sweep
    chain=$(grep '^chain ' "$work/loop_chain_sweep.log" || true)
    [ "$(grep -c '^chain ' <<< "$chain")" -ge 2 ] || fail "fewer than two chain steps, see $work/loop_chain_sweep.log"

    # step = a/(vtdc - v0) through the two levels nearest the target step
    vtdc=$(awk -v t="$target_step" -v lo=$(calc "0.3 * $vdd") -v hi=$(calc "0.98 * $vdd") '
        { v[NR] = $2; s[NR] = $3 }
        END {
            for (i = 1; i <= NR; i++) for (j = i + 1; j <= NR; j++)
                if ((s[i] - t) * (s[j] - t) <= 0) { a = i; b = j }
            if (!a) { a = 1; b = 2; for (i = 3; i <= NR; i++) if ((s[i] - t)^2 < (s[a] - t)^2) a = i }
            v0 = (s[a] * v[a] - s[b] * v[b]) / (s[a] - s[b])
            x = v0 + s[a] * (v[a] - v0) / t
            if (x < lo || x > hi) { print "none"; exit }
            printf "%.4f\n", x
        }' <<< "$chain")
    [ "$vtdc" != none ] || fail "no vtdc gives a $target_step ps step at $SIGNOFF_CORNER: $(tr '\n' ';' <<< "$chain")"
    chain_deck loop_chain_target "$vtdc" "$(calc "$vtdc + 0.04")"
    simulate loop_chain_target
    check=$(grep '^chain ' "$work/loop_chain_target.log" || true)
    [ "$(grep -c '^chain ' <<< "$check")" -eq 2 ] || fail "no chain step at $vtdc V, see $work/loop_chain_target.log"
    # secant through the two runs, the chain current taken along it
    read -r vtdc step_at_target chain_ua chain_ua_above < <(awk -v v="$vtdc" -v t="$target_step" '
        { s[NR] = $3; i[NR] = $4 }
        END {
            x = v + 0.04 * (t - s[1]) / (s[2] - s[1])
            f = (x - v) / 0.04
            printf "%.4f %.4g %.6g %.6g\n", x, s[1] + f * (s[2] - s[1]), i[1] + f * (i[2] - i[1]), i[2] + f * (i[2] - i[1])
        }' <<< "$check")

    # converter current on the held vtdc, at two densities and two levels
    estimate=$(calc "($chain_ua * 1e-6 + $vtdc / 60e3) / (8e-4 * ($vdd - $vtdc))")
    low_num=$(awk -v d="$estimate" 'BEGIN { n = int(16 * d); if (n < 1) n = 1; if (n > 14) n = 14; print n }')
    high_num=$((low_num + 2))

    converter_deck loop_converter_low $low_num
    converter_deck loop_converter_high $high_num
    simulate loop_converter_low &
    low_job=$!
    status=0
    simulate loop_converter_high || status=1
    wait $low_job || status=1
    [ $status -eq 0 ] || fail "converter runs failed at $SIGNOFF_CORNER"
    converter=$(grep -h '^converter ' "$work/loop_converter_low.log" "$work/loop_converter_high.log" || true)
    [ "$(wc -l <<< "$converter")" -eq 4 ] || fail "converter currents missing, see $work/loop_converter_*.log"

    # density where the converter's current meets the chain's, then the settled vtdc of the 12-bit code
    read -r density code vtdc_settled < <(awk -v v="$vtdc" -v delta=0.04 -v lo="$low_num" -v hi="$high_num" \
        -v chain="$chain_ua" -v chain_above="$chain_ua_above" '
        { key = ($2 == lo ? "l" : "h") ($3 == v ? "0" : "1"); current[key] = $4 }
        END {
            dl = lo / 16; dh = hi / 16
            slope0 = (current["h0"] - current["l0"]) / (dh - dl)
            slope1 = (current["h1"] - current["l1"]) / (dh - dl)
            d = dl + (chain - current["l0"]) / slope0
            code = int(4096 * d + 0.5); dc = code / 4096
            at0 = current["l0"] + slope0 * (dc - dl) - chain
            at1 = current["l1"] + slope1 * (dc - dl) - chain_above
            printf "%.5f %d %.4f\n", d, code, v - at0 * delta / (at1 - at0)
        }' <<< "$converter")
    awk -v d="$density" 'BEGIN { exit !(d > 1 / 32 && d <= 1) }' \
        || fail "density $density for $vtdc V lies outside the converter's range: $(tr '\n' ';' <<< "$converter")"

    echo "$vtdc $step_at_target $density $code $vtdc_settled"
}

tdc_presets > "$work/loop_tdc_presets.txt" &
tdc_job=$!

# band: three bands over the range, period quadratic in band through them, then the bands around the nearest
ring_guess_mhz=$target_mhz
search=$(ring_frequencies loop_ring_search 0:128 32:128 63:128)
guess=$(awk -v t="$target_mhz" '
    $2 == 0 { a = 1 / $4 } $2 == 32 { b = 1 / $4 } $2 == 63 { c = 1 / $4 }
    END {
        if (1 / t < a || 1 / t > c) { print "none"; exit }
        for (x = 0; x <= 63; x++) {
            q = a * (x - 32) * (x - 63) / (32 * 63) - b * x * (x - 63) / (32 * 31) + c * x * (x - 32) / (63 * 31)
            d = 1 / q - t; if (d < 0) d = -d
            if (best == "" || d < best) { best = d; band = x }
        }
        print band
    }' <<< "$search")
[ "$guess" != none ] || fail "$target_mhz MHz lies outside the ring's range at $SIGNOFF_CORNER"

# a second fit keeps the codes that the first one ran
fit_around() {
    local centre=$1 code codes=()
    for code in $((centre - 1)):128 $centre:128 $((centre + 1)):128 $centre:0 $centre:64 $centre:192 $centre:255; do
        [ -n "$(frequency_of "${code%:*}" "${code#*:}" "$fit")" ] || codes+=("$code")
    done
    [ -z "$fit" ] || echo "$fit"
    ring_frequencies loop_ring_fit_$centre "${codes[@]}"
}

centre=$(( guess < 1 ? 1 : (guess > 62 ? 62 : guess) ))
fit=""
fit=$(fit_around $centre)
nearest=$(awk -v t="$target_mhz" '$3 == 128 { d = $4 - t; if (d < 0) d = -d; if (best == "" || d < best) { best = d; band = $2 } }
                                  END { print band }' <<< "$fit")
if [ "$nearest" != "$centre" ] && [ "$nearest" -ge 1 ] && [ "$nearest" -le 62 ]; then
    centre=$nearest
    fit=$(fit_around $centre)
fi
band=$centre

# fine code and gain at the band, periods in ps against fine code, linear between the five points
for fine in 0 64 128 192 255; do
    f=$(frequency_of $band $fine "$fit")
    [ -n "$f" ] || fail "no frequency at band $band fine $fine"
    eval "period_$fine=$(calc "1e6 / $f")"
done
period_below=$(calc "1e6 / $(frequency_of $((band - 1)) 128 "$fit")")
period_above=$(calc "1e6 / $(frequency_of $((band + 1)) 128 "$fit")")
fine=$(awk -v t="$target_ps" -v p0="$period_0" -v p1="$period_64" -v p2="$period_128" -v p3="$period_192" \
           -v p4="$period_255" 'BEGIN {
    split("0 64 128 192 255", code, " "); p[1] = p0; p[2] = p1; p[3] = p2; p[4] = p3; p[5] = p4
    for (i = 1; i < 5; i++)
        if (t >= p[i] && t <= p[i + 1]) { printf "%d\n", code[i] + (code[i + 1] - code[i]) * (t - p[i]) / (p[i + 1] - p[i]) + 0.5; exit }
    print "none" }')
[ "$fine" != none ] || fail "$target_mhz MHz lies outside the fine range of band $band"
kdco_mhz=$(calc "($(frequency_of $band 64 "$fit") - $(frequency_of $band 192 "$fit")) / 128")
band_step_fine=$(calc "($(frequency_of $((band - 1)) 128 "$fit") - $(frequency_of $((band + 1)) 128 "$fit")) / 2 / $kdco_mhz")

# tap and node edges at the preset code: rising-edge phase against p0 and 20 to 80% times
{
    preamble "* loop presets: ring edges at the preset code" loop_ring.sp
    echo ".include $root/circuits/counter.spice"
    echo ".include $root/benches/loop_ring_counter.sp"
    code_sources
    echo ".control"
    echo "set num_threads=1"
    set_code "$band" "$fine"
    low=$(calc "0.2 * $vdd")
    high=$(calc "0.8 * $vdd")
    cat <<EOF
let start = -1
let finish = -1
tran 10p $(calc "8.5e-6 / $target_mhz") 0 10p
meas tran start when v(p0)=$half rise=3
meas tran finish when v(p0)=$half rise=4
if start le 0
  quit
end
if finish le start
  quit
end
let period = finish - start
foreach node p0 p1 p2 p3 p4 p5 p6 p7 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
  let crossing = -1
  let rise_low = -1
  let rise_high = -1
  let fall_high = -1
  let fall_low = -1
  meas tran crossing when v(\$node)=$half rise=1 td=\$&start
  meas tran rise_low when v(\$node)=$low rise=1 td=\$&start
  meas tran rise_high when v(\$node)=$high rise=1 td=\$&rise_low
  meas tran fall_high when v(\$node)=$high fall=1 td=\$&start
  meas tran fall_low when v(\$node)=$low fall=1 td=\$&fall_high
  if crossing ge start
    if rise_high gt rise_low
      if rise_low ge start
        if fall_low gt fall_high
          if fall_high ge start
            let phase = (crossing - start)/period
            let rise_ps = 1e12*(rise_high - rise_low)
            let fall_ps = 1e12*(fall_low - fall_high)
            echo "edge \$node \$&phase \$&rise_ps \$&fall_ps"
          end
        end
      end
    end
  end
end
let period_ps = 1e12*period
echo "preset_period \$&period_ps"
quit
.endc
.end
EOF
} > "$work/loop_ring_edges.sp"

# Ring frequency at the preset code with its supply a step either side of the corner's, for the fitted ring's
# supply sensitivity. Ten periods at the edges deck's step, side by side with it.
supply_step=0.01
supply_deck() {
    local name=$1 level=$2
    {
        preamble "* loop presets: ring frequency at $level V" loop_ring.sp
        code_sources
        echo ".control"
        echo "set num_threads=1"
        set_code "$band" "$fine"
        cat <<EOF
alter vring dc=$level
let start = -1
let finish = -1
tran 10p $(calc "16.5e-6 / $target_mhz") 0 10p
meas tran start when v(p0)=$half rise=3
meas tran finish when v(p0)=$half rise=13
if start > 0
  if finish > start
    let f_mhz = 10/(finish - start)/1e6
    echo "supply $level \$&f_mhz"
  end
end
quit
.endc
.end
EOF
    } > "$work/$name.sp"
}
supply_deck loop_ring_supply_low "$(calc "$vdd - $supply_step")"
supply_deck loop_ring_supply_high "$(calc "$vdd + $supply_step")"
simulate loop_ring_supply_low &
supply_low_job=$!
simulate loop_ring_supply_high &
supply_high_job=$!
status=0
simulate loop_ring_edges || status=1
wait $supply_low_job || status=1
wait $supply_high_job || status=1
[ $status -eq 0 ] || fail "ring runs at the preset code failed at $SIGNOFF_CORNER"
edges=$(grep '^edge ' "$work/loop_ring_edges.log" || true)
[ "$(wc -l <<< "$edges")" -eq 16 ] || fail "edges missing, see $work/loop_ring_edges.log"
preset_period=$(awk '/^preset_period / { print $2 }' "$work/loop_ring_edges.log")
[ -n "$preset_period" ] || fail "no period at the preset code, see $work/loop_ring_edges.log"

# fractional frequency change a volt of the ring's own supply, about the corner's supply
supply_sensitivity=$(cat "$work/loop_ring_supply_low.log" "$work/loop_ring_supply_high.log" | awk -v v="$vdd" -v d="$supply_step" '
    $1 == "supply" { if ($2 < v) low = $3; else high = $3; n++ }
    END {
        if (n != 2 || low <= 0 || high <= 0) exit 1
        printf "%.6g\n", (high - low) / (high + low) / d
    }') || fail "no ring frequency at $vdd V plus and minus $supply_step V, see $work/loop_ring_supply_*.log"

# behavioural ring parameters
awk -v band="$band" -v p0="$period_0" -v p1="$period_64" -v p2="$period_128" -v p3="$period_192" \
    -v p4="$period_255" -v below="$period_below" -v above="$period_above" -v corner="$SIGNOFF_CORNER" \
    -v supply="$vdd" -v sensitivity="$supply_sensitivity" '
    /^edge / {
        name = $2; phase = $3 - int($3); if (phase > 0.5 && name == "p0") phase -= 1
        printf ".param phase_%s=%.6g\n", name, phase
        if (name ~ /^tap/) { tap_rise += $4 / 8; tap_fall += $5 / 8 } else { node_rise += $4 / 8; node_fall += $5 / 8 }
    }
    END {
        printf "* ring fitted at %s: period in ps at fine 0, 64, 128, 192, 255 of band %d, and band steps\n", corner, band
        printf ".param fit_band=%d\n", band
        printf ".param period_f0=%.6gp period_f64=%.6gp period_f128=%.6gp period_f192=%.6gp period_f255=%.6gp\n", p0, p1, p2, p3, p4
        printf ".param band_step_down=%.6gp band_step_up=%.6gp\n", p2 - below, above - p2
        printf ".param tap_rise=%.6gp tap_fall=%.6gp node_rise=%.6gp node_fall=%.6gp\n", tap_rise, tap_fall, node_rise, node_fall
        printf "* periods taken on a ring supply of %g V, frequency change a volt of that supply\n", supply
        printf ".param supply_fit=%g supply_sensitivity=%.6g\n", supply, sensitivity
    }' <<< "$edges" > "$fit_file"

# the fitted ring at the preset code on its own supply and 1 mV above it, which must move its frequency by the
# sensitivity of the transistor runs
{
    echo "* loop presets: fitted ring against a 1 mV supply step"
    echo ".param vdd=$vdd"
    echo ".include $root/benches/loop_behavioural_blocks.sp"
    echo ".include $fit_file"
    echo "vring vdd_ring 0 {vdd}"
    echo "vstart start 0 {vdd}"
    code_sources
    echo "xdco p0 p1 p2 p3 p4 p5 p6 p7 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 coarse0 coarse1 coarse2 coarse3"
    echo "+ coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 start vdd_ring 0 dco_fitted"
    for k in 0 1 2 3 4 5 6 7; do echo "ctap$k tap$k 0 10f"; done
    echo ".control"
    echo "set num_threads=1"
    set_code "$band" "$fine"
    for level in "$vdd" "$(calc "$vdd + 0.001")"; do
        cat <<EOF
destroy all
alter vring dc=$level
let start = -1
let finish = -1
tran 5p $(calc "46e-12 * $preset_period") 0 5p
meas tran start when v(p0)=$half rise=3
meas tran finish when v(p0)=$half rise=43
if start > 0
  if finish > start
    let f_mhz = 40/(finish - start)/1e6
    echo "fitted $level \$&f_mhz"
  end
end
EOF
    done
    echo "quit"
    echo ".endc"
    echo ".end"
} > "$work/loop_ring_fitted_supply.sp"
simulate loop_ring_fitted_supply
fitted_sensitivity=$(awk -v v="$vdd" '
    $1 == "fitted" { if ($2 == v) base = $3; else stepped = $3; n++ }
    END { if (n != 2 || base <= 0 || stepped <= 0) exit 1; printf "%.6g\n", (stepped - base) / base / 0.001 }' \
    "$work/loop_ring_fitted_supply.log") || fail "no fitted ring frequency, see $work/loop_ring_fitted_supply.log"
awk -v s="$supply_sensitivity" -v f="$fitted_sensitivity" 'BEGIN { exit !(s > 0 && f > 0.98 * s && f < 1.02 * s) }' \
    || fail "a 1 mV step moves the fitted ring by $fitted_sensitivity a volt against $supply_sensitivity from the transistor runs"

wait $tdc_job || fail "tdc or converter runs failed at $SIGNOFF_CORNER"
read -r vtdc step_at_target density code vtdc_settled < "$work/loop_tdc_presets.txt"
[ -n "$vtdc_settled" ] || fail "no tdc presets in $work/loop_tdc_presets.txt"

echo "preset_band = $band"
echo "preset_fine = $fine"
echo "kdco_mhz = $kdco_mhz"
echo "band_step_fine = $band_step_fine"
echo "preset_period_ps = $preset_period"
echo "ring_supply_ppm_mv = $(calc "1e3 * $supply_sensitivity")"
echo "fitted_ring_supply_ppm_mv = $(calc "1e3 * $fitted_sensitivity")"
echo "preset_vtdc_v = $vtdc"
echo "preset_step_ps = $step_at_target"
echo "preset_density = $density"
echo "preset_supply_code = $code"
echo "preset_vtdc_settled_v = $vtdc_settled"
