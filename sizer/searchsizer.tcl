#!/usr/bin/env tclsh
lappend auto_path [file dirname [file normalize [info script]]]
package require cmdline
package require searchsizer
fconfigure stdout -buffering line

proc usage {} {
    puts stderr "usage: tclsh sizer/searchsizer.tcl schematic -sizes FILE -out FILE.sch
       tclsh sizer/searchsizer.tcl netlist -sizes FILE -out FILE.spice
       tclsh sizer/searchsizer.tcl tables ?-limits FILE?
       tclsh sizer/searchsizer.tcl predict -sizes FILE ?-limits FILE? ?-out FILE.csv?
       tclsh sizer/searchsizer.tcl size -topology conventional|dualfoot|doubletail -start FILE ?-budget N? ?-out FILE? ?-limits FILE?
       tclsh sizer/searchsizer.tcl tradeoff -history FILE -out FILE.md
       tclsh sizer/searchsizer.tcl candidate -history FILE -number N -out FILE.tcl
       tclsh sizer/searchsizer.tcl evaluate -sizes FILE -corner NAME ?-limits FILE?
       tclsh sizer/searchsizer.tcl serve -corner NAME ?-limits FILE?
       tclsh sizer/searchsizer.tcl compare -predictions FILE.csv -run FOLDER -name TEXT -out FILE.md ?-limits FILE?
           ?-topology NAME -netlist schematic|extracted? ?-predicted NAME? ?-unbenched? ?-level N?"
    exit 2
}

proc options {arguments options required} {
    if {[catch {cmdline::getoptions arguments $options} parsed]} {
        puts stderr $parsed
        exit 2
    }
    if {[llength $arguments] > 0} {
        puts stderr "searchsizer: unexpected arguments: $arguments"
        exit 2
    }
    foreach name $required {
        if {[dict get $parsed $name] eq ""} usage
    }
    return $parsed
}

proc root {} {
    return [file dirname [file dirname [file normalize [info script]]]]
}

proc main {argv} {
    set verb [lindex $argv 0]
    set rest [lrange $argv 1 end]
    switch -- $verb {
        schematic {
            set parsed [options $rest {
                {sizes.arg "" "sizes file"}
                {out.arg "" "schematic to write"}
            } {sizes out}]
            set sizes [searchsizer::sizes::load [dict get $parsed sizes]]
            searchsizer::write::schematic $sizes [dict get $parsed out] "sizer/searchsizer.tcl schematic"
        }
        netlist {
            set parsed [options $rest {
                {sizes.arg "" "sizes file"}
                {out.arg "" "SPICE netlist to write"}
            } {sizes out}]
            set sizes [searchsizer::sizes::load [dict get $parsed sizes]]
            searchsizer::write::netlist $sizes [dict get $parsed out] "sizer/searchsizer.tcl netlist"
        }
        tables {
            set parsed [options $rest {
                {limits.arg "" "build only the corners of this limits file"}
            } {}]
            if {[dict get $parsed limits] eq ""} {
                searchsizer::optable::build [root]
            } else {
                set spec [searchsizer::spec::load [dict get $parsed limits]]
                searchsizer::optable::build [root] [searchsizer::predict::corner_pairs $spec]
            }
        }
        predict {
            set parsed [options $rest {
                {sizes.arg "" "sizes file"}
                {limits.arg "signoff/comparator.limits.toml" "limits file"}
                {out.arg "" "CSV file to write, build/predict/TOPOLOGY.csv by default"}
            } {sizes}]
            set spec [searchsizer::spec::load [dict get $parsed limits]]
            set sizes [searchsizer::sizes::load [dict get $parsed sizes]]
            set out [dict get $parsed out]
            if {$out eq ""} {
                set out [file join [root] build predict [dict get $sizes topology].csv]
            }
            set predictions [searchsizer::predict::run [root] $spec $sizes]
            foreach line [searchsizer::predict::worst_lines $spec $predictions] {
                puts $line
            }
            searchsizer::predict::write_csv $predictions $out
            puts "predict: wrote $out"
        }
        size {
            set parsed [options $rest {
                {topology.arg "" "conventional, dualfoot or doubletail"}
                {start.arg "" "sizes file to start from"}
                {budget.arg 400 "most candidates to evaluate"}
                {out.arg "" "sizes file to write, sizes/TOPOLOGY.tcl by default"}
                {limits.arg "signoff/comparator.limits.toml" "limits file"}
            } {topology start}]
            set topology [dict get $parsed topology]
            if {![searchsizer::topology::known $topology]} {
                puts stderr "searchsizer: unknown topology '$topology'"
                exit 2
            }
            set budget [dict get $parsed budget]
            if {![string is integer -strict $budget] || $budget < 1} {
                puts stderr "searchsizer: the budget '$budget' is not a positive whole number"
                exit 2
            }
            set start [searchsizer::sizes::load [dict get $parsed start]]
            if {[dict get $start topology] ne $topology} {
                puts stderr "searchsizer: [dict get $parsed start] is of the [dict get $start topology] topology"
                exit 2
            }
            set out [dict get $parsed out]
            if {$out eq ""} {
                set out [file join [root] sizes $topology.tcl]
            }
            set limits [file normalize [dict get $parsed limits]]
            set spec [searchsizer::spec::load $limits]
            searchsizer::optable::build [root] [searchsizer::predict::corner_pairs $spec]
            set folder [file join [root] build search $topology]
            file delete -force $folder
            set evaluate [list searchsizer::search::workers [root] $limits $folder]
            set lengths [dict create]
            foreach model $searchsizer::optable::models {
                dict set lengths $model [searchsizer::optable::device_lengths $model]
            }
            set result [searchsizer::search::run $spec $start $evaluate $lengths $budget]
            searchsizer::search::stop_workers
            foreach line [searchsizer::search::verdict $result] {
                puts $line
            }
            file mkdir [file dirname $out]
            searchsizer::write::sizes [dict get $result sizes] $out \
                "sizer/searchsizer.tcl size -topology $topology -start [dict get $parsed start] -budget $budget"
            searchsizer::search::write_history $result [file join $folder history.txt]
            puts "size: wrote $out after [dict get $result candidates] candidates"
        }
        tradeoff {
            set parsed [options $rest {
                {history.arg "" "history of a search, build/search/TOPOLOGY/history.txt"}
                {out.arg "" "markdown file to write"}
            } {history out}]
            set history [dict get $parsed history]
            set candidates [searchsizer::search::read_history $history]
            set points [searchsizer::search::edge $candidates]
            searchsizer::search::write_tradeoff $points [lindex $candidates 0] [dict get $parsed out] \
                "sizer/searchsizer.tcl tradeoff -history $history"
            puts "tradeoff: wrote [dict get $parsed out], [llength $points] of [llength $candidates] candidates on the edge"
        }
        candidate {
            set parsed [options $rest {
                {history.arg "" "history of a search, build/search/TOPOLOGY/history.txt"}
                {number.arg "" "number of the candidate"}
                {out.arg "" "sizes file to write"}
            } {history number out}]
            set history [dict get $parsed history]
            set number [dict get $parsed number]
            set found ""
            foreach candidate [searchsizer::search::read_history $history] {
                if {[dict get $candidate candidate] eq $number} {
                    set found $candidate
                    break
                }
            }
            if {$found eq ""} {
                puts stderr "searchsizer: $history has no candidate $number"
                exit 2
            }
            searchsizer::write::sizes [dict get $found sizes] [dict get $parsed out] \
                "sizer/searchsizer.tcl candidate -history $history -number $number"
            puts "candidate: wrote [dict get $parsed out]"
        }
        serve {
            set parsed [options $rest {
                {corner.arg "" "corner of the limits file"}
                {limits.arg "signoff/comparator.limits.toml" "limits file"}
            } {corner}]
            set spec [searchsizer::spec::load [dict get $parsed limits]]
            set name [dict get $parsed corner]
            set corner [searchsizer::spec::corner $spec $name]
            set energy_vdd [dict get $spec rows energy_1v2 at vdd]
            searchsizer::optable::grid_counts
            while {[gets stdin path] >= 0} {
                if {[catch {
                    set sizes [searchsizer::sizes::load $path]
                    searchsizer::models::latch [root] $corner $sizes $energy_vdd
                } figures]} {
                    puts "error $name [string map {\n { }} $figures]"
                } else {
                    puts "figures $name [list $figures]"
                }
            }
        }
        evaluate {
            set parsed [options $rest {
                {sizes.arg "" "sizes file"}
                {corner.arg "" "corner of the limits file"}
                {limits.arg "signoff/comparator.limits.toml" "limits file"}
            } {sizes corner}]
            set spec [searchsizer::spec::load [dict get $parsed limits]]
            set sizes [searchsizer::sizes::load [dict get $parsed sizes]]
            set corner [searchsizer::spec::corner $spec [dict get $parsed corner]]
            set energy_vdd [dict get $spec rows energy_1v2 at vdd]
            searchsizer::optable::grid_counts
            set figures [searchsizer::models::latch [root] $corner $sizes $energy_vdd]
            puts "figures [dict get $parsed corner] [list $figures]"
        }
        compare {
            set parsed [options $rest {
                {predictions.arg "" "predictions CSV"}
                {run.arg "" "spec folder of a signoff run"}
                {name.arg "" "the run, as the report names it"}
                {out.arg "" "markdown file to write"}
                {limits.arg "signoff/comparator.limits.toml" "limits file"}
                {topology.arg "" "topology named in the title, with -netlist"}
                {netlist.arg "" "schematic or extracted, what the run measured"}
                {predicted.arg "" "topology of the predictions, without a title; the run must be of its cell"}
                {unbenched "add the offset and noise predictions that the run does not measure"}
                {level.arg 1 "heading level of the title"}
            } {predictions run name out}]
            set topology [dict get $parsed topology]
            set predicted [dict get $parsed predicted]
            foreach name [list $topology $predicted] {
                if {$name ne "" && ![searchsizer::topology::known $name]} {
                    puts stderr "searchsizer: unknown topology '$name'"
                    exit 2
                }
            }
            set spec [searchsizer::spec::load [dict get $parsed limits]]
            set corners [dict keys [dict get $spec corners]]
            set text [searchsizer::compare::report [dict get $parsed predictions] \
                [dict get $parsed run] $corners [dict get $parsed name] \
                -topology $topology -netlist [dict get $parsed netlist] -predicted $predicted \
                -unbenched [dict get $parsed unbenched] -level [dict get $parsed level]]
            set channel [open [dict get $parsed out] w]
            puts -nonewline $channel $text
            close $channel
            set misses [searchsizer::compare::misses [dict get $parsed predictions] \
                [dict get $parsed run] $corners [dict get $parsed name] \
                -topology $topology -netlist [dict get $parsed netlist] -predicted $predicted]
            puts "compare: wrote [dict get $parsed out], [llength $misses] misses"
        }
        default usage
    }
}

if {[catch {main $argv} message]} {
    puts stderr "searchsizer: $message"
    exit 1
}
