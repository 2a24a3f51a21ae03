# ---------------------------------------------------------------------------
# measure.tcl    SOAR measurements on simulator output
# ---------------------------------------------------------------------------

namespace eval measure {
    variable lsb_mv 50.0
}

proc measure::number {value what} {
    if {![string is double -strict $value]} {
        error "$what: '$value' is not a number"
    }
    return $value
}

# ---------------------------------------------------------------------------
# End-point line
# ---------------------------------------------------------------------------

# Transitions are differential input levels in mV, channel 1 first. Ideal
# transition k lies at (k - 4) LSB. The line runs through transitions 1 and 7.
proc measure::endpoint {levels} {
    variable lsb_mv
    if {[llength $levels] != 7} {
        error "endpoint: 7 transitions expected, got [llength $levels]"
    }
    foreach level $levels { measure::number $level endpoint }

    set first [lindex $levels 0]
    set last  [lindex $levels 6]
    set step  [expr {($last - $first) / 6.0}]
    set worst 0.0
    for {set k 0} {$k < 7} {incr k} {
        set error [expr {abs([lindex $levels $k] - ($first + $k * $step)) / $lsb_mv}]
        if {$error > $worst} { set worst $error }
    }
    return [dict create \
        inl_lsb        $worst \
        offset_lsb     [expr {($first + $last) / 2.0 / $lsb_mv}] \
        gain_error_pct [expr {100.0 * ($step / $lsb_mv - 1.0)}]]
}

# largest distance of a transition from its ideal level, in mV
proc measure::worst_offset {levels} {
    variable lsb_mv
    if {[llength $levels] != 7} {
        error "worst_offset: 7 transitions expected, got [llength $levels]"
    }
    set worst 0.0
    for {set k 0} {$k < 7} {incr k} {
        set level [measure::number [lindex $levels $k] worst_offset]
        set error [expr {abs($level - ($k - 3) * $lsb_mv)}]
        if {$error > $worst} { set worst $error }
    }
    return $worst
}

# ---------------------------------------------------------------------------
# Simulator output
# ---------------------------------------------------------------------------

# the log of the bench run that a post script follows
proc measure::run_log {} {
    global env
    set channel [open [file join $env(SIGNOFF_DIR) run.log]]
    set text [read $channel]
    close $channel
    return $text
}

# "name = value" lines, repeated names kept in order
proc measure::figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict lappend found [string tolower $name] $value
        }
    }
    return $found
}

# Junction voltages of every HBT from ngspice's "show q : vbe vbc" tables.
# V_CE is vbe - vbc, and a forward V_CB is a positive vbc. A line "case TEXT"
# names the tables that follow it, and a named case without a table fails.
proc measure::hbt_limits {text} {
    set names {}
    set tables 0
    set cases 0
    set case ""
    set case_tables 0
    set max_vce -1e9
    set max_vcb -1e9
    set vbe {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            case {
                if {$cases > 0 && $case_tables == 0} {
                    error "hbt_limits: case '$case' has no table"
                }
                set case [string trim [string range [string trim $line] 4 end]]
                set case_tables 0
                incr cases
            }
            device {
                set names [lrange $words 1 end]
                set vbe {}
                incr tables
                incr case_tables
            }
            vbe {
                set vbe [lrange $words 1 end]
                if {[llength $vbe] != [llength $names]} {
                    error "hbt_limits: vbe row has [llength $vbe] values for [llength $names] devices"
                }
            }
            vbc {
                set vbc [lrange $words 1 end]
                if {[llength $vbc] != [llength $names] || [llength $vbe] != [llength $names]} {
                    error "hbt_limits: vbc row does not match its table"
                }
                foreach name $names be $vbe bc $vbc {
                    measure::number $be "hbt_limits $name vbe"
                    measure::number $bc "hbt_limits $name vbc"
                    if {$be - $bc > $max_vce} {
                        set max_vce [expr {$be - $bc}]
                        set vce_at $name
                        set vce_case $case
                    }
                    if {$bc > $max_vcb} {
                        set max_vcb $bc
                        set vcb_at $name
                        set vcb_case $case
                    }
                }
                set vbe {}
            }
        }
    }
    if {$cases > 0 && $case_tables == 0} {
        error "hbt_limits: case '$case' has no table"
    }
    if {$tables == 0 || ![info exists vce_at]} {
        error "hbt_limits: no HBT table found"
    }
    return [dict create max_vce $max_vce max_vcb $max_vcb vce_at $vce_at vcb_at $vcb_at \
        vce_case $vce_case vcb_case $vcb_case tables $tables cases $cases]
}

# ---------------------------------------------------------------------------
# Channels of the front end
# ---------------------------------------------------------------------------

# From figures bw_ghz_K and gd_ps_K of channels 1 to 7, each printed once:
# the least bandwidth and the spread of group delay.
proc measure::channels {figures} {
    set least {}
    set delays {}
    for {set k 1} {$k <= 7} {incr k} {
        foreach name [list bw_ghz_$k gd_ps_$k] {
            if {![dict exists $figures $name]} {
                error "channels: $name is missing"
            }
            if {[llength [dict get $figures $name]] != 1} {
                error "channels: $name is printed more than once"
            }
        }
        set bw [measure::number [dict get $figures bw_ghz_$k] bw_ghz_$k]
        lappend delays [measure::number [dict get $figures gd_ps_$k] gd_ps_$k]
        if {$least eq "" || $bw < $least} {
            set least $bw
            set at $k
        }
    }
    return [dict create bw_ghz $least bw_channel $at gd_spread_ps [measure::spread $delays]]
}

# largest less smallest of a list of numbers
proc measure::spread {values} {
    if {[llength $values] < 2} {
        error "spread: [llength $values] values, at least two needed"
    }
    set numbers [lmap value $values { measure::number $value spread }]
    set sorted [lsort -real $numbers]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# Frequency in Hz at which a gain first falls to 1/sqrt(2) of its value at
# the first frequency, by linear interpolation between points.
proc measure::bandwidth {frequencies gains} {
    if {[llength $frequencies] != [llength $gains] || [llength $gains] < 2} {
        error "bandwidth: [llength $frequencies] frequencies for [llength $gains] gains"
    }
    foreach value [concat $frequencies $gains] { measure::number $value bandwidth }
    set reference [lindex $gains 0]
    if {$reference <= 0} {
        error "bandwidth: no gain at the first frequency"
    }
    set level [expr {$reference / sqrt(2.0)}]
    set found [measure::crossings $frequencies $gains $level fall]
    if {[llength $found] == 0} {
        error "bandwidth: the gain stays above -3 dB up to [lindex $frequencies end] Hz"
    }
    return [lindex $found 0]
}

# Group delay in s at a frequency of the sweep, from the slope of the
# phase in radians through its neighbours (three-point derivative, exact
# for a parabola on an uneven grid).
proc measure::group_delay {frequencies phases at} {
    if {[llength $frequencies] != [llength $phases]} {
        error "group_delay: [llength $frequencies] frequencies for [llength $phases] phases"
    }
    foreach value [concat $frequencies $phases] { measure::number $value group_delay }
    set index -1
    set i 0
    foreach frequency $frequencies {
        if {abs($frequency - $at) <= 1e-6 * $at} { set index $i }
        incr i
    }
    if {$index < 1 || $index >= [llength $frequencies] - 1} {
        error "group_delay: $at Hz is not inside the sweep"
    }
    lassign [lrange $frequencies $index-1 $index+1] f0 f1 f2
    lassign [lrange $phases $index-1 $index+1] p0 p1 p2
    set slope [expr {$p0 * ($f1 - $f2) / (($f0 - $f1) * ($f0 - $f2))
        + $p1 * (2.0 * $f1 - $f0 - $f2) / (($f1 - $f0) * ($f1 - $f2))
        + $p2 * ($f1 - $f0) / (($f2 - $f0) * ($f2 - $f1))}]
    return [expr {-$slope / (2.0 * acos(-1.0))}]
}

# ---------------------------------------------------------------------------
# Sink droop
# ---------------------------------------------------------------------------

# From figures ids_P_K_DEVICE, with P = 1 at the low end of the input range,
# 2 at mid-scale and 3 at the high end: the largest fall of a sink current
# from mid-scale, in percent.
proc measure::droop {figures} {
    set worst {}
    foreach name [lsort [dict keys $figures]] {
        if {![regexp {^ids_2_(.+)$} $name -> sink]} continue
        set values {}
        foreach point {1 2 3} {
            set key ids_${point}_$sink
            if {![dict exists $figures $key] || [llength [dict get $figures $key]] != 1} {
                error "droop: $key is missing or printed more than once"
            }
            lappend values [measure::number [dict get $figures $key] $key]
        }
        lassign $values low middle high
        if {$middle <= 0} {
            error "droop: sink $sink carries no current at mid-scale"
        }
        foreach end [list $low $high] {
            set fall [expr {100.0 * ($middle - $end) / $middle}]
            if {$worst eq "" || $fall > $worst} {
                set worst $fall
                set at $sink
            }
        }
    }
    if {$worst eq ""} {
        error "droop: no sink currents found"
    }
    return [dict create droop_pct $worst at $at]
}

# ---------------------------------------------------------------------------
# Conversion
# ---------------------------------------------------------------------------

# Columns of an ngspice wrdata file written with wr_singlescale and
# wr_vecnames, as a dict of name to list.
proc measure::table {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "table: $path has no header"
    }
    set columns [lrepeat [llength $names] {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "table: $path row $row has [llength $values] values for [llength $names] columns"
        }
        set index 0
        foreach value $values {
            measure::number $value "table $path row $row"
            lset columns $index end+1 $value
            incr index
        }
    }
    if {$row < 3} {
        error "table: $path holds no rows"
    }
    set result [dict create]
    foreach name $names column $columns {
        dict set result $name $column
    }
    return $result
}

# Times at which values cross level, by linear interpolation, on the rising
# or falling edge.
proc measure::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        error "crossings: edge must be rise or fall, not '$edge'"
    }
    set found {}
    set previous_time [lindex $times 0]
    set previous [expr {[lindex $values 0] - $level}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set here [expr {$value - $level}]
        if {($edge eq "rise" && $previous < 0 && $here >= 0)
            || ($edge eq "fall" && $previous > 0 && $here <= 0)} {
            lappend found [expr {$previous_time + ($time - $previous_time) * double($previous) / ($previous - $here)}]
        }
        set previous_time $time
        set previous $here
    }
    return $found
}

# Values interpolated at instants, which must rise and lie within the times.
proc measure::sample {times values instants} {
    set result {}
    set index 0
    set last [expr {[llength $times] - 1}]
    foreach instant $instants {
        if {$instant < [lindex $times 0] || $instant > [lindex $times end]} {
            error "sample: instant $instant lies outside the table"
        }
        while {$index < $last - 1 && [lindex $times $index+1] < $instant} {
            incr index
        }
        if {$index > 0 && [lindex $times $index] > $instant} {
            error "sample: instants must rise"
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        lappend result [expr {$t1 == $t0 ? double($v0) : $v0 + ($v1 - $v0) * double($instant - $t0) / ($t1 - $t0)}]
    }
    return $result
}

# Output code of an input in mV: the number of thresholds (k - 4) LSB below it.
proc measure::ideal_code {input} {
    variable lsb_mv
    measure::number $input ideal_code
    set code 0
    for {set k 1} {$k <= 7} {incr k} {
        if {$input > ($k - 4) * $lsb_mv} { incr code }
    }
    return $code
}

# Code of seven thermometer bits, channel 1 first, or -1 for a bubble.
proc measure::thermometer {bits} {
    if {[llength $bits] != 7} {
        error "thermometer: 7 bits expected, got [llength $bits]"
    }
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "thermometer: bit '$bit' is not 0 or 1"
        }
    }
    set code [tcl::mathop::+ {*}$bits]
    if {$bits ne [concat [lrepeat $code 1] [lrepeat [expr {7 - $code}] 0]]} {
        return -1
    }
    return $code
}

# Samples that are no thermometer code or lie more than one code from the
# ideal code of their input.
proc measure::code_errors {inputs words} {
    if {[llength $inputs] != [llength $words] || [llength $inputs] == 0} {
        error "code_errors: [llength $inputs] inputs for [llength $words] codes"
    }
    set errors 0
    foreach input $inputs bits $words {
        set code [measure::thermometer $bits]
        if {$code < 0 || abs($code - [measure::ideal_code $input]) > 1} {
            incr errors
        }
    }
    return $errors
}

# Codes 0 to 7 that never appear as a thermometer code.
proc measure::missing_codes {words} {
    set seen {}
    foreach bits $words {
        set code [measure::thermometer $bits]
        if {$code >= 0} { dict set seen $code 1 }
    }
    set missing 0
    for {set code 0} {$code <= 7} {incr code} {
        if {![dict exists $seen $code]} { incr missing }
    }
    return $missing
}

# Samples split into the ramp (tramp0 to tramp1) and the sine (from 1 ns
# after tsine). Edges are in s, the window times in ns. A deck without the
# sine gives an empty tsine and must stop within 10 ns of the ramp's end, so
# that a lost tsine cannot drop the sine unseen.
proc measure::windows {edges inputs words tramp0 tramp1 tsine} {
    if {[llength $edges] != [llength $inputs] || [llength $edges] != [llength $words]} {
        error "windows: [llength $edges] edges for [llength $inputs] inputs and [llength $words] codes"
    }
    foreach value [list $tramp0 $tramp1] { measure::number $value windows }
    if {$tramp1 <= $tramp0} {
        error "windows: ramp ends at $tramp1 ns, before its start at $tramp0 ns"
    }
    if {$tsine ne ""} {
        measure::number $tsine windows
        if {$tsine < $tramp1} {
            error "windows: sine starts at $tsine ns, within the ramp"
        }
    }
    set result [dict create ramp_inputs {} ramp_words {} sine_inputs {} sine_words {}]
    foreach edge $edges input $inputs bits $words {
        set ns [expr {1e9 * [measure::number $edge windows]}]
        if {$ns >= $tramp0 && $ns <= $tramp1} {
            dict lappend result ramp_inputs $input
            dict lappend result ramp_words $bits
        } elseif {$tsine eq "" && $ns > $tramp1 + 10} {
            error "windows: samples run on to [format %.1f $ns] ns with no sine"
        } elseif {$tsine ne "" && $ns >= $tsine + 1} {
            dict lappend result sine_inputs $input
            dict lappend result sine_words $bits
        }
    }
    if {[llength [dict get $result ramp_words]] == 0} {
        error "windows: no sample on the ramp"
    }
    if {$tsine ne "" && [llength [dict get $result sine_words]] == 0} {
        error "windows: no sample on the sine"
    }
    return $result
}

# Transition level of each channel on a rising ramp, midway between the last
# sample that reads 0 and the next, in the units of the inputs.
proc measure::transitions {inputs words} {
    if {[llength $inputs] != [llength $words] || [llength $inputs] < 2} {
        error "transitions: [llength $inputs] inputs for [llength $words] codes"
    }
    set levels {}
    for {set k 0} {$k < 7} {incr k} {
        set last -1
        set index 0
        foreach bits $words {
            if {[lindex $bits $k] == 0} { set last $index }
            incr index
        }
        if {$last < 0 || $last == [llength $words] - 1} {
            error "transitions: channel [expr {$k + 1}] does not change on the ramp"
        }
        set below [lindex $inputs $last]
        set above [lindex $inputs $last+1]
        if {$above <= $below} {
            error "transitions: the ramp does not rise at channel [expr {$k + 1}]"
        }
        lappend levels [expr {($below + $above) / 2.0}]
    }
    return $levels
}

# ---------------------------------------------------------------------------
# Sine fit
# ---------------------------------------------------------------------------

# ENOB of codes sampled from a coherent sine of a known number of cycles in
# the record: a least-squares fit of offset, cosine and sine at that
# frequency, then SINAD from the fitted amplitude against the residual.
proc measure::sine_enob {codes cycles} {
    set n [llength $codes]
    if {$n < 64} {
        error "sine_enob: $n samples, at least 64 needed"
    }
    if {![string is integer -strict $cycles] || $cycles <= 0 || 2 * $cycles >= $n} {
        error "sine_enob: $cycles cycles do not fit $n samples"
    }
    set pi [expr {acos(-1.0)}]
    # normal equations of {1, cos, sin}
    foreach name {s11 s12 s13 s22 s23 s33 b1 b2 b3} { set $name 0.0 }
    set i 0
    foreach code $codes {
        measure::number $code sine_enob
        set phase [expr {2.0 * $pi * $cycles * $i / $n}]
        set c [expr {cos($phase)}]
        set s [expr {sin($phase)}]
        set s11 [expr {$s11 + 1.0}]
        set s12 [expr {$s12 + $c}]
        set s13 [expr {$s13 + $s}]
        set s22 [expr {$s22 + $c * $c}]
        set s23 [expr {$s23 + $c * $s}]
        set s33 [expr {$s33 + $s * $s}]
        set b1 [expr {$b1 + $code}]
        set b2 [expr {$b2 + $code * $c}]
        set b3 [expr {$b3 + $code * $s}]
        incr i
    }
    set matrix [list [list $s11 $s12 $s13] [list $s12 $s22 $s23] [list $s13 $s23 $s33]]
    lassign [measure::solve3 $matrix [list $b1 $b2 $b3]] offset a b

    set residual 0.0
    set i 0
    foreach code $codes {
        set phase [expr {2.0 * $pi * $cycles * $i / $n}]
        set fit [expr {$offset + $a * cos($phase) + $b * sin($phase)}]
        set residual [expr {$residual + ($code - $fit) ** 2}]
        incr i
    }
    set noise [expr {sqrt($residual / $n)}]
    set signal [expr {hypot($a, $b) / sqrt(2.0)}]
    if {$signal <= 0.0} {
        error "sine_enob: no sine in the codes"
    }
    if {$noise <= 0.0} {
        error "sine_enob: the codes fit the sine exactly"
    }
    set sinad [expr {20.0 * log10($signal / $noise)}]
    return [expr {($sinad - 1.76) / 6.02}]
}

# 3 by 3 linear system by Cramer's rule
proc measure::solve3 {matrix rhs} {
    set det [measure::det3 $matrix]
    if {abs($det) < 1e-12} {
        error "solve3: singular system"
    }
    set result {}
    for {set column 0} {$column < 3} {incr column} {
        set replaced $matrix
        for {set row 0} {$row < 3} {incr row} {
            lset replaced $row $column [lindex $rhs $row]
        }
        lappend result [expr {[measure::det3 $replaced] / $det}]
    }
    return $result
}

proc measure::det3 {m} {
    lassign [lindex $m 0] a b c
    lassign [lindex $m 1] d e f
    lassign [lindex $m 2] g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}
