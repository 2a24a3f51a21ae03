# ---------------------------------------------------------------------------
# frontend.tcl    bandwidth and group delay of seven trimmed channels
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] trim.tcl]

namespace eval frontend {
    variable channels 7
    # AC sweep from the source, 1 GHz on the grid for the group delay
    variable sweep    {dec 20 1e8 1e11}
    variable delay_at 1e9
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# The SAR trims every channel in cal mode, as soar_cal does, in one DC sweep
# of the counter (scripts/trim.tcl), and the codes are held. With cal
# released, each channel's AC is taken with the pins at its nominal
# threshold, (k - 4) x 50 mV, where a trimmed channel balances. The source
# sees half its swing at the pins. The counter stays at its last point,
# where the bit tables hold the SAR's codes, and each AC starts its own
# operating point.
proc frontend::deck {includes vcc vdig} {
    variable channels
    variable sweep
    set sar [trim::sar_schedule [trim::start {}]]
    set rows [dict get $sar rows]
    # one point with cal released, so the sweep has a point to resume to
    lappend rows [lindex $rows end]
    set count [llength $rows]
    set controls [dict create]
    foreach name [dict keys [lindex $rows 0]] {
        dict set controls $name [lmap row $rows {dict get $row $name}]
    }

    set lines [list "SOAR front end: trimmed channels at their thresholds, AC from a 50 ohm source"]
    foreach path $includes { lappend lines ".include $path" }
    set nodes {}
    for {set k 1} {$k <= $channels} {incr k} {
        lappend nodes "v(op$k)" "v(on$k)" "v(xlat_$k.mp)" "v(xlat_$k.mn)"
    }
    # Every lone operating point of the bank needs gmin stepping, so the
    # plain Newton attempt before each AC's is skipped. The sweep's first
    # point keeps it: with the bit tables, gmin stepping alone found no
    # solution there at tt.
    lappend lines \
        "Vcm cm 0 [expr {$vcc - 0.1}]" \
        "Vip ip cm dc 0 ac 0.5" \
        "Ein in cm cm ip 1" \
        {*}[trim::drive_lines $controls {} $vdig] \
        ".control" \
        "save [join $nodes { }]" \
        {*}[trim::sar_lines [dict get $sar marks] $count $vcc $vdig] \
        "resume" \
        "delete all" \
        "alter vstep dc = [expr {$count - 1}]" \
        "option noopiter" \
        "set wr_singlescale" "set wr_vecnames"
    for {set k 1} {$k <= $channels} {incr k} {
        lappend lines \
            "alter vip dc = [format %.3f [expr {($k - 4) * 0.05}]]" \
            "ac [join $sweep { }]" \
            "let gain = mag(v(op$k) - v(on$k))" \
            "let phase = cph(v(op$k) - v(on$k))" \
            "wrdata channel_$k.dat gain phase"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# bw_ghz_K and gd_ps_K of one channel's AC table
proc frontend::channel {table k} {
    variable delay_at
    foreach name {frequency gain phase} {
        if {![dict exists $table $name]} {
            error "frontend: channel $k has no $name"
        }
    }
    set frequencies [dict get $table frequency]
    set bandwidth [measure::bandwidth $frequencies [dict get $table gain]]
    set delay [measure::group_delay $frequencies [dict get $table phase] $delay_at]
    return [dict create bw_ghz_$k [expr {$bandwidth / 1e9}] gd_ps_$k [expr {$delay * 1e12}]]
}

# ---------------------------------------------------------------------------
# Command bench
# ---------------------------------------------------------------------------

proc frontend::main {} {
    global env
    variable channels
    set folder $env(SIGNOFF_DIR)
    set includes [trim::includes 0]

    for {set k 1} {$k <= $channels} {incr k} {
        file delete [file join $folder channel_$k.dat]
    }
    set figures [trim::simulate $folder frontend \
        [frontend::deck $includes $env(SIGNOFF_VDD) $env(SIGNOFF_VDIG)]]
    set codes [trim::codes $figures]

    set found [dict create]
    for {set k 1} {$k <= $channels} {incr k} {
        set path [file join $folder channel_$k.dat]
        if {![file exists $path]} {
            error "frontend: ngspice wrote no channel_$k.dat"
        }
        dict for {name value} [frontend::channel [measure::table $path] $k] {
            dict set found $name [list $value]
        }
    }
    set summary [measure::channels $found]
    puts [format "bw_ghz = %.4f" [dict get $summary bw_ghz]]
    puts [format "gd_spread_ps = %.4f" [dict get $summary gd_spread_ps]]
    for {set k 1} {$k <= $channels} {incr k} {
        puts [format "gd_ps_%d = %.3f" $k [lindex [dict get $found gd_ps_$k] 0]]
        puts [format "bw_ghz_%d = %.3f" $k [lindex [dict get $found bw_ghz_$k] 0]]
    }
    puts "least bandwidth in channel [dict get $summary bw_channel]"
    puts "trim codes $codes"
}

if {[info exists env(SIGNOFF_DIR)] && [file tail [info script]] eq [file tail $argv0]} {
    frontend::main
}
