# ---------------------------------------------------------------------------
# test_cells.tcl    tests of the standard-cell netlister
# ---------------------------------------------------------------------------

source [file join $harness::root scripts cells.tcl]

set library [dict create \
    sg13g2_inv_1    {Y A VDD VSS} \
    sg13g2_buf_1    {X A VDD VSS} \
    sg13g2_xor2_1   {X A B VDD VSS} \
    sg13g2_dfrbpq_1 {Q CLK D RESET_B VDD VSS}]
set channel [open [file join $harness::root tests cases cells_small.v]]
set small [read $channel]
close $channel
set order {clk rst d0 d1 q0 q1 q2 y}

proc line_of {text instance} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $instance} { return $line }
    }
    return ""
}

# pins in the kit's order, supplies added
harness::check cells_header   {lindex [split [cells::spice $small $library $order] \n] 0} ".subckt t clk rst d0 d1 q0 q1 q2 y vdd vss"
harness::check cells_flop     {line_of [cells::spice $small $library $order] Xq0} "Xq0 q0 clk _00_ _02_ vdd vss sg13g2_dfrbpq_1"
harness::check cells_flop_name {line_of [cells::spice $small $library $order] X13} ""
harness::check cells_xor      {line_of [cells::spice $small $library $order] X09} "X09 _00_ d0 d1 vdd vss sg13g2_xor2_1"
harness::check cells_count    {llength [lsearch -all [split [cells::spice $small $library $order] \n] X*]} 10
harness::check cells_net      {cells::net {\trim[34] }} trim34

# ports in another order come out in the order asked for
harness::check cells_order    {lindex [split [cells::spice $small $library [lreverse $order]] \n] 0} ".subckt t y q2 q1 q0 d1 d0 rst clk vdd vss"

# a wrong port list, an unknown cell, an open pin or an assign must fail
harness::fails cells_ports    {cells::spice $small $library {clk rst d0 d1 q0 q1 y}}
harness::fails cells_unknown  {cells::spice $small [dict remove $library sg13g2_xor2_1] $order}
harness::fails cells_open     {cells::spice $small [dict set library sg13g2_inv_1 {Y A B VDD VSS}] $order}
harness::fails cells_assign   {cells::spice [string map {endmodule "assign y = q0;\nendmodule"} $small] $library $order}
harness::fails cells_empty    {cells::spice "module t(a);\ninput a;\nendmodule\n" $library a}
harness::fails cells_library  {cells::library [file join $harness::root tests cases cells_small.v]}
