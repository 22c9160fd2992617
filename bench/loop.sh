#!/usr/bin/env bash
# whole loop at the corner that signoff gives, in the specification's two runs
set -euo pipefail

root=$PWD
folder=${SIGNOFF_DIR:?}
measure=$root/build/bin/shoclk-measure
model=$root/build/bin/shoclk-model
vdd=${SIGNOFF_VDD:?}
half=$(awk -v vdd="$vdd" 'BEGIN { print vdd / 2 }')
release=100e-9
period=20e-9
ratio=12

# The whole deck on transistors took 2230 to 2530 s of CPU a corner for 2 us (CI run of commit
# ae0174e), over the specification's 30 minutes, so two runs take its place. The lock run puts
# every block on transistors for 26 reference cycles, started in lock with fb 80 ps early, about
# 20 to 60 ps from the static error: it gives held_error_ps over the last 20, the output clock,
# the power and the first correction's sign. Started 100 ps early, 22 cycles still held 17 ps of
# that approach in their window at typical and slow (hand runs). The settling
# run keeps bias, detector, pump and filter on transistors, with the oscillator and divider
# behavioural and fitted to the blocks measured beside it, from the plan's 1 ns phase step for
# 2 us: it gives settle_drift_ps and the model's comparison.
lock_stop=$(awk -v r="$release" -v p="$period" 'BEGIN { printf "%.6e", r + 27 * p }')
settling_stop=2.1e-6

# one figure from name = value lines
figure() {
  awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }'
}

# release
# The ring starts about 20 ns after pd falls and, held at the typical preset, still ran 1 % fast
# at 40 ns and within 0.1 % of its final frequency only from 80 ns. Released at 40 ns, the loop
# took that drift as a phase error the model never sees. At 100 ns the release also falls where
# shoclk-model step puts it.

# reference with 50 ps edges through 1 kOhm, first edge FIRST after release, until STOP
# Extra points on its flat parts, 40 ps apart from 300 ps before each rising edge to 700 ps
# after it, are breakpoints; ngspice cuts the step after each, which holds it near 10 ps through
# the pump pulses (120 to 470 ps in lock). Elsewhere the step is up to 33 ps, which leaves four
# points across a 120 ps pulse, and in the first hand runs, fine only over the last 22 cycles,
# the static error moved by 8 ps where the step changed, so every cycle has them.
edge_pattern() {
  awk -v vdd="$vdd" 'BEGIN {
    for (t = -300e-12; t < -1e-13; t += 40e-12) printf "%.6e 0\n", t
    printf "0 0\n%.6e %g\n", 50e-12, vdd
    for (t = 90e-12; t < 700e-12 + 1e-13; t += 40e-12) printf "%.6e %g\n", t, vdd
    printf "%.6e %g\n%.6e 0\n", 10e-9, vdd, 10.05e-9
  }'
}

reference() {
  edge_pattern | awk -v release="$release" -v first="$1" -v stop="$2" -v period="$period" '
    function point(t, v) { text = text sprintf(" %.6e %g", t, v) }
    { offset[NR] = $1; level[NR] = $2 }
    END {
      text = "vreference ref_source 0 pwl(0 0"
      for (edge = release + first; edge + offset[NR] < stop; edge += period)
        for (k = 1; k <= NR; k++)
          point(edge + offset[k], level[k])
      print text ")"
    }' | fold -w 100 -s | sed '2,$s/^/+ /'
}

controls() {
  local prefix=${1:-} value=$2
  echo ".param release=$release band1=$band1 band0=$band0"
  echo ".param ratio3=$((ratio >> 3 & 1)) ratio2=$((ratio >> 2 & 1)) ratio1=$((ratio >> 1 & 1)) ratio0=$((ratio & 1))"
  echo ".param trim3=$((trim >> 3 & 1)) trim2=$((trim >> 2 & 1)) trim1=$((trim >> 1 & 1)) trim0=$((trim & 1))"
  echo ".ic v(${prefix}vctrl)=$value v(${prefix}vc1)=$value"
}

# ngspice in the bench's folder; the log must be clean
simulate() {
  local name=$1
  if ! (cd "$folder" && ngspice -b "$name.sp" > "$name.log" 2>&1) ||
     grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small|source stepping failed' "$folder/$name.log"; then
    echo "loop: ngspice failed in $name, see $folder/$name.log" >&2
    grep -iE 'error|fatal|aborted|too small' "$folder/$name.log" | head -5 >&2
    return 1
  fi
}

# blocks at this corner for the controller's choice, the oscillator's fit and the model
# Benches share no results, so the model's parameters are measured again here, without the
# noise records that no loop figure uses.
mkdir -p "$folder/blocks"
if ! SIGNOFF_DIR=$folder/blocks bash "$root/bench/blocks.sh" --for-loop > "$folder/blocks/blocks.log" 2>&1; then
  echo "loop: the blocks bench failed, see $folder/blocks/blocks.log" >&2
  tail -5 "$folder/blocks/blocks.log" >&2
  exit 1
fi

# the controller's own band and trim for this ratio
band=$(figure "band_ratio$ratio" < "$folder/blocks/blocks.log") || { echo "loop: no band_ratio$ratio in the blocks log" >&2; exit 1; }
trim=$(figure "trim_ratio$ratio" < "$folder/blocks/blocks.log") || { echo "loop: no trim_ratio$ratio in the blocks log" >&2; exit 1; }
band1=$((band / 2))
band0=$((band % 2))
echo "controller_band = $band"
echo "controller_trim = $trim"
target=$(awk -v n="$ratio" 'BEGIN { printf "%.6e", n * 50e6 }')

# lock voltage on the model's curve of this band
estimate=$("$model" lock-voltage "$folder/blocks/shoclk.params" --band "$band" --frequency "$target" | figure lock_voltage_v) ||
  { echo "loop: band $band has no lock voltage for ratio $ratio" >&2; exit 1; }
echo "curve_lock_v = $estimate"

# deck of the whole loop on transistors: NAME PRESET RELEASE FIRST STOP
# A first reference edge after STOP leaves the reference low, so the deck shows the ring and fb
# free of the detector.
lock_head() {
  local preset=$1 release_at=$2
  echo "* shoclk loop at the $SIGNOFF_CORNER corner, every block on transistors
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/spice/shoclk_core.sp
.include $root/bench/loop.sp"
  release=$release_at controls xcore. "$preset"
}

lock_deck() {
  local name=$1 preset=$2 release_at=$3 first=$4 stop=$5
  cat > "$folder/$name.sp" <<DECK
$(lock_head "$preset" "$release_at")
$(release=$release_at reference "$first" "$stop")
.tran 33p $stop 0 33p
.control
save v(ref) v(fb) v(clk) v(xcore.clk_vco) v(xcore.vctrl) v(xcore.vc1) v(xcore.up) v(xcore.dn) i(vsupply)
run
rusage all
set wr_vecnames
set wr_singlescale
wrdata $name.data v(ref) v(fb) v(clk) v(xcore.clk_vco) v(xcore.vctrl) v(xcore.vc1) v(xcore.up) v(xcore.dn) i(vsupply)
.endc
.end
DECK
}

# lock run deck: PRESET
# The first reference edge follows the first fb edge after release by 80 ps, found in the same run:
# the run stops on that edge, and the reference's edges are written into its source before it
# resumes. The source's flat points every 40 ps from 15 to 30 ns after release, where that edge
# falls (20 to 23 ns at the corners), keep a breakpoint pending, so ngspice takes the new edges'
# breakpoints from the next one on; without one it stepped across them. Points over the whole
# 40 ns cost 7 % more time points in the run (hand run at typ).
# The pattern goes into the control section from its first point on, because compose reads a
# negative number after another as a subtraction and merges the two.
lock_run_deck() {
  local preset=$1 pattern lead
  pattern=$(edge_pattern)
  lead=$(awk 'NR == 1 { printf "%.6e", -$1 }' <<<"$pattern")
  cat > "$folder/lock.sp" <<DECK
$(lock_head "$preset" "$release")
$(awk -v release="$release" 'BEGIN {
    text = "vreference ref_source 0 pwl(0 0"
    for (t = release + 15e-9; t < release + 30e-9 + 1e-13; t += 40e-12) text = text sprintf(" %.6e 0", t)
    print text " 1 0)"
  }' | fold -w 100 -s | sed '2,$s/^/+ /')
.tran 33p $lock_stop 0 33p
.control
save v(ref) v(fb) v(clk) v(xcore.clk_vco) v(xcore.vctrl) v(xcore.vc1) v(xcore.up) v(xcore.dn) i(vsupply)
compose offsets values $(awk -v lead="$lead" '{ printf " %.6e", $1 + lead }' <<<"$pattern")
compose levels values $(awk '{ printf " %s", $2 }' <<<"$pattern")
if length(offsets) <> $(wc -l <<<"$pattern") or length(levels) <> $(wc -l <<<"$pattern")
  echo "error: the reference's edge pattern was not read whole"
  quit 1
end

* release, then the first rising fb edge after it
stop when time > $release
run
delete all
let newest = length(time) - 1
if v(fb)[newest] > $half
  stop when v(fb) < $half
  resume
  delete all
end
stop when v(fb) > $half
resume
delete all
let newest = length(time) - 1
let before = newest - 1
let first_fb = time[before] + ($half - v(fb)[before]) * (time[newest] - time[before]) / (v(fb)[newest] - v(fb)[before])
if first_fb < $release + 15e-9 or time[newest] > $release + 30e-9 - 80e-12
  echo "error: the first fb edge after release is not within 15 to 30 ns of it"
  quit 1
end
echo "first_fb_s = \$&first_fb"

* the reference's edges from 80 ps after it
let first = first_fb + 80e-12
let cycles = floor(($lock_stop - first + $lead - offsets[length(offsets) - 1]) / $period) + 1
let pwl = vector(2 + 2 * cycles * length(offsets)) * 0
let slot = 2
let cycle = 0
while cycle < cycles
  let point = 0
  while point < length(offsets)
    let level_slot = slot + 1
    let pwl[\$&slot] = first - $lead + cycle * $period + offsets[\$&point]
    let pwl[\$&level_slot] = levels[\$&point]
    let slot = slot + 2
    let point = point + 1
  end
  let cycle = cycle + 1
end
alter @vreference[pwl] = pwl
resume
rusage all
set wr_vecnames
set wr_singlescale
wrdata lock.data v(ref) v(fb) v(clk) v(xcore.clk_vco) v(xcore.vctrl) v(xcore.vc1) v(xcore.up) v(xcore.dn) i(vsupply)
.endc
.end
DECK
}

# start of the lock run, found on the transistors themselves
# The curve comes from the blocks bench's own loads and is a few tenths of a percent off the
# whole deck, which would leave the lock run a frequency step to acquire. So a short run, with
# release held off, measures the ring at the estimate from 80 to 140 ns, and the estimate moves
# along the curve's gain to the target. The ring's phase at release sets which clk_vco edge ends
# the first count, so the lock run finds its own first fb edge and puts the first reference edge
# 80 ps after it; a second short run did that before, for 76 to 86 CPU-s a corner (two-core CI
# run of commit 1564690).
lock_deck probe "$estimate" 1e-6 1 140e-9
simulate probe
probed=$("$measure" frequency "$folder/probe.data" --signal 'v(xcore.clk_vco)' --level "$half" --from 80e-9 --to 140e-9 \
  --prefix probe | figure probe_mhz) || { echo "loop: no ring frequency in the probe run" >&2; exit 1; }
echo "probe_mhz = $probed"
preset=$("$model" lock-voltage "$folder/blocks/shoclk.params" --band "$band" --frequency "$target" \
  --measured-at "$estimate" --measured "$(awk -v f="$probed" 'BEGIN { printf "%.9e", f * 1e6 }')" | figure lock_voltage_v)
lock_run_deck "$preset"
# one run at a time, as in the blocks bench
simulate lock

# settling run deck: the oscillator's table is the model's curve of this band every 5 mV
"$model" tuning "$folder/blocks/shoclk.params" --band "$band" --points "$(awk -v vdd="$vdd" 'BEGIN { printf "%d", vdd / 0.005 + 1.5 }')" \
  > "$folder/oscillator.txt"
oscillator=$(awk 'NR > 1 { control = control " " $1; frequency = frequency " " $2 }
  END { if (NR < 3) exit 1; print ".model oscillator d_osc(cntl_array=[" control " ] freq_array=[" frequency " ]"
        print "+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)" }' "$folder/oscillator.txt" |
  fold -w 100 -s | sed '2,$s/^\([^+]\)/+ \1/') || { echo "loop: no tuning curve for band $band" >&2; exit 1; }
# settling deck: NAME RELEASE FIRST STOP
# With no ring on transistors the steps between the reference breakpoints may reach 200 ps: against
# 33 ps at typ the run took 102 CPU-s instead of 214, every fb edge stayed within 2.7 ps over 2 us
# and the settle drift moved from 0.96 to 1.10 ps (hand runs of one settling deck). The time to
# settle within 10 % of the peak, where the error closes slowly, moved from 428 to 416 ns, and with
# it model_error_pct from 4.3 to 7.2 % at typ and from 15.2 to 16.3 % at fast (two-core CI runs of
# commits ca46689 and dac2129).
settling_deck() {
  local name=$1 release_at=$2 first=$3 stop=$4
  cat > "$folder/$name.sp" <<DECK
* shoclk loop settling run at the $SIGNOFF_CORNER corner, oscillator and divider behavioural
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/bench/loop_settling.sp
$(release=$release_at controls "" "$estimate")
$oscillator
.model divider d_fdiv(div_factor=$ratio high_cycles=2 i_count=1 rise_delay=1e-12 fall_delay=1e-12)
.model fb_bridge dac_bridge(out_low=0 out_high=$vdd t_rise=50e-12 t_fall=50e-12)
$(release=$release_at reference "$first" "$stop")
.tran 33p $stop 0 200p
.control
save v(ref) v(fb) v(vctrl) v(vc1) v(up) v(dn)
run
rusage all
set wr_vecnames
set wr_singlescale
wrdata $name.data v(ref) v(fb) v(vctrl) v(vc1) v(up) v(dn)
eprint counted > $name.counted.txt
.endc
.end
DECK
}

# the settling run starts on the curve's lock voltage, which is the behavioural oscillator's own,
# with its first reference edge 1 ns after the first fb edge, the plan's phase step
settling_deck settling_edge "$release" 1 "$(awk -v r="$release" 'BEGIN { printf "%.6e", r + 40e-9 }')"
simulate settling_edge
settling_fb=$("$measure" edges "$folder/settling_edge.data" --signal 'v(fb)' --level "$half" --from "$release" | awk 'NR == 1 { print $3 }')
[ -n "$settling_fb" ] || { echo "loop: no fb edge within 40 ns of release in the settling run" >&2; exit 1; }
settling_first=$(awk -v f="$settling_fb" -v r="$release" 'BEGIN { printf "%.6e", f - r + 1e-9 }')
settling_deck settling "$release" "$settling_first" "$settling_stop"
simulate settling
mv "$folder/settling.counted.txt" "$folder/counted.txt"
cd "$folder"

# every pump pulse of a run's window resolved by five points or more
resolved() {
  local data=$1 from=$2 to=$3 up=$4 dn=$5 prefix=$6 pulses side
  for side in up dn; do
    pulses=$("$measure" pulses "$data" --signal "$([ $side = up ] && echo "$up" || echo "$dn")" --level "$half" \
      --from "$from" --to "$to" --prefix "$prefix$side") || return 1
    echo "$pulses"
    awk '/_points_min =/ && $3 < 5 { print "loop: " $1 " is " $3 ", under five points across a pump pulse" > "/dev/stderr"; bad = 1 }
         END { exit bad }' <<<"$pulses" || return 1
  done
}

# lock run: held error, output clock and power over the last 20 reference cycles
lock_window=$(awk -v stop="$lock_stop" -v period="$period" 'BEGIN { printf "%.6e", stop - 20 * period }')
echo "preset_v = $preset"
"$measure" phase-error lock.data --ref 'v(ref)' --fb 'v(fb)' --level "$half" --release "$release" --cycles 20 \
  | sed 's/^settle_drift_ps /lock_run_settle_drift_ps /; s/^lock_time_us /lock_run_lock_time_us /'
"$measure" frequency lock.data --signal 'v(clk)' --level "$half" --from "$lock_window" --to "$lock_stop" --prefix clk \
  --target "$((ratio * 50))e6" --within 0.1
"$measure" power lock.data --current 'i(vsupply)' --supply "$vdd" --from "$lock_window" --to "$lock_stop"
resolved lock.data "$lock_window" "$lock_stop" 'v(xcore.up)' 'v(xcore.dn)' ""
awk '/^Transient analysis time/ { print "transient_cpu_s = " $NF; found = 1 } END { exit !found }' "$folder/lock.log"

# the first correction's sign: fb early at the first edge, so vctrl must fall across its pulses
"$measure" correction lock.data --ref 'v(ref)' --fb 'v(fb)' --signal 'v(xcore.vctrl)' --level "$half" \
  --release "$release" --span 2e-9

# settling run: drift over the last 20 cycles and the pulses there
settling_window=$(awk -v stop="$settling_stop" -v period="$period" 'BEGIN { printf "%.6e", stop - 20 * period }')
"$measure" phase-error settling.data --ref 'v(ref)' --fb 'v(fb)' --level "$half" --release "$release" --cycles 20 \
  | sed 's/^settle_drift_ps /settle_drift_ps /; t; s/^/settling_/'
resolved settling.data "$settling_window" "$settling_stop" 'v(up)' 'v(dn)' settling_
awk '/^Transient analysis time/ { print "settling_transient_cpu_s = " $NF; found = 1 } END { exit !found }' "$folder/settling.log"

# model on the settling run's step
# shoclk-model step releases at 100 ns, as this bench does, and puts its first reference edge one
# reference period plus S after release. S is taken from the settling run's first reference edge
# and its first counted clk_vco edge after release gives --first-ring-edge, both counted from the
# middle of the 50 ps release edge, so the model starts from the same oscillator and reference
# phases. The model's fb, and so its first error, is its own. The comparison pairs the two runs'
# reference edges by their times from each run's release.
released=$(awk -v t="$release" 'BEGIN { printf "%.6e", t + 25e-12 }')
model_release=100e-9
first_reference=$("$measure" edges settling.data --signal 'v(ref)' --level "$half" --from "$released" | awk 'NR == 1 { print $3 }')
references=$("$measure" edges settling.data --signal 'v(ref)' --level "$half" --from "$released" | wc -l)
first_ring=$(awk -v r="$released" '$1 + 0 == $1 && $1 > r && $2 == "1s" { print $1; exit }' "$folder/counted.txt")
[ -n "$first_reference" ] && [ -n "$first_ring" ] || { echo "loop: no reference or counted edge after release in the settling run" >&2; exit 1; }
reference_offset=$(awk -v t="$first_reference" -v r="$released" -v period="$period" 'BEGIN { printf "%.6e", t - r - period }')
ring_offset=$(awk -v t="$first_ring" -v r="$released" 'BEGIN { printf "%.6e", t - r }')
echo "model_reference_offset_ps = $(awk -v x="$reference_offset" 'BEGIN { print x * 1e12 }')"
echo "model_first_ring_edge_ps = $(awk -v x="$ring_offset" 'BEGIN { print x * 1e12 }')"

# start voltages
# The initial condition sets the preset at t = 0, but vctrl and vc1 move by 0.3 to 0.5 mV while
# the blocks start, before release. At 570 MHz/V that is a frequency step of 0.03 %, so the model
# starts where the settling run stands at release.
start_vctrl=$("$measure" value settling.data --signal 'v(vctrl)' --at "$release" --prefix start_vctrl | figure start_vctrl_v)
start_vc1=$("$measure" value settling.data --signal 'v(vc1)' --at "$release" --prefix start_vc1 | figure start_vc1_v)
echo "start_vctrl_v = $start_vctrl"
echo "start_vc1_v = $start_vc1"

# the model from the settling run's first phase error
# Its fb passes the divider's measured delay, the settling run's a d_fdiv and the output stage's
# copy, 200 to 430 ps apart in hand runs, so a first model run gives its own first error and the
# second moves its reference edges by the difference from the settling run's.
settling_first_error=$("$measure" phase-error settling.data --ref 'v(ref)' --fb 'v(fb)' --level "$half" --release "$release" \
  --cycles 20 | figure first_error_ps)
model_first_error=$("$model" step blocks/shoclk.params --ratio "$ratio" --band "$band" --vctrl "$start_vctrl" --vc1 "$start_vc1" \
  --trim "$trim" --phase-error "$reference_offset" --cycles "$references" --output model_step.txt \
  --first-ring-edge "$ring_offset" | figure first_error_ps)
reference_offset=$(awk -v o="$reference_offset" -v m="$model_first_error" -v s="$settling_first_error" \
  'BEGIN { printf "%.6e", o + (m - s) * 1e-12 }')
echo "model_reference_shift_ps = $(awk -v m="$model_first_error" -v s="$settling_first_error" 'BEGIN { print m - s }')"
"$model" step blocks/shoclk.params --ratio "$ratio" --band "$band" --vctrl "$start_vctrl" --vc1 "$start_vc1" \
  --trim "$trim" --phase-error "$reference_offset" --cycles "$references" --output model_step.txt \
  --first-ring-edge "$ring_offset" | sed 's/^model_//; s/^/model_/'
"$measure" compare settling.data --ref 'v(ref)' --fb 'v(fb)' --level "$half" --release "$released" \
  --model model_step.txt --model-release "$model_release" | sed 's/^transistor_/settling_/'
