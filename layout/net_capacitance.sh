#!/usr/bin/env bash
# sums the extracted wiring capacitors on each named net into a markdown table
set -euo pipefail

netlist=${1:?usage: net_capacitance.sh EXTRACTED.spice NET...}
shift
[ -s "$netlist" ] || { echo "net_capacitance: no netlist at $netlist" >&2; exit 1; }
[ $# -gt 0 ] || { echo "net_capacitance: name at least one net" >&2; exit 1; }

awk -v nets="$*" '
  function farads(text,   value, unit) {
    value = text + 0
    unit = tolower(substr(text, match(text, /[a-zA-Z]+$/)))
    if (match(text, /[a-zA-Z]+$/) == 0) return value
    if (unit ~ /^f/) return value * 1e-15
    if (unit ~ /^p/) return value * 1e-12
    if (unit ~ /^n/) return value * 1e-9
    return value
  }
  # capacitor lines only: two nodes and a value
  toupper(substr($1, 1, 1)) == "C" && NF >= 4 {
    c = farads($4)
    total[$2] += c
    total[$3] += c
    if ($3 == "vdd" || $3 == "vss") rails[$2] += c
    if ($2 == "vdd" || $2 == "vss") rails[$3] += c
    found = 1
  }
  END {
    if (!found) { print "net_capacitance: no capacitors in the netlist" > "/dev/stderr"; exit 1 }
    print "| Net | Wiring (fF) | Of it to vdd and vss (fF) |"
    print "|---|---:|---:|"
    count = split(nets, list, " ")
    for (i = 1; i <= count; i++) {
      if (!(list[i] in total)) { print "net_capacitance: no capacitor on " list[i] > "/dev/stderr"; exit 1 }
      printf "| %s | %.2f | %.2f |\n", list[i], total[list[i]] * 1e15, rails[list[i]] * 1e15
    }
  }
' "$netlist"
