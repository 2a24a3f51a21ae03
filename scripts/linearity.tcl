# ---------------------------------------------------------------------------
# linearity.tcl    power-up trim and static transition search
# ---------------------------------------------------------------------------
# The whole bench is one DC sweep of a counter source (scripts/trim.tcl), and
# every input of the bank is a table of the counter: the pins, the trim bits
# and the weights of the fixed codes, so the bank is solved from scratch
# once.

source [file join [file dirname [file normalize [info script]]] trim.tcl]

namespace eval linearity {
    variable channels 7
    # Pins from -250 to +250 mV differential in 4 mV steps, 126 points a
    # sweep, one side of the source, which the termination halves. Each
    # threshold is found by a cubic through the four points around its
    # crossing (measure::zero_crossing). The decision at the master latch
    # saturates within about 10 mV of its threshold: on a 25 mV grid the
    # thresholds moved by up to 2 mV against a 12.5 mV grid, and by a quarter
    # of that from 12.5 mV, so 4 mV is kept for the 0.5 mV (0.01 LSB) aim.
    variable span     0.25
    variable points   126
    # A fixed code moves in as many points as a SAR bit (trim::ramp).
    # fixed codes after the trimmed sweep: 16 and 15 straddle zero trim of
    # the symmetric DAC, 0 and 31 are its ends
    variable fixed    {16 15 0 31}
    # An outer channel at code 0 or 31 can lie beyond the sweep. Its end then
    # stands in for the threshold, so the reach is a lower bound. Wider
    # sweeps leave the input range, and the bias cell lost its operating
    # point there at ss_cold.
    variable bound_mv 250.0
}

# ---------------------------------------------------------------------------
# Schedule
# ---------------------------------------------------------------------------

# Every control as a list of values, one a point of the counter, with the
# index ranges of the SAR decisions and of the sweeps. Controls: vip (one
# side of the source), up_B and dn_B (a SAR bit set and cleared), wtrim (the
# SAR code) and wC (fixed code C); the weights always add up to one.
proc linearity::schedule {} {
    variable span
    variable points
    variable fixed
    set ramp $trim::ramp
    set names [list vip wtrim]
    foreach code $fixed { lappend names w$code }
    set sar [trim::sar_schedule [trim::start $names]]
    set rows [dict get $sar rows]
    set marks [dict get $sar marks]
    set now [dict get $sar now]

    # pins down to the sweep's start, then the trimmed sweep upward
    for {set i 1} {$i <= $ramp} {incr i} {
        dict set now vip [expr {-$span * $i / $ramp}]
        lappend rows $now
    }
    set up 1
    set weight wtrim
    foreach tag [concat trim [lmap code $fixed {string cat c $code}]] {
        if {$tag ne "trim"} {
            # the code moves at the end where the last sweep stopped
            set code [string range $tag 1 end]
            for {set i 1} {$i <= $ramp} {incr i} {
                dict set now $weight [expr {1.0 - double($i) / $ramp}]
                dict set now w$code [expr {double($i) / $ramp}]
                lappend rows $now
            }
            set weight w$code
        }
        set first [llength $rows]
        for {set i 0} {$i < $points} {incr i} {
            set level [expr {-$span + 2.0 * $span * $i / ($points - 1)}]
            dict set now vip [expr {$up ? $level : -$level}]
            lappend rows $now
        }
        dict set marks $tag [list $first [expr {[llength $rows] - 1}]]
        set up [expr {!$up}]
    }

    set controls [dict create]
    foreach name [dict keys [lindex $rows 0]] {
        dict set controls $name [lmap row $rows {dict get $row $name}]
    }
    return [dict create controls $controls marks $marks count [llength $rows]]
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# The SAR trims in cal mode, reading each decision at the master latch with
# the master tracking, and the sweeps follow with cal released.
proc linearity::deck {includes vcc vdig} {
    variable channels
    variable fixed
    set plan [linearity::schedule]
    set controls [dict get $plan controls]

    set lines [list "SOAR linearity: power-up trim, then static transition search"]
    foreach path $includes { lappend lines ".include $path" }
    lappend lines \
        "Vcm cm 0 [expr {$vcc - 0.1}]" \
        "Ein in cm cm ip 1" \
        "Bip ip cm v = [trim::table [dict get $controls vip]]" \
        {*}[trim::drive_lines $controls $fixed $vdig]

    set saved [list "v(step)" "v(vinp)" "v(vinn)"]
    for {set k 1} {$k <= $channels} {incr k} {
        lappend saved "v(xlat_$k.mp)" "v(xlat_$k.mn)"
    }
    lappend lines ".control" "save [join $saved { }]" \
        {*}[trim::sar_lines [dict get $plan marks] [dict get $plan count] $vcc $vdig] \
        "resume" "let vpins = v(vinp) - v(vinn)"
    set columns [list vpins]
    for {set k 1} {$k <= $channels} {incr k} {
        lappend lines "let d$k = [trim::decision $k]"
        lappend columns d$k
    }
    lappend lines "set wr_singlescale" "set wr_vecnames" \
        "wrdata linearity.dat [join $columns { }]" ".endc" ".end"
    return [join $lines \n]\n
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# Thresholds of every sweep in mV, as lin_TAG_K, from the sweep table. A
# channel whose decision does not change sign in a sweep has no entry.
proc linearity::thresholds {table marks} {
    variable channels
    variable fixed
    set found [dict create]
    set names vpins
    for {set k 1} {$k <= $channels} {incr k} { lappend names d$k }
    foreach name $names {
        if {![dict exists $table $name]} {
            error "linearity: the sweep table has no $name"
        }
    }
    set length [llength [dict get $table vpins]]
    foreach tag [concat trim [lmap code $fixed {string cat c $code}]] {
        lassign [dict get $marks $tag] first last
        if {$last >= $length} {
            error "linearity: the sweep table ends at point [expr {$length - 1}], before $tag"
        }
        set inputs [lrange [dict get $table vpins] $first $last]
        for {set k 1} {$k <= $channels} {incr k} {
            set values [lrange [dict get $table d$k] $first $last]
            set level [measure::zero_crossing $inputs $values]
            if {$level ne ""} {
                dict set found lin_${tag}_$k [list $level]
            }
        }
    }
    return $found
}

proc linearity::value {figures name} {
    if {![dict exists $figures $name]} {
        error "linearity: $name is missing"
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        error "linearity: $name is printed [llength $values] times"
    }
    return [measure::number [lindex $values 0] $name]
}

# transitions of one sweep in mV, channel 1 first
proc linearity::levels {figures tag} {
    variable channels
    set levels {}
    for {set k 1} {$k <= $channels} {incr k} {
        lappend levels [expr {1000.0 * [linearity::value $figures lin_${tag}_$k]}]
    }
    return $levels
}

# thresholds at code 0 or 31, the sweep's end where one lies beyond it
proc linearity::bounded {figures tag end} {
    variable channels
    set levels {}
    for {set k 1} {$k <= $channels} {incr k} {
        if {[dict exists $figures lin_${tag}_$k]} {
            lappend levels [expr {1000.0 * [linearity::value $figures lin_${tag}_$k]}]
        } else {
            puts "channel $k at $tag lies beyond the sweep, taken as $end mV"
            lappend levels $end
        }
    }
    return $levels
}

# The untrimmed threshold lies halfway between codes 15 and 16, the two
# codes next to zero trim of the symmetric DAC. The reach is the smaller of
# code 31 above it and code 0 below it, a lower bound where an end was
# bounded by the sweep.
proc linearity::summarise {figures} {
    variable bound_mv
    set trimmed [linearity::levels $figures trim]
    set result [measure::endpoint $trimmed]
    dict set result codes [trim::codes $figures]

    set untrimmed {}
    set reach {}
    set lows [linearity::levels $figures c15]
    set highs [linearity::levels $figures c16]
    set bottoms [linearity::bounded $figures c0 [expr {-$bound_mv}]]
    set tops [linearity::bounded $figures c31 $bound_mv]
    foreach low $lows high $highs bottom $bottoms top $tops {
        set middle [expr {($low + $high) / 2.0}]
        lappend untrimmed $middle
        lappend reach [expr {min($top - $middle, $middle - $bottom)}]
    }
    dict set result offset_pretrim_mv [measure::worst_offset $untrimmed]
    dict set result trim_range_mv [tcl::mathfunc::min {*}$reach]
    return $result
}

# ---------------------------------------------------------------------------
# Command bench
# ---------------------------------------------------------------------------

proc linearity::main {} {
    global env
    set folder $env(SIGNOFF_DIR)
    set includes [trim::includes 0]
    file delete [file join $folder linearity.dat]
    set figures [trim::simulate $folder linearity \
        [linearity::deck $includes $env(SIGNOFF_VDD) $env(SIGNOFF_VDIG)]]
    set path [file join $folder linearity.dat]
    if {![file exists $path]} {
        error "linearity: ngspice wrote no linearity.dat"
    }
    set marks [dict get [linearity::schedule] marks]
    set figures [dict merge $figures [linearity::thresholds [measure::table $path] $marks]]
    set result [linearity::summarise $figures]
    foreach name {inl_lsb offset_pretrim_mv offset_lsb gain_error_pct trim_range_mv} {
        puts [format "%s = %.4f" $name [dict get $result $name]]
    }
    puts "trim codes [dict get $result codes]"
}

if {[info exists env(SIGNOFF_DIR)] && [file tail [info script]] eq [file tail $argv0]} {
    linearity::main
}
