# ---------------------------------------------------------------------------
# flow.tcl    soar_cal through the stock flow, slack and violations
# ---------------------------------------------------------------------------

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Each corner is timed in its own openroad session with only its own
    # Liberty, as sign-off times one corner at a time.
    variable corners {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
}

# ---------------------------------------------------------------------------
# Report parsing
# ---------------------------------------------------------------------------

# A slack above 1e6 ns is the timer's infinity, which means no path was timed.
proc flow::slack {text} {
    if {![string is double -strict $text] || [string match -nocase *n* $text]} {
        error "slack '$text' is not a number"
    }
    if {abs($text) > 1e6} {
        error "slack '$text' means that no path was timed"
    }
    return [expr {double($text)}]
}

proc flow::count {text} {
    if {![regexp {^\d+$} $text]} {
        error "count '$text' is not a whole number"
    }
    return [scan $text %d]
}

# one corner's session log
proc flow::corner_report {text} {
    set items {
        setup   {worst slack max}  {^worst slack max (\S+)$}                         slack
        hold    {worst slack min}  {^worst slack min (\S+)$}                         slack
        flops   {flops }           {^flops (\S+)$}                                   count
        clocked {clocked flops}    {^clocked flops (\S+)$}                           count
        antenna {[INFO ANT-0002]}  {^\[INFO ANT-0002\] Found (\S+) net violations\.$} count
    }
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        foreach {name prefix pattern kind} $items {
            if {[string first $prefix $line] != 0} continue
            if {![regexp $pattern $line -> value]} {
                error "cannot read the line '$line'"
            }
            if {[dict exists $found $name]} {
                error "the report gives $name twice"
            }
            dict set found $name [flow::$kind $value]
        }
    }
    foreach {name prefix pattern kind} $items {
        if {![dict exists $found $name]} {
            error "the report gives no $name"
        }
    }
    if {[dict get $found flops] == 0} {
        error "the report lists no flops"
    }
    return $found
}

# The last count of detailed routing is the one left in the layout.
proc flow::route_violations {text} {
    set last {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$} $line -> value]} {
            set last [flow::count $value]
        } elseif {[string match {*DRT-0199*} $line]} {
            error "cannot read the line '$line'"
        }
    }
    if {$last eq ""} {
        error "the routing log gives no violation count"
    }
    return $last
}

# figures from the corners' reports (a dict by corner) and the routing log
# violations: detailed routing's own count plus the nets that break the
# antenna rule on the final layout, which check_antennas finds in each
# session (both read the same layout, so the larger is taken)
proc flow::figures {reports route_log} {
    if {[dict size $reports] == 0} {
        error "no corner was timed"
    }
    set setup {}
    set hold {}
    set antenna 0
    dict for {corner text} $reports {
        if {[catch {flow::corner_report $text} report]} {
            error "$corner corner: $report"
        }
        set unclocked [expr {[dict get $report flops] - [dict get $report clocked]}]
        if {$unclocked != 0} {
            error "$corner corner: $unclocked of [dict get $report flops] flops have no clock"
        }
        lappend setup [dict get $report setup]
        lappend hold  [dict get $report hold]
        set antenna [expr {max($antenna, [dict get $report antenna])}]
    }
    return [dict create \
        setup_slack_ns [tcl::mathfunc::min {*}$setup] \
        hold_slack_ns  [tcl::mathfunc::min {*}$hold] \
        violations     [expr {[flow::route_violations $route_log] + $antenna}]]
}

proc flow::read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------------------
# Flow run
# ---------------------------------------------------------------------------

proc flow::run {command log} {
    if {[catch {exec {*}$command >& $log} message]} {
        set lines [split [string trimright [flow::read_text $log]] \n]
        puts stderr [join [lrange $lines end-20 end] \n]
        error "[lindex $command 0] failed, see $log"
    }
}

proc flow::main {} {
    variable root
    variable corners
    global env

    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build flow]}]
    set folder [file normalize $folder]
    set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
    set cores [expr {[info exists env(NUM_CORES)] ? $env(NUM_CORES) : 2}]
    if {![file isfile [file join $flow_home Makefile]]} {
        error "no flow in $flow_home"
    }

    # a fresh run every time, so that no stale result is read
    foreach part {logs objects reports results} {
        file delete -force [file join $folder $part]
    }
    file mkdir $folder
    cd $folder

    # yosys-abc hangs under a long TMPDIR
    set env(TMPDIR) /tmp
    set platform [file join $flow_home platforms ihp-sg13g2]
    set results  [file join $folder results ihp-sg13g2 soar_cal base]
    set logs     [file join $folder logs ihp-sg13g2 soar_cal base]

    # through detailed routing, fill cells and extraction, without the GDS
    flow::run [list make -f [file join $flow_home Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] \
        FLOW_HOME=$flow_home WORK_HOME=$folder NUM_CORES=$cores \
        [file join $logs 6_report.log]] [file join $folder flow.log]

    foreach name {6_final.odb 6_final.spef} {
        if {![file isfile [file join $results $name]]} {
            error "the flow left no $name"
        }
    }

    set reports {}
    foreach {corner liberty} $corners {
        set env(STA_LIBERTY) [file join $platform lib $liberty]
        set env(STA_RESULTS) $results
        set env(STA_SDC)     [file join $root flow soar_cal.sdc]
        set log [file join $folder sta_$corner.log]
        flow::run [list openroad -exit -no_init -threads $cores \
            [file join $root flow soar_cal_sta.tcl]] $log
        dict set reports $corner [flow::read_text $log]
    }

    set figures [flow::figures $reports [flow::read_text [file join $logs 5_2_route.log]]]
    puts [format "setup_slack_ns = %.4f" [dict get $figures setup_slack_ns]]
    puts [format "hold_slack_ns = %.4f"  [dict get $figures hold_slack_ns]]
    puts "violations = [dict get $figures violations]"
}

if {[file tail [info script]] eq [file tail $argv0]} {
    if {[catch {flow::main} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
