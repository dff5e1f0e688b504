#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
began=$(date +%s)
source "$root/benches/dco_deck.sh"
dco_bench "phases bench"
cd "$SIGNOFF_DIR"

# Codes at tt, where the mismatch samples run: band 17 at fine 155 is the 625 MHz code of the model bench's
# presets behind the ring's supply filter (620.6 MHz in this bench), and band 1 at fine 128 (841.7 MHz) has the
# largest systematic spacing error of bands 1, 2, 4, 63 and the 625 MHz band in the DCO bench before the filter.
# Each run checks its frequency, so a change of the ring that moves these codes fails here.
bands=(17 1)
fines=(155 128)
low_mhz=(610 790)
high_mhz=(640 890)

# the same window and step as the DCO bench: clk0 rises 4 to 6 from the start, 10 ps
run_band() {
    local band=$1 fine=$2 low=$3 high=$4
    set_code "$band" "$fine"
    echo "tran 10p $(awk -v f="$low" 'BEGIN { printf "%.4gn", 6.6e3 / f }') 0 10p"
    spacing_edges
    cat <<EOF
if vecmin(edges) > 0
  if vecmin(spacings) > 0
    let frequency = 2/(third - first)/1e6
    if frequency > $low
      if frequency < $high
        let deviation = vecmax(abs(spacings - (third - first)/16))*1e12
        echo "spacing $band \$&deviation \$&frequency"
      end
    end
  end
end
destroy all
EOF
}

{
    running_ring "phase spacing under mismatch" 6.25 package
    for k in "${!bands[@]}"; do run_band "${bands[k]}" "${fines[k]}" "${low_mhz[k]}" "${high_mhz[k]}"; done
    echo "quit"
    echo ".endc"
    echo ".end"
} > phases.sp

bash "$root/benches/simulator.sh" -b phases.sp > phases.log 2>&1 || fail "ngspice failed, see $SIGNOFF_DIR/phases.log"
grep '^spacing ' phases.log > phases.txt || true
[ "$(wc -l < phases.txt)" -eq "${#bands[@]}" ] \
    || fail "$(wc -l < phases.txt) of ${#bands[@]} bands measured in their frequency ranges, see $SIGNOFF_DIR/phases.log"

awk '{ print "spacing_band_" $2 "_ps = " $3; print "freq_band_" $2 "_mhz = " $4; if ($3 > worst) worst = $3 }
     END { print "spacing_error_ps = " worst }' phases.txt
awk -v s="$(( $(date +%s) - began ))" 'BEGIN { printf "bench_minutes = %.2f\n", s / 60 }'
