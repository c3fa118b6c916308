#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] sizer]
package require searchsizer::spec
package require searchsizer::characterise

namespace eval ::corners {
    namespace import ::searchsizer::characterise::*
    variable grid_benches {delay leakage offset kickback noise energy}
    variable command_benches {noise}
    variable delay_row delay_1mv
    variable plot_temperatures {-40 125}
}

proc ::corners::fail {message} {
    return -code error $message
}

# The records of every point's run, each in a folder CORNER+V+T of its own,
# and a dict of point to the name of its run. Every point of the grid must have
# exactly one run, and a run only values of its own point.
proc ::corners::grid_records {spec folder} {
    if {![file isdirectory $folder]} {
        fail "$folder: no grid run"
    }
    set points [grid_points]
    set corners [dict get $spec corners]
    set found [dict create]
    set records {}
    foreach run [lsort [glob -nocomplain -directory $folder -tails -types d *]] {
        if {![regexp {^([^+]+)\+([^+]+)\+([^+]+)$} $run -> corner vdd temp]
                || ![dict exists $corners $corner] || ![is_number $vdd] || ![is_number $temp]} {
            fail "$folder: run $run is not named CORNER+V+T"
        }
        set point [point_name [dict get $corners $corner process] $vdd $temp]
        if {![dict exists $points $point]} {
            fail "$folder: run $run is at $point, not a point of the grid"
        }
        if {[dict exists $found $point]} {
            fail "$folder: runs [dict get $found $point] and $run are both at $point"
        }
        dict set found $point $run
        set path [file join $folder $run spec values.csv]
        foreach record [read_values $path] {
            if {[catch {parse_where $corners [dict get $record where]} place]} {
                fail "$path: line [dict get $record line]: $place"
            }
            if {[dict get $place point] ne $point} {
                fail "$path: line [dict get $record line]: a value at [dict get $place point] in the run of $point"
            }
            dict set record path $path
            lappend records $record
        }
    }
    dict for {point place} $points {
        if {![dict exists $found $point]} {
            fail "$folder: no run at $point"
        }
    }
    return [list $records $found]
}

# A bench that signoff runs as a command and that stops with an error prints
# no figure, and its log ends with a line of its own, "noise: reason". That
# measure failed, and it stands among the figures as "no value: reason".
proc ::corners::failed {value} {
    return [string match "no value: *" $value]
}

# What stands for a row's missing value at a point: the failed measure of a
# command bench, or "" for a row of any other bench. A command bench without
# its one run at the point, or whose log ends with another line, is an error.
proc ::corners::failed_measure {spec grid runs row_name point} {
    variable command_benches
    set bench [bench_of [dict get $spec rows $row_name]]
    if {$bench ni $command_benches} {
        return ""
    }

    set folder [file join $grid [dict get $runs $point] spec $bench]
    set bench_runs [glob -nocomplain -directory $folder -tails -types d *]
    if {[llength $bench_runs] != 1} {
        fail "$folder: no value of $row_name at $point, and [llength $bench_runs] runs of the $bench bench, not one"
    }
    set run [lindex $bench_runs 0]
    set corners [dict get $spec corners]
    if {![regexp {^(.+)_temp_(\S+)_vdd_(\S+)$} $run -> corner temp vdd] || ![dict exists $corners $corner]
            || ![is_number $temp] || ![is_number $vdd]
            || [point_name [dict get $corners $corner process] $vdd $temp] ne $point} {
        fail "$folder: no value of $row_name at $point, and the run $run of the $bench bench is not at $point"
    }

    set path [file join $folder $run command.log]
    if {![file exists $path]} {
        fail "$path: no value of $row_name at $point, and no log of the $bench bench"
    }
    set last ""
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] ne ""} {
            set last [string trim $line]
        }
    }
    if {![string match "$bench: *" $last]} {
        fail "$path: no value of $row_name at $point, and the log does not end with an error line of the $bench bench"
    }
    return "no value: [string range $last [string length "$bench: "] end]"
}

proc ::corners::format_value {value} {
    return [format %.4g $value]
}

# the text of a table cell
proc ::corners::cell {text} {
    return [string map {| \\|} $text]
}

# a figure in a table, with its unit if given, or a failed measure's text
proc ::corners::figure_text {value {unit ""}} {
    if {[failed $value]} {
        return [cell $value]
    }
    if {$unit eq ""} {
        return [format_value $value]
    }
    return "[format_value $value] $unit"
}

proc ::corners::margin_text {margin} {
    if {$margin eq ""} {
        return missed
    }
    return [format_value $margin]
}

# Of point and value pairs, the pair with the least margin and its margin, the
# first of equals. A failed measure is worse than any figure, and its margin
# is "".
proc ::corners::worst_of {properties pairs} {
    foreach {point value} $pairs {
        if {[failed $value]} {
            return [list $point $value ""]
        }
    }
    return [worst $properties $pairs]
}

# whether margin a is less than margin b, a failed measure's the least
proc ::corners::less {a b} {
    if {$b eq ""} {
        return 0
    }
    return [expr {$a eq "" || $a < $b}]
}

proc ::corners::compare_margins {a b} {
    if {[less $a $b]} {
        return -1
    }
    return [less $b $a]
}

# A row missed at every point of several, each with a figure, is named once
# for all of them.
proc ::corners::missed_everywhere {failing count} {
    if {$count < 2 || [llength $failing] / 2 != $count} {
        return 0
    }
    foreach {point value} $failing {
        if {[failed $value]} {
            return 0
        }
    }
    return 1
}

# A figure of a missed row in the list of points and in a pending row.
proc ::corners::missed_text {row_name value unit} {
    if {[failed $value]} {
        return $value
    }
    if {[string match delay_1mv* $row_name]} {
        return [missed_delay_text $value]
    }
    return "[format_value $value] $unit"
}

# the benches with a failed measure at a point of the grid
proc ::corners::failed_benches {spec figures} {
    set benches {}
    dict for {row_name row_figures} $figures {
        dict for {point values} $row_figures {
            foreach value $values {
                if {[failed $value]} {
                    lappend benches [bench_of [dict get $spec rows $row_name]]
                }
            }
        }
    }
    return [lsort -unique $benches]
}

# every figure of the grid, as row, point and values, with the failed measures
proc ::corners::figures {spec grid} {
    variable grid_benches
    lassign [grid_records $spec $grid] records runs
    return [gather $spec $records $grid_benches [grid_points] $grid [list ::corners::failed_measure $spec $grid $runs]]
}

# The shmoo's delays from the run logs, as a dict of point to case delays.
# Every point of the processes, temperatures and supplies must have a run,
# and no other run may be there.
proc ::corners::shmoo_delays {spec folder supplies} {
    set bench [file join $folder spec delay]
    if {![file isdirectory $bench]} {
        fail "$bench: no delay runs"
    }
    set points [grid_points $supplies]
    set corners [dict get $spec corners]
    set found [dict create]
    foreach run [lsort [glob -nocomplain -directory $bench -tails *]] {
        if {![regexp {^(.+)_temp_(\S+)_vdd_(\S+)$} $run -> corner temp vdd]
                || ![dict exists $corners $corner] || ![is_number $temp] || ![is_number $vdd]} {
            fail "$bench: run $run is not named CORNER_temp_T_vdd_V"
        }
        set point [point_name [dict get $corners $corner process] $vdd $temp]
        if {![dict exists $points $point]} {
            fail "$bench: run $run is at $point, not a point of the shmoo"
        }
        if {[dict exists $found $point]} {
            fail "$bench: runs [dict get $found $point] and $run are both at $point"
        }
        dict set found $point $run
    }
    set delays [dict create]
    dict for {point place} $points {
        if {![dict exists $found $point]} {
            fail "$bench: no run at $point"
        }
        dict set delays $point [delay_cases [file join $bench [dict get $found $point] run.log] 1e-3]
    }
    return $delays
}

proc ::corners::holds {delay limit} {
    return [expr {$delay ne "unresolved" && $delay <= $limit}]
}

# The lowest supply from which the row holds at every supply above, or "" if
# it fails at the highest.
proc ::corners::lowest_supply {delays process temp supplies cases limit} {
    set lowest ""
    foreach vdd [lreverse $supplies] {
        set delay [worse_delay [dict get $delays [point_name $process $vdd $temp]] $cases]
        if {![holds $delay $limit]} {
            break
        }
        set lowest $vdd
    }
    return $lowest
}

# The point of each signoff corner for a row, with the supply and temperature
# of the row's at table where it has one.
proc ::corners::signoff_points {spec properties} {
    set points {}
    dict for {corner place} [dict get $spec corners] {
        foreach key {vdd temp} {
            set $key [dict get $place $key]
            if {[dict exists $properties at $key]} {
                set $key [lindex [dict get $properties at $key] 0]
            }
        }
        lappend points [point_name [dict get $place process] $vdd $temp]
    }
    return $points
}

# For each row, its worst signoff corner and the grid points with less margin,
# worst first, as a flat list of row, point, figure and point-figure pairs.
proc ::corners::beyond_corners {spec figures} {
    set result {}
    dict for {row_name properties} [dict get $spec rows] {
        if {![dict exists $figures $row_name] || [dict exists $properties corners]} continue
        set corner_pairs {}
        set grid_pairs {}
        set corner_points [signoff_points $spec $properties]
        dict for {point values} [dict get $figures $row_name] {
            foreach value $values {
                if {$point in $corner_points} {
                    lappend corner_pairs $point $value
                }
            }
        }
        if {[llength $corner_pairs] == 0} {
            fail "row $row_name has no value at a signoff corner"
        }
        lassign [worst_of $properties $corner_pairs] corner corner_value corner_margin
        set worse {}
        dict for {point values} [dict get $figures $row_name] {
            if {$point in $corner_points} continue
            lassign [worst_of $properties [concat {*}[lmap value $values {list $point $value}]]] - value margin
            if {[less $margin $corner_margin]} {
                lappend worse [list $point $value $margin]
            }
        }
        if {[llength $worse] > 0} {
            set sorted [lsort -command ::corners::compare_margins -index 2 $worse]
            lappend result $row_name $corner $corner_value [concat {*}[lmap entry $sorted {lrange $entry 0 1}]]
        }
    }
    return $result
}

proc ::corners::plot_script {spec delays supplies title} {
    variable plot_temperatures
    set processes $::searchsizer::characterise::processes
    set limit [dict get $spec rows delay_1mv max]
    set lines [list "# generated by benches/corners.tcl from the runs of $title" \
        "set terminal pngcairo size 900,380 font ',9'" \
        "set output 'doc/corners_delay.png'"]
    foreach temp $plot_temperatures {
        lappend lines "\$delay_[string map {- m} $temp] << EOD" "# supply [join $processes { }]"
        foreach vdd $supplies {
            set row [list $vdd]
            foreach process $processes {
                set delay [dict get $delays [point_name $process $vdd $temp]]
                lappend row [if {$delay eq "unresolved"} {string cat NaN} else {format %.4f $delay}]
            }
            lappend lines [join $row " "]
        }
        lappend lines EOD
    }
    lappend lines "set multiplot layout 1,2" "set xlabel 'supply (V)'" "set ylabel 'delay at 1 mV (ns)'" \
        "set yrange \[0:5\]" "set grid" "set key top right"
    foreach temp $plot_temperatures {
        set data "\$delay_[string map {- m} $temp]"
        set plots [list "$limit lw 2 dt 2 lc 'black' title 'limit'"]
        set column 2
        foreach process $processes {
            lappend plots "$data using 1:$column with linespoints title '$process'"
            incr column
        }
        lappend lines "set title 'worst of both signs, steady and after the stop, at $temp C'" \
            "plot [join $plots {, }]"
    }
    lappend lines "unset multiplot"
    return "[join $lines \n]\n"
}

proc ::corners::document {spec cell view grid shmoo supplies name plot} {
    set half_period $::searchsizer::characterise::half_period_ns
    set processes $::searchsizer::characterise::processes
    set grid_supplies $::searchsizer::characterise::supplies
    set temperatures $::searchsizer::characterise::temperatures

    set figures [figures $spec $grid]
    set runs [list [run_command $grid]]
    if {$shmoo ne ""} {
        set delays [shmoo_delays $spec $shmoo $supplies]
        lappend runs [run_command $shmoo]
    }
    set commits [lsort -unique [lmap run $runs {lindex $run 1}]]
    set view_text [view_phrase $view $cell]

    set lines [list "<!-- generated by benches/corners.tcl ($name) from the runs at commit\
        [join $commits { and }] listed under Runs -->" "# Corners" ""]
    lappend lines "The tables give every short bench of $view_text at the 45 points of the\
        specification's grid: the five processes at 1.0, 1.2 and 1.4 V and at -40, 27 and 125 C, and the\
        energy at 1.2 V at the 15 process and temperature points. A point is named PROCESS_SUPPLY_TEMPERATURE\
        in the form of the signoff corners (ss_1v2_27 is ss at 1.2 V and 27 C). In the kit's lvt models the\
        section sf has the fast n device and the slow p device, and fs the reverse." ""

    # rows
    set failed_benches [failed_benches $spec $figures]
    lappend lines "## Rows" "" \
        "The worst point of a row is the one with the least margin to its limit. A negative margin is a miss." ""
    if {[llength $failed_benches] > 0} {
        lappend lines "At some points the [join $failed_benches { and }] bench[expr {[llength $failed_benches] > 1 ? "es" : ""}]\
            stopped with an error of [expr {[llength $failed_benches] > 1 ? "their" : "its"}] own and gave no figure.\
            Such a point is a miss of the row, as signoff takes a row that was not measured, and it is worse than any\
            figure. The tables give it as no value, followed by the reason from the last line of the bench's log." ""
    }
    lappend lines "| Row | Kind | Limit | Unit | Worst point | Figure | Margin | Points missed |" "|---|---|---|---|---|---|---|---|"
    set missed [dict create]
    dict for {row_name properties} [dict get $spec rows] {
        if {![dict exists $figures $row_name]} continue
        set pairs {}
        set failing {}
        dict for {point values} [dict get $figures $row_name] {
            foreach value $values {
                lappend pairs $point $value
            }
            lassign [worst_of $properties [concat {*}[lmap value $values {list $point $value}]]] - value margin
            if {[less $margin 0]} {
                lappend failing $point $value
            }
        }
        lassign [worst_of $properties $pairs] point value margin
        set count [dict size [dict get $figures $row_name]]
        set kind [expr {[dict get $properties stretch] ? "stretch" : "binding"}]
        lappend lines "| $row_name | $kind | [limit_text $properties] | [dict get $properties unit] | $point |\
            [figure_text $value] | [margin_text $margin] | [expr {[llength $failing] / 2}] of $count |"
        if {[llength $failing] > 0} {
            dict set missed $row_name [list $failing $count]
        }
    }

    # delay table
    set limit [dict get $spec rows delay_1mv max]
    lappend lines "" "## Delay at 1 mV" "" "The worse of both signs, in steady clocking and in the first decision\
        after a 10 us stopped clock, in ns. Figures above the $limit ns limit are in bold, and none marks a cycle\
        that did not decide within the [format %g $half_period] ns half period." ""
    set header "| Process |"
    set rule "|---|"
    foreach temp $temperatures {
        foreach vdd $grid_supplies {
            append header " $vdd V, $temp C |"
            append rule "---|"
        }
    }
    lappend lines $header $rule
    foreach process $processes {
        set row "| $process |"
        foreach temp $temperatures {
            foreach vdd $grid_supplies {
                set value [tcl::mathfunc::max {*}[dict get $figures delay_1mv [point_name $process $vdd $temp]]]
                set text [delay_text $value]
                append row [expr {$value > $limit ? " **$text** |" : " $text |"}]
            }
        }
        lappend lines $row
    }

    # misses
    lappend lines "" "## Points missed" ""
    if {[dict size $missed] == 0} {
        lappend lines "Every row holds at every point of the grid."
    } else {
        lappend lines "| Row | Points (figure) |" "|---|---|"
        dict for {row_name entry} $missed {
            lassign $entry failing count
            set unit [dict get $spec rows $row_name unit]
            if {[missed_everywhere $failing $count]} {
                set values [lmap {point value} $failing {set value}]
                lappend lines "| $row_name | all $count points ([format_value [tcl::mathfunc::min {*}$values]] to\
                    [format_value [tcl::mathfunc::max {*}$values]] $unit) |"
            } else {
                lappend lines "| $row_name | [join [lmap {point value} $failing {string cat $point " (" [cell [missed_text $row_name $value $unit]] ")"}] {, }] |"
            }
        }
    }

    # beyond the signoff corners
    lappend lines "" "## Points beyond the signoff corners" "" "The points of the grid at which a row has less\
        margin than at the worst of the nine signoff corners (for the energy row, the nine corners' processes and\
        temperatures at 1.2 V). Rows held at named corners only are left out." ""
    set beyond [beyond_corners $spec $figures]
    if {[llength $beyond] == 0} {
        lappend lines "At every row, the worst point of the grid is a signoff corner."
    } else {
        lappend lines "| Row | Worst signoff corner | Figure | Points with less margin |" "|---|---|---|---|"
        foreach {row_name corner value points} $beyond {
            set unit [dict get $spec rows $row_name unit]
            lappend lines "| $row_name | $corner | [figure_text $value $unit] |\
                [join [lmap {point other} $points {string cat $point " (" [figure_text $other] ")"}] {, }] |"
        }
    }

    # shmoo
    lappend lines "" "## Shmoo of the delay row" ""
    if {$shmoo eq ""} {
        lappend lines "The shmoo has not been run with these runs, so the lowest supplies are not given."
    } else {
        lappend lines "The delay row at supplies from [lindex $supplies 0] V to [lindex $supplies end] V, at 1 mV.\
            A cell gives pass or fail and the worse delay of both signs, steady and after the stop, in ns." ""
        foreach temp $temperatures {
            lappend lines "### $temp C" ""
            set header "| Process |"
            set rule "|---|"
            foreach vdd $supplies {
                append header " $vdd V |"
                append rule "---|"
            }
            lappend lines $header $rule
            foreach process $processes {
                set row "| $process |"
                foreach vdd $supplies {
                    set cases [dict get $delays [point_name $process $vdd $temp]]
                    set delay [worse_delay $cases $::searchsizer::characterise::delay_cases]
                    set verdict [expr {[holds $delay $limit] ? "pass" : "fail"}]
                    append row " $verdict [delay_text $delay] |"
                }
                lappend lines $row
            }
            lappend lines ""
        }
        # the shmoo's own run of the grid's supplies is a second simulation of the same points
        set largest 0.0
        set common 0
        dict for {point values} [dict get $figures delay_1mv] {
            if {![dict exists $delays $point]} continue
            incr common
            set delay [worse_delay [dict get $delays $point] $::searchsizer::characterise::delay_cases]
            if {$delay eq "unresolved"} {
                set delay $half_period
            }
            set largest [expr {max($largest, abs($delay - [tcl::mathfunc::max {*}$values]))}]
        }
        lappend lines "At the $common points that the shmoo shares with the grid, its delays differ from the grid's by\
            [format %.3g [expr {$largest * 1e3}]] ps at most." ""
        lappend lines "### Lowest supply" "" "The lowest supply from which the delay row holds at every step up to\
            [lindex $supplies end] V. Above [lindex $supplies end] V marks a row that fails at every supply of the\
            shmoo." "" "| Process | Temperature (C) | Steady (V) | After the stop (V) |" "|---|---|---|---|"
        foreach process $processes {
            foreach temp $temperatures {
                set row "| $process | $temp |"
                foreach cases {{steady_positive steady_negative} {idle_positive idle_negative}} {
                    set lowest [lowest_supply $delays $process $temp $supplies $cases $limit]
                    append row [expr {$lowest eq "" ? " above [lindex $supplies end] |" : " $lowest |"}]
                }
                lappend lines $row
            }
        }
    }

    # plot
    set plot_delays [dict create]
    set plot_supplies $grid_supplies
    if {$shmoo ne ""} {
        set plot_supplies $supplies
        dict for {point cases} $delays {
            dict set plot_delays $point [worse_delay $cases $::searchsizer::characterise::delay_cases]
        }
    } else {
        dict for {point values} [dict get $figures delay_1mv] {
            set value [tcl::mathfunc::max {*}$values]
            dict set plot_delays $point [expr {$value >= $half_period ? "unresolved" : $value}]
        }
    }
    lappend lines "" "## Delay against supply" "" \
        "!\[Delay at 1 mV against supply at -40 C and 125 C for each process\](corners_delay.png)" "" \
        "A process without a point at a supply did not decide there. The plot is drawn by gnuplot from\
        [file tail $plot], which benches/corners.tcl writes."

    # runs
    lappend lines "" "## Runs" "" "The runs were made by `$name`, whose signoff sim commands were:" ""
    foreach run $runs {
        lappend lines "    [lindex $run 0] at commit [lindex $run 1]"
    }
    if {[llength $failed_benches] == 0} {
        lappend lines "" "signoff sim exits 1 where a row misses, and the script fails on any point without a figure."
    } else {
        lappend lines "" "signoff sim exits 1 where a row misses. The script fails on any point without a figure, except\
            where the log of the [join $failed_benches { and }] bench ends with the bench's own error, which the\
            tables give as no value."
    }

    return [list "[join $lines \n]\n" [plot_script $spec $plot_delays $plot_supplies "$name at commit [join $commits { and }]"] \
        $missed [lindex $runs 0 1]]
}

# Pending rows for every row missed at a point, one row for a row missed at
# every point of several.
proc ::corners::pending_rows {spec missed source commit} {
    set rows {}
    dict for {row_name entry} $missed {
        lassign $entry failing count
        set unit [dict get $spec rows $row_name unit]
        set limit [limit_text [dict get $spec rows $row_name]]
        set run "($source at commit $commit)"
        if {[missed_everywhere $failing $count]} {
            set values [lmap {point value} $failing {set value}]
            lappend rows [pending_row grid:$row_name:* "missed at all $count points of the grid,\
                [format_value [tcl::mathfunc::min {*}$values]] to [format_value [tcl::mathfunc::max {*}$values]] $unit,\
                $limit $run"]
        } else {
            foreach {point value} $failing {
                lappend rows [pending_row grid:$row_name:$point "[missed_text $row_name $value $unit], $limit $run"]
            }
        }
    }
    return $rows
}

proc ::corners::main {arguments} {
    set options {
        {limits.arg "signoff/comparator.limits.toml" "limits file"}
        {cell.arg "" "the cell of the runs"}
        {view.arg "" "schematic or extracted"}
        {grid.arg "" "folder of the grid run"}
        {shmoo.arg "" "folder of the shmoo run, if there is one"}
        {supplies.arg "" "supplies of the shmoo, separated by commas"}
        {name.arg "" "the make commands, as the document names them"}
        {source.arg "" "the grid's make command, as the pending rows name it"}
        {plot.arg "" "gnuplot script to write"}
        {pending.arg "" "file for the pending rows of the misses"}
        {out.arg "" "markdown file to write"}
    }
    set usage "-cell NAME -view VIEW -grid DIR ?-shmoo DIR -supplies LIST? -name TEXT -source TEXT -plot FILE -pending FILE -out FILE"
    set parsed [command_line corners $arguments $options $usage {cell view grid name source plot pending out}]
    if {[dict get $parsed view] ni {schematic extracted}} {
        puts stderr "corners: -view is schematic or extracted, not [dict get $parsed view]"
        exit 2
    }
    if {([dict get $parsed shmoo] eq "") != ([dict get $parsed supplies] eq "")} {
        puts stderr "corners: -shmoo and -supplies go together"
        exit 2
    }

    if {[catch {
        set spec [searchsizer::spec::load [dict get $parsed limits]]
        set supplies [split [dict get $parsed supplies] ,]
        foreach vdd $supplies {
            if {![searchsizer::characterise::is_number $vdd]} {
                fail "shmoo supply '$vdd' is not a number"
            }
        }
        lassign [document $spec [dict get $parsed cell] [dict get $parsed view] [dict get $parsed grid] \
            [dict get $parsed shmoo] $supplies [dict get $parsed name] \
            [dict get $parsed plot]] text plot missed commit
        set rows [pending_rows $spec $missed [dict get $parsed source] $commit]
    } message]} {
        puts stderr "corners: $message"
        exit 1
    }

    write_file [dict get $parsed out] $text
    write_file [dict get $parsed plot] $plot
    write_file [dict get $parsed pending] [join [concat $rows {{}}] \n]
    puts "corners: wrote [dict get $parsed out], [dict get $parsed plot] and [llength $rows] pending rows in\
        [dict get $parsed pending]"
}

::corners::main $argv
