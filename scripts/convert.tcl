# ---------------------------------------------------------------------------
# convert.tcl    code errors, transitions and swing of the converter
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

# Each code is read 0.45 ns after its sampling edge (clkp falling at the
# pins), late in the slave's hold phase and before the next edge.
set read_delay 0.45e-9

set figures [measure::figures [measure::run_log]]
foreach name {tvalid_ns tramp0_ns tramp1_ns} {
    if {![dict exists $figures $name]} {
        error "convert: $name is missing from the run log"
    }
    set $name [measure::number [lindex [dict get $figures $name] end] $name]
}

# The mismatch deck stops after the ramp and prints no tsine_ns.
set tsine_ns {}
if {[dict exists $figures tsine_ns]} {
    set tsine_ns [measure::number [lindex [dict get $figures tsine_ns] end] tsine_ns]
}
set table [measure::table [file join $env(SIGNOFF_DIR) convert.dat]]
set times [dict get $table time]
set end [lindex $times end]

# sampling edges after valid
set edges {}
foreach edge [measure::crossings $times [dict get $table clk] 0 fall] {
    if {$edge > ($tvalid_ns + 2) * 1e-9 && $edge + $read_delay < $end} {
        lappend edges $edge
    }
}
if {[llength $edges] < 100} {
    error "convert: only [llength $edges] sampling edges after valid"
}
set reads [lmap edge $edges {expr {$edge + $read_delay}}]
set inputs [lmap value [measure::sample $times [dict get $table vin] $edges] {expr {1e3 * $value}}]

# output lines at the read instants
set least {}
set words [lrepeat [llength $edges] {}]
for {set k 0} {$k < 7} {incr k} {
    set positive [measure::sample $times [dict get $table v(dp$k)] $reads]
    set negative [measure::sample $times [dict get $table v(dn$k)] $reads]
    foreach line [list $positive $negative] {
        set sorted [lsort -real $line]
        set swing [expr {1e3 * ([lindex $sorted end] - [lindex $sorted 0])}]
        if {$least eq "" || $swing < $least} { set least $swing }
    }
    set index 0
    foreach p $positive n $negative {
        lset words $index end+1 [expr {$p > $n}]
        incr index
    }
}

# ramp and sine windows
set windows [measure::windows $edges $inputs $words $tramp0_ns $tramp1_ns $tsine_ns]
set ramp_inputs [dict get $windows ramp_inputs]
set ramp_words  [dict get $windows ramp_words]
set ramp_errors [measure::code_errors $ramp_inputs $ramp_words]
set missing [measure::missing_codes $ramp_words]
puts "ramp: [llength $ramp_words] samples, $ramp_errors code errors, $missing codes missing"
set errors [expr {$ramp_errors + $missing}]
if {$tsine_ns ne ""} {
    set sine_words [dict get $windows sine_words]
    set sine_errors [measure::code_errors [dict get $windows sine_inputs] $sine_words]
    puts "sine: [llength $sine_words] samples, $sine_errors code errors"
    incr errors $sine_errors
}
puts "code_errors = $errors"
puts [format "out_swing_mv = %.1f" $least]

# transitions on the ramp against the end-point line
if {[catch {measure::transitions $ramp_inputs $ramp_words} levels]} {
    puts "transitions: $levels"
} else {
    set line [measure::endpoint $levels]
    puts "transitions (mV): [lmap level $levels {format %.1f $level}]"
    puts [format "trim_residual_lsb = %.4f" [dict get $line inl_lsb]]
    puts [format "ramp_offset_lsb = %.4f" [dict get $line offset_lsb]]
    puts [format "ramp_gain_error_pct = %.3f" [dict get $line gain_error_pct]]
}

# spread of the trim codes over the channels
set codes {}
for {set k 1} {$k <= 7} {incr k} {
    if {![dict exists $figures trim_code_$k]} {
        error "convert: trim_code_$k is missing from the run log"
    }
    lappend codes [measure::number [lindex [dict get $figures trim_code_$k] end] trim_code_$k]
}
set sorted [lsort -real $codes]
puts "trim_spread = [expr {[lindex $sorted end] - [lindex $sorted 0]}]"
