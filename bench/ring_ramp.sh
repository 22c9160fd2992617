#!/usr/bin/env bash
# extracted ring on a current ramp, up and then down, at the condition of one ring bench run
set -euo pipefail

# signoff's run folder (run.sp, cells.spice), its .spiceinit's folder, this run's folder, the
# ramp's lowest current in A and the time of each half in s; or --analyse with a folder that holds
# ring_ramp.data, vdd, the ramp's lowest and highest currents, its hold and the time of each half
root=$PWD
measure=$root/build/bin/shoclk-measure
hold=1e-6
# steps of 0.5 and 1 ns stopped on a time step too small at nsum; the post checks points a
# cycle and an edge
step_max=0.2e-9

fail() {
  echo "ring-ramp: $*" >&2
  exit 1
}

value() {
  awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }'
}

# deck around a body, with signoff's header and netlist
simulate() {
  local name=$1 parameters=$2 body=$3
  [ -f "$run/run.sp" ] && [ -f "$run/cells.spice" ] || fail "no run.sp or cells.spice in $run"
  {
    sed '/^\.include cells\.spice/,$d' "$run/run.sp"
    echo ".include $run/cells.spice"
    echo "$parameters"
    cat "$root/bench/$body"
    echo ".end"
  } > "$folder/$name.sp"
  if ! (cd "$folder" && ngspice -b "$name.sp" > "$name.log" 2>&1) ||
     grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small' "$folder/$name.log"; then
    fail "ngspice failed in $name, see $folder/$name.log"
  fi
  awk -v name="$name" '/^Total analysis time|^Transient analysis time/ { cpu = $NF }
    END { if (cpu != "") printf "cpu_%s_s = %.1f\n", name, cpu }' "$folder/$name.log"
}

analyse() {
  level=$(awk -v vdd="$vdd" 'BEGIN { print vdd / 2 }')
  # cycles at ring3, whose edges the step resolves; clk_vco's, squared twice, get as few as three points
  "$measure" edges "$data" --signal 'v(xring.ring3)' --level "$level" | awk '{ print $3 }' > "$folder/edges.txt" ||
    fail "no edges at ring3"

  # time points a cycle and across each edge of ring3 and clk_vco, 10 to 90 %, and ring3's swing,
  # from the first whole cycle on
  awk -v vdd="$vdd" '
    FNR == NR { edge[++edges] = $1; next }
    FNR == 1 { next }
    {
      t = $1
      if (t < edge[1] || t >= edge[edges]) next
      while (t >= edge[cycle + 1]) {
        if (cycle > 0) {
          if (!per_cycle || rows < per_cycle) per_cycle = rows
          if (!lows || low > low_max) low_max = low
          if (!lows || high < high_min) high_min = high
          lows++
        }
        cycle++; rows = 0; low = vdd; high = 0
      }
      rows++
      if ($3 < low) low = $3
      if ($3 > high) high = $3
      for (s = 2; s <= 3; s++) {
        region = ($s <= 0.1 * vdd) ? "low" : (($s >= 0.9 * vdd) ? "high" : "")
        if (region == "") { if (from[s] != "") count[s]++; continue }
        if (from[s] != "" && region != from[s]) {
          points = count[s] + 1
          if (!(s in fewest) || points < fewest[s]) fewest[s] = points
        }
        from[s] = region; count[s] = 1
      }
    }
    END {
      if (!lows || !(2 in fewest) || !(3 in fewest)) { print "ring-ramp: no whole cycle" > "/dev/stderr"; exit 1 }
      printf "points_per_cycle_min = %d\n", per_cycle
      printf "ring3_points_per_edge_min = %d\n", fewest[3]
      printf "clk_vco_points_per_edge_min = %d\n", fewest[2]
      printf "ring3_low_max_v = %.3f\n", low_max
      printf "ring3_high_min_v = %.3f\n", high_min
      if (fewest[3] < 5) { print "ring-ramp: " fewest[3] " time points across an edge of ring3, under five" > "/dev/stderr"; exit 1 }
    }' "$folder/edges.txt" "$data" || fail "no time points or swing from ring_ramp.data, or an edge of ring3 under five points"

  # frequency of each cycle against the ramp's current at its middle
  # The up and down halves are matched on a grid of currents, each point a straight line in the
  # logarithm of the current through the cycles within 3 % of it, so the spread of cycles about a
  # point costs no bias. The grid runs from 10 % above the start to 5 % below the stop.
  awk -v hold="$hold" -v ramp="$ramp" -v start="$start" -v stop="$stop" -v table="$folder/ramp_table.txt" '
    function current(t,  p) {
      p = t - hold
      if (2 * ramp - p < p) p = 2 * ramp - p
      if (p < 0) p = 0
      return 1 / (1 / start - (1 / start - 1 / stop) * p / ramp)
    }
    function fit(side, target,  j, n, sx, sy, sxx, sxy, x, slope) {
      n = sx = sy = sxx = sxy = 0
      for (j = 1; j <= cycles; j++) {
        if (direction[j] != side) continue
        x = log(amps[j] / target)
        if (x < -0.03 || x > 0.03) continue
        n++; sx += x; sy += hertz[j]; sxx += x * x; sxy += x * hertz[j]
      }
      if (n < 3) return -1
      slope = (n * sxy - sx * sy) / (n * sxx - sx * sx)
      return (sy - slope * sx) / n
    }
    { edge[++edges] = $1 }
    END {
      # cycles on the ramp, with their step from the cycle before
      for (i = 1; i < edges; i++) {
        middle = (edge[i] + edge[i + 1]) / 2
        p = middle - hold
        if (p <= 0 || p >= 2 * ramp) continue
        cycles++
        hertz[cycles] = 1 / (edge[i + 1] - edge[i])
        amps[cycles] = current(middle)
        direction[cycles] = (p < ramp) ? "up" : "down"
        if (cycles > 1 && direction[cycles] == direction[cycles - 1]) {
          step = 100 * (hertz[cycles] / hertz[cycles - 1] - 1)
          if (step < 0) step = -step
          if (step > step_max) { step_max = step; step_at = amps[cycles] }
          change = 100 * (amps[cycles] / amps[cycles - 1] - 1)
          if (change < 0) change = -change
          if (change > change_max) change_max = change
        }
        if (direction[cycles] == "up") up++; else down++
      }
      if (up < 10 || down < 10) { print "ring-ramp: too few cycles on the ramp" > "/dev/stderr"; exit 1 }

      # up against down on the grid
      points = 40
      low = 1.1 * start; high = 0.95 * stop
      printf "%10s %10s %10s %10s\n", "uA", "up_MHz", "down_MHz", "diff_pct" > table
      worst = -1
      for (k = 0; k < points; k++) {
        target = low * exp(k * log(high / low) / (points - 1))
        f_up = fit("up", target); f_down = fit("down", target)
        if (f_up < 0 || f_down < 0) { print "ring-ramp: no cycles near " target " A on one half" > "/dev/stderr"; exit 1 }
        difference = 200 * (f_up - f_down) / (f_up + f_down)
        printf "%10.2f %10.3f %10.3f %10.3f\n", 1e6 * target, 1e-6 * f_up, 1e-6 * f_down, difference > table
        size = difference < 0 ? -difference : difference
        if (size > worst) { worst = size; worst_at = target; worst_signed = difference }
      }
      printf "ramp_cycles_up = %d\nramp_cycles_down = %d\n", up, down
      printf "ramp_low_ua = %.2f\nramp_high_ua = %.2f\n", 1e6 * start, 1e6 * stop
      printf "ramp_change_per_cycle_max_pct = %.3f\n", change_max
      printf "cycle_step_max_pct = %.3f\ncycle_step_at_ua = %.2f\n", step_max, 1e6 * step_at
      printf "updown_difference_max_pct = %.3f\nupdown_difference_at_ua = %.2f\n", worst_signed, 1e6 * worst_at
    }' "$folder/edges.txt" || fail "no up and down frequencies from the edges"
  cat "$folder/ramp_table.txt"
}

if [ "${1:-}" = --analyse ]; then
  folder=$(cd "$2" && pwd)
  vdd=$3
  start=$4
  stop=$5
  hold=$6
  ramp=$7
  data=$folder/ring_ramp.data
  [ -s "$data" ] || fail "no ring_ramp.data in $folder"
  analyse
  exit
fi

run=$(cd "$1" && pwd)
export SPICE_USERINIT_DIR=$(cd "$2" && pwd)
mkdir -p "$3"
folder=$(cd "$3" && pwd)
start=$4
ramp=$5

vdd=$(sed -n 's/^\.param vdd=//p' "$run/run.sp")
[ -n "$vdd" ] || fail "no vdd in $run/run.sp"
head -1 "$run/run.sp" | sed 's/^\* run at/condition:/'

# converter's currents at this condition
simulate currents "" ring_ramp_currents.sp
zero=$(value vctrl_zero_ua < "$folder/currents.log") || fail "no current at vctrl = 0"
low=$(value band0_low_ua < "$folder/currents.log") || fail "no current at band 0's low tap"
echo "vctrl_zero_ua = $zero"
echo "band0_low_ua = $low"
awk -v start="$start" -v zero="$zero" 'BEGIN { exit !(start * 1e6 < zero) }' ||
  fail "the ramp starts at $start A, not below the $zero uA at vctrl = 0"
stop=$(awk -v low="$low" 'BEGIN { printf "%.6e", low * 1e-6 }')

# current ramp into nsum
# Every leg of the converter, the keep-alive and the start boost are pmos sources from vdd into
# nsum, whose diode in the ring sets every nmos starving device and, through its copy into psum,
# every pmos one; so one source into nsum stands in for all of them, and psum follows as it does
# in the product. 1/I falls linearly in time, so each cycle changes the current by about the same
# fraction wherever the frequency follows it; 200 points a half hold the list within 3e-5 of that.
# A behavioural source on time stopped the run on a time step too small at nsum.
source=$(awk -v start="$start" -v stop="$stop" -v hold="$hold" -v ramp="$ramp" '
  BEGIN {
    printf "iramp vdd nsum pwl(0 %.6e", start
    for (k = 0; k <= 400; k++) {
      p = (k <= 200 ? k : 400 - k) / 200
      printf " %.6e %.6e", hold + k * ramp / 200, 1 / (1 / start - (1 / start - 1 / stop) * p)
    }
    print ")"
  }')
stop_time=$(awk -v hold="$hold" -v ramp="$ramp" 'BEGIN { printf "%.6e", hold + 2 * ramp + 0.5e-6 }')
simulate ramp "$source
.param stop_time=$stop_time step_max=$step_max" ring_ramp.sp
data=$folder/ring_ramp.data
[ -s "$data" ] || fail "no ring_ramp.data"
analyse
