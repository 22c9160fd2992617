#!/usr/bin/env bash
# figures of the ring benches from the waveforms that bench/ring.sp, bench/ring_high.sp or bench/ring_drift.sp wrote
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
  overlaps=()
  for band in 0 1 2; do
    result=$("$measure" overlap --top "${mhz[band${band}_high]}" --bottom "${mhz[band$((band + 1))_low]}") ||
      fail "no overlap of bands $band and $((band + 1))"
    echo "$result"
    overlaps+=("$(value overlap_pct <<<"$result")") || fail "no overlap_pct"
  done

  # ratios 6 to 12 of the 50 MHz reference that no band holds the controller's drift margin inside
  taps=()
  for band in 0 1 2 3; do
    taps+=(--low "${mhz[band${band}_low]}" --high "${mhz[band${band}_high]}")
  done
  result=$("$measure" coverage "${taps[@]}" --reference 50 --first-ratio 6 --last-ratio 12 --registers "$registers") ||
    fail "no coverage"
  echo "$result"
  drift=$(value drift_margin_pct <<<"$result") || fail "no drift_margin_pct"

  # band margins, printed and not judged
  # An overlap must hold a ratio that drifts by the margin either way, (1 + margin)^2 - 1, and the
  # design keeps 1 % over that; band 0 at the low tap aims under 280 MHz and band 3 at the high tap
  # over 640 MHz, 7 % inside the range rows.
  awk -v drift="$drift" -v first="${overlaps[0]}" -v second="${overlaps[1]}" -v third="${overlaps[2]}" \
      -v low="${mhz[band0_low]}" -v high="${mhz[band3_high]}" 'BEGIN {
    needed = ((1 + drift / 100) ^ 2 - 1) * 100 + 1
    printf "band_overlap_needed_pct = %.4f\n", needed
    printf "band_margin_overlap01_pct = %.4f\n", first - needed
    printf "band_margin_overlap12_pct = %.4f\n", second - needed
    printf "band_margin_overlap23_pct = %.4f\n", third - needed
    printf "band_margin_low_mhz = %.4f\n", 280 - low
    printf "band_margin_high_mhz = %.4f\n", high - 640
  }'
fi

# middle-tap drift from -40 to 125 C at the run's supply, printed and not judged; the controller's
# drift margin is set against it
drifts=()
for band in 0 1 2 3; do
  [ -n "${mhz[band${band}_middle_cold]:-}" ] || continue
  [ -n "${mhz[band${band}_middle_hot]:-}" ] || fail "band $band at the middle tap has a cold record and no hot one"
  result=$("$measure" temperature-drift --cold "${mhz[band${band}_middle_cold]}" --hot "${mhz[band${band}_middle_hot]}" \
    --prefix "band${band}_middle") || fail "no drift of band $band at the middle tap"
  echo "$result"
  drifts+=("$(value "band${band}_middle_drift_pct" <<<"$result")")
done
if [ "${#drifts[@]}" -gt 0 ]; then
  [ "${#drifts[@]}" = 4 ] || fail "${#drifts[@]} bands of 4 have a middle-tap drift"
  "$measure" worst absmax --name middle_drift_pct "${drifts[@]}"
fi

# start-up, first edge of the tile clock after pd falls at 0.55 ns
starts=()
for name in "${names[@]}"; do
  [ "$name" = highest ] && continue
  edges=$("$measure" edges "$folder/ring_$name.data" --signal 'v(clk)' --level "$level") || fail "ring_$name.data has no clock edge"
  starts+=("$(awk 'NR == 1 { printf "%.4g\n", ($3 - 0.55e-9) * 1e9 }' <<<"$edges")")
done
"$measure" worst max --name startup_ns "${starts[@]}"
