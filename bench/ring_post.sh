#!/usr/bin/env bash
# figures of the ring bench from the waveforms that bench/ring.sp wrote
set -euo pipefail

measure=build/bin/shoclk-measure
folder=${SIGNOFF_DIR:?}
level=$(awk -v vdd="${SIGNOFF_VDD:?}" 'BEGIN { print vdd / 2 }')

frequency() {
  "$measure" frequency "$folder/$1.data" --signal 'v(clk)' --level "$level" --from "$2" --prefix "$3"
}

value() {
  awk -v name="$1" '$1 == name { print $3; found = 1 } END { exit !found }'
}

# every band at the low and high taps
taps=$(for band in 0 1 2 3; do
  frequency "ring_band${band}_point0" 8e-9 "band${band}_low"
  frequency "ring_band${band}_point1" 8e-9 "band${band}_high"
done)
echo "$taps"
lowest=$(value band0_low_mhz <<<"$taps")
highest=$(value band3_high_mhz <<<"$taps")
echo "f_low_mhz = $lowest"
echo "f_high_mhz = $highest"

# overlap of adjacent bands
for band in 0 1 2; do
  top=$(value "band${band}_high_mhz" <<<"$taps")
  bottom=$(value "band$((band + 1))_low_mhz" <<<"$taps")
  "$measure" overlap --top "$top" --bottom "$bottom"
done

# extremes of the ring
frequency ring_highest 8e-9 highest
frequency ring_keepalive 50e-9 keepalive

# start-up, first clock edge after pd falls at 0.55 ns
first_edge() {
  "$measure" edges "$folder/$1.data" --signal 'v(clk)' --level "$level" | awk 'NR == 1 { printf "%.4g\n", ($3 - 0.55e-9) * 1e9; found = 1 } END { exit !found }'
}
starts=()
for band in 0 1 2 3; do
  for point in 0 1; do
    starts+=("$(first_edge "ring_band${band}_point${point}")")
  done
done
starts+=("$(first_edge ring_keepalive)")
"$measure" worst max --name startup_ns "${starts[@]}"
