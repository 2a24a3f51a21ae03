# ---------------------------------------------------------------------------
# test_trim.tcl    tests of the shared trim search
# ---------------------------------------------------------------------------

source [file join $harness::root scripts trim.tcl]

# decisions of a SAR, channel 1 first, bit 4 first
proc sar_text {decisions} {
    set text ""
    set k 1
    foreach channel $decisions {
        foreach bit {4 3 2 1 0} decision $channel {
            append text "sar_${k}_$bit = $decision\n"
        }
        incr k
    }
    return $text
}

# A bit is kept where mp is at or above mn, so a negated zero keeps it too.
# Codes differ in both orders, so a swapped bit order or sign shows.
set sar [lrepeat 7 {0.011 -0.18 -0.15 -0.09 -0.04}]
lset sar 2 {-0.02 0.1 0.1 0.1 0.1}
lset sar 6 {0.1 0.1 -0.001 0 -0.1}
lset sar 4 {-0.1 -0.1 -0.1 -0.1 0.1}
harness::check trim_codes       {trim::codes [measure::figures [sar_text $sar]]} {16 16 15 16 1 16 26}
harness::check trim_codes_sign  {trim::codes [measure::figures [sar_text [lmap c $sar {lmap d $c {expr {-$d}}}]]]} {15 15 16 15 30 15 7}
harness::fails trim_missing     {trim::codes [measure::figures [string map {"sar_5_2 = -0.1\n" ""} [sar_text $sar]]]}
harness::fails trim_garbled     {trim::codes [measure::figures [string map {"sar_3_0 = 0.1" "sar_3_0 = failed"} [sar_text $sar]]]}
harness::fails trim_twice       {trim::codes [measure::figures "[sar_text $sar]sar_1_4 = 0.2\n"]}

# code lines
harness::check trim_code_26     {lrange [trim::code_lines 26 1.2] 0 4} {{alter vt1_4 dc = 1.2} {alter vt1_3 dc = 1.2} {alter vt1_2 dc = 0} {alter vt1_1 dc = 1.2} {alter vt1_0 dc = 0}}
harness::check trim_code_each   {lindex [trim::code_lines {0 0 0 0 0 0 1} 1.2] end} {alter vt7_0 dc = 1.2}
harness::fails trim_code_range  {trim::code_lines 32 1.2}
harness::fails trim_code_count  {trim::code_lines {1 2 3} 1.2}

# the search: cal mode with its half step, code 16 first, one operating
# point a bit from the top, the decision at the master latch
set search [trim::search 3.3 1.2]
harness::check trim_cal         {lrange $search 0 2} {{alter vcal dc = 3.3} {alter vcalb dc = 0} {alter vcald dc = 1.2}}
harness::check trim_start       {lsearch -inline -all $search {alter vt4_* dc = 1.2}} {{alter vt4_4 dc = 1.2} {alter vt4_3 dc = 1.2} {alter vt4_2 dc = 1.2} {alter vt4_1 dc = 1.2} {alter vt4_0 dc = 1.2}}
harness::check trim_ops         {llength [lsearch -all $search op]} 5
harness::check trim_order       {expr {[lsearch $search "let sar_1_4 = *"] < [lsearch $search "let sar_1_3 = *"]}} 1
harness::check trim_master      {lsearch -inline $search "let sar_2_1 = *"} {let sar_2_1 = v(xlat_2.mp) - v(xlat_2.mn)}
harness::check trim_clear       {lrange $search [lsearch $search "if sar_5_2 lt 0"] [expr {[lsearch $search "if sar_5_2 lt 0"] + 2}]} {{if sar_5_2 lt 0} {alter vt5_2 dc = 0} end}

# a measure that a deck expects to fail passes, any other error does not
set folder [harness::scratch]
set deck "measure test\nV1 a 0 0\nR1 a 0 1k\n.control\ndc v1 0 1 0.5\nmeas dc beyond_1 find v(a) when v(a)=5 cross=1\nlet level = v(a)\[2\]\nprint level >> figures.log\n.endc\n.end\n"
harness::near  trim_may_fail    {dict get [trim::simulate $folder probe $deck {beyond_*}] level} 1.0 1e-9
harness::fails trim_measure     {trim::simulate $folder probe $deck}
harness::fails trim_other       {trim::simulate $folder probe $deck {other_*}}
harness::fails trim_no_figures  {trim::simulate $folder probe [string map {{print level >> figures.log} {print level}} $deck] {beyond_*}}
