# ---------------------------------------------------------------------------
# test_linearity.tcl    tests of the trim and transition figures
# ---------------------------------------------------------------------------

source [file join $harness::root scripts linearity.tcl]

# figures of a converter with known transitions, in volts at the pins
proc lin_text {trim c0 c31 decisions} {
    set text ""
    foreach tag {trim c0 c31} {
        set k 1
        foreach level [set $tag] {
            append text "lin_${tag}_$k = [expr {$level / 1000.0}]\n"
            incr k
        }
    }
    set k 1
    foreach channel $decisions {
        foreach bit {4 3 2 1 0} decision $channel {
            append text "sar_${k}_$bit = $decision\n"
        }
        incr k
    }
    return $text
}

set ideal  {-150 -100 -50 0 50 100 150}
set c0     {-210 -148 -103 -46 0 62 95}
set c31    {-110 -40 0 50 100 160 200}
set sar    [lrepeat 7 {1 -1 -1 -1 -1}]
lset sar 2 {-1 1 1 1 1}
lset sar 6 {1 1 -0.001 0 -1}
set figures [measure::figures [lin_text $ideal $c0 $c31 $sar]]

harness::check lin_codes       {trim::codes $figures} {16 16 15 16 16 16 26}
harness::near  lin_inl         {dict get [linearity::summarise $figures] inl_lsb} 0.0 1e-9
# middles -160 -94 -51.5 2 50 111 147.5, reaches 50 54 51.5 48 50 49 52.5
harness::near  lin_pretrim     {dict get [linearity::summarise $figures] offset_pretrim_mv} 11.0 1e-9
harness::near  lin_range       {dict get [linearity::summarise $figures] trim_range_mv} 48.0 1e-9

# the worst offset and the least reach at the other end of the bank
set figures [measure::figures [lin_text $ideal [lreverse [lmap x $c31 {expr {-$x}}]] [lreverse [lmap x $c0 {expr {-$x}}]] $sar]]
harness::near  lin_pretrim_rev {dict get [linearity::summarise $figures] offset_pretrim_mv} 11.0 1e-9
harness::near  lin_range_rev   {dict get [linearity::summarise $figures] trim_range_mv} 48.0 1e-9

# a trim that moves the threshold the wrong way gives a negative reach
harness::check lin_range_sign  {expr {[dict get [linearity::summarise [measure::figures [lin_text $ideal $c31 $c0 $sar]]] trim_range_mv] < 0}} 1

# a missing or garbled figure fails
harness::fails lin_missing     {linearity::summarise [measure::figures [string map {"lin_trim_4 = 0.0\n" ""} [lin_text $ideal $c0 $c31 $sar]]]}

# a code-31 threshold beyond the sweep is taken at its end, 250 mV, so
# channel 4 reaches at least 148 mV and channel 6 sets the least, 49 mV
harness::near  lin_beyond      {dict get [linearity::summarise [measure::figures [string map {"lin_c31_4 = 0.05\n" ""} [lin_text $ideal $c0 $c31 $sar]]]] trim_range_mv} 49.0 1e-9
harness::near  lin_beyond_low  {dict get [linearity::summarise [measure::figures [string map {"lin_c0_6 = 0.062\n" ""} [lin_text $ideal $c0 $c31 $sar]]]] trim_range_mv} 48.0 1e-9
harness::fails lin_c31_garbled {linearity::summarise [measure::figures [string map {"lin_c31_4 = 0.05" "lin_c31_4 = failed"} [lin_text $ideal $c0 $c31 $sar]]]}
harness::fails lin_garbled     {linearity::summarise [measure::figures [string map {"lin_trim_3 = -0.05" "lin_trim_3 = failed"} [lin_text $ideal $c0 $c31 $sar]]]}
harness::fails lin_twice       {linearity::summarise [measure::figures "[lin_text $ideal $c0 $c31 $sar]lin_trim_2 = 0.1\n"]}

# deck: SAR bits from the top, trim sweep before the fixed codes
set deck [linearity::deck {header.sp netlist.sp} 3.3 1.2]
harness::check lin_deck_title  {lindex [split $deck \n] 0} "SOAR linearity: power-up trim, then static transition search"
harness::check lin_deck_order  {expr {[string first "sar_1_4" $deck] < [string first "sar_1_0" $deck] && [string first "lin_trim_1" $deck] < [string first "lin_c0_1" $deck]}} 1
