#!/usr/bin/env bash
# usage: bash benches/simulator.sh NGSPICE_ARGUMENTS...
# Runs ngspice once one of the machine's simulator slots is free. signoff runs several benches side by side and
# most of them run two or three decks at once, so without a common limit they ran 9 to 16 simulators on 8 cores.
# On the project's machine eight copies of one kick deck took 130 to 138 s each and twelve took 234 to 250 s, so
# more simulators than cores lose throughput as well as stretching each run. Every bench starts ngspice through
# this script, and signoff's -j is the same count (the Makefile's SIGNOFF_JOBS).
# A slot is a lock on one file of a folder that every bench on the machine shares. The lock passes to ngspice
# with exec and is let go when ngspice ends, however it ends.
set -euo pipefail

# signoff sets OMP_NUM_THREADS=1 for its benches, which nproc obeys, so the processors are read from getconf
slots=${OBECLK_SIMULATORS:-$(getconf _NPROCESSORS_ONLN)}
[[ $slots =~ ^[1-9][0-9]*$ ]] || { echo "simulator: OBECLK_SIMULATORS must be a count, not '$slots'" >&2; exit 1; }
folder=${TMPDIR:-/tmp}/obeclk_simulator_slots
mkdir -p "$folder"
command -v flock > /dev/null || { echo "simulator: flock is not installed" >&2; exit 1; }
command -v ngspice > /dev/null || { echo "simulator: ngspice is not installed" >&2; exit 1; }

# Each waiting run tries the slots from a place of its own, so that waiting runs do not all knock on slot 0.
first=$(( $$ % slots ))
while true; do
    for (( k = 0; k < slots; k++ )); do
        slot=$(( (first + k) % slots ))
        exec {lock}> "$folder/$slot"
        if flock -n "$lock"; then
            exec ngspice "$@"
        fi
        exec {lock}>&-
    done
    sleep 1
done
