# ---------------------------------------------------------------------------
# soar_l2.tcl    layout of the channel followers and cal switches
# ---------------------------------------------------------------------------
# Standalone:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/soar_l2.tcl
# From another script: source layout/soar_l2.tcl, then l2::draw.

namespace eval l2 {
    variable here  [file dirname [file normalize [info script]]]
    variable root  [file dirname $here]
    variable out   [file join $root build layout]

    variable width  80.0
    variable height 55.0
    variable axis   40.0

    # row heights
    variable ys   7.5     ;# switches and XQd
    variable ysk  25.5    ;# sinks
    variable yq   36.0    ;# followers
    variable yr   27.5    ;# gate resistor halves

    # gate resistor halves, gp end and cal end
    variable xr_gate 9.0
    variable xr_cal  6.0

    # rails (bottom, top)
    variable rails {
        cal   1.5  3.5
        vcc   9.5  11.5
        calb  13.5 15.5
        nbias 17.0 19.0
        vss   21.7 23.7
    }

    # port order of the subcircuit
    variable ports {l1p l1n tapp tapn cal calb sp sn tp tn vcc vss nbias}
}

# ===========================================================================
# Drawing primitives (um)
# ===========================================================================

proc l2::um {value} {
    return [format %.3fum $value]
}

proc l2::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# One shape and its mirror image about the slice axis
proc l2::pair {layer x1 y1 x2 y2} {
    variable axis
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {2 * $axis - $x2}] $y1 [expr {2 * $axis - $x1}] $y2
}

proc l2::place {cell name x y {orient 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    if {$orient eq "0"} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
    identify $name
    select clear
}

# Left device at x and its mirror image
proc l2::place_pair {cell left right x y} {
    variable axis
    place $cell $left  $x $y
    place $cell $right [expr {2 * $axis - $x}] $y h
}

proc l2::pin {name layer x1 y1 x2 y2} {
    variable ports
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
    select clear
}

# ===========================================================================
# Devices
# ===========================================================================

proc l2::devices {} {
    variable out
    variable yr
    variable ys
    variable ysk
    variable yq
    variable axis
    variable xr_gate
    variable xr_cal

    # npn13G2 cells come from the kit as GDS and stay read-only. The Nx=2
    # cell is made by the kit's KLayout PCell because Magic's own npn
    # generator gives GDS that the kit's DRC deck refuses.
    set npn [file join $out soar_l2_npn.gds]
    if {![file exists $npn]} {
        file mkdir $out
        exec klayout -b -r [file join $l2::here kit.py] \
            -rd step=npn -rd out=$npn
    }
    if {[lsearch -exact [cellname list allcells] npn13G2_nx2] < 0} {
        gds readonly true
        gds read $npn
    }

    # Gates are contacted at both ends on Metal1. The guard ring leaves out
    # its contacts on the side where the gate connection leaves the device.
    set sink [magic::gencell_makecell sg13g2::sg13_hv_nmos \
        w 10 l 0.5 nf 8 guard 1 gbc 0 full_metal 0 conn_gates 1 topc 1 botc 1 \
        viagate 0 viasrc -40 viadrn +40]
    set input_switch [magic::gencell_makecell sg13g2::sg13_hv_pmos \
        w 4 l 0.4 nf 2 guard 1 gtc 0 full_metal 0 conn_gates 1 topc 1 botc 1 \
        viagate 0 viasrc -40 viadrn +40]
    set tap_switch [magic::gencell_makecell sg13g2::sg13_hv_pmos \
        w 4 l 0.45 nf 1 guard 1 gtc 0 full_metal 0 topc 1 botc 1 \
        viagate 0 viasrc -40 viadrn +40]
    # Each 100 um gate resistor is two straight 50 um halves in series, so
    # that the cell is no taller than one half. A contact bar (bar 1) breaks
    # CntB.h1.
    set resistor [magic::gencell_makecell sg13g2::rppd \
        w 0.5 l 50 bar 0]

    load soar_l2

    place_pair $resistor     XRgp1 XRgn1 $xr_gate $yr
    place_pair $resistor     XRgp2 XRgn2 $xr_cal  $yr
    place_pair $tap_switch   XSpc XSnc 19.0 $ys
    place_pair $input_switch XSpn XSnn 32.0 $ys
    place_pair $sink         XMtp XMtn 22.0 $ysk
    place_pair $sink         XMsp XMsn 34.0 $ysk
    place_pair npn13G2       XQtp XQtn 25.0 $yq
    place_pair npn13G2       XQsp XQsn 35.0 $yq

    # XQd origin is its first emitter, its cell centre lies 0.925 um to the right
    place npn13G2_nx2 XQd [expr {$axis - 0.925}] $ys
}

# ===========================================================================
# Wiring
# ===========================================================================

proc l2::rails {} {
    variable rails
    variable width
    foreach {name bottom top} $rails {
        rect metal3 0 $bottom $width $top
        pin $name metal3 0 $bottom 1.0 $top
        pin $name metal3 [expr {$width - 1.0}] $bottom $width $top
    }
}

proc l2::wires {} {
    variable ys
    variable ysk
    variable yq
    variable yr
    variable height
    variable xr_gate
    variable xr_cal

    # Inputs from the bottom edge
    pair metal2 14.5 0 15.5 [expr {$yq - 0.8}]              ;# tapp to XQtp base
    pair metal2 34.5 0 35.5 [expr {$ys - 0.9}]              ;# l1p to XSpn drain

    # Outputs to the top edge, through the follower emitters
    pair metal2 24.5 [expr {$ysk + 2.0}] 25.5 $height       ;# tp
    pair metal2 34.5 [expr {$ysk + 2.0}] 35.5 $height       ;# sp

    # tap switch XSpc
    set x 19.0
    pair metal2 15.0 [expr {$ys - 1.6}] [expr {$x - 0.315}] [expr {$ys - 0.9}]
    # The lone bottom gate contact is under the Metal1 area rule (M1.d)
    pair metal1 [expr {$x - 0.32}] [expr {$ys - 2.3}] [expr {$x + 0.32}] [expr {$ys - 2.14}]
    pair metal1 [expr {$x - 0.2}] [expr {$ys + 2.14}] [expr {$x + 0.2}] [expr {$ys + 3.9}]
    pair via1   [expr {$x - 0.2}] [expr {$ys + 3.5}] [expr {$x + 0.2}] [expr {$ys + 3.9}]
    pair metal2 [expr {$x - 0.2}] [expr {$ys + 3.5}] [expr {$x + 0.2}] [expr {$ys + 6.2}]
    pair metal2 [expr {$x - 0.3}] [expr {$ys + 6.2}] [expr {$x + 0.3}] [expr {$ys + 7.8}]
    pair via2   [expr {$x - 0.3}] [expr {$ys + 6.3}] [expr {$x + 0.3}] [expr {$ys + 7.7}]
    pair metal1 [expr {$x - 1.005}] [expr {$ys + 1.9}] [expr {$x - 0.765}] [expr {$ys + 2.6}]
    pair metal1 [expr {$x - 1.2}] [expr {$ys + 2.6}] [expr {$x - 0.765}] [expr {$ys + 3.4}]
    stack [expr {$x - 1.2}] [expr {$ys + 2.9}] [expr {$x - 0.8}] [expr {$ys + 4.0}]

    # input switch XSpn
    set x 32.0
    pair metal2 [expr {$x - 0.88}] [expr {$ys - 1.7}] 35.5 [expr {$ys - 0.9}]
    pair metal1 [expr {$x - 0.4}] [expr {$ys + 2.14}] [expr {$x + 0.4}] [expr {$ys + 5.1}]
    pair metal1 [expr {$x - 1.37}] [expr {$ys + 2.15}] [expr {$x - 1.05}] [expr {$ys + 3.3}]
    stack [expr {$x - 1.37}] [expr {$ys + 2.9}] [expr {$x - 1.05}] [expr {$ys + 4.0}]

    # bsp: both switch sources to the XQsp base
    pair metal2 19.315 [expr {$ys + 0.5}] 32.1 [expr {$ys + 1.2}]
    pair metal2 27.7 [expr {$ys + 0.5}] 28.3 [expr {$yq - 0.8}]

    # gp: lower end of the inner half to the XSpn gate. The Metal1 line
    # starts right of the resistor guard ring, which is vss.
    set x $xr_gate
    pair metal2 [expr {$x - 0.4}] [expr {$yr - 25.6}] [expr {$x + 0.4}] [expr {$ys + 5.1}]
    pair metal2 [expr {$x - 0.4}] [expr {$ys + 4.5}] [expr {$x + 2.0}] [expr {$ys + 5.1}]
    pair via1   [expr {$x + 1.2}] [expr {$ys + 4.5}] [expr {$x + 2.0}] [expr {$ys + 5.1}]
    pair metal1 [expr {$x + 1.2}] [expr {$ys + 4.5}] 32.4 [expr {$ys + 5.1}]

    # halves joined at their upper ends
    pair metal2 [expr {$xr_cal - 0.18}] [expr {$yr + 24.9}] [expr {$x + 0.18}] [expr {$yr + 25.5}]

    # cal: lower end of the outer half to its rail
    set x $xr_cal
    pair metal2 [expr {$x - 0.18}] [expr {$yr - 25.6}] [expr {$x + 1.6}] [expr {$yr - 24.2}]
    pair via2   [expr {$x + 0.8}] [expr {$yr - 25.5}] [expr {$x + 1.5}] [expr {$yr - 24.3}]

    # Follower bases
    pair via1   14.5 [expr {$yq - 1.5}] 15.5 [expr {$yq - 0.8}]
    pair metal1 14.5 [expr {$yq - 1.26}] 24.125 [expr {$yq - 1.02}]
    pair via1   27.7 [expr {$yq - 1.5}] 28.3 [expr {$yq - 0.8}]
    pair metal1 27.7 [expr {$yq - 1.26}] 34.125 [expr {$yq - 1.02}]

    # Sinks: nbias gates, vss drains and ring, output sources
    foreach x {22.0 34.0} {
        pair metal1 [expr {$x - 2.5}] [expr {$ysk - 7.0}] [expr {$x + 2.5}] [expr {$ysk - 5.14}]
        pair via1   [expr {$x - 2.3}] [expr {$ysk - 6.9}] [expr {$x + 2.3}] [expr {$ysk - 6.5}]
        pair metal2 [expr {$x - 2.5}] [expr {$ysk - 8.5}] [expr {$x + 2.5}] [expr {$ysk - 6.4}]
        pair via2   [expr {$x - 2.3}] [expr {$ysk - 8.3}] [expr {$x + 2.3}] [expr {$ysk - 7.3}]
        pair metal2 [expr {$x - 4.3}] [expr {$ysk - 3.8}] [expr {$x + 4.3}] [expr {$ysk - 1.8}]
        foreach x1 [list [expr {$x - 4.3}] [expr {$x + 3.95}]] {
            pair metal1 $x1 [expr {$ysk - 3.8}] [expr {$x1 + 0.35}] [expr {$ysk - 1.8}]
            pair via1   $x1 [expr {$ysk - 3.6}] [expr {$x1 + 0.35}] [expr {$ysk - 2.0}]
        }
        foreach column {-2.64 -0.88 0.88 2.64} {
            set c [expr {$x + $column}]
            pair via2 [expr {$c - 0.2}] [expr {$ysk - 3.6}] [expr {$c + 0.2}] [expr {$ysk - 2.0}]
        }
    }
    pair metal2 19.26 [expr {$ysk + 2.0}] 25.5 [expr {$ysk + 3.5}]
    pair metal2 31.26 [expr {$ysk + 2.0}] 36.74 [expr {$ysk + 3.5}]

    # rail: follower collectors to the XQd emitter
    foreach x {25.0 35.0} {
        pair metal1 [expr {$x - 0.4}] [expr {$yq + 1.01}] [expr {$x + 0.4}] [expr {$yq + 4.0}]
    }
    rect metal1 24.6 [expr {$yq + 3.2}] 55.4 [expr {$yq + 4.0}]
    rect metal2 39.5 [expr {$ys - 0.7}] 40.5 [expr {$yq + 4.0}]
    rect via1   39.5 [expr {$yq + 3.2}] 40.5 [expr {$yq + 4.0}]

    # XQd base and collector to vcc
    pair metal1 36.6 [expr {$ys - 1.26}] 37.0 [expr {$ys + 2.1}]
    pair metal1 36.6 [expr {$ys - 1.26}] 38.2 [expr {$ys - 1.02}]
    pair metal1 36.6 [expr {$ys + 1.02}] 38.2 [expr {$ys + 1.46}]
    stack 36.6 [expr {$ys + 1.7}] 37.0 [expr {$ys + 4.0}]
}

# via1 at the bottom of a strip, via2 at its top, on both halves
proc l2::stack {x1 y1 x2 y2} {
    pair metal1 $x1 $y1 $x2 [expr {$y1 + 0.4}]
    pair via1   $x1 $y1 $x2 [expr {$y1 + 0.4}]
    pair metal2 $x1 $y1 $x2 $y2
    pair via2   $x1 [expr {$y2 - 0.4}] $x2 $y2
}

proc l2::pins {} {
    variable height
    foreach {name x} {tapp 15.0 l1p 35.0 l1n 45.0 tapn 65.0} {
        pin $name metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0
    }
    foreach {name x} {tp 25.0 sp 35.0 sn 45.0 tn 55.0} {
        pin $name metal2 [expr {$x - 0.5}] [expr {$height - 1.0}] [expr {$x + 0.5}] $height
    }
}

# ===========================================================================
# Cell
# ===========================================================================

proc l2::draw {} {
    if {[lsearch -exact [cellname list allcells] soar_l2] >= 0} {
        error "soar_l2 is already loaded"
    }
    cellname create soar_l2
    devices
    rails
    wires
    pins
    select clear
    return soar_l2
}

# Magic writes rppd without EXTBlock (111/0), and a GDS read back without it
# holds no resistor. The block is added to the GDS after writing.
proc l2::write {} {
    variable out
    file mkdir $out
    set gds [file join $out soar_l2.gds]
    load soar_l2
    gds write $gds
    exec klayout -b -r [file join $l2::here kit.py] \
        -rd step=extblock -rd gds=$gds
    set cwd [pwd]
    cd $out
    foreach cell [hierarchy soar_l2] {
        load $cell
        save $cell
    }
    load soar_l2
    cd $cwd
    return $gds
}

proc l2::hierarchy {cell} {
    set cells [list $cell]
    foreach child [cellname list children $cell] {
        foreach name [hierarchy $child] {
            if {[lsearch -exact $cells $name] < 0} { lappend cells $name }
        }
    }
    return $cells
}

# ===========================================================================
# Standalone run
# ===========================================================================

if {[lsearch -exact [lmap arg $argv {file normalize $arg}] [file normalize [info script]]] >= 0} {
    drc off
    l2::draw
    l2::write
    quit -noprompt
}
