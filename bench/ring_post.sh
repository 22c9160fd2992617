#!/usr/bin/env bash
# figures of the ring bench from the waveforms that bench/ring.sp wrote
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

# middle taps as the deck ran them, off unless the run sets middle
case ${SIGNOFF_MIDDLE:-0} in
  0 | 0.0) middle=0 ;;
  1 | 1.0) middle=1 ;;
  *) fail "middle is $SIGNOFF_MIDDLE, not 0 or 1" ;;
esac

value() {
  awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }'
}

# settled frequency of every record at clk_vco, windows as the deck sized them
declare -A mhz
drifts=()
samples=()
names=()
for band in 0 1 2 3; do
  names+=("band${band}_low")
  [ "$middle" = 1 ] && names+=("band${band}_middle")
  names+=("band${band}_high")
done
names+=(highest keepalive)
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
echo "f_low_mhz = ${mhz[band0_low]}"
echo "f_high_mhz = ${mhz[band3_high]}"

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

# start-up, first edge of the tile clock after pd falls at 0.55 ns
starts=()
for name in "${names[@]}"; do
  [ "$name" = highest ] && continue
  edges=$("$measure" edges "$folder/ring_$name.data" --signal 'v(clk)' --level "$level") || fail "ring_$name.data has no clock edge"
  starts+=("$(awk 'NR == 1 { printf "%.4g\n", ($3 - 0.55e-9) * 1e9 }' <<<"$edges")")
done
"$measure" worst max --name startup_ns "${starts[@]}"
