# ---------------------------------------------------------------------------
# datasheet.tcl    datasheet tables from a sign-off run
# ---------------------------------------------------------------------------

package require csv

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Views of benches that simulate no transistors. Every other row takes
    # its view from the netlist column of values.csv.
    variable bench_views {
        model model
        logic RTL
        flow  {routed netlist}
    }
    variable netlist_views {
        schematic  schematic
        layout     extracted
        configured extracted
    }
    variable spec_keys {name figure min max unit samples corners stretch about
        at reason statistic cell out_of_reach}
}

proc datasheet::read_text {path} {
    if {![file exists $path]} {
        error "datasheet: $path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------------------
# Specification rows
# ---------------------------------------------------------------------------

# One TOML value of a [[spec]] or [[corner]] table: a string, a number, a
# boolean, or an array of strings and numbers. An inline table is kept as
# its text.
proc datasheet::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> inner]} {
        return $inner
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [split $inner ,] {
            set item [string trim $item]
            if {$item eq ""} continue
            lappend items [datasheet::toml_value $item $where]
        }
        return $items
    }
    if {[regexp {^\{.*\}$} $text]} {
        return $text
    }
    error "datasheet: $where: cannot read value '$text'"
}

# strip a comment that lies outside a string
proc datasheet::uncomment {line} {
    set quoted 0
    set index 0
    foreach char [split $line ""] {
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            return [string range $line 0 $index-1]
        }
        incr index
    }
    return $line
}

# Rows, corners and name of a configuration, its includes first. Only the
# keys of [[spec]] and [[corner]] tables are read, and the top level's
# include and name.
proc datasheet::read_config {path} {
    variable root
    variable spec_keys
    set config [dict create name [file rootname [file tail $path]] rows {} corners {}]
    set section top
    set current {}
    set number 0
    foreach line [split [datasheet::read_text $path] \n] {
        incr number
        set where "[file tail $path] line $number"
        set line [string trim [datasheet::uncomment $line]]
        if {$line eq ""} continue

        # section headers
        if {[regexp {^\[\[?\s*([\w.]+)\s*\]\]?$} $line -> header]} {
            datasheet::close_table config $section $current
            set section [expr {[string match {\[\[*} $line] ? $header : "table"}]
            set current [dict create]
            continue
        }
        if {![regexp {^([A-Za-z_][\w-]*)\s*=\s*(.*)$} $line -> key value]} {
            if {$section in {spec corner}} {
                error "datasheet: $where: cannot read '$line'"
            }
            continue
        }

        # top level
        if {$section eq "top"} {
            switch -- $key {
                include {
                    set included [datasheet::read_config \
                        [file join $root [datasheet::toml_value $value $where]]]
                    set marked [lmap row [dict get $included rows] {dict set row included 1}]
                    dict set config rows [concat [dict get $config rows] $marked]
                    dict set config corners [concat [dict get $config corners] [dict get $included corners]]
                }
                name {
                    dict set config name [datasheet::toml_value $value $where]
                }
            }
            continue
        }

        # rows and corners
        if {$section eq "spec"} {
            if {$key ni $spec_keys} {
                error "datasheet: $where: unknown key '$key' in a spec row"
            }
            dict set current $key [datasheet::toml_value $value $where]
        } elseif {$section eq "corner" && $key eq "name"} {
            dict set current name [datasheet::toml_value $value $where]
        }
    }
    datasheet::close_table config $section $current
    return $config
}

proc datasheet::close_table {configName section table} {
    upvar 1 $configName config
    switch -- $section {
        spec {
            foreach key {name figure} {
                if {![dict exists $table $key]} {
                    error "datasheet: a spec row has no $key"
                }
            }
            foreach key {min max samples} {
                if {[dict exists $table $key]} {
                    datasheet::number [dict get $table $key] "row [dict get $table name] $key"
                }
            }
            dict lappend config rows $table
        }
        corner {
            if {![dict exists $table name]} {
                error "datasheet: a corner has no name"
            }
            dict lappend config corners [dict get $table name]
        }
    }
}

proc datasheet::number {value what} {
    if {![string is double -strict $value]} {
        error "datasheet: $what: '$value' is not a number"
    }
    return $value
}

# ---------------------------------------------------------------------------
# Values and pending rows
# ---------------------------------------------------------------------------

# values.csv as a dict of row name to a list of {value where netlist}
proc datasheet::read_values {path} {
    set lines [split [string trim [datasheet::read_text $path]] \n]
    set header [csv::split [string trim [lindex $lines 0]]]
    foreach name {row where value unit netlist} {
        set column($name) [lsearch -exact $header $name]
        if {$column($name) < 0} {
            error "datasheet: $path has no column '$name'"
        }
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [csv::split $line]
        if {[llength $fields] != [llength $header]} {
            error "datasheet: $path line $number has [llength $fields] fields for [llength $header] columns"
        }
        set row [lindex $fields $column(row)]
        if {$row eq ""} continue
        set value [lindex $fields $column(value)]
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "datasheet: $path line $number: value '$value' is not a number"
        }
        dict lappend values $row [list $value [lindex $fields $column(where)] [lindex $fields $column(netlist)]]
    }
    return $values
}

# pending reasons of one configuration's spec rows, as key pattern to reason
proc datasheet::read_pending {path} {
    set pending [dict create]
    foreach line [split [datasheet::read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(.+)$} $line -> key reason]} {
            error "datasheet: pending row '$line' has no reason"
        }
        dict set pending $key $reason
    }
    return $pending
}

proc datasheet::pending_reason {pending config row} {
    dict for {key reason} $pending {
        if {[string match $key "$config:spec:$row"]} {
            return $reason
        }
    }
    return ""
}

# ---------------------------------------------------------------------------
# Worst figure and status
# ---------------------------------------------------------------------------

# Distance inside the limits, negative outside. A row without limits has
# none, and its worst is the value farthest from zero.
proc datasheet::margin {row value} {
    set margins {}
    if {[dict exists $row min]} { lappend margins [expr {$value - [dict get $row min]}] }
    if {[dict exists $row max]} { lappend margins [expr {[dict get $row max] - $value}] }
    if {$margins eq ""} {
        return [expr {-abs($value)}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# the value of least margin, as {value where netlist}
proc datasheet::worst {row values} {
    if {[llength $values] == 0} {
        error "datasheet: row [dict get $row name] has no values"
    }
    set worst {}
    foreach entry $values {
        set margin [datasheet::margin $row [lindex $entry 0]]
        if {$worst eq "" || $margin < $least} {
            set worst $entry
            set least $margin
        }
    }
    return $worst
}

proc datasheet::within {row values} {
    foreach entry $values {
        if {[datasheet::margin $row [lindex $entry 0]] < 0} { return 0 }
    }
    return 1
}

proc datasheet::bench {row} {
    return [lindex [split [dict get $row figure] .] 0]
}

proc datasheet::view {row netlist} {
    variable bench_views
    variable netlist_views
    set bench [datasheet::bench $row]
    if {[dict exists $bench_views $bench]} {
        return [dict get $bench_views $bench]
    }
    if {![dict exists $netlist_views $netlist]} {
        error "datasheet: row [dict get $row name] has an unknown netlist '$netlist'"
    }
    return [dict get $netlist_views $netlist]
}

# "tt sample 3" reads "tt, sample 3", and conditions are separated likewise
proc datasheet::where {text} {
    set words [regexp -all -inline {\S+} [string map {, " "} $text]]
    set parts [list [lindex $words 0]]
    set index 1
    while {$index < [llength $words]} {
        set word [lindex $words $index]
        if {$word eq "sample"} {
            lappend parts "sample [lindex $words $index+1]"
            incr index 2
        } elseif {[string match *=* $word]} {
            lappend parts $word
            incr index
        } else {
            lappend parts [join [lrange $words $index end] " "]
            break
        }
    }
    return [join $parts ", "]
}

proc datasheet::figure {value unit} {
    set text [format %.4g $value]
    if {$unit ne ""} { append text " $unit" }
    return $text
}

proc datasheet::limit {row corners} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    set has_min [dict exists $row min]
    set has_max [dict exists $row max]
    if {$has_min && $has_max} {
        set text "[dict get $row min] to [dict get $row max]$unit"
    } elseif {$has_min} {
        set text "at least [dict get $row min]$unit"
    } elseif {$has_max} {
        set text "at most [dict get $row max]$unit"
    } else {
        set text "reported"
    }
    if {[dict exists $row samples]} {
        append text ", [dict get $row samples] samples"
    }
    if {[dict exists $row corners]} {
        set own [dict get $row corners]
        if {[llength $own] < [llength $corners]} {
            append text ", at [join $own { and }]"
        }
    }
    return $text
}

# One line of the table: name, limit, figure, where, view, status.
proc datasheet::line {row values pending config corners} {
    set name [dict get $row name]
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
    set reason [datasheet::pending_reason $pending $config $name]
    set limit [datasheet::limit $row $corners]

    if {![dict exists $values $name]} {
        if {$reason eq ""} {
            error "datasheet: row $name has no value in the run and no pending row"
        }
        return [list $name $limit "not run" "" "" "pending: $reason"]
    }

    set found [dict get $values $name]
    lassign [datasheet::worst $row $found] value where netlist
    set figure [datasheet::figure $value $unit]
    if {![dict exists $row min] && ![dict exists $row max] && [llength $found] > 1} {
        set numbers [lsort -real [lmap entry $found {lindex $entry 0}]]
        set figure "[format %.4g [lindex $numbers 0]] to [datasheet::figure [lindex $numbers end] $unit]"
    }

    if {$stretch} {
        set status reported
    } elseif {[datasheet::within $row $found]} {
        set status met
    } elseif {$reason ne ""} {
        set status "pending: $reason"
    } else {
        set status missed
    }
    return [list $name $limit $figure [datasheet::where $where] [datasheet::view $row $netlist] $status]
}

# ---------------------------------------------------------------------------
# reStructuredText
# ---------------------------------------------------------------------------

proc datasheet::escape {text} {
    set text [string map {\\ \\\\ * \\* ` \\` | \\|} $text]
    return [regsub -all {_(\W|$)} $text {\\_\1}]
}

proc datasheet::list_table {title lines} {
    set out [list ".. list-table:: $title" "   :header-rows: 1" "   :widths: 18 18 16 14 10 24" ""]
    foreach line [concat [list {Row Limit Figure Where View Status}] $lines] {
        set first 1
        foreach cell $line {
            if {$first} {
                set text [expr {$cell eq "Row" ? "Row" : "``$cell``"}]
                lappend out "   * - $text"
                set first 0
            } else {
                lappend out [string trimright "     - [datasheet::escape $cell]"]
            }
        }
    }
    lappend out ""
    return $out
}

proc datasheet::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        return "no commit"
    }
    return $commit
}

# the tables as text, locked rows first
proc datasheet::tables {config values pending run commit} {
    set name [dict get $config name]
    set corners [dict get $config corners]
    # rows of an included file are the specification's
    set locked {}
    set own {}
    foreach row [dict get $config rows] {
        set line [datasheet::line $row $values $pending $name $corners]
        if {[dict exists $row included]} {
            lappend locked $line
        } else {
            lappend own $line
        }
    }
    foreach row [dict keys $values] {
        if {$row ni [lmap entry [dict get $config rows] {dict get $entry name}]} {
            error "datasheet: row $row of the run is in no spec table of $name"
        }
    }

    set out [list \
        ".. Generated by scripts/datasheet.tcl from $run at commit $commit." \
        ".. Do not edit. Run the script again after a new sign-off run." \
        "" \
        ".. |run| replace:: $run" \
        ".. |commit| replace:: $commit" \
        "" \
        "The figures below come from the run in $run, and the tables were made at commit $commit." \
        ""]
    lappend out "The specification's rows are listed first." ""
    lappend out {*}[datasheet::list_table "Specification rows" $locked]
    lappend out "The project's own rows hold the blocks to their budgets." ""
    lappend out {*}[datasheet::list_table "Project rows" $own]
    return [join $out \n]
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

proc datasheet::main {arguments} {
    variable root
    if {[llength $arguments] < 2 || [llength $arguments] > 3} {
        error "usage: tclsh scripts/datasheet.tcl RUN_FOLDER OUTPUT.rst \[CONFIG.toml\]"
    }
    lassign $arguments run output config_path
    if {$config_path eq ""} {
        set config_path [file join $root signoff soar.toml]
    }
    set config [datasheet::read_config $config_path]
    set values [datasheet::read_values [file join $run spec values.csv]]
    set pending [datasheet::read_pending [file join [file dirname $config_path] pending]]
    set text [datasheet::tables $config $values $pending $run [datasheet::commit]]
    set channel [open $output w]
    puts $channel $text
    close $channel
}

if {[file tail [info script]] eq [file tail $argv0]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
