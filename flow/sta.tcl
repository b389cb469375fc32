# ==============================================================================
# sta.tcl  Routed logic's timing and power at one Liberty corner
# ==============================================================================

read_db      $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc     $::env(FLOW_SDC)
read_spef    $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# Timing
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 3

# Antennas and outline
check_antennas
puts "die area [ord::get_die_area]"

# Vectorless power, default input activity
report_power
