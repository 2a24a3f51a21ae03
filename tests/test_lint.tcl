# ---------------------------------------------------------------------------
# test_lint.tcl    tests of the block lint
# ---------------------------------------------------------------------------

source [file join $harness::root scripts lint.tcl]

set channel [open [file join $harness::root tests cases lint_good.spice]]
set good [read $channel]
close $channel
set cells {lint_good soar_l1}

harness::check lint_clean       {lint::cell $good $cells} {}
harness::check lint_ideal       {llength [lint::cell [string map {"XR out vss vss rppd w=1u l=2u" "E1 out vss in vss 1"} $good] $cells]} 1
harness::check lint_resistor    {llength [lint::cell [string map {"XR out vss vss rppd w=1u l=2u" "R1 out vss 1k"} $good] $cells]} 1
harness::check lint_unmarked    {llength [lint::cell [string map {"$ estimated wire load" ""} $good] $cells]} 1
harness::check lint_own_m       {llength [lint::cell [string map {"nbias soar_l1" "nbias soar_l1 m=2"} $good] $cells]} 1
harness::check lint_no_area     {llength [lint::cell [string map {"+ as=3p ad=3p" "+"} $good] $cells]} 2
harness::check lint_unknown     {llength [lint::cell [string map {"soar_l1" "ideal_amp"} $good] $cells]} 1
harness::check lint_two_cells   {llength [lint::cell "$good$good" $cells]} 1
harness::check lint_card        {llength [lint::cell [string map {".ends lint_good" ".include other.sp\n.ends lint_good"} $good] $cells]} 1
