# ---------------------------------------------------------------------------
# routes.tcl    length check of the soar_core channel routes
# ---------------------------------------------------------------------------

namespace eval routes {
    # largest spread of a group, (longest - shortest) / shortest
    variable tolerance 0.02
}

# route table of a layout/routes.tcl file, read in a safe interpreter
proc routes::table {path} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    set child [interp create -safe]
    try {
        $child eval $text
        set table [$child eval {set routes::table}]
    } finally {
        interp delete $child
    }
    if {[llength $table] % 4 != 0} {
        error "$path: every route needs a name, layer, width and points"
    }
    return $table
}

# length over width of one route, Manhattan segments only
proc routes::squares {points width} {
    if {![string is double -strict $width] || $width <= 0} {
        error "width '$width' is not a positive number"
    }
    if {[llength $points] % 2 != 0} {
        error "odd count of coordinates in {$points}"
    }
    if {[llength $points] < 4} {
        error "a route needs two points at least, got {$points}"
    }
    foreach value $points {
        if {![string is double -strict $value]} {
            error "'$value' is not a number in {$points}"
        }
    }

    set length 0.0
    foreach {x0 y0} [lrange $points 0 1] break
    foreach {x1 y1} [lrange $points 2 end] {
        if {$x1 != $x0 && $y1 != $y0} {
            error "diagonal segment from ($x0, $y0) to ($x1, $y1)"
        }
        set length [expr {$length + abs($x1 - $x0) + abs($y1 - $y0)}]
        set x0 $x1
        set y0 $y1
    }
    return [expr {$length / $width}]
}

# squares of every route, by name
proc routes::lengths {table} {
    set lengths [dict create]
    foreach {name layer width points} $table {
        if {[dict exists $lengths $name]} {
            error "route $name is given twice"
        }
        if {[llength $layer] < 1 || [llength $layer] > 2} {
            error "route $name: give one layer, or one for horizontal and one for vertical segments"
        }
        if {[catch {routes::squares $points $width} result]} {
            error "route $name: $result"
        }
        dict set lengths $name $result
    }
    return $lengths
}

proc routes::spread {values} {
    set shortest [tcl::mathfunc::min {*}$values]
    set longest  [tcl::mathfunc::max {*}$values]
    return [expr {($longest - $shortest) / $shortest}]
}

# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

# The L1 branches (l1p_k, l1n_k) of every slice must agree in squares, and so
# must the tap routes (tapp_k, tapn_k). Returns each group's spread.
proc routes::check {table} {
    variable tolerance
    set groups [dict create l1 {} tap {}]
    dict for {name squares} [routes::lengths $table] {
        switch -regexp -- $name {
            {^l1[pn]_[1-7]$}   { dict lappend groups l1 $name $squares }
            {^tap[pn]_[1-7]$}  { dict lappend groups tap $name $squares }
            default            { error "route $name is no L1 branch or tap route" }
        }
    }

    set result [dict create]
    dict for {group pairs} $groups {
        if {[llength $pairs] == 0} continue
        set spread [routes::spread [dict values $pairs]]
        if {$spread > $tolerance} {
            set order [lsort -stride 2 -index 1 -real $pairs]
            error [format "%s routes differ by %.1f %%: %s %.2f squares, %s %.2f squares" \
                $group [expr {100.0 * $spread}] {*}[lrange $order 0 1] {*}[lrange $order end-1 end]]
        }
        dict set result $group $spread
    }
    if {[dict size $result] == 0} {
        error "the table holds no L1 branch or tap route"
    }
    return $result
}
