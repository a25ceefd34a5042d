# Trim register route check

read_db $::env(FLOW_ODB)
set block [ord::get_db_block]

# Check the final layout with the router's rule engine
drt::check_drc -output_file $::env(FLOW_DRC_REPORT)
set markers 0
foreach category [$block getMarkerCategories] {
  incr markers [$category getMarkerCount]
}
puts "figure drc_markers $markers"

# Check antennas on the routed wires
set antennas [check_antennas -report_file $::env(FLOW_ANTENNA_REPORT)]
puts "figure antenna_nets $antennas"

# Count signal nets with pins but no wire
set unrouted 0
foreach net [$block getNets] {
  if { [$net getSigType] ne "SIGNAL" } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins > 1 && [$net getWire] eq "NULL" } {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
puts "figure unrouted_nets $unrouted"
