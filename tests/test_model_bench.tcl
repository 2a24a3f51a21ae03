# ---------------------------------------------------------------------------
# test_model_bench.tcl    tests of the model bench's measurements
# ---------------------------------------------------------------------------

source [file join $harness::root scripts model.tcl]

# ---------------------------------------------------------------------------
# Sine fit
# ---------------------------------------------------------------------------
# An ideal 3-bit quantiser of a full-scale coherent sine gives close to
# 3 bits, and of a half-scale one close to 2.
proc quantised_sine {amplitude cycles {shift 0.0}} {
    set codes {}
    for {set i 0} {$i < 1024} {incr i} {
        set x [expr {3.5 + $shift + $amplitude * sin(2.0 * acos(-1.0) * $cycles * $i / 1024.0)}]
        lappend codes [expr {max(0, min(7, int(floor($x + 0.5))))}]
    }
    return $codes
}
harness::near  sine_full_scale   {measure::sine_enob [quantised_sine 3.9 497] 497} 3.0 0.1
harness::near  sine_half_scale   {measure::sine_enob [quantised_sine 1.95 497] 497} 2.0 0.15
harness::near  sine_other_rate   {measure::sine_enob [quantised_sine 3.9 331] 331} 3.0 0.1
harness::check sine_wrong_cycles {expr {[measure::sine_enob [quantised_sine 3.9 497] 331] < 0.5}} 1
harness::fails sine_garbled      {measure::sine_enob [lreplace [quantised_sine 3.9 497] 5 5 x] 497}
harness::fails sine_short        {measure::sine_enob {1 2 3} 1}
harness::fails sine_flat         {measure::sine_enob [lrepeat 1024 3] 497}

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------
# Bank figures of a made-up bank: L1 gain 0.9 and offset 2 mV, channel k at
# (k - 4) x 50 mV + k mV trimmed to code 10 + k, 3 mV a code, half step
# 1.5 mV, taps at the ideal levels seen through L1.
proc bank_figures {} {
    set figures [dict create]
    for {set k 1} {$k <= 7} {incr k} {
        set code [expr {10 + $k}]
        set trimmed [expr {(($k - 4) * 50.0 + $k) / 1000.0}]
        foreach {tag pins} [list trim $trimmed half [expr {$trimmed - 0.0015}] \
                c8 [expr {$trimmed + (8 - $code) * 0.003}] c24 [expr {$trimmed + (24 - $code) * 0.003}]] {
            dict set figures pins_${tag}_$k [list $pins]
            dict set figures l1_${tag}_$k [list [expr {0.9 * $pins + 0.002}]]
        }
        dict set figures tap_$k [list [expr {0.9 * ($k - 4) * 0.05 + 0.002}]]
    }
    return $figures
}
set codes {11 12 13 14 15 16 17}
set found [model::parameters [bank_figures] $codes]
set parameters [dict get $found parameters]
harness::near  params_l1_gain    {dict get $found l1_gain} 0.9 1e-6
harness::near  params_l1_offset  {dict get $found l1_offset_mv} 2.0 1e-6
harness::near  params_code_0     {dict get $parameters thr0_mv_1} -182.0 1e-6
harness::near  params_code_31    {dict get $parameters thr31_mv_7} 199.0 1e-6
harness::near  params_code_16    {dict get $parameters thr16_mv_7} 154.0 1e-6
harness::near  params_half       {dict get $parameters half_mv_3} 1.5 1e-6
harness::near  params_tap_low    {dict get $parameters tap_mv_1} -150.0 1e-6
harness::near  params_tap_high   {dict get $parameters tap_mv_7} 150.0 1e-6
harness::fails params_missing    {model::parameters [dict remove [bank_figures] pins_c24_5] $codes}
harness::fails params_garbled    {model::parameters [dict replace [bank_figures] l1_trim_2 x] $codes}
harness::fails params_twice      {model::parameters [dict replace [bank_figures] tap_3 {0.1 0.2}] $codes}

# DAC lines through the trimmed code and codes 8 and 24, either half
harness::check dac_lower         {model::dac {10 20.0 8 14.0 24 62.0}} {thr0 -10.0 thr15 35.0 thr16 38.0 thr31 83.0}
harness::check dac_upper         {model::dac {20 50.0 8 14.0 24 62.0}} {thr0 -10.0 thr15 35.0 thr16 38.0 thr31 83.0}
harness::check dac_on_slope      {model::dac {8 14.0 8 14.0 24 62.0}} {thr0 -10.0 thr15 35.0 thr16 38.0 thr31 83.0}
harness::check dac_bent          {lrange [model::dac {12 30.0 8 14.0 24 62.0}] 0 3} {thr0 -18.0 thr15 42.0}
harness::fails dac_garbled       {model::dac {12 x 8 14.0 24 62.0}}

# ---------------------------------------------------------------------------
# Regeneration, agreement, codes
# ---------------------------------------------------------------------------
harness::near  regen_least       {model::regen_limit {0.8e-3 0.4e-3 0.2e-3} {30e-12 {} 45e-12} 0.5e-9} 0.4 1e-9
harness::near  regen_reversed    {model::regen_limit {0.2e-3 0.4e-3 0.8e-3} {45e-12 {} 30e-12} 0.5e-9} 0.4 1e-9
harness::near  regen_too_late    {model::regen_limit {0.8e-3 0.4e-3} {30e-12 300e-12} 0.5e-9} 1.6 1e-9
harness::near  regen_none        {model::regen_limit {0.4e-3 0.8e-3} {{} {}} 0.5e-9} 1.6 1e-9
harness::fails regen_garbled     {model::regen_limit {0.8e-3 0.4e-3} {x 30e-12} 0.5e-9}

harness::near  agree_worst       {model::agreement {-150 -100 -50 0 50 100 150} {-150 -103 -50 0 50 100 151}} 0.06 1e-9
harness::near  agree_swapped     {model::agreement {-150 -103 -50 0 50 100 151} {-150 -100 -50 0 50 100 150}} 0.06 1e-9
harness::fails agree_short       {model::agreement {1 2 3} {1 2 3}}
harness::fails agree_garbled     {model::agreement {-150 -100 -50 0 50 100 x} {-150 -100 -50 0 50 100 150}}

set scratch [harness::scratch]
model::write_text $scratch/codes_good.txt "3\n4\n5\n"
model::write_text $scratch/codes_bad.txt "3\n9\n5\n"
harness::check codes_read        {model::codes_file $scratch/codes_good.txt 3} {3 4 5}
harness::fails codes_range       {model::codes_file $scratch/codes_bad.txt 3}
harness::fails codes_count       {model::codes_file $scratch/codes_good.txt 4}
harness::fails codes_missing     {model::codes_file $scratch/nothing.txt 3}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
set deck [model::deck {header.sp netlist.sp} 3.3 1.2]
harness::check model_deck_order  {expr {[string first "sar_7_0" $deck] < [string first "dc vip" $deck]
    && [string first "wrdata channel_7.dat" $deck] < [string first "noise v(op4, on4)" $deck]}} 1
harness::check model_deck_sweeps {llength [regexp -all -inline {dc vip } $deck]} 4
set regen [model::regen_deck {header.sp netlist.sp}]
harness::check model_regen_runs  {llength [regexp -all -inline {tran 2p} $regen]} 4
harness::check model_regen_cut   {expr {[string first ".control" $regen] == [string last ".control" $regen]}} 1
