package provide searchsizer::compare 0.1
package require csv

namespace eval ::searchsizer::compare {
    namespace export report misses

    variable figures {
        delay_steady_ns delay_stop_ns energy_supply_fj energy_clock_fj energy_fj
        idd_low_ua idd_high_ua offset_sigma_mv noise_mv
    }
    # figures the models may leave unresolved at a corner
    variable unresolvable {delay_steady_ns delay_stop_ns offset_sigma_mv noise_mv}
    variable delay_cases {steady_positive steady_negative idle_positive idle_negative}
    variable clock_states {low high}
    variable energy_vdd 1.2

    # compared figures in table order
    variable compared {
        delay_steady_ns {name "steady delay" unit ns format %.3f}
        delay_stop_ns {name "delay after a stopped clock" unit ns format %.3f}
        energy_fj {name "energy at 1.2 V" unit fJ format %.1f}
        energy_supply_fj {name "supply energy at 1.2 V" unit fJ format %.1f}
        energy_clock_fj {name "clock energy at 1.2 V" unit fJ format %.1f}
        idd_low_ua {name "supply current with the clock stopped low" unit uA format %.3g}
        idd_high_ua {name "supply current with the clock stopped high" unit uA format %.3g}
    }

    # compared figures that a predictions file may leave out at every corner
    variable optional {energy_supply_fj energy_clock_fj}

    # what the energy bench prints, every one of which its log must hold
    variable energy_figures {energy_fj energy_supply_fj energy_clock_fj}

    # figures of the offset and noise benches, compared where the run holds
    # those benches and otherwise listed without a measurement
    variable unbenched {
        offset_sigma_mv {name "offset sigma" unit mV format %.2f}
        noise_mv {name "input-referred noise" unit mV format %.3f}
    }

    # A mismatch sample whose ramps find no trip point prints the edge of the
    # offset bench's span as its offset.
    variable offset_span_mv 50

    # signoff writes the output of a command bench to command.log
    variable noise_log command.log

    # what a run measured, as the title names it
    variable netlists {
        schematic "the schematic netlist"
        extracted "the extracted layout"
    }

    # bounds on the error in percent
    variable typical_corner tt
    variable typical_bound 30
    variable other_bound 50
}

proc ::searchsizer::compare::fail {path message} {
    return -code error "compare: $path: $message"
}

# Only plain decimal numbers are taken, because Tcl would read 010 as octal.
proc ::searchsizer::compare::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

proc ::searchsizer::compare::to_number {value} {
    scan $value %g number
    return $number
}

proc ::searchsizer::compare::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail $path "file not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Returns a dict of corner, figure and value, the value being a number or
# unresolved.
proc ::searchsizer::compare::predictions {path} {
    variable figures
    variable unresolvable

    set text [read_text $path]
    set lines [split [string map {\r\n \n} $text] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[string trim [join $lines ""]] eq ""} {
        fail $path "empty file"
    }

    set table [dict create]
    set number 0
    set header ""
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} continue

        # csv::split reads an unbalanced quote without complaint, so every
        # line must be a whole record by itself
        if {![csv::iscomplete $line]} {
            fail $path "line $number: unbalanced quote"
        }
        set fields [csv::split $line]
        if {$header eq ""} {
            set header $fields
            if {$header ne {corner figure value}} {
                fail $path "line $number: header '$line', not 'corner,figure,value'"
            }
            continue
        }
        if {[llength $fields] != 3} {
            fail $path "line $number: [llength $fields] columns, not 3"
        }
        lassign $fields corner figure value
        if {$corner eq ""} {
            fail $path "line $number: no corner"
        }
        if {$figure ni $figures} {
            fail $path "line $number: unknown figure '$figure'"
        }
        if {[dict exists $table $corner $figure]} {
            fail $path "line $number: a second $figure at corner $corner"
        }
        if {$value eq "unresolved" && $figure in $unresolvable} {
            dict set table $corner $figure unresolved
        } elseif {[is_number $value]} {
            dict set table $corner $figure [to_number $value]
        } else {
            fail $path "line $number: $figure at $corner has value '$value', not a number"
        }
    }
    if {[dict size $table] == 0} {
        fail $path "no predictions below the header"
    }
    return $table
}

# Reads the figures of a run log, which are grouped under section lines that
# start with prefix (case, clock stopped) and must come in the given order. An
# empty prefix reads the whole log as one section. Returns a dict of section,
# figure name and number.
proc ::searchsizer::compare::read_log {path prefix sections names} {
    set text [read_text $path]
    set sections [lrange $sections 0 end]
    set prefix_words [regexp -all -inline {\S+} $prefix]
    set depth [llength $prefix_words]

    set found [dict create]
    set order {}
    set section ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]
        set words [regexp -all -inline {\S+} $line]

        # section line
        if {$depth > 0 && [llength $words] == $depth + 1
                && [lrange $words 0 end-1] eq $prefix_words} {
            set section [lindex $words end]
            if {$section ni $sections} {
                fail $path "line $number: unknown section '$prefix $section'"
            }
            if {$section in $order} {
                fail $path "line $number: a second '$prefix $section'"
            }
            lappend order $section
            dict set found $section [dict create]
            continue
        }

        # figure line, in the exact form name = number
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=} $line -> name] || $name ni $names} {
            continue
        }
        if {![regexp {^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*(\S+)\s*$} $line -> value]
                || ![is_number $value]} {
            fail $path "line $number: garbled figure '[string trim $line]'"
        }
        if {$depth > 0 && $section eq ""} {
            fail $path "line $number: $name before the first '$prefix' line"
        }
        if {[dict exists $found $section $name]} {
            fail $path "line $number: a second $name in [describe $prefix $section]"
        }
        dict set found $section $name [to_number $value]
    }

    if {$depth == 0} {
        set order [list ""]
        if {![dict exists $found ""]} {
            dict set found "" [dict create]
        }
    }
    foreach section $sections {
        if {$section ni $order} {
            fail $path "no line '$prefix $section'"
        }
    }
    if {$order ne $sections} {
        fail $path "sections in the order '[join $order {, }]', not '[join $sections {, }]'"
    }
    foreach section $sections {
        foreach name $names {
            if {![dict exists $found $section $name]} {
                fail $path "no $name in [describe $prefix $section]"
            }
        }
    }
    return $found
}

proc ::searchsizer::compare::describe {prefix section} {
    if {$prefix eq ""} {
        return "the log"
    }
    return "'$prefix $section'"
}

# Returns the measured figures at one corner, keyed by the predicted figure
# they are compared with. A delay is a dict of value and the two signs.
proc ::searchsizer::compare::measured {run_folder corner} {
    variable delay_cases
    variable clock_states
    variable energy_vdd
    variable energy_figures

    set path [file join $run_folder delay $corner run.log]
    set cases [read_log $path case $delay_cases {delay_ns resolved}]
    set delays [dict create]
    foreach case $delay_cases {
        set resolved [dict get $cases $case resolved]
        if {$resolved != 0 && $resolved != 1} {
            fail $path "case $case has resolved = $resolved, not 0 or 1"
        }
        if {$resolved == 1} {
            dict set delays $case [dict get $cases $case delay_ns]
        } else {
            dict set delays $case unresolved
        }
    }

    set result [dict create]
    foreach {figure kind} {delay_steady_ns steady delay_stop_ns idle} {
        set positive [dict get $delays ${kind}_positive]
        set negative [dict get $delays ${kind}_negative]
        if {$positive eq "unresolved" || $negative eq "unresolved"} {
            set value unresolved
        } else {
            set value [expr {max($positive, $negative)}]
        }
        dict set result $figure [dict create value $value positive $positive negative $negative]
    }

    set path [file join $run_folder energy ${corner}_vdd_$energy_vdd run.log]
    set energy [read_log $path "" [list ""] $energy_figures]
    foreach figure $energy_figures {
        dict set result $figure [dict create value [dict get $energy "" $figure]]
    }

    set path [file join $run_folder leakage $corner run.log]
    set currents [read_log $path "clock stopped" $clock_states idd_ua]
    foreach state $clock_states {
        dict set result idd_${state}_ua [dict create value [dict get $currents $state idd_ua]]
    }
    return $result
}

# The folders of the mismatch samples of a corner, CORNER_sample_1 on, in
# their order. A corner without samples has none, and a gap in the numbering
# is an error.
proc ::searchsizer::compare::sample_folders {run_folder corner} {
    set offset_folder [file join $run_folder offset]
    set prefix ${corner}_sample_
    set numbered [dict create]
    foreach folder [glob -nocomplain -types d -directory $offset_folder $prefix*] {
        set number [string range [file tail $folder] [string length $prefix] end]
        if {![regexp {^[1-9][0-9]*$} $number]} {
            fail $folder "'$number' is not a sample number"
        }
        dict set numbered $number $folder
    }
    if {[dict size $numbered] == 0} {
        return {}
    }

    set highest [tcl::mathfunc::max {*}[dict keys $numbered]]
    set folders {}
    for {set number 1} {$number <= $highest} {incr number} {
        if {![dict exists $numbered $number]} {
            fail [file join $offset_folder $prefix$number run.log] \
                "file not found, though the samples of $corner go up to $highest"
        }
        lappend folders [dict get $numbered $number]
    }
    return $folders
}

# Returns the sample standard deviation of offset_mv about its mean, with n-1,
# over the given sample folders, the sample count, and how many samples are at
# the edge of the span.
proc ::searchsizer::compare::offset_sigma {run_folder corner folders} {
    variable offset_span_mv

    set values {}
    set edges 0
    foreach folder $folders {
        set path [file join $folder run.log]
        set value [dict get [read_log $path "" [list ""] offset_mv] "" offset_mv]
        lappend values $value
        if {abs($value) >= $offset_span_mv} {
            incr edges
        }
    }
    set count [llength $values]
    if {$count < 2} {
        fail [lindex $folders 0] "one mismatch sample at $corner, which gives no sigma"
    }

    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [dict create value [expr {sqrt($squares / ($count - 1))}] samples $count edges $edges]
}

# Returns the offset without mismatch at each corner as a dict of corner and
# value, empty when the run has no such offset run at any of the corners.
proc ::searchsizer::compare::nominal_offsets {run_folder corners} {
    set present 0
    foreach corner $corners {
        if {[file isdirectory [file join $run_folder offset $corner]]} {
            set present 1
        }
    }
    set offsets [dict create]
    if {!$present} {
        return $offsets
    }
    foreach corner $corners {
        set path [file join $run_folder offset $corner run.log]
        dict set offsets $corner [dict get [read_log $path "" [list ""] offset_mv] "" offset_mv]
    }
    return $offsets
}

# True when the run holds a noise run at any of the corners.
proc ::searchsizer::compare::has_noise {run_folder corners} {
    foreach corner $corners {
        if {[file isdirectory [file join $run_folder noise $corner]]} {
            return 1
        }
    }
    return 0
}

# Returns the measured noise at one corner with the standard error of its fit.
# A noise bench that stopped with an error prints no noise_mv and ends its log
# with a line of its own that starts with "noise:". That corner has the value
# failed and the line as its reason. A log without either cannot be read.
proc ::searchsizer::compare::noise {run_folder corner} {
    variable noise_log

    set path [file join $run_folder noise $corner $noise_log]
    set text [read_text $path]
    if {![regexp -line {^\s*noise_mv\s*=} $text]} {
        set last ""
        foreach line [split $text \n] {
            if {[string trim $line] ne ""} {
                set last [string trim $line]
            }
        }
        if {![string match "noise: *" $last]} {
            fail $path "no noise_mv, and the log does not end with an error line of the noise bench"
        }
        return [dict create value failed reason $last]
    }
    set figures [read_log $path "" [list ""] {noise_mv noise_error_mv}]
    return [dict create value [dict get $figures "" noise_mv] error_mv [dict get $figures "" noise_error_mv]]
}

# The compared figures that the predictions give, in table order. An optional
# figure is compared when it is given at every corner and left out when it is
# given at none.
proc ::searchsizer::compare::compared_figures {predictions_csv predicted corners} {
    variable compared
    variable optional

    set figures {}
    foreach figure [dict keys $compared] {
        set missing {}
        foreach corner $corners {
            if {![dict exists $predicted $corner $figure]} {
                lappend missing $corner
            }
        }
        if {[llength $missing] == 0} {
            lappend figures $figure
        } elseif {$figure ni $optional || [llength $missing] < [llength $corners]} {
            fail $predictions_csv "no $figure at corner [lindex $missing 0]"
        }
    }
    return $figures
}

# The comparator cells that the bench decks of a run instantiate, as a dict of
# cell and the first deck that names it. signoff writes each deck beside its
# log as run.sp, and a bench instantiates the cell on an x line that ends with
# its name. A run whose folders hold no deck names no cell.
proc ::searchsizer::compare::run_cells {run_folder} {
    set cells [dict create]
    foreach deck [lsort [glob -nocomplain -types f -directory $run_folder */*/run.sp]] {
        foreach line [split [read_text $deck] \n] {
            if {[regexp -nocase {^x\S*\s.*\s(comparator_[A-Za-z0-9_]+)\s*$} $line -> cell]} {
                # ngspice reads names in any case
                set cell [string tolower $cell]
                if {![dict exists $cells $cell]} {
                    dict set cells $cell $deck
                }
            }
        }
    }
    return $cells
}

# Refuses a run whose decks instantiate a comparator cell other than that of the
# predictions' topology, comparator_TOPOLOGY.
proc ::searchsizer::compare::check_cell {run_folder topology} {
    set cell comparator_$topology
    dict for {other deck} [run_cells $run_folder] {
        if {$other ne $cell} {
            fail $deck "the run measured $other, not $cell of the predictions"
        }
    }
}

# Returns one dict per compared figure and corner, in table order. With a
# topology, the run must be of that topology's cell where its decks name one.
proc ::searchsizer::compare::rows {predictions_csv run_folder corners {topology ""}} {
    if {[llength $corners] == 0} {
        return -code error "compare: no corners given"
    }
    if {[llength [lsort -unique $corners]] != [llength $corners]} {
        return -code error "compare: a corner is given twice in '$corners'"
    }
    if {$topology ne ""} {
        check_cell $run_folder $topology
    }
    set predicted [predictions $predictions_csv]
    set figures [compared_figures $predictions_csv $predicted $corners]
    set measured [dict create]
    foreach corner $corners {
        dict set measured $corner [measured $run_folder $corner]
    }

    set rows {}
    foreach figure $figures {
        foreach corner $corners {
            lappend rows [row $figure $corner [dict get $predicted $corner $figure] \
                [dict get $measured $corner $figure]]
        }
    }

    # offset sigma at the corners with mismatch samples
    foreach corner $corners {
        set folders [sample_folders $run_folder $corner]
        if {[llength $folders] == 0} continue
        set measurement [offset_sigma $run_folder $corner $folders]
        set row [row offset_sigma_mv $corner [statistical_prediction $predictions_csv $predicted $corner \
            offset_sigma_mv] $measurement]

        # a sigma with samples at the span edge is a lower bound, which cannot
        # show agreement
        if {[dict get $measurement edges] > 0} {
            dict set row agreement miss
        }
        lappend rows $row
    }

    if {[has_noise $run_folder $corners]} {
        foreach corner $corners {
            lappend rows [row noise_mv $corner [statistical_prediction $predictions_csv $predicted $corner \
                noise_mv] [noise $run_folder $corner]]
        }
    }
    return $rows
}

# One compared figure at one corner, with its error and agreement. A measured
# value that failed, as a noise run that stopped with an error, is a miss
# against any prediction.
proc ::searchsizer::compare::row {figure corner prediction measurement} {
    variable typical_corner
    variable typical_bound
    variable other_bound

    set bound [expr {$corner eq $typical_corner ? $typical_bound : $other_bound}]
    set value [dict get $measurement value]
    set error ""
    if {$prediction eq "unresolved" && $value eq "unresolved"} {
        set agreement within
    } elseif {$prediction eq "unresolved" || $value in {unresolved failed} || $value == 0} {
        set agreement miss
    } else {
        set error [expr {($prediction - $value) / $value * 100.0}]

        # a value exactly at the bound can come out a few ulp past it
        # (1.3 against 1.0 gives 30.000000000000004), so the bound has
        # a margin far below the one decimal shown
        set agreement [expr {abs($error) > $bound + 1e-9 ? "miss" : "within"}]
    }
    return [dict create figure $figure corner $corner bound $bound \
        predicted $prediction measured $measurement error $error agreement $agreement]
}

proc ::searchsizer::compare::statistical_prediction {predictions_csv predicted corner figure} {
    if {![dict exists $predicted $corner $figure]} {
        fail $predictions_csv "no $figure at corner $corner"
    }
    return [dict get $predicted $corner $figure]
}

proc ::searchsizer::compare::value_text {format value} {
    if {$value eq "unresolved"} {
        return "not resolved"
    }
    return [format $format $value]
}

# A table cell holds no bar, which markdown would read as a column.
proc ::searchsizer::compare::cell_text {text} {
    return [string map {| \\|} $text]
}

proc ::searchsizer::compare::edge_count_text {measurement} {
    return "[dict get $measurement edges] of [dict get $measurement samples] at the span edge"
}

# The offset without mismatch, with a value that rounds to zero shown without
# its sign.
proc ::searchsizer::compare::nominal_text {value} {
    variable offset_span_mv

    set text [format %.2f $value]
    if {$text eq "-0.00"} {
        set text 0.00
    }
    if {abs($value) >= $offset_span_mv} {
        append text " (at the span edge)"
    }
    return $text
}

proc ::searchsizer::compare::measured_text {format measurement} {
    set value [dict get $measurement value]
    if {$value eq "failed"} {
        return "no value ([cell_text [dict get $measurement reason]])"
    }
    set text [value_text $format $value]
    if {[dict exists $measurement positive]} {
        append text " (positive [value_text $format [dict get $measurement positive]],\
            negative [value_text $format [dict get $measurement negative]])"
    }
    if {[dict exists $measurement edges] && [dict get $measurement edges] > 0} {
        set text "at least $text ([edge_count_text $measurement])"
    }
    if {[dict exists $measurement error_mv]} {
        append text " (standard error [format $format [dict get $measurement error_mv]])"
    }
    return $text
}

proc ::searchsizer::compare::error_text {row} {
    set predicted [dict get $row predicted]
    set measured [dict get $row measured value]
    if {$measured eq "failed"} {
        return "no value"
    }
    if {$predicted eq "unresolved" && $measured eq "unresolved"} {
        return "both not resolved"
    }
    if {$predicted eq "unresolved" || $measured eq "unresolved"} {
        return "one not resolved"
    }
    if {[dict get $row error] eq ""} {
        return "undefined"
    }

    # against a lower bound of the measured value the error is an upper bound
    if {[dict exists $row measured edges] && [dict get $row measured edges] > 0} {
        return "at most [format %+.1f [dict get $row error]]"
    }
    return [format %+.1f [dict get $row error]]
}

proc ::searchsizer::compare::properties {figure} {
    variable compared
    variable unbenched

    if {[dict exists $compared $figure]} {
        return [dict get $compared $figure]
    }
    return [dict get $unbenched $figure]
}

proc ::searchsizer::compare::miss_sentence {row} {
    variable offset_span_mv

    set figure [dict get $row figure]
    set properties [properties $figure]
    set format [dict get $properties format]
    set unit [dict get $properties unit]
    set predicted [dict get $row predicted]
    set measurement [dict get $row measured]
    set measured [dict get $measurement value]
    set opening "At [dict get $row corner], the [dict get $properties name]"
    if {$measured eq "failed"} {
        set failure "the noise bench gave no value ([dict get $measurement reason])"
        if {$predicted eq "unresolved"} {
            return "$opening is predicted not to resolve, and $failure."
        }
        return "$opening is predicted as [format $format $predicted] $unit, but $failure."
    }
    if {$measured eq "unresolved"} {
        return "$opening is predicted as [format $format $predicted] $unit but did not resolve in the measurement."
    }
    set measured_text "[format $format $measured] $unit"
    set edge_text ""
    if {[dict exists $measurement edges] && [dict get $measurement edges] > 0} {
        set measured_text "at least $measured_text"
        set edge_text ", because [dict get $measurement edges] of [dict get $measurement samples] mismatch\
            samples found no trip point within the ramp's span of $offset_span_mv mV either side, so agreement\
            cannot be shown"
    }
    if {$predicted eq "unresolved"} {
        return "$opening is predicted not to resolve but measured as $measured_text$edge_text."
    }
    set predicted_text "[format $format $predicted] $unit"
    if {$edge_text ne ""} {
        return "$opening is predicted as $predicted_text and measured as $measured_text$edge_text."
    }
    if {[dict get $row error] eq ""} {
        return "$opening is predicted as $predicted_text and measured as zero, so its error is undefined."
    }
    return "$opening is predicted as $predicted_text and measured as [format $format $measured] $unit,\
        an error of [format %+.1f [dict get $row error]]% against a bound of [dict get $row bound]%."
}

# Returns the given figures of the offset and noise benches that the run does
# not measure, one dict per figure and corner in table order.
proc ::searchsizer::compare::unbenched_rows {predictions_csv corners figures} {
    set predicted [predictions $predictions_csv]
    set rows {}
    foreach figure $figures {
        foreach corner $corners {
            if {![dict exists $predicted $corner $figure]} {
                fail $predictions_csv "no $figure at corner $corner"
            }
            lappend rows [dict create figure $figure corner $corner \
                predicted [dict get $predicted $corner $figure]]
        }
    }
    return $rows
}

proc ::searchsizer::compare::report_options {arguments} {
    variable netlists

    set options [dict create -topology "" -netlist "" -unbenched 0 -level 1 -predicted ""]
    if {[llength $arguments] % 2 != 0} {
        return -code error "compare: options '$arguments' are not in pairs"
    }
    dict for {name value} $arguments {
        if {![dict exists $options $name]} {
            return -code error "compare: unknown option '$name'"
        }
        dict set options $name $value
    }

    set topology [dict get $options -topology]
    set netlist [dict get $options -netlist]
    if {$topology ne "" && ![regexp {^[a-z][a-z0-9_]*$} $topology]} {
        return -code error "compare: topology '$topology' is not a lower-case name"
    }
    if {$netlist ne "" && ![dict exists $netlists $netlist]} {
        return -code error "compare: netlist '$netlist', not one of [join [dict keys $netlists] {, }]"
    }
    if {($topology eq "") != ($netlist eq "")} {
        return -code error "compare: the topology and the netlist are given together or not at all"
    }
    set predicted [dict get $options -predicted]
    if {$predicted ne "" && ![regexp {^[a-z][a-z0-9_]*$} $predicted]} {
        return -code error "compare: topology '$predicted' is not a lower-case name"
    }
    if {$predicted ne "" && $topology ne "" && $predicted ne $topology} {
        return -code error "compare: the predictions are of $predicted, but the title names $topology"
    }
    if {[dict get $options -unbenched] ni {0 1}} {
        return -code error "compare: -unbenched '[dict get $options -unbenched]', not 0 or 1"
    }
    set level [dict get $options -level]
    if {![regexp {^[1-5]$} $level]} {
        return -code error "compare: heading level '$level', not 1 to 5"
    }
    return $options
}

proc ::searchsizer::compare::sentence_case {text} {
    return "[string toupper [string index $text 0]][string range $text 1 end]"
}

# Returns the markdown text of the model agreement report. -topology and
# -netlist name the topology and what the run measured in the title, -unbenched 1
# adds the offset and noise figures that the run does not measure, and -level
# sets the heading level of the title. Below level 1 the report is a section and
# does not call itself a file. The offset and noise sections come after the
# other compared figures wherever the run holds those benches. -predicted names
# the predictions' topology without a title. With either, a run whose decks
# instantiate another comparator cell is refused.
proc ::searchsizer::compare::report {predictions_csv run_folder corners run_name args} {
    variable compared
    variable unbenched
    variable offset_span_mv
    variable netlists
    variable typical_corner
    variable typical_bound
    variable other_bound

    set options [report_options $args]
    set rows [rows $predictions_csv $run_folder $corners [predicted_topology $options]]
    set nominal [nominal_offsets $run_folder $corners]
    set shown [lsort -unique [lmap row $rows {dict get $row figure}]]
    set missing [lmap figure [dict keys $unbenched] {
        if {$figure in $shown} continue
        set figure
    }]
    set extra_rows {}
    if {[dict get $options -unbenched]} {
        set extra_rows [unbenched_rows $predictions_csv $corners $missing]
    }

    set level [dict get $options -level]
    set title [string repeat # $level]
    set heading [string repeat # [expr {$level + 1}]]

    set topology [dict get $options -topology]
    if {$topology eq ""} {
        set lines [list "$title Model agreement" ""]
    } else {
        set measured_on [dict get $netlists [dict get $options -netlist]]
        set lines [list "$title [sentence_case $topology] topology (comparator_$topology),\
            measured on $measured_on" ""]
    }
    lappend lines "The figures predicted by the sizing models are compared with those measured by $run_name.\
        The error is (predicted - measured) / measured, and a figure agrees when the error is at most\
        $typical_bound% at $typical_corner and at most $other_bound% at every other corner."
    if {$level == 1} {
        lappend lines "" "This file is generated by `make compare` (`tclsh sizer/searchsizer.tcl compare`) from the\
            predictions of `tclsh sizer/searchsizer.tcl predict` and the logs of that run. The models are described\
            in Sizing core."
    } else {
        lappend lines "" "The predictions are those of `tclsh sizer/searchsizer.tcl predict`, whose models are\
            described in Sizing core."
    }

    dict for {figure properties} $compared {
        if {$figure ni $shown} continue
        set name [dict get $properties name]
        set format [dict get $properties format]
        lappend lines "" "$heading [sentence_case $name] ([dict get $properties unit])" ""
        switch -- $figure {
            delay_steady_ns {
                lappend lines "Each measured delay, here and after a stopped clock, is the greater of the delays\
                    for the two input signs, which are given in parentheses. A sign that did not resolve leaves\
                    the measured delay not resolved." ""
            }
            energy_fj {
                lappend lines "The energy bench prints the energy of one decision and its two shares, the charge\
                    drawn from the supply and the charge that the clock input takes on its rising edge and while\
                    high, each times the supply. The predicted total is compared with the measured total, and each\
                    predicted share, where the predictions give it, with the measured share. All are taken at 1.2 V\
                    with the corner's process and temperature." ""
            }
        }
        lappend lines "| Corner | Predicted | Measured | Error (%) | Agreement |" "|---|---|---|---|---|"
        foreach row $rows {
            if {[dict get $row figure] ne $figure} continue
            lappend lines "| [dict get $row corner] | [value_text $format [dict get $row predicted]]\
                | [measured_text $format [dict get $row measured]] | [error_text $row]\
                | [dict get $row agreement] |"
        }
    }

    if {"offset_sigma_mv" in $shown} {
        set properties [dict get $unbenched offset_sigma_mv]
        set format [dict get $properties format]
        lappend lines "" "$heading [sentence_case [dict get $properties name]] ([dict get $properties unit])" ""
        lappend lines "The measured sigma is the sample standard deviation of offset_mv about its mean, with n-1\
            in the denominator, over the mismatch samples of the offset bench at a corner. Only the corners\
            with samples are compared. A sample whose ramps find no trip point prints the edge of the ramp's span\
            of $offset_span_mv mV either side, so the sigma of a corner with such a sample is only a lower bound.\
            That sigma is marked \"at least\", with the count of those samples, and its error \"at most\". The\
            corner counts as a miss, because a lower bound cannot show agreement." ""
        lappend lines "| Corner | Samples | Predicted | Measured | Error (%) | Agreement |" "|---|---|---|---|---|---|"
        foreach row $rows {
            if {[dict get $row figure] ne "offset_sigma_mv"} continue
            lappend lines "| [dict get $row corner] | [dict get $row measured samples]\
                | [value_text $format [dict get $row predicted]] | [measured_text $format [dict get $row measured]]\
                | [error_text $row] | [dict get $row agreement] |"
        }
    }

    if {[dict size $nominal] > 0} {
        lappend lines "" "$heading Offset without mismatch (mV)" ""
        lappend lines "The models have no offset without mismatch, because their lumped latch is symmetric. The\
            offset that the offset bench measures at each corner without mismatch is listed and takes no part in\
            the misses." ""
        lappend lines "| Corner | Measured |" "|---|---|"
        dict for {corner value} $nominal {
            lappend lines "| $corner | [nominal_text $value] |"
        }
    }

    if {"noise_mv" in $shown} {
        set properties [dict get $unbenched noise_mv]
        set format [dict get $properties format]
        lappend lines "" "$heading [sentence_case [dict get $properties name]] ([dict get $properties unit])" ""
        lappend lines "The noise bench fits the rms input-referred noise to decisions under transient noise and\
            prints the standard error of the fit, which is given in parentheses and takes no part in the\
            agreement. A corner where the bench stopped with an error has no value and shows the bench's last\
            line as the reason. It counts as a miss whatever the prediction, because the error does not show\
            whether the comparator resolves." ""
        lappend lines "| Corner | Predicted | Measured | Error (%) | Agreement |" "|---|---|---|---|---|"
        foreach row $rows {
            if {[dict get $row figure] ne "noise_mv"} continue
            lappend lines "| [dict get $row corner] | [value_text $format [dict get $row predicted]]\
                | [measured_text $format [dict get $row measured]] | [error_text $row]\
                | [dict get $row agreement] |"
        }
    }

    if {[dict get $options -unbenched]} {
        dict for {figure properties} $unbenched {
            if {$figure ni $missing} continue
            set format [dict get $properties format]
            lappend lines "" "$heading [sentence_case [dict get $properties name]] ([dict get $properties unit])" ""
            if {[llength $missing] == 2 && $figure eq [lindex $missing 0]} {
                lappend lines "The offset and noise benches are not built yet, so the predicted offset sigma and\
                    noise are listed without a measurement and take no part in the misses." ""
            } elseif {$missing eq "offset_sigma_mv"} {
                lappend lines "The run has no mismatch samples of the offset bench, so the predicted offset sigma\
                    is listed without a measurement and takes no part in the misses." ""
            } elseif {$missing eq "noise_mv"} {
                lappend lines "The run has no noise runs, so the predicted noise is listed without a measurement\
                    and takes no part in the misses." ""
            }
            lappend lines "| Corner | Predicted | Measured |" "|---|---|---|"
            set absent [expr {[llength $missing] == 2 ? "no bench yet" : "not in the run"}]
            foreach row $extra_rows {
                if {[dict get $row figure] ne $figure} continue
                lappend lines "| [dict get $row corner] | [value_text $format [dict get $row predicted]]\
                    | $absent |"
            }
        }
    }

    lappend lines "" "$heading Misses" ""
    set sentences {}
    foreach row $rows {
        if {[dict get $row agreement] eq "miss"} {
            lappend sentences [miss_sentence $row]
        }
    }
    if {[llength $sentences] == 0} {
        lappend lines "Every compared figure agrees within its bound."
    } else {
        foreach sentence $sentences {
            lappend lines "- $sentence"
        }
    }
    return "[join $lines \n]\n"
}

# The topology of the predictions, as -predicted or -topology gives it.
proc ::searchsizer::compare::predicted_topology {options} {
    if {[dict get $options -predicted] ne ""} {
        return [dict get $options -predicted]
    }
    return [dict get $options -topology]
}

# Returns the {figure corner} pairs that miss, in table order. The options are
# those of report; only the topology is used.
proc ::searchsizer::compare::misses {predictions_csv run_folder corners run_name args} {
    set options [report_options $args]
    set pairs {}
    foreach row [rows $predictions_csv $run_folder $corners [predicted_topology $options]] {
        if {[dict get $row agreement] eq "miss"} {
            lappend pairs [list [dict get $row figure] [dict get $row corner]]
        }
    }
    return $pairs
}
