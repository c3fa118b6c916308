package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc offset_figures {standin} {
    set figures [testhelpers::bench_figures offset $standin]
    return [lmap name {offset_mv hysteresis_mv trips_found} {testhelpers::figure $figures $name}]
}

proc near {value expected {tolerance 0.3}} {
    return [expr {[llength $value] == 1 && abs($value - $expected) <= $tolerance}]
}

# trip points inside the ramp
test offset-1.1 {a stand-in that trips at +3 mV reads +3 mV within 0.3 mV and no hysteresis} -body {
    lassign [offset_figures offset_positive] offset hysteresis trips
    list [near $offset 3.0] [near $hysteresis 0.0] $trips
} -result {1 1 2.0}

test offset-1.2 {a stand-in that trips at -3 mV reads -3 mV within 0.3 mV and no hysteresis} -body {
    lassign [offset_figures offset_negative] offset hysteresis trips
    list [near $offset -3.0] [near $hysteresis 0.0] $trips
} -result {1 1 2.0}

test offset-1.3 {a trip at +49.4 mV, just inside the ramp, is found on both ramps} -body {
    lassign [offset_figures offset_inside] offset hysteresis trips
    list [near $offset 49.4] [near $hysteresis 0.0] $trips
} -result {1 1 2.0}

# trip points outside the ramp
test offset-2.1 {a trip at +60 mV prints the upper edge of the span and finds no trip} -body {
    offset_figures offset_far_positive
} -result {50.0 0.0 0.0}

test offset-2.2 {a trip at -60 mV prints the lower edge of the span and finds no trip} -body {
    offset_figures offset_far_negative
} -result {-50.0 0.0 0.0}

test offset-2.3 {trips at +55 mV rising and -45 mV falling print +50 mV, not the mean of 2.5 mV} -body {
    lassign [offset_figures offset_beyond_rising] offset hysteresis trips
    list $offset [near $hysteresis 95.0] $trips
} -result {50.0 1 1.0}

test offset-2.4 {trips at +45 mV rising and -55 mV falling print -50 mV, not the mean of -2.5 mV} -body {
    lassign [offset_figures offset_beyond_falling] offset hysteresis trips
    list $offset [near $hysteresis 95.0] $trips
} -result {-50.0 1 1.0}

test offset-2.5 {a rising ramp that decides above from its first cycle takes its lower edge as the trip} -body {
    lassign [offset_figures offset_before_rising] offset hysteresis trips
    list $offset [near $hysteresis -5.0] $trips
} -result {-50.0 1 1.0}

test offset-2.6 {a falling ramp that decides below from its first cycle takes its upper edge as the trip} -body {
    lassign [offset_figures offset_before_falling] offset hysteresis trips
    list $offset [near $hysteresis -5.0] $trips
} -result {50.0 1 1.0}

# hysteresis
test offset-3.1 {a stand-in that holds its decision, trips at +2 mV up and -2 mV down, reads +4 mV hysteresis} -body {
    lassign [offset_figures offset_holding] offset hysteresis trips
    list [near $offset 0.0] [near $hysteresis 4.0] $trips
} -result {1 1 2.0}

test offset-3.2 {a stand-in that trips at -2 mV up and +2 mV down reads -4 mV hysteresis} -body {
    lassign [offset_figures offset_leading] offset hysteresis trips
    list [near $offset 0.0] [near $hysteresis -4.0] $trips
} -result {1 1 2.0}

# no decision and unreadable figures
test offset-4.1 {outputs that never differ make no decision and print the upper edge of the span} -body {
    offset_figures common_fall
} -result {50.0 100.0 0.0}

test offset-4.2 {an offset printed as nan is an error} -setup {
    set log [file join [tcltest::temporaryDirectory] offset_nan.log]
    set channel [open $log w]
    puts $channel "offset_mv = nan"
    close $channel
} -body {
    testhelpers::figures_from_log $log
} -cleanup {
    file delete $log
} -returnCodes error -match glob -result {*figure offset_mv has value 'nan'}

test offset-4.3 {a run log that stops before the offset is printed is an error} -setup {
    set log [file join [tcltest::temporaryDirectory] offset_stopped.log]
    set channel [open $log w]
    puts $channel "doAnalyses: TRAN:  Timestep too small"
    puts $channel "hysteresis_mv = 1.4"
    close $channel
} -body {
    testhelpers::figure [testhelpers::figures_from_log $log] offset_mv
} -cleanup {
    file delete $log
} -returnCodes error -result {figure offset_mv was not printed}

cleanupTests
