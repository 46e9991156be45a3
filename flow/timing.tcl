# Routed sequencer timed at one library corner, as sign-off times it
set corner $::env(TIMVRA_CORNER)
set results $::env(TIMVRA_RESULTS)
set reports $::env(TIMVRA_REPORTS)

read_liberty $::env(TIMVRA_LIB)
read_db $results/6_final.odb
set ::timvra_corner $corner
set ::clock_tree_built 1
read_sdc $::env(TIMVRA_SDC)
read_spef $results/6_final.spef

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $reports/timing_$corner.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded >> $reports/timing_$corner.rpt
check_setup -verbose > $reports/check_setup_$corner.rpt

puts "setup_slack_${corner}_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_${corner}_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"

# Clock-to-output of the switch qualifiers is their budget less their slack
set worst 0
foreach port {q_samp q_amp sel_pos sel_zero sel_neg} {
  set path [lindex [find_timing_paths -to [get_ports $port] -path_delay max] 0]
  if {$path eq ""} {
    error "no timed path to $port"
  }
  set delay [expr {$budget - [get_property $path slack]}]
  puts "clock_to_output_${port}_${corner}_ns = [format %.4f $delay]"
  set worst [expr {max($worst, $delay)}]
}
puts "output_budget_${corner}_ns = $budget"
puts "clock_to_output_${corner}_ns = [format %.4f $worst]"
