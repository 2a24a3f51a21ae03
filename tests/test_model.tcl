# ---------------------------------------------------------------------------
# test_model.tcl    tests of the SOAR real-number model
# ---------------------------------------------------------------------------

set model_build [file join $harness::root build soar_model]
file mkdir $model_build

# ---------------------------------------------------------------------------
# Logic bench
# ---------------------------------------------------------------------------
# FAIL lines and the failure count of the bench around the model
proc model_bench {} {
    global model_build
    set root  $harness::root
    set image [file join $model_build soar_model_tb.vvp]
    file delete $image
    exec iverilog -g2012 -Wall -o $image -P soar_model_tb.COUNT_BITS=6 \
        [file join $root tests soar_model_tb.sv] [file join $root rtl soar_model.sv] \
        [file join $root rtl soar_cal.sv] 2>@1
    set output [exec sh -c "cd [list $root] && vvp -n [list $image]" 2>@1]
    set lines {}
    foreach line [split $output \n] {
        if {[string match "FAIL *" $line] || [string match "failures = *" $line]} {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

harness::check model_bench {model_bench} {failures = 0}

# ---------------------------------------------------------------------------
# Run bench
# ---------------------------------------------------------------------------
set model_run [file join $model_build soar_model_run.vvp]
file delete $model_run
exec iverilog -g2012 -Wall -o $model_run [file join $harness::root bench soar_model_run.sv] \
    [file join $harness::root rtl soar_model.sv] [file join $harness::root rtl soar_cal.sv] 2>@1

# output of one run, as a dict of its name = value lines, the codes under codes
proc model_run {options} {
    global model_run model_build
    set out [file join $model_build sine.txt]
    file delete $out
    set output [exec vvp -n $model_run +out=$out {*}$options 2>@1]
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set result $name $value }
    }
    set channel [open $out]
    dict set result codes [split [string trim [read $channel]] \n]
    close $channel
    return $result
}

# code errors against an ideal quantiser of the delayed, filtered sine, with
# the typical front end (8 GHz, 33 ps at 1 GHz) and one threshold a channel
proc sine_errors {result rate cycles samples amplitude thresholds {late_ps 0}} {
    set pi     [expr {acos(-1)}]
    set period [expr {1000.0 / $rate}]
    set omega  [expr {2 * $pi * $cycles / $samples * $rate * 1e-3}]
    set tau    [expr {1000.0 / (2 * $pi * 8.0)}]
    set delay  [expr {33.0 - $tau / (1 + (2 * $pi * 1e-3 * $tau) ** 2) + $late_ps}]
    set gain   [expr {1.0 / sqrt(1 + ($omega * $tau) ** 2)}]
    set phase  [expr {atan($omega * $tau)}]
    set codes  [dict get $result codes]
    if {[llength $codes] != $samples} { error "[llength $codes] codes, expected $samples" }

    # The bench skips 16 samples after the sine starts on a falling edge.
    set errors 0
    for {set n 0} {$n < $samples} {incr n} {
        set level [expr {$amplitude * $gain * sin($omega * (($n + 17) * $period - $delay) - $phase)}]
        set ideal 0
        foreach threshold $thresholds {
            if {$level > $threshold} { incr ideal }
        }
        if {[lindex $codes $n] != $ideal} { incr errors }
    }
    return $errors
}

# Typical parameters without noise. Code 16 sits exactly on the cal-mode tie,
# so the SAR keeps 15 or 16 from the latch's previous decision, and the
# thresholds follow the codes found.
set typical [model_run {+rate_gsps=2 +samples=256 +cycles=123 +amplitude_mv=190 +noise=0}]
set thresholds {}
for {set k 1} {$k <= 7} {incr k} {
    lappend thresholds [expr {($k - 4) * 50 + ([dict get $typical code_$k] - 15.5) * 3.2}]
}
harness::check model_typical_codes {
    lmap k {1 2 3 4 5 6 7} {expr {[dict get $typical code_$k] in {15 16}}}
} {1 1 1 1 1 1 1}
harness::near  model_typical_transition_1 {dict get $typical transition_mv_1} [lindex $thresholds 0] 0.001
harness::near  model_typical_transition_7 {dict get $typical transition_mv_7} [lindex $thresholds 6] 0.001
harness::check model_sine_2gsps {sine_errors $typical 2 123 256 190 $thresholds} 0

# at 3 GS/s, where a period is not a whole number of ps
set fast [model_run {+rate_gsps=3 +samples=256 +cycles=83 +amplitude_mv=190 +noise=0}]
harness::check model_sine_3gsps {sine_errors $fast 3 83 256 190 $thresholds} 0

# twice the pure delay, and the rising edge, must show
harness::check model_sine_delay  {expr {[sine_errors $typical 2 123 256 190 $thresholds 13.4] > 0}} 1
harness::check model_sine_rising {expr {[sine_errors $typical 2 123 256 190 $thresholds 250] > 0}} 1

# unequal offsets: the SAR's codes and the trimmed transitions
set offsets [model_run [list +params=[file join $harness::root tests cases model_offsets.params] \
    +rate_gsps=2 +samples=16 +cycles=7 +amplitude_mv=190]]
harness::check model_offset_codes {lmap k {1 2 3 4 5 6 7} {dict get $offsets code_$k}} {29 24 18 14 11 7 3}
harness::near  model_offset_first {dict get $offsets transition_mv_1} -149.1 0.001
harness::near  model_offset_last  {dict get $offsets transition_mv_7} 148.75 0.001
harness::near  model_offset_carry {dict get $offsets transition_mv_3} -51.175 0.001

# wake-up from pd release, with the 16-cycle count ended
harness::near  model_wake {dict get $offsets wake_ns} 125.3 4.0

# ---------------------------------------------------------------------------
# Parameter files that must stop the model
# ---------------------------------------------------------------------------
proc model_refuses {name} {
    global model_run model_build
    set code [catch {exec vvp -n $model_run +params=[file join $harness::root tests cases $name] \
        +rate_gsps=2 +samples=16 +cycles=7 +amplitude_mv=190 +out=[file join $model_build refused.txt] 2>@1} message]
    if {$code == 0} { return "ran: $message" }
    return [lindex [regexp -inline {soar_model: [^\n]*} $message] 0]
}

harness::check model_garbled {string match "*2.5o00 is not a number" [model_refuses model_garbled.params]} 1
harness::check model_missing {string match "*gives no gd_ps_6" [model_refuses model_missing.params]} 1
