# one corner of the routed block, on the flow's own extraction
set results $::env(RESULTS_DIR)

read_db $results/6_final.odb
read_liberty $::env(TIMING_LIBERTY)
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
# the SDC's loads and drivers come after the first annotation, which then times them wrongly
read_spef $results/6_final.spef

# every endpoint constrained, every clock reaching its registers
if { ![check_setup -verbose] } {
  error "check_setup found faults in the constraints"
}

# worst paths for the log
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

foreach side {max min} name {setup_slack_ns hold_slack_ns} {
  set slack [sta::worst_slack -$side]
  # no constrained path leaves the slack at 1e30
  if { abs($slack) > 1e3 } {
    error "no $side path is timed"
  }
  puts "$name = [format %.3f $slack]"
}

if { !$::env(TIMING_LAYOUT) } {
  exit
}

# router's rules, checked again on the final layout with its fill; the markers go under a
# category of their own, apart from the router's
set block [[[ord::get_db] getChip] getBlock]
drt::check_drc -output_file $::env(REPORTS_DIR)/final_drc.rpt -marker_name final_check
set category [$block findMarkerCategory final_check]
if { $category == "NULL" } {
  error "check_drc left no markers"
}
set violations [$category getMarkerCount]

# standard cells without fill
set cells 0
set area 0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if { [$master getType] == "CORE_SPACER" } {
    continue
  }
  incr cells
  set area [expr { $area + [$master getWidth] * [$master getHeight] }]
}
set micron [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set die [$block getDieArea]

puts "route_violations = $violations"
puts "cells = $cells"
puts "area_um2 = [format %.1f [expr { double($area) / $micron / $micron }]]"
puts "core_area_um2 = [format %.1f [expr { double([$core dx]) * [$core dy] / $micron / $micron }]]"
puts "die_area_um2 = [format %.1f [expr { double([$die dx]) * [$die dy] / $micron / $micron }]]"
