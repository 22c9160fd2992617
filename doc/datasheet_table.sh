#!/usr/bin/env bash
# writes the datasheet's characteristics into doc/datasheet.md between its generated markers
#   bash doc/datasheet_table.sh SPEC_FOLDER "RUN" [SHEET]
# SPEC_FOLDER is signoff's spec folder of a whole run (values.csv and table.md), for example
# build/signoff/shoclk/spec after .ci/run; RUN names that run in the datasheet; SHEET is
# doc/datasheet.md unless given.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

folder=${1:?name signoff\'s spec folder, e.g. build/signoff/shoclk/spec}
run=${2:?name the run that made the folder}
values=$folder/values.csv
table=$folder/table.md
sheet=${3:-$root/doc/datasheet.md}

fail() {
  echo "datasheet_table: $*" >&2
  exit 1
}

[ -s "$values" ] || fail "no values at $values"
[ -s "$table" ] || fail "no spec table at $table"
[ "$(head -n 1 "$values" | tr -d '\r')" = "row,where,value,unit,netlist" ] || fail "$values does not start with signoff's header"
grep -q '^| Row | Limit |' "$table" || fail "$table has no table of rows"
grep -q '^<!-- characteristics start -->$' "$sheet" && grep -q '^<!-- characteristics end -->$' "$sheet" ||
  fail "$sheet has no characteristics markers"

# section and source of every row
# A row that values.csv or the configuration names and this list does not is an error, so that a
# new row cannot leave the datasheet silently.
rows='
lock_typical          phase    schematic, ring extracted
lock_corners          phase    schematic, ring extracted
static_phase_error    phase    schematic, ring extracted
static_phase_error_fast_hot phase schematic, ring extracted
static_phase_error_fast_hot_high_supply phase schematic, ring extracted
reference_spur        phase    schematic, ring extracted
output_frequency      phase    schematic, ring extracted
loop_first_correction phase    schematic, ring extracted
jitter                phase    model estimate
jitter_stretch        phase    model estimate
oscillator_fom        phase    estimate from the ring extracted
range_low             range    ring extracted
range_high            range    ring extracted
band_overlap          range    ring extracted
ratios_uncovered      range    ring extracted
range_low_fast_hot    range    ring extracted
band_overlap_fast_hot range    ring extracted
range_high_slow_cold  range    ring extracted
band_overlap_slow_cold range   ring extracted
ratios_uncovered_fast_hot range ring extracted
ratios_uncovered_slow_cold range ring extracted
middle_drift          range    ring extracted
gain_at_lock          dynamics ring extracted
bandwidth             dynamics model
phase_margin          dynamics model
relock_in_band        dynamics model
relock_across_bands   dynamics model
loop_settled          dynamics schematic, ring extracted
lock_run_settled      dynamics schematic, ring extracted
model_agreement       dynamics model against schematic
power                 power    schematic, ring extracted
ring_startup          power    ring extracted
ring_startup_slow_cold power   ring extracted
bias_startup          power    schematic
bias_restart          power    schematic
bias_current          power    schematic
window_fb_late        blocks   schematic
window_fb_early       blocks   schematic
window_aligned        blocks   schematic
reset_pulse_up        blocks   schematic
reset_pulse_dn        blocks   schematic
dummy_buffer_margin   blocks   schematic
divider_count         blocks   schematic, ring extracted
divider_count_slow_cold blocks schematic, ring extracted
logic_bench           logic    controller on the model
logic_reset           logic    controller in Icarus
setup_slack           logic    routed controller
hold_slack            logic    routed controller
route_violations      logic    routed controller
band_overlap_typical  copy     ring extracted
bandwidth_typical     copy     model
'

# rows of both configurations: name, about, min, max, unit, in their order
configured=$(awk '
  function flush() { if (name != "") print name "\t" about "\t" low "\t" high "\t" unit; name = about = low = high = unit = "" }
  /^\[\[spec\]\]/ { flush(); inside = 1; next }
  /^\[/ { flush(); inside = 0; next }
  !inside { next }
  /^name = / { name = $0; sub(/^name = "/, "", name); sub(/"$/, "", name) }
  /^about = / { about = $0; sub(/^about = "/, "", about); sub(/"$/, "", about) }
  /^min = / { low = $3 }
  /^max = / { high = $3 }
  /^unit = / { unit = $0; sub(/^unit = "/, "", unit); sub(/"$/, "", unit) }
  END { flush() }' "$root/signoff/shoclk.limits.toml" "$root/signoff/shoclk.toml")
[ -n "$configured" ] || fail "no [[spec]] rows read from signoff/"

generated=$(awk -F'\t' -v rows="$rows" -v values="$values" -v table="$table" -v run="$run" '
  function fail(text) { print "datasheet_table: " text > "/dev/stderr"; failed = 1; exit 1 }
  function number(x) { return x == "" ? "" : sprintf("%.4g", x) }
  BEGIN {
    count = split(rows, line, "\n")
    for (k = 1; k <= count; k++) {
      if (line[k] == "") continue
      split(line[k], word, " ")
      source = line[k]
      sub(/^[^ ]+ +[^ ]+ +/, "", source)
      section[word[1]] = word[2]
      origin[word[1]] = source
    }
    title["phase"] = "Phase error, jitter and spur"
    title["range"] = "Frequency range"
    title["dynamics"] = "Loop dynamics"
    title["power"] = "Power and start-up"
    title["blocks"] = "Detector and divider"
    title["logic"] = "Controller"
    order = "phase range dynamics power blocks logic"

    # values by row: least, greatest and the typical corner
    while ((getline text < values) > 0) {
      sub(/\r$/, "", text)
      if (++lines == 1) continue
      if (split(text, field, ",") != 5 || field[3] !~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/)
        fail("unparsed line " lines " of " values ": " text)
      name = field[1]
      if (!(name in section)) fail("row " name " of " values " has no section in doc/datasheet_table.sh")
      value = field[3] + 0
      if (!(name in least) || value < least[name]) least[name] = value
      if (!(name in greatest) || value > greatest[name]) greatest[name] = value
      if (field[2] == "typ") {
        if (!(name in typical_low) || value < typical_low[name]) typical_low[name] = value
        if (!(name in typical_high) || value > typical_high[name]) typical_high[name] = value
      }
    }
    if (lines < 2) fail(values " has no values")

    # status by the row text of the spec table
    while ((getline text < table) > 0) {
      sub(/\r$/, "", text)
      if (text !~ /^\| / || text ~ /^\| Row \|/) continue
      split(text, cell, " \\| ")
      about = substr(cell[1], 3)
      gsub(/\\\|/, "|", about)
      status[about] = cell[8]
      sub(/ \|$/, "", status[about])
    }
  }
  {
    name = $1
    if (!(name in section)) fail("row " name " of signoff/ has no section in doc/datasheet_table.sh")
    if (section[name] == "copy") next
    # A row configured after the run is in neither file, and says so; one with values must have
    # its line in the table.
    if (!($2 in status)) {
      if (name in least) fail("row " name " has values but no line in " table)
      status[$2] = "not in this run"
    }
    limit = ""
    if ($3 != "" && $4 != "") limit = $3 " to " $4
    else if ($3 != "") limit = "at least " $3
    else if ($4 != "") limit = "at most " $4
    typical = number(typical_low[name])
    if (number(typical_high[name]) != typical) typical = typical " to " number(typical_high[name])
    text = "| " $2 " | " number(least[name]) " | " typical " | " number(greatest[name]) " | " $5 " | " limit " | " origin[name] " | " status[$2] " |"
    gsub(/\|t_fb - t_ref\|/, "\\|t_fb - t_ref\\|", text)
    body[section[name]] = body[section[name]] text "\n"
  }
  END {
    if (failed) exit 1
    print "Generated by doc/datasheet_table.sh from values.csv and table.md of `" run "`; do not edit by hand."
    print "Minimum and maximum are over the typical, slow and fast corners and, where a row names one, its crossing; typical is the typical corner, a range where the row has several values there (ratios, taps or bands). A source of schematic, ring extracted is a bench with the ring cell extracted from its layout and every other block on its schematic with wire estimates; model rows come from the loop model on block parameters measured in the same run at the same corner. Random jitter and phase noise are estimates from simulated sensitivities and device noise."
    split(order, part, " ")
    for (k = 1; k <= 6; k++) {
      if (!(part[k] in body)) continue
      print ""
      print "**" title[part[k]] "**"
      print ""
      print "| Parameter | Min | Typ | Max | Unit | Limit | Source | Status |"
      print "|---|---|---|---|---|---|---|---|"
      printf "%s", body[part[k]]
    }
  }' <<<"$configured")

{
  sed -n '1,/^<!-- characteristics start -->$/p' "$sheet"
  echo
  echo "$generated"
  echo
  sed -n '/^<!-- characteristics end -->$/,$p' "$sheet"
} > "$sheet.new"
mv "$sheet.new" "$sheet"
