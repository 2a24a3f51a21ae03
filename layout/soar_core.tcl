# ---------------------------------------------------------------------------
# soar_core.tcl    seven channel slices and their channel routes
# ---------------------------------------------------------------------------

# Run in Magic with the kit's magicrc. SOAR_CELLS may name another folder
# that holds soar_l2.tcl and soar_preamp.tcl.

set root [file dirname [file dirname [file normalize [info script]]]]
set cells [file join $root layout]
if {[info exists env(SOAR_CELLS)]} { set cells [file normalize $env(SOAR_CELLS)] }

source [file join $cells soar_l2.tcl]
source [file join $cells soar_preamp.tcl]
source [file join $root layout routes.tcl]

namespace eval core {
    variable width    80.0
    variable slices   7
    variable strap    1.0
    variable pin      1.0
    variable output   build/layout/soar_core.gds

    # Straps take the supply nets in turn, over the positions x = 1 and
    # x = 79 of slice 1, then slice 2 and so on.
    variable strap_nets {vss vcc nbias}

    variable l2_rails     {vss vcc nbias cal calb}
    variable preamp_rails {vss vcc nbias}
    variable outputs      {c1p 15 c1n 25 op 55 on 65}
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

proc core::rect {x0 y0 x1 y1 layer} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc core::tag {x0 y0 x1 y1 layer name side} {
    box values $x0 $y0 $x1 $y1
    label $name $side $layer
}

# layer of a route's segment, horizontal or vertical
proc core::layer {layers horizontal} {
    return [lindex $layers [expr {$horizontal || [llength $layers] == 1 ? 0 : 1}]]
}

# via between two adjacent metals, as metal2 and metal3 give via2
proc core::via {lower upper} {
    set levels [lsort -integer [list [string range $lower 5 end] [string range $upper 5 end]]]
    return via[lindex $levels 0]
}

# Segments overlap by half a width at the corners; the two ends stay flush.
proc core::wire {layers width points} {
    set half [expr {$width / 2.0}]
    set last [expr {[llength $points] / 2 - 1}]
    set previous ""
    for {set i 0} {$i < $last} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x0 y0 x1 y1
        set start [expr {$i > 0 ? $half : 0.0}]
        set end   [expr {$i < $last - 1 ? $half : 0.0}]
        set layer [core::layer $layers [expr {$y0 == $y1}]]
        if {$y0 == $y1} {
            set left  [expr {$x0 < $x1 ? $x0 - $start : $x1 - $end}]
            set right [expr {$x0 < $x1 ? $x1 + $end : $x0 + $start}]
            core::rect $left [expr {$y0 - $half}] $right [expr {$y0 + $half}] $layer
        } else {
            set bottom [expr {$y0 < $y1 ? $y0 - $start : $y1 - $end}]
            set top    [expr {$y0 < $y1 ? $y1 + $end : $y0 + $start}]
            core::rect [expr {$x0 - $half}] $bottom [expr {$x0 + $half}] $top $layer
        }
        if {$previous ne "" && $previous ne $layer} {
            core::rect [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x0 + $half}] [expr {$y0 + $half}] \
                [core::via $previous $layer]
        }
        set previous $layer
    }
}

# via stack under a route's last width, metal2 stub up to the floor
proc core::drop {layers width points} {
    variable pin
    set half [expr {$width / 2.0}]
    lassign [lrange $points end-3 end] x_from y_from x y
    set layer [core::layer $layers [expr {$y_from == $y}]]
    set y0 [expr {$y - $width}]
    # TopVia1 cuts need 0.42 um of TopMetal1 around them (TV1.d), which a
    # via5 as wide as the wire does not leave, so via5 is drawn inset.
    for {set level 2} {$level < [string range $layer 5 end]} {incr level} {
        set inset [expr {$level == 5 ? 0.4 : 0.0}]
        core::rect [expr {$x - $half + $inset}] [expr {$y0 + $inset}] \
            [expr {$x + $half - $inset}] [expr {$y - $inset}] via$level
    }
    core::rect [expr {$x - $pin / 2.0}] $y0 [expr {$x + $pin / 2.0}] $routes::floor metal2
}

# ---------------------------------------------------------------------------
# Cells below
# ---------------------------------------------------------------------------

proc core::bounds {cell} {
    load $cell
    select top cell
    set bounds [box values]
    select clear
    return $bounds
}

# A rail is found from its label. Only the rail's height is taken from the
# metal3 chunk under the label, since Magic ends a chunk at every via.
proc core::rail {cell net} {
    variable width
    load $cell
    box values -1000 -1000 -1000 -1000
    findlabel $net
    lassign [box values] x0 y0 x1 y1
    if {$x0 == -1000} { error "$cell has no label $net" }
    set x [expr {min(max(($x0 + $x1) / 2.0, 0.5), $width - 0.5)}]
    set y [expr {($y0 + $y1) / 2.0}]
    box values $x $y $x $y
    select chunk metal3,via2,via3
    lassign [select bbox] left bottom right top
    select clear
    if {abs($top - $bottom - 2.0) > 0.01} {
        error "$cell: metal3 under label $net is not a 2 um rail ($bottom to $top)"
    }
    return [list $bottom $top]
}

proc core::slice {l2_height} {
    load soar_slice
    box values 0 0 0 0
    getcell soar_l2
    identify l2
    box values 0 $l2_height 0 $l2_height
    getcell soar_preamp
    identify preamp
}

# ---------------------------------------------------------------------------
# Core
# ---------------------------------------------------------------------------

proc core::draw {} {
    variable width
    variable slices
    variable strap
    variable strap_nets
    variable l2_rails
    variable preamp_rails
    variable outputs
    set floor $routes::floor

    l2::draw
    preamp::draw

    lassign [core::bounds soar_l2] x0 y0 x1 l2_height
    if {$x0 != 0 || $y0 != 0 || $x1 != $width} {
        error "soar_l2 spans $x0 $y0 $x1 $l2_height, not 0 0 $width and up"
    }
    lassign [core::bounds soar_preamp] x0 y0 x1 preamp_height
    if {$x0 != 0 || $y0 != 0 || $x1 != $width} {
        error "soar_preamp spans $x0 $y0 $x1 $preamp_height, not 0 0 $width and up"
    }
    set top [expr {$floor + $l2_height + $preamp_height}]

    foreach net $l2_rails {
        dict set lower $net [lmap y [core::rail soar_l2 $net] {expr {$y + $floor}}]
    }
    foreach net $preamp_rails {
        dict set upper $net [lmap y [core::rail soar_preamp $net] {expr {$y + $floor + $l2_height}}]
    }

    core::slice $l2_height

    # slices
    load soar_core
    for {set k 1} {$k <= $slices} {incr k} {
        set x [expr {$width * ($k - 1)}]
        box values $x $floor $x $floor
        getcell soar_slice
        identify slice_$k
    }

    # channel routes
    foreach {name layer route_width points} $routes::table {
        core::wire $layer $route_width $points
        if {$layer ne "metal2"} { core::drop $layer $route_width $points }
    }

    # rail straps
    set half [expr {$strap / 2.0}]
    set turn 0
    set strapped {}
    for {set k 1} {$k <= $slices} {incr k} {
        foreach offset {1 79} {
            set net [lindex $strap_nets [expr {$turn % [llength $strap_nets]}]]
            incr turn
            set x0 [expr {$width * ($k - 1) + $offset - $half}]
            set x1 [expr {$x0 + $strap}]
            lassign [dict get $lower $net] bottom low_top
            lassign [dict get $upper $net] high_bottom high_top
            core::rect $x0 $bottom $x1 $high_top metal2
            core::rect $x0 $bottom $x1 $low_top via2
            core::rect $x0 $high_bottom $x1 $high_top via2
            if {![dict exists $strapped $net]} {
                set middle [expr {($low_top + $high_bottom) / 2.0}]
                dict set strapped $net [list $x0 [expr {$middle - $half}] $x1 [expr {$middle + $half}]]
            }
        }
    }

    # ports
    set labelled {}
    foreach {name layer route_width points} $routes::table {
        set net [regsub {^(l1[pn])_[1-7]$} $name {\1}]
        if {$net in $labelled} continue
        lappend labelled $net
        lassign [lrange $points 0 3] x y x1 y1
        set half [expr {$route_width / 2.0}]
        set metal [core::layer $layer [expr {$y == $y1}]]
        core::tag [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + $route_width}] $metal $net s
    }

    foreach net {cal calb} {
        lassign [dict get $lower $net] bottom high
        core::rect 0 $bottom 2 $high metal3
        core::tag 0 $bottom 2 $high metal3 $net w
    }

    # Output labels sit on a copy of the top 1 um of each preamp pin, so that
    # the metal under them belongs to the top cell.
    for {set k 1} {$k <= $slices} {incr k} {
        foreach {net offset} $outputs {
            set x [expr {$width * ($k - 1) + $offset}]
            core::rect [expr {$x - 0.5}] [expr {$top - 1}] [expr {$x + 0.5}] $top metal2
            core::tag [expr {$x - 0.5}] [expr {$top - 1}] [expr {$x + 0.5}] $top metal2 ${net}_$k n
        }
    }

    foreach net {vcc vss nbias} {
        core::tag {*}[dict get $strapped $net] metal2 $net c
    }

    # port order of cir/soar_core.spice
    set order {l1p l1n}
    for {set k 1} {$k <= $slices} {incr k} { lappend order tapp_$k tapn_$k }
    lappend order cal calb
    for {set k 1} {$k <= $slices} {incr k} {
        foreach {net offset} $outputs { lappend order ${net}_$k }
    }
    lappend order vcc vss nbias

    # port makeall takes only the labels inside the box
    select top cell
    port makeall
    set index 0
    foreach net $order { port $net index [incr index] }
    return $order
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

if {[catch {
    set ports [core::draw]
    select top cell
    puts "soar_core: [llength $ports] ports, bounds [box values]"
    set path [file join $root $core::output]
    file mkdir [file dirname $path]
    gds write $path
    preamp::add_extblock $path
    puts "soar_core: wrote $path"
} problem]} {
    puts stderr "soar_core: $problem"
    exit 1
}
quit -noprompt
