#!/usr/bin/env tclsh
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

# listed misses run and print, but do not fail the suite
set misses {}
set channel [open [file join $here misses] r]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    lappend misses [lindex $line 0]
}
close $channel

# A report of this run's own, so that runs started together do not write into
# one file. Its text is printed below, and the file is removed at the end.
set report [file join $root build tests tcltest-[pid].out]
file mkdir [file dirname $report]
file delete $report
tcltest::configure -testdir $here -file {*.test} -outfile $report -errfile $report -verbose {pass body error}
if {[llength $argv] > 0} {
    tcltest::configure -match $argv
}
tcltest::runAllTests

set channel [open $report r]
set text [read $channel]
close $channel
file delete $report
puts $text

set passed 0
set failed {}
set missed {}
foreach line [split $text \n] {
    if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
        incr passed
    } elseif {[regexp {^==== (\S+) FAILED} $line -> name]} {
        if {$name in $misses} {
            lappend missed $name
        } else {
            lappend failed $name
        }
    }
}
foreach name $misses {
    if {$name ni $missed && [regexp "\\+\\+\\+\\+ [string map {. \\.} $name] PASSED" $text]} {
        puts "listed miss $name now passes: take it off tests/misses"
    }
}
if {[regexp {Test files exiting with errors:} $text] || [regexp {Error in } $text]} {
    puts "a test file stopped with an error"
    lappend failed {test file error}
}
if {$passed == 0 && [llength $failed] == 0 && [llength $missed] == 0} {
    puts "no test ran"
    lappend failed {no test ran}
}
puts "listed misses: [llength $missed] [join $missed {, }]"
puts "$passed passed, [llength $failed] failed"
exit [expr {[llength $failed] > 0}]
