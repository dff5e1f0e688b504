#!/usr/bin/env bash
set -uo pipefail

out=build/crossings
config="$out/obeclk.toml"
benches=("$@")
[ ${#benches[@]} -gt 0 ] || benches=(dco counter converter tdc)
mkdir -p "$out"

# The sign-off configuration already holds ss and ff, so the two corners with the other resistance and
# capacitance are added here. They must stay out of signoff/, because the sign-off runs every corner it finds.
cat > "$config" <<'TOML'
include = "signoff/obeclk.toml"

[[corner]]
name = "ss_low_rc"
process = "ss"
vdd = 1.71
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "ff_high_rc"
process = "ff"
vdd = 1.89
temp = -40
res = "high"
cap = "high"
TOML

crossings=(
    "ss_cold|--corner ss --at temp=-40"
    "ff_hot_low_supply|--corner ff --at temp=125 --at vdd=1.71"
    "ss_low_rc|--corner ss_low_rc"
    "ff_high_rc|--corner ff_high_rc"
)

failed=0
for bench in "${benches[@]}"; do
    for crossing in "${crossings[@]}"; do
        name=${crossing%%|*}
        read -r -a settings <<< "${crossing#*|}"
        folder="$out/${bench}_$name"
        echo "crossing $name, $bench bench, in $folder"
        if ! signoff sim "$config" "$bench" "${settings[@]}" -j 1 --out "$folder" > "$folder.log" 2>&1; then
            echo "  missed a row or failed, see $folder.log"
            failed=$((failed + 1))
        fi
        grep -E '^[a-z][a-z0-9_]* = ' "$folder"/spec/*/*/run.log "$folder"/spec/*/*/command.log 2>/dev/null \
            | sed 's/^[^:]*://; s/^/  /'
        grep '^row ' "$folder.log" | sed 's/^/  /'
    done
done

[ "$failed" -eq 0 ] || { echo "$failed crossing runs missed a row or failed"; exit 1; }
