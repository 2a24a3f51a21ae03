# ---------------------------------------------------------------------------
# test_measure.tcl    tests of the SOAR measurements
# ---------------------------------------------------------------------------

source [file join $harness::root scripts measure.tcl]

# end-point line, ideal levels
set ideal {-150 -100 -50 0 50 100 150}
harness::near endpoint_ideal_inl    {dict get [measure::endpoint $ideal] inl_lsb} 0.0 1e-9
harness::near endpoint_ideal_offset {dict get [measure::endpoint $ideal] offset_lsb} 0.0 1e-9
harness::near endpoint_ideal_gain   {dict get [measure::endpoint $ideal] gain_error_pct} 0.0 1e-9

# middle transition 5 mV high, a line through the ends
harness::near endpoint_middle_high {dict get [measure::endpoint {-150 -100 -50 5 50 100 150}] inl_lsb} 0.1 1e-9
harness::near endpoint_middle_low  {dict get [measure::endpoint {-150 -100 -50 -5 50 100 150}] inl_lsb} 0.1 1e-9

# worst of two unequal errors, in both orders
harness::near endpoint_worst_first {dict get [measure::endpoint {-150 -88 -50 0 50 96 150}] inl_lsb} 0.24 1e-9
harness::near endpoint_worst_last  {dict get [measure::endpoint {-150 -96 -50 0 50 112 150}] inl_lsb} 0.24 1e-9

# offset and gain, with signs
harness::near endpoint_offset_up   {dict get [measure::endpoint {-140 -90 -40 10 60 110 160}] offset_lsb} 0.2 1e-9
harness::near endpoint_offset_down {dict get [measure::endpoint {-160 -110 -60 -10 40 90 140}] offset_lsb} -0.2 1e-9
harness::near endpoint_gain_high   {dict get [measure::endpoint {-165 -110 -55 0 55 110 165}] gain_error_pct} 10.0 1e-9
harness::near endpoint_gain_low    {dict get [measure::endpoint {-135 -90 -45 0 45 90 135}] gain_error_pct} -10.0 1e-9

# a line through the ends removes offset and gain
harness::near endpoint_line_removes {dict get [measure::endpoint {-155 -100 -45 10 65 120 175}] inl_lsb} 0.0 1e-9

# worst offset from ideal levels
harness::near offset_worst_first {measure::worst_offset {-170 -100 -50 0 50 100 160}} 20.0 1e-9
harness::near offset_worst_last  {measure::worst_offset {-160 -100 -50 0 50 100 180}} 30.0 1e-9

# missing and garbled levels
harness::fails endpoint_six     {measure::endpoint {-150 -100 -50 0 50 100}}
harness::fails endpoint_garbled {measure::endpoint {-150 -100 -50 x 50 100 150}}
harness::fails offset_garbled   {measure::worst_offset {-150 -100 -50 0 50 100 nan}}

# figures
harness::check figures_repeat {dict get [measure::figures "a = 1\nb = 2\nA = 3\n"] a} {1 3}

# HBT limits from show tables
set show {
 VBIC: Vertical Bipolar Inter-Company Model
     device        q.xq2.qnpn13g2        q.xq1.qnpn13g2
      model   xq2:npn13g2_nx_vbic   xq1:npn13g2_nx_vbic
        vbe              0.825396               0.83141
        vbc              -0.604960              -0.27984
     device        q.xq3.qnpn13g2
        vbe              0.80
        vbc              0.12
}
harness::near hbt_vce       {dict get [measure::hbt_limits $show] max_vce} 1.430356 1e-6
harness::check hbt_vce_at   {dict get [measure::hbt_limits $show] vce_at} q.xq2.qnpn13g2
harness::near hbt_vcb       {dict get [measure::hbt_limits $show] max_vcb} 0.12 1e-9
harness::check hbt_vcb_at   {dict get [measure::hbt_limits $show] vcb_at} q.xq3.qnpn13g2

# worst in the other order
set swapped {
     device        q.xq2.qnpn13g2        q.xq1.qnpn13g2
        vbe              0.83141               0.825396
        vbc              -0.27984              -0.604960
}
harness::check hbt_vce_swapped {dict get [measure::hbt_limits $swapped] vce_at} q.xq1.qnpn13g2

# cases name the tables that follow them, worst in either order
set cases {
case clock high
     device        q.xq2.qnpn13g2        q.xq1.qnpn13g2
        vbe              0.825396               0.83141
        vbc              -0.604960              -0.27984
case power-down
     device        q.xq3.qnpn13g2
        vbe              0.80
        vbc              0.12
}
harness::check hbt_vce_case   {dict get [measure::hbt_limits $cases] vce_case} {clock high}
harness::check hbt_vcb_case   {dict get [measure::hbt_limits $cases] vcb_case} power-down
harness::check hbt_cases      {dict get [measure::hbt_limits $cases] cases} 2
set reversed {
case clock low
     device        q.xq3.qnpn13g2
        vbe              0.80
        vbc              0.12
case power-down
     device        q.xq2.qnpn13g2
        vbe              0.825396
        vbc              -0.604960
}
harness::check hbt_vce_case_last  {dict get [measure::hbt_limits $reversed] vce_case} power-down
harness::check hbt_vcb_case_first {dict get [measure::hbt_limits $reversed] vcb_case} {clock low}
harness::fails hbt_case_empty     {measure::hbt_limits "case clock high\ncase power-down\n$show"}
harness::fails hbt_case_last_empty {measure::hbt_limits "$cases\ncase clock low\n"}

harness::fails hbt_empty   {measure::hbt_limits "no tables here"}
harness::fails hbt_garbled {measure::hbt_limits [string map {0.12 abc} $show]}
harness::fails hbt_short   {measure::hbt_limits [string map {"-0.27984" ""} $show]}

# front-end channels
proc channel_text {bw gd} {
    set text ""
    for {set k 1} {$k <= 7} {incr k} {
        append text "bw_ghz_$k = [lindex $bw [expr {$k - 1}]]\ngd_ps_$k = [lindex $gd [expr {$k - 1}]]\n"
    }
    return $text
}
set bw {9.1 8.7 9.0 9.2 9.0 8.9 9.3}
set gd {21.0 22.5 20.0 19.5 20.5 23.0 21.5}
harness::near channels_bw       {dict get [measure::channels [measure::figures [channel_text $bw $gd]]] bw_ghz} 8.7 1e-9
harness::check channels_bw_at   {dict get [measure::channels [measure::figures [channel_text $bw $gd]]] bw_channel} 2
harness::near channels_spread   {dict get [measure::channels [measure::figures [channel_text $bw $gd]]] gd_spread_ps} 3.5 1e-9
harness::check channels_bw_rev  {dict get [measure::channels [measure::figures [channel_text [lreverse $bw] $gd]]] bw_channel} 6
harness::near channels_spread_rev {dict get [measure::channels [measure::figures [channel_text $bw [lreverse $gd]]]] gd_spread_ps} 3.5 1e-9
harness::near channels_spread_neg {dict get [measure::channels [measure::figures [channel_text $bw {-1 0 0 0 0 0 2}]]] gd_spread_ps} 3.0 1e-9
harness::fails channels_missing {measure::channels [measure::figures [string map {"gd_ps_5 = 20.5" ""} [channel_text $bw $gd]]]}
harness::fails channels_garbled {measure::channels [measure::figures [string map {"gd_ps_5 = 20.5" "gd_ps_5 = fast"} [channel_text $bw $gd]]]}
harness::fails channels_twice   {measure::channels [measure::figures "[channel_text $bw $gd]bw_ghz_3 = 1\n"]}

# spread of slice delays, largest first and last, negative values, bad input
harness::near spread_known    {measure::spread {30.1 30.4 29.9 30.0}} 0.5 1e-9
harness::near spread_reversed {measure::spread {29.9 30.0 30.4 30.1}} 0.5 1e-9
harness::near spread_negative {measure::spread {-2 1 0.5}} 3.0 1e-9
harness::fails spread_one     {measure::spread {30.1}}
harness::fails spread_garbled {measure::spread {30.1 fast 29.9}}

# sink droop
set sinks "ids_1_1_xma1 = 2.9e-4\nids_2_1_xma1 = 3.0e-4\nids_3_1_xma1 = 3.03e-4\nids_1_2_xmb1 = 3.0e-4\nids_2_2_xmb1 = 3.0e-4\nids_3_2_xmb1 = 2.85e-4\n"
harness::near  droop_worst    {dict get [measure::droop [measure::figures $sinks]] droop_pct} 5.0 1e-9
harness::check droop_at       {dict get [measure::droop [measure::figures $sinks]] at} 2_xmb1
set swapped [string map {ids_3_2_xmb1 ids_3_2_xtmp ids_1_2_xmb1 ids_3_2_xmb1} $sinks]
set swapped [string map {ids_3_2_xtmp ids_1_2_xmb1} $swapped]
harness::near  droop_low_end  {dict get [measure::droop [measure::figures $swapped]] droop_pct} 5.0 1e-9
harness::near  droop_rise     {dict get [measure::droop [measure::figures "ids_1_1_x = 3.1e-4\nids_2_1_x = 3.0e-4\nids_3_1_x = 3.2e-4\n"]] droop_pct} -3.3333333 1e-6
harness::fails droop_none     {measure::droop [measure::figures "max_vce = 1.2\n"]}
harness::fails droop_missing  {measure::droop [measure::figures [string map {"ids_3_1_xma1 = 3.03e-4\n" ""} $sinks]]}
harness::fails droop_garbled  {measure::droop [measure::figures [string map {"ids_1_2_xmb1 = 3.0e-4" "ids_1_2_xmb1 = nan"} $sinks]]}

# wrdata table
set cases [file join $harness::root tests cases]
harness::near  table_value    {lindex [dict get [measure::table $cases/convert_table.dat] vin] 2} 0.0 1e-12
harness::near  table_last     {lindex [dict get [measure::table $cases/convert_table.dat] v(dp0)] end} 3.1 1e-12
harness::check table_rows     {llength [dict get [measure::table $cases/convert_table.dat] time]} 4
harness::fails table_missing  {measure::table $cases/no_such_table.dat}
set garbled [file join [harness::scratch] garbled.dat]
set channel [open $garbled w]
puts $channel " time vin\n 0 1\n 1e-10 x\n"
close $channel
harness::fails table_garbled  {measure::table $garbled}
set short [file join [harness::scratch] short.dat]
set channel [open $short w]
puts $channel " time vin\n 0 1\n 1e-10\n"
close $channel
harness::fails table_short    {measure::table $short}

# crossings and samples
set clock {1 -1 -1 1 1 -1}
harness::check crossings_fall {measure::crossings {0 1 2 3 4 5} $clock 0 fall} {0.5 4.5}
harness::check crossings_rise {measure::crossings {0 1 2 3 4 5} $clock 0 rise} 2.5
harness::check crossings_level {measure::crossings {0 1 2} {0 1 3} 2 rise} 1.5
harness::fails crossings_edge {measure::crossings {0 1} {0 1} 0 up}
harness::check sample_values  {measure::sample {0 1 2 3} {0 10 20 40} {0.5 2.25 3}} {5.0 25.0 40.0}
harness::fails sample_outside {measure::sample {0 1 2 3} {0 10 20 40} {3.5}}
harness::fails sample_order   {measure::sample {0 1 2 3} {0 10 20 40} {2.5 0.5}}

# codes
harness::check ideal_bottom   {measure::ideal_code -175} 0
harness::check ideal_low      {measure::ideal_code -125} 1
harness::check ideal_middle   {measure::ideal_code 0.1} 4
harness::check ideal_on_step  {measure::ideal_code 50} 4
harness::check ideal_top      {measure::ideal_code 175} 7
harness::check thermo_code    {measure::thermometer {1 1 1 0 0 0 0}} 3
harness::check thermo_bubble  {measure::thermometer {1 0 1 0 0 0 0}} -1
harness::check thermo_top     {measure::thermometer {1 1 1 1 1 1 1}} 7
harness::fails thermo_garbled {measure::thermometer {1 1 2 0 0 0 0}}
harness::fails thermo_short   {measure::thermometer {1 1 0}}

set near   {1 1 1 1 0 0 0}
set far    {1 1 0 0 0 0 0}
set bubble {1 1 0 1 0 0 0}
harness::check errors_none    {measure::code_errors {10 60} [list $near {1 1 1 1 1 0 0}]} 0
harness::check errors_one_off {measure::code_errors {-40} [list $far]} 0
harness::check errors_far     {measure::code_errors {10 -40} [list $far $far]} 1
harness::check errors_far_rev {measure::code_errors {-40 10} [list $far $far]} 1
harness::check errors_bubble  {measure::code_errors {10 10} [list $bubble $near]} 1
harness::check errors_sign    {measure::code_errors {-10} [list $near]} 0
harness::check errors_flipped {measure::code_errors {-110} [list $near]} 1
harness::fails errors_lengths {measure::code_errors {10 20} [list $near]}
harness::check missing_none   {measure::missing_codes [list {0 0 0 0 0 0 0} {1 0 0 0 0 0 0} {1 1 0 0 0 0 0} {1 1 1 0 0 0 0} {1 1 1 1 0 0 0} {1 1 1 1 1 0 0} {1 1 1 1 1 1 0} {1 1 1 1 1 1 1}]} 0
harness::check missing_two    {measure::missing_codes [list {0 0 0 0 0 0 0} {1 1 0 0 0 0 0} {1 1 1 1 1 1 1} {1 0 1 0 0 0 0}]} 5

# transitions on a ramp of 1 mV a sample with channel 3 at +7 mV
proc ramp_words {inputs offsets} {
    set words {}
    foreach input $inputs {
        set bits {}
        for {set k 1} {$k <= 7} {incr k} {
            lappend bits [expr {$input > ($k - 4) * 50 + [lindex $offsets $k-1]}]
        }
        lappend words $bits
    }
    return $words
}
set ramp {}
for {set input -250} {$input <= 250} {incr input} { lappend ramp [expr {$input + 0.25}] }
set offsets {0 0 7 0 0 0 0}
harness::near transition_ch3  {lindex [measure::transitions $ramp [ramp_words $ramp $offsets]] 2} -43.25 1e-9
harness::near transition_ch1  {lindex [measure::transitions $ramp [ramp_words $ramp $offsets]] 0} -150.25 1e-9
harness::near residual_ch3    {dict get [measure::endpoint [measure::transitions $ramp [ramp_words $ramp $offsets]]] inl_lsb} 0.14 1e-9
harness::near residual_ch5    {dict get [measure::endpoint [measure::transitions $ramp [ramp_words $ramp {0 0 0 0 -9 0 0}]]] inl_lsb} 0.18 1e-9
harness::fails transition_none {measure::transitions $ramp [ramp_words $ramp {0 0 0 0 0 0 300}]}
harness::fails transition_falling {measure::transitions [lreverse $ramp] [lreverse [ramp_words $ramp $offsets]]}

# bandwidth and group delay of a single pole at 8 GHz, 1 GHz on the grid
proc pole_table {pole points_per_decade} {
    set frequencies {}
    set gains {}
    set phases {}
    for {set i 0} {$i <= 3 * $points_per_decade} {incr i} {
        set f [expr {1e8 * pow(10.0, double($i) / $points_per_decade)}]
        lappend frequencies $f
        lappend gains [expr {2.8 / sqrt(1.0 + ($f / $pole) ** 2)}]
        lappend phases [expr {-atan($f / $pole)}]
    }
    return [list $frequencies $gains $phases]
}
lassign [pole_table 8e9 80] frequencies gains phases
harness::near  bandwidth_pole    {measure::bandwidth $frequencies $gains} 8.0e9 0.01e9
harness::near  delay_pole        {measure::group_delay $frequencies $phases 1e9} [expr {1.0 / (2 * acos(-1) * 8e9) / (1 + (1.0 / 8) ** 2)}] 0.01e-12
lassign [pole_table 4e9 20] frequencies gains phases
harness::near  bandwidth_pole_4  {measure::bandwidth $frequencies $gains} 4.0e9 0.05e9
harness::near  delay_pole_4      {measure::group_delay $frequencies $phases 1e9} [expr {1.0 / (2 * acos(-1) * 4e9) / (1 + (1.0 / 4) ** 2)}] 0.05e-12

# a phase that falls more steeply is a longer delay, and one that rises is
# a negative delay
harness::near  delay_parabola    {measure::group_delay {0.9e9 1e9 1.2e9} {-1.0 -2.0 -5.0} 1e9} [expr {(35e-9 / 3.0) / (2 * acos(-1))}] 1e-15
harness::near  delay_rising      {measure::group_delay {0.9e9 1e9 1.1e9} {0.0 0.1 0.2} 1e9} [expr {-1e-9 / (2 * acos(-1))}] 1e-15

harness::fails bandwidth_flat    {measure::bandwidth {1e8 1e9 1e10} {1.0 0.9 0.8}}
harness::fails bandwidth_zero    {measure::bandwidth {1e8 1e9 1e10} {0.0 0.0 0.0}}
harness::fails bandwidth_garbled {measure::bandwidth {1e8 1e9 1e10} {1.0 x 0.1}}
harness::fails delay_off_grid    {measure::group_delay {0.9e9 1.1e9 1.2e9} {0 -1 -2} 1e9}
harness::fails delay_at_edge     {measure::group_delay {1e9 1.1e9 1.2e9} {0 -1 -2} 1e9}
harness::fails delay_short       {measure::group_delay {0.9e9 1e9 1.1e9} {0 -1} 1e9}
