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
  awk -v name="$1" '$1 == name { print $3 }'
}

# tuning curves, every band at every point
curves=$(for band in 0 1 2 3; do
  for point in 0 1 2 3 4 5 6; do
    frequency "ring_band${band}_point${point}" 8e-9 "band${band}_point${point}"
  done
done)
echo "$curves"

# window taps
for band in 0 1 2 3; do
  echo "band${band}_low_mhz = $(value "band${band}_point1_mhz" <<<"$curves")"
  echo "band${band}_high_mhz = $(value "band${band}_point5_mhz" <<<"$curves")"
done
echo "f_low_mhz = $(value band0_point1_mhz <<<"$curves")"
echo "f_high_mhz = $(value band3_point5_mhz <<<"$curves")"

# overlap of adjacent bands
for band in 0 1 2; do
  "$measure" overlap --top "$(value "band${band}_point5_mhz" <<<"$curves")" \
    --bottom "$(value "band$((band + 1))_point1_mhz" <<<"$curves")"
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
  for point in 0 1 2 3 4 5 6; do
    starts+=("$(first_edge "ring_band${band}_point${point}")")
  done
done
starts+=("$(first_edge ring_keepalive)")
"$measure" worst max --name startup_ns "${starts[@]}"
