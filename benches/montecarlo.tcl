#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] sizer]
package require searchsizer::spec
package require searchsizer::characterise

namespace eval ::montecarlo {
    namespace import ::searchsizer::characterise::*
    variable sigma_row offset_sigma
    variable systematic_row offset_systematic
    variable worst_count 5
    variable bin_widths {0.2 0.5 1 2 5 10 20}
    variable most_bins 25
    variable widest_bar 60
}

proc ::montecarlo::fail {message} {
    return -code error $message
}

# offset_mv and trips_found of one sample's log, each printed exactly once
proc ::montecarlo::read_sample {path} {
    set figures [dict create]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {![regexp {^\s*(offset_mv|trips_found)\s*=} $line -> name]} {
            continue
        }
        if {![regexp {=\s*(\S+)\s*$} $line -> value] || ![is_number $value]} {
            fail "$path: line $number: garbled figure '[string trim $line]'"
        }
        if {[dict exists $figures $name]} {
            fail "$path: line $number: a second $name"
        }
        dict set figures $name [to_number $value]
    }
    foreach name {offset_mv trips_found} {
        if {![dict exists $figures $name]} {
            fail "$path: no $name"
        }
    }
    return $figures
}

# The samples of every corner of a run as a dict of corner to the list of
# sample figures in seed order, and the sigma and count that signoff wrote.
proc ::montecarlo::read_run {spec folder} {
    variable sigma_row
    set bench [file join $folder spec offset]
    set values_path [file join $folder spec values.csv]
    set corners [dict get $spec corners]

    # signoff's sigmas, "CORNER, sigma of N samples"
    set sigmas [dict create]
    set nominal [dict create]
    foreach record [read_values $values_path] {
        set where [dict get $record where]
        if {[dict get $record row] eq $sigma_row} {
            if {![regexp {^(\S+), sigma of ([0-9]+) samples$} $where -> corner count]
                    || ![dict exists $corners $corner]} {
                fail "$values_path: line [dict get $record line]: place '$where' is not 'CORNER, sigma of N samples'"
            }
            dict set sigmas $corner [list [dict get $record value] $count]
        } elseif {[dict get $record row] eq $::montecarlo::systematic_row} {
            if {![dict exists $corners $where]} {
                fail "$values_path: line [dict get $record line]: place '$where' is not a corner"
            }
            dict set nominal $where [dict get $record value]
        }
    }

    if {![file isdirectory $bench]} {
        fail "$bench: no offset runs"
    }
    set found [dict create]
    foreach run [glob -nocomplain -directory $bench -tails *] {
        if {[dict exists $corners $run]} {
            continue
        }
        if {![regexp {^(.+)_sample_([1-9][0-9]*)$} $run -> corner index] || ![dict exists $corners $corner]} {
            fail "$bench: run $run is neither a corner nor CORNER_sample_K"
        }
        dict lappend found $corner $index
    }
    if {[dict size $found] == 0} {
        fail "$bench: no mismatch samples"
    }

    # Signoff writes a sigma only where its row holds; elsewhere the count is
    # that of the samples found, and the sigma is this script's alone.
    set row_corners [dict get $spec rows $sigma_row corners]
    set samples [dict create]
    set unchecked {}
    dict for {corner indices} $found {
        if {[dict exists $sigmas $corner]} {
            lassign [dict get $sigmas $corner] signoff_sigma count
        } elseif {$corner ni $row_corners} {
            set signoff_sigma ""
            set count [llength $indices]
            lappend unchecked $corner
        } else {
            fail "$values_path: no $sigma_row at $corner"
        }
        for {set k 1} {$k <= $count} {incr k} {
            if {$k ni $indices} {
                fail "$bench: no sample $k at $corner"
            }
            dict lappend samples $corner [read_sample [file join $bench ${corner}_sample_$k run.log]]
        }
        if {[llength $indices] != $count} {
            fail "$bench: [llength $indices] samples at $corner, where signoff took the sigma of $count"
        }

        # signoff's sigma is a second computation of the same figure
        set offsets [lmap sample [dict get $samples $corner] {dict get $sample offset_mv}]
        set own [sigma $offsets]
        if {$signoff_sigma ne "" && abs($own - $signoff_sigma) > 1e-6 * max(abs($own), 1e-3)} {
            fail "$values_path: signoff's sigma at $corner is $signoff_sigma mV, the samples give $own mV"
        }
        if {![dict exists $nominal $corner]} {
            fail "$values_path: no $::montecarlo::systematic_row at $corner"
        }
    }
    return [list $samples $nominal $unchecked]
}

proc ::montecarlo::bin_width {values} {
    variable bin_widths
    variable most_bins
    set span [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    foreach width $bin_widths {
        if {$span / $width < $most_bins} {
            return $width
        }
    }
    return [lindex $bin_widths end]
}

# A text histogram in which # is a sample among the first ci_count and + one
# after them.
proc ::montecarlo::histogram {offsets ci_count} {
    variable widest_bar
    set width [bin_width $offsets]
    set counts [dict create]
    set index 0
    foreach value $offsets {
        incr index
        set bin [expr {int(floor($value / $width))}]
        set kind [expr {$index <= $ci_count ? "first" : "rest"}]
        dict incr counts $bin,$kind
    }
    set bins [lmap value $offsets {expr {int(floor($value / $width))}}]
    set low [tcl::mathfunc::min {*}$bins]
    set high [tcl::mathfunc::max {*}$bins]
    set largest 0
    for {set bin $low} {$bin <= $high} {incr bin} {
        set total 0
        foreach kind {first rest} {
            if {[dict exists $counts $bin,$kind]} {
                incr total [dict get $counts $bin,$kind]
            }
        }
        set largest [expr {max($largest, $total)}]
    }
    set scale [expr {$largest > $widest_bar ? double($widest_bar) / $largest : 1.0}]
    set lines {}
    for {set bin $low} {$bin <= $high} {incr bin} {
        set first [expr {[dict exists $counts $bin,first] ? [dict get $counts $bin,first] : 0}]
        set rest [expr {[dict exists $counts $bin,rest] ? [dict get $counts $bin,rest] : 0}]
        set bar "[string repeat # [expr {round($first * $scale)}]][string repeat + [expr {round($rest * $scale)}]]"
        lappend lines [string trimright [format "%7.1f to %7.1f mV %4d  %s" [expr {$bin * $width}] \
            [expr {($bin + 1) * $width}] [expr {$first + $rest}] $bar]]
    }
    return [list $width $scale $lines]
}

proc ::montecarlo::verdict {row value} {
    return [expr {[lindex [judge $row $value] 0] < 0 ? "missed" : "met"}]
}

# The offset without mismatch. Where the two sides are equal, the simulator
# gives a residue below a picovolt, which is printed as zero.
proc ::montecarlo::nominal_text {value} {
    if {abs($value) < 1e-9} {
        return 0.000
    }
    return [format %.5g $value]
}

proc ::montecarlo::percent {share} {
    if {$share > 0 && $share < 0.0005} {
        return "below 0.05%"
    }
    if {$share < 1 && $share > 0.9995} {
        return "above 99.95%"
    }
    return [format %.1f%% [expr {100.0 * $share}]]
}

# figures of one corner
proc ::montecarlo::statistics {spec offsets ci_count} {
    set sigma_limit [dict get $spec rows $::montecarlo::sigma_row max]
    set systematic [dict get $spec rows $::montecarlo::systematic_row]
    set low [dict get $systematic min]
    set high [dict get $systematic max]
    set count [llength $offsets]
    set result [dict create count $count mean [mean $offsets] sigma [sigma $offsets]]
    dict set result interval [sigma_interval [dict get $result sigma] $count]
    set first [lrange $offsets 0 $ci_count-1]
    if {[llength $first] >= 2} {
        dict set result ci_sigma [sigma $first]
        dict set result ci_count [llength $first]
    }
    set inside 0
    foreach value $offsets {
        if {$value >= $low && $value <= $high} {
            incr inside
        }
    }
    dict set result inside $inside
    dict set result inside_interval [share_interval $inside $count]
    dict set result normal_inside [normal_share [dict get $result mean] [dict get $result sigma] $low $high]
    dict set result pass_chance [sigma_pass_chance [dict get $result sigma] $sigma_limit $ci_count]

    # disjoint blocks of ci_count samples, as CI would draw them
    set blocks 0
    set passing 0
    for {set start 0} {$start + $ci_count <= $count} {incr start $ci_count} {
        incr blocks
        if {[sigma [lrange $offsets $start [expr {$start + $ci_count - 1}]]] <= $sigma_limit} {
            incr passing
        }
    }
    dict set result blocks $blocks
    dict set result passing_blocks $passing
    return $result
}

proc ::montecarlo::document {spec cell view runs ci_count name} {
    variable worst_count
    set sigma_row $::montecarlo::sigma_row
    set sigma_limit [dict get $spec rows $sigma_row max]
    set systematic [dict get $spec rows $::montecarlo::systematic_row]
    set row_corners [dict get $spec rows $sigma_row corners]

    set samples [dict create]
    set nominal [dict create]
    set commands {}
    set unchecked {}
    foreach folder $runs {
        lappend commands [run_command $folder]
        lassign [read_run $spec $folder] run_samples run_nominal run_unchecked
        lappend unchecked {*}$run_unchecked
        dict for {corner list} $run_samples {
            if {[dict exists $samples $corner]} {
                fail "$folder: corner $corner is in two runs"
            }
            dict set samples $corner $list
            dict set nominal $corner [dict get $run_nominal $corner]
        }
    }
    set commits [lsort -unique [lmap command $commands {lindex $command 1}]]
    set view_text [view_phrase $view $cell]

    set lines [list "<!-- generated by benches/montecarlo.tcl ($name) from the runs at commit\
        [join $commits { and }] listed under Runs -->" "# Mismatch" ""]
    lappend lines "The offset bench of $view_text with the kit's mismatch models, one sample a seed. Sample k\
        has seed k, so the $ci_count samples that signoff runs at [join $row_corners { and }] are samples 1\
        to $ci_count here. The sigma is taken about the mean, with n - 1 in the denominator, and its 95%\
        confidence interval is that of the chi-square distribution with n - 1 degrees of freedom. The\
        $sigma_row row (at most $sigma_limit mV) holds at [join $row_corners { and }] only." ""

    # summary
    lappend lines "## Offset" "" "| Corner | Samples | Mean (mV) | Sigma (mV) | 95% interval (mV) |\
        Sigma of samples 1 to $ci_count (mV) | $sigma_row | Without mismatch (mV) | $::montecarlo::systematic_row |" \
        "|---|---|---|---|---|---|---|---|---|"
    set figures [dict create]
    set corner_order [lmap corner [dict keys [dict get $spec corners]] {
        if {![dict exists $samples $corner]} continue
        set corner
    }]
    foreach corner $corner_order {
        set offsets [lmap sample [dict get $samples $corner] {dict get $sample offset_mv}]
        set result [statistics $spec $offsets $ci_count]
        dict set figures $corner $result
        lassign [dict get $result interval] low high
        set ci_text -
        if {[dict exists $result ci_sigma]} {
            set ci_text [format %.3f [dict get $result ci_sigma]]
        }
        set sigma_verdict -
        if {$corner in $row_corners} {
            set sigma_verdict [verdict [dict get $spec rows $sigma_row] [dict get $result sigma]]
        }
        set value [dict get $nominal $corner]
        lappend lines [format "| %s | %d | %.3f | %.3f | %.2f to %.2f | %s | %s | %s | %s |" $corner [dict get $result count] \
            [dict get $result mean] [dict get $result sigma] $low $high $ci_text $sigma_verdict [nominal_text $value] \
            [verdict $systematic $value]]
    }

    # corners where the ramps mostly find no trip point
    set edge_corners {}
    foreach corner $corner_order {
        set edges 0
        foreach sample [dict get $samples $corner] {
            if {[dict get $sample trips_found] < 2} {
                incr edges
            }
        }
        if {2 * $edges > [llength [dict get $samples $corner]]} {
            lappend edge_corners $corner
        }
    }
    if {[llength $edge_corners] > 0} {
        set named [join $edge_corners {, }]
        if {[llength $edge_corners] > 1} {
            set named "[join [lrange $edge_corners 0 end-1] {, }] and [lindex $edge_corners end]"
        }
        lappend lines "" "At $named most samples find no trip point on the ramp and print the edge of\
            its span (Worst samples), so the figures of those corners describe the edge of the span and not the\
            offset of the comparator."
    }

    # yield
    lappend lines "" "## Yield" "" "Against the sigma limit, the chance that $ci_count samples give a sigma of at\
        most $sigma_limit mV when the population has the sigma measured here, and the share of disjoint\
        blocks of $ci_count samples that do. Against the systematic limits ([limit_text $systematic] mV), the\
        share of samples whose offset lies inside, with Wilson's 95% interval, and the share of a normal\
        population with the measured mean and sigma." "" \
        "| Corner | Chance of $ci_count samples passing | Blocks of $ci_count passing | Samples inside | 95% interval | Normal estimate |" \
        "|---|---|---|---|---|---|"
    dict for {corner result} $figures {
        lassign [dict get $result inside_interval] low high
        lappend lines "| $corner | [percent [dict get $result pass_chance]] |\
            [dict get $result passing_blocks] of [dict get $result blocks] |\
            [dict get $result inside] of [dict get $result count] ([percent [expr {double([dict get $result inside]) / [dict get $result count]}]]) |\
            [percent $low] to [percent $high] | [percent [dict get $result normal_inside]] |"
    }

    # worst samples
    lappend lines "" "## Worst samples" "" "The $worst_count samples of each corner with the largest offset, by\
        sample number. A star marks one of the first $ci_count, and a sample whose ramp found fewer than two\
        trip points has its offset at the edge of the ramp." "" "| Corner | Samples (offset in mV) | Ramps without both trip points |" "|---|---|---|"
    foreach corner $corner_order {
        set entries {}
        set index 0
        set edge {}
        foreach sample [dict get $samples $corner] {
            incr index
            lappend entries [list $index [dict get $sample offset_mv]]
            if {[dict get $sample trips_found] < 2} {
                lappend edge $index
            }
        }
        set sorted [lsort -real -decreasing -index 1 [lmap entry $entries {list [lindex $entry 0] [expr {abs([lindex $entry 1])}] [lindex $entry 1]}]]
        set texts [lmap entry [lrange $sorted 0 $worst_count-1] {
            lassign $entry index - value
            format "%d%s (%.1f)" $index [expr {$index <= $ci_count ? "*" : ""}] $value
        }]
        lappend lines "| $corner | [join $texts {, }] | [expr {[llength $edge] ? [join $edge {, }] : "none"}] |"
    }

    # histograms
    lappend lines "" "## Histograms" "" "A # is a sample among the first $ci_count and a + a later one."
    foreach corner $corner_order {
        set offsets [lmap sample [dict get $samples $corner] {dict get $sample offset_mv}]
        lassign [histogram $offsets $ci_count] width scale histogram_lines
        set note "bins of $width mV"
        if {$scale < 1} {
            append note ", one character for [format %.2g [expr {1.0 / $scale}]] samples"
        }
        lappend lines "" "### $corner" "" "[llength $offsets] samples, $note." "" \
            {*}[lmap line $histogram_lines {string cat "    " $line}]
    }

    # runs
    lappend lines "" "## Runs" "" "The runs were made by `$name`, whose signoff sim commands were:" ""
    foreach command $commands {
        lappend lines "    [lindex $command 0] at commit [lindex $command 1]"
    }
    if {[llength $unchecked] == 0} {
        lappend lines "" "Each sample's offset is read from its run log. The sigma of every corner agrees with the\
            one signoff wrote into values.csv, which the script checks."
    } else {
        lappend lines "" "Each sample's offset is read from its run log. The sigma of every corner where the\
            $sigma_row row holds agrees with the one signoff wrote into values.csv, which the script checks.\
            Signoff writes no sigma where the row does not hold, so the sigma at\
            [join [lsort $unchecked] {, }] is this script's alone."
    }
    return [list "[join $lines \n]\n" $figures $nominal [lindex $commits end]]
}

proc ::montecarlo::pending_rows {spec figures nominal name commit} {
    set sigma_row $::montecarlo::sigma_row
    set systematic_row $::montecarlo::systematic_row
    set rows {}
    set source "($name at commit $commit)"
    dict for {corner result} $figures {
        if {$corner in [dict get $spec rows $sigma_row corners]} {
            set sigma [dict get $result sigma]
            if {[lindex [judge [dict get $spec rows $sigma_row] $sigma] 0] < 0} {
                lassign [dict get $result interval] low high
                lappend rows [pending_row grid:$sigma_row:$corner [format "%.6g mV (95%% interval %.2f to %.2f mV)\
                    over %d samples, at most %s %s" $sigma $low $high [dict get $result count] \
                    [dict get $spec rows $sigma_row max] $source]]
            }
        }
        set value [dict get $nominal $corner]
        if {[lindex [judge [dict get $spec rows $systematic_row] $value] 0] < 0} {
            lappend rows [pending_row grid:$systematic_row:$corner "[format %.6g $value] mV without mismatch,\
                [limit_text [dict get $spec rows $systematic_row]] $source"]
        }
    }
    return $rows
}

proc ::montecarlo::main {arguments} {
    set options {
        {limits.arg "signoff/comparator.limits.toml" "limits file"}
        {cell.arg "" "the cell of the runs"}
        {view.arg "" "schematic or extracted"}
        {runs.arg "" "folders of the mismatch runs, separated by commas"}
        {ci-samples.arg "40" "the samples that signoff runs"}
        {name.arg "" "the make command, as the document names it"}
        {pending.arg "" "file for the pending rows of the misses"}
        {out.arg "" "markdown file to write"}
    }
    set usage "-cell NAME -view VIEW -runs DIR,DIR -name TEXT -pending FILE -out FILE ?-ci-samples N?"
    set parsed [command_line montecarlo $arguments $options $usage {cell view runs name pending out}]
    set ci_count [dict get $parsed ci-samples]
    if {![string is integer -strict $ci_count] || $ci_count < 2} {
        puts stderr "montecarlo: -ci-samples is a count of at least 2, not $ci_count"
        exit 2
    }

    if {[catch {
        set spec [searchsizer::spec::load [dict get $parsed limits]]
        lassign [document $spec [dict get $parsed cell] [dict get $parsed view] [split [dict get $parsed runs] ,] \
            $ci_count [dict get $parsed name]] text figures nominal commit
        set rows [pending_rows $spec $figures $nominal [dict get $parsed name] $commit]
    } message]} {
        puts stderr "montecarlo: $message"
        exit 1
    }
    write_file [dict get $parsed out] $text
    write_file [dict get $parsed pending] [join [concat $rows {{}}] \n]
    puts "montecarlo: wrote [dict get $parsed out] and [llength $rows] pending rows in [dict get $parsed pending]"
}

::montecarlo::main $argv
