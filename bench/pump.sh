#!/usr/bin/env bash
# static phase error and reference spur of the detector and pump at each tap of the window
set -euo pipefail

root=$PWD
folder=${SIGNOFF_DIR:?}
measure=$root/build/bin/shoclk-measure
vdd=${SIGNOFF_VDD:?}
half=$(awk -v vdd="$vdd" 'BEGIN { print vdd / 2 }')
period=20e-9
first=40e-9
step=100e-12
probes=(--current 'i(vprobe_ctrl)' --current 'i(vprobe_c1)')

# deck around a body, run in the bench's folder
simulate() {
  local name=$1 body=$2
  {
    echo "* shoclk pump bench, $name, at the $SIGNOFF_CORNER corner"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo "$body"
    echo ".end"
  } > "$folder/$name.sp"
  if ! (cd "$folder" && ngspice -b "$name.sp" > "$name.log" 2>&1) ||
     grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small' "$folder/$name.log"; then
    echo "pump: ngspice failed in $name, see $folder/$name.log" >&2
    exit 1
  fi
}

# transient that writes the filter's nodes and the pump's charge probes
transient() {
  echo ".tran 100p $1
.control
run
set wr_vecnames
set wr_singlescale
wrdata $2.data v(vctrl) v(vc1) i(vprobe_ctrl) i(vprobe_c1)
.endc"
}

# reference and divided clocks with 50 ps edges, fb moved by one offset a cycle
clocks() {
  awk -v vdd="$vdd" -v period="$period" -v first="$first" -v offsets="$1" '
    function source(name, node, shifted,   text, k, edge) {
      text = name " " node " 0 pwl(0 0"
      for (k = 1; k <= count; k++) {
        edge = first + (k - 1) * period + (shifted ? offset[k] : 0)
        text = text sprintf(" %.6e 0 %.6e %g %.6e %g %.6e 0", edge, edge + 50e-12, vdd, edge + 10e-9, vdd, edge + 10.05e-9)
      }
      return text ")"
    }
    BEGIN {
      count = split(offsets, offset, " ")
      print source("vreference", "ref_source", 0)
      print source("vfeedback", "fb_source", 1)
    }'
}

repeat() {
  local text="" k
  for ((k = 0; k < $2; k++)); do text+="$1 "; done
  echo "$text"
}

# a quarter period before reference edge k, clear of every pump pulse
edge() {
  awk -v first="$first" -v period="$period" -v k="$1" 'BEGIN { printf "%.6e", first + k * period - period / 4 }'
}

figure() {
  awk -v name="$1" '$1 == name { print $3; found = 1 } END { exit !found }'
}

for tap in low mid high; do
  case $tap in
    low) select1=0 select0=0 fraction=0.29 ;;
    mid) select1=0 select0=1 fraction=0.48 ;;
    high) select1=1 select0=0 fraction=0.667 ;;
  esac
  setting=".include $root/bench/pump.sp
.param pre_sel1=$select1 pre_sel0=$select0"

  # net charge with fb 100 ps early for four cycles, then 100 ps late
  simulate "sweep_$tap" "$setting
.param running=0
$(clocks "$(repeat 0 3) $(repeat -$step 4) $(repeat $step 4)")
.meas tran tap_${tap}_v find v(vctrl) at=29n
$(transient 260n "sweep_$tap")"
  grep -E "^tap_${tap}_v " "$folder/sweep_$tap.log" | sed 's/  */ /g'
  early=$("$measure" charge "$folder/sweep_$tap.data" "${probes[@]}" --from "$(edge 3)" --to "$(edge 7)" | figure charge_fc)
  late=$("$measure" charge "$folder/sweep_$tap.data" "${probes[@]}" --from "$(edge 7)" --to "$(edge 11)" | figure charge_fc)
  echo "charge_early_${tap}_fc = $early"
  echo "charge_late_${tap}_fc = $late"
  zero=$("$measure" crossing --at "-$step" --value "$early" --at "$step" --value "$late" --name zero | figure zero)

  awk -v zero="$zero" -v tap="$tap" 'BEGIN {
    printf "phase_error_%s_signed_ps = %.4g\n", tap, zero * 1e12
    printf "phase_error_ps = %.4g\n", (zero < 0 ? -zero : zero) * 1e12 }'

  # Mismatch samples stop here. The spur row has no samples, so the gain runs and the lock run
  # with the ring running are left to the nominal run of each corner.
  if [ -z "${SIGNOFF_SEED:-}" ]; then
    simulate "gain_$tap" ".include $root/bench/pump_gain.sp
.param fraction=$fraction"
    gain=$("$measure" gain "$folder/gain_below.data" "$folder/gain_above.data" --signal 'v(clk_vco)' \
      --level "$half" --step 0.04 --from 8e-9 --prefix "gain_$tap")
    echo "$gain"
    kvco=$(figure "gain_${tap}_mhz_per_v" <<<"$gain" | awk '{ print $1 * 1e6 }')
    simulate "lock_$tap" "$setting
.param running=1
$(clocks "$(repeat "$zero" 8)")
$(transient 200n "lock_$tap")"
    "$measure" charge "$folder/lock_$tap.data" "${probes[@]}" --from "$(edge 3)" --to "$(edge 7)" --name "residual_${tap}_fc"
    spur=$("$measure" spur "$folder/lock_$tap.data" --signal 'v(vctrl)' --fref 50e6 --kvco "$kvco" \
      --from "$(edge 3)" --to "$(edge 7)")
    echo "$spur"
    echo "ripple_${tap}_mv = $(figure ripple_mv <<<"$spur")"
    echo "spur_${tap}_dbc = $(figure spur_dbc <<<"$spur")"
  fi
done

# preset settling of both filter nodes from 0 V to the high tap, nominal runs only
if [ -z "${SIGNOFF_SEED:-}" ]; then
  simulate preset ".include $root/bench/pump.sp
.param pre_sel1=1 pre_sel0=0 running=0 release=2u
$(clocks "$(repeat 0 2)")
.ic v(vctrl)=0 v(vc1)=0
$(transient 1u preset)"
  "$measure" settle "$folder/preset.data" --signal 'v(vctrl)' --tolerance 0.01 --prefix preset_vctrl
  "$measure" settle "$folder/preset.data" --signal 'v(vc1)' --tolerance 0.01 --prefix preset_vc1
fi
