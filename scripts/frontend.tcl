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

# The SAR trims every channel in cal mode, as soar_cal does, and the codes
# are held. With cal released, each channel's AC is taken with the pins at
# its nominal threshold, (k - 4) x 50 mV, where a trimmed channel balances.
# The source sees half its swing at the pins.
proc frontend::deck {includes vcc vdig} {
    variable channels
    variable sweep
    set lines [list "SOAR front end: trimmed channels at their thresholds, AC from a 50 ohm source"]
    foreach path $includes { lappend lines ".include $path" }
    set nodes {}
    for {set k 1} {$k <= $channels} {incr k} {
        lappend nodes "v(op$k)" "v(on$k)" "v(xlat_$k.mp)" "v(xlat_$k.mn)"
    }
    # Every lone operating point of the bank needs gmin stepping, so the
    # plain Newton attempt before it is skipped.
    lappend lines \
        "Vcm cm 0 [expr {$vcc - 0.1}]" \
        "Vip ip cm dc 0 ac 0.5" \
        "Ein in cm cm ip 1" \
        ".option noopiter" \
        ".control" \
        "save [join $nodes { }]" \
        {*}[trim::search $vcc $vdig] \
        {*}[trim::cal_lines 0 $vcc $vdig] \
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
    set includes [trim::includes]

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
