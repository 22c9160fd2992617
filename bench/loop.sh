#!/usr/bin/env bash
# whole loop on transistors at the corner that signoff gives
set -euo pipefail

root=$PWD
folder=${SIGNOFF_DIR:?}
measure=$root/build/bin/shoclk-measure
half=$(awk -v vdd="${SIGNOFF_VDD:?}" 'BEGIN { print vdd / 2 }')

# band and tap for 600 MHz at each corner
# From the ring bench at that corner: the band whose 600 MHz voltage lies nearest the middle tap,
# preset on the tap nearest that voltage, as the controller's band search will choose them.
case $SIGNOFF_CORNER in
  typ) band1=1 band0=0 select1=0 select0=1 ;;
  slow) band1=1 band0=1 select1=0 select0=1 ;;
  fast) band1=1 band0=0 select1=0 select0=1 ;;
  *) echo "loop: no band chosen for corner $SIGNOFF_CORNER" >&2; exit 1 ;;
esac

# deck
cat > "$folder/loop.sp" <<DECK
* shoclk loop at the $SIGNOFF_CORNER corner
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/spice/shoclk_core.sp
.include $root/bench/loop.sp
.param band1=$band1 band0=$band0 pre_sel1=$select1 pre_sel0=$select0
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
