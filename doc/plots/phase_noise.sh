#!/usr/bin/env bash
# closed-loop phase noise by source at 600 MHz, from the model's noise output for a parameter file
set -euo pipefail
cd "$(dirname "$0")/../.."

parameters=${1:?shoclk.params of a blocks bench run}
image=${2:-doc/plots/phase_noise.png}
title=${3:-slow corner, schematic, model estimate}
model=build/bin/shoclk-model
work=build/plots
mkdir -p "$work"

"$model" noise "$parameters" --output "$work/phase_noise.txt"

# columns by name, so a change in the model's order cannot swap the curves
awk 'BEGIN { wanted = "offset_hz ring converter pump r1 total free_running" }
  $1 == "offset_hz" { for (k = 1; k <= NF; k++) column[$k] = k; count = split(wanted, name, " ")
    for (k = 1; k <= count; k++) if (!(name[k] in column)) { print "phase_noise: no column " name[k] > "/dev/stderr"; exit 1 }
    found = 1; next }
  found && $1 + 0 == $1 { line = ""; for (k = 1; k <= count; k++) line = line " " $(column[name[k]]); print line }
  END { exit !found }' "$work/phase_noise.txt" > "$work/phase_noise.dat"

gnuplot -e "folder='$work'; image='$image'; caption='$title'" doc/plots/phase_noise.gp
