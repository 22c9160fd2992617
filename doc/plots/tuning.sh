#!/usr/bin/env bash
# tuning curves from the tuning table of a blocks bench parameter file, and optionally those of a
# second run (the schematic beside the extracted ring) dashed
set -euo pipefail
cd "$(dirname "$0")/../.."

parameters=${1:?shoclk.params of a blocks bench run}
image=${2:-doc/plots/tuning_curves.png}
title=${3:-typical corner, extracted ring}
second=${4:-}
work=build/plots
mkdir -p "$work"

# one file a band, vctrl against MHz
table() {
  local file=$1 band=$2
  awk -v band="$band" -v file="$file" '
    $1 == "tuning_v" { count = NF - 1; for (k = 2; k <= NF; k++) volts[k - 1] = $k }
    $1 == "tuning_hz" && $2 == band { found = NF - 2; for (k = 3; k <= NF; k++) hertz[k - 2] = $k }
    $1 == "taps_v" { low = $2; high = $4 }
    END {
      if (!count || found != count) { print "tuning: " file " has no tuning table for band " band > "/dev/stderr"; exit 1 }
      for (k = 1; k <= count; k++) print volts[k], hertz[k] / 1e6
    }' "$file"
}
for band in 0 1 2 3; do
  table "$parameters" "$band" > "$work/tuning_band$band.dat"
  if [ -n "$second" ]; then
    table "$second" "$band" > "$work/tuning_second_band$band.dat"
  fi
done
low=$(awk '$1 == "taps_v" { print $2; found = 1 } END { exit !found }' "$parameters")
high=$(awk '$1 == "taps_v" { print $4; found = 1 } END { exit !found }' "$parameters")

gnuplot -e "folder='$work'; image='$image'; caption='$title'; low=$low; high=$high; second=${second:+1}0" doc/plots/tuning.gp
