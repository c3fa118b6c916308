package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
lappend auto_path [file join [testhelpers::root] sizer]
package require searchsizer::spec
package require searchsizer::sizes
package require searchsizer::search

set cases [file join [testhelpers::root] tests cases]
set fixture_spec [searchsizer::spec::load [file join $cases search_limits.toml]]
set start [searchsizer::sizes::load [file join $cases sizes_at_limits.tcl]]
dict set start devices M1 w 4.0
dict set start devices M1 nf 2
dict set start devices M2 w 4.0
dict set start devices M2 nf 2
set lengths {nfet_01v8_lvt {0.35 0.5 1.0} pfet_01v8_lvt {0.35 0.5} nfet_01v8 {0.35}}

proc read_table {path} {
    set channel [open $path r]
    set table [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        dict set table [format %.3f [lindex $line 0]] [lindex $line 1]
    }
    close $channel
    return $table
}
set table [read_table [file join $cases search_table.tcl]]

# Figures of the fixture: the pair's width looks up the table, and any change
# to another device or to the pair's length costs 1000 fJ, so the answer lies
# on the pair's width alone.
proc fixture {table start candidates corners} {
    set result {}
    foreach sizes $candidates {
        set key [format %.3f [dict get $sizes devices M1 w]]
        if {![dict exists $table $key]} {
            return -code error "fixture: no row for a pair width of $key um"
        }
        set penalty 0.0
        dict for {name device} [dict get $start devices] {
            if {$name in {M1 M2}} {
                set device [dict remove $device w nf]
                set other [dict remove [dict get $sizes devices $name] w nf]
            } else {
                set other [dict get $sizes devices $name]
            }
            if {$device ne $other} {
                set penalty 1000.0
            }
        }
        if {[dict get $sizes options] ne [dict get $start options]} {
            set penalty 1000.0
        }
        set figures [dict create]
        foreach corner $corners {
            set row [dict get $table $key $corner]
            dict set figures $corner [dict create \
                delay_steady_ns [dict get $row delay] delay_stop_ns [dict get $row delay] \
                offset_sigma_mv 2.0 noise_mv 0.5 idd_low_ua 0.01 idd_high_ua 0.1 \
                energy_fj [expr {[dict get $row energy] + $penalty}]]
        }
        lappend result $figures
    }
    return $result
}

proc quiet {args} {}

# The hand calculation: the pair's width grows by 1.5 from 4 um, and the
# delay at slow is 30 / w ns, so the least width that meets 1.5 ns is the
# first step at or above 20 um. The steps are 6, 9 and 13.5 um, which four
# fingers of 3.38 um make 13.52 um, and then 13.52 * 1.5 = 20.28 um in six
# fingers of 3.38 um, with 30 / 20.28 = 1.4793 ns at slow and 5 * 20.28 =
# 101.4 fJ.
test search-1.1 {the search finds the least energy that meets every row, by a hand calculation} -body {
    set result [searchsizer::search::run $fixture_spec $start [list fixture $table $start] $lengths 400 quiet]
    list [dict get $result sizes devices M1 w] [dict get $result sizes devices M2 w] \
        [dict get $result score shortfall] [dict get $result score energy] \
        [dict get $result score rows delay_1mv]
} -result {20.28 20.28 0.0 101.4 {slow 1.4793 1}}

test search-1.2 {a row just past its limit (1.4793 ns against 1.479) at the widest allowed pair is reported unmet with its figure and corner} -setup {
    set saved $searchsizer::search::width_most
    set searchsizer::search::width_most 25.0
    set tight $fixture_spec
    dict set tight rows delay_1mv max 1.479
} -body {
    set result [searchsizer::search::run $tight $start [list fixture $table $start] $lengths 400 quiet]
    list [dict get $result sizes devices M1 w] [searchsizer::search::verdict $result]
} -cleanup {
    set searchsizer::search::width_most $saved
} -result {20.28 {{size: delay_1mv not met, 1.479 at slow, which binds} {size: offset_sigma met, worst 2 at slow} {size: noise_rms met, worst 0.5 at slow} {size: energy_1v2 met, worst 101.4 at slow} {size: idd_stopped met, worst 0.1 at slow}}}

test search-1.5 {when no neighbour is better the search tries two steps at once before it stops} -body {
    set ::search_lines {}
    searchsizer::search::run $fixture_spec $start [list fixture $table $start] $lengths 400 [list lappend ::search_lines]
    list [llength [lsearch -all $::search_lines "*trying steps twice as long"]] \
        [string match "*stopping after*" [lindex $::search_lines end]]
} -result {1 1}

test search-1.3 {the search stops at its budget of candidates} -body {
    set result [searchsizer::search::run $fixture_spec $start [list fixture $table $start] $lengths 20 quiet]
    expr {[dict get $result candidates] <= 20 && [dict get $result sizes devices M1 w] < 20.28}
} -result 1

test search-1.4 {an unmet row names the best figure that another candidate reached} -setup {
    set tight $fixture_spec
    dict set tight rows energy_1v2 max 100
} -body {
    set result [searchsizer::search::run $tight $start [list fixture $table $start] $lengths 400 quiet]
    list [dict get $result sizes devices M1 w] [lindex [searchsizer::search::verdict $result] 3]
} -result {20.28 {size: energy_1v2 not met, 101.4 at slow, which binds, best figure reached 13.3 at slow by another candidate}}

# scores
proc figures {slow fast} {
    set result [dict create]
    foreach corner {slow fast} delay [list $slow $fast] {
        dict set result $corner [dict create delay_steady_ns $delay delay_stop_ns $delay \
            offset_sigma_mv 2.0 noise_mv 0.5 idd_low_ua 0.01 idd_high_ua 0.1 energy_fj 100.0]
    }
    return $result
}

test search-2.1 {the shortfall adds each corner's excess over the limit as a fraction of it} -body {
    dict get [searchsizer::search::score $fixture_spec [figures 3.0 2.25] 10.0] shortfall
} -result 1.5

test search-2.10 {the unmet count is the number of rows unmet at their worst corner} -body {
    set values [figures 2.0 1.0]
    dict set values slow noise_mv 1.2
    dict get [searchsizer::search::score $fixture_spec $values 10.0] unmet
} -result 2

test search-2.2 {a delay just at the limit has no shortfall, one just past it has} -body {
    list [dict get [searchsizer::search::score $fixture_spec [figures 1.5 1.0] 10.0] shortfall] \
        [expr {[dict get [searchsizer::search::score $fixture_spec [figures 1.5015 1.0] 10.0] shortfall] > 0}]
} -result {0.0 1}

test search-2.3 {an unresolved delay counts as four half periods, or as its late figure} -body {
    set plain [figures unresolved 1.0]
    set late $plain
    dict set late slow delay_late_ns 6.0
    list [dict get [searchsizer::search::score $fixture_spec $plain 10.0] shortfall] \
        [dict get [searchsizer::search::score $fixture_spec $late 10.0] shortfall]
} -result {12.333333333333334 3.0}

test search-2.4 {the delay row takes the slower of the steady and the after-stop decision} -body {
    set values [figures 1.0 1.0]
    dict set values fast delay_stop_ns 2.0
    dict get [searchsizer::search::score $fixture_spec $values 10.0] rows delay_1mv
} -result {fast 2.0 0}

test search-2.5 {the stopped-clock row takes the greater of the two clock levels, in both orders} -body {
    set a [figures 1.0 1.0]
    dict set a fast idd_high_ua 1.2
    set b [figures 1.0 1.0]
    dict set b fast idd_low_ua 1.2
    list [dict get [searchsizer::search::score $fixture_spec $a 10.0] rows idd_stopped] \
        [dict get [searchsizer::search::score $fixture_spec $b 10.0] rows idd_stopped]
} -result {{fast 1.2 0} {fast 1.2 0}}

test search-2.9 {an offset that the model cannot give adds a shortfall of 10} -body {
    set values [figures 1.0 1.0]
    dict set values slow offset_sigma_mv unresolved
    dict get [searchsizer::search::score $fixture_spec $values 10.0] shortfall
} -result 10.0

test search-2.6 {a garbled figure is an error} -body {
    searchsizer::search::score $fixture_spec [figures 1.0 1.0ns] 10.0
} -returnCodes error -match glob -result {*not a number*}

test search-2.7 {a missing figure is an error} -body {
    set values [figures 1.0 1.0]
    dict unset values fast energy_fj
    searchsizer::search::score $fixture_spec $values 10.0
} -returnCodes error -match glob -result {*no figure energy_fj at corner fast*}

test search-2.8 {a screening run judges each row at the corners it has} -body {
    set values [dict create slow [dict get [figures 2.0 1.0] slow]]
    dict get [searchsizer::search::score $fixture_spec $values 10.0] rows
} -result {delay_1mv {slow 2.0 0} offset_sigma {slow 2.0 1} noise_rms {slow 0.5 1} energy_1v2 {slow 100.0 1} idd_stopped {slow 0.1 1}}

# order of candidates
test search-3.0 {fewer unmet rows is better whatever the shortfall, in both orders} -body {
    set a {unmet 1 shortfall 5.0 energy 500.0 area 10.0}
    set b {unmet 2 shortfall 0.2 energy 100.0 area 10.0}
    list [searchsizer::search::better $a $b] [searchsizer::search::better $b $a]
} -result {1 0}

test search-3.1 {less shortfall is better whatever the energy, in both orders} -body {
    set a {unmet 1 shortfall 0.1 energy 500.0 area 10.0}
    set b {unmet 1 shortfall 0.2 energy 100.0 area 10.0}
    list [searchsizer::search::better $a $b] [searchsizer::search::better $b $a]
} -result {1 0}

test search-3.2 {at equal shortfall less energy is better, in both orders} -body {
    set a {unmet 0 shortfall 0.0 energy 120.0 area 50.0}
    set b {unmet 0 shortfall 0.0 energy 130.0 area 10.0}
    list [searchsizer::search::better $a $b] [searchsizer::search::better $b $a]
} -result {1 0}

test search-3.3 {at equal shortfall and energy less area is better, and a tie is neither} -body {
    set a {unmet 0 shortfall 0.0 energy 120.0 area 10.0}
    set b {unmet 0 shortfall 0.0 energy 120.0 area 12.0}
    list [searchsizer::search::better $a $b] [searchsizer::search::better $b $a] \
        [searchsizer::search::better $a $a]
} -result {1 0 0}

# moves
test search-4.1 {moves keep fingers of 0.42 um or more and an even count on the pair} -body {
    set bad {}
    foreach pair [searchsizer::search::moves $start $lengths] {
        lassign $pair description sizes
        dict for {name device} [dict get $sizes devices] {
            if {[dict get $device w] / [dict get $device nf] < 0.42 - 1e-9} {
                lappend bad "$description: $name"
            }
            if {$name in {Mtail M1 M2} && [dict get $device nf] % 2} {
                lappend bad "$description: $name nf [dict get $device nf]"
            }
        }
    }
    set bad
} -result {}

test search-4.2 {a length move steps along the tabulated lengths and stops at their ends} -body {
    set descriptions [lmap pair [searchsizer::search::moves $start $lengths] {lindex $pair 0}]
    list [expr {"tail longer" in $descriptions}] [expr {"tail shorter" in $descriptions}]
} -result {1 0}

test search-4.3 {taking reset_xy adds Mrx and Mry, and the result loads as a sizes file} -setup {
    set path [file join [testhelpers::root] build tests search_reset.tcl]
    file mkdir [file dirname $path]
} -body {
    foreach pair [searchsizer::search::moves $start $lengths] {
        if {[lindex $pair 0] eq "reset_xy taken"} {
            searchsizer::write::sizes [lindex $pair 1] $path test
        }
    }
    dict keys [dict get [searchsizer::sizes::load $path] devices]
} -result {Mtail M1 M2 M3 M4 M5 M6 M7 M8 Mrx Mry}

# workers
test search-5.1 {an evaluation that fails stops the search's workers with its message} -body {
    searchsizer::search::workers [testhelpers::root] \
        [file join [testhelpers::root] signoff comparator.limits.toml] \
        [file join [testhelpers::root] build tests search_workers] [list $start] {nowhere}
} -returnCodes error -match glob -result {search: 1 evaluations failed, the first: nowhere: *nowhere*}

cleanupTests
