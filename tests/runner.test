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

cleanupTests
