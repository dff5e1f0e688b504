#!/usr/bin/env bash
# Tests of benches/simulator.sh with a stand-in ngspice that counts how many of its copies run at once.
# usage: bash tests/simulator.sh (from the project's root)
set -uo pipefail

root=$(pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/bin" "$work/tmp"
passed=0
failed=0

check() {
    if [ "$2" = "$3" ]; then
        echo "PASS $1"
        passed=$((passed + 1))
    else
        echo "FAIL $1: $2, expected $3"
        failed=$((failed + 1))
    fi
}

# The stand-in raises a count under a lock, keeps the highest, holds for 0.5 s, lowers the count and exits with
# the status given as its last argument.
cat > "$work/bin/ngspice" <<'EOF'
#!/usr/bin/env bash
count=$STAND_IN/count
exec {lock}> "$STAND_IN/lock"
flock "$lock"
now=$(( $(cat "$count" 2>/dev/null || echo 0) + 1 ))
echo "$now" > "$count"
[ "$now" -le "$(cat "$STAND_IN/highest" 2>/dev/null || echo 0)" ] || echo "$now" > "$STAND_IN/highest"
echo "${@: -2:1}" >> "$STAND_IN/order"
flock -u "$lock"
sleep 0.5
flock "$lock"
echo $(( $(cat "$count") - 1 )) > "$count"
echo run >> "$STAND_IN/runs"
flock -u "$lock"
exit "${!#}"
EOF
chmod +x "$work/bin/ngspice"
export PATH="$work/bin:$PATH" STAND_IN=$work TMPDIR=$work/tmp

# six runs on two slots: never more than two at once, and two at once at some time
for k in 1 2 3 4 5 6; do OBECLK_SIMULATORS=2 bash "$root/benches/simulator.sh" -b deck.sp 0 & done
wait
check "six runs on two slots, most at once" "$(cat "$work/highest")" 2
check "six runs on two slots, runs made" "$(wc -l < "$work/runs")" 6

# three runs on three slots all run at once
rm -f "$work/highest" "$work/runs"
for k in 1 2 3; do OBECLK_SIMULATORS=3 bash "$root/benches/simulator.sh" -b deck.sp 0 & done
wait
check "three runs on three slots, most at once" "$(cat "$work/highest")" 3

# with no count given, as many slots as the machine has processors, whatever OMP_NUM_THREADS says
rm -f "$work/highest"
processors=$(getconf _NPROCESSORS_ONLN)
for k in 1 2 3; do OMP_NUM_THREADS=1 bash "$root/benches/simulator.sh" -b deck.sp 0 & done
wait
check "three runs with no count and OMP_NUM_THREADS=1, most at once" "$(cat "$work/highest")" $(( processors < 3 ? processors : 3 ))

# ngspice's exit status comes back, and the slot is free again after a failed run
OBECLK_SIMULATORS=1 bash "$root/benches/simulator.sh" -b deck.sp 3
check "exit status of a failed run" "$?" 3
OBECLK_SIMULATORS=1 timeout 10 bash "$root/benches/simulator.sh" -b deck.sp 0
check "slot free after a failed run" "$?" 0

# on one slot, a first run that waits takes the slot before a normal run that has waited longer
rm -f "$work/order"
OBECLK_SIMULATORS=1 bash "$root/benches/simulator.sh" -b held 0 &
sleep 0.2
OBECLK_SIMULATORS=1 bash "$root/benches/simulator.sh" -b normal 0 &
sleep 0.2
OBECLK_SIMULATORS=1 OBECLK_SIMULATOR_PRIORITY=first bash "$root/benches/simulator.sh" -b first 0 &
wait
check "order on one slot" "$(paste -s -d ' ' "$work/order")" "held first normal"

# the mark of a first run that was stopped while it waited holds nobody back
sleep 0 &
dead=$!
wait "$dead"
mkdir -p "$work/tmp/obeclk_simulator_slots/first"
: > "$work/tmp/obeclk_simulator_slots/first/$dead"
OBECLK_SIMULATORS=1 timeout 10 bash "$root/benches/simulator.sh" -b deck.sp 0
check "normal run past a stale mark" "$?" 0
OBECLK_SIMULATOR_PRIORITY=last bash "$root/benches/simulator.sh" -b deck.sp 0 2> /dev/null
check "unknown priority" "$?" 1

# a count that is not one fails before any run
rm -f "$work/runs"
OBECLK_SIMULATORS=two bash "$root/benches/simulator.sh" -b deck.sp 0 2> /dev/null
check "garbled slot count" "$?" 1
OBECLK_SIMULATORS=0 bash "$root/benches/simulator.sh" -b deck.sp 0 2> /dev/null
check "zero slots" "$?" 1
check "no run with a bad slot count" "$([ -e "$work/runs" ] && echo made || echo none)" none

echo "simulator: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
