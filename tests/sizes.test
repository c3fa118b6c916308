package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
lappend auto_path [file join [testhelpers::root] sizer]
package require searchsizer::sizes

proc case {name} {
    return [file join [testhelpers::root] tests cases $name]
}

# reader
test sizes-1.1 {the committed sizes file gives the nine devices of the conventional latch} -body {
    set sizes [searchsizer::sizes::load [file join [testhelpers::root] sizes conventional.tcl]]
    lsort [dict keys [dict get $sizes devices]]
} -result {M1 M2 M3 M4 M5 M6 M7 M8 Mtail}

test sizes-1.2 {a missing sizes file is an error} -body {
    searchsizer::sizes::load [case no_such_sizes.tcl]
} -returnCodes error -match glob -result {sizes: *no_such_sizes.tcl: file not found}

test sizes-1.3 {a garbled sizes file is an error} -body {
    searchsizer::sizes::load [case sizes_garbled.tcl]
} -returnCodes error -match glob -result {sizes: *sizes_garbled.tcl: not a dict*}

test sizes-1.4 {a missing device is an error} -body {
    searchsizer::sizes::load [case sizes_missing_device.tcl]
} -returnCodes error -match glob -result {sizes: *: device M8 is missing}

test sizes-1.5 {a width that is not a number is an error} -body {
    searchsizer::sizes::load [case sizes_bad_width.tcl]
} -returnCodes error -match glob -result {sizes: *: device M1 has w '16.0u', not a positive number}

test sizes-1.6 {a length just under 0.35 um is an error} -body {
    searchsizer::sizes::load [case sizes_short_length.tcl]
} -returnCodes error -match glob -result {sizes: *: device M3 has l 0.34, under 0.35 um}

test sizes-1.7 {a finger just under 0.42 um is an error} -body {
    searchsizer::sizes::load [case sizes_narrow_finger.tcl]
} -returnCodes error -match glob -result {sizes: *: device M3 has fingers under 0.42 um}

test sizes-1.8 {a length of 0.35 um and fingers of 0.42 um are allowed} -body {
    dict get [searchsizer::sizes::load [case sizes_at_limits.tcl]] devices M3
} -result {model nfet_01v8_lvt w 0.84 l 0.35 nf 2}

test sizes-1.9 {an n device in a p position is an error} -body {
    searchsizer::sizes::load [case sizes_wrong_kind.tcl]
} -returnCodes error -match glob -result {sizes: *: device M5 needs a pfet model, not nfet_01v8_lvt}

test sizes-1.18 {a device with a key other than model, w, l and nf is an error} -body {
    searchsizer::sizes::load [file join [testhelpers::root] tests cases sizes_unknown_device_key.tcl]
} -returnCodes error -match glob -result {*device M4 has the unknown key 'm'*}

test sizes-1.10 {a dual-foot sizes file without M14 is an error that names M14} -body {
    searchsizer::sizes::load [case sizes_dualfoot_missing_device.tcl]
} -returnCodes error -match glob -result {sizes: *: device M14 is missing}

test sizes-1.19 {a double-tail sizes file without M10 is an error that names M10} -body {
    searchsizer::sizes::load [case sizes_doubletail_missing_device.tcl]
} -returnCodes error -match glob -result {sizes: *: device M10 is missing}

test sizes-1.20 {the double-tail sizes give its twenty devices in the order of the topology} -body {
    dict keys [dict get [searchsizer::sizes::load [case doubletail_sizes.tcl]] devices]
} -result {Mtail1 M1 M2 M3 M4 Mtail2 M5 M6 M7 M8 M9 M10 Mon Mpon Mop Mpop Mcn1 Mcp1 Mcn2 Mcp2}

test sizes-1.21 {the boost option of the double-tail without Mboost is an error that names Mboost} -body {
    searchsizer::sizes::load [case sizes_doubletail_boost_missing.tcl]
} -returnCodes error -match glob -result {sizes: *: device Mboost is missing}

test sizes-1.22 {an option of the other topologies is an error in a double-tail sizes file} -body {
    searchsizer::sizes::load [case sizes_doubletail_wrong_option.tcl]
} -returnCodes error -match glob -result {sizes: *: option boost is missing}

test sizes-1.23 {the boosted double-tail carries Mboost with its drain and source on tail1 and its gate on clkb} -body {
    set sizes [searchsizer::sizes::load [case doubletail_boost.tcl]]
    dict get [searchsizer::topology::devices doubletail [dict get $sizes options]] Mboost
} -result {n tail1 clkb tail1 vss}

test sizes-1.11 {a sizes file without options is an error} -body {
    searchsizer::sizes::load [case sizes_no_options.tcl]
} -returnCodes error -match glob -result {sizes: *: missing key 'options'}

test sizes-1.12 {an option the topologies do not know is an error} -body {
    searchsizer::sizes::load [case sizes_unknown_option.tcl]
} -returnCodes error -match glob -result {sizes: *: unknown option 'cascode'}

test sizes-1.13 {an option of 2 is an error} -body {
    searchsizer::sizes::load [case sizes_option_two.tcl]
} -returnCodes error -match glob -result {sizes: *: option reset_xy is '2', not 0 or 1}

test sizes-1.14 {an option of -1 is an error} -body {
    searchsizer::sizes::load [case sizes_option_negative.tcl]
} -returnCodes error -match glob -result {sizes: *: option series_p is '-1', not 0 or 1}

test sizes-1.15 {reset_xy without Mrx is an error that names Mrx} -body {
    searchsizer::sizes::load [case sizes_reset_no_mrx.tcl]
} -returnCodes error -match glob -result {sizes: *: device Mrx is missing}

test sizes-1.16 {Mrx without reset_xy is an error that names Mrx} -body {
    searchsizer::sizes::load [case sizes_reset_off_mrx.tcl]
} -returnCodes error -match glob -result {sizes: *: device Mrx is not part of the conventional topology}

test sizes-1.17 {the dual-foot sizes with reset_xy give the fifteen devices of the latch and Mrx and Mry} -body {
    set sizes [searchsizer::sizes::load [case sizes_dualfoot.tcl]]
    list [dict get $sizes options] [dict keys [dict get $sizes devices]]
} -result {{series_p 1 reset_xy 1} {Mtail M1 M2 M3 M4 M13 M14 M5 M6 M7 M8 Mdn1 Mdp1 Mdn2 Mdp2 Mrx Mry}}

# netlist step
proc write_schematic {sizes output} {
    set root [testhelpers::root]
    exec tclsh [file join $root sizer searchsizer.tcl] schematic -sizes $sizes -out $output 2>@1
}

test sizes-2.1 {the schematic writer stops on a missing sizes file and writes nothing} -setup {
    set output [file join [temporaryDirectory] missing.sch]
    file delete $output
} -body {
    list [catch {write_schematic [case no_such_sizes.tcl] $output} message] \
        [string match {*sizes: *file not found*} $message] [file exists $output]
} -result {1 1 0}

test sizes-2.2 {the schematic writer stops on a garbled sizes file and writes nothing} -setup {
    set output [file join [temporaryDirectory] garbled.sch]
    file delete $output
} -body {
    list [catch {write_schematic [case sizes_garbled.tcl] $output} message] \
        [string match {*sizes: *not a dict*} $message] [file exists $output]
} -result {1 1 0}

# Writes the schematic of a sizes file into directory, netlists it with xschem and
# returns each device whose instances differ from the sizes file in length, finger
# count or total width by more than tolerance.
proc netlist_mismatches {sizes directory tolerance} {
    file mkdir $directory
    file mkdir [file join $::env(HOME) .xschem]
    set schematic [file join $directory comparator_conventional.sch]
    write_schematic $sizes $schematic
    exec xschem -n -s -q -x --rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc] \
        --tcl {set undo_type memory; set top_is_subckt 1} -o $directory -N comparator_conventional.spice $schematic 2>@1
    set channel [open [file join $directory comparator_conventional.spice] r]
    set netlist [read $channel]
    close $channel
    set mismatches {}
    dict for {name device} [dict get [searchsizer::sizes::load $sizes] devices] {
        set pattern "\nX${name}(_\\d+)? \[^\n\]* sky130_fd_pr__[dict get $device model] L=(\\S+) W=(\\S+) nf=1 "
        set instances [regexp -all -inline $pattern $netlist]
        set width 0.0
        set count 0
        foreach {match finger l w} $instances {
            set width [expr {$width + $w}]
            incr count
            if {$l != [dict get $device l]} {
                lappend mismatches "$name length $l"
            }
        }
        if {$count != [dict get $device nf] || abs($width - [dict get $device w]) > $tolerance} {
            lappend mismatches "$name $count fingers of $width um in all"
        }
    }
    return $mismatches
}

test sizes-2.3 {the netlist from the written schematic holds the fingers and widths of the sizes file} -body {
    netlist_mismatches [file join [testhelpers::root] sizes conventional.tcl] \
        [file join [testhelpers::root] build tests netlist] 1e-6
} -result {}

test sizes-2.4 {three fingers of a 10 um device add up to 10 um within 1e-9 um in the netlist} -body {
    netlist_mismatches [case sizes_three_fingers.tcl] \
        [file join [testhelpers::root] build tests netlist_three_fingers] 1e-9
} -result {}

test sizes-2.5 {the netlist from the written double-tail schematic holds the fingers and widths of its sizes file} -body {
    netlist_mismatches [case doubletail_boost.tcl] \
        [file join [testhelpers::root] build tests netlist_doubletail] 1e-6
} -result {}

# diffusion geometry of the fingers, against the extraction that signoff run
# signoff/comparator.toml made of the layout at commit 47264c7
proc junction_totals {name w nf} {
    set totals {0.0 0.0 0.0 0.0}
    foreach finger [searchsizer::topology::finger_junctions $name $w $nf] {
        set totals [lmap total $totals value $finger {expr {$total + $value}}]
    }
    return [lmap total $totals {format %.4g $total}]
}

test sizes-3.1 {the input pair's four fingers put x on three of five diffusions, as extracted} -body {
    junction_totals M1 24.0 4
} -result {5.22 3.48 37.74 25.16}

test sizes-3.2 {the tail device's two fingers put the tail on the middle diffusion, as extracted} -body {
    junction_totals Mtail 10.0 2
} -result {1.45 2.9 10.58 21.16}

test sizes-3.3 {a one-finger device has whole diffusions on both sides} -body {
    junction_totals M3 2.0 1
} -result {0.58 0.58 4.58 4.58}

cleanupTests
