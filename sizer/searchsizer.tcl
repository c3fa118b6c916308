#!/usr/bin/env tclsh
lappend auto_path [file dirname [file normalize [info script]]]
package require cmdline
package require searchsizer

proc usage {} {
    puts stderr "usage: tclsh sizer/searchsizer.tcl schematic -sizes FILE -out FILE.sch
       tclsh sizer/searchsizer.tcl tables ?-limits FILE?
       tclsh sizer/searchsizer.tcl predict -sizes FILE ?-limits FILE? ?-out FILE.csv?
       tclsh sizer/searchsizer.tcl compare -predictions FILE.csv -run FOLDER -name TEXT -out FILE.md ?-limits FILE?"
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
        compare {
            set parsed [options $rest {
                {predictions.arg "" "predictions CSV"}
                {run.arg "" "spec folder of a signoff run"}
                {name.arg "" "the run, as the report names it"}
                {out.arg "" "markdown file to write"}
                {limits.arg "signoff/comparator.limits.toml" "limits file"}
            } {predictions run name out}]
            set spec [searchsizer::spec::load [dict get $parsed limits]]
            set corners [dict keys [dict get $spec corners]]
            set text [searchsizer::compare::report [dict get $parsed predictions] \
                [dict get $parsed run] $corners [dict get $parsed name]]
            set channel [open [dict get $parsed out] w]
            puts -nonewline $channel $text
            close $channel
            set misses [searchsizer::compare::misses [dict get $parsed predictions] \
                [dict get $parsed run] $corners [dict get $parsed name]]
            puts "compare: wrote [dict get $parsed out], [llength $misses] misses"
        }
        default usage
    }
}

if {[catch {main $argv} message]} {
    puts stderr "searchsizer: $message"
    exit 1
}
