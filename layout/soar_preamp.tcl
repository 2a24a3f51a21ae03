# ---------------------------------------------------------------------------
# soar_preamp.tcl    Magic layout of the channel preamplifier
# ---------------------------------------------------------------------------

namespace eval preamp {
    variable here    [file dirname [file normalize [info script]]]
    variable kit     $::env(PDK_ROOT)/ihp-sg13g2
    variable library $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    variable width   80.0
    variable height  69.3

    # ------------------------------------------------------------------------
    # Floorplan (um)
    # ------------------------------------------------------------------------
    variable quad_y     7.5
    variable sink_y     24.2
    variable stage2_y   41.6
    variable resistor_y 53.0
    variable vb_y       59.7
    variable fbp_y      63.5
    variable fbn_y      67.5

    # Metal3 rails, lower edge
    variable vss_rail   19.7
    variable nbias_rail 28.4
    variable vcc_rail   47.4

    # Metal4 risers of the stage 1 collectors, under their pins
    variable riser
    array set riser {c1p 15.0 c1n 25.0}

    # Metal3 tracks, centre line
    variable track
    array set track {
        tp 1.0  sp 1.8  sn 2.6  tn 3.4
        collector 10.2  degeneration 16.0  eb1 18.0
        e2 31.1  k2_low 32.1  vb 33.1  d1 34.1  op 35.1  on 36.1
        k2p 44.9  k2n 46.85
        y2n 50.3  load 51.125  y2p 51.6  y2c 56.7
        fb_low 61.6  fb_high 65.5
    }

    # Ports in the order of the subcircuit
    variable ports {sp sn tp tn c1p c1n op on vcc vss nbias}
}

# ---------------------------------------------------------------------------
# Drawing primitives
# ---------------------------------------------------------------------------

proc preamp::um {value} {
    return [format %.3fum $value]
}

proc preamp::rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# A Manhattan wire through a list of points, ends extended by half its width
proc preamp::wire {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Via stack at a point. Metal pads go first, because metal painted over a
# via splits its cuts.
proc preamp::via {x y from to {size 0.3} {pad 0.5}} {
    set levels {metal1 metal2 metal3 metal4 metal5}
    set cuts   {via1 via2 via3 via4}
    set low  [lsearch $levels $from]
    set high [lsearch $levels $to]
    set half [expr {$pad / 2.0}]
    for {set level $low} {$level <= $high} {incr level} {
        rect [lindex $levels $level] [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
    set half [expr {$size / 2.0}]
    for {set level $low} {$level < $high} {incr level} {
        rect [lindex $cuts $level] [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
}

# A Metal3 track with a Metal2 drop to each pin: {x y ?from?}, where from is
# the pin's layer (metal2 when left out). Wires go first, because metal
# painted over a via splits its cuts.
proc preamp::track {y pins} {
    set xs {}
    foreach pin $pins {
        lassign $pin x pin_y from
        lappend xs $x
        wire metal2 0.3 [list $x $pin_y $x $y]
    }
    if {[llength $xs] > 1} {
        wire metal3 0.5 [list [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y]
    }
    foreach pin $pins {
        lassign $pin x pin_y from
        if {$from eq "metal1"} {
            via $x $pin_y metal1 metal2 0.2 0.3
        }
        via $x $y metal2 metal3 0.3 0.5
    }
}

proc preamp::pin {name layer x1 y1 x2 y2} {
    variable ports
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make [expr {[lsearch $ports $name] + 1}]
}

proc preamp::place {cell name x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# npn13G2 is read from the kit's cell library, because Magic's generator
# gives GDS that the kit's deck refuses. From its origin, the base is Metal1
# at y -1.14, the collector Metal1 at y 1.13, and the emitter Metal2 around
# the origin.
proc preamp::read_kit_cells {} {
    variable library
    set before [cellname list allcells]
    gds readonly true
    gds read $library

    # drop the library's other cells, parents before children
    set extra {}
    foreach cell [cellname list allcells] {
        if {$cell ni $before && $cell ne "npn13G2" && ![string match npn13G2_base* $cell]} {
            lappend extra $cell
        }
    }
    while {[llength $extra] > 0} {
        set left {}
        foreach cell $extra {
            if {[catch {cellname delete $cell}] || $cell in [cellname list allcells]} {
                lappend left $cell
            }
        }
        if {[llength $left] == [llength $extra]} break
        set extra $left
    }
}

# HBT pins with Metal1 stubs: base below at dx, collector above, its via
# at reach. Returns {base_x base_y collector_x collector_y emitter_x}.
proc preamp::hbt {name x y {base_dx -0.7} {reach 4.4}} {
    place npn13G2 $name $x $y
    set base_x [expr {$x + $base_dx}]
    set collector_x [expr {$x - 0.715}]
    set collector_y [expr {$y + $reach}]
    rect metal1 [expr {$base_x - 0.2}] [expr {$y - 3.95}] [expr {$base_x + 0.2}] [expr {$y - 1.05}]
    rect metal1 [expr {$x - 0.915}] [expr {$y + 1.1}] [expr {$x - 0.515}] $collector_y
    via $collector_x $collector_y metal1 metal2
    wire metal2 0.4 [list [expr {$x + 0.55}] $y [expr {$x + 0.55}] [expr {$y + 0.5}]]
    return [list $base_x [expr {$y - 3.7}] $collector_x $collector_y [expr {$x + 0.55}]]
}

# Base tied to collector by a Metal1 loop on the left of the cell
proc preamp::hbt_tie {x y} {
    set left [expr {$x - 3.9}]
    wire metal1 0.4 [list [expr {$x - 0.7}] [expr {$y - 3.7}] $left [expr {$y - 3.7}] \
        $left [expr {$y + 4.4}] [expr {$x - 0.715}] [expr {$y + 4.4}]]
}

# hv NMOS sink, w per finger, with guard ring. Sources go to the vss rail,
# gates to the nbias rail, and drains to a Metal3 strap at the origin that
# leaves on Metal2 over the left side of the ring. Returns the exit x.
# The generator's gate vias are left out, since its Metal2 pads are under the
# minimum area and only the top ones can grow. Its gate Metal1 pads are then
# under the minimum area too, so both ends get a larger pad.
proc preamp::sink {name fingers x y} {
    set cell [magic::gencell_makecell sg13g2::sg13_hv_nmos \
        w 10 l 0.5 nf $fingers guard 1 viagate 0]
    place $cell $name $x $y
    set first [expr {$x - $fingers * 0.44}]
    set exit [expr {$first - 0.51}]

    # sources and drains
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set strip_x [expr {$first + 0.88 * $strip}]
        if {$strip % 2 == 0} {
            rect via2 [expr {$strip_x - 0.1}] [expr {$y - 3.7}] [expr {$strip_x + 0.1}] [expr {$y - 3.3}]
        } else {
            set last_drain $strip_x
        }
    }
    wire metal3 0.5 [list $exit $y [expr {$last_drain + 0.05}] $y]
    for {set strip 1} {$strip <= $fingers} {incr strip 2} {
        set strip_x [expr {$first + 0.88 * $strip}]
        rect via2 [expr {$strip_x - 0.1}] [expr {$y - 0.2}] [expr {$strip_x + 0.1}] [expr {$y + 0.2}]
    }
    via $exit $y metal2 metal3 0.3 0.3

    # gates
    for {set gate 0} {$gate < $fingers} {incr gate} {
        set gate_x [expr {$first + 0.88 * $gate + 0.44}]
        rect metal1 [expr {$gate_x - 0.25}] [expr {$y + 5.115}] [expr {$gate_x + 0.25}] [expr {$y + 5.325}]
        rect metal1 [expr {$gate_x - 0.25}] [expr {$y - 5.325}] [expr {$gate_x + 0.25}] [expr {$y - 5.115}]
        rect metal2 [expr {$gate_x - 0.14}] [expr {$y + 5.075}] [expr {$gate_x + 0.14}] [expr {$y + 5.75}]
        rect via1 [expr {$gate_x - 0.1}] [expr {$y + 5.12}] [expr {$gate_x + 0.1}] [expr {$y + 5.32}]
        rect via2 [expr {$gate_x - 0.1}] [expr {$y + 5.45}] [expr {$gate_x + 0.1}] [expr {$y + 5.65}]
    }
    return $exit
}

proc preamp::rppd {name w l x y {orientation 90}} {
    set cell [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0]
    place $cell $name $x $y $orientation
    set half [expr {$l / 2.0 + 0.24}]
    set centre [expr {$orientation == 90 ? $x : $y}]
    return [list [expr {$centre - $half}] [expr {$centre + $half}]]
}

# ---------------------------------------------------------------------------
# The cell
# ---------------------------------------------------------------------------

# Draws soar_preamp in a cell of its own and leaves it loaded
proc preamp::draw {} {
    variable width
    variable height
    variable quad_y
    variable sink_y
    variable stage2_y
    variable resistor_y
    variable vb_y
    variable fbp_y
    variable fbn_y
    variable vss_rail
    variable nbias_rail
    variable vcc_rail
    variable riser
    variable track

    if {[lsearch [cellname list allcells] npn13G2] < 0} {
        read_kit_cells
    }
    cellname create soar_preamp
    load soar_preamp
    snap internal

    # ------------------------------------------------------------------------
    # Rails
    # ------------------------------------------------------------------------
    foreach {net bottom} [list vss $vss_rail nbias $nbias_rail vcc $vcc_rail] {
        rect metal3 0 $bottom $width [expr {$bottom + 2.0}]
        pin $net metal3 0 $bottom 0.5 [expr {$bottom + 2.0}]
        pin $net metal3 [expr {$width - 0.5}] $bottom $width [expr {$bottom + 2.0}]
    }

    # ------------------------------------------------------------------------
    # Input quad and dummies
    # ------------------------------------------------------------------------
    # The quad sits left of its input pins, so that its collectors lie on the
    # risers under the c1p and c1n pins. The inputs come from low-impedance
    # followers and take the jogs instead. The collector vias sit just above
    # the cell's collector, to keep the stage 1 nodes short.
    foreach {name x input pin_x} {XQb1 12 tp 25 XQa2 20 sn 45 XQa1 28 sp 35 XQb2 36 tn 55} {
        set pins($name) [hbt $name $x $quad_y 0 1.8]
        set y $track($input)
        rect metal2 [expr {$pin_x - 0.5}] 0 [expr {$pin_x + 0.5}] [expr {$y + 0.25}]
        pin $input metal2 [expr {$pin_x - 0.5}] 0 [expr {$pin_x + 0.5}] 0.5
        track $y [list [list $pin_x 0.5] [list $x [expr {$quad_y - 3.7}] metal1]]
    }

    # dummies: base, collector and emitter on one Metal2 strap down to vss
    foreach {name x} {XQdl 4.5 XQdr 44.3} {
        lassign [hbt $name $x $quad_y] base_x base_y
        wire metal2 0.4 [list $base_x $base_y $base_x [expr {$vss_rail + 1.0}]]
        via $base_x $base_y metal1 metal2
        via $base_x [expr {$vss_rail + 1.0}] metal2 metal3 0.3 0.3
    }

    # ------------------------------------------------------------------------
    # Sinks
    # ------------------------------------------------------------------------
    # Each quad sink has its exit straight above its emitter.
    set exit(Mvb) [sink XMvb 1  6.74  $sink_y]
    set exit(Mbn) [sink XMbn 1  10.12 $sink_y]
    set exit(Mb1) [sink XMb1 6  15.70 $sink_y]
    set exit(Ma2) [sink XMa2 6  23.70 $sink_y]
    set exit(Ma1) [sink XMa1 6  31.70 $sink_y]
    set exit(Mb2) [sink XMb2 6  39.70 $sink_y]
    set exit(Mbp) [sink XMbp 1  45.28 $sink_y]
    set exit(M2)  [sink XM2  12 53.50 $sink_y]
    set exit(Mfp) [sink XMfp 6  63.90 $sink_y]
    set exit(Mfn) [sink XMfn 6  71.70 $sink_y]

    # ------------------------------------------------------------------------
    # Quad wiring
    # ------------------------------------------------------------------------
    foreach {name sink} {XQb1 Mb1 XQa2 Ma2 XQa1 Ma1 XQb2 Mb2} {
        lassign $pins($name) - - collector($name) collector_y emitter($name)
        wire metal2 0.3 [list $emitter($name) $quad_y $emitter($name) $sink_y]
    }
    track $track(collector) [list [list $collector(XQb1) $collector_y] \
        [list $collector(XQa2) $collector_y] [list $riser(c1p) $track(collector)]]
    track $track(collector) [list [list $riser(c1n) $track(collector)] \
        [list $collector(XQa1) $collector_y] [list $collector(XQb2) $collector_y]]
    via $riser(c1p) $track(collector) metal3 metal4
    via $riser(c1n) $track(collector) metal3 metal4

    # degeneration between the emitter lines
    set y $track(degeneration)
    lassign [rppd XRa 1 4.23 24.55 $y] ra_left ra_right
    lassign [rppd XRb 1 4.23 32.5 $y] rb_left rb_right
    track $y [list [list $emitter(XQa2) $y] [list $ra_left $y]]
    track $y [list [list $ra_right $y] [list $emitter(XQa1) $y]]
    track $y [list [list $rb_right $y] [list $emitter(XQb2) $y]]
    track $track(eb1) [list [list $emitter(XQb1) $track(eb1)] [list $rb_left $y]]

    # ------------------------------------------------------------------------
    # Stage 2, cascode, followers and clamp
    # ------------------------------------------------------------------------
    foreach {name x} {XQla 7.7 XQ2n 17.0 XQ2p 27.0 XQcn 35.0 XQcp 43.0 XQfn 51.0 XQfp 59.0 XQlb 67.0} {
        lassign [hbt $name $x $stage2_y] base($name) base_y collector($name) collector_y emitter($name)
    }
    hbt_tie 7.7 $stage2_y
    hbt_tie 67.0 $stage2_y

    # stage 2 bases onto the risers
    foreach {name net} {XQ2n c1p XQ2p c1n} {
        wire metal1 0.3 [list $riser($net) $base_y $base($name) $base_y]
        via $riser($net) $base_y metal1 metal4
    }

    # Metal2 risers between the devices
    set up(d1)  12.3
    set up(y2n) 47.0
    set up(y2p) 55.0
    set up(op)  63.0
    set up(vb)  72.0
    set up(on)  74.5

    track $track(e2) [list [list $emitter(XQ2n) $stage2_y] [list $emitter(XQ2p) $stage2_y] \
        [list $exit(M2) $sink_y]]
    track $track(k2_low) [list [list $exit(Mbn) $sink_y] [list $emitter(XQcn) $stage2_y]]
    track $track(k2_low) [list [list $emitter(XQcp) $stage2_y] [list $exit(Mbp) $sink_y]]
    track $track(vb) [list [list $exit(Mvb) $sink_y] [list $base(XQcn) $base_y metal1] \
        [list $base(XQcp) $base_y metal1] [list $up(vb) $track(vb)]]
    track $track(d1) [list [list $emitter(XQla) $stage2_y] [list $up(d1) $track(d1)] \
        [list $emitter(XQlb) $stage2_y]]
    track $track(op) [list [list $emitter(XQfp) $stage2_y] [list $exit(Mfp) $sink_y] \
        [list $up(op) $track(op)]]
    track $track(on) [list [list $emitter(XQfn) $stage2_y] [list $exit(Mfn) $sink_y] \
        [list $up(on) $track(on)]]

    track $track(k2n) [list [list $collector(XQ2n) $collector_y] [list $emitter(XQcn) $stage2_y]]
    track $track(k2p) [list [list $collector(XQ2p) $collector_y] [list $emitter(XQcp) $stage2_y]]

    # follower bases out to the risers
    foreach {name net} {XQfn y2n XQfp y2p} {
        wire metal2 0.3 [list $up($net) $base_y $base($name) $base_y]
        via $base($name) $base_y metal1 metal2 0.2 0.3
    }

    set vcc_y [expr {$vcc_rail + 1.0}]
    foreach name {XQla XQfn XQfp XQlb} {
        track $vcc_y [list [list $collector($name) $collector_y]]
    }

    # ------------------------------------------------------------------------
    # Loads and clamp resistors
    # ------------------------------------------------------------------------
    set ry $resistor_y
    foreach {name w l x} {XRc 4 2.65 9.5 XR1p 1 3.27 17.5 XR1n 1 3.27 27.5 \
            XR2n 1 2.31 34.285 XR2p 1 2.31 42.285 XR2c 4 2.31 49.0} {
        lassign [rppd $name $w $l $x $ry 0] bottom top
        set low($name) [list $x $bottom]
        set high($name) [list $x $top]
    }
    foreach {name net} {XR1p c1p XR1n c1n} {
        track $track(load) [list $low($name) [list $riser($net) $track(load)]]
        via $riser($net) $track(load) metal3 metal4
    }
    track [lindex $low(XRc) 1] [list $low(XRc) [list $up(d1) $track(d1)]]
    track $track(y2n) [list [list $collector(XQcn) $collector_y] $low(XR2n) [list $up(y2n) $base_y]]
    track $track(y2p) [list [list $collector(XQcp) $collector_y] $low(XR2p) [list $up(y2p) $base_y]]
    track $vcc_y [list $low(XR2c)]
    track $track(y2c) [list $high(XR2n) $high(XR2p) $high(XR2c)]
    track $track(y2c) [list $high(XRc) $high(XR1p) $high(XR1n)]

    # ------------------------------------------------------------------------
    # Cascode base
    # ------------------------------------------------------------------------
    lassign [rppd XRvb 0.5 19.5 54.0 $vb_y] rvb_vcc rvb_vb
    wire metal2 0.3 [list $rvb_vcc $vcc_y $rvb_vcc $vb_y]
    via $rvb_vcc $vcc_y metal2 metal3 0.3 0.5
    wire metal2 0.3 [list $up(vb) $track(vb) $up(vb) $vb_y $rvb_vb $vb_y]

    # MIM: bottom plate (Metal5) on vb, top plate (TopMetal1) on vcc
    set cap [magic::gencell_makecell sg13g2::cap_cmim w 10 l 10]
    place $cap XCvb 70.0 56.0
    via $up(vb) 55.0 metal2 metal5 0.3 0.6
    rect metal6 68.6 47.2 70.4 52.0
    rect metal5 67.8 47.6 70.4 49.2
    via 68.3 $vcc_y metal3 metal5 0.3 0.6
    rect via5 69.05 47.95 69.95 48.85

    # ------------------------------------------------------------------------
    # Feedback and outputs
    # ------------------------------------------------------------------------
    # The feedback resistors sit as far right as the edge strap allows, to
    # shorten their stage 1 ends.
    lassign [rppd XRfp 0.5 70 41.0 $fbp_y] rfp_c1n rfp_op
    lassign [rppd XRfn 0.5 70 41.0 $fbn_y] rfn_c1p rfn_on

    track $track(fb_low) [list [list $rfp_c1n $fbp_y] [list $riser(c1n) $track(fb_low)]]
    via $riser(c1n) $track(fb_low) metal3 metal4
    track $track(fb_high) [list [list $rfn_c1p $fbn_y] [list $riser(c1p) $track(fb_high)]]
    via $riser(c1p) $track(fb_high) metal3 metal4
    track $track(fb_low) [list [list 55 $track(fb_low)] [list $up(op) $track(op)] [list $rfp_op $fbp_y]]
    track $track(fb_high) [list [list 65 $track(fb_high)] [list $up(on) $track(on)] [list $rfn_on $fbn_y]]

    # stage 1 risers and output pins
    set pin_y [expr {$height - 0.25}]
    foreach net {c1p c1n} {
        set x $riser($net)
        wire metal4 0.3 [list $x $track(collector) $x $pin_y]
        via $x $pin_y metal2 metal4
        pin $net metal2 [expr {$x - 0.5}] [expr {$height - 0.5}] [expr {$x + 0.5}] $height
    }
    foreach {net x} {op 55 on 65} {
        set y $track([expr {$net eq "op" ? "fb_low" : "fb_high"}])
        rect metal2 [expr {$x - 0.5}] [expr {$y - 0.25}] [expr {$x + 0.5}] $height
        pin $net metal2 [expr {$x - 0.5}] [expr {$height - 0.5}] [expr {$x + 0.5}] $height
    }
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

# Magic writes rppd without EXTBlock (111/0), which layout/kit.py adds.
proc preamp::add_extblock {gds} {
    exec klayout -b -r [file join $preamp::here kit.py] \
        -rd step=extblock -rd gds=$gds
}

proc preamp::hierarchy {cell} {
    set cells [list $cell]
    foreach child [cellname list children $cell] {
        foreach one [hierarchy $child] {
            if {$one ni $cells} {lappend cells $one}
        }
    }
    return $cells
}

proc preamp::write {folder} {
    file mkdir $folder
    load soar_preamp
    gds write $folder/soar_preamp.gds
    add_extblock $folder/soar_preamp.gds
    foreach cell [hierarchy soar_preamp] {
        load $cell
        save [file join $folder $cell]
    }
    load soar_preamp
}

# stand-alone run
if {[lsearch -glob $::argv *soar_preamp.tcl] >= 0} {
    preamp::draw
    preamp::write build/layout
    quit -noprompt
}
