# ---------------------------------------------------------------------------
# lint.tcl    checks that every block is kit devices only
# ---------------------------------------------------------------------------

namespace eval lint {
    # kit devices that a block may place
    variable devices {npn13G2 rppd cap_cmim sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}
}

# Problems of one subcircuit file: ideal elements, unmarked capacitors, m= on
# a subcircuit of our own, and MOS without junction areas and perimeters.
proc lint::cell {text cells} {
    variable devices
    set problems {}
    set lines [split [string map [list "\n+" " "] $text] \n]
    set number 0
    set subckts 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set body [string trim [lindex [split $line \$] 0]]
        set comment [string trim [join [lrange [split $line \$] 1 end] \$]]
        set words [regexp -all -inline {\S+} $body]
        set first [string tolower [string index $body 0]]
        switch -- $first {
            . {
                set card [string tolower [lindex $words 0]]
                if {$card eq ".subckt"} {
                    incr subckts
                } elseif {$card ni {.ends .param}} {
                    lappend problems "line $number: card $card in a block"
                }
            }
            x {
                set model [lindex [lsearch -all -inline -not -regexp $words {=}] end]
                if {$model in $devices} {
                    if {[string match sg13_* $model]} {
                        foreach key {w l as ad ps pd} {
                            if {![regexp -nocase "\\m$key=" $body]} {
                                lappend problems "line $number: $model without $key"
                            }
                        }
                    }
                } elseif {$model in $cells} {
                    if {[regexp -nocase {\mm=} $body]} {
                        lappend problems "line $number: m= on subcircuit $model"
                    }
                } else {
                    lappend problems "line $number: $model is no kit device or block"
                }
            }
            c {
                if {![string match -nocase "*estimated wire load*" $comment]} {
                    lappend problems "line $number: capacitor not marked as a wire load"
                }
            }
            default {
                lappend problems "line $number: ideal element [lindex $words 0]"
            }
        }
    }
    if {$subckts != 1} {
        lappend problems "file holds $subckts subcircuits, not one"
    }
    return $problems
}

proc lint::main {root} {
    set paths [lsort [glob -nocomplain [file join $root cir *.spice]]]
    if {[llength $paths] == 0} {
        error "lint: no blocks under cir/"
    }
    set cells [lmap path $paths {file rootname [file tail $path]}]

    # the logic's own view comes from the bench or from synthesis
    foreach path [glob -nocomplain [file join $root rtl *.sv]] {
        lappend cells [file rootname [file tail $path]]
    }
    set bad 0
    foreach path $paths {
        set channel [open $path]
        set text [read $channel]
        close $channel
        foreach problem [lint::cell $text $cells] {
            puts "lint: [file tail $path] $problem"
            incr bad
        }
    }
    puts "lint: [llength $paths] blocks, $bad problems"
    return $bad
}

if {[file tail [info script]] eq [file tail $argv0]} {
    exit [expr {[lint::main [file dirname [file dirname [file normalize [info script]]]]] > 0}]
}
