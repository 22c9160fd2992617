#!/usr/bin/env bash
# whole loop on transistors at the corner that signoff gives
set -euo pipefail

root=$PWD
folder=${SIGNOFF_DIR:?}
measure=$root/build/bin/shoclk-measure
half=$(awk -v vdd="${SIGNOFF_VDD:?}" 'BEGIN { print vdd / 2 }')

# deck
cat > "$folder/loop.sp" <<DECK
* shoclk loop at the $SIGNOFF_CORNER corner
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/spice/shoclk_core.sp
.include $root/bench/loop.sp
.end
DECK

# transient
cd "$folder"
if ! ngspice -b loop.sp > loop.log 2>&1 || grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small' loop.log; then
  echo "loop: ngspice failed, see $folder/loop.log" >&2
  grep -iE 'error|fatal|aborted|too small' loop.log | head -5 >&2
  exit 1
fi

# figures
"$measure" phase-error loop.data --ref 'v(ref)' --fb 'v(fb)' --level "$half" --cycles 20
"$measure" power loop.data --current 'i(vsupply)' --supply "$SIGNOFF_VDD" --from 1.9e-6 --to 2.3e-6
awk '/^Transient analysis time/ { print "transient_cpu_s = " $NF; found = 1 } END { exit !found }' loop.log
