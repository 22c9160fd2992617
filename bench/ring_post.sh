#!/usr/bin/env bash
# figures of the ring bench from the waveforms that bench/ring.sp or bench/ring_high.sp wrote
set -euo pipefail

measure=build/bin/shoclk-measure
registers=rtl/shoclk_registers.sv
folder=${SIGNOFF_DIR:?}
level=$(awk -v vdd="${SIGNOFF_VDD:?}" 'BEGIN { print vdd / 2 }')
span=10e-9

fail() {
  echo "ring: $*" >&2
  exit 1
}

value() {
  awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }'
}

# records as the deck ran them
[ -s "$folder/ring_records.txt" ] || fail "no ring_records.txt"
read -r -a names <"$folder/ring_records.txt"
[ "${#names[@]}" -gt 0 ] || fail "ring_records.txt names no record"

# settled frequency of every record at clk_vco, windows as the deck sized them
declare -A mhz
drifts=()
samples=()
for name in "${names[@]}"; do
  result=$("$measure" tuning "$folder/ring_$name.data" --signal 'v(clk_vco)' --level "$level" --span "$span" --prefix "$name") ||
    fail "ring_$name.data gives no settled frequency"
  hz=$(value "${name}_hz" <<<"$result") || fail "no ${name}_hz"
  drifts+=("$(value "${name}_drift_pct" <<<"$result")")
  samples+=("$(value "${name}_samples" <<<"$result")")
  mhz[$name]=$(awk -v hz="$hz" 'BEGIN { printf "%.6g", hz / 1e6 }')
  echo "${name}_mhz = ${mhz[$name]}"
done
"$measure" worst absmax --name settle_drift_pct "${drifts[@]}"
"$measure" worst min --name samples_per_cycle_min "${samples[@]}"
if [ -n "${mhz[band0_low]:-}" ]; then
  echo "f_low_mhz = ${mhz[band0_low]}"
fi
if [ -n "${mhz[band3_high]:-}" ]; then
  echo "f_high_mhz = ${mhz[band3_high]}"
fi

# Overlap and coverage in a deck that runs every band, as one that runs band 0 does; a record it
# lacks stops the post as an unset name.
if [ -n "${mhz[band0_low]:-}" ]; then
  # overlap of adjacent bands
  for band in 0 1 2; do
    "$measure" overlap --top "${mhz[band${band}_high]}" --bottom "${mhz[band$((band + 1))_low]}"
  done

  # ratios 6 to 12 of the 50 MHz reference that no band holds the controller's drift margin inside
  taps=()
  for band in 0 1 2 3; do
    taps+=(--low "${mhz[band${band}_low]}" --high "${mhz[band${band}_high]}")
  done
  "$measure" coverage "${taps[@]}" --reference 50 --first-ratio 6 --last-ratio 12 --registers "$registers"
fi

# start-up, first edge of the tile clock after pd falls at 0.55 ns
starts=()
for name in "${names[@]}"; do
  [ "$name" = highest ] && continue
  edges=$("$measure" edges "$folder/ring_$name.data" --signal 'v(clk)' --level "$level") || fail "ring_$name.data has no clock edge"
  starts+=("$(awk 'NR == 1 { printf "%.4g\n", ($3 - 0.55e-9) * 1e9 }' <<<"$edges")")
done
"$measure" worst max --name startup_ns "${starts[@]}"
