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

# Trimmed at the ideal levels with codes 16 16 15 16 16 16 26 and a step of
# 3 mV, so the untrimmed thresholds lie at -151.5 -101.5 -48.5 -1.5 48.5
# 98.5 118.5 (worst offset 31.5 mV, channel 7), each end 46.5 mV from them.
set ideal  {-150 -100 -50 0 50 100 150}
set c0     {-198 -148 -95 -48 2 52 72}
set c31    {-105 -55 -2 45 95 145 165}
set sar    [lrepeat 7 {1 -1 -1 -1 -1}]
lset sar 2 {-1 1 1 1 1}
lset sar 6 {1 1 -0.001 0 -1}
set figures [measure::figures [lin_text $ideal $c0 $c31 $sar]]

harness::check lin_codes       {trim::codes $figures} {16 16 15 16 16 16 26}
harness::near  lin_inl         {dict get [linearity::summarise $figures] inl_lsb} 0.0 1e-9
harness::near  lin_pretrim     {dict get [linearity::summarise $figures] offset_pretrim_mv} 31.5 1e-9
harness::near  lin_range       {dict get [linearity::summarise $figures] trim_range_mv} 46.5 1e-9

# an asymmetric DAC in channel 5, 60 mV one way and 33 mV the other, in
# both directions: the least reach is 33 mV where the mean is 46.5 mV
harness::near  lin_range_down  {dict get [linearity::summarise [measure::figures [lin_text $ideal [lreplace $c0 4 4 -11.5] [lreplace $c31 4 4 81.5] $sar]]] trim_range_mv} 33.0 1e-9
harness::near  lin_range_up    {dict get [linearity::summarise [measure::figures [lin_text $ideal [lreplace $c0 4 4 15.5] [lreplace $c31 4 4 108.5] $sar]]] trim_range_mv} 33.0 1e-9

# a trim that moves the threshold the wrong way gives a negative reach
harness::check lin_range_sign  {expr {[dict get [linearity::summarise [measure::figures [lin_text $ideal $c31 $c0 $sar]]] trim_range_mv] < 0}} 1

# a missing or garbled figure fails
harness::fails lin_missing     {linearity::summarise [measure::figures [string map {"lin_trim_4 = 0.0\n" ""} [lin_text $ideal $c0 $c31 $sar]]]}

# A code-31 threshold beyond the sweep is taken at its end, 250 mV: channel
# 4's step becomes 298/31 mV, its untrimmed threshold -4.806 mV and its
# reach down 43.194 mV. A code-0 end taken at -250 mV in channel 6 reaches
# further, so channel 1 to 5's 46.5 mV stays the least.
harness::near  lin_beyond      {dict get [linearity::summarise [measure::figures [string map {"lin_c31_4 = 0.045\n" ""} [lin_text $ideal $c0 $c31 $sar]]]] trim_range_mv} [expr {48.0 - 149.0 / 31.0}] 1e-9
harness::near  lin_beyond_low  {dict get [linearity::summarise [measure::figures [string map {"lin_c0_6 = 0.052\n" ""} [lin_text $ideal $c0 $c31 $sar]]]] trim_range_mv} 46.5 1e-9
harness::fails lin_c31_garbled {linearity::summarise [measure::figures [string map {"lin_c31_4 = 0.045" "lin_c31_4 = failed"} [lin_text $ideal $c0 $c31 $sar]]]}
harness::fails lin_garbled     {linearity::summarise [measure::figures [string map {"lin_trim_3 = -0.05" "lin_trim_3 = failed"} [lin_text $ideal $c0 $c31 $sar]]]}
harness::fails lin_twice       {linearity::summarise [measure::figures "[lin_text $ideal $c0 $c31 $sar]lin_trim_2 = 0.1\n"]}

# deck: SAR bits from the top, trim sweep before the fixed codes
set deck [linearity::deck {header.sp netlist.sp} 3.3 1.2]
harness::check lin_deck_title  {lindex [split $deck \n] 0} "SOAR linearity: power-up trim, then static transition search"
harness::check lin_deck_order  {expr {[string first "sar_1_4" $deck] < [string first "sar_1_0" $deck] && [string first "lin_trim_1" $deck] < [string first "lin_c0_1" $deck]}} 1
harness::check lin_deck_latch  {regexp {let sar_3_2 = v\(xlat_3\.mp\) - v\(xlat_3\.mn\)} $deck} 1
harness::check lin_deck_sweep  {regexp {let d5 = v\(xlat_5\.mp\) - v\(xlat_5\.mn\)} $deck} 1
