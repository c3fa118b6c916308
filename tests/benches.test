package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# delay bench
test benches-1.1 {a stand-in that decides 0.5 ns after the clock prints 0.5 ns and resolved} -body {
    set figures [testhelpers::bench_figures delay known_delay]
    set delays [testhelpers::figure $figures delay_ns]
    list [llength $delays] \
        [lmap delay $delays {testhelpers::within $delay 0.5 0.01}] \
        [testhelpers::figure $figures resolved]
} -result {4 {1 1 1 1} {1.0 1.0 1.0 1.0}}

test benches-1.2 {outputs that fall together without deciding print the half period and resolved = 0} -body {
    set figures [testhelpers::bench_figures delay common_fall]
    list [testhelpers::figure $figures delay_ns] [testhelpers::figure $figures resolved]
} -result {{5.0 5.0 5.0 5.0} {0.0 0.0 0.0 0.0}}

test benches-1.3 {a decision of the wrong sign prints the half period and resolved = 0} -body {
    set figures [testhelpers::bench_figures delay wrong_sign]
    list [testhelpers::figure $figures delay_ns] [testhelpers::figure $figures resolved]
} -result {{5.0 5.0 5.0 5.0} {0.0 0.0 0.0 0.0}}

test benches-1.4 {the first decision after the stopped clock is judged apart from the steady one} -body {
    set figures [testhelpers::bench_figures delay slow_idle]
    lmap delay [testhelpers::figure $figures delay_ns] expected {1.0 1.0 2.5 2.5} {
        testhelpers::within $delay $expected 0.01
    }
} -result {1 1 1 1}

# energy bench
test benches-2.1 {100 fF charged once a cycle at 1.2 V draws 144 fJ from the supply, within 10%, and nothing from the clock} -body {
    set figures [testhelpers::bench_figures energy charged_capacitor]
    set supply [testhelpers::figure $figures energy_supply_fj]
    set clock [testhelpers::figure $figures energy_clock_fj]
    set total [testhelpers::figure $figures energy_fj]
    list [llength $supply] [testhelpers::within [lindex $supply 0] 144.0 0.10] \
        [expr {abs([lindex $clock 0]) < 0.5}] \
        [expr {abs([lindex $total 0] - [lindex $supply 0] - [lindex $clock 0]) < 0.01}]
} -result {1 1 1 1}

test benches-2.2 {50 fF from clk to vss at 1.2 V takes 72 fJ from the clock, within 2%, and nothing from the supply} -body {
    set figures [testhelpers::bench_figures energy clock_capacitor]
    set supply [testhelpers::figure $figures energy_supply_fj]
    set clock [testhelpers::figure $figures energy_clock_fj]
    set total [testhelpers::figure $figures energy_fj]
    list [llength $clock] [testhelpers::within [lindex $clock 0] 72.0 0.02] \
        [expr {abs([lindex $supply 0]) < 0.5}] \
        [expr {abs([lindex $total 0] - [lindex $supply 0] - [lindex $clock 0]) < 0.01}]
} -result {1 1 1 1}

# The clock input draws 60 fJ more through 120 kohm while the clock is high, so
# a clock share taken on the falling edges would read 72 fJ, not 132 fJ.
test benches-2.3 {144 fJ from the supply and 132 fJ from the clock print a total of 276 fJ, each within 2%} -body {
    set figures [testhelpers::bench_figures energy supply_and_clock]
    set supply [lindex [testhelpers::figure $figures energy_supply_fj] 0]
    set clock [lindex [testhelpers::figure $figures energy_clock_fj] 0]
    set total [lindex [testhelpers::figure $figures energy_fj] 0]
    list [testhelpers::within $supply 144.0 0.02] [testhelpers::within $clock 132.0 0.02] \
        [testhelpers::within $total 276.0 0.02] [expr {abs($total - $supply - $clock) < 0.01}]
} -result {1 1 1 1}

# leakage bench
test benches-3.1 {resistor stand-in draws 1.0 uA with the clock low and 1.5 uA with it high, in that order} -body {
    set figures [testhelpers::bench_figures leakage resistors]
    lmap current [testhelpers::figure $figures idd_ua] expected {1.0 1.5} {
        testhelpers::within $current $expected 0.01
    }
} -result {1 1}

# figure parsing
test benches-4.1 {a missing run log is an error} -body {
    testhelpers::figures_from_log [file join [testhelpers::root] build no_such_run.log]
} -returnCodes error -match glob -result {no run log *}

test benches-4.2 {a garbled figure is an error} -setup {
    set log [file join [tcltest::temporaryDirectory] garbled.log]
    set channel [open $log w]
    puts $channel "delay_ns = 1.2.3"
    close $channel
} -body {
    testhelpers::figures_from_log $log
} -cleanup {
    file delete $log
} -returnCodes error -match glob -result {*figure delay_ns has value '1.2.3'}

test benches-4.3 {a figure that was not printed is an error} -body {
    testhelpers::figure [dict create energy_fj 1.0] delay_ns
} -returnCodes error -result {figure delay_ns was not printed}

cleanupTests
