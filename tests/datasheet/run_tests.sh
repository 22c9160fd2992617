#!/usr/bin/env bash
# the datasheet's characteristics generator on signoff's values.csv and table.md
# The inputs are those of the CI run of commit 15dc47f, which predates the gain_at_lock row.
set -uo pipefail
cd "$(dirname "$0")/../.."

cases=tests/cases/datasheet
work=build/tests/datasheet
passed=0
failed=0
rm -rf "$work"
mkdir -p "$work"

pass() { passed=$((passed + 1)); }
miss() { echo "FAIL $1"; failed=$((failed + 1)); }

# generated section of a sheet made from a folder of inputs
generate() {
  local folder=$1 sheet=$2
  cp "$cases/sheet.md" "$sheet"
  bash doc/datasheet_table.sh "$folder" "test run" "$sheet"
}

section() { sed -n '/^<!-- characteristics start -->$/,/^<!-- characteristics end -->$/p' "$1"; }

# inputs that must be refused with a message naming the fault
refuses() {
  local name=$1 folder=$2 message=$3 got
  if got=$(generate "$folder" "$work/$name.md" 2>&1); then
    miss "$name: generated without a failure"
  elif ! grep -qF "$message" <<<"$got"; then
    miss "$name: message lacks '$message': $got"
  else
    pass
  fi
}

# a folder of inputs changed by a command on values.csv or table.md
variant() {
  local name=$1
  mkdir -p "$work/$name"
  cp "$cases/values.csv" "$cases/table.md" "$work/$name/"
  echo "$work/$name"
}

# known answers
if generate "$cases" "$work/known.md" > "$work/known.log" 2>&1; then
  known=$(section "$work/known.md")
  while IFS= read -r line; do
    if grep -qxF -- "$line" <<<"$known"; then pass; else miss "known: no line '$line'"; fi
  done <<'LINES'
| Loop bandwidth after trim, every ratio (model) | 1.893 | 1.893 to 2.144 | 2.266 | MHz | 1.5 to 3 | model | met on the schematic |
| Largest \|t_fb - t_ref\| over the last 20 reference cycles, every corner | 27.58 | 81.61 | 81.61 | ps | at most 100 | schematic, ring extracted | met on the schematic |
| Static phase error at lock at each tap, before trim, with mismatch |  |  |  | ps | at most 100 | schematic, ring extracted | not measured |
| Reference spur at each tap, detector-and-pump bench with the oscillator's gain | -91.77 | -86 to -83.89 | -76.32 | dBc | at most -35 | schematic, ring extracted | met on the schematic |
| Highest band at the high tap, ss, 1.14 V, -40 C | 699.8 |  | 699.8 | MHz | at least 600 | ring extracted | met on the schematic |
| Oscillator gain at the lock point of every ratio, in the band the controller chooses (tuning table) |  |  |  | MHz/V | at most 800 | ring extracted | not in this run |
LINES
  if grep -q "stale table" "$work/known.md"; then miss "known: the old section stayed"; else pass; fi
  if grep -q "Overlap of adjacent bands between the low and high taps, typical corner" "$work/known.md"; then
    miss "known: the fault's copy of a row is in the sheet"
  else
    pass
  fi
  if [ "$(sed -n '1,3p;$p' "$work/known.md")" = "$(sed -n '1,3p;$p' "$cases/sheet.md")" ]; then pass; else miss "known: text around the section changed"; fi
else
  miss "known: $(cat "$work/known.log")"
  known=""
fi

# the values in the opposite order, and with plain line ends, give the same section
folder=$(variant reversed)
{ head -n 1 "$cases/values.csv"; tail -n +2 "$cases/values.csv" | tac; } > "$folder/values.csv"
if generate "$folder" "$work/reversed.md" > /dev/null 2>&1 && [ -n "$known" ] &&
   [ "$(section "$work/reversed.md")" = "$known" ]; then pass; else miss "reversed: section differs"; fi

folder=$(variant plain)
tr -d '\r' < "$cases/values.csv" > "$folder/values.csv"
if generate "$folder" "$work/plain.md" > /dev/null 2>&1 && [ -n "$known" ] &&
   [ "$(section "$work/plain.md")" = "$known" ]; then pass; else miss "plain: section differs"; fi

# a doubled value moves the maximum
folder=$(variant doubled)
sed -i 's/^lock_corners,slow,48.1023489,/lock_corners,slow,96.2046978,/' "$folder/values.csv"
if generate "$folder" "$work/doubled.md" > /dev/null 2>&1 &&
   grep -qF '| Largest \|t_fb - t_ref\| over the last 20 reference cycles, every corner | 27.58 | 81.61 | 96.2 |' "$work/doubled.md"
then pass; else miss "doubled: the maximum did not follow the value"; fi

# faulty inputs
folder=$(variant garbled)
sed -i 's/^power,typ,3.596715479,/power,typ,3.59x,/' "$folder/values.csv"
refuses garbled "$folder" "unparsed line"

folder=$(variant short)
sed -i 's/^power,typ,3.596715479,mW,schematic/power,typ,3.596715479/' "$folder/values.csv"
refuses short "$folder" "unparsed line"

folder=$(variant unknown)
echo "mystery_row,typ,1.0,ps,schematic" >> "$folder/values.csv"
refuses unknown "$folder" "row mystery_row of"

folder=$(variant header)
sed -i '1s/.*/name,corner,value,unit,netlist/' "$folder/values.csv"
refuses header "$folder" "does not start with signoff's header"

folder=$(variant no_row)
grep -v '^| Power at 600 MHz' "$cases/table.md" > "$folder/table.md"
refuses no_row "$folder" "row power has values but no line in"

folder=$(variant no_values)
rm "$folder/values.csv"
refuses no_values "$folder" "no values at"

folder=$(variant empty_table)
: > "$folder/table.md"
refuses empty_table "$folder" "no spec table at"

cp "$cases/sheet.md" "$work/unmarked.md"
sed -i '/characteristics end/d' "$work/unmarked.md"
if got=$(bash doc/datasheet_table.sh "$cases" "test run" "$work/unmarked.md" 2>&1); then
  miss "unmarked: generated into a sheet without its end marker"
elif grep -qF "has no characteristics markers" <<<"$got"; then pass; else miss "unmarked: $got"; fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
