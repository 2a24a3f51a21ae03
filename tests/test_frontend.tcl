# ---------------------------------------------------------------------------
# test_frontend.tcl    tests of the front-end bench figures
# ---------------------------------------------------------------------------

source [file join $harness::root scripts frontend.tcl]

# AC table of one channel: a single pole, mag and continuous phase
proc channel_table {pole} {
    set table [dict create frequency {} gain {} phase {}]
    for {set i 0} {$i <= 60} {incr i} {
        set f [expr {1e8 * pow(10.0, $i / 20.0)}]
        dict lappend table frequency $f
        dict lappend table gain [expr {2.8 / sqrt(1.0 + ($f / $pole) ** 2)}]
        dict lappend table phase [expr {-atan($f / $pole)}]
    }
    return $table
}
set fast [frontend::channel [channel_table 9e9] 3]
set slow [frontend::channel [channel_table 6e9] 5]
harness::near  fe_bw_fast       {dict get $fast bw_ghz_3} 9.0 0.1
harness::near  fe_bw_slow       {dict get $slow bw_ghz_5} 6.0 0.1
harness::near  fe_gd_fast       {dict get $fast gd_ps_3} [expr {1e12 / (2 * acos(-1) * 9e9) / (1 + (1 / 9.0) ** 2)}] 0.05
harness::near  fe_gd_slow       {dict get $slow gd_ps_5} [expr {1e12 / (2 * acos(-1) * 6e9) / (1 + (1 / 6.0) ** 2)}] 0.05
harness::fails fe_no_phase      {frontend::channel [dict remove [channel_table 9e9] phase] 1}
harness::fails fe_garbled       {frontend::channel [dict replace [channel_table 9e9] gain [lreplace [dict get [channel_table 9e9] gain] 3 3 x]] 1}

# deck: trim first, cal released, then each channel at its own threshold
set deck [frontend::deck {header.sp netlist.sp} 3.3 1.2]
harness::check fe_deck_levels   {regexp -all -inline {alter vip dc = \S+} $deck} {{alter vip dc = -0.150} {alter vip dc = -0.100} {alter vip dc = -0.050} {alter vip dc = 0.000} {alter vip dc = 0.050} {alter vip dc = 0.100} {alter vip dc = 0.150}}
harness::check fe_deck_order    {expr {[string first "sar_7_0" $deck] < [string first "alter vcal dc = 0" $deck]
    && [string first "alter vcal dc = 0" $deck] < [string first "ac dec" $deck]}} 1
harness::check fe_deck_channel  {regexp {alter vip dc = 0.050\nac dec 20 1e8 1e11\nlet gain = mag\(v\(op5\) - v\(on5\)\)} $deck} 1
