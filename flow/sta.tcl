# Trim register timing at one corner

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Read the flow's one extraction
# OpenRCX writes a single SPEF at its first model corner, and it is used at
# both Liberty corners.
read_spef $::env(FLOW_SPEF)
set_cmd_units -time ns

# Derate every delay by 5% against the check
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# Count endpoints and clocks that the constraints leave out
sta::redirect_string_begin
check_setup -verbose
set problems [sta::redirect_string_end]
set unchecked 0
foreach line [split $problems "\n"] {
  if { [string trim $line] ne "" } {
    puts "unchecked: $line"
    incr unchecked
  }
}
puts "figure unchecked_lines $unchecked"

# Report the worst paths for the log
report_checks -path_delay max -group_path_count 2 -digits 3
report_checks -path_delay min -group_path_count 2 -digits 3

puts "figure setup_ns [format %.4f [worst_slack -max]]"
puts "figure hold_ns [format %.4f [worst_slack -min]]"
