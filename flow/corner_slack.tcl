# ==============================================================================
# corner_slack.tcl  routed block timed at one corner
# ==============================================================================

read_db $::env(SLACK_ODB)
foreach lib $::env(SLACK_LIB) {
  read_liberty $lib
}
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------------
# extract_parasitics alone leaves the timer without wires, so the result goes
# through a SPEF file.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SLACK_RC_RULES)
write_spef $::env(SLACK_SPEF)
read_spef $::env(SLACK_SPEF)

# Outputs left open (tie cells, spare adder outputs) have no parasitics, so
# only a driver with a load counts as missing. Every input port has loads.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]

puts "parasitics begin"
foreach line [split $annotation "\n"] {
  if { ![string match " *" $line] } {
    continue
  }
  set name [string trim $line]
  set driver [get_pins -quiet $name]
  if { $driver eq "" } {
    puts "unannotated port or unknown pin: $name"
    continue
  }

  # an open output's net reads as NULL
  set net [get_nets -quiet -of_objects $driver]
  if { $net eq "" || $net eq "NULL" } {
    continue
  }
  set loads [concat \
    [get_pins -quiet -of_objects $net -filter "direction == input"] \
    [get_ports -quiet -of_objects $net -filter "direction == output"]]
  if { [llength $loads] > 0 } {
    puts "unannotated driver with [llength $loads] loads: $name"
  }
}
puts "parasitics end"

# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
