# ---------------------------------------------------------------------------
# model.tcl    model parameters from the bank, then the model
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] trim.tcl]

namespace eval model {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable channels 7
    # The DAC's slope is taken at codes 8 and 24, whose thresholds stay
    # inside the sweep for an outer channel with 60 mV of offset.
    variable slope_codes {8 24}
    # pins sweep, as in the linearity bench
    variable sweep    {-0.25 0.25 0.004}
    variable ac       {dec 10 1e8 1e11}
    # AC level of the source, which puts the same differential at the pins
    variable ac_level 0.5
    variable delay_at 1e9
    # half the differential input of the regeneration runs, in V
    variable regen_halves {2.4e-3 0.8e-3 0.27e-3 0.09e-3}
    # sine runs: rate in GS/s, coherent cycles in 1024 samples
    variable samples   1024
    variable amplitude 190
    variable runs      {enob {2 497} enob_3gs {3 331}}
}

# ---------------------------------------------------------------------------
# Bank deck
# ---------------------------------------------------------------------------

proc model::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc model::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# One DC sweep of the pins finds all seven thresholds of one state. The
# source's own level at each crossing is kept too, for the AC that follows.
proc model::sweep {tag} {
    variable channels
    variable sweep
    set lines [list "dc vip [join $sweep { }]" \
        "let vpins = v(vinp) - v(vinn)" "let vl1 = v(l1p) - v(l1n)" "let vsource = v(ip) - v(cm)"]
    for {set k 1} {$k <= $channels} {incr k} {
        lappend lines "let d$k = [trim::decision $k]"
        foreach {name vector} {pins vpins l1 vl1 source vsource} {
            lappend lines "meas dc ${name}_${tag}_$k find $vector when d$k=0 cross=1" \
                "print ${name}_${tag}_$k >> figures.log"
        }
        # kept as a variable, which outlives the sweep's plot
        lappend lines "set ${tag}_$k = \"\$&source_${tag}_$k\""
    }
    return $lines
}

# The bank's own SAR in cal mode, the tap pairs that it compared, then
# thresholds with the codes held, with the half step on, and at two more
# codes for the DAC's slope. Each channel's AC is taken with the pins at its
# trimmed threshold, where it balances, and the noise of channel 4 there.
proc model::deck {includes vcc vdig} {
    variable channels
    variable slope_codes
    variable ac
    variable ac_level
    set lines [list "SOAR model: bank parameters for the real-number model"]
    foreach path $includes { lappend lines ".include $path" }
    set nodes {v(vinp) v(vinn) v(l1p) v(l1n) v(ip) v(cm)}
    for {set k 1} {$k <= $channels} {incr k} {
        lappend nodes "v(op$k)" "v(on$k)" "v(xlat_$k.mp)" "v(xlat_$k.mn)" "v(t$k)"
    }
    lappend lines \
        "Vcm cm 0 [expr {$vcc - 0.1}]" \
        "Vip ip cm dc 0 ac $ac_level" \
        "Ein in cm cm ip 1" \
        ".option noopiter" \
        ".control" \
        "save [join [lsort -unique $nodes] { }]" \
        {*}[trim::search $vcc $vdig]
    for {set k 1} {$k <= $channels} {incr k} {
        lappend lines "let tap_$k = v(t$k) - v(t[expr {8 - $k}])" "print tap_$k >> figures.log"
    }

    # codes held
    lappend lines {*}[trim::cal_lines 0 $vcc $vdig] {*}[model::sweep trim]
    lappend lines "alter vcald dc = $vdig" {*}[model::sweep half] "alter vcald dc = 0"

    # DAC slope
    foreach code $slope_codes {
        lappend lines {*}[trim::code_lines $code $vdig] {*}[model::sweep c$code]
    }

    # AC and noise at the trimmed thresholds
    lappend lines {*}[model::restore $vdig] "set wr_singlescale" "set wr_vecnames"
    for {set k 1} {$k <= $channels} {incr k} {
        lappend lines \
            "alter vip dc = \$trim_$k" \
            "ac [join $ac { }]" \
            "let gain = mag(v(op$k) - v(on$k))" \
            "let phase = cph(v(op$k) - v(on$k))" \
            "wrdata channel_$k.dat gain phase"
    }
    lappend lines \
        "alter vip dc = \$trim_4" \
        "save all" \
        "noise v(op4, on4) vip [join $ac { }] 0" \
        "let noise_v = onoise_total" \
        "print noise_v >> figures.log" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# Sets each channel's trim bits back to the code of its own SAR.
proc model::restore {vdig} {
    variable channels
    set lines {}
    for {set k 1} {$k <= $channels} {incr k} {
        foreach bit {4 3 2 1 0} {
            lappend lines "if sar_${k}_$bit ge 0" "alter vt${k}_$bit dc = $vdig" \
                "else" "alter vt${k}_$bit dc = 0" "end"
        }
    }
    return $lines
}

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

# one printed figure
proc model::value {figures name} {
    if {![dict exists $figures $name]} {
        error "model: $name is missing"
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        error "model: $name is printed [llength $values] times"
    }
    return [measure::number [lindex $values 0] $name]
}

# Straight line through points {x y}, least squares
proc model::line {pairs} {
    set n [llength $pairs]
    if {$n < 2} {
        error "model: a line needs two points, got $n"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach pair $pairs {
        lassign $pair x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {abs($denominator) < 1e-30} {
        error "model: the points of a line share one x"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $denominator}]
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}

# Model parameters from the bank's figures, in mV at the pins. L1 maps the
# pins onto its outputs by a line through every threshold found, and the tap
# pairs that the channels compare in cal mode are referred back to the pins
# through it. The half step is how far cald lowers the trimmed threshold.
proc model::parameters {figures codes} {
    variable channels
    variable slope_codes
    set tags [concat trim half [lmap code $slope_codes {string cat c $code}]]
    set pairs {}
    foreach tag $tags {
        for {set k 1} {$k <= $channels} {incr k} {
            lappend pairs [list [model::value $figures pins_${tag}_$k] [model::value $figures l1_${tag}_$k]]
        }
    }
    lassign [model::line $pairs] gain offset
    if {$gain < 0.5 || $gain > 1.5} {
        error "model: L1 gain [format %.3f $gain] is not a follower's"
    }

    set parameters [dict create]
    for {set k 1} {$k <= $channels} {incr k} {
        set code [lindex $codes $k-1]
        set trimmed [expr {1000.0 * [model::value $figures pins_trim_$k]}]
        set knots [list $code $trimmed]
        foreach other $slope_codes {
            lappend knots $other [expr {1000.0 * [model::value $figures pins_c${other}_$k]}]
        }
        foreach {name value} [model::dac $knots] {
            dict set parameters ${name}_mv_$k $value
        }
        dict set parameters half_mv_$k [expr {$trimmed - 1000.0 * [model::value $figures pins_half_$k]}]
        dict set parameters tap_mv_$k [expr {1000.0 * ([model::value $figures tap_$k] - $offset) / $gain}]
    }
    return [dict create parameters $parameters l1_gain $gain l1_offset_mv [expr {1000.0 * $offset}]]
}

# The model's DAC is two lines, codes 0 to 15 and 16 to 31, given by their
# ends. knots holds the trimmed code and its threshold, then codes 8 and 24
# with theirs. The half that holds the trimmed code runs through it and
# through its own slope code, and the other half through the trimmed code
# and the other slope code, so the model meets all three. A trimmed code on
# a slope code takes the line through 8 and 24 for its half.
proc model::dac {knots} {
    lassign $knots code trimmed low_code low high_code high
    foreach value $knots { measure::number $value dac }
    set line {{x0 y0 x1 y1 x} {expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}}}
    if {$code <= 15} {
        set lower [expr {$code == $low_code ? [list $low_code $low $high_code $high] : [list $low_code $low $code $trimmed]}]
        set upper [list $code $trimmed $high_code $high]
    } else {
        set lower [list $low_code $low $code $trimmed]
        set upper [expr {$code == $high_code ? [list $low_code $low $high_code $high] : [list $code $trimmed $high_code $high]}]
    }
    return [list \
        thr0  [apply $line {*}$lower 0]  thr15 [apply $line {*}$lower 15] \
        thr16 [apply $line {*}$upper 16] thr31 [apply $line {*}$upper 31]]
}

# bw_ghz and gd_ps of one channel's AC table, and its gain at the first
# frequency
proc model::channel {table k} {
    variable delay_at
    foreach name {frequency gain phase} {
        if {![dict exists $table $name]} {
            error "model: channel $k has no $name"
        }
    }
    set frequencies [dict get $table frequency]
    set bandwidth [measure::bandwidth $frequencies [dict get $table gain]]
    set delay [measure::group_delay $frequencies [dict get $table phase] $delay_at]
    return [dict create bw_ghz [expr {$bandwidth / 1e9}] gd_ps [expr {$delay * 1e12}] \
        gain [lindex [dict get $table gain] 0]]
}

# parameter file of the model, one name and value a line
proc model::parameter_text {parameters} {
    set lines {}
    foreach name [lsort -dictionary [dict keys $parameters]] {
        lappend lines [format "%-16s %.6g" $name [dict get $parameters $name]]
    }
    return [join $lines \n]\n
}

# codes written by the model's run, one a line
proc model::codes_file {path count} {
    if {![file exists $path]} {
        error "model: the model wrote no $path"
    }
    set codes {}
    foreach line [split [string trim [model::read_text $path]] \n] {
        set line [string trim $line]
        if {![string is integer -strict $line] || $line < 0 || $line > 7} {
            error "model: '$line' in $path is not a code"
        }
        lappend codes $line
    }
    if {[llength $codes] != $count} {
        error "model: $path holds [llength $codes] codes, $count expected"
    }
    return $codes
}

# largest distance between two lists of transitions in mV, in LSB
proc model::agreement {model bank} {
    if {[llength $model] != 7 || [llength $bank] != 7} {
        error "model: 7 transitions each expected, got [llength $model] and [llength $bank]"
    }
    set worst 0.0
    foreach a $model b $bank {
        set difference [expr {abs([measure::number $a model] - [measure::number $b bank]) / $measure::lsb_mv}]
        if {$difference > $worst} { set worst $difference }
    }
    return $worst
}

# ---------------------------------------------------------------------------
# Regeneration
# ---------------------------------------------------------------------------

# The latch bench's own fixture (preamplifier, latch, clock at level 2),
# cut before its measurements. Its input has held +half for seven cycles
# when it flips to -half at 3.33 ns, and the edge at 3.75 ns latches it.
# Each level is resolved when the master swings 100 mV the new way within
# the half period, before the slave opens.
proc model::regen_deck {includes} {
    variable root
    variable regen_halves
    set text [model::read_text [file join $root bench latch.sp]]
    set cut [string first "* Measurements" $text]
    if {$cut < 0} {
        error "model: the latch bench has no measurement section"
    }
    set lines [lrange [split [string range $text 0 $cut-1] \n] 1 end-2]
    set found 0
    set deck [list "SOAR model: latch regeneration on the latch bench's fixture"]
    foreach path $includes { lappend deck ".include $path" }
    foreach line $lines {
        if {[regexp {^\.param half\s*=} $line]} {
            set line ".param half = [lindex $regen_halves 0]"
            incr found
        }
        if {[regexp {^\.save\s} $line]} {
            set line ".save v(xlatch.mp) v(xlatch.mn)"
        }
        lappend deck $line
    }
    if {$found != 1} {
        error "model: the latch bench sets no input level"
    }
    lappend deck ".control"
    set index 0
    foreach half $regen_halves {
        if {$index > 0} {
            lappend deck "alterparam half = $half" "reset"
        }
        lappend deck "tran 2p 4.05n 3.5n" \
            "let master = v(xlatch.mp) - v(xlatch.mn)" \
            "meas tran regen_$index trig at=3.75n targ master val=-0.1 fall=1" \
            "print regen_$index >> figures.log"
        incr index
    }
    lappend deck ".endc" ".end"
    return [join $deck \n]\n
}

# The least differential input of the ladder that the latch resolves within
# the half period, in mV. Below it the latch keeps its former decision.
# times holds the time to resolve each level in s, or "" where it never did.
# The fixture has no trim, so under mismatch its own offset can exceed
# every level. The largest level is then taken, an overestimate, and said.
proc model::regen_limit {halves times period} {
    if {[llength $halves] != [llength $times] || [llength $halves] < 2} {
        error "model: [llength $times] regeneration times for [llength $halves] levels"
    }
    set limit {}
    foreach half $halves time $times {
        set level [expr {2000.0 * [measure::number $half regen]}]
        if {$time ne "" && [measure::number $time regen] <= $period / 2.0} {
            if {$limit eq "" || $level < $limit} { set limit $level }
        }
    }
    if {$limit eq ""} {
        set limit [expr {2000.0 * [tcl::mathfunc::max {*}$halves]}]
        puts "regeneration: no level resolved against the fixture's own offset, $limit mV taken"
    }
    return $limit
}

# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

# Compiles the model's run bench once and runs it at one rate. Returns the
# figures that it printed and the codes that it wrote.
proc model::run {folder image rate cycles noise} {
    variable samples
    variable amplitude
    set out [file join $folder codes_$rate.txt]
    file delete $out
    if {[catch {exec vvp -n $image +params=[file join $folder model.params] \
            +rate_gsps=$rate +samples=$samples +cycles=$cycles +amplitude_mv=$amplitude \
            +noise=$noise +out=$out 2>@1} text]} {
        error "model: the run at $rate GS/s failed: $text"
    }
    model::write_text [file join $folder run_$rate.log] $text\n
    return [list [measure::figures $text] [model::codes_file $out $samples]]
}

# ---------------------------------------------------------------------------
# Command bench
# ---------------------------------------------------------------------------

proc model::main {} {
    global env
    variable root
    variable channels
    variable regen_halves
    variable runs
    variable ac_level
    set folder $env(SIGNOFF_DIR)
    set vcc $env(SIGNOFF_VDD)
    set vdig $env(SIGNOFF_VDIG)

    # bank: SAR, thresholds, AC and noise
    for {set k 1} {$k <= $channels} {incr k} {
        file delete [file join $folder channel_$k.dat]
    }
    set figures [trim::simulate $folder model_bank [model::deck [trim::includes] $vcc $vdig]]
    set codes [trim::codes $figures]
    set found [model::parameters $figures $codes]
    set parameters [dict get $found parameters]
    for {set k 1} {$k <= $channels} {incr k} {
        set path [file join $folder channel_$k.dat]
        if {![file exists $path]} {
            error "model: ngspice wrote no channel_$k.dat"
        }
        set channel [model::channel [measure::table $path] $k]
        dict set parameters bw_ghz_$k [dict get $channel bw_ghz]
        dict set parameters gd_ps_$k [dict get $channel gd_ps]
        if {$k == 4} { set gain [expr {[dict get $channel gain] / $ac_level}] }
    }
    # Output noise of channel 4 over the sweep, referred to the pins by its
    # gain at the first frequency, per volt at the pins. An estimate: ngspice's devices are silent
    # in transient, and the latch's own noise bandwidth is not modelled.
    dict set parameters noise_mv [expr {1000.0 * [model::value $figures noise_v] / $gain}]

    # latch
    set latch [trim::simulate $folder model_latch \
        [model::regen_deck [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]] {regen_*}]
    set times [lmap index [lsearch -all $regen_halves *] {
        expr {[dict exists $latch regen_$index] ? [model::value $latch regen_$index] : ""}
    }]
    dict set parameters regen_mv [model::regen_limit $regen_halves $times 0.5e-9]
    model::write_text [file join $folder model.params] [model::parameter_text $parameters]

    # model: trim and static search, then a sine at each rate
    set image [file join $folder soar_model_run.vvp]
    exec iverilog -g2012 -o $image [file join $root bench soar_model_run.sv] \
        [file join $root rtl soar_model.sv] [file join $root rtl soar_cal.sv] 2>@1
    set bank [lmap k {1 2 3 4 5 6 7} { expr {1000.0 * [model::value $figures pins_trim_$k]} }]
    foreach {name run} $runs {
        lassign $run rate cycles
        lassign [model::run $folder $image $rate $cycles 1] printed words
        dict set result $name [measure::sine_enob $words $cycles]
        if {$rate == 2} {
            set modelled [lmap k {1 2 3 4 5 6 7} { model::value $printed transition_mv_$k }]
            set model_codes [lmap k {1 2 3 4 5 6 7} { model::value $printed code_$k }]
        }
    }
    dict set result agreement_lsb [model::agreement $modelled $bank]

    puts [format "enob = %.4f" [dict get $result enob]]
    puts [format "enob_3gs = %.4f" [dict get $result enob_3gs]]
    puts [format "agreement_lsb = %.4f" [dict get $result agreement_lsb]]
    puts "bank trim codes $codes, model trim codes $model_codes"
    puts "bank transitions (mV) [lmap value $bank {format %.2f $value}]"
    puts "model transitions (mV) [lmap value $modelled {format %.2f $value}]"
    puts [format "L1 gain %.4f, offset %.2f mV; noise %.3f mV rms (estimate), regeneration limit %.2f mV" \
        [dict get $found l1_gain] [dict get $found l1_offset_mv] [dict get $parameters noise_mv] \
        [dict get $parameters regen_mv]]
}

if {[info exists env(SIGNOFF_DIR)] && [file tail [info script]] eq [file tail $argv0]} {
    model::main
}
