# ---------------------------------------------------------------------------
# logic.tcl    reset test of soar_cal in Icarus
# ---------------------------------------------------------------------------
# Runs the Icarus testbench of soar_cal with a 6-bit power-up count and
# prints its counts. A compile error, a crash or a missing line fails.

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
file mkdir $folder
set image [file join $folder soar_cal_tb.vvp]

exec iverilog -g2012 -Wall -o $image -P soar_cal_tb.COUNT_BITS=6 \
    [file join $root tests soar_cal_tb.sv] [file join $root rtl soar_cal.sv] 2>@1
set output [exec vvp -n $image 2>@1]

# The testbench's own count lines are renamed below, so that its failures
# are not read as those of the model's bench.
foreach line [split $output \n] {
    if {![string match "*=*" $line]} { puts $line }
}

set found {}
foreach line [split $output \n] {
    if {[regexp {^(unknown_outputs|failures) = (\d+)$} [string trim $line] -> name value]} {
        dict set found $name $value
    }
}
foreach name {unknown_outputs failures} {
    if {![dict exists $found $name]} {
        puts stderr "logic: the testbench printed no $name"
        exit 1
    }
}
puts "unknown_outputs = [dict get $found unknown_outputs]"
puts "cal_failures = [dict get $found failures]"
