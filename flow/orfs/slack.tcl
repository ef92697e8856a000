read_db $::env(SLACK_ODB)
read_liberty $::env(SLACK_LIBERTY)
read_spef $::env(SLACK_SPEF)
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]

# worst path to each endpoint, then the count as a check on the list
foreach delay {max min} {
  set count 0
  foreach path_end [find_timing_paths -path_delay $delay -group_path_count 100000 -endpoint_path_count 1] {
    puts "endpoint $delay [get_property $path_end slack] [get_full_name [$path_end pin]] [$path_end check_role]"
    incr count
  }
  puts "endpoints $delay $count"
}

# slew and capacitance limits of the Liberty and the SDC, with the real loads on the ports
puts "limit slew [sta::max_slew_violation_count] [sta::max_slew_check_slack]"
puts "limit capacitance [sta::max_capacitance_violation_count] [sta::max_capacitance_check_slack]"
