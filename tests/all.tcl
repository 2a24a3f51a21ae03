# ---------------------------------------------------------------------------
# all.tcl    runs every SOAR test file under tests/
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# syntax only
if {[lindex $argv 0] eq "--syntax"} {
    set bad 0
    foreach path [concat [glob -nocomplain $root/scripts/*.tcl] [glob -nocomplain $here/*.tcl]] {
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {![info complete $text]} {
            puts "syntax: $path is incomplete"
            incr bad
        }
    }
    exit [expr {$bad > 0}]
}

source $here/harness.tcl

foreach path [lsort [glob -nocomplain $here/test_*.tcl]] {
    uplevel #0 [list source $path]
}

harness::summary
