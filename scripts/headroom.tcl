# ---------------------------------------------------------------------------
# headroom.tcl    sink droop and worst HBT junction voltages
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

set text [measure::run_log]

set droop [measure::droop [measure::figures $text]]
puts [format "droop_pct = %.4f" [dict get $droop droop_pct]]
puts "largest droop in [dict get $droop at]"

set limits [measure::hbt_limits $text]
puts [format "max_vce = %.4f" [dict get $limits max_vce]]
puts [format "max_vcb = %.4f" [dict get $limits max_vcb]]
puts "worst V_CE in [dict get $limits vce_at], worst V_CB in [dict get $limits vcb_at], [dict get $limits tables] tables"
