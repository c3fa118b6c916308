package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
lappend auto_path [file join [testhelpers::root] sizer]
package require searchsizer::spec
package require searchsizer::predict

set root [testhelpers::root]
set spec [searchsizer::spec::load [file join $root signoff comparator.limits.toml]]

# predictions at every corner of the limits file, all meeting every row
proc passing {} {
    global spec
    set predictions [dict create]
    foreach corner [dict keys [dict get $spec corners]] {
        dict set predictions $corner {delay_steady_ns 1.0 delay_stop_ns 1.0 offset_sigma_mv 1.0
            noise_mv 0.5 energy_supply_fj 100 energy_clock_fj 50 energy_fj 150 idd_low_ua 0.1 idd_high_ua 0.1}
    }
    return $predictions
}

proc worst_of {predictions row} {
    global spec
    foreach line [searchsizer::predict::worst_lines $spec $predictions] {
        if {[string match "worst: $row at *" $line]} {
            return $line
        }
    }
    return -code error "no line for $row"
}

# the delay row takes the slower of the steady and the after-stop decision
test predict-1.1 {an after-stop delay slower than the steady one binds} -body {
    set predictions [passing]
    dict set predictions ss_1v0_125 delay_stop_ns 1.6
    dict set predictions tt delay_steady_ns 1.4
    worst_of $predictions delay_1mv
} -result {worst: delay_1mv at ss_1v0_125, 1.6, not met}

test predict-1.2 {a steady delay slower than the after-stop one binds} -body {
    set predictions [passing]
    dict set predictions ss_1v0_125 delay_steady_ns 1.6
    dict set predictions tt delay_stop_ns 1.4
    worst_of $predictions delay_1mv
} -result {worst: delay_1mv at ss_1v0_125, 1.6, not met}

test predict-1.3 {a decision that does not resolve is the worst} -body {
    set predictions [passing]
    dict set predictions fs_1v0_m40 delay_stop_ns unresolved
    dict set predictions tt delay_steady_ns 4.9
    worst_of $predictions delay_1mv
} -result {worst: delay_1mv at fs_1v0_m40, unresolved, not met}

# the clock-stopped row takes the greater of the two clock levels
test predict-1.4 {the current with the clock high binds when it is the greater} -body {
    set predictions [passing]
    dict set predictions fs_1v4_125 idd_high_ua 1.01
    dict set predictions ff_1v4_125 idd_low_ua 0.9
    worst_of $predictions idd_stopped
} -result {worst: idd_stopped at fs_1v4_125, 1.01, not met}

test predict-1.5 {the current with the clock low binds when it is the greater} -body {
    set predictions [passing]
    dict set predictions fs_1v4_125 idd_low_ua 1.01
    dict set predictions ff_1v4_125 idd_high_ua 0.9
    worst_of $predictions idd_stopped
} -result {worst: idd_stopped at fs_1v4_125, 1.01, not met}

test predict-1.6 {a figure missing at a corner is an error} -body {
    set predictions [passing]
    dict unset predictions tt energy_fj
    searchsizer::predict::worst_lines $spec $predictions
} -returnCodes error -match glob -result {*energy_fj*tt*}

test predict-1.7 {the energy row is met just under 300 fJ and not just over} -body {
    set predictions [passing]
    dict set predictions tt energy_fj 299.9
    set under [worst_of $predictions energy_1v2]
    dict set predictions tt energy_fj 300.1
    list $under [worst_of $predictions energy_1v2]
} -result {{worst: energy_1v2 at tt, 299.9, met} {worst: energy_1v2 at tt, 300.1, not met}}

# CSV
test predict-2.1 {the CSV holds every figure at every corner, and writes an unresolved noise figure as unresolved} -setup {
    set path [file join [temporaryDirectory] predictions.csv]
} -body {
    set predictions [passing]
    dict set predictions ss_1v0_m40 noise_mv unresolved
    dict set predictions ss_1v0_m40 delay_stop_ns unresolved
    searchsizer::predict::write_csv $predictions $path
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [lindex $lines 0] [llength $lines] [expr {"ss_1v0_m40,delay_stop_ns,unresolved" in $lines}] \
        [expr {"ss_1v0_m40,noise_mv,unresolved" in $lines}]
} -cleanup {
    file delete $path
} -result {corner,figure,value 82 1 1}

# the command line at every corner of the limits file
test predict-3.1 {predict runs at all nine corners, prints progress for each and writes the CSV} -setup {
    set path [file join $root build tests predict conventional.csv]
    file delete $path
} -body {
    set output [exec tclsh [file join $root sizer searchsizer.tcl] predict --sizes [file join $root sizes conventional.tcl] --out $path 2>@1]
    set progress [regexp -all -line {^predict: \S+ \(\d of 9, } $output]
    set channel [open $path r]
    set corners [lsort -unique [lmap line [lrange [split [string trim [read $channel]] \n] 1 end] {lindex [split $line ,] 0}]]
    close $channel
    list $progress [llength $corners] [regexp -all -line {^worst: } $output]
} -result {9 9 5}

test predict-3.2 {predict stops on a missing sizes file} -body {
    exec tclsh [file join $root sizer searchsizer.tcl] predict --sizes [file join $root tests cases no_such_sizes.tcl] 2>@1
} -returnCodes error -match glob -result {*sizes: *no_such_sizes.tcl: file not found*}

test predict-3.3 {predict stops on a limits file with the kit nokit} -body {
    exec tclsh [file join $root sizer searchsizer.tcl] predict --sizes [file join $root sizes conventional.tcl] \
        --limits [file join $root tests cases limits_nokit.toml] 2>@1
} -returnCodes error -match glob -result {*spec: *limits_nokit.toml:*nokit*}

test predict-3.4 {predict runs the double-tail at all nine corners and writes every figure at each} -setup {
    set path [file join $root build tests predict doubletail.csv]
    file delete $path
} -body {
    set output [exec tclsh [file join $root sizer searchsizer.tcl] predict --sizes [file join $root tests cases doubletail_sizes.tcl] --out $path 2>@1]
    set channel [open $path r]
    set rows [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set missing {}
    foreach corner [dict keys [dict get $spec corners]] {
        foreach figure $searchsizer::predict::figures {
            if {[lsearch -glob $rows "$corner,$figure,*"] < 0} {
                lappend missing $corner,$figure
            }
        }
    }
    list [regexp -all -line {^predict: \S+ \(\d of 9, } $output] [llength $rows] $missing [regexp -all -line {^worst: } $output]
} -result {9 81 {} 5}

cleanupTests
