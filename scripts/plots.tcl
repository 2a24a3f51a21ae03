# ---------------------------------------------------------------------------
# plots.tcl    datasheet plots from a sign-off run
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval plots {
    variable corner   tt
    variable size     "640,400"
    variable font     "sans,9"
    # full-scale sine amplitude in codes, 200 mV over 50 mV a code
    variable full_scale 4.0
    variable rate_ghz   2.0
}

proc plots::read_text {path} {
    if {![file exists $path]} {
        error "plots: $path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

# Run folders of a bench at a corner: the plain one, or else every sample
# in seed order. signoff names a sample's folder "tt_sample_N".
proc plots::run_folders {run bench corner} {
    set base [file join $run spec $bench]
    if {[file isdirectory [file join $base $corner]]} {
        return [list [file join $base $corner]]
    }
    set found {}
    foreach path [glob -nocomplain -type d [file join $base ${corner}_sample_*]] {
        if {[regexp {_sample_(\d+)$} $path -> seed]} {
            lappend found [list $seed $path]
        }
    }
    if {[llength $found] == 0} {
        error "plots: no run of bench $bench at $corner in $base"
    }
    return [lmap entry [lsort -integer -index 0 $found] {lindex $entry 1}]
}

proc plots::first_folder {run bench corner} {
    return [lindex [plots::run_folders $run $bench $corner] 0]
}

# ---------------------------------------------------------------------------
# Front end
# ---------------------------------------------------------------------------

# Rows of frequency in GHz, gain in dB and group delay in ps from one
# channel's AC table. Group delay needs both neighbours, so the ends of the
# sweep carry none.
proc plots::response {path} {
    set table [measure::table $path]
    foreach name {frequency gain phase} {
        if {![dict exists $table $name]} {
            error "plots: $path has no column $name"
        }
    }
    set frequencies [dict get $table frequency]
    set phases [dict get $table phase]
    set rows {}
    set last [expr {[llength $frequencies] - 1}]
    for {set i 1} {$i < $last} {incr i} {
        set frequency [lindex $frequencies $i]
        set gain [lindex [dict get $table gain] $i]
        if {$gain <= 0} {
            error "plots: $path has no gain at $frequency Hz"
        }
        set delay [measure::group_delay $frequencies $phases $frequency]
        lappend rows [list [expr {$frequency / 1e9}] [expr {20.0 * log10($gain)}] [expr {$delay * 1e12}]]
    }
    return $rows
}

# ---------------------------------------------------------------------------
# Transitions
# ---------------------------------------------------------------------------

# trimmed transitions in mV from a linearity run's figures, printed in V
proc plots::trimmed_levels {path} {
    set figures [measure::figures [plots::read_text $path]]
    set levels {}
    for {set k 1} {$k <= 7} {incr k} {
        set name lin_trim_$k
        if {![dict exists $figures $name] || [llength [dict get $figures $name]] != 1} {
            error "plots: $name is missing from $path or printed more than once"
        }
        lappend levels [expr {1e3 * [measure::number [dict get $figures $name] $name]}]
    }
    return $levels
}

# signed distance of each transition from the end-point line, in LSB
proc plots::deviations {levels} {
    measure::endpoint $levels
    set first [lindex $levels 0]
    set step [expr {([lindex $levels 6] - $first) / 6.0}]
    set result {}
    for {set k 0} {$k < 7} {incr k} {
        lappend result [expr {([lindex $levels $k] - ($first + $k * $step)) / $measure::lsb_mv}]
    }
    return $result
}

# ---------------------------------------------------------------------------
# Model spectrum
# ---------------------------------------------------------------------------

proc plots::read_codes {path} {
    set codes {}
    set number 0
    foreach line [split [string trim [plots::read_text $path]] \n] {
        incr number
        set line [string trim $line]
        if {![string is integer -strict $line] || $line < 0 || $line > 7} {
            error "plots: $path line $number: '$line' is not a code"
        }
        lappend codes $line
    }
    if {[llength $codes] < 64} {
        error "plots: $path holds [llength $codes] codes, at least 64 needed"
    }
    return $codes
}

# Power of each bin from 1 to N/2 in dB against a full-scale sine, by a
# plain DFT without a window, for a coherent record.
proc plots::spectrum {codes full_scale} {
    set n [llength $codes]
    set mean [expr {[tcl::mathop::+ {*}$codes] / double($n)}]
    set centred [lmap code $codes {expr {$code - $mean}}]
    set pi2 [expr {2.0 * acos(-1.0)}]
    set rows {}
    for {set bin 1} {$bin <= $n / 2} {incr bin} {
        set re 0.0
        set im 0.0
        set i 0
        foreach value $centred {
            set angle [expr {$pi2 * (($bin * $i) % $n) / $n}]
            set re [expr {$re + $value * cos($angle)}]
            set im [expr {$im - $value * sin($angle)}]
            incr i
        }
        set amplitude [expr {2.0 * hypot($re, $im) / $n}]
        if {$bin == $n / 2} { set amplitude [expr {$amplitude / 2.0}] }
        lappend rows [list $bin [expr {20.0 * log10(max($amplitude, 1e-12) / $full_scale)}]]
    }
    return $rows
}

# ---------------------------------------------------------------------------
# Wake-up
# ---------------------------------------------------------------------------

# Rows of time in ns from pd release and the seven differential lines in
# mV, from shortly before pd release to shortly after valid.
proc plots::wake_rows {folder before after} {
    set figures [measure::figures [plots::read_text [file join $folder run.log]]]
    foreach name {wake_ns tvalid_ns} {
        if {![dict exists $figures $name]} {
            error "plots: $name is missing from [file join $folder run.log]"
        }
        set $name [measure::number [lindex [dict get $figures $name] end] $name]
    }
    set release [expr {($tvalid_ns - $wake_ns) * 1e-9}]
    set table [measure::table [file join $folder convert.dat]]
    set names {time}
    for {set k 0} {$k < 7} {incr k} { lappend names v(dp$k) v(dn$k) }
    foreach name $names {
        if {![dict exists $table $name]} {
            error "plots: [file join $folder convert.dat] has no column $name"
        }
    }
    set from [expr {$release - $before * 1e-9}]
    set to [expr {$tvalid_ns * 1e-9 + $after * 1e-9}]
    set rows {}
    set index 0
    foreach time [dict get $table time] {
        if {$time >= $from && $time <= $to} {
            set row [list [expr {($time - $release) * 1e9}]]
            for {set k 0} {$k < 7} {incr k} {
                lappend row [expr {1e3 * ([lindex [dict get $table v(dp$k)] $index] - [lindex [dict get $table v(dn$k)] $index])}]
            }
            lappend rows $row
        }
        incr index
    }
    if {[llength $rows] < 2} {
        error "plots: convert.dat holds no samples around the wake-up"
    }
    return [dict create rows $rows wake_ns $wake_ns]
}

# ---------------------------------------------------------------------------
# gnuplot
# ---------------------------------------------------------------------------

proc plots::write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows { puts $channel [join $row " "] }
    close $channel
}

proc plots::gnuplot {png lines} {
    variable size
    variable font
    set script [concat [list "set terminal pngcairo size $size font '$font'" "set output '$png'"] $lines]
    exec gnuplot << [join $script \n]\n
    if {![file exists $png] || [file size $png] == 0} {
        error "plots: gnuplot wrote no $png"
    }
}

proc plots::title {text folder} {
    return "set title \"$text\\n$folder\" noenhanced"
}

# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

proc plots::frontend {run scratch png} {
    variable corner
    set folder [plots::first_folder $run frontend $corner]
    set curves {}
    for {set k 1} {$k <= 7} {incr k} {
        set data [file join $scratch channel_$k.txt]
        plots::write_rows $data [plots::response [file join $folder channel_$k.dat]]
        lappend curves $data
    }
    set gain_plots [lmap data $curves {format "'%s' using 1:2 with lines notitle" $data}]
    set delay_plots {}
    set k 0
    foreach data $curves {
        incr k
        lappend delay_plots "'$data' using 1:3 with lines title 'channel $k'"
    }
    plots::gnuplot $png [list \
        "set multiplot layout 2,1 title \"Front end, seven trimmed channels at $corner\\n$folder\" noenhanced" \
        "set logscale x" "set grid" "set xrange \[0.1:50\]" \
        "set ylabel 'gain (dB)'" "set format x ''" \
        "set lmargin 10" "set tmargin 3" \
        "plot [join $gain_plots {, }]" \
        "set format x '%g'" "set xlabel 'frequency (GHz)'" "set ylabel 'group delay (ps)'" \
        "set tmargin 0" "set key outside right top vertical font ',8'" "set yrange \[0:*\]" \
        "plot [join $delay_plots {, }]" \
        "unset multiplot"]
}

proc plots::transitions {run scratch png} {
    variable corner
    set folders [plots::run_folders $run linearity $corner]
    set rows {}
    foreach folder $folders {
        set k 0
        foreach deviation [plots::deviations [plots::trimmed_levels [file join $folder figures.log]]] {
            incr k
            lappend rows [list $k $deviation]
        }
    }
    set data [file join $scratch transitions.txt]
    plots::write_rows $data $rows
    set where [expr {[llength $folders] == 1 ? [lindex $folders 0] : "[llength $folders] runs in [file dirname [lindex $folders 0]]"}]
    plots::gnuplot $png [list \
        [plots::title "Trimmed transitions at $corner against the end-point line" $where] \
        "set grid" "set xrange \[0.5:7.5\]" "set yrange \[-0.25:0.25\]" "set xtics 1" \
        "set xlabel 'transition'" "set ylabel 'deviation (LSB)'" \
        "set arrow from 0.5,0.2 to 7.5,0.2 nohead dt 2" "set arrow from 0.5,-0.2 to 7.5,-0.2 nohead dt 2" \
        "plot '$data' using 1:2 with points pt 7 ps 0.8 notitle"]
}

proc plots::wakeup {run scratch png} {
    variable corner
    set folder [plots::first_folder $run convert $corner]
    set wake [plots::wake_rows $folder 5 15]
    set data [file join $scratch wakeup.txt]
    plots::write_rows $data [dict get $wake rows]
    set wake_ns [dict get $wake wake_ns]
    set curves {}
    for {set k 1} {$k <= 7} {incr k} {
        lappend curves "'$data' using 1:(\$[expr {$k + 1}] / 1000.0 + $k) with lines lw 0.8 notitle"
    }
    plots::gnuplot $png [list \
        [plots::title "Wake-up at $corner, thermometer lines from pd release to valid" $folder] \
        "set xlabel 'time from pd release (ns)'" "set ylabel 'channel, dp - dn (1 V a division)'" \
        "set yrange \[0:8\]" "set ytics 1" "set grid xtics" "set xrange \[-5:*\]" \
        "set arrow from 0,0 to 0,8 nohead lc rgb 'black'" \
        "set arrow from $wake_ns,0 to $wake_ns,8 nohead lc rgb 'black'" \
        "set label 'pd release' at 1,7.7" \
        [format "set label 'valid, %.1f ns' at %.1f,7.7 right" $wake_ns [expr {$wake_ns - 1}]] \
        "plot [join $curves {, }]"]
}

proc plots::model {run scratch png} {
    variable corner
    variable full_scale
    variable rate_ghz
    set folder [plots::first_folder $run model $corner]
    set codes [plots::read_codes [file join $folder codes_2.txt]]
    set n [llength $codes]
    set rows [lmap row [plots::spectrum $codes $full_scale] {
        list [expr {[lindex $row 0] * $rate_ghz * 1e3 / $n}] [lindex $row 1]
    }]
    set data [file join $scratch spectrum.txt]
    plots::write_rows $data $rows
    plots::gnuplot $png [list \
        [plots::title "Model output spectrum at $corner, $n codes at 2 GS/s" $folder] \
        "set grid" "set xlabel 'frequency (MHz)'" "set ylabel 'dBFS'" \
        "set xrange \[0:[expr {$rate_ghz * 500}]\]" "set yrange \[-80:5\]" \
        "plot '$data' using 1:(-80):(0):(\$2 + 80) with vectors nohead lw 1 notitle"]
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

proc plots::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh scripts/plots.tcl RUN_FOLDER OUTPUT_FOLDER"
    }
    lassign $arguments run output
    set scratch [file join [file dirname [file dirname [file normalize [info script]]]] build plots]
    file mkdir $scratch $output
    set failed 0
    foreach {name png} {
        frontend    frontend_response.png
        transitions transitions.png
        wakeup      wakeup.png
        model       model_spectrum.png
    } {
        if {[catch {plots::$name $run $scratch [file join $output $png]} message]} {
            puts stderr "$png: $message"
            incr failed
        } else {
            puts "$png written"
        }
    }
    if {$failed} {
        error "plots: $failed of 4 plots not made"
    }
}

if {[file tail [info script]] eq [file tail $argv0]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
