# ---------------------------------------------------------------------------
# headroom.tcl    sink droop and worst HBT junction voltages
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

set text [measure::run_log]

set droop [measure::droop [measure::figures $text]]
puts [format "droop_pct = %.4f" [dict get $droop droop_pct]]
puts "largest droop in [dict get $droop at]"

set limits [measure::hbt_limits $text]
if {[dict get $limits cases] != 11} {
    error "headroom: [dict get $limits cases] cases for 11 (two clock phases at five inputs, power-down)"
}
puts [format "max_vce = %.4f" [dict get $limits max_vce]]
puts [format "max_vcb = %.4f" [dict get $limits max_vcb]]
puts "worst V_CE in [dict get $limits vce_at] ([dict get $limits vce_case])"
puts "worst V_CB in [dict get $limits vcb_at] ([dict get $limits vcb_case])"
puts "[dict get $limits tables] tables in [dict get $limits cases] cases"
