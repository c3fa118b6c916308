package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# delay bench
test benches-1.1 {a stand-in that decides 0.5 ns after the clock prints 0.5 ns and resolved, each after an opposite decision} -body {
    set figures [testhelpers::bench_figures delay known_delay]
    set delays [testhelpers::figure $figures delay_ns]
    list [llength $delays] \
        [lmap delay $delays {testhelpers::within $delay 0.5 0.01}] \
        [testhelpers::figure $figures resolved] [testhelpers::figure $figures opposite]
} -result {4 {1 1 1 1} {1.0 1.0 1.0 1.0} {1.0 1.0 1.0 1.0}}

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

# The delay bench as it was before each judged cycle followed an opposite
# decision: the input holds its sign on every cycle.
proc held_sign_delays {standin} {
    set line "vdifference difference 0 pwl(0 {-vpreset} 21n {-vpreset} {21n+tedge} {vin} 31n {vin} {31n+tedge} {-vpreset}"
    set figures [testhelpers::edited_bench_figures delay_held_sign delay \
        [list $line "vdifference difference 0 {vin}" "+ 41n {-vpreset} {41n+tedge} {vin})" ""] $standin]
    return [testhelpers::figure $figures delay_ns]
}

test benches-1.5 {a stand-in with memory reads 2.5 ns after an opposite decision, where a held input sign read 0.5 ns} -body {
    set figures [testhelpers::bench_figures delay memory]
    list [lmap delay [testhelpers::figure $figures delay_ns] {testhelpers::within $delay 2.5 0.01}] \
        [testhelpers::figure $figures opposite] \
        [lmap delay [held_sign_delays memory] {testhelpers::within $delay 0.5 0.01}]
} -result {{1 1 1 1} {1.0 1.0 1.0 1.0} {1 1 1 1}}

test benches-1.6 {a stand-in without memory reads the same delay under both stimuli} -body {
    lmap delay [held_sign_delays known_delay] {testhelpers::within $delay 0.5 0.01}
} -result {1 1 1 1}

test benches-1.7 {an edit of a line that the delay deck does not hold is an error} -body {
    testhelpers::edited_bench_figures delay_no_line delay {{vclock clk 0 0} {}} known_delay
} -returnCodes error -result {benches/delay.sp has 0 lines 'vclock clk 0 0', not one}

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

# the cell under test, written once in [vars] top
proc instantiate_case {name cell} {
    set root [testhelpers::root]
    if {[namespace which ::instantiate::instantiate] eq ""} {
        source [file join $root benches instantiate.tcl]
    }
    ::instantiate::instantiate [file join $root tests cases $name] $cell
}

# the subcircuits that a deck instantiates, other than the kit's devices: the
# last field of each instance line that is not a parameter
proc instances {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set cells {}
    foreach line [split $text \n] {
        if {[string match -nocase x* $line]} {
            set fields [lsearch -all -inline -not [regexp -all -inline {\S+} $line] *=*]
            if {![string match sky130_fd_pr__* [lindex $fields end]]} {
                lappend cells [lindex $fields end]
            }
        }
    }
    return [lsort -unique $cells]
}

test benches-5.1 {every deck that signoff runs instantiates the cell of [vars] top and nothing else} -body {
    set root [testhelpers::root]
    exec make -s -C $root benches 2>@1
    set channel [open [file join $root signoff comparator.toml] r]
    set config [read $channel]
    close $channel
    set decks [regexp -all -inline -line {^deck = "([^"]+)"$} $config]
    set found {}
    foreach {line path} $decks {
        lappend found [string match build/benches/*.sp $path] [instances [file join $root $path]]
    }
    list [expr {[llength $decks] / 2}] [lsort -unique $found] \
        [regexp -line {^command = "tclsh benches/noise.tcl \$top"$} $config] \
        [regexp -line {^cells = \["\$top"\]$} $config]
} -result [list 5 [lsort [list 1 [testhelpers::top]]] 1 1]

test benches-5.2 {a deck that names another comparator cell than the one under test is refused} -body {
    instantiate_case deck_other_cell.sp comparator_conventional
} -returnCodes error -match glob -result {*deck_other_cell.sp: line 9 names comparator_doubletail, not the cell under test comparator_conventional}

test benches-5.3 {a deck without the placeholder is refused, even when it names the cell under test} -body {
    instantiate_case deck_no_placeholder.sp comparator_conventional
} -returnCodes error -match glob -result {*deck_no_placeholder.sp: no @TOP@ to put the cell in}

test benches-5.4 {a cell name that is not a comparator cell is refused} -body {
    instantiate_case standin_known_delay.spice {comparator conventional}
} -returnCodes error -match glob -result {*the cell 'comparator conventional' is not a comparator cell}

test benches-5.5 {a missing deck is refused} -body {
    instantiate_case no_such_deck.sp comparator_conventional
} -returnCodes error -match glob -result {*no_such_deck.sp: file not found}

test benches-5.6 {every placeholder of a stand-in takes the cell, and the rest of the text is kept} -body {
    set text [instantiate_case standin_known_delay.spice comparator_conventional]
    list [regexp -all {comparator_conventional} $text] [string match *@TOP@* $text] \
        [llength [split $text \n]] [llength [split [::instantiate::read_text \
            [file join [testhelpers::root] tests cases standin_known_delay.spice]] \n]]
} -result {1 0 8 8}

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
