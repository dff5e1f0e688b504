#!/usr/bin/env bash
# register writes for the preset start, one {address, data} word a line for the cosimulation's loader
# usage: bash benches/loop_registers.sh FCW BAND FINE GAIN SUPPLY_CODE START_OFFSET BAND_STEP DITHER_WEIGHT
# DITHER_WEIGHT in 1/4096 of a period, held to 48 to 80 as the logic holds it
set -euo pipefail
[ $# -eq 8 ] || { echo "loop_registers: eight arguments expected" >&2; exit 1; }
[[ $8 =~ ^[0-9]+(\.[0-9]+)?$ ]] || { echo "loop_registers: dither weight $8 is not a number" >&2; exit 1; }
awk -v fcw="$1" -v band="$2" -v fine="$3" -v gain="$4" -v supply="$5" -v offset="$6" -v step="$7" -v weight="$8" 'BEGIN {
  word = int(fcw * 1048576 + 0.5)
  printf "2%04X\n", word % 65536
  printf "1%04X\n", int(word / 65536)
  printf "5%04X\n", gain
  printf "6%04X\n", band
  printf "7%04X\n", fine
  printf "8%04X\n", supply
  printf "9%04X\n", (offset + 256) % 256
  # band step in fine codes, Q8.8, on the second register page
  printf "0%04X\n", 128
  printf "C%04X\n", int(step * 256 + 0.5)
  # dither weight, Q8.8, on the same page
  weight = weight < 48 ? 48 : weight > 80 ? 80 : weight
  printf "E%04X\n", int(weight * 256 + 0.5)
  # enable, preset start and the sub-step dither
  printf "0%04X\n", 19
}'
