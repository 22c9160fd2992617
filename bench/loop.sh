#!/usr/bin/env bash
# whole loop on transistors at the corner that signoff gives
set -euo pipefail

root=$PWD
folder=${SIGNOFF_DIR:?}
measure=$root/build/bin/shoclk-measure
vdd=${SIGNOFF_VDD:?}
half=$(awk -v vdd="$vdd" 'BEGIN { print vdd / 2 }')
release=40e-9
stop=2.04e-6
period=20e-9
ratio=12

# band and preset for 600 MHz at each corner
# The band is the one whose 600 MHz voltage lies nearest the middle tap, as the controller's
# band search chooses it. The preset is the corner's lock voltage, so the run is the plan's
# phase step with little frequency error left to settle through C1. In hand runs of this bench
# vc1 ended at 0.6802 V (typ), 0.5270 V (slow) and 0.5618 V (fast, preset from the blocks
# bench's lock_vctrl_v); set them again when the ring or the band choice changes.
case $SIGNOFF_CORNER in
  typ) band1=1 band0=0 preset=0.680 ;;
  slow) band1=1 band0=1 preset=0.527 ;;
  fast) band1=1 band0=0 preset=0.564 ;;
  *) echo "loop: no band chosen for corner $SIGNOFF_CORNER" >&2; exit 1 ;;
esac

# reference with 50 ps edges through 1 kOhm
# Extra points on its flat parts, 40 ps apart from 300 ps before each rising edge to 700 ps
# after it, are breakpoints; ngspice cuts the step after each, which holds it near 10 ps through
# the pump pulses (120 to 470 ps in lock). Elsewhere the step is up to 33 ps, which leaves four
# points across a 120 ps pulse, and in the first hand runs, fine only over the last 22 cycles,
# the static error moved by 8 ps where the step changed, so every cycle has them.
reference=$(awk -v vdd="$vdd" -v first="$release" -v stop="$stop" -v period="$period" '
  function point(t, v) { text = text sprintf(" %.6e %g", t, v) }
  BEGIN {
    text = "vreference ref_source 0 pwl(0 0"
    for (edge = first + 21e-9; edge + 10.05e-9 < stop; edge += period) {
      for (t = edge - 300e-12; t < edge - 1e-13; t += 40e-12)
        point(t, 0)
      point(edge, 0)
      point(edge + 50e-12, vdd)
      for (t = edge + 90e-12; t < edge + 700e-12 + 1e-13; t += 40e-12)
        point(t, vdd)
      point(edge + 10e-9, vdd)
      point(edge + 10.05e-9, 0)
    }
    print text ")"
  }' | fold -w 100 -s | sed '2,$s/^/+ /')

# deck
cat > "$folder/loop.sp" <<DECK
* shoclk loop at the $SIGNOFF_CORNER corner
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/spice/shoclk_core.sp
.include $root/bench/loop.sp
.param release=$release band1=$band1 band0=$band0
.param ratio3=$((ratio >> 3 & 1)) ratio2=$((ratio >> 2 & 1)) ratio1=$((ratio >> 1 & 1)) ratio0=$((ratio & 1))
$reference
.ic v(xcore.vctrl)=$preset v(xcore.vc1)=$preset
.tran 33p $stop 0 33p
.control
save v(ref) v(fb) v(clk) v(xcore.vctrl) v(xcore.vc1) v(xcore.up) v(xcore.dn) i(vsupply)
run
rusage all
set wr_vecnames
set wr_singlescale
wrdata loop.data v(ref) v(fb) v(clk) v(xcore.vctrl) v(xcore.vc1) v(xcore.up) v(xcore.dn) i(vsupply)
.endc
.end
DECK

# transient
cd "$folder"
if ! ngspice -b loop.sp > loop.log 2>&1 || grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small' loop.log; then
  echo "loop: ngspice failed, see $folder/loop.log" >&2
  grep -iE 'error|fatal|aborted|too small' loop.log | head -5 >&2
  exit 1
fi

# figures over the last 20 reference cycles
window=$(awk -v stop="$stop" -v period="$period" 'BEGIN { printf "%.6e", stop - 20 * period }')
echo "preset_v = $preset"
"$measure" phase-error loop.data --ref 'v(ref)' --fb 'v(fb)' --level "$half" --release "$release" --cycles 20
"$measure" frequency loop.data --signal 'v(clk)' --level "$half" --from "$window" --to "$stop" --prefix clk \
  --target "$((ratio * 50))e6" --within 0.1
"$measure" power loop.data --current 'i(vsupply)' --supply "$vdd" --from "$window" --to "$stop"

# every pump pulse there resolved by five points or more
pulses=$("$measure" pulses loop.data --signal 'v(xcore.up)' --level "$half" --from "$window" --to "$stop" --prefix up
         "$measure" pulses loop.data --signal 'v(xcore.dn)' --level "$half" --from "$window" --to "$stop" --prefix dn)
echo "$pulses"
echo "$pulses" | awk '/_points_min =/ && $3 < 5 { print "loop: " $1 " is " $3 ", under five points across a pump pulse" > "/dev/stderr"; bad = 1 }
                      END { exit bad }'
awk '/^Transient analysis time/ { print "transient_cpu_s = " $NF; found = 1 } END { exit !found }' loop.log
