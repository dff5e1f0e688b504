#!/usr/bin/env bash
# usage: bash benches/simulator.sh NGSPICE_ARGUMENTS...
# Runs ngspice once one of the machine's simulator slots is free. signoff runs several benches side by side and
# most of them run two or three decks at once, so without a common limit they ran 9 to 16 simulators on 8
# processors. On the project's machine eight copies of one kick deck at once took 130 to 160 s each (two trials)
# and twelve took 229 to 250 s, so more simulators than processors gave no more runs an hour and stretched each
# run. Every bench starts ngspice through this script, and signoff's -j is the same count (the Makefile's
# SIGNOFF_JOBS).
# A slot is a lock on one file of a folder that every bench on the machine shares. The lock passes to ngspice
# with exec and is let go when ngspice ends, however it ends.
# With OBECLK_SIMULATOR_PRIORITY=first (the loop bench, whose settling run is the longest chain of the sign-off
# run) a waiting run leaves a mark, and runs without it take no slot while a live mark stands.
set -euo pipefail

# signoff sets OMP_NUM_THREADS=1 for its benches, which nproc obeys, so the processors are read from getconf
slots=${OBECLK_SIMULATORS:-$(getconf _NPROCESSORS_ONLN)}
[[ $slots =~ ^[1-9][0-9]*$ ]] || { echo "simulator: OBECLK_SIMULATORS must be a count, not '$slots'" >&2; exit 1; }
priority=${OBECLK_SIMULATOR_PRIORITY:-normal}
[[ $priority == normal || $priority == first ]] \
    || { echo "simulator: OBECLK_SIMULATOR_PRIORITY must be normal or first, not '$priority'" >&2; exit 1; }
folder=${TMPDIR:-/tmp}/obeclk_simulator_slots
marks=$folder/first
mkdir -p "$folder" "$marks"
command -v flock > /dev/null || { echo "simulator: flock is not installed" >&2; exit 1; }
command -v ngspice > /dev/null || { echo "simulator: ngspice is not installed" >&2; exit 1; }

# whether a first run other than this one is waiting; the mark of a run that was stopped while it waited is
# taken away
first_waiting() {
    local mark
    for mark in "$marks"/*; do
        [ -e "$mark" ] || continue
        [ "${mark##*/}" != $$ ] || continue
        if kill -0 "${mark##*/}" 2> /dev/null; then
            return 0
        fi
        rm -f "$mark"
    done
    return 1
}

[ "$priority" = normal ] || : > "$marks/$$"
# Each waiting run tries the slots from a place of its own, so that waiting runs do not all knock on slot 0.
start=$(( $$ % slots ))
while true; do
    if [ "$priority" = first ] || ! first_waiting; then
        for (( k = 0; k < slots; k++ )); do
            slot=$(( (start + k) % slots ))
            exec {lock}> "$folder/$slot"
            if flock -n "$lock"; then
                rm -f "$marks/$$"
                exec ngspice "$@"
            fi
            exec {lock}>&-
        done
    fi
    sleep 1
done
