#!/usr/bin/env tclsh
lappend auto_path [file dirname [file normalize [info script]]]
package require cmdline
package require searchsizer::sizes
package require searchsizer::write

proc usage {} {
    puts stderr "usage: tclsh sizer/searchsizer.tcl schematic -sizes FILE -out FILE.sch"
    exit 2
}

proc main {argv} {
    set verb [lindex $argv 0]
    set rest [lrange $argv 1 end]
    switch -- $verb {
        schematic {
            set options {
                {sizes.arg "" "sizes file"}
                {out.arg "" "schematic to write"}
            }
            if {[catch {cmdline::getoptions rest $options} parsed]} {
                puts stderr $parsed
                exit 2
            }
            if {[dict get $parsed sizes] eq "" || [dict get $parsed out] eq ""} usage
            set sizes [searchsizer::sizes::load [dict get $parsed sizes]]
            searchsizer::write::schematic $sizes [dict get $parsed out] "sizer/searchsizer.tcl schematic"
        }
        default usage
    }
}

if {[catch {main $argv} message]} {
    puts stderr "searchsizer: $message"
    exit 1
}
