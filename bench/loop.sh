#!/usr/bin/env bash
# whole loop on transistors at the corner that signoff gives
set -euo pipefail

root=$PWD
folder=${SIGNOFF_DIR:?}
measure=$root/build/bin/shoclk-measure
model=$root/build/bin/shoclk-model
vdd=${SIGNOFF_VDD:?}
half=$(awk -v vdd="$vdd" 'BEGIN { print vdd / 2 }')
release=100e-9
stop=2.1e-6
period=20e-9
ratio=12
trim=6

# release
# The ring starts about 20 ns after pd falls and, held at the typical preset, still ran 1 % fast
# at 40 ns and within 0.1 % of its final frequency only from 80 ns. Released at 40 ns, the loop
# took that drift as a phase error the model never sees. At 100 ns the release also falls where
# shoclk-model step puts it.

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
.param trim3=$((trim >> 3 & 1)) trim2=$((trim >> 2 & 1)) trim1=$((trim >> 1 & 1)) trim0=$((trim & 1))
$reference
.ic v(xcore.vctrl)=$preset v(xcore.vc1)=$preset
.tran 33p $stop 0 33p
.control
save v(ref) v(fb) v(clk) v(xcore.clk_vco) v(xcore.vctrl) v(xcore.vc1) v(xcore.up) v(xcore.dn) i(vsupply)
run
rusage all
set wr_vecnames
set wr_singlescale
wrdata loop.data v(ref) v(fb) v(clk) v(xcore.clk_vco) v(xcore.vctrl) v(xcore.vc1) v(xcore.up) v(xcore.dn) i(vsupply)
.endc
.end
DECK

# blocks at this corner for the model, beside the transient
# Benches share no results, so the model's parameters are measured again here. The blocks bench
# takes a few minutes of the transient's half hour; its figures stay in its own log.
mkdir -p "$folder/blocks"
SIGNOFF_DIR=$folder/blocks bash "$root/bench/blocks.sh" > "$folder/blocks/blocks.log" 2>&1 &
blocks=$!

blocks_done() {
  if ! wait "$blocks"; then
    echo "loop: the blocks bench failed, see $folder/blocks/blocks.log" >&2
    tail -5 "$folder/blocks/blocks.log" >&2
    exit 1
  fi
}

# transient
cd "$folder"
if ! ngspice -b loop.sp > loop.log 2>&1 || grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small' loop.log; then
  echo "loop: ngspice failed, see $folder/loop.log" >&2
  grep -iE 'error|fatal|aborted|too small' loop.log | head -5 >&2
  wait "$blocks" || true
  exit 1
fi
blocks_done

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

# model on the same step
# shoclk-model step releases at 100 ns, as this bench does, and puts its first reference edge one
# reference period plus S after release. S is taken from the transistor run's first reference edge on v(ref) and
# its first clk_vco edge after release gives --first-ring-edge, both counted from the middle of
# the 50 ps release edge, so the model starts from the same ring and reference phases. The
# model's fb, and so its first error, is its own. The comparison pairs the two runs' reference
# edges by their times from each run's release.
released=$(awk -v t="$release" 'BEGIN { printf "%.6e", t + 25e-12 }')
model_release=100e-9
first_reference=$("$measure" edges loop.data --signal 'v(ref)' --level "$half" --from "$released" | awk 'NR == 1 { print $3 }')
references=$("$measure" edges loop.data --signal 'v(ref)' --level "$half" --from "$released" | wc -l)
first_ring=$("$measure" edges loop.data --signal 'v(xcore.clk_vco)' --level "$half" --from "$released" | awk 'NR == 1 { print $3 }')
[ -n "$first_reference" ] && [ -n "$first_ring" ] || { echo "loop: no reference or clk_vco edge after release" >&2; exit 1; }
reference_offset=$(awk -v t="$first_reference" -v r="$released" -v period="$period" 'BEGIN { printf "%.6e", t - r - period }')
ring_offset=$(awk -v t="$first_ring" -v r="$released" 'BEGIN { printf "%.6e", t - r }')
echo "model_reference_offset_ps = $(awk -v x="$reference_offset" 'BEGIN { print x * 1e12 }')"
echo "model_first_ring_edge_ps = $(awk -v x="$ring_offset" 'BEGIN { print x * 1e12 }')"
"$model" step blocks/shoclk.params --ratio "$ratio" --band $((band1 * 2 + band0)) --vctrl "$preset" --vc1 "$preset" \
  --trim "$trim" --phase-error "$reference_offset" --cycles "$references" --output model_step.txt \
  --first-ring-edge "$ring_offset" | sed 's/^model_//; s/^/model_/'
"$measure" compare loop.data --ref 'v(ref)' --fb 'v(fb)' --level "$half" --release "$released" \
  --model model_step.txt --model-release "$model_release"
