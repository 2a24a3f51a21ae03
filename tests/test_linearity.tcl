# ---------------------------------------------------------------------------
# test_linearity.tcl    tests of the trim and transition figures
# ---------------------------------------------------------------------------

source [file join $harness::root scripts linearity.tcl]

# figures of a converter with known transitions, in volts at the pins
proc lin_text {trim c15 c16 c0 c31 decisions} {
    set text ""
    foreach tag {trim c15 c16 c0 c31} {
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
set c15    {-160 -98 -53 4 50 112 145}
set c16    {-157 -95 -50 7 53 115 148}
set c0     {-210 -148 -103 -46 0 62 95}
set c31    {-110 -40 0 50 100 160 200}
set sar    [lrepeat 7 {1 -1 -1 -1 -1}]
lset sar 2 {-1 1 1 1 1}
lset sar 6 {1 1 -0.001 0 -1}
set figures [measure::figures [lin_text $ideal $c15 $c16 $c0 $c31 $sar]]

harness::check lin_codes       {linearity::codes $figures} {16 16 15 16 16 16 26}
harness::near  lin_inl         {dict get [linearity::summarise $figures] inl_lsb} 0.0 1e-9
harness::near  lin_pretrim     {dict get [linearity::summarise $figures] offset_pretrim_mv} 13.5 1e-9
# reach up of channel 4: 50 - 5.5
harness::near  lin_range       {dict get [linearity::summarise $figures] trim_range_mv} 44.5 1e-9

# the smaller reach in the other direction
harness::near  lin_range_down  {dict get [linearity::summarise [measure::figures [lin_text $ideal $c15 $c16 {-200 -148 -103 -46 0 62 95} {-100 -40 0 50 100 160 200} $sar]]] trim_range_mv} 41.5 1e-9

# a trim that moves the threshold the wrong way gives a negative reach
harness::check lin_range_sign  {expr {[dict get [linearity::summarise [measure::figures [lin_text $ideal $c15 $c16 $c31 $c0 $sar]]] trim_range_mv] < 0}} 1

# a missing or garbled figure fails
harness::fails lin_missing     {linearity::summarise [measure::figures [string map {"lin_c0_4 = -0.046\n" ""} [lin_text $ideal $c15 $c16 $c0 $c31 $sar]]]}
harness::fails lin_garbled     {linearity::summarise [measure::figures [string map {"lin_trim_3 = -0.05" "lin_trim_3 = failed"} [lin_text $ideal $c15 $c16 $c0 $c31 $sar]]]}
harness::fails lin_twice       {linearity::summarise [measure::figures "[lin_text $ideal $c15 $c16 $c0 $c31 $sar]lin_trim_2 = 0.1\n"]}

# deck: SAR bits from the top, trim sweep before the fixed codes
set deck [linearity::deck {header.sp netlist.sp} 3.3 1.2]
harness::check lin_deck_title  {lindex [split $deck \n] 0} "SOAR linearity: power-up trim, then static transition search"
harness::check lin_deck_order  {expr {[string first "sar_1_4" $deck] < [string first "sar_1_0" $deck] && [string first "lin_trim_1" $deck] < [string first "lin_c16_1" $deck]}} 1
harness::check lin_deck_code31 {regexp {alter vt7_0 dc = 1.2\nmeas|alter vt7_0 dc = 1.2\ndc} [lindex [split $deck .] end-1]} 0
