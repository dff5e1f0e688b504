#!/usr/bin/env bash
# Wall minutes of the ngspice run that calls this from its control section (shell bash .../deck_minutes.sh).
# ngspice has no clock of its own that a deck can print, so the run's age is read from /proc.
set -euo pipefail

pid=$PPID
while [ "$pid" -gt 1 ]; do
    if [ "$(cat "/proc/$pid/comm")" = ngspice ]; then
        started=$(sed 's/.*) //' "/proc/$pid/stat" | awk '{ print $20 }')
        awk -v ticks="$(getconf CLK_TCK)" -v started="$started" -v now="$(cut -d ' ' -f 1 /proc/uptime)" \
            'BEGIN { printf "bench_minutes = %.2f\n", (now - started/ticks)/60 }'
        exit 0
    fi
    pid=$(sed 's/.*) //' "/proc/$pid/stat" | awk '{ print $2 }')
done
echo "Error: deck_minutes.sh found no ngspice among its callers"
exit 1
