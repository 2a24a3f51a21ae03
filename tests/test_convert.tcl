# ---------------------------------------------------------------------------
# test_convert.tcl    tests of the whole-converter sample windows
# ---------------------------------------------------------------------------

source [file join $harness::root scripts measure.tcl]

# one sample a ns from 1 to 12 ns, input in mV equal to the time in ns
set edges  {}
set inputs {}
set words  {}
for {set k 1} {$k <= 12} {incr k} {
    lappend edges [expr {$k * 1e-9}]
    lappend inputs [expr {double($k)}]
    lappend words [list [expr {$k % 2}] 0 0 0 0 0 0]
}

# ramp 1.5 to 5.5 ns, sine from 1 ns after 7 ns
set split [measure::windows $edges $inputs $words 1.5 5.5 7]
harness::check windows_ramp_inputs {dict get $split ramp_inputs} {2.0 3.0 4.0 5.0}
harness::check windows_sine_inputs {dict get $split sine_inputs} {8.0 9.0 10.0 11.0 12.0}
harness::check windows_ramp_words  {lindex [dict get $split ramp_words] 1} {1 0 0 0 0 0 0}
harness::check windows_sine_words  {llength [dict get $split sine_words]} 5

# the sine starts 1 ns late whatever tsine, and the windows follow their times
harness::check windows_later_sine  {dict get [measure::windows $edges $inputs $words 1.5 5.5 9] sine_inputs} {10.0 11.0 12.0}
harness::check windows_later_ramp  {dict get [measure::windows $edges $inputs $words 3.5 6.5 9] ramp_inputs} {4.0 5.0 6.0}

# a deck without the sine
harness::check windows_no_sine     {dict get [measure::windows $edges $inputs $words 1.5 5.5 {}] sine_inputs} {}
harness::check windows_no_sine_ramp {dict get [measure::windows $edges $inputs $words 1.5 5.5 {}] ramp_inputs} {2.0 3.0 4.0 5.0}
harness::fails windows_no_sine_long {measure::windows $edges $inputs $words 0.5 1.5 {}}

# edges in ns instead of s, and windows given in s
harness::fails windows_edges_in_ns {measure::windows $inputs $inputs $words 1.5 5.5 7}
harness::fails windows_times_in_s  {measure::windows $edges $inputs $words 2e-9 5e-9 7e-9}

# swapped or overlapping windows
harness::fails windows_ramp_swapped {measure::windows $edges $inputs $words 5.5 1.5 7}
harness::fails windows_sine_in_ramp {measure::windows $edges $inputs $words 1.5 5.5 4}
harness::fails windows_sine_empty   {measure::windows $edges $inputs $words 1.5 5.5 12}

# missing and garbled inputs
harness::fails windows_short_inputs {measure::windows $edges [lrange $inputs 1 end] $words 1.5 5.5 7}
harness::fails windows_short_words  {measure::windows $edges $inputs [lrange $words 1 end] 2 5 7}
harness::fails windows_garbled_edge {measure::windows [lreplace $edges 3 3 x] $inputs $words 1.5 5.5 7}
harness::fails windows_garbled_ramp {measure::windows $edges $inputs $words 1.5 y 7}
harness::fails windows_garbled_sine {measure::windows $edges $inputs $words 1.5 5.5 z}
