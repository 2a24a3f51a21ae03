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

# the SAR schedule: code 16 first, each bit set in ramp steps while the one
# above is cleared where it decided low, the decisions from the top
set sar [trim::sar_schedule [trim::start {}]]
set rows [dict get $sar rows]
set marks [dict get $sar marks]
set ramp $trim::ramp
harness::check trim_first       {dict get [lindex $rows 0] up_4} 1.0
harness::check trim_first_rest  {lmap b {3 2 1 0} {dict get [lindex $rows 0] up_$b}} {0.0 0.0 0.0 0.0}
harness::check trim_marks       {lmap b {4 3 2 1 0} {dict get $marks sar_$b}} [list 0 $ramp [expr {2 * $ramp}] [expr {3 * $ramp}] [expr {4 * $ramp}]]
harness::check trim_release     {dict get $marks release} [expr {5 * $ramp}]
harness::near  trim_ramp        {dict get [lindex $rows 1] up_3} [expr {1.0 / $ramp}] 1e-12
harness::near  trim_clear       {dict get [lindex $rows 1] dn_4} [expr {1.0 / $ramp}] 1e-12
harness::check trim_set_at_mark {list [dict get [lindex $rows [dict get $marks sar_2]] up_2] [dict get [lindex $rows [dict get $marks sar_2]] dn_3] [dict get [lindex $rows [dict get $marks sar_2]] dn_2]} {1.0 1.0 0.0}
# steps of at most 0.1 V of a 1.2 V bit
harness::check trim_ramp_step   {expr {1.2 / $ramp <= 0.1 + 1e-12}} 1

# drive lines: the bit of a channel from the SAR, fixed code 16 with it
set drive [trim::drive_lines [dict create vip {0 0} wtrim {1 1} up_4 {1 1} dn_4 {0 1} w16 {0 0}] {16} 1.2]
harness::check trim_drive_bit   {lsearch -inline $drive "Bt3_4 *"} {Bt3_4 b3_4 vss v = 1.2*(v(c_wtrim)*(v(c_up_4)-v(clr_3_4)*v(c_dn_4))+v(c_w16))}
harness::check trim_drive_low   {lsearch -inline $drive "Bt3_3 *"} {Bt3_3 b3_3 vss v = 1.2*(v(c_wtrim)*(v(c_up_3)-v(clr_3_3)*v(c_dn_3)))}
harness::check trim_drive_table {lsearch -inline $drive "Bc_dn_4 *"} {Bc_dn_4 c_dn_4 0 v = pwl(v(step), 0, 0, 1, 1)}
harness::check trim_drive_vip   {lsearch -inline $drive "Bc_vip *"} {}

# control lines: cal mode with its half step, one pause a bit from the top,
# the decision at the master latch, cal released at the end
set search [trim::sar_lines $marks [expr {[dict get $marks release] + 1}] 3.3 1.2]
harness::check trim_cal         {lrange $search 0 2} {{alter vcal dc = 3.3} {alter vcalb dc = 0} {alter vcald dc = 1.2}}
harness::check trim_steps       {lsearch -all -inline $search "step *"} [lrepeat 5 "step $ramp"]
harness::check trim_order       {expr {[lsearch $search "let sar_1_4 = *"] < [lsearch $search "let sar_1_3 = *"]}} 1
harness::check trim_master      {lindex $search [expr {[lsearch $search "let sar_2_1 = *"] - 1}]} {let d = v(xlat_2.mp) - v(xlat_2.mn)}
harness::check trim_index       {lsearch -inline $search "let sar_2_1 = *"} "let sar_2_1 = d\[[dict get $marks sar_1]\]"
harness::check trim_scalar      {lsearch -inline $search "let sar_2_4 = *"} {let sar_2_4 = d}
harness::check trim_keep        {lrange $search [lsearch $search "if sar_5_2 lt 0"] [expr {[lsearch $search "if sar_5_2 lt 0"] + 2}]} {{if sar_5_2 lt 0} {alter vclr_5_2 dc = 1} end}
harness::check trim_let_go      {lrange $search end-2 end} {{alter vcal dc = 0} {alter vcalb dc = 3.3} {alter vcald dc = 0}}

# a measure that a deck expects to fail passes, any other error does not
set folder [harness::scratch]
set deck "measure test\nV1 a 0 0\nR1 a 0 1k\n.control\ndc v1 0 1 0.5\nmeas dc beyond_1 find v(a) when v(a)=5 cross=1\nlet level = v(a)\[2\]\nprint level >> figures.log\n.endc\n.end\n"
harness::near  trim_may_fail    {dict get [trim::simulate $folder probe $deck {beyond_*}] level} 1.0 1e-9
harness::fails trim_measure     {trim::simulate $folder probe $deck}
harness::fails trim_other       {trim::simulate $folder probe $deck {other_*}}
harness::fails trim_no_figures  {trim::simulate $folder probe [string map {{print level >> figures.log} {print level}} $deck] {beyond_*}}
