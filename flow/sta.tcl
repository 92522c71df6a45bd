# jamrect controller timing at one corner

read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_RESULTS)/6_final.odb
read_sdc $::env(STA_SDC)
read_spef $::env(STA_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# worst paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded > $::env(STA_REPORT)
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded >> $::env(STA_REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(STA_REPORT)

puts "setup_slack_ns = [format %.3f [worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [worst_slack -min]]"

# design-rule violators
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts "max_fanout_violations = [sta::max_fanout_violation_count]"
