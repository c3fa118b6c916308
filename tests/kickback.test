package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# The hand calculations leave out the off capacitance of the bench's switch,
# which an AC run at tt puts at 1.6 fF on each held node, 0.2% of the figure.
set hold 1e-12
set vdd 1.2
set tolerance 0.01

# the kick of a held node, in mV, from capacitors on it stepped by vdd
proc kick {step_capacitance all_capacitance} {
    expr {1e3 * $step_capacitance / ($::hold + $all_capacitance) * $::vdd}
}

# the kickback bench with its run cut short at stop, on the clock-coupled stand-in
proc short_run {stop} {
    testhelpers::edited_bench_figures kickback_short kickback [list {tran 10p 21n} "tran 10p $stop"] clock_coupled
}

# hand calculation
test kickback-1.1 {10 fF from clk to each input kicks every held node by 10 fF over 1010 fF times 1.2 V} -body {
    set kicks [testhelpers::figure [testhelpers::bench_figures kickback clock_coupled] kickback_mv]
    set expected [kick 10e-15 10e-15]
    list [llength $kicks] [lmap value $kicks {testhelpers::within $value $expected $tolerance}]
} -result {4 {1 1 1 1}}

test kickback-1.2 {10 fF to inp and 20 fF to inn give each held node its own kick, the larger on the high side for one sign and on the low side for the other} -body {
    set kicks [testhelpers::figure [testhelpers::bench_figures kickback unequal_coupling] kickback_mv]
    set small [kick 10e-15 10e-15]
    set large [kick 20e-15 20e-15]
    lmap value $kicks expected [list $small $large $small $large] {
        testhelpers::within $value $expected $tolerance
    }
} -result {1 1 1 1}

# largest excursion of either sign
test kickback-1.3 {a rise of 30 fF then a fall of 40 fF below the start is judged by the rise} -body {
    set kicks [testhelpers::figure [testhelpers::bench_figures kickback kick_rise_larger] kickback_mv]
    set expected [kick 30e-15 70e-15]
    lmap value $kicks {testhelpers::within $value $expected $tolerance}
} -result {1 1 1 1}

test kickback-1.4 {a rise of 10 fF then a fall of 40 fF below the start is judged by the fall} -body {
    set kicks [testhelpers::figure [testhelpers::bench_figures kickback kick_fall_larger] kickback_mv]
    set expected [kick 30e-15 50e-15]
    lmap value $kicks {testhelpers::within $value $expected $tolerance}
} -result {1 1 1 1}

# inputs and figures that cannot be read
test kickback-2.1 {a stand-in that does not exist fails the run} -body {
    testhelpers::bench_figures kickback no_such_standin
} -returnCodes error -match glob -result {*standin_no_such_standin.spice: file not found}

test kickback-2.2 {a stand-in with a garbled line fails the run} -body {
    testhelpers::bench_figures kickback garbled
} -returnCodes error -match glob -result {signoff sim kickback on garbled failed:*}

test kickback-2.3 {a run that ends before the judged window prints 1000 mV for every held node, not zero} -body {
    testhelpers::figure [short_run 18n] kickback_mv
} -result {1000.0 1000.0 1000.0 1000.0}

test kickback-2.4 {a garbled kickback figure is an error} -setup {
    set log [file join [tcltest::temporaryDirectory] kickback_garbled.log]
    set channel [open $log w]
    puts $channel "held node inp_positive"
    puts $channel "kickback_mv = nan"
    close $channel
} -body {
    testhelpers::figures_from_log $log
} -cleanup {
    file delete $log
} -returnCodes error -match glob -result {*figure kickback_mv has value 'nan'}

test kickback-2.5 {a log without a kickback figure is an error} -setup {
    set log [file join [tcltest::temporaryDirectory] kickback_missing.log]
    set channel [open $log w]
    puts $channel "held node inp_positive"
    puts $channel "reference = 0.6"
    close $channel
} -body {
    testhelpers::figure [testhelpers::figures_from_log $log] kickback_mv
} -cleanup {
    file delete $log
} -returnCodes error -result {figure kickback_mv was not printed}

test kickback-2.6 {an infinite kickback figure is an error} -setup {
    set log [file join [tcltest::temporaryDirectory] kickback_infinite.log]
    set channel [open $log w]
    puts $channel "held node inp_positive"
    puts $channel "kickback_mv = inf"
    close $channel
} -body {
    testhelpers::figures_from_log $log
} -cleanup {
    file delete $log
} -returnCodes error -match glob -result {*figure kickback_mv has value 'inf'}

cleanupTests
