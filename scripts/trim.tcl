# ---------------------------------------------------------------------------
# trim.tcl    power-up trim search shared by the static benches
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval trim {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable channels 7
    variable bits     {4 3 2 1 0}
    variable ramp     12
}

# ---------------------------------------------------------------------------
# Deck lines
# ---------------------------------------------------------------------------

# Cal mode also turns on the DAC's half step through cald.
proc trim::cal_lines {on vcc vdig} {
    if {$on} {
        return [list "alter vcal dc = $vcc" "alter vcalb dc = 0" "alter vcald dc = $vdig"]
    }
    return [list "alter vcal dc = 0" "alter vcalb dc = $vcc" "alter vcald dc = 0"]
}

# Decision of channel k after an operating point. It is read at the master
# latch with the master tracking (bench/core.inc holds clkp high), where
# soar_cal's decision starts. mp above mn means the input lies above the
# channel's threshold (dec = 1): with the pins at balance, channel 1
# (threshold -150 mV) reads +185 mV and channel 7 -185 mV at tt.
proc trim::decision {k} {
    return "v(xlat_$k.mp) - v(xlat_$k.mn)"
}

# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------
# A bench that trims runs as one DC sweep of a counter source, vstep, whose
# points carry the solution from one to the next, where every lone operating
# point of the bank starts again with gmin stepping. Each trim bit is a
# B-source of tables of the counter. The sweep pauses after each decision,
# because the next trim depends on it, and ngspice sets every device up
# again at each resume after an alter (about 0.5 s), so it pauses nowhere
# else.

# The SAR part of a counter schedule, as soar_cal runs it: cal mode, all
# channels at once, code 16 first, each bit set and kept while the decision
# says the threshold is still low. Rows are dicts of control values, one a
# point, starting from the dict now with up_4 = 1 and wtrim = 1. up_B sets
# bit B and dn_B clears it where it decided low. Marks: sar_B, the point of
# bit B's decision, and release, the last point, after which cal is
# released. A bit moves in ramp points of equal steps, because the DAC's bit
# inverters did not converge from the last solution across their threshold
# in steps of 0.3 V and fell back to gmin stepping, while steps of 0.1 V
# converged.
proc trim::sar_schedule {now} {
    variable bits
    variable ramp
    set rows [list $now]
    set marks [dict create sar_4 0]
    set previous 4
    foreach bit [concat [lrange $bits 1 end] release] {
        for {set i 1} {$i <= $ramp} {incr i} {
            if {$bit ne "release"} {
                dict set now up_$bit [expr {double($i) / $ramp}]
            }
            dict set now dn_$previous [expr {double($i) / $ramp}]
            lappend rows $now
        }
        if {$bit eq "release"} {
            dict set marks release [expr {[llength $rows] - 1}]
        } else {
            dict set marks sar_$bit [expr {[llength $rows] - 1}]
        }
        set previous $bit
    }
    return [dict create rows $rows marks $marks now $now]
}

# the first row of a schedule: code 16 under wtrim, every other control 0
proc trim::start {names} {
    variable bits
    set now [dict create]
    foreach name $names { dict set now $name 0.0 }
    foreach bit $bits {
        dict set now up_$bit 0.0
        dict set now dn_$bit 0.0
    }
    dict set now wtrim 1.0
    dict set now up_4 1.0
    return $now
}

# a control as a B-source table of the counter
proc trim::table {values} {
    set pairs {}
    set index 0
    foreach value $values {
        lappend pairs $index [format %.6g $value]
        incr index
    }
    return "pwl(v(step), [join $pairs {, }])"
}

# The counter, a node c_NAME for every control but vip, and the trim bits.
# Bit B of channel K is the SAR's level under wtrim plus each fixed code C
# with the bit set under its weight wC; clr_K_B is 1 once the bit decided
# low.
proc trim::drive_lines {controls fixed vdig} {
    variable bits
    variable channels
    set lines [list "Vstep step 0 0" "Rstep step 0 1k"]
    dict for {name values} $controls {
        if {$name ne "vip"} {
            lappend lines "Bc_$name c_$name 0 v = [trim::table $values]"
        }
    }
    for {set k 1} {$k <= $channels} {incr k} {
        foreach bit $bits {
            set terms [list "v(c_wtrim)*(v(c_up_$bit)-v(clr_${k}_$bit)*v(c_dn_$bit))"]
            foreach code $fixed {
                if {($code >> $bit) & 1} { lappend terms "v(c_w$code)" }
            }
            lappend lines "Vclr_${k}_$bit clr_${k}_$bit 0 dc 0" \
                "Bt${k}_$bit b${k}_$bit vss v = $vdig*([join $terms +])"
        }
    }
    return $lines
}

# Control lines from cal mode to the pause at release, where cal is let go.
# The decisions are printed to figures.log as sar_K_B.
proc trim::sar_lines {marks count vcc vdig} {
    variable bits
    variable channels
    set lines [concat [trim::cal_lines 1 $vcc $vdig] \
        [list "stop after 1" "dc vstep 0 [expr {$count - 1}] 1"]]
    set at 0
    foreach bit $bits {
        set mark [dict get $marks sar_$bit]
        if {$mark > $at} {
            lappend lines "step [expr {$mark - $at}]"
            set at $mark
        }
        for {set k 1} {$k <= $channels} {incr k} {
            lappend lines "let d = [trim::decision $k]"
            if {$mark == 0} {
                lappend lines "let sar_${k}_$bit = d"
            } else {
                lappend lines "let sar_${k}_$bit = d\[$mark\]"
            }
            lappend lines "print sar_${k}_$bit >> figures.log" \
                "if sar_${k}_$bit lt 0" "alter vclr_${k}_$bit dc = 1" "end"
        }
    }
    set release [dict get $marks release]
    if {$release > $at} {
        lappend lines "step [expr {$release - $at}]"
    }
    lappend lines {*}[trim::cal_lines 0 $vcc $vdig]
    return $lines
}

# trim codes from the printed decisions, channel 1 first
proc trim::codes {figures} {
    variable bits
    variable channels
    set codes {}
    for {set k 1} {$k <= $channels} {incr k} {
        set code 0
        foreach bit $bits {
            set name sar_${k}_$bit
            if {![dict exists $figures $name]} {
                error "trim: $name is missing"
            }
            set values [dict get $figures $name]
            if {[llength $values] != 1} {
                error "trim: $name is printed [llength $values] times"
            }
            if {[measure::number [lindex $values 0] $name] >= 0} {
                incr code [expr {1 << $bit}]
            }
        }
        lappend codes $code
    }
    return $codes
}

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

# models, blocks, kit cells and the bank around them, with the bank's trim
# bit sources unless the deck drives the bits itself
proc trim::includes {{bits 1}} {
    global env
    variable root
    set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set paths [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $cells \
        [file join $root bench core.inc] [file join $root bench bank.inc]]
    if {$bits} {
        lappend paths [file join $root bench bits.inc]
    }
    return $paths
}

proc trim::expected {measure patterns} {
    foreach pattern $patterns {
        if {[string match $pattern $measure]} { return 1 }
    }
    return 0
}

# Runs a deck in its folder. Returns the figures that the deck printed to
# figures.log, because the simulator's notes can land inside a line of its
# standard output.
proc trim::simulate {folder name deck {may_fail {}}} {
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel

    file delete [file join $folder figures.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $path 2>@1} text]
    cd $here
    set channel [open [file join $folder $name.log] w]
    puts $channel $text
    close $channel
    if {$failed} {
        error "$name: ngspice failed, see $name.log"
    }
    foreach line [split $text \n] {
        if {[regexp {^\s*Error: measure\s+(\S+)} $line -> measure]
                && [trim::expected $measure $may_fail]} {
            continue
        }
        if {[regexp {^\s*(Error|.*simulation\(s\) aborted)} $line]} {
            error "$name: ngspice reported '[string trim $line]', see $name.log"
        }
    }

    set log [file join $folder figures.log]
    if {![file exists $log]} {
        error "$name: ngspice wrote no figures.log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return [measure::figures $text]
}
