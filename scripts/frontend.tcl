# ---------------------------------------------------------------------------
# frontend.tcl    least bandwidth and group-delay spread of seven channels
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

set text [measure::run_log]

set summary [measure::channels [measure::figures $text]]
puts [format "bw_ghz = %.4f" [dict get $summary bw_ghz]]
puts [format "gd_spread_ps = %.4f" [dict get $summary gd_spread_ps]]
puts "least bandwidth in channel [dict get $summary bw_channel]"
