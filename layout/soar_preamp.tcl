# ---------------------------------------------------------------------------
# soar_preamp.tcl    Magic layout of the channel preamplifier
# ---------------------------------------------------------------------------

namespace eval preamp {
    variable kit     $::env(PDK_ROOT)/ihp-sg13g2
    variable library $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    variable width   80.0
    variable height  69.3

    # ------------------------------------------------------------------------
    # Floorplan (um)
    # ------------------------------------------------------------------------
    variable quad_y     5.5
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

    # Metal3 tracks, centre line
    variable track
    array set track {
        c1p_in 10.8  c1n_in 11.8
        e_quad 16.6  eb2 17.6
        op 31.1  on 32.1  e2 33.1  k2p 34.1  k2n 35.1  vb 36.1  stage2 37.1
        collector 46.85
        d2 56.65  y2c 57.65
        fb_low 61.5  fb_high 65.5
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

# HBT pins with Metal1 stubs leaving the cell: base below at dx, collector
# above. Returns {base_x base_y collector_x collector_y emitter_x}.
proc preamp::hbt {name x y {base_dx -0.7}} {
    place npn13G2 $name $x $y
    set base_x [expr {$x + $base_dx}]
    set collector_x [expr {$x - 0.715}]
    rect metal1 [expr {$base_x - 0.2}] [expr {$y - 3.95}] [expr {$base_x + 0.2}] [expr {$y - 1.05}]
    rect metal1 [expr {$x - 0.915}] [expr {$y + 1.1}] [expr {$x - 0.515}] [expr {$y + 4.4}]
    via $collector_x [expr {$y + 4.4}] metal1 metal2
    wire metal2 0.4 [list [expr {$x + 0.55}] $y [expr {$x + 0.55}] [expr {$y + 0.5}]]
    return [list $base_x [expr {$y - 3.7}] $collector_x [expr {$y + 4.4}] [expr {$x + 0.55}]]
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
    return [expr {$l / 2.0 + 0.24}]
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
    foreach {name x input} {XQdl 15 "" XQb1 25 tp XQa1 35 sp XQa2 45 sn XQb2 55 tn XQdr 65 ""} {
        set pins($name) [hbt $name $x $quad_y 0]
        if {$input ne ""} {
            via $x [expr {$quad_y - 3.7}] metal1 metal2
            rect metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] [expr {$quad_y - 3.45}]
            pin $input metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 0.5
        }
    }

    # dummies: every terminal on vss, reached over the ring of the sink above,
    # with a substrate tap under the base loop
    foreach {x strap} {15 15.24 65 66.19} {
        set top [expr {$quad_y + 4.4}]
        set left [expr {$x - 4.5}]
        rect psd [expr {$left - 0.4}] [expr {$quad_y - 2.0}] [expr {$left + 0.4}] [expr {$quad_y + 2.0}]
        rect psc [expr {$left - 0.15}] [expr {$quad_y - 1.8}] [expr {$left + 0.15}] [expr {$quad_y + 1.8}]
        wire metal1 0.4 [list $x [expr {$quad_y - 3.7}] $left [expr {$quad_y - 3.7}] \
            $left $top [expr {$x - 0.715}] $top]
        wire metal2 0.5 [list [expr {$x - 0.715}] $top $strap $top]
        wire metal2 0.4 [list [expr {$x + 0.55}] $quad_y [expr {$x + 0.55}] $top]
        wire metal2 0.3 [list $strap $top $strap [expr {$vss_rail + 1.0}]]
        via [expr {$x - 0.715}] $top metal1 metal2
        via $strap [expr {$vss_rail + 1.0}] metal2 metal3 0.3 0.3
    }

    # ------------------------------------------------------------------------
    # Degeneration
    # ------------------------------------------------------------------------
    set y 14.3
    set end [rppd XRa 1 4.23 40.5 $y]
    set ra_left [expr {40.5 - $end}]
    set ra_right [expr {40.5 + $end}]
    set end [rppd XRb 1 4.23 20.0 $y]
    set rb_left [expr {20.0 - $end}]
    set rb_right [expr {20.0 + $end}]

    # ------------------------------------------------------------------------
    # Sinks
    # ------------------------------------------------------------------------
    set exit(M2)  [sink XM2  12  9.45 $sink_y]
    set exit(Mfp) [sink XMfp 6  19.81 $sink_y]
    set exit(Mb1) [sink XMb1 6  28.0  $sink_y]
    set exit(Ma1) [sink XMa1 6  36.0  $sink_y]
    set exit(Ma2) [sink XMa2 6  44.0  $sink_y]
    set exit(Mb2) [sink XMb2 6  52.0  $sink_y]
    set exit(Mfn) [sink XMfn 6  59.72 $sink_y]
    set exit(Mbp) [sink XMbp 1  65.24 $sink_y]
    set exit(Mbn) [sink XMbn 1  68.56 $sink_y]
    set exit(Mvb) [sink XMvb 1  71.88 $sink_y]

    # ------------------------------------------------------------------------
    # Quad wiring
    # ------------------------------------------------------------------------
    lassign $pins(XQb1) - - qb1_c qc_y qb1_e
    lassign $pins(XQa1) - - qa1_c - qa1_e
    lassign $pins(XQa2) - - qa2_c - qa2_e
    lassign $pins(XQb2) - - qb2_c - qb2_e
    set c1n_up 31.15
    set c1p_up 47.15

    track $track(c1p_in) [list [list $qb1_c $qc_y] [list $qa2_c $qc_y] [list $c1p_up $track(c1p_in)]]
    track $track(c1n_in) [list [list $qa1_c $qc_y] [list $qb2_c $qc_y] [list $c1n_up $track(c1n_in)]]
    track $track(e_quad) [list [list $rb_left $y] [list $exit(Mb1) $sink_y] [list $qb1_e $quad_y]]
    rect metal2 $exit(Mb1) [expr {$track(e_quad) - 0.25}] $qb1_e [expr {$track(e_quad) + 0.25}]
    track $track(e_quad) [list [list $exit(Ma1) $sink_y] [list $qa1_e $quad_y] [list $ra_left $y]]
    track $track(e_quad) [list [list $ra_right $y] [list $exit(Ma2) $sink_y] [list $qa2_e $quad_y]]
    track $track(eb2) [list [list $rb_right $y] [list $exit(Mb2) $sink_y] [list $qb2_e $quad_y]]

    # ------------------------------------------------------------------------
    # Stage 2, cascode, followers and clamp
    # ------------------------------------------------------------------------
    foreach {name x} {XQfp 8.5 XQcp 17.5 XQ2p 26.5 XQla 35.5 XQlb 44.5 XQ2n 53.5 XQcn 62.5 XQfn 71.5} {
        lassign [hbt $name $x $stage2_y] base($name) base_y collector($name) collector_y emitter($name)
    }
    hbt_tie 35.5 $stage2_y
    hbt_tie 44.5 $stage2_y

    # Metal2 risers through the stage 2 row
    set up(y2p) 13.0
    set up(k2p) 22.0
    set up(d1)  40.0
    set up(op)  57.4
    set up(k2n) 58.6
    set up(vb)  66.4
    set up(y2n) 67.6
    set up(on)  76.0

    track $track(op)  [list [list $emitter(XQfp) $stage2_y] [list $exit(Mfp) $sink_y] [list $up(op) $track(op)]]
    track $track(on)  [list [list $exit(Mfn) $sink_y] [list $emitter(XQfn) $stage2_y] [list $up(on) $track(on)]]
    track $track(e2)  [list [list $exit(M2) $sink_y] [list $emitter(XQ2p) $stage2_y] [list $emitter(XQ2n) $stage2_y]]
    track $track(k2p) [list [list $emitter(XQcp) $stage2_y] [list $up(k2p) $track(k2p)] [list $exit(Mbp) $sink_y]]
    track $track(k2n) [list [list $up(k2n) $track(k2n)] [list $emitter(XQcn) $stage2_y] [list $exit(Mbn) $sink_y]]
    track $track(vb)  [list [list $base(XQcp) $base_y metal1] [list $base(XQcn) $base_y metal1] \
        [list $up(vb) $track(vb)] [list $exit(Mvb) $sink_y]]
    set y $track(stage2)
    track $y [list [list $base(XQfp) $base_y metal1] [list $up(y2p) $y]]
    track $y [list [list $base(XQ2p) $base_y metal1] [list $c1n_up $track(c1n_in)]]
    track $y [list [list $emitter(XQla) $stage2_y] [list $up(d1) $y] [list $emitter(XQlb) $stage2_y]]
    track $y [list [list $c1p_up $track(c1p_in)] [list $base(XQ2n) $base_y metal1]]
    track $y [list [list $up(y2n) $y] [list $base(XQfn) $base_y metal1]]

    # ------------------------------------------------------------------------
    # Loads and clamp resistors
    # ------------------------------------------------------------------------
    set ry $resistor_y
    foreach {name w l x} {XR2p 1 2.31 10 XR1n 1 3.27 28 XRc 4 2.65 36 XR1p 1 3.27 45 XR2c 4 2.31 52 XR2n 1 2.31 62} {
        set end [rppd $name $w $l $x $ry 0]
        set low($name) [list $x [expr {$ry - $end}]]
        set high($name) [list $x [expr {$ry + $end}]]
    }
    set y $track(collector)
    track $y [list $low(XR2p) [list $up(y2p) $track(stage2)] [list $collector(XQcp) $collector_y]]
    track $y [list [list $up(k2p) $track(k2p)] [list $collector(XQ2p) $collector_y]]
    track $y [list $low(XR1n) [list $c1n_up $track(stage2)]]
    track $y [list $low(XRc) [list $up(d1) $track(stage2)]]
    track $y [list $low(XR1p) [list $c1p_up $track(stage2)]]
    track $y [list [list $collector(XQ2n) $collector_y] [list $up(k2n) $track(k2n)]]
    track $y [list [list $collector(XQcn) $collector_y] $low(XR2n) [list $up(y2n) $track(stage2)]]
    set vcc_y [expr {$vcc_rail + 1.0}]
    foreach name {XQfp XQla XQlb XQfn} {
        track $vcc_y [list [list $collector($name) $collector_y]]
    }
    track $vcc_y [list $low(XR2c)]
    track $track(d2)  [list $high(XR1n) $high(XRc) $high(XR1p)]
    track $track(y2c) [list $high(XR2p) $high(XR2c) $high(XR2n)]

    # ------------------------------------------------------------------------
    # Cascode base
    # ------------------------------------------------------------------------
    set end [rppd XRvb 0.5 19.5 54.0 $vb_y]
    set rvb_vcc [expr {54.0 - $end}]
    set rvb_vb [expr {54.0 + $end}]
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
    set end [rppd XRfp 0.5 70 40.0 $fbp_y]
    set rfp_c1n [expr {40.0 - $end}]
    set rfp_op [expr {40.0 + $end}]
    set end [rppd XRfn 0.5 70 39.0 $fbn_y]
    set rfn_c1p [expr {39.0 - $end}]
    set rfn_on [expr {39.0 + $end}]

    foreach {net x} {c1p 15 c1n 25 op 55 on 65} {
        set y [expr {$net in {c1n op} ? $track(fb_low) : $track(fb_high)}]
        rect metal2 [expr {$x - 0.5}] [expr {$y - 0.25}] [expr {$x + 0.5}] $height
        pin $net metal2 [expr {$x - 0.5}] [expr {$height - 0.5}] [expr {$x + 0.5}] $height
    }
    set y $track(fb_low)
    track $y [list [list $rfp_c1n $fbp_y] [list 25 $y] [list $c1n_up $track(collector)]]
    track $y [list [list 55 $y] [list $up(op) $track(op)] [list $rfp_op $fbp_y]]
    set y $track(fb_high)
    track $y [list [list $rfn_c1p $fbn_y] [list 15 $y] [list $c1p_up $track(collector)]]
    track $y [list [list 65 $y] [list $rfn_on $fbn_y] [list $up(on) $track(on)]]
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

# Magic writes rppd without EXTBlock (111/0). Each rppd cell gets its poly
# heads and body (5/0 and 128/0) grown by 0.18 um on that layer, as the kit's
# own cell has.
proc preamp::add_extblock {gds} {
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set code {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
poly, body, block = layout.layer(5, 0), layout.layer(128, 0), layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd") and cell.shapes(block).is_empty():
        region = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))
        grown = region.merged().sized(180)
        cell.shapes(block).insert(grown)
layout.write(sys.argv[1])
}
    exec $python -c $code $gds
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
