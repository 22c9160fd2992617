#!/usr/bin/env bash
# tuning curves from the figures the ring bench printed
set -euo pipefail
cd "$(dirname "$0")/../.."

figures=${1:?post.log of a ring bench run}
image=${2:-doc/plots/tuning_curves.png}
title=${3:-typical corner, schematic}
vdd=${4:-1.2}
work=build/plots
mkdir -p "$work"

# fractions of vdd that bench/ring.sp sets, in its order
fractions=(0.25 0.29 0.38 0.48 0.58 0.667 0.75)
for band in 0 1 2 3; do
  for point in "${!fractions[@]}"; do
    frequency=$(awk -v name="band${band}_point${point}_mhz" '$1 == name { print $3 }' "$figures")
    [ -n "$frequency" ] || { echo "tuning: $figures has no band${band}_point${point}_mhz" >&2; exit 1; }
    echo "$(awk -v f="${fractions[$point]}" -v vdd="$vdd" 'BEGIN { print f * vdd }') $frequency"
  done > "$work/tuning_band$band.dat"
done

gnuplot -e "folder='$work'; image='$image'; caption='$title'; low=0.29*$vdd; high=0.667*$vdd" doc/plots/tuning.gp
