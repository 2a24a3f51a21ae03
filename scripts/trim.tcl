# ---------------------------------------------------------------------------
# trim.tcl    power-up trim search shared by the static benches
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval trim {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable channels 7
    variable bits     {4 3 2 1 0}
}

# ---------------------------------------------------------------------------
# Deck lines
# ---------------------------------------------------------------------------

# every channel at one code, or channel k at element k-1 of a list
proc trim::code_lines {codes vdig} {
    variable bits
    variable channels
    if {[llength $codes] == 1} {
        set codes [lrepeat $channels $codes]
    }
    if {[llength $codes] != $channels} {
        error "trim: $channels codes expected, got [llength $codes]"
    }
    set lines {}
    for {set k 1} {$k <= $channels} {incr k} {
        set code [lindex $codes $k-1]
        if {![string is integer -strict $code] || $code < 0 || $code > 31} {
            error "trim: code '$code' of channel $k is not 0 to 31"
        }
        foreach bit $bits {
            set level [expr {($code >> $bit) & 1 ? $vdig : 0}]
            lappend lines "alter vt${k}_$bit dc = $level"
        }
    }
    return $lines
}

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

# The SAR as soar_cal runs it: cal mode, all channels at once, bits from the
# top, each bit set and kept while the decision says the threshold is still
# low. One operating point a bit. The codes stay set and cal stays on.
proc trim::search {vcc vdig} {
    variable bits
    variable channels
    set lines [concat [trim::cal_lines 1 $vcc $vdig] [trim::code_lines 16 $vdig]]
    foreach bit $bits {
        lappend lines "op"
        for {set k 1} {$k <= $channels} {incr k} {
            lappend lines "let sar_${k}_$bit = [trim::decision $k]" \
                "print sar_${k}_$bit >> figures.log" \
                "if sar_${k}_$bit lt 0" "alter vt${k}_$bit dc = 0" "end"
        }
        if {$bit > 0} {
            for {set k 1} {$k <= $channels} {incr k} {
                lappend lines "alter vt${k}_[expr {$bit - 1}] dc = $vdig"
            }
        }
    }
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

# models, blocks, kit cells and the bank around them
proc trim::includes {} {
    global env
    variable root
    set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    return [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $cells \
        [file join $root cir soar_core.spice] [file join $root bench core.inc] [file join $root bench bank.inc]]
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
