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
probes=(--current 'i(vprobe_ctrl)' --current 'i(vprobe_c1)')
started=$SECONDS

# fb offsets at the detector's pins, in ps
# Three lead cycles at the first offset let the pump and filter settle from the preset, then each
# offset holds for two cycles, whose mean is used. The charge that the preset's release leaves
# settles over about three cycles at slow: at trim 0 and the middle tap the first pair's two cycles
# differed by 69 to 78 ps of offset after two lead cycles (hand runs of the bench's deck). Two cycles
# of a pair that differ by more than 75 ps of offset mean a bias loop in the pump that rings from
# cycle to cycle, and fail the bench.
# A zero outside the first sweep is read from a second one on the side of its sign, so that a
# static error over the limit still gets its figure.
targets=(-100 0 100)
below=(-400 -200 0)
above=(0 200 400)
lead_cycles=3
group_cycles=2

fail() {
  echo "pump: $*" >&2
  exit 1
}

# deck around a body, run in the bench's folder
simulate() {
  local name=$1 body=$2
  {
    echo "* shoclk pump bench, $name, at the $SIGNOFF_CORNER corner"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/spice/shoclk_core.sp"
    echo "$body"
    echo ".end"
  } > "$folder/$name.sp"
  if ! (cd "$folder" && ngspice -b "$name.sp" > "$name.log" 2>&1) ||
     grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small|source stepping failed' "$folder/$name.log"; then
    fail "ngspice failed in $name, see $folder/$name.log"
  fi
  awk -v name="$name" '/^Transient analysis time/ { cpu += $NF; found = 1 }
    END {
      if (!found) { print "pump: no transient time in " name ".log" > "/dev/stderr"; exit 1 }
      printf "cpu_%s_s = %.1f\n", name, cpu
    }' \
    "$folder/$name.log"
}

# transient that writes the clocks, the detector's outputs and the pump's charge probes
# 1 ns at most between pulses; the clock sources' extra points hold 10 ps through them
# With the drawn ring running, the lock run at typ stopped at 123 ns on 'timestep too small' at
# pre_en (hand run), and ran through with 1 TOhm from every node to ground, 1 pA per volt.
# Gear integration: against a run at 2 ps steps and reltol 1e-4 (zero -74.5 ps, slow, high tap),
# the trapezoidal rule at these steps put the offsets at the pins 13 to 17 ps off and the zero
# at -56.5 ps, gear at -70.6 ps; the trapezoidal lock run at fast also stopped on a time step.
transient() {
  echo ".option rshunt=1e12 method=gear klu
.tran 10p $1 0 1n
.control
run
rusage all
set wr_vecnames
set wr_singlescale
wrdata $2.data v(ref) v(fb) v(up) v(dn) v(vctrl) v(vc1) i(vprobe_ctrl) i(vprobe_c1)
.endc"
}

# reference and fb_source with 50 ps edges, fb offset by one value in ps a cycle
# Points 25 ps apart on the flat part from 0.1 to 1 ns after each reference edge, where every
# pump pulse lies, are breakpoints. ngspice restarts at a tenth of the spacing after each one and
# at most doubles its step, so no step there exceeds 10 ps.
clocks() {
  local source
  for source in vreference vfeedback; do
    awk -v vdd="$vdd" -v period="$period" -v first="$first" -v stage="$stage_ps" -v offsets="$1" -v source="$source" '
      function point(t, v) { text = text sprintf(" %.6e %g", t, v) }
      function flat(from, to, v,   t) { for (t = from; t < to - 1e-13; t += 25e-12) point(t, v) }
      BEGIN {
        count = split(offsets, offset, " ")
        if (source == "vreference") {
          text = "vreference ref_source 0 pwl(0 0"
          for (k = 1; k <= count; k++) {
            edge = first + (k - 1) * period
            point(edge, 0)
            point(edge + 50e-12, vdd)
            flat(edge + 100e-12, edge + 1e-9, vdd)
            point(edge + 10e-9, vdd)
            point(edge + 10.05e-9, 0)
          }
        } else {
          text = "vfeedback fb_source 0 pwl(0 " vdd
          for (k = 1; k <= count; k++) {
            edge = first + (k - 1) * period + (offset[k] - stage) * 1e-12
            point(edge, vdd)
            point(edge + 50e-12, 0)
            point(edge + 10e-9, 0)
            point(edge + 10.05e-9, vdd)
          }
        }
        print text ")"
      }' | fold -w 100 -s | sed '2,$s/^/+ /'
  done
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

# mean t_fb - t_ref in ps at the pins over the two cycles from reference edge k, each reference
# edge paired with the nearest fb edge
pins=(--ref 'v(ref)' --fb 'v(fb)' --level "$half" --first "$first" --period "$period")
offset_at_pins() {
  "$measure" offset "$1" "${pins[@]}" --cycle "$2" --count 2 --name "$3"
}

# every up and dn pulse in the window resolved by five points or more, and no step over 10 ps
# With steps of 10 ps at most, no pulse has fewer than width / 10 ps - 1 points, and the pulse
# with the fewest points is at least as wide as the narrowest one.
resolved() {
  local data=$1 from=$2 to=$3 signal pulses
  for signal in up dn; do
    pulses=$("$measure" pulses "$data" --signal "v($signal)" --level "$half" --from "$from" --to "$to" --prefix pulse)
    awk -v n="$(figure pulse_points_min <<<"$pulses")" -v w="$(figure pulse_width_min_ps <<<"$pulses")" \
      'BEGIN { exit !(n >= 5 && n >= w / 10 - 1) }' ||
      fail "$data: a $signal pulse is not resolved by 10 ps steps ($(tr '\n' ' ' <<<"$pulses"))"
  done
}

# delay from fb_source to fb less that from ref_source to ref, both at vdd/2, detector in reset
stage() {
  simulate stage ".include $root/bench/pump.sp
.param running=0 release=1u
$(stage_ps=0 clocks "0 0 0")
$(transient 90n stage)" > "$folder/stage.figures"
  offset_at_pins "$folder/stage.data" 1 stage_delay_ps
}

# sweep of fb about the pins' zero: charge per cycle of each pair against the measured offset
# Prints the figures, among them the zero at the pins, and fails unless the charge rises with the
# offset through every point and changes sign between two of them.
sweep() {
  local tap=$1 trim=$2 setting=$3 name=$4
  local targets=($5)
  local offsets group pairs=()
  offsets="$(repeat "${targets[0]}" $lead_cycles)"
  for group in "${targets[@]}"; do offsets+="$(repeat "$group" $group_cycles)"; done
  local cycles=$((lead_cycles + ${#targets[@]} * group_cycles))
  simulate "$name" "$setting
.param running=0
$(clocks "$offsets")
$(transient "$(awk -v f="$first" -v p="$period" -v n="$cycles" 'BEGIN { printf "%.6e", f + n * p - p / 4 + 1e-9 }')" "$name")"
  resolved "$folder/$name.data" "$(edge $lead_cycles)" "$(edge $cycles)"

  for ((group = 0; group < ${#targets[@]}; group++)); do
    pairs+=(--pair $((lead_cycles + group * group_cycles)))
  done
  if ! "$measure" pump-zero "$folder/$name.data" "${pins[@]}" "${probes[@]}" "${pairs[@]}" --name "${tap}_trim$trim" \
    2> "$folder/$name.errors"; then
    cat "$folder/$name.errors" >&2
    return 1
  fi
}

unsettled=""
stage_delay=$(stage)
cat "$folder/stage.figures"
echo "$stage_delay"
stage_ps=$(figure stage_delay_ps <<<"$stage_delay")

# trims at each tap
# Trim 0, the controller's reset code, has the least pump current, so a fixed charge from the dummy
# buffer's offset moves its zero furthest, and the high tap is where that offset grows when hot:
# every run, samples too, sweeps trims 6 and 0 there. Trims 0 and 15 at the middle tap run in the
# nominal run only.

for tap in low mid high; do
  case $tap in
    low) select1=0 select0=0 fraction=0.29 ;;
    mid) select1=0 select0=1 fraction=0.48 ;;
    high) select1=1 select0=0 fraction=0.667 ;;
  esac

  trims=6
  [ "$tap" != high ] || trims="6 0"
  [ "$tap" != mid ] || [ -n "${SIGNOFF_SEED:-}" ] || trims="6 0 15"
  for trim in $trims; do
    setting=".include $root/bench/pump.sp
.param pre_sel1=$select1 pre_sel0=$select0
.param trim3=$((trim >> 3 & 1)) trim2=$((trim >> 2 & 1)) trim1=$((trim >> 1 & 1)) trim0=$((trim & 1))"
    name=sweep_${tap}_trim$trim
    if ! sweep "$tap" "$trim" "$setting" "$name" "${targets[*]}" > "$folder/$name.figures"; then
      grep -q 'no zero between' "$folder/$name.errors" || fail "no static error read from $name"

      # charge of the first pair, at the lowest offset, tells the zero's side
      first_charge=$("$measure" charge "$folder/$name.data" "${probes[@]}" --from "$(edge $lead_cycles)" \
        --to "$(edge $((lead_cycles + group_cycles)))" | figure charge_fc) || fail "no charge read from $name"
      wide="${above[*]}"
      awk -v q="$first_charge" 'BEGIN { exit !(q > 0) }' && wide="${below[*]}"
      name=sweep_${tap}_trim${trim}_wide
      sweep "$tap" "$trim" "$setting" "$name" "$wide" > "$folder/$name.figures" ||
        fail "no static error read from sweep_${tap}_trim$trim or $name"
      cat "$folder/$name.figures" >> "$folder/sweep_${tap}_trim$trim.figures"
    fi
    cat "$folder/sweep_${tap}_trim$trim.figures"
    zero=$(figure "phase_error_${tap}_trim${trim}_signed_ps" < "$folder/sweep_${tap}_trim$trim.figures")

    # A settled pump leaves the two cycles of a pair within about 2 ps of offset of each other.
    # Beyond 75 ps the pair's mean is no static error.
    swing=$(figure "alternation_${tap}_trim${trim}_ps" < "$folder/sweep_${tap}_trim$trim.figures")
    awk -v d="$swing" 'BEGIN { exit !(d <= 75) }' ||
      unsettled+="sweep_${tap}_trim$trim: the charge swings by $swing ps of offset from cycle to cycle"$'\n'
    [ "$trim" != 6 ] || zero6=$zero
  done

  # Mismatch samples stop here. The spur row has no samples, so the gain runs and the lock run
  # with the ring running are left to the nominal run of each corner.
  if [ -z "${SIGNOFF_SEED:-}" ]; then
    setting=".include $root/bench/pump.sp
.param pre_sel1=$select1 pre_sel0=$select0"
    simulate "gain_$tap" ".include $root/bench/pump_gain.sp
.param fraction=$fraction"
    gain=$("$measure" gain "$folder/gain_below.data" "$folder/gain_above.data" --signal 'v(clk_vco)' \
      --level "$half" --step 0.04 --from 8e-9 --prefix "gain_$tap")
    echo "$gain"
    kvco=$(figure "gain_${tap}_mhz_per_v" <<<"$gain" | awk '{ print $1 * 1e6 }')

    # lock at the trim 6 zero with the ring running, the same 10 ps through every pulse
    simulate "lock_$tap" "$setting
.param running=1
$(clocks "$(repeat "$zero6" 6)")
$(transient 145n "lock_$tap")"
    resolved "$folder/lock_$tap.data" "$(edge 3)" "$(edge 5)"
    lock_offset=$(offset_at_pins "$folder/lock_$tap.data" 3 "lock_offset_${tap}_ps")
    echo "$lock_offset"
    lock_offset=$(figure "lock_offset_${tap}_ps" <<<"$lock_offset")
    residual=$("$measure" charge "$folder/lock_$tap.data" "${probes[@]}" --from "$(edge 3)" --to "$(edge 5)" |
      figure charge_fc | awk '{ print $1 / 2 }')
    echo "residual_${tap}_fc = $residual"
    # the zero that the lock run implies must agree with the sweep's within 10 ps
    slope=$(figure "charge_slope_${tap}_trim6_fc_per_ps" < "$folder/sweep_${tap}_trim6.figures")
    check=$(awk -v r="$residual" -v s="$slope" -v pins="$lock_offset" -v zero="$zero6" 'BEGIN { printf "%.4g", pins - r / s - zero }')
    echo "lock_zero_shift_${tap}_ps = $check"
    awk -v d="$check" 'BEGIN { exit !(d <= 10 && d >= -10) }' ||
      unsettled+="lock_$tap: the residual charge puts the zero $check ps from the sweep's"$'\n'
    spur=$("$measure" spur "$folder/lock_$tap.data" --signal 'v(vctrl)' --fref 50e6 --kvco "$kvco" \
      --from "$(edge 3)" --to "$(edge 5)")
    echo "ripple_${tap}_mv = $(figure ripple_mv <<<"$spur")"
    echo "spur_dbc = $(figure spur_dbc <<<"$spur")"
    echo "spur_${tap}_dbc = $(figure spur_dbc <<<"$spur")"
  fi
done

# preset settling of both filter nodes from 0 V to the high tap, nominal runs only
if [ -z "${SIGNOFF_SEED:-}" ]; then
  simulate preset ".include $root/bench/pump.sp
.param pre_sel1=1 pre_sel0=0 running=0 release=2u
$(clocks "$(repeat 0 2)")
.ic v(vctrl)=0 v(vc1)=0
.tran 1n 400n
.control
run
rusage all
set wr_vecnames
set wr_singlescale
wrdata preset.data v(vctrl) v(vc1)
.endc"
  "$measure" settle "$folder/preset.data" --signal 'v(vctrl)' --tolerance 0.01 --prefix preset_vctrl
  "$measure" settle "$folder/preset.data" --signal 'v(vc1)' --tolerance 0.01 --prefix preset_vc1
fi

# CPU of the whole bench, the shell's children included
times > "$folder/times.txt"
awk 'NR == 2 { for (k = 1; k <= 2; k++) { split($k, part, "m"); sub("s", "", part[2]); cpu += part[1] * 60 + part[2] } }
  END { printf "bench_cpu_s = %.1f\n", cpu }' "$folder/times.txt"
echo "bench_wall_s = $((SECONDS - started))"
[ -z "$unsettled" ] || fail "no static error read
$unsettled"
