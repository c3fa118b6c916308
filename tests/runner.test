package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# A scratch copy of the suite's runner with the runner case as its one test
# file, run with a pattern. Returns the exit status and the last line.
proc run_suite {name pattern {misses ""}} {
    set root [testhelpers::root]
    set directory [file join $root build tests runner $name tests]
    file delete -force [file dirname $directory]
    file mkdir $directory
    file copy [file join $root tests all.tcl] $directory
    file copy [file join $root tests cases runner_case.tcl] [file join $directory case.test]
    if {$misses ne "none"} {
        set channel [open [file join $directory misses] w]
        puts $channel $misses
        close $channel
    }
    set status [catch {exec tclsh [file join $directory all.tcl] $pattern 2>@1} output]
    # exec adds a line of its own when the child exits with a status
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $status [lindex $lines end]]
}

test runner-1.1 {a pattern that matches no test fails the run} -body {
    run_suite 1.1 nothing-*
} -result {1 {0 passed, 1 failed}}

test runner-1.2 {a passing test passes the run} -body {
    run_suite 1.2 case-1.1
} -result {0 {1 passed, 0 failed}}

test runner-1.3 {a failing test that is not listed fails the run} -body {
    run_suite 1.3 case-1.2
} -result {1 {0 passed, 1 failed}}

test runner-1.4 {a failing test that is listed as a miss does not fail the run} -body {
    run_suite 1.4 case-1.2 "case-1.2 a listed miss of the runner case"
} -result {0 {0 passed, 0 failed}}

test runner-1.5 {a missing list of misses fails the run} -body {
    lindex [run_suite 1.5 case-1.1 none] 0
} -result 1

# Two runs of one scratch copy of the suite started at once, each with its own
# patterns; the two seconds of case-2.1 keep them running together. Returns the
# exit status and last line of each run, and the report files left in the copy.
proc run_together {name first second {runner ""}} {
    set root [testhelpers::root]
    if {$runner eq ""} {
        set runner [file join $root tests all.tcl]
    }
    set directory [file join $root build tests runner $name tests]
    file delete -force [file dirname $directory]
    file mkdir $directory
    file copy $runner [file join $directory all.tcl]
    file copy [file join $root tests cases runner_case.tcl] [file join $directory case.test]
    close [open [file join $directory misses] w]
    set channels {}
    foreach patterns [list $first $second] {
        lappend channels [open |[list [info nameofexecutable] [file join $directory all.tcl] {*}$patterns 2>@1] r]
    }
    set result {}
    foreach channel $channels {
        set output [read $channel]
        set status 0
        if {[catch {close $channel} message options]} {
            set code [dict get $options -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
        }
        lappend result [list $status [lindex [split [string trim $output] \n] end]]
    }
    lappend result [lmap path [glob -nocomplain -directory [file join [file dirname $directory] build tests] *] {
        file tail $path
    }]
    return $result
}

test runner-2.1 {two runs started at once each report their own tests and leave no report file} -body {
    run_together 2.1 {case-1.1 case-2.1} {case-1.2 case-2.1}
} -result {{0 {2 passed, 0 failed}} {1 {1 passed, 1 failed}} {}}

cleanupTests
