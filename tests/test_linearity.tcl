# ---------------------------------------------------------------------------
# test_linearity.tcl    tests of the trim and transition figures
# ---------------------------------------------------------------------------

source [file join $harness::root scripts linearity.tcl]

# figures of a converter with known transitions, in volts at the pins
proc lin_text {trim c16 c15 c0 c31 decisions} {
    set text ""
    foreach tag {trim c16 c15 c0 c31} {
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

# untrimmed thresholds halfway between codes 15 and 16:
# -160 -94 -51.5 2 50 111 147.5
set ideal  {-150 -100 -50 0 50 100 150}
set c16    {-158 -92 -50 4 52 113 149}
set c15    {-162 -96 -53 0 48 109 146}
set c0     {-210 -148 -103 -46 0 62 95}
set c31    {-110 -40 0 50 100 160 200}
set sar    [lrepeat 7 {1 -1 -1 -1 -1}]
lset sar 2 {-1 1 1 1 1}
lset sar 6 {1 1 -0.001 0 -1}
set figures [measure::figures [lin_text $ideal $c16 $c15 $c0 $c31 $sar]]

harness::check lin_codes       {trim::codes $figures} {16 16 15 16 16 16 26}
harness::near  lin_inl         {dict get [linearity::summarise $figures] inl_lsb} 0.0 1e-9
harness::near  lin_pretrim     {dict get [linearity::summarise $figures] offset_pretrim_mv} 11.0 1e-9
# reaches up 50 54 51.5 48 50 49 52.5, down 50 54 51.5 48 50 49 52.5 but
# channel 4 down 48 and up 48: the least of either direction is 48
harness::near  lin_range       {dict get [linearity::summarise $figures] trim_range_mv} 48.0 1e-9

# an asymmetric DAC: channel 5 reaches 70 mV up and 30 mV down, so the mean
# reach (50 mV) would pass where the least reach is 30 mV, in both directions
set up [lreplace $c31 4 4 120]
set down [lreplace $c0 4 4 20]
harness::near  lin_range_up    {dict get [linearity::summarise [measure::figures [lin_text $ideal $c16 $c15 $down $up $sar]]] trim_range_mv} 30.0 1e-9
set up [lreplace $c31 4 4 80]
set down [lreplace $c0 4 4 -20]
harness::near  lin_range_down  {dict get [linearity::summarise [measure::figures [lin_text $ideal $c16 $c15 $down $up $sar]]] trim_range_mv} 30.0 1e-9

# the worst offset and the least reach at the other end of the bank
proc mirror {levels} { lreverse [lmap x $levels {expr {-$x}}] }
set figures [measure::figures [lin_text $ideal [mirror $c15] [mirror $c16] [mirror $c31] [mirror $c0] $sar]]
harness::near  lin_pretrim_rev {dict get [linearity::summarise $figures] offset_pretrim_mv} 11.0 1e-9
harness::near  lin_range_rev   {dict get [linearity::summarise $figures] trim_range_mv} 48.0 1e-9

# a trim that moves the threshold the wrong way gives a negative reach
harness::check lin_range_sign  {expr {[dict get [linearity::summarise [measure::figures [lin_text $ideal $c16 $c15 $c31 $c0 $sar]]] trim_range_mv] < 0}} 1

# a missing or garbled figure fails
harness::fails lin_missing     {linearity::summarise [measure::figures [string map {"lin_trim_4 = 0.0\n" ""} [lin_text $ideal $c16 $c15 $c0 $c31 $sar]]]}
harness::fails lin_c15_missing {linearity::summarise [measure::figures [string map {"lin_c15_4 = 0.0\n" ""} [lin_text $ideal $c16 $c15 $c0 $c31 $sar]]]}

# a code-31 threshold beyond the sweep is taken at its end, 250 mV, so
# channel 4 reaches at least 48 mV down and 248 up, and channel 6 sets the
# least, 49 mV
harness::near  lin_beyond      {dict get [linearity::summarise [measure::figures [string map {"lin_c31_4 = 0.05\n" ""} [lin_text $ideal $c16 $c15 $c0 $c31 $sar]]]] trim_range_mv} 48.0 1e-9
harness::near  lin_beyond_low  {dict get [linearity::summarise [measure::figures [string map {"lin_c0_6 = 0.062\n" ""} [lin_text $ideal $c16 $c15 $c0 $c31 $sar]]]] trim_range_mv} 48.0 1e-9
harness::fails lin_c31_garbled {linearity::summarise [measure::figures [string map {"lin_c31_4 = 0.05" "lin_c31_4 = failed"} [lin_text $ideal $c16 $c15 $c0 $c31 $sar]]]}
harness::fails lin_garbled     {linearity::summarise [measure::figures [string map {"lin_trim_3 = -0.05" "lin_trim_3 = failed"} [lin_text $ideal $c16 $c15 $c0 $c31 $sar]]]}
harness::fails lin_twice       {linearity::summarise [measure::figures "[lin_text $ideal $c16 $c15 $c0 $c31 $sar]lin_trim_2 = 0.1\n"]}

# schedule: SAR first, then the sweeps, each of 126 points, alternating in
# direction; the weights add up to one at every point
set plan [linearity::schedule]
set marks [dict get $plan marks]
set controls [dict get $plan controls]
harness::check lin_sar_start   {dict get $marks sar_4} 0
harness::check lin_sar_order   {expr {[dict get $marks sar_3] < [dict get $marks sar_0] && [dict get $marks sar_0] < [dict get $marks release] && [dict get $marks release] < [lindex [dict get $marks trim] 0]}} 1
harness::check lin_sweep_len   {lmap tag {trim c16 c15 c0 c31} {expr {[lindex [dict get $marks $tag] 1] - [lindex [dict get $marks $tag] 0] + 1}}} {126 126 126 126 126}
harness::near  lin_sweep_up    {lindex [dict get $controls vip] [lindex [dict get $marks trim] 1]} 0.25 1e-12
harness::near  lin_sweep_down  {lindex [dict get $controls vip] [lindex [dict get $marks c16] 1]} -0.25 1e-12
harness::near  lin_sweep_step  {expr {[lindex [dict get $controls vip] [expr {[lindex [dict get $marks trim] 0] + 1}]] - [lindex [dict get $controls vip] [lindex [dict get $marks trim] 0]]}} 0.004 1e-12
harness::check lin_weights     {set worst 0.0; for {set i 0} {$i < [dict get $plan count]} {incr i} { set sum 0.0; foreach name {wtrim w16 w15 w0 w31} { set sum [expr {$sum + [lindex [dict get $controls $name] $i]}] }; set worst [expr {max($worst, abs($sum - 1.0))}] }; expr {$worst < 1e-12}} 1
# code 16 during the trimmed sweep's SAR start, code 31 at the end
harness::check lin_code_ends   {list [lindex [dict get $controls up_4] 0] [lindex [dict get $controls w31] end]} {1.0 1.0}

# thresholds from a sweep table: every channel crossing 10 mV above its
# nominal level in the trimmed sweep, and no crossing of channel 7 at code 31
proc lin_table {marks count} {
    set vpins [lrepeat $count 0.0]
    set columns [dict create vpins $vpins]
    for {set k 1} {$k <= 7} {incr k} { dict set columns d$k [lrepeat $count 0.0] }
    foreach tag {trim c16 c15 c0 c31} {
        lassign [dict get $marks $tag] first last
        set up [expr {$tag in {trim c15 c31}}]
        for {set i $first} {$i <= $last} {incr i} {
            set x [expr {-0.25 + 0.004 * ($i - $first)}]
            if {!$up} { set x [expr {-$x}] }
            dict with columns { lset vpins $i $x }
            for {set k 1} {$k <= 7} {incr k} {
                set level [expr {($k - 4) * 0.05 + 0.01}]
                if {$tag eq "c31" && $k == 7} { set level 0.9 }
                set column [dict get $columns d$k]
                lset column $i [expr {0.2 * tanh(($x - $level) / 0.005)}]
                dict set columns d$k $column
            }
        }
    }
    return $columns
}
set table [lin_table $marks [dict get $plan count]]
set found [linearity::thresholds $table $marks]
harness::near  lin_table_trim  {lindex [dict get $found lin_trim_1] 0} -0.14 1e-4
harness::near  lin_table_down  {lindex [dict get $found lin_c16_7] 0} 0.16 1e-4
harness::check lin_table_none  {dict exists $found lin_c31_7} 0
harness::fails lin_table_short {linearity::thresholds [dict map {name column} $table {lrange $column 0 100}] $marks}
harness::fails lin_table_col   {linearity::thresholds [dict remove $table d3] $marks}

# deck: SAR bits from the top, read at the master latch, cal released
# before the sweeps resume
set deck [linearity::deck {header.sp netlist.sp} 3.3 1.2]
harness::check lin_deck_title  {lindex [split $deck \n] 0} "SOAR linearity: power-up trim, then static transition search"
harness::check lin_deck_order  {expr {[string first "sar_1_4" $deck] < [string first "sar_1_0" $deck] && [string first "sar_7_0" $deck] < [string first "alter vcal dc = 0" $deck] && [string first "alter vcal dc = 0" $deck] < [string first "resume" $deck]}} 1
harness::check lin_deck_latch  {regexp {let d = v\(xlat_3\.mp\) - v\(xlat_3\.mn\)} $deck} 1
harness::check lin_deck_bit    {regexp {Bt2_4 b2_4 vss v = 1.2\*\(v\(c_wtrim\)\*\(v\(c_up_4\)-v\(clr_2_4\)\*v\(c_dn_4\)\)\+v\(c_w16\)\+v\(c_w31\)\)} $deck} 1
