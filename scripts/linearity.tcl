# ---------------------------------------------------------------------------
# linearity.tcl    power-up trim and static transition search
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] trim.tcl]

namespace eval linearity {
    variable channels 7
    variable bits     {4 3 2 1 0}
    # Input sweep of one side of the source, which the termination halves:
    # +/-250 mV differential at the pins in steps of 4 mV. Each threshold is
    # read at the master latch and interpolated between steps; at tt without
    # mismatch a 1 mV sweep moved the converter offset by 0.0003 LSB.
    variable sweep    {-0.25 0.25 0.004}
    # An outer channel at code 0 or 31 can lie beyond this sweep. Its end
    # then stands in for the threshold, and the reach comes from it. Wider
    # sweeps leave the input range, and the bias cell lost its operating point
    # there at ss_cold.
    variable bound_mv 250.0
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

proc linearity::set_code {code vdig} {
    variable bits
    variable channels
    set lines {}
    for {set k 1} {$k <= $channels} {incr k} {
        foreach bit $bits {
            set level [expr {($code >> $bit) & 1 ? $vdig : 0}]
            lappend lines "alter vt${k}_$bit dc = $level"
        }
    }
    return $lines
}

proc linearity::sweep {tag range} {
    variable channels
    set lines [list "dc vip [join $range { }]" "let vpins = v(vinp) - v(vinn)"]
    for {set k 1} {$k <= $channels} {incr k} {
        lappend lines "let d$k = [trim::decision $k]"
        lappend lines "meas dc lin_${tag}_$k find vpins when d$k=0 cross=1" \
            "print lin_${tag}_$k >> figures.log"
    }
    return $lines
}

# The SAR runs in cal mode on all channels at once. A bit is kept while the
# channel's decision (op above on) still says that its threshold is low.
proc linearity::deck {includes vcc vdig} {
    variable bits
    variable channels
    variable sweep
    set lines [list "SOAR linearity: power-up trim, then static transition search"]
    foreach path $includes { lappend lines ".include $path" }
    lappend lines \
        "Vcm cm 0 [expr {$vcc - 0.1}]" \
        "Vip ip cm dc 0" \
        "Ein in cm cm ip 1" \
        ".control" \
        "alter vcal dc = $vcc" "alter vcalb dc = 0" "alter vcald dc = $vdig"
    lappend lines {*}[linearity::set_code 0 $vdig]
    foreach bit $bits {
        for {set k 1} {$k <= $channels} {incr k} {
            lappend lines "alter vt${k}_$bit dc = $vdig"
        }
        lappend lines "op"
        for {set k 1} {$k <= $channels} {incr k} {
            lappend lines "let sar_${k}_$bit = [trim::decision $k]" "print sar_${k}_$bit >> figures.log" \
                "if sar_${k}_$bit lt 0" "alter vt${k}_$bit dc = 0" "end"
        }
    }
    lappend lines "alter vcal dc = 0" "alter vcalb dc = $vcc" "alter vcald dc = 0"
    lappend lines {*}[linearity::sweep trim $sweep]
    foreach code {0 31} {
        lappend lines {*}[linearity::set_code $code $vdig]
        lappend lines {*}[linearity::sweep c$code $sweep]
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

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

proc linearity::summarise {figures} {
    variable channels
    variable bound_mv
    set trimmed [linearity::levels $figures trim]
    set result [measure::endpoint $trimmed]
    set codes [trim::codes $figures]
    dict set result codes $codes

    # Zero trim of the symmetric DAC lies halfway between codes 15 and 16.
    # The untrimmed threshold is taken from the trimmed one, less the
    # channel's trim code from there in steps of its mean step between codes
    # 0 and 31, so an end that reaches further than the other shows as a
    # shorter reach the other way. The reach is the smaller of code 31 above
    # it and code 0 below it. An end that lies beyond the sweep is taken at
    # the sweep's end.
    set untrimmed {}
    set reach {}
    set bottoms [linearity::bounded $figures c0 [expr {-$bound_mv}]]
    set tops [linearity::bounded $figures c31 $bound_mv]
    foreach level $trimmed code $codes bottom $bottoms top $tops {
        set step [expr {($top - $bottom) / 31.0}]
        set middle [expr {$level - ($code - 15.5) * $step}]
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
    set includes [trim::includes]
    # A threshold at code 0 or 31 may lie beyond the sweep.
    set figures [trim::simulate $folder linearity \
        [linearity::deck $includes $env(SIGNOFF_VDD) $env(SIGNOFF_VDIG)] {lin_c0_* lin_c31_*}]
    set result [linearity::summarise $figures]
    foreach name {inl_lsb offset_pretrim_mv offset_lsb gain_error_pct trim_range_mv} {
        puts [format "%s = %.4f" $name [dict get $result $name]]
    }
    puts "trim codes [dict get $result codes]"
}

if {[info exists env(SIGNOFF_DIR)] && [file tail [info script]] eq [file tail $argv0]} {
    linearity::main
}
