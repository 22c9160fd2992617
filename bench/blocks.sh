#!/usr/bin/env bash
# every block measured at the corner that signoff gives, written as the model's parameter file
# 'bash bench/blocks.sh check' runs the bench's own arithmetic on signals with known answers
set -euo pipefail

root=$PWD
measure=$root/build/bin/shoclk-measure
model=$root/build/bin/shoclk-model
period=20e-9
first=40e-9
kicks=20
spacing=2
settle=8
charge=0.5e-15

fail() {
  echo "blocks: $*" >&2
  exit 1
}

# one figure from name = value lines
figure() {
  awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }'
}

# The last five whole cycles of a clock record give its frequency. The five before them must
# agree within 0.5 %, or the run had not settled, and the record must hold 50 samples a cycle.
tuning_point() {
  local data=$1 name=$2 level=$3
  "$measure" edges "$data" --signal 'v(clk_vco)' --level "$level" | awk '{ print $3 }' |
    awk -v data="$data" -v name="$name" '
    { edge[++count] = $1 }
    END {
      if (count < 12) { print "blocks: " count " edges in " data ", 12 needed" > "/dev/stderr"; exit 1 }
      last = (edge[count] - edge[count - 5]) / 5
      before = (edge[count - 5] - edge[count - 10]) / 5
      drift = 100 * (before - last) / last
      while ((getline line < data) > 0) {
        split(line, word, " ")
        if (word[1] + 0 == word[1] && word[1] >= edge[count - 5] && word[1] <= edge[count]) samples++
      }
      printf "%s_hz = %.6e\n%s_drift_pct = %.4f\n%s_samples = %.1f\n", name, 1 / last, name, drift, name, samples / 5
      if (drift > 0.5 || drift < -0.5) { print "blocks: " data " not settled, " drift " % between the last ten cycles" > "/dev/stderr"; exit 1 }
      if (samples / 5 < 50) { print "blocks: " data " has " samples / 5 " samples a cycle, 50 needed" > "/dev/stderr"; exit 1 }
    }'
}

# Tap and ladder resistance from a sweep with both outputs at the nominal tap, then vctrl 20 mV
# above it. With Rs in each switch and Rt in the ladder, i_ctrl = i_c1 = (V - Vtap) / (Rs + 2 Rt)
# at the first point, and 1 / (Rs + 2 Rt) is the difference of the two currents' slopes.
ladder_point() {
  awk -v tap="$2" 'NR == 2 { v0 = $1; ctrl0 = $2; c10 = $3 }
    NR == 3 { delta = $1 - v0; a = -($2 - ctrl0) / delta; b = ($3 - c10) / delta
      if (delta <= 0 || a <= 0 || a - b <= 0) exit 1
      printf "tap_%s_v = %.6g\nladder_%s_ohm = %.6g\n", tap, v0 + ctrl0 / (a - b), tap, 1 / a; done = 1 }
    END { exit !done }' "$1"
}

# pulse width in each reference cycle from files of rising and falling edges, every rising edge
# partnered by a falling one before the next rising edge
pulses() {
  awk -v first="$first" -v period="$period" -v rising="$1" '
    FILENAME == rising { rise[++rises] = $1; next }
    { fall[++falls] = $1 }
    END {
      k = 1
      for (r = 1; r <= rises; r++) {
        while (k <= falls && fall[k] <= rise[r]) k++
        if (k > falls || (r < rises && fall[k] > rise[r + 1])) { print "blocks: unpartnered edge at " rise[r] > "/dev/stderr"; exit 1 }
        cycle = int((rise[r] - first + period / 4) / period)
        printf "%d %.6e\n", cycle, fall[k] - rise[r]
      }
    }' "$1" "$2"
}

# Window: the first fall of win after reference edge 9 lies after the first pulse too long for
# it, and win must stay low through the longer pulses that follow.
window_width() {
  awk -v first="$first" -v period="$period" -v pulses="$3" -v falling="$1" '
    BEGIN { count = split(pulses, word, /[ \n]/); for (k = 1; k < count; k += 2) width[word[k]] = word[k + 1] }
    FILENAME == falling && $1 > first + 9 * period && !done { fall = $1; cycle = int(($1 - first) / period); done = 1; next }
    FILENAME != falling && done && $1 > fall && $1 < first + 18 * period { rose = $1 }
    END {
      if (!done || cycle < 10 || cycle > 17 || !(cycle in width) || !((cycle - 1) in width)) exit 1
      if (rose) { print "blocks: win rose again at " rose " after falling at " fall > "/dev/stderr"; exit 1 }
      printf "%.6e\n", (width[cycle] + width[cycle - 1]) / 2
    }' "$1" "$2"
}

# impulse sensitivity h (rad/C) at each kick phase: the shift of the kicked record's edges
# against the plain record's over the cycles of each kick, a late edge being a phase lag
sensitivity() {
  awk -v kicks="$kicks" -v spacing="$spacing" -v settle="$settle" -v charge="$charge" -v plain="$1" '
    FILENAME == plain { reference[FNR] = $1; references = FNR; next }
    { kicked[FNR] = $1; kickeds = FNR }
    END {
      last = settle + spacing * kicks
      if (kickeds < last || references < last) { print "blocks: kicked record too short" > "/dev/stderr"; exit 1 }
      cycle = (reference[last] - reference[settle]) / (last - settle)
      baseline = kicked[settle] - reference[settle]
      printf "isf_baseline_fs = %.4g\n", baseline * 1e15
      if (baseline > 5e-15 || baseline < -5e-15) { print "blocks: records differ before the first kick" > "/dev/stderr"; exit 1 }
      for (k = 0; k < kicks; k++) {
        n = settle + spacing * k
        shift = (kicked[n + spacing] - reference[n + spacing]) - (kicked[n] - reference[n])
        printf "isf %d %.6e\n", k, -2 * 3.141592653589793 * shift / cycle / charge
      }
      printf "oscillator_period_ps = %.6g\n", cycle * 1e12
    }' "$1" "$2"
}

# Pump table from the trims deck's path: rows 17 code + j, j = 0 to 12, hold the output at point j
# (or 12 - j for odd codes), and every such row must show the code on its four bits. Writes the
# pump_v line, a pump_up_a and a pump_down_a line for each code 0 to 15, and figures at half of vdd
# (point 6), where the plan has (12 + 1.5 trim) uA, and 0.1 V from the rails (points 1 and 11).
trim_table() {
  awk -v vdd="$2" '
    NR == 1 { next }
    {
      if (NF != 8) { print "blocks: garbled row in the trim sweep: " $0 > "/dev/stderr"; exit 1 }
      for (k = 1; k <= 8; k++) if ($k + 0 != $k) { print "blocks: garbled row in the trim sweep: " $0 > "/dev/stderr"; exit 1 }
      row = int($1 + 0.5); code = int(row / 17); j = row % 17
      if (j > 12 || $1 - row > 1e-6 || row - $1 > 1e-6) next
      point = code % 2 ? 12 - j : j
      bits = 0
      for (bit = 0; bit < 4; bit++) {
        level = $(8 - bit) / vdd
        if (level > 0.02 && level < 0.98) { print "blocks: trim bit " bit " at " $(8 - bit) " V in row " row > "/dev/stderr"; exit 1 }
        if (level >= 0.98) bits += 2 ^ bit
      }
      if (bits != code) { print "blocks: bits give code " bits " in row " row " of code " code > "/dev/stderr"; exit 1 }
      if ((code, point) in up) { print "blocks: row " row " repeats code " code " point " point > "/dev/stderr"; exit 1 }
      up[code, point] = $2; down[code, point] = -$3; held[code, point] = $4
    }
    END {
      for (code = 0; code < 16; code++)
        for (point = 0; point <= 12; point++) {
          if (!((code, point) in up)) { print "blocks: no row for code " code " point " point > "/dev/stderr"; exit 1 }
          if (held[code, point] - held[0, point] > 1e-6 || held[0, point] - held[code, point] > 1e-6) { print "blocks: code " code " point " point " held at another voltage" > "/dev/stderr"; exit 1 }
        }
      line = "pump_v"
      for (point = 0; point <= 12; point++) line = line sprintf(" %.6g", held[0, point])
      print line
      for (code = 0; code < 16; code++) {
        source = "pump_up_a " code; sink = "pump_down_a " code
        for (point = 0; point <= 12; point++) { source = source sprintf(" %.6e", up[code, point]); sink = sink sprintf(" %.6e", down[code, point]) }
        print source; print sink
      }
      for (code = 0; code < 16; code++) {
        mean = (up[code, 6] + down[code, 6]) / 2
        printf "pump_t%d_half_vdd_vs_plan_pct = %.2f\n", code, 100 * (mean / ((12 + 1.5 * code) * 1e-6) - 1)
        printf "pump_t%d_half_vdd_mismatch_pct = %.3f\n", code, 100 * (up[code, 6] - down[code, 6]) / mean
        printf "pump_t%d_up_near_top_pct = %.2f\n", code, 100 * up[code, 11] / up[code, 6]
        printf "pump_t%d_down_near_bottom_pct = %.2f\n", code, 100 * down[code, 1] / down[code, 6]
      }
    }' "$1"
}

# Phase noise by source, an estimate: ngspice has no periodic noise analysis, so the ring's
# cyclostationary noise is built from the impulse sensitivity h (rad/C) at each bias point
# and the short-circuit current noise S of stage 1 there. The white part, S at 100 MHz, adds
# as mean(h^2 S), the flicker part as mean(h sqrt(S - S_white))^2, and three stages add in power.
# The converter's noise at vctrl goes through Kvco, S_phi = Kvco^2 S_v / f^2, and the pump's
# is its noise with up and dn on, times the share of the reference cycle that they are on.
noise_tables() {
  awk -v folder="$1" -v kvco="$2" -v duty="$3" -v sensitivity="$4" -v kicks="$kicks" '
  function read(file, column,   line, word, rows, fields) {
    rows = 0
    while ((getline line < file) > 0) {
      fields = split(line, word, " ")
      if (word[1] + 0 != word[1] || word[1] == "") continue
      if (fields < column || word[column] + 0 != word[column]) { print "blocks: garbled row in " file ": " line > "/dev/stderr"; exit 1 }
      rows++; frequency[rows] = word[1]; value[rows] = word[column] * word[column]
    }
    close(file)
    if (rows == 0) { print "blocks: no noise in " file > "/dev/stderr"; exit 1 }
    return rows
  }
  BEGIN {
    pi = 3.141592653589793
    count = split(sensitivity, line, "\n")
    for (k = 1; k <= count; k++) { split(line[k], word, " "); if (word[1] == "isf") h[word[2]] = word[3] }
    for (k = 0; k < kicks; k++) {
      if (!(k in h)) { print "blocks: no sensitivity at kick " k > "/dev/stderr"; exit 1 }
      rows = read(folder "/ring_noise_" k ".data", 2)
      if (k > 0 && rows != points) { print "blocks: ring noise of kick " k " on another grid" > "/dev/stderr"; exit 1 }
      points = rows
      white = -1
      for (j = 1; j <= rows; j++) if (frequency[j] > 0.99e8 && frequency[j] < 1.01e8) white = value[j]
      if (white < 0) { print "blocks: no 100 MHz point in the ring noise" > "/dev/stderr"; exit 1 }
      for (j = 1; j <= rows; j++) {
        flicker = value[j] > white ? value[j] - white : 0
        white_sum[j] += h[k] * h[k] * white / kicks
        flicker_sum[j] += h[k] * sqrt(flicker) / kicks
        offset[j] = frequency[j]
      }
    }
    points = rows
    line_offset = "noise_offset_hz"
    line_ring = "noise_phase_rad2_hz ring"
    for (j = 1; j <= points; j++) {
      line_offset = line_offset sprintf(" %.5g", offset[j])
      line_ring = line_ring sprintf(" %.5g", 3 * (white_sum[j] + flicker_sum[j]^2) / (2 * pi * offset[j])^2)
    }
    rows = read(folder "/converter_noise.data", 2)
    if (rows != points) { print "blocks: converter noise on another grid" > "/dev/stderr"; exit 1 }
    line_converter = "noise_phase_rad2_hz converter"
    for (j = 1; j <= rows; j++) {
      line_converter = line_converter sprintf(" %.5g", kvco * kvco * value[j] / offset[j]^2)
      if (offset[j] > 0.99e6 && offset[j] < 1.01e6) printf "converter_nv_per_rthz_1mhz = %.4g\n", sqrt(value[j]) * 1e9
    }
    rows = read(folder "/pump_noise.data", 2)
    if (rows != points) { print "blocks: pump noise on another grid" > "/dev/stderr"; exit 1 }
    line_pump = "noise_current_a2_hz pump"
    for (j = 1; j <= rows; j++) line_pump = line_pump sprintf(" %.5g", duty * value[j])
    printf "pump_duty = %.5g\n", duty
    print line_offset; print line_ring; print line_converter; print line_pump
  }'
}

# known-answer cases for the functions above, on signals written here; prints 'N passed, M failed'
check() {
  local work=$root/build/tests/blocks passed=0 failed=0 result
  [ -x "$measure" ] || fail "build/bin/shoclk-measure is missing, so the check cannot run"
  rm -rf "$work"
  mkdir -p "$work"

  # a value within a relative tolerance, or a command that must fail
  expect() {
    if awk -v got="$2" -v want="$3" -v tolerance="$4" 'BEGIN { exit !(got != "" && (got - want) ^ 2 <= (tolerance * want) ^ 2) }'; then
      passed=$((passed + 1))
    else
      echo "check: $1 gave '$2', expected $3" >&2
      failed=$((failed + 1))
    fi
  }
  refuse() {
    local name=$1
    shift
    if "$@" > /dev/null 2>&1; then
      echo "check: $name passed where it must fail" >&2
      failed=$((failed + 1))
    else
      passed=$((passed + 1))
    fi
  }

  # clocks: sine about 0.6 V, samples a cycle, cycles, and the relative rise of the frequency over the record
  clock() {
    awk -v frequency="$1" -v samples="$2" -v cycles="$3" -v rise="$4" 'BEGIN {
      print " time v(clk_vco)"
      step = 1 / (frequency * samples); stop = cycles / frequency
      for (t = 0; t <= stop; t += step) {
        f = frequency * (1 + rise * t / stop)
        phase += 2 * 3.141592653589793 * f * step
        printf "%.9e %.6f\n", t, 0.6 + 0.6 * sin(phase)
      }
    }' > "$work/$5"
  }
  clock 500e6 60 14 0 steady.data
  clock 500e6 60 14 0.03 drifting.data
  clock 500e6 40 14 0 coarse.data
  clock 500e6 60 9 0 short.data
  : > "$work/empty.data"
  result=$(tuning_point "$work/steady.data" steady 0.6) || true
  expect "steady clock frequency" "$(figure steady_hz <<<"$result")" 500e6 1e-4
  expect "steady clock samples a cycle" "$(figure steady_samples <<<"$result")" 60 0.03
  refuse "drifting clock" tuning_point "$work/drifting.data" drifting 0.6
  refuse "40 samples a cycle" tuning_point "$work/coarse.data" coarse 0.6
  refuse "nine cycles" tuning_point "$work/short.data" short 0.6
  refuse "empty record" tuning_point "$work/empty.data" empty 0.6

  # ladder: 0.5 V tap, 200 Ohm switches, 100 Ohm ladder, so 266.7 Ohm from vctrl with vc1 held
  awk 'function tap(control, c1) { return (0.5 / 100 + control / 200 + c1 / 200) / (1 / 100 + 2 / 200) }
    BEGIN {
      print " v-sweep i(vladder_ctrl) i(vladder_c1)"
      for (control = 0.49; control < 0.515; control += 0.02)
        printf "%.4f %.9e %.9e\n", control, -(control - tap(control, 0.49)) / 200, -(0.49 - tap(control, 0.49)) / 200
    }' > "$work/ladder.data"
  head -2 "$work/ladder.data" > "$work/ladder_short.data"
  result=$(ladder_point "$work/ladder.data" mid) || true
  expect "ladder tap" "$(figure tap_mid_v <<<"$result")" 0.5 1e-4
  expect "ladder resistance" "$(figure ladder_mid_ohm <<<"$result")" 266.667 1e-4
  refuse "ladder with one point" ladder_point "$work/ladder_short.data" mid

  # pulses: 200 ps in cycle 2, 1.2 ns in cycle 12, and a rising edge without its fall
  printf '%s\n' 80e-9 280e-9 > "$work/rise.txt"
  printf '%s\n' 80.2e-9 281.2e-9 > "$work/fall.txt"
  printf '%s\n' 80e-9 280e-9 300e-9 > "$work/rise_open.txt"
  result=$(pulses "$work/rise.txt" "$work/fall.txt") || true
  expect "aligned pulse" "$(awk '$1 == 2 { print $2 }' <<<"$result")" 200e-12 1e-6
  expect "long pulse" "$(awk '$1 == 12 { print $2 }' <<<"$result")" 1.2e-9 1e-6
  refuse "unpartnered rising edge" pulses "$work/rise_open.txt" "$work/fall.txt"

  # trim table: up (12 + 1.5 code) uA, down 1 % more, the source at half of that 0.1 V from the
  # top; then a row dropped, a bit flipped and a row garbled must each fail
  awk -v vdd=1.2 'BEGIN {
    print " v-sweep i(vprobe_source) i(vprobe_sink) v(held) v(trim3_path) v(trim2_path) v(trim1_path) v(trim0_path)"
    for (row = 0; row <= 267; row++) {
      code = int(row / 17); j = row % 17; point = code % 2 ? 12 - j : j; level = -1
      if (j > 12) { point = code % 2 ? 0 : 12; level = 0.5 * vdd }
      current = (12 + 1.5 * code) * 1e-6
      held = point == 0 ? 0 : point == 12 ? vdd : 0.1 + (point - 1) * 0.1
      printf "%d %.9e %.9e %.6g", row, current * (point == 11 ? 0.5 : 1), -1.01 * current, held
      for (bit = 3; bit >= 0; bit--) printf " %.6g", level < 0 ? int(code / 2 ^ bit) % 2 * vdd : level
      printf "\n%.1f 1e-3 1e-3 0.05 0.6 0.6 0.6 0.6\n", row + 0.5
    }
  }' > "$work/trims.data"
  result=$(trim_table "$work/trims.data" 1.2) || true
  expect "trim table span" "$(awk '$1 == "pump_v" { print $14 - $2 }' <<<"$result")" 1.2 1e-6
  expect "trim table half vdd" "$(awk '$1 == "pump_v" { print $8 }' <<<"$result")" 0.6 1e-6
  expect "trim 11 up at half vdd" "$(awk '$1 == "pump_up_a" && $2 == 11 { print $9 }' <<<"$result")" 28.5e-6 1e-6
  expect "trim 11 down at half vdd" "$(awk '$1 == "pump_down_a" && $2 == 11 { print $9 }' <<<"$result")" 28.785e-6 1e-6
  expect "trim 5 up near the top" "$(awk '$1 == "pump_up_a" && $2 == 5 { print $14 }' <<<"$result")" 9.75e-6 1e-6
  expect "trim 4 up at the bottom" "$(awk '$1 == "pump_up_a" && $2 == 4 { print $3 }' <<<"$result")" 18e-6 1e-6
  expect "trim 9 mismatch" "$(figure pump_t9_half_vdd_mismatch_pct <<<"$result")" -0.995025 1e-4
  expect "trim 2 against the plan" "$(figure pump_t2_half_vdd_vs_plan_pct <<<"$result")" 0.5 1e-4
  expect "trim 7 source near the top" "$(figure pump_t7_up_near_top_pct <<<"$result")" 50 1e-6
  expect "sixteen codes" "$(grep -c '^pump_down_a ' <<<"$result")" 16 0
  sed '78d' "$work/trims.data" > "$work/trims_short.data"
  awk 'NR == 88 { $6 = 1.2 } { print }' "$work/trims.data" > "$work/trims_flipped.data"
  awk 'NR == 152 { $3 = "nan" } { print }' "$work/trims.data" > "$work/trims_garbled.data"
  refuse "trim sweep with a row missing" trim_table "$work/trims_short.data" 1.2
  refuse "trim sweep with a bit flipped" trim_table "$work/trims_flipped.data" 1.2
  refuse "trim sweep with a garbled row" trim_table "$work/trims_garbled.data" 1.2
  refuse "missing trim sweep" trim_table "$work/absent.data" 1.2

  # window: pulses of 0.9, 1.0, 1.1 and 1.2 ns in cycles 10 to 13, win falls after cycle 12's,
  # and a win that rises again for a longer pulse must fail
  printf '%s\n' 298e-9 > "$work/win.txt"
  printf '%s\n' 41e-9 > "$work/win_rise.txt"
  printf '%s\n' 41e-9 323e-9 > "$work/win_rise_again.txt"
  printf '%s\n' 465e-9 > "$work/win_never.txt"
  local widths
  widths=$(printf '10 0.9e-9\n11 1.0e-9\n12 1.1e-9\n13 1.2e-9')
  result=$(window_width "$work/win.txt" "$work/win_rise.txt" "$widths") || true
  expect "window threshold" "$result" 1.05e-9 1e-6
  refuse "win that never falls in the window cycles" window_width "$work/win_never.txt" "$work/win_rise.txt" "$widths"
  refuse "win that rises again" window_width "$work/win.txt" "$work/win_rise_again.txt" "$widths"

  # sensitivity: kick k delays the edges by k ps, which is -2 pi k ps / (T q) rad/C, and a
  # record that differs before the first kick must fail
  awk -v settle="$settle" -v spacing="$spacing" -v kicks="$kicks" 'BEGIN {
    for (n = 1; n <= settle + spacing * kicks + 2; n++) {
      shift = 0
      for (k = 0; k < kicks; k++) if (n >= settle + spacing * k + 1) shift += k * 1e-12
      printf "%.12e\n", n * 1.6e-9 > "'"$work"'/plain.txt"
      printf "%.12e\n", n * 1.6e-9 + shift > "'"$work"'/kicked.txt"
      printf "%.12e\n", n * 1.6e-9 + 1e-12 > "'"$work"'/offset.txt"
    }
  }'
  result=$(sensitivity "$work/plain.txt" "$work/kicked.txt") || true
  expect "sensitivity of kick 3" "$(awk '$1 == "isf" && $2 == 3 { print $3 }' <<<"$result")" \
    "$(awk -v q="$charge" 'BEGIN { printf "%.9g", -2 * 3.141592653589793 * 3e-12 / 1.6e-9 / q }')" 1e-6
  expect "oscillator period" "$(figure oscillator_period_ps <<<"$result")" 1600 1e-6
  refuse "records apart before the first kick" sensitivity "$work/plain.txt" "$work/offset.txt"

  # noise: every ring point 1e-24 A^2/Hz white plus flicker with a 1 MHz corner, the converter
  # 100 nV/sqrt(Hz), the pump 10 pA/sqrt(Hz) with a duty of 0.01, Kvco 500 MHz/V
  noise_files() {
    local k
    for ((k = 0; k < kicks; k++)); do
      awk 'BEGIN { print " frequency onoise_spectrum"; for (e = 3; e <= 9.001; e += 0.25) { f = 10 ^ e; printf "%.6e %.6e\n", f, sqrt(1e-24 * (1 + 1e6 / f)) } }' > "$1/ring_noise_$k.data"
    done
    awk 'BEGIN { print " frequency onoise_spectrum"; for (e = 3; e <= 9.001; e += 0.25) printf "%.6e %.6e\n", 10 ^ e, 100e-9 }' > "$1/converter_noise.data"
    awk 'BEGIN { print " frequency onoise_spectrum"; for (e = 3; e <= 9.001; e += 0.25) printf "%.6e %.6e\n", 10 ^ e, 10e-12 }' > "$1/pump_noise.data"
  }
  mkdir -p "$work/noise" "$work/garbled"
  noise_files "$work/noise"
  noise_files "$work/garbled"
  sed -i '5s/ [^ ]*$//' "$work/garbled/ring_noise_3.data"
  local same alternating
  same=$(for ((k = 0; k < kicks; k++)); do echo "isf $k 1e13"; done)
  alternating=$(for ((k = 0; k < kicks; k++)); do echo "isf $k $((k % 2 ? -1 : 1))e13"; done)
  result=$(noise_tables "$work/noise" 500e6 0.01 "$same") || true
  # ring with one h everywhere: 3 h^2 S(f) / (2 pi f)^2, with S = 2e-24 at 1 MHz
  expect "ring noise, one sensitivity" "$(table_value "noise_phase_rad2_hz ring" 1e6 <<<"$result")" \
    "$(awk 'BEGIN { print 3 * 1e26 * 2e-24 / (2 * 3.141592653589793 * 1e6) ^ 2 }')" 1e-3
  # ring with alternating signs: the flicker part cancels and the white part stays
  result=$(noise_tables "$work/noise" 500e6 0.01 "$alternating") || true
  expect "ring noise, alternating sensitivity" "$(table_value "noise_phase_rad2_hz ring" 1e6 <<<"$result")" \
    "$(awk 'BEGIN { print 3 * 1e26 * (1e-24 * (1 + 1e6 / 1e8)) / (2 * 3.141592653589793 * 1e6) ^ 2 }')" 1e-3
  expect "converter noise" "$(table_value "noise_phase_rad2_hz converter" 1e6 <<<"$result")" \
    "$(awk 'BEGIN { print 500e6 ^ 2 * 1e-14 / 1e12 }')" 1e-3
  expect "pump noise" "$(table_value "noise_current_a2_hz pump" 1e6 <<<"$result")" 1e-24 1e-3
  refuse "garbled ring noise" noise_tables "$work/garbled" 500e6 0.01 "$same"
  refuse "missing ring noise" noise_tables "$work/absent" 500e6 0.01 "$same"

  echo "$passed passed, $failed failed"
  [ "$failed" = 0 ]
}

# one value of a noise table line at an offset, from the table's own offset line
table_value() {
  awk -v name="$1" -v at="$2" '
    $1 == "noise_offset_hz" { for (k = 2; k <= NF; k++) offset[k - 1] = $k }
    index($0, name " ") == 1 { words = split(substr($0, length(name) + 2), value, " ")
      for (k = 1; k <= words; k++) if (offset[k] > 0.99 * at && offset[k] < 1.01 * at) { print value[k]; found = 1 } }
    END { exit !found }'
}

if [ "${1:-}" = check ]; then
  check
  exit
fi

folder=${SIGNOFF_DIR:?}
corner=${SIGNOFF_CORNER:?}
vdd=${SIGNOFF_VDD:?}
temperature=${SIGNOFF_TEMP:?}
half=$(awk -v vdd="$vdd" 'BEGIN { print vdd / 2 }')
params=$folder/shoclk.params

# a run off the corner's own supply and temperature is a crossing, and is named as one
case $corner:$vdd:$temperature in
  typ:1.2:27 | slow:1.14:125 | fast:1.26:-40) run_name=$corner ;;
  *) run_name=${corner}_${vdd}v_${temperature}c ;;
esac

# deck of header, cells, bench file and extra text; run in the bench's folder
write_deck() {
  local name=$1 file=$2 extra=$3
  {
    echo "* shoclk blocks bench, $name, at the $corner corner"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/bench/$file"
    echo "$extra"
    echo ".end"
  } > "$folder/$name.sp"
}

# ngspice on one or more decks at once; every log is checked before anything reads a result
simulate() {
  local name pids=() failed=0
  for name in "$@"; do
    (cd "$folder" && TIMEFORMAT='%3U %3S' && { time ngspice -b "$name.sp" > "$name.log" 2>&1; } 2> "$name.cpu") &
    pids+=($!)
  done
  for pid in "${pids[@]}"; do
    wait "$pid" || failed=1
  done
  for name in "$@"; do
    if [ "$failed" = 1 ] || grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small|no such vector|failed!' "$folder/$name.log"; then
      grep -iE 'error|fatal|aborted|too small|failed' "$folder/$name.log" | head -5 >&2 || true
      fail "ngspice failed in $name, see $folder/$name.log"
    fi
    awk -v name="$name" '{ printf "cpu_%s_s = %.1f\n", name, $1 + $2 }' "$folder/$name.cpu"
  done
}

# rising edges of a signal, one time a line
edges() {
  "$measure" edges "$folder/$1" --signal "$2" --level "$half" ${3:+--falling} | awk '{ print $3 }'
}

# tuning table

write_deck tuning_low blocks_tuning.sp ".csparam first_band=0 last_band=1 run_keepalive=1 keepalive_step=0.35e-9 keepalive_stop=450e-9"
write_deck tuning_high blocks_tuning.sp ".csparam first_band=2 last_band=3 run_keepalive=0 keepalive_step=0 keepalive_stop=0"
simulate tuning_low tuning_high

fractions=(0.25 0.29 0.38 0.48 0.58 0.667 0.75)
tuning=""
for band in 0 1 2 3; do
  for point in 0 1 2 3 4 5 6; do
    tuning+=$(tuning_point "$folder/tuning_band${band}_point${point}.data" "tuning_band${band}_point${point}" "$half")$'\n'
  done
done
echo -n "$tuning"

# Keep-alive, run again on the frequency that the first record shows where that record was too
# short or too coarse, as it is below 20 MHz slow and cold and near 100 MHz fast and hot.
if ! keepalive=$(tuning_point "$folder/tuning_keepalive.data" keepalive "$half" 2> /dev/null); then
  estimate=$(edges tuning_keepalive.data 'v(clk_vco)' |
    awk '{ edge[++count] = $1 } END { if (count >= 4) printf "%.6e", (count - 2) / (edge[count] - edge[2]); else print 8e6 }') || estimate=8e6
  write_deck keepalive blocks_tuning.sp ".csparam first_band=4 last_band=3 run_keepalive=1 $(awk -v f="$estimate" 'BEGIN { printf "keepalive_step=%.4e keepalive_stop=%.4e", 1 / (60 * f), 16 / f }')"
  simulate keepalive
  keepalive=$(tuning_point "$folder/tuning_keepalive.data" keepalive "$half") || fail "keep-alive frequency not measured"
fi
echo "$keepalive"
keepalive=$(figure keepalive_hz <<<"$keepalive")
worst_drift=$(grep '_drift_pct' <<<"$tuning" | awk '{ print $3 }' | xargs "$measure" worst absmax --name tuning_drift_pct)
echo "$worst_drift"

# pump, ladder and detector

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

# Breakpoints every 25 ps from 75 ps before to 650 ps after reference edges 2 to 8, for the
# charge, and every 50 ps from 100 ps before to 2.3 ns after edges 9 to 17, for the window.
# ngspice restarts at a tenth of the spacing after each breakpoint and at most doubles its step,
# so no step exceeds 10 ps through the charge pulses; breakpoints 10 ps apart gave steps of 1 to
# 4 ps there and twice the points. With 300 ps steps the window's latch fell at typical for a
# 1.27 ns pulse, rose again for 1.42 ns and fell for 1.57 ns; with breakpoints 50 ps apart it
# falls once, above 1.05 ns, and 125 ps apart moved it a cycle earlier, so those stay.
grid() {
  awk -v period="$period" -v first="$first" 'BEGIN {
    text = "vgrid grid 0 pwl(0 0"
    for (k = 2; k <= 8; k++)
      for (step = -3; step <= 26; step++)
        text = text sprintf(" %.5e %g", first + k * period + step * 25e-12, (step % 2) * 1e-3)
    for (k = 9; k <= 17; k++)
      for (step = -2; step <= 46; step++)
        text = text sprintf(" %.5e %g", first + k * period + step * 50e-12, (step % 2) * 1e-3)
    print text ")"
  }'
}

# cycles 0 to 2 aligned, 3 to 5 fb 100 ps early, 6 to 8 100 ps late, 9 to 17 late by 0.45 to 1.65 ns
offsets="0 0 0 -100e-12 -100e-12 -100e-12 100e-12 100e-12 100e-12"
for step in 3 4 5 6 7 8 9 10 11; do
  offsets+=" $(awk -v step="$step" 'BEGIN { printf "%.3e", step * 1.5e-10 }')"
done
# Path of the trim sweep: 17 steps a code, the output at 13 points (0, 0.1 V to vdd - 0.1 V in
# ten steps, and vdd), up for even codes and down for odd ones, then the bits ramp to the next
# code in four steps. The rails are in the table because the pump still gives two thirds of its
# current 0.1 V from them, and the model holds the table's end values beyond it. The sweep takes
# half steps of the path, because whole steps onto and off the rails needed gmin stepping.
trim_path() {
  awk -v vdd="$vdd" 'BEGIN {
    for (code = 0; code < 16; code++)
      for (j = 0; j <= 12; j++) {
        point = code % 2 ? 12 - j : j
        hold = hold sprintf(", %d, %.6g", 17 * code + j, point == 0 ? 0 : point == 12 ? vdd : 0.1 + (point - 1) * (vdd - 0.2) / 10)
        for (bit = 0; bit < 4; bit++)
          if (j == 0 || j == 12)
            level[bit] = level[bit] sprintf(", %d, %.6g", 17 * code + j, int(code / 2 ^ bit) % 2 * vdd)
      }
    print "bhold held 0 v = pwl(v(path)" hold ")"
    for (bit = 3; bit >= 0; bit--)
      print "btrim" bit " trim" bit "_path 0 v = pwl(v(path)" level[bit] ")"
    print ".control"
    print "set wr_vecnames"
    print "set wr_singlescale"
    print "dc vpath 0 267 0.5"
    print "wrdata trims.data i(vprobe_source) i(vprobe_sink) v(held) v(trim3_path) v(trim2_path) v(trim1_path) v(trim0_path)"
    print ".endc"
  }'
}

write_deck pump blocks_pump.sp ""
write_deck trims blocks_trims.sp "$(trim_path)"
write_deck detector blocks_detector.sp "$(clocks "$offsets")
$(grid)"
simulate pump trims
simulate detector

# taps and ladder
ladder=""
taps=()
for index in 0 1 2; do
  tap_names=(low mid high)
  result=$(ladder_point "$folder/ladder_$index.data" "${tap_names[$index]}") || fail "ladder run $index unreadable"
  ladder+="$result"$'\n'
  taps+=("$(figure "tap_${tap_names[$index]}_v" <<<"$result")")
done
echo -n "$ladder"

# pump currents of every trim code from rail to rail, their mismatch, their deviation from
# (12 + 1.5 trim) uA at half of vdd, and what is left 0.1 V from the rails
trims=$(trim_table "$folder/trims.data" "$vdd") || fail "trim sweep unreadable"
grep -E '^pump_t[0-9]+_' <<<"$trims"
pump_v=$(grep '^pump_v ' <<<"$trims" | cut -d' ' -f2-)
pump_table=$(grep -E '^pump_(up|down)_a ' <<<"$trims")$'\n'

# largest idle current into the outputs, pump on and idle, and pump off with up and dn on
for state in idle disabled; do
  awk -v state="$state" 'NR > 1 { current = $2 < 0 ? -$2 : $2; if (current > largest) largest = current; rows++ }
    END { if (rows != 7) exit 1; printf "pump_%s_leakage_na = %.4g\n", state, largest * 1e9 }' "$folder/pump_$state.data" ||
    fail "pump $state sweep incomplete"
done

# detector edges
edges detector.data 'v(ref)' > "$folder/edges_ref.txt"
edges detector.data 'v(up)' > "$folder/edges_up_rise.txt"
edges detector.data 'v(up)' falling > "$folder/edges_up_fall.txt"
edges detector.data 'v(dn)' > "$folder/edges_dn_rise.txt"
edges detector.data 'v(dn)' falling > "$folder/edges_dn_fall.txt"
edges detector.data 'v(win)' falling > "$folder/edges_win_fall.txt"
edges detector.data 'v(win)' > "$folder/edges_win_rise.txt"

# up and dn pulses, and the reset delay from the aligned cycle
up_pulses=$(pulses "$folder/edges_up_rise.txt" "$folder/edges_up_fall.txt") || fail "an up pulse has no end"
dn_pulses=$(pulses "$folder/edges_dn_rise.txt" "$folder/edges_dn_fall.txt") || fail "a dn pulse has no end"
up_aligned=$(awk '$1 == 2 { print $2 }' <<<"$up_pulses")
dn_aligned=$(awk '$1 == 2 { print $2 }' <<<"$dn_pulses")
[ -n "$up_aligned" ] && [ -n "$dn_aligned" ] || fail "no up or dn pulse with aligned clocks"
reset_delay=$(awk -v up="$up_aligned" -v dn="$dn_aligned" 'BEGIN { printf "%.6e", (up + dn) / 2 }')
echo "reset_up_ps = $(awk -v x="$up_aligned" 'BEGIN { print x * 1e12 }')"
echo "reset_dn_ps = $(awk -v x="$dn_aligned" 'BEGIN { print x * 1e12 }')"

# net charge per cycle with fb early and late, and the fb timing of zero charge
edge_before() {
  awk -v first="$first" -v period="$period" -v k="$1" 'BEGIN { printf "%.6e", first + k * period - period / 4 }'
}
probes=(--current 'i(vprobe_ctrl)' --current 'i(vprobe_c1)')
early=$("$measure" charge "$folder/detector.data" "${probes[@]}" --from "$(edge_before 4)" --to "$(edge_before 6)" | figure charge_fc)
late=$("$measure" charge "$folder/detector.data" "${probes[@]}" --from "$(edge_before 7)" --to "$(edge_before 9)" | figure charge_fc)
echo "charge_early_fc = $early"
echo "charge_late_fc = $late"
awk -v early="$early" -v late="$late" 'BEGIN { exit !(early < 0 && late > 0) }' ||
  fail "net charge does not change sign from fb early to fb late"
zero=$("$measure" crossing --at -100e-12 --value "$early" --at 100e-12 --value "$late" --name zero | figure zero)
echo "detector_offset_ps = $(awk -v x="$zero" 'BEGIN { print x * 1e12 }')"

# lock window
window=$(window_width "$folder/edges_win_fall.txt" "$folder/edges_win_rise.txt" "$up_pulses") ||
  fail "win did not fall once and stay low in the window cycles"
echo "window_ns = $(awk -v x="$window" 'BEGIN { print x * 1e9 }')"

# lock point: the band whose 600 MHz voltage lies nearest the middle tap

lock=$(awk -v vdd="$vdd" -v middle="${taps[1]}" -v low="${taps[0]}" -v high="${taps[2]}" -v fractions="${fractions[*]}" '
  BEGIN { count = split(fractions, fraction, " ") }
  $2 == "=" && $1 ~ /^tuning_band[0-3]_point[0-6]_hz$/ {
    band = substr($1, 12, 1); point = substr($1, 19, 1) + 1; f[band, point] = $3 }
  END {
    best = -1
    for (band = 0; band < 4; band++)
      for (k = 1; k < count; k++) {
        if (f[band, k + 1] <= f[band, k]) { print "blocks: band " band " does not rise at point " k > "/dev/stderr"; exit 1 }
        if (f[band, k] <= 600e6 && f[band, k + 1] > 600e6) {
          v1 = fraction[k] * vdd; v2 = fraction[k + 1] * vdd
          slope = (f[band, k + 1] - f[band, k]) / (v2 - v1)
          v = v1 + (600e6 - f[band, k]) / slope
          if (v >= low && v <= high && (best < 0 || (v - middle)^2 < distance)) { best = band; distance = (v - middle)^2; voltage = v; gain = slope }
        }
      }
    if (best < 0) { print "blocks: no band reaches 600 MHz between the low and high taps" > "/dev/stderr"; exit 1 }
    printf "%d %.6g %.6e\n", best, voltage, gain
  }' <<<"$tuning") || fail "no lock point"
read -r lock_band lock_v kvco <<<"$lock"
echo "lock_band = $lock_band"
echo "lock_vctrl_v = $lock_v"
echo "kvco_mhz_per_v = $(awk -v x="$kvco" 'BEGIN { print x / 1e6 }')"
band_params=".param band1=$((lock_band / 2)) band0=$((lock_band % 2)) lock_v=$lock_v"

# oscillator record at 600 MHz, 200 steps a cycle: 8 cycles to settle, then 20 kicks two cycles apart
step=$(awk 'BEGIN { printf "%.4e", 1 / (200 * 612e6) }')
stop=$(awk 'BEGIN { printf "%.4e", 50 / 600e6 }')
record() {
  echo ".control
set wr_vecnames
set wr_singlescale
tran $step $stop 0 $step
wrdata $1.data v(clk_vco) v(xvco.ring1) v(xvco.ring2) v(xvco.ring3) v(xvco.nsum) v(xvco.psum) i(voscillator)
.endc"
}
write_deck reference blocks_oscillator.sp "$band_params
$(record reference)"
write_deck load blocks_load.sp "$band_params"
simulate reference load

edges reference.data 'v(clk_vco)' > "$folder/edges_reference.txt"
[ "$(wc -l < "$folder/edges_reference.txt")" -ge $((settle + kicks * spacing + 2)) ] || fail "too few cycles in the oscillator record"

# kick k of 25 ps at phase (k + 0.5) / kicks of cycle settle + spacing k
kick_source=$(awk -v kicks="$kicks" -v spacing="$spacing" -v settle="$settle" -v charge="$charge" '
  { edge[NR] = $1 }
  END {
    amplitude = charge / 25e-12
    text = "ikick 0 xvco.ring1 pwl(0 0"
    for (k = 0; k < kicks; k++) {
      n = settle + spacing * k
      t = edge[n] + (k + 0.5) / kicks * (edge[n + 1] - edge[n])
      text = text sprintf(" %.6e 0 %.6e %g %.6e %g %.6e 0", t, t + 5e-12, amplitude, t + 25e-12, amplitude, t + 30e-12)
    }
    print text ")"
  }' "$folder/edges_reference.txt")

# bias points of the ring at the kick phases of one settled cycle
bias_points=$(awk -v kicks="$kicks" -v settle="$settle" '
  NR == FNR { edge[FNR] = $1; next }
  FNR == 1 { for (k = 1; k <= NF; k++) column[$k] = k; next }
  { time[++rows] = $1; for (k = 2; k <= NF; k++) value[rows, k] = $k }
  END {
    t0 = edge[settle]; cycle = edge[settle + 1] - t0; row = 1
    for (k = 0; k < kicks; k++) {
      t = t0 + (k + 0.5) / kicks * cycle
      while (row < rows && time[row + 1] < t) row++
      w = (t - time[row]) / (time[row + 1] - time[row])
      printf "%d", k
      split("v(xvco.ring1) v(xvco.ring2) v(xvco.ring3) v(xvco.nsum) v(xvco.psum)", names, " ")
      for (j = 1; j <= 5; j++) { c = column[names[j]]; printf " %.6f", value[row, c] + w * (value[row + 1, c] - value[row, c]) }
      printf "\n"
    }
  }' "$folder/edges_reference.txt" "$folder/reference.data")

# noise runs: converter gains, R1, C2 and C1, the converter, then stage 1 at each bias point
noise_control=".control
set noaskquit
set wr_vecnames
set wr_singlescale
alter rhold_n = 1e12
alter rhold_p = 1e12
op
let reading = v(xvco.nsum)
set nsum_text = \"\$&reading\"
let reading = v(xvco.psum)
set psum_text = \"\$&reading\"
destroy all
alter vcontrol dc = $(awk -v v="$lock_v" 'BEGIN { print v + 0.005 }')
op
let gain_n = (v(xvco.nsum) - \$nsum_text) / 0.005
let gain_p = (v(xvco.psum) - \$psum_text) / 0.005
let weight_n = 0.5 / gain_n
let weight_p = 0.5 / gain_p
echo \"converter_nsum_gain = \$&gain_n\"
echo \"converter_psum_gain = \$&gain_p\"
set weight_n_text = \"\$&weight_n\"
set weight_p_text = \"\$&weight_p\"
destroy all
alter vcontrol dc = $lock_v
alter emix_n gain = \$weight_n_text
alter emix_p gain = \$weight_p_text
noise v(mix) vcontrol dec 4 1e3 1e9
setplot noise1
wrdata converter_noise.data onoise_spectrum
destroy all
alter vfilter dc = $(awk -v v="$lock_v" 'BEGIN { print v + 0.05 }')
op
let resistance = -0.05 / i(vfilter)
echo \"r1_ohm = \$&resistance\"
destroy all
alter vfilter dc = $lock_v
alter @vcontrol[acmag] = 1
ac lin 1 1e6 1e6
let capacitance = -imag(i(vcontrol)) / (2 * pi * 1e6)
echo \"c2_f = \$&capacitance\"
destroy all
alter @vcontrol[acmag] = 0
alter @vfilter[acmag] = 1
ac lin 1 1e6 1e6
let capacitance = -imag(i(vfilter)) / (2 * pi * 1e6)
echo \"c1_f = \$&capacitance\"
destroy all
alter @vfilter[acmag] = 0
alter rhold_n = 1e-3
alter rhold_p = 1e-3"
while read -r k ring1 ring2 ring3 nsum psum; do
  noise_control+="
alter vforce1 dc = $ring1
alter vforce2 dc = $ring2
alter vforce3 dc = $ring3
alter vhold_n dc = $nsum
alter vhold_p dc = $psum
noise v(probe) vnoise_input dec 4 1e3 1e9
setplot noise1
wrdata ring_noise_$k.data onoise_spectrum
destroy all"
done <<<"$bias_points"
noise_control+="
.endc"

write_deck kicked blocks_oscillator.sp "$band_params
$kick_source
$(record kicked)"
write_deck noise blocks_noise.sp "$band_params
$noise_control"
simulate kicked noise

# impulse sensitivity
edges kicked.data 'v(clk_vco)' > "$folder/edges_kicked.txt"
sensitivity=$(sensitivity "$folder/edges_reference.txt" "$folder/edges_kicked.txt") || fail "impulse sensitivity not measured"
grep -v '^isf ' <<<"$sensitivity"
oscillator_hz=$(figure oscillator_period_ps <<<"$sensitivity" | awk '{ printf "%.6e", 1e12 / $1 }')
echo "oscillator_mhz = $(awk -v x="$oscillator_hz" 'BEGIN { print x / 1e6 }')"
awk '$1 == "isf" { sum += $3; square += $3 * $3; count++ }
  END { printf "isf_dc_rad_per_fc = %.5g\nisf_rms_rad_per_fc = %.5g\n", sum / count * 1e-15, sqrt(square / count) * 1e-15 }' <<<"$sensitivity"

# oscillator power over the settled cycles of the plain record
from=$(sed -n "${settle}p" "$folder/edges_reference.txt")
to=$(sed -n "$((settle + spacing * kicks))p" "$folder/edges_reference.txt")
power=$("$measure" power "$folder/reference.data" --current 'i(voscillator)' --supply "$vdd" --from "$from" --to "$to" | figure power_mw)
echo "oscillator_power_mw = $power"

# the loop's own load against the 20 fF of the tuning table over the same early cycles of both
# records, which start alike from the operating point, and the divider's delay
edges load.data 'v(clk_vco)' > "$folder/edges_load.txt"
edges load.data 'v(fb)' > "$folder/edges_fb.txt"
load=$(awk '
  FILENAME ~ /edges_reference/ { lighter[FNR] = $1; next }
  FILENAME ~ /edges_load/ { clock[++clocks] = $1; next }
  { fb[++fbs] = $1 }
  END {
    if (clocks < 8 || fbs < 1) { print "blocks: " clocks " clk_vco and " fbs " fb edges in the load record" > "/dev/stderr"; exit 1 }
    loaded = 5 / (clock[8] - clock[3])
    printf "loaded_mhz = %.6g\nload_shift_pct = %.4f\n", loaded / 1e6, 100 * (loaded * (lighter[8] - lighter[3]) / 5 - 1)
    for (k = clocks; k > 0 && clock[k] >= fb[fbs]; k--) ;
    delay = fb[fbs] - clock[k]
    if (k < 1 || delay <= 0 || delay > 0.8 / loaded) { print "blocks: no clk_vco edge within 0.8 cycle before fb" > "/dev/stderr"; exit 1 }
    printf "divider_delay_ps = %.5g\n", delay * 1e12
  }' "$folder/edges_reference.txt" "$folder/edges_load.txt" "$folder/edges_fb.txt") || fail "divider delay not measured"
echo "$load"
awk '$1 == "load_shift_pct" { exit !($3 < 1 && $3 > -1) }' <<<"$load" ||
  fail "the loop's load moves the ring more than 1 %, so the tuning table's load is not a fair stand-in"
divider_delay=$(figure divider_delay_ps <<<"$load" | awk '{ printf "%.6e", $1 * 1e-12 }')

# filter values and converter gains from the noise deck
noise_log=$(grep -E '^(r1_ohm|c1_f|c2_f|converter_[a-z]+_gain) = ' "$folder/noise.log")
echo "$noise_log"
r1=$(figure r1_ohm <<<"$noise_log")
c1=$(figure c1_f <<<"$noise_log")
c2=$(figure c2_f <<<"$noise_log")

# noise tables
duty=$(awk -v r="$reset_delay" -v z="$zero" -v p="$period" 'BEGIN { print (r + (z < 0 ? -z : z)) / p }')
tables=$(noise_tables "$folder" "$kvco" "$duty" "$sensitivity") || fail "noise tables not built"
grep -E '^(converter_nv|pump_duty)' <<<"$tables"

# open-loop phase noise of each path at 1 MHz, as L = S_phi / 2
awk '$1 == "noise_offset_hz" { for (k = 2; k <= NF; k++) if ($k > 0.99e6 && $k < 1.01e6) column = k + 1 }
  $1 == "noise_phase_rad2_hz" { printf "open_loop_%s_dbc_hz_1mhz = %.2f\n", $2, 10 * log($(column) / 2) / log(10) }' <<<"$tables"

# parameter file
{
  echo "# shoclk block parameters at $run_name, written by bench/blocks.sh from the schematic"
  echo "# with wire estimates. The noise tables are estimates: ngspice has no periodic noise analysis."
  echo "corner $run_name"
  echo "vdd_v $vdd"
  echo "temperature_c $temperature"
  echo "reference_hz 50e6"
  echo "taps_v ${taps[*]}"
  echo "ladder_ohm $(for name in low mid high; do figure "ladder_${name}_ohm" <<<"$ladder"; done | xargs)"
  echo "r1_ohm $r1"
  echo "c1_f $c1"
  echo "c2_f $c2"
  echo "tuning_v $(for fraction in "${fractions[@]}"; do awk -v f="$fraction" -v vdd="$vdd" 'BEGIN { printf "%.6g ", f * vdd }'; done)"
  for band in 0 1 2 3; do
    echo "tuning_hz $band $(for point in 0 1 2 3 4 5 6; do figure "tuning_band${band}_point${point}_hz" <<<"$tuning"; done | xargs)"
  done
  echo "keepalive_hz $keepalive"
  echo "pump_v $pump_v"
  echo -n "$pump_table"
  echo "reset_delay_s $reset_delay"
  echo "detector_offset_s $zero"
  echo "window_s $window"
  echo "divider_delay_s $divider_delay"
  grep -E '^noise_' <<<"$tables"
  echo "oscillator_power_w $(awk -v x="$power" 'BEGIN { printf "%.6e", x * 1e-3 }')"
  echo "lock_band $lock_band"
  echo "lock_vctrl_v $lock_v"
} > "$params"
echo "parameters_written = 1"

# loop figures from the model
times > "$folder/times.txt"
awk 'NR == 2 { split($1, user, "m"); split($2, kernel, "m"); printf "bench_cpu_s = %.1f\n", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2] }' "$folder/times.txt"
[ -x "$model" ] || fail "build/bin/shoclk-model is missing, so the loop figures cannot be computed; the parameters are in $params"
"$model" figures "$params"
