# ---------------------------------------------------------------------------
# coredelay.tcl    group delay of each core slice and their spread
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

set delays {}
for {set k 1} {$k <= 7} {incr k} {
    set path [file join $env(SIGNOFF_DIR) slice_$k.dat]
    if {![file exists $path]} {
        error "coredelay: ngspice wrote no slice_$k.dat"
    }
    set table [measure::table $path]
    foreach name {frequency phase} {
        if {![dict exists $table $name]} {
            error "coredelay: slice_$k.dat has no $name"
        }
    }
    set delay [expr {1e12 * [measure::group_delay [dict get $table frequency] [dict get $table phase] 1e9]}]
    puts [format "gd_ps_%d = %.4f" $k $delay]
    lappend delays $delay
}
puts [format "gd_spread_ps = %.4f" [measure::spread $delays]]
