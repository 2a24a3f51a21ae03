# ---------------------------------------------------------------------------
# soar_cal_sta.tcl    routed soar_cal timed at one corner
# ---------------------------------------------------------------------------
# Run by scripts/flow.tcl in openroad, once a corner. Each corner has its own
# session, so that no latency mixes the slow and fast libraries.

read_liberty $::env(STA_LIBERTY)
read_db      $::env(STA_RESULTS)/6_final.odb
read_sdc     $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(STA_RESULTS)/6_final.spef

# slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# flops that no clock reaches
set flops   [all_registers -edge_triggered -cells]
set clocked [all_registers -edge_triggered -cells -clock [all_clocks]]
puts "flops [llength $flops]"
puts "clocked flops [llength $clocked]"

# antenna rule on the final layout
check_antennas

# worst paths, for the log
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
