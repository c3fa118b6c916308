package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
lappend auto_path [file join [testhelpers::root] sizer]
package require searchsizer::spec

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

# hysteresis, with the trip point farther from zero as the offset
test offset-3.1 {a stand-in that holds its decision, trips at +2 mV up and -2 mV down, reads +4 mV hysteresis and 2 mV offset} -body {
    lassign [offset_figures offset_holding] offset hysteresis trips
    list [near [expr {abs($offset)}] 2.0] [near $hysteresis 4.0] $trips
} -result {1 1 2.0}

test offset-3.2 {a stand-in that trips at -2 mV up and +2 mV down reads -4 mV hysteresis and 2 mV offset} -body {
    lassign [offset_figures offset_leading] offset hysteresis trips
    list [near [expr {abs($offset)}] 2.0] [near $hysteresis -4.0] $trips
} -result {1 1 2.0}

test offset-3.3 {trips at +6 mV up and -2 mV down read +6 mV, the one farther from zero, not the mean of +2 mV} -body {
    set figures [testhelpers::bench_figures offset offset_holding_up_far]
    lmap name {offset_mv trip_up_mv trip_down_mv hysteresis_mv} expected {6.0 6.0 -2.0 8.0} {
        near [testhelpers::figure $figures $name] $expected
    }
} -result {1 1 1 1}

test offset-3.4 {trips at +2 mV up and -6 mV down read -6 mV, the one farther from zero, not the mean of -2 mV} -body {
    set figures [testhelpers::bench_figures offset offset_holding_down_far]
    lmap name {offset_mv trip_up_mv trip_down_mv hysteresis_mv} expected {-6.0 2.0 -6.0 8.0} {
        near [testhelpers::figure $figures $name] $expected
    }
} -result {1 1 1 1}

# The mean of the two trip points, which the bench printed before, is 0 mV
# here and met the row.
test offset-3.5 {20 mV of hysteresis about zero reads 10 mV of offset and fails the systematic offset row} -body {
    lassign [offset_figures offset_hysteresis] offset hysteresis trips
    set row [dict get [searchsizer::spec::load [file join [testhelpers::root] signoff comparator.limits.toml]] \
        rows offset_systematic]
    list [near [expr {abs($offset)}] 10.0] [near $hysteresis 20.0] \
        [expr {$offset < [dict get $row min] || $offset > [dict get $row max]}]
} -result {1 1 1}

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
