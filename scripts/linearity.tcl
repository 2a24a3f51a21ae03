# ---------------------------------------------------------------------------
# linearity.tcl    power-up trim and static transition search
# ---------------------------------------------------------------------------
# The whole bench is one DC sweep of a counter source, vstep, and every input
# of the bank is a table of the counter: the pins, the trim bits and the
# weights of the fixed codes. A DC sweep starts each point from the last
# solution, where a lone operating point of the bank needs gmin stepping, so
# the bank is solved from scratch once. The sweep pauses after each SAR
# decision, because the next trim depends on it, and ngspice sets every
# device up again at each resume after an alter (about 0.5 s), so it pauses
# nowhere else.

source [file join [file dirname [file normalize [info script]]] trim.tcl]

namespace eval linearity {
    variable channels 7
    variable bits     {4 3 2 1 0}
    # Pins from -250 to +250 mV differential in 4 mV steps, 126 points a
    # sweep, one side of the source, which the termination halves. Each
    # threshold is found by a cubic through the four points around its
    # crossing (measure::zero_crossing). The decision at the master latch
    # saturates within about 10 mV of its threshold: on a 25 mV grid the
    # thresholds moved by up to 2 mV against a 12.5 mV grid, and by a quarter
    # of that from 12.5 mV, so 4 mV is kept for the 0.5 mV (0.01 LSB) aim.
    variable span     0.25
    variable points   126
    # A trim bit or fixed code moves in twelve points of 0.1 V, because the
    # DAC's bit inverters did not converge from the last solution across
    # their threshold in steps of 0.3 V, and fell back to gmin stepping.
    variable ramp     12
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
    variable bits
    variable span
    variable points
    variable ramp
    variable fixed
    set names [list vip wtrim]
    foreach bit $bits { lappend names up_$bit dn_$bit }
    foreach code $fixed { lappend names w$code }
    set now [dict create]
    foreach name $names { dict set now $name 0.0 }
    dict set now wtrim 1.0
    dict set now up_4 1.0
    set rows {}
    set marks [dict create]

    # point 0: code 16, cal on, pins at balance; decision on bit 4
    lappend rows $now
    dict set marks sar_4 0

    # each later bit is set while the one above is cleared if it decided low
    set previous 4
    foreach bit [lrange $bits 1 end] {
        for {set i 1} {$i <= $ramp} {incr i} {
            dict set now up_$bit [expr {double($i) / $ramp}]
            dict set now dn_$previous [expr {double($i) / $ramp}]
            lappend rows $now
        }
        dict set marks sar_$bit [expr {[llength $rows] - 1}]
        set previous $bit
    }
    # bit 0 cleared if it decided low; cal is released at this pause
    for {set i 1} {$i <= $ramp} {incr i} {
        dict set now dn_0 [expr {double($i) / $ramp}]
        lappend rows $now
    }
    dict set marks release [expr {[llength $rows] - 1}]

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
    foreach name $names {
        dict set controls $name [lmap row $rows {dict get $row $name}]
    }
    return [dict create controls $controls marks $marks count [llength $rows]]
}

# a control as a B-source table of the counter
proc linearity::table {values} {
    set pairs {}
    set index 0
    foreach value $values {
        lappend pairs $index [format %.6g $value]
        incr index
    }
    return "pwl(v(step), [join $pairs {, }])"
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# The SAR runs as soar_cal runs it, in cal mode on all channels at once,
# reading each decision at the master latch with the master tracking.
proc linearity::deck {includes vcc vdig} {
    variable channels
    variable bits
    variable fixed
    set plan [linearity::schedule]
    set controls [dict get $plan controls]
    set marks [dict get $plan marks]
    set count [dict get $plan count]

    set lines [list "SOAR linearity: power-up trim, then static transition search"]
    foreach path $includes { lappend lines ".include $path" }
    lappend lines \
        "Vstep step 0 0" \
        "Rstep step 0 1k" \
        "Vcm cm 0 [expr {$vcc - 0.1}]" \
        "Ein in cm cm ip 1"
    dict for {name values} $controls {
        if {$name eq "vip"} {
            lappend lines "Bip ip cm v = [linearity::table $values]"
        } else {
            lappend lines "Bc_$name c_$name 0 v = [linearity::table $values]"
        }
    }
    # trim bit B of channel K: the SAR's level under wtrim plus the fixed
    # codes that have the bit set; clr_K_B is 1 once the bit decided low
    for {set k 1} {$k <= $channels} {incr k} {
        foreach bit $bits {
            set terms [list "v(c_wtrim)*(v(c_up_$bit)-v(clr_${k}_$bit)*v(c_dn_$bit))"]
            foreach code $fixed {
                if {($code >> $bit) & 1} { lappend terms "v(c_w$code)" }
            }
            lappend lines "Vclr_${k}_$bit clr_${k}_$bit 0 dc 0" \
                "Bt${k}_$bit b${k}_$bit vss v = $vdig*([join $terms +])"
        }
    }

    set saved [list "v(step)" "v(vinp)" "v(vinn)"]
    for {set k 1} {$k <= $channels} {incr k} {
        lappend saved "v(xlat_$k.mp)" "v(xlat_$k.mn)"
    }
    lappend lines ".control" "save [join $saved { }]" \
        {*}[trim::cal_lines 1 $vcc $vdig] \
        "stop after 1" "dc vstep 0 [expr {$count - 1}] 1"
    set at 0
    foreach bit $bits {
        set mark [dict get $marks sar_$bit]
        if {$mark > $at} {
            lappend lines "step [expr {$mark - $at}]"
            set at $mark
        }
        for {set k 1} {$k <= $channels} {incr k} {
            lappend lines "let d = [trim::decision $k]"
            if {$mark == 0} {
                lappend lines "let sar_${k}_$bit = d"
            } else {
                lappend lines "let sar_${k}_$bit = d\[$mark\]"
            }
            lappend lines "print sar_${k}_$bit >> figures.log" \
                "if sar_${k}_$bit lt 0" "alter vclr_${k}_$bit dc = 1" "end"
        }
    }
    lappend lines {*}[trim::cal_lines 0 $vcc $vdig] "resume" \
        "let vpins = v(vinp) - v(vinn)"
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
