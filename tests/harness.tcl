# ---------------------------------------------------------------------------
# harness.tcl    small test harness for the SOAR scripts
# ---------------------------------------------------------------------------

namespace eval harness {
    variable passed 0
    variable failed 0
    variable misses {}
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# known misses, one test name a line
proc harness::known_misses {} {
    variable root
    set path $root/tests/misses
    if {![file exists $path]} { return {} }
    set channel [open $path]
    set names {}
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend names [lindex $line 0]
    }
    close $channel
    return $names
}

# result equal to expected
proc harness::check {name script expected} {
    set code [catch {uplevel 1 $script} result]
    if {$code != 0} {
        harness::record $name 0 "error: $result"
    } else {
        harness::record $name [expr {$result eq $expected}] "got {$result}, expected {$expected}"
    }
}

# numeric result within a tolerance
proc harness::near {name script expected tolerance} {
    set code [catch {uplevel 1 $script} result]
    if {$code != 0} {
        harness::record $name 0 "error: $result"
    } elseif {![string is double -strict $result]} {
        harness::record $name 0 "got {$result}, not a number"
    } else {
        harness::record $name [expr {abs($result - $expected) <= $tolerance}] "got $result, expected $expected +/- $tolerance"
    }
}

# script must raise an error
proc harness::fails {name script} {
    set code [catch {uplevel 1 $script} result]
    harness::record $name [expr {$code != 0}] "no error, got {$result}"
}

proc harness::record {name ok detail} {
    variable passed
    variable failed
    variable misses
    if {$ok} {
        incr passed
        return
    }
    if {$name in [harness::known_misses]} {
        lappend misses $name
        puts "MISS $name: $detail"
        return
    }
    incr failed
    puts "FAIL $name: $detail"
}

proc harness::summary {} {
    variable passed
    variable failed
    variable misses
    if {[llength $misses] > 0} {
        puts "listed misses: [join $misses {, }]"
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

# scratch folder for files that a test writes
proc harness::scratch {} {
    variable root
    set path [file join $root build tests]
    file mkdir $path
    return $path
}
