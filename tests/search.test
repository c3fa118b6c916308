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

# moves of the conventional latch and the variant, pinned
test search-4.4 {the moves of the conventional latch keep their groups and order} -body {
    lmap pair [searchsizer::search::moves $start $lengths] {lindex $pair 0}
} -result {{tail wider} {tail narrower} {tail longer} {pair wider} {pair narrower} {pair longer} {pair shorter} {latch_n wider} {latch_n narrower} {latch_n longer} {latch_p wider} {latch_p narrower} {latch_p shorter} {reset wider} {reset narrower} {reset longer} {tail nfet_01v8} {series_p taken} {reset_xy taken}}

test search-4.5 {the moves of the variant keep their groups and order} -body {
    set dualfoot [searchsizer::sizes::load [file join $cases sizes_dualfoot.tcl]]
    lmap pair [searchsizer::search::moves $dualfoot $lengths] {lindex $pair 0}
} -result {{tail wider} {tail narrower} {tail longer} {pair wider} {pair narrower} {pair shorter} {latch_n wider} {latch_n narrower} {latch_n longer} {latch_p wider} {latch_p narrower} {latch_p longer} {reset wider} {reset narrower} {reset longer} {feet wider} {feet narrower} {feet longer} {chain_first wider} {chain_first narrower} {chain_second wider} {chain_second narrower} {reset_xy wider} {reset_xy narrower} {reset_xy longer} {tail nfet_01v8} {feet nfet_01v8} {series_p left} {reset_xy left}}

# moves of the double-tail latch
set doubletail [searchsizer::sizes::load [file join $cases doubletail_start.tcl]]
set table_lengths {nfet_01v8_lvt {0.35 0.5 0.7 1.0 2.0} pfet_01v8_lvt {0.35 0.5 0.7 1.0} nfet_01v8 {0.35 0.5 1.0}}

# the devices whose sizes differ between two sizes dicts
proc changed {a b} {
    set names {}
    foreach name [lsort -unique [concat [dict keys [dict get $a devices]] [dict keys [dict get $b devices]]]] {
        if {![dict exists $a devices $name] || ![dict exists $b devices $name]
                || [dict get $a devices $name] ne [dict get $b devices $name]} {
            lappend names $name
        }
    }
    return $names
}

proc move {sizes description {lengths ""}} {
    if {$lengths eq ""} {
        set lengths $::table_lengths
    }
    foreach pair [searchsizer::search::moves $sizes $lengths] {
        if {[lindex $pair 0] eq $description} {
            return [lindex $pair 1]
        }
    }
    return -code error "no move '$description'"
}

test search-6.1 {each group of the double-tail moves exactly its own devices} -body {
    set result {}
    foreach group {tail1 pair precharge tail2 latch_p latch_n transfer output_n output_p clock_first clock_first_n clock_second} {
        lappend result $group [changed $doubletail [move $doubletail "$group wider"]]
    }
    set result
} -result {tail1 Mtail1 pair {M1 M2} precharge {M3 M4} tail2 Mtail2 latch_p {M5 M6} latch_n {M7 M8} transfer {M10 M9} output_n {Mon Mop} output_p {Mpon Mpop} clock_first {Mcn1 Mcp1} clock_first_n Mcn1 clock_second {Mcn2 Mcp2}}

test search-6.2 {the n device of the first clock inverter steps alone in width and length} -body {
    set wider [move $doubletail "clock_first_n wider"]
    set longer [move $doubletail "clock_first_n longer"]
    list [dict get $wider devices Mcn1] [dict get $wider devices Mcp1] [dict get $longer devices Mcn1]
} -result {{model nfet_01v8_lvt w 1.5 l 0.35 nf 1} {model pfet_01v8_lvt w 4.0 l 1.0 nf 1} {model nfet_01v8_lvt w 1.0 l 0.5 nf 1}}

test search-6.3 {the standard-threshold n device is offered for Mtail1, Mcn1, Mcn2, Mon and Mop, and for no other device} -body {
    set result {}
    foreach pair [searchsizer::search::moves $doubletail $table_lengths] {
        lassign $pair description sizes
        if {![string match "* nfet_01v8" $description]} continue
        set names [changed $doubletail $sizes]
        lappend result $description $names [lsort -unique [lmap name $names {dict get $sizes devices $name model}]]
    }
    set result
} -result {{tail1 nfet_01v8} Mtail1 nfet_01v8 {clock_first_n nfet_01v8} Mcn1 nfet_01v8 {clock_second_n nfet_01v8} Mcn2 nfet_01v8 {output_n nfet_01v8} {Mon Mop} nfet_01v8}

test search-6.4 {the standard-threshold move goes back to nfet_01v8_lvt} -body {
    set standard [move $doubletail "tail1 nfet_01v8"]
    dict get [move $standard "tail1 nfet_01v8_lvt"] devices Mtail1
} -result {model nfet_01v8_lvt w 4.0 l 0.5 nf 2}

test search-6.5 {the standard-threshold move is not offered at a length that nfet_01v8 has no table for} -body {
    set long $doubletail
    dict set long devices Mtail1 l 0.7
    lsearch -inline -all [lmap pair [searchsizer::search::moves $long $table_lengths] {lindex $pair 0}] "tail1 nfet*"
} -result {}

test search-6.6 {taking boost adds Mboost at 2/1 um, and the result loads as a sizes file} -setup {
    set path [file join [testhelpers::root] build tests search_boost.tcl]
    file mkdir [file dirname $path]
} -body {
    set boosted [move $doubletail "boost taken"]
    searchsizer::write::sizes $boosted $path test
    set loaded [searchsizer::sizes::load $path]
    list [dict get $loaded options] [changed $doubletail $loaded] [dict get $loaded devices Mboost]
} -result {{series_p 0 boost 1} Mboost {model nfet_01v8_lvt w 2.0 l 1.0 nf 1}}

test search-6.7 {with boost taken Mboost has moves of its own, and leaving boost removes it} -body {
    set boosted [move $doubletail "boost taken"]
    set descriptions [lmap pair [searchsizer::search::moves $boosted $table_lengths] {lindex $pair 0}]
    set left [move $boosted "boost left"]
    list [lsearch -inline -all $descriptions "boost*"] [dict exists $left devices Mboost] [dict get $left options boost]
} -result {{{boost wider} {boost narrower} {boost longer} {boost shorter} {boost left}} 0 0}

test search-6.8 {series_p changes the option alone} -body {
    set series [move $doubletail "series_p taken"]
    list [dict get $series options] [changed $doubletail $series]
} -result {{series_p 1 boost 0} {}}

test search-6.9 {Mtail1, M1 and M2 keep an even finger count where Mtail2 of the same width takes an odd one} -body {
    set result {}
    foreach name {Mtail1 M1 M2 Mtail2} {
        lappend result $name [dict get [searchsizer::search::resize $doubletail $name 12.0] devices $name nf]
    }
    set result
} -result {Mtail1 4 M1 4 M2 4 Mtail2 3}

test search-6.10 {no double-tail move leaves a finger under 0.42 um or an odd count on Mtail1, M1 or M2} -body {
    set bad {}
    foreach stride {1 2} {
        foreach pair [searchsizer::search::moves $doubletail $table_lengths $stride] {
            lassign $pair description sizes
            dict for {name device} [dict get $sizes devices] {
                if {[dict get $device w] / [dict get $device nf] < 0.42 - 1e-9} {
                    lappend bad "$description: $name"
                }
                if {$name in {Mtail1 M1 M2} && [dict get $device nf] % 2} {
                    lappend bad "$description: $name nf [dict get $device nf]"
                }
            }
        }
    }
    set bad
} -result {}

test search-6.11 {the moves of a topology without groups are an error} -body {
    searchsizer::search::moves [dict replace $doubletail topology latchless] $table_lengths
} -returnCodes error -result {search: no groups for the topology 'latchless'}

# trade-off of delay, offset and clock-stopped current
proc point {number delay offset idd {energy 200.0}} {
    set figures [dict create]
    foreach corner {ss_1v0_m40 fs_1v0_m40 fs_1v4_125} {
        dict set figures $corner [dict create delay_steady_ns 1.0 delay_stop_ns 1.0 \
            offset_sigma_mv 1.0 idd_low_ua 0.1 idd_high_ua 0.1 energy_fj $energy]
    }
    dict set figures ss_1v0_m40 delay_stop_ns $delay
    dict set figures fs_1v0_m40 offset_sigma_mv $offset
    dict set figures fs_1v4_125 idd_high_ua $idd
    return [dict create candidate $number round 1 move "move $number" taken 0 \
        sizes [dict get $::doubletail] figures $figures]
}

proc edge_numbers {candidates} {
    lmap point [searchsizer::search::edge $candidates] {dict get $point candidate}
}

test search-7.1 {a dominated point is dropped, in both orders} -body {
    set a [point 1 1.2 3.0 0.5]
    set b [point 2 1.3 3.0 0.6]
    list [edge_numbers [list $a $b]] [edge_numbers [list $b $a]]
} -result {1 1}

test search-7.2 {a point better in one figure only is dropped by one better in that figure and equal in the rest, in both orders} -body {
    set a [point 1 1.2 3.0 0.5]
    set b [point 2 1.2 3.01 0.5]
    set c [point 3 1.2 3.0 0.51]
    list [edge_numbers [list $a $b $c]] [edge_numbers [list $c $b $a]]
} -result {1 1}

test search-7.3 {equal points are all kept, and points that trade one figure for another are kept} -body {
    set a [point 1 1.2 3.0 0.5]
    set b [point 2 1.2 3.0 0.5]
    set c [point 3 1.8 2.0 0.5]
    set d [point 4 1.8 3.0 0.4]
    edge_numbers [list $d $c $b $a]
} -result {2 1 3 4}

test search-7.4 {an unresolved delay loses to any number, in both orders, and two unresolved delays tie} -body {
    set a [point 1 unresolved 3.0 0.5]
    set b [point 2 19.9 3.0 0.5]
    set c [point 3 unresolved 3.0 0.5]
    list [edge_numbers [list $a $b]] [edge_numbers [list $b $a]] [edge_numbers [list $a $c]]
} -result {2 2 {1 3}}

test search-7.5 {an unresolved delay stays on the edge where its other figures are better} -body {
    edge_numbers [list [point 1 unresolved 2.0 0.5] [point 2 1.2 3.0 0.5]]
} -result {2 1}

test search-7.6 {the point takes the slower decision and the greater clock level, in both orders} -body {
    set a [point 1 1.4 3.0 0.5]
    dict set a figures ss_1v0_m40 delay_steady_ns 1.6
    dict set a figures fs_1v4_125 idd_low_ua 0.7
    set b [point 2 1.6 3.0 0.7]
    dict set b figures ss_1v0_m40 delay_steady_ns 1.4
    dict set b figures fs_1v4_125 idd_low_ua 0.5
    list [searchsizer::search::tradeoff_point $a] [searchsizer::search::tradeoff_point $b]
} -result {{delay 1.6 offset 3.0 idd 0.7 energy {ss_1v0_m40 200.0}} {delay 1.6 offset 3.0 idd 0.7 energy {ss_1v0_m40 200.0}}}

test search-7.7 {a missing figure is an error} -body {
    set a [point 1 1.2 3.0 0.5]
    dict unset a figures fs_1v0_m40 offset_sigma_mv
    searchsizer::search::edge [list [point 2 1.2 3.0 0.5] $a]
} -returnCodes error -result {search: candidate 1 has no figure offset_sigma_mv at corner fs_1v0_m40}

test search-7.8 {a missing corner is an error} -body {
    set a [point 1 1.2 3.0 0.5]
    dict unset a figures fs_1v4_125
    searchsizer::search::edge [list $a]
} -returnCodes error -result {search: candidate 1 has no figures at corner fs_1v4_125}

test search-7.9 {a garbled figure is an error, and so is an unresolved clock-stopped current} -body {
    set a [point 1 1.2ns 3.0 0.5]
    set b [point 2 1.2 3.0 unresolved]
    list [catch {searchsizer::search::edge [list $a]} message] $message \
        [catch {searchsizer::search::edge [list $b]} message] $message
} -result {1 {search: candidate 1 has delay_stop_ns '1.2ns' at corner ss_1v0_m40, not a number} 1 {search: candidate 2 has idd_high_ua 'unresolved' at corner fs_1v4_125, not a number}}

test search-7.10 {the edge of a history, by hand} -body {
    set candidates [searchsizer::search::read_history [file join $cases doubletail_history.txt]]
    lmap point [searchsizer::search::edge $candidates] {
        list [dict get $point candidate] [dict get $point point]
    }
} -result {{3 {delay 1.7 offset 44.0 idd 14.0 energy {ff_1v4_125 420.0}}} {1 {delay 1.74 offset 42.0 idd 10.2 energy {ff_1v4_125 403.0}}} {6 {delay 1.74 offset 42.0 idd 10.2 energy {ff_1v4_125 410.0}}} {2 {delay 2.12 offset 32.5 idd 4.0 energy {ff_1v4_125 380.0}}} {5 {delay unresolved offset 3.6 idd 0.9 energy {fs_1v4_125 310.0}}}}

test search-7.11 {a history line cut off is an error that names the line} -body {
    searchsizer::search::read_history [file join $cases doubletail_history_garbled.txt]
} -returnCodes error -match glob -result {search: history *doubletail_history_garbled.txt line 3 is not a dict}

test search-7.12 {a history line without figures is an error} -body {
    searchsizer::search::read_history [file join $cases doubletail_history_no_figures.txt]
} -returnCodes error -match glob -result {search: history *doubletail_history_no_figures.txt line 2 has no figures}

test search-7.13 {a history candidate without an offset fails the edge, naming its line} -body {
    searchsizer::search::edge [searchsizer::search::read_history [file join $cases doubletail_history_no_offset.txt]]
} -returnCodes error -result {search: candidate 2 (line 3) has no figure offset_sigma_mv at corner fs_1v0_m40}

test search-7.14 {a history without a candidate, or no history, is an error} -body {
    list [catch {searchsizer::search::read_history [file join $cases doubletail_history_empty.txt]} message] \
        [string match "*has no candidate" $message] \
        [catch {searchsizer::search::read_history [file join $cases doubletail_history_nowhere.txt]} message] \
        [string match "*file not found" $message]
} -result {1 1 1 1}

test search-7.15 {each row names the sizes in which it differs from the start, by hand} -body {
    set candidates [searchsizer::search::read_history [file join $cases doubletail_history.txt]]
    set points [searchsizer::search::edge $candidates]
    set lines [split [searchsizer::search::tradeoff_markdown $points [lindex $candidates 0] test] \n]
    list [lindex $lines 0] {*}[lrange $lines 5 end]
} -result {{<!-- generated by test, do not edit -->} {Sizes are W/L in um. Each row names the sizes and options in which it differs from the start of the search, candidate 1, which has M1 M2 8/1 nfet_01v8_lvt, M5 M6 4/0.35 pfet_01v8_lvt, Mtail2 6/1 pfet_01v8_lvt, series_p 0, boost 0.} {} {| Candidate | Move | Sizes that differ | Delay at ss_1v0_m40 (ns) | Offset sigma at fs_1v0_m40 (mV) | Clock-stopped current at fs_1v4_125 (uA) | Energy (fJ) |} |---|---|---|---|---|---|---| {| 3 | latch_p wider | M5 M6 6/0.35 | 1.7 | 44 | 14 | 420 at ff_1v4_125 |} {| 1 | start | as the start | 1.74 | 42 | 10.2 | 403 at ff_1v4_125 |} {| 6 | pair wider | M1 M2 12/1 | 1.74 | 42 | 10.2 | 410 at ff_1v4_125 |} {| 2 | latch_p longer | M5 M6 4/0.5 | 2.12 | 32.5 | 4 | 380 at ff_1v4_125 |} {| 5 | boost taken | M5 M6 4/1, Mboost 2/1, boost 1 | unresolved | 3.6 | 0.9 | 310 at fs_1v4_125 |} {}}

test search-7.16 {a device left out is named as none, and a model that differs from the start is named} -body {
    set start [point 1 1.2 3.0 0.5]
    set other [point 2 1.1 3.5 0.5]
    dict set start sizes devices Mboost {model nfet_01v8_lvt w 2.0 l 1.0 nf 1}
    dict set other sizes devices Mtail1 model nfet_01v8
    dict set other sizes devices Mcn1 model nfet_01v8
    dict set other sizes devices Mcn2 model nfet_01v8
    set lines [split [searchsizer::search::tradeoff_markdown [searchsizer::search::edge [list $start $other]] $start test] \n]
    lrange $lines 9 10
} -result {{| 2 | move 2 | Mtail1 4/0.5 nfet_01v8, Mcn1 Mcn2 1/0.35 nfet_01v8, Mboost none | 1.1 | 3.5 | 0.5 | 200 at ss_1v0_m40 |} {| 1 | move 1 | as the start | 1.2 | 3 | 0.5 | 200 at ss_1v0_m40 |}}

test search-7.17 {a table of no point is an error} -body {
    searchsizer::search::tradeoff_markdown {} [point 1 1.2 3.0 0.5] test
} -returnCodes error -result {search: the trade-off has no point}

# A stand-in for the double-tail's models: the latch p pair's width and
# length trade the delay against the offset and the clock-stopped current,
# and every other size leaves the figures as they are.
proc doubletail_standin {candidates corners} {
    set result {}
    foreach sizes $candidates {
        set w [dict get $sizes devices M5 w]
        set l [dict get $sizes devices M5 l]
        set delay [expr {1.2 * (4.0 / $w) * ($l / 0.35)}]
        set figures [dict create]
        foreach corner $corners {
            dict set figures $corner [dict create delay_steady_ns $delay \
                delay_stop_ns [expr {$delay + 0.3}] \
                offset_sigma_mv [expr {42.0 * sqrt(1.4 / ($w * $l))}] noise_mv 0.5 \
                idd_low_ua [expr {10.0 * ($w / 4.0) * (0.35 / $l) ** 2}] idd_high_ua 0.1 \
                energy_fj [expr {250.0 + 10.0 * $w}]]
        }
        lappend result $figures
    }
    return $result
}

set limits_spec [searchsizer::spec::load [file join [testhelpers::root] signoff comparator.limits.toml]]

test search-7.18 {the history holds every candidate evaluated on a line of its own, and reads back} -setup {
    set path [file join [testhelpers::root] build tests search_history.txt]
    file mkdir [file dirname $path]
} -body {
    set result [searchsizer::search::run $limits_spec $doubletail doubletail_standin $table_lengths 60 quiet]
    searchsizer::search::write_history $result $path test
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set candidates [searchsizer::search::read_history $path]
    set taken 0
    foreach candidate $candidates {
        incr taken [dict get $candidate taken]
    }
    set last [lindex $candidates end]
    list [lrange $lines 0 1] [expr {[llength $lines] - 2}] [dict get $result candidates] [llength $candidates] \
        [expr {$taken == [llength [dict get $result history]]}] \
        [expr {[dict get $last sizes devices] eq [dict get [lindex [dict get $result evaluated] end] sizes devices]}] \
        [expr {[llength [searchsizer::search::edge $candidates]] > 0}]
} -result {{{# generated by test, do not edit} {# every candidate that the search evaluated, one a line}} 60 60 60 1 1 1}

test search-7.19 {the sizes of a history line write and load as a sizes file} -setup {
    set history [file join [testhelpers::root] build tests search_history_short.txt]
    set path [file join [testhelpers::root] build tests search_history_sizes.tcl]
    file mkdir [file dirname $path]
} -body {
    set result [searchsizer::search::run $limits_spec $doubletail doubletail_standin $table_lengths 5 quiet]
    searchsizer::search::write_history $result $history test
    set candidates [searchsizer::search::read_history $history]
    searchsizer::write::sizes [dict get [lindex $candidates end] sizes] $path test
    dict get [searchsizer::sizes::load $path] topology
} -result doubletail

test search-7.20 {the tradeoff verb writes the table from a history} -setup {
    set out [file join [testhelpers::root] build tests search_tradeoff.md]
    file delete $out
} -body {
    set printed [exec [info nameofexecutable] [file join [testhelpers::root] sizer searchsizer.tcl] tradeoff \
        -history [file join $cases doubletail_history.txt] -out $out]
    set channel [open $out r]
    set text [read $channel]
    close $channel
    list $printed [string match "<!-- generated by sizer/searchsizer.tcl tradeoff -history *doubletail_history.txt, do not edit -->\n*" $text] \
        [llength [regexp -all -inline -line {^\| [0-9]+ \|} $text]]
} -result [list "tradeoff: wrote [file join [testhelpers::root] build tests search_tradeoff.md], 5 of 7 candidates on the edge" 1 5]

test search-7.21 {the tradeoff verb fails on a garbled history and writes nothing} -setup {
    set out [file join [testhelpers::root] build tests search_tradeoff_garbled.md]
    file delete $out
} -body {
    list [catch {exec [info nameofexecutable] [file join [testhelpers::root] sizer searchsizer.tcl] tradeoff \
        -history [file join $cases doubletail_history_garbled.txt] -out $out} message] \
        [string match "*line 3 is not a dict*" $message] [file exists $out]
} -result {1 1 0}

test search-7.22 {the candidate verb writes the sizes of the named candidate of a history, which load back equal} -setup {
    set out [file join [testhelpers::root] build tests search_candidate.tcl]
    file delete $out
} -body {
    set history [file join $cases doubletail_history_full.txt]
    set printed [exec [info nameofexecutable] [file join [testhelpers::root] sizer searchsizer.tcl] candidate \
        -history $history -number 2 -out $out]
    set written [searchsizer::sizes::load $out]
    set recorded [dict get [lindex [searchsizer::search::read_history $history] 1] sizes]
    set differences {}
    dict for {name device} [dict get $recorded devices] {
        foreach key {model w l nf} {
            if {[dict get $written devices $name $key] != [dict get $device $key]} {
                lappend differences "$name $key"
            }
        }
    }
    list $printed [dict get $written devices Mtail1 w] [dict size [dict get $written devices]] $differences
} -result [list "candidate: wrote [file join [testhelpers::root] build tests search_candidate.tcl]" 6.0 20 {}]

test search-7.23 {the candidate verb fails on a number that the history does not hold and writes nothing} -setup {
    set out [file join [testhelpers::root] build tests search_candidate_missing.tcl]
    file delete $out
} -body {
    list [catch {exec [info nameofexecutable] [file join [testhelpers::root] sizer searchsizer.tcl] candidate \
        -history [file join $cases doubletail_history_full.txt] -number 3 -out $out} message] \
        [string match "*has no candidate 3*" $message] [file exists $out]
} -result {1 1 0}

test search-7.24 {the candidate verb fails on a garbled history and writes nothing} -setup {
    set out [file join [testhelpers::root] build tests search_candidate_garbled.tcl]
    file delete $out
} -body {
    list [catch {exec [info nameofexecutable] [file join [testhelpers::root] sizer searchsizer.tcl] candidate \
        -history [file join $cases doubletail_history_garbled.txt] -number 1 -out $out} message] \
        [string match "*line 3 is not a dict*" $message] [file exists $out]
} -result {1 1 0}

# the offset row at its limit
proc limits_figures {offset} {
    set figures [dict create]
    foreach corner [dict keys [dict get $::limits_spec corners]] {
        dict set figures $corner [dict create delay_steady_ns 1.0 delay_stop_ns 1.2 \
            offset_sigma_mv 2.0 noise_mv 0.5 idd_low_ua 0.1 idd_high_ua 0.2 energy_fj 250.0]
    }
    dict set figures fs_1v0_m40 offset_sigma_mv $offset
    return $figures
}

proc limits_verdict {offset} {
    set score [searchsizer::search::score $::limits_spec [limits_figures $offset] 10.0]
    set result [dict create score $score reached [searchsizer::search::reach {} $score]]
    list [dict get $score unmet] [dict get $score rows offset_sigma] \
        [lsearch -inline [searchsizer::search::verdict $result] "size: offset_sigma*"]
}

test search-8.1 {an offset sigma of 4.01 mV at fs_1v0_m40 is unmet} -body {
    limits_verdict 4.01
} -result {1 {fs_1v0_m40 4.01 0} {size: offset_sigma not met, 4.01 at fs_1v0_m40, which binds}}

test search-8.2 {an offset sigma of 3.99 mV at fs_1v0_m40 is met} -body {
    limits_verdict 3.99
} -result {0 {fs_1v0_m40 3.99 1} {size: offset_sigma met, worst 3.99 at fs_1v0_m40}}

test search-8.3 {a search whose every candidate stays at 4.01 mV reports the offset row unmet} -body {
    set result [searchsizer::search::run $limits_spec $doubletail \
        [list apply {{candidates corners} {lmap sizes $candidates {limits_figures 4.01}}}] $table_lengths 5 quiet]
    lsearch -inline [searchsizer::search::verdict $result] "size: offset_sigma*"
} -result {size: offset_sigma not met, 4.01 at fs_1v0_m40, which binds}

cleanupTests
