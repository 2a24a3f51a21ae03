# ---------------------------------------------------------------------------
# logic.tcl    Icarus benches of soar_cal and the SOAR model
# ---------------------------------------------------------------------------
# Runs soar_cal's own testbench and the logic bench around the model, each
# with a 6-bit power-up count, and prints their counts. A compile error, a
# crash or a missing line fails.

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
file mkdir $folder

# compile and run one bench from the root, return its output
proc run_bench {name sources} {
    global root folder
    set image [file join $folder $name.vvp]
    file delete $image
    set paths {}
    foreach source $sources { lappend paths [file join $root $source] }
    exec iverilog -g2012 -Wall -o $image -P $name.COUNT_BITS=6 {*}$paths 2>@1
    cd $root
    return [exec vvp -n $image 2>@1]
}

# name = value lines of a bench's output, each required
proc counts {bench output names} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\d+)$} [string trim $line] -> name value]} {
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            puts stderr "logic: $bench printed no $name"
            exit 1
        }
    }
    return $found
}

# the FAIL lines must agree with the count
proc check_failures {bench output failures} {
    set listed [llength [lsearch -all -regexp [split $output \n] {^FAIL }]]
    if {$listed != $failures} {
        puts stderr "logic: $bench printed $listed FAIL lines but failures = $failures"
        exit 1
    }
}

# ---------------------------------------------------------------------------
# soar_cal's own testbench
# ---------------------------------------------------------------------------
set output [run_bench soar_cal_tb {tests/soar_cal_tb.sv rtl/soar_cal.sv}]

# Its count lines are renamed below, so that its failures are not read as
# those of the model's bench.
foreach line [split $output \n] {
    if {![string match "*=*" $line]} { puts $line }
}
set cal [counts soar_cal_tb $output {unknown_outputs failures}]
check_failures soar_cal_tb $output [dict get $cal failures]

# ---------------------------------------------------------------------------
# Logic bench around the model
# ---------------------------------------------------------------------------
set output [run_bench soar_model_tb {tests/soar_model_tb.sv rtl/soar_model.sv rtl/soar_cal.sv}]
foreach line [split $output \n] {
    if {![string match "*=*" $line]} { puts $line }
}
set model [counts soar_model_tb $output {failures}]
check_failures soar_model_tb $output [dict get $model failures]

puts "unknown_outputs = [dict get $cal unknown_outputs]"
puts "cal_failures = [dict get $cal failures]"
puts "failures = [dict get $model failures]"
