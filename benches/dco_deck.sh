# deck pieces shared by the DCO benches, sourced with root set

# Settings of a DCO bench and its fail, which prints the bench's name. The model bench sources this file
# for set_code alone and keeps its own fail, so fail is defined here only when a bench calls this.
dco_bench() {
    bench=$1
    cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    vdd=$SIGNOFF_VDD
    half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
    # The ring's supply filter (10 ohm into 300 pF inside the dco) starts at vdd, because the held ring of an
    # operating point draws nothing, and is within 0.5 mV of its running level after 15 ns, four time
    # constants at ss.
    settle_ns=15

    fail() {
        echo "$bench: $*" >&2
        exit 1
    }
}

# a second argument "package" takes the fixture that feeds the ring and its buffers through the package
preamble() {
    cat <<EOF2
$1
.include $SIGNOFF_HEADER
.include $cells
.include $SIGNOFF_NETLIST
EOF2
    if [ "${2:-}" = package ]; then
        echo ".include $root/benches/package.sp"
        echo ".include $root/benches/dco_package_fixture.sp"
    else
        echo ".include $root/benches/dco_fixture.sp"
    fi
}

level() {
    awk -v b="$1" -v v="$vdd" 'BEGIN { print b * v }'
}

code_sources() {
    local i
    for i in 0 1 2 3 4 5; do echo "vc$i coarse$i 0 0"; done
    for i in 0 1 2 3 4 5 6 7; do echo "vf$i fine$i 0 0"; done
}

set_code() {
    local band=$1 fine=$2 i
    for i in 0 1 2 3 4 5; do echo "alter vc$i dc=$(level $(( band >> i & 1 )))"; done
    for i in 0 1 2 3 4 5 6 7; do echo "alter vf$i dc=$(level $(( fine >> i & 1 )))"; done
}

# selection as at FCW 6.25 (7, 1, 3, 5), or every tap in turn from tap 0
select_sources() {
    local k order=(7 1 3 5) period=40n
    if [ "$1" = all ]; then order=(0 1 2 3 4 5 6 7); period=80n; fi
    for k in 0 1 2 3 4 5 6 7; do echo "rsel$k sel${k}_source sel$k 50"; done
    for k in "${!order[@]}"; do
        echo "vsel${order[k]} sel${order[k]}_source 0 pulse(0 {vdd} $(( 1 + 10 * k ))n 100p 100p 9.9n $period)"
    done
    for k in 0 1 2 3 4 5 6 7; do
        case " ${order[*]} " in *" $k "*) ;; *) echo "vsel$k sel${k}_source 0 0" ;; esac
    done
}

# The counter's input inverter on every tap. Taps 0 and 4 take the dummy copy too, which is the
# same device, to keep the ring runs small.
tap_loads() {
    local k supply="vdd 0"
    [ "${1:-}" != package ] || supply="vdd_main vss_main"
    for k in 0 1 2 3 4 5 6 7; do echo "xtap_load$k tap$k $supply counter_tap_load"; done
}

# the counter itself on taps 0 and 4, its dummy inputs on the other six
counter_loads() {
    local k
    echo "xcounter tap0 tap4 ref ca0 ca1 ca2 ca3 ca4 cb0 cb1 cb2 cb3 cb4 vdd 0 counter"
    for k in 0 1 2 3 4; do echo "cw_ca$k ca$k 0 40f"; echo "cw_cb$k cb$k 0 40f"; done
    for k in 1 2 3 5 6 7; do echo "xtap_load$k tap$k vdd 0 counter_tap_load"; done
}

ring_start() {
    echo "vsupply vdd 0 {vdd}"
    [ "${1:-}" != package ] || echo "vsupply_dco vdd_dco_board 0 {vdd}"
    echo "vstart start 0 {vdd}"
    echo ".ic v(p0)=0 v(p4)={vdd} v(p5)={vdd} v(p1)=0 v(p2)=0 v(p6)={vdd} v(p7)={vdd} v(p3)=0"
}

control_start() {
    echo ".control"
    echo "set noaskquit"
    echo "set num_threads=1"
}

# The main domain's decoupling for the packaged fixture: every device of the analog top whose nodes are all vdd,
# vss or nodes reached from them through resistors and inductors, moved onto the fixture's main pins.
main_decoupling() {
    awk '/^\+/ { joined = joined " " substr($0, 2); next }
         { if (NR > 1) print joined; joined = $0 }
         END { print joined }' "$root/circuits/obeclk_analog.spice" |
    awk '{ sub(/[$].*/, "") }
        tolower($1) == ".subckt" && $2 == "obeclk_analog" { inside = 1; found = 1; next }
        tolower($1) == ".ends" { inside = 0 }
        inside && NF {
            type = tolower(substr($1, 1, 1))
            if (type == "x") { for (last = 2; last <= NF && $last !~ /=/; last++) ; last -= 2 }
            else if (type ~ /^[rcld]$/) last = 3
            else if (type == "m") last = 5
            else next
            n++; count[n] = last - 1
            for (i = 1; i <= NF; i++) field[n, i] = $i
            fields[n] = NF
            series[n] = type ~ /^[rl]$/ || (type == "x" && tolower($(last + 1)) ~ /res/)
        }
        END {
            if (!found) exit 1
            supply["vdd"]; supply["vss"]
            do {
                grown = 0
                for (k = 1; k <= n; k++) if (series[k])
                    for (j = 2; j <= 3; j++)
                        if ((field[k, j] in supply) && !(field[k, 5 - j] in supply)) { supply[field[k, 5 - j]]; grown = 1 }
            } while (grown)
            for (k = 1; k <= n; k++) {
                keep = 1
                for (j = 2; j <= count[k] + 1; j++) if (!(field[k, j] in supply)) keep = 0
                if (!keep) continue
                line = field[k, 1] "_main"
                for (j = 2; j <= fields[k]; j++) line = line " " field[k, j] (j <= count[k] + 1 ? "_main" : "")
                print line
            }
        }'
}

# the running ring from a set state, up to the start of the control block, fed through the package when the
# third argument is "package"
running_ring() {
    preamble "$1" "${3:-}"
    code_sources
    select_sources "${2:-6.25}"
    tap_loads "${3:-}"
    if [ "${3:-}" = package ]; then
        main_decoupling || fail "no analog top in $root/circuits/obeclk_analog.spice"
    fi
    ring_start "${3:-}"
    control_start
}

# Three codes along the tuning curve, placed by band plus fine times 1.9/255 (the fine span in band steps).
# Each prints its position and two rises of p0 one period apart, which serve only to size runs and windows.
end_codes_deck() {
    local band fine position
    running_ring "dco end codes"
    while read -r band fine position; do
        set_code "$band" "$fine"
        read -r step stop < <(awk -v x="$position" 'BEGIN { printf "%.3gp %.3gn\n", 16 + 0.63 * x, 5 * (0.81 + 0.0315 * x) }')
        cat <<EOF2
tran $step $stop 0 $step
let ta = -1
let tb = -1
meas tran ta when v(p0)=$half rise=2
meas tran tb when v(p0)=$half rise=3
if tb < 0
  destroy all
  tran $step $(awk -v s="${stop%n}" 'BEGIN { print 3 * s }')n 0 $step
  meas tran ta when v(p0)=$half rise=2
  meas tran tb when v(p0)=$half rise=3
end
if ta > 0
  if tb > ta
    echo "end $position \$&tb \$&ta"
  end
end
destroy all
EOF2
    done <<EOF2
0 0 0
32 128 32.95
63 255 64.9
EOF2
    echo "quit"
    echo ".endc"
    echo ".end"
}

# awk source of period(position), the parabola through the three end codes
period_estimate() {
    awk '
        BEGIN { n = 0 }
        $1 == "end" { x[n] = $2; p[n] = $3 - $4; n++ }
        END {
            if (n != 3) exit 1
            printf "function period(x) { return %.6g*(x - %g)*(x - %g) + %.6g*(x - %g)*(x - %g) + %.6g*(x - %g)*(x - %g) }\n",
                p[0] / ((x[0] - x[1]) * (x[0] - x[2])), x[1], x[2],
                p[1] / ((x[1] - x[0]) * (x[1] - x[2])), x[0], x[2],
                p[2] / ((x[2] - x[0]) * (x[2] - x[1])), x[0], x[1]
        }' "$1"
}

# code whose estimated frequency is 625 MHz with the fine code nearest mid-range
code_estimate_625() {
    awk "$(period_estimate "$1")"'
        BEGIN {
            low = 0; high = 64.9
            if (period(low) > 1.6e-9 || period(high) < 1.6e-9) exit 1
            for (i = 0; i < 60; i++) { middle = (low + high) / 2; if (period(middle) < 1.6e-9) low = middle; else high = middle }
            band = int(low - 0.95)
            if (band < 0) band = 0
            if (band > 63) band = 63
            fine = int((low - band) * 255 / 1.9 + 0.5)
            if (fine > 255) fine = 255
            printf "%d %d %.6g\n", band, fine, period(low)
        }'
}

# Edges of clk0 at its rises 4 to 6 after DELAY (default 0), and of every other output at its first rise after
# each of the first two, so the sixteen spacings in order span two periods. The tran before it sets the window.
spacing_edges() {
    local k delay=${1:-0}
    cat <<EOF2
let edges = vector(17)
let first = -1
let second = -1
let third = -1
meas tran first when v(clk0)=$half rise=4 td=$delay
meas tran second when v(clk0)=$half rise=5 td=$delay
meas tran third when v(clk0)=$half rise=6 td=$delay
let edges[0] = first
let edges[8] = second
let edges[16] = third
EOF2
    for k in 1 2 3 4 5 6 7; do
        cat <<EOF2
let early$k = -1
let late$k = -1
meas tran early$k when v(clk$k)=$half rise=1 td=\$&first
meas tran late$k when v(clk$k)=$half rise=1 td=\$&second
let edges[$k] = early$k
let edges[$(( k + 8 ))] = late$k
EOF2
    done
    echo "let spacings = edges[1,16] - edges[0,15]"
}

# every tap selected for one reference cycle, the real counter on taps 0 and 4
taps_deck() {
    local band=$1 fine=$2 period=$3 k
    preamble "dco tap to selector delays"
    code_sources
    select_sources all
    counter_loads
    ring_start
    control_start
    set_code "$band" "$fine"
    echo "tran 20p 80n 0 20p"
    # Tap k is selected in cycle k, and the gate is open while ref is low, from 5 to 10 ns of the cycle.
    # Two tap edges are timed from 6 ns on, after the gate has opened.
    for k in 0 1 2 3 4 5 6 7; do
        cat <<EOF2
let node = -1
let out = -1
let node2 = -1
let out2 = -1
meas tran node when v(p$(( (k + 4) % 8 )))=$half fall=1 td=$(( 10 * k + 6 ))n
meas tran out when v(selected)=$half rise=1 td=\$&node
meas tran node2 when v(p$(( (k + 4) % 8 )))=$half fall=2 td=$(( 10 * k + 6 ))n
meas tran out2 when v(selected)=$half rise=1 td=\$&node2
if node > 0
  if out > node
    if out2 > node2
      if out2 < $(( 10 * k + 9 )).8e-9
        let delay = (out - node + out2 - node2)/2*1e12
        if delay < $period*0.5e12
          echo "tap $k \$&delay"
        end
      end
    end
  end
end
EOF2
    done
    echo "quit"
    echo ".endc"
    echo ".end"
}
