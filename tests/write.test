package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
lappend auto_path [file join [testhelpers::root] sizer]
package require searchsizer::sizes
package require searchsizer::write

proc case {name} {
    return [file join [testhelpers::root] tests cases $name]
}

proc hand_sizes {} {
    return [file join [testhelpers::root] sizes start conventional.tcl]
}

# A folder of its own under build/tests for each test, emptied first.
proc scratch {name} {
    set directory [file join [testhelpers::root] build tests write $name]
    file delete -force $directory
    file mkdir $directory
    return $directory
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# keys, options and devices sorted, so that two dicts compare whatever their order
proc sorted_sizes {sizes} {
    set devices {}
    foreach name [lsort [dict keys [dict get $sizes devices]]] {
        set device [dict get $sizes devices $name]
        lappend devices $name [lsort -stride 2 -index 0 $device]
    }
    dict set sizes options [lsort -stride 2 -index 0 [dict get $sizes options]]
    dict set sizes devices $devices
    return [lsort -stride 2 -index 0 $sizes]
}

proc round_trip {sizes directory} {
    set path [file join $directory sizes.tcl]
    searchsizer::write::sizes $sizes $path write.test
    return [searchsizer::sizes::load $path]
}

# Parses a subcircuit file into a dict of cell, ports and instances, the last
# a dict of instance name to nets, model and parameters. Continuation lines are
# joined first; any line that is not a comment, .subckt, .ends or an X line is
# an error.
proc parse_spice {path} {
    set text [read_text $path]
    regsub -all {\n\+} $text { } text
    set result [dict create instances {}]
    set ends 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp {^\.subckt (\S+) (.+)$} $line -> cell ports]} {
            dict set result cell $cell
            dict set result ports [regexp -all -inline {\S+} $ports]
        } elseif {$line eq ".ends"} {
            incr ends
        } elseif {[string index $line 0] eq "X" && [string first " sky130_fd_pr__" $line] > 0} {
            set at [string first " sky130_fd_pr__" $line]
            set nets [lassign [regexp -all -inline {\S+} [string range $line 1 $at-1]] name]
            regexp {^ sky130_fd_pr__(\S+)(.*)$} [string range $line $at end] -> model rest
            set parameters {}
            foreach {match key value} [regexp -all -inline {(\w+)=('[^']*'|\S+)} $rest] {
                lappend parameters $key $value
            }
            if {[string trim [regsub -all {(\w+)=('[^']*'|\S+)} $rest {}]] ne ""} {
                return -code error "$path: parameters not understood: $rest"
            }
            dict set result instances $name [dict create nets $nets model $model parameters $parameters]
        } else {
            return -code error "$path: line not understood: $line"
        }
    }
    if {![dict exists $result cell] || $ends != 1} {
        return -code error "$path: no .subckt and .ends"
    }
    return $result
}

# Parses the device instances of a written schematic into a dict of instance
# name to model and parameters.
proc parse_schematic {path} {
    set elements [read_text $path]
    set instances {}
    set i 0
    while {$i < [llength $elements]} {
        set tag [lindex $elements $i]
        switch -- $tag {
            v - G - K - V - S - E {
                incr i 2
            }
            C {
                lassign [lrange $elements $i+1 $i+6] symbol x y rotation flip attributes
                incr i 7
                if {![string match sky130_fd_pr/*.sym $symbol]} continue
                set parameters {}
                foreach {match key value} [regexp -all -inline {(\w+)=("[^"]*"|\S+)} $attributes] {
                    lappend parameters $key [string trim $value \"]
                }
                dict set instances [dict get $parameters name] [dict create \
                    model [dict get $parameters model] parameters $parameters]
            }
            default {
                return -code error "$path: element '$tag' not understood"
            }
        }
    }
    return $instances
}

# Sums the fingers of each drawn device, named without the finger suffix, as
# model, lengths, total width and finger count.
proc device_totals {instances} {
    set totals {}
    dict for {name instance} $instances {
        regsub {_[0-9]+$} $name {} device
        if {![dict exists $totals $device]} {
            dict set totals $device [dict create model {} l {} w 0.0 nf 0]
        }
        set total [dict get $totals $device]
        if {[dict get $instance model] ni [dict get $total model]} {
            dict lappend total model [dict get $instance model]
        }
        set l [dict get $instance parameters L]
        if {$l ni [dict get $total l]} {
            dict lappend total l $l
        }
        dict set total w [expr {[dict get $total w] + [dict get $instance parameters W]}]
        dict incr total nf
        dict set totals $device $total
    }
    return $totals
}

# Returns each drawn device whose model, length, total width or finger count
# differs from its sized device.
proc totals_mismatches {sizes totals} {
    set mismatches {}
    set instances [searchsizer::topology::instances [dict get $sizes topology] [dict get $sizes options]]
    dict for {instance pins} $instances {
        set device [dict get $sizes devices [lindex $pins 0]]
        if {![dict exists $totals $instance]} {
            lappend mismatches "$instance is not drawn"
            continue
        }
        set total [dict get $totals $instance]
        if {[dict get $total model] ne [dict get $device model]} {
            lappend mismatches "$instance has model [dict get $total model]"
        }
        if {[llength [dict get $total l]] != 1 || [dict get $total l] != [dict get $device l]} {
            lappend mismatches "$instance has lengths [dict get $total l]"
        }
        if {abs([dict get $total w] - [dict get $device w]) > 1e-9} {
            lappend mismatches "$instance has [dict get $total w] um in all"
        }
        if {[dict get $total nf] != [dict get $device nf]} {
            lappend mismatches "$instance has [dict get $total nf] fingers"
        }
    }
    dict for {instance total} $totals {
        if {![dict exists $instances $instance]} {
            lappend mismatches "$instance is not in the topology"
        }
    }
    return $mismatches
}

proc value_equal {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} {
        return [expr {$a == $b}]
    }
    return [string equal $a $b]
}

# Compares two parsed netlists and returns their differences. xschem writes
# m=@mult on every line, which the tool netlist leaves out, so an m equal to
# mult is dropped before the comparison.
proc netlist_differences {expected actual} {
    set differences {}
    foreach key {cell ports} {
        if {[dict get $expected $key] ne [dict get $actual $key]} {
            lappend differences "$key [dict get $actual $key], not [dict get $expected $key]"
        }
    }
    set instances(expected) [dict get $expected instances]
    set instances(actual) [dict get $actual instances]
    foreach side {expected actual} {
        dict for {name instance} $instances($side) {
            set parameters [dict get $instance parameters]
            if {[dict exists $parameters m] && [dict exists $parameters mult] \
                    && [value_equal [dict get $parameters m] [dict get $parameters mult]]} {
                dict unset parameters m
            }
            dict set instances($side) $name parameters $parameters
        }
    }
    dict for {name instance} $instances(expected) {
        if {![dict exists $instances(actual) $name]} {
            lappend differences "$name is missing"
            continue
        }
        set other [dict get $instances(actual) $name]
        foreach key {nets model} {
            if {[dict get $instance $key] ne [dict get $other $key]} {
                lappend differences "$name $key [dict get $other $key], not [dict get $instance $key]"
            }
        }
        set parameters [dict get $instance parameters]
        set other_parameters [dict get $other parameters]
        if {[lsort [dict keys $parameters]] ne [lsort [dict keys $other_parameters]]} {
            lappend differences "$name parameters [dict keys $other_parameters], not [dict keys $parameters]"
            continue
        }
        dict for {key value} $parameters {
            if {![value_equal $value [dict get $other_parameters $key]]} {
                lappend differences "$name $key=[dict get $other_parameters $key], not $value"
            }
        }
    }
    dict for {name instance} $instances(actual) {
        if {![dict exists $instances(expected) $name]} {
            lappend differences "$name is extra"
        }
    }
    return $differences
}

proc run_tool {args} {
    exec tclsh [file join [testhelpers::root] sizer searchsizer.tcl] {*}$args 2>@1
}

proc xschem_netlist {schematic directory} {
    file mkdir [file join $::env(HOME) .xschem]
    set cell [file rootname [file tail $schematic]]
    exec xschem -n -s -q -x --rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc] \
        --tcl {set undo_type memory; set top_is_subckt 1} -o $directory -N $cell.spice $schematic 2>@1
    set path [file join $directory $cell.spice]
    if {![file exists $path]} {
        return -code error "xschem wrote no netlist $path"
    }
    return $path
}

# sizes writer
test write-1.1 {the committed conventional sizes come back the same after writing} -body {
    set sizes [searchsizer::sizes::load [hand_sizes]]
    expr {[sorted_sizes [round_trip $sizes [scratch 1.1]]] eq [sorted_sizes $sizes]}
} -result 1

test write-1.2 {conventional sizes with both options come back the same after writing} -body {
    set sizes [searchsizer::sizes::load [case sizes_conventional_options.tcl]]
    expr {[sorted_sizes [round_trip $sizes [scratch 1.2]]] eq [sorted_sizes $sizes]}
} -result 1

test write-1.3 {dual-foot sizes with both options come back the same after writing} -body {
    set sizes [searchsizer::sizes::load [case sizes_dualfoot.tcl]]
    expr {[sorted_sizes [round_trip $sizes [scratch 1.3]]] eq [sorted_sizes $sizes]}
} -result 1

test write-1.4 {a computed width of 10/3 um reads back as exactly the same double} -body {
    set sizes [searchsizer::sizes::load [hand_sizes]]
    set w [expr {10.0 / 3}]
    dict set sizes devices Mtail w $w
    expr {[dict get [round_trip $sizes [scratch 1.4]] devices Mtail w] == $w}
} -result 1

test write-1.5 {the written file opens with the generated line and lists the devices in the topology's order} -body {
    set sizes [searchsizer::sizes::load [case sizes_dualfoot.tcl]]
    set reversed {}
    foreach name [lreverse [dict keys [dict get $sizes devices]]] {
        lappend reversed $name [dict get $sizes devices $name]
    }
    dict set sizes devices $reversed
    set path [file join [scratch 1.5] sizes.tcl]
    searchsizer::write::sizes $sizes $path write.test
    set lines [split [read_text $path] \n]
    set names [lmap line $lines {
        if {![regexp {^    (\S+) \{} $line -> name]} continue
        set name
    }]
    list [lindex $lines 0] [expr {$names eq [dict keys [searchsizer::topology::devices dualfoot {series_p 1 reset_xy 1}]]}]
} -result {{# generated by write.test, do not edit} 1}

test write-1.6 {the sizes writer stops on an empty dict and writes nothing} -body {
    set directory [scratch 1.6]
    list [catch {searchsizer::write::sizes {} [file join $directory sizes.tcl] write.test} message] \
        $message [glob -nocomplain -directory $directory *]
} -result {1 {write: sizes have no key 'topology'} {}}

test write-1.7 {the sizes writer stops on a garbled dict and writes nothing} -body {
    set directory [scratch 1.7]
    list [catch {searchsizer::write::sizes {topology conventional cell} [file join $directory sizes.tcl] write.test} message] \
        $message [glob -nocomplain -directory $directory *]
} -result {1 {write: sizes are not a dict of key and value pairs} {}}

test write-1.8 {the sizes writer names a missing M14 and leaves the file it was to replace as it was} -body {
    set directory [scratch 1.8]
    set path [file join $directory sizes.tcl]
    set channel [open $path w]
    puts $channel earlier
    close $channel
    set sizes [searchsizer::sizes::load [case sizes_dualfoot.tcl]]
    dict unset sizes devices M14
    list [catch {searchsizer::write::sizes $sizes $path write.test} message] $message \
        [read_text $path] [lmap file [glob -directory $directory *] {file tail $file}]
} -result {1 {write: device M14 is missing} {earlier
} sizes.tcl}

test write-1.9 {the sizes writer stops on a width that is not a number and writes nothing} -body {
    set directory [scratch 1.9]
    set path [file join $directory sizes.tcl]
    set sizes [searchsizer::sizes::load [hand_sizes]]
    dict set sizes devices M1 w 16.0u
    list [catch {searchsizer::write::sizes $sizes $path write.test} message] \
        [string match "write: sizes: $path: device M1 has w '16.0u', not a positive number" $message] \
        [glob -nocomplain -directory $directory *]
} -result {1 1 {}}

test write-1.10 {the sizes writer stops on an unknown option and writes nothing} -body {
    set directory [scratch 1.10]
    set sizes [searchsizer::sizes::load [hand_sizes]]
    dict set sizes options cascode 1
    list [catch {searchsizer::write::sizes $sizes [file join $directory sizes.tcl] write.test} message] \
        $message [glob -nocomplain -directory $directory *]
} -result {1 {write: unknown option 'cascode'} {}}

test write-1.11 {the sizes writer stops on a device the topology does not have and writes nothing} -body {
    set directory [scratch 1.11]
    set sizes [searchsizer::sizes::load [hand_sizes]]
    dict set sizes devices M13 [dict get $sizes devices M3]
    list [catch {searchsizer::write::sizes $sizes [file join $directory sizes.tcl] write.test} message] \
        $message [glob -nocomplain -directory $directory *]
} -result {1 {write: device M13 is not part of the conventional topology} {}}

# tool netlist
proc tool_netlist {sizes_path name} {
    set path [file join [scratch $name] netlist.spice]
    searchsizer::write::netlist [searchsizer::sizes::load $sizes_path] $path write.test
    return [parse_spice $path]
}

test write-2.1 {the tool netlist of the committed sizes has their models, lengths, widths and fingers} -body {
    set netlist [tool_netlist [hand_sizes] 2.1]
    totals_mismatches [searchsizer::sizes::load [hand_sizes]] [device_totals [dict get $netlist instances]]
} -result {}

test write-2.2 {the tool netlist of the dual-foot sizes with both options has them for each device and its series partner} -body {
    set netlist [tool_netlist [case sizes_dualfoot.tcl] 2.2]
    list [totals_mismatches [searchsizer::sizes::load [case sizes_dualfoot.tcl]] [device_totals [dict get $netlist instances]]] \
        [dict get $netlist instances M5s parameters W] [dict get $netlist instances Mdp2s_2 parameters W]
} -result {{} 2.0 2.0}

test write-2.3 {every finger of the dual-foot tool netlist has the nets of its drawn device} -body {
    set netlist [tool_netlist [case sizes_dualfoot.tcl] 2.3]
    set instances [searchsizer::topology::instances dualfoot {series_p 1 reset_xy 1}]
    set mismatches {}
    dict for {name instance} [dict get $netlist instances] {
        regsub {_[0-9]+$} $name {} drawn
        if {[dict get $instance nets] ne [lrange [dict get $instances $drawn] 2 end]} {
            lappend mismatches $name
        }
    }
    list $mismatches [dict get $netlist instances M5 nets] [dict get $netlist instances M5s nets]
} -result {{} {outn outp m5_mid vdd} {m5_mid outp vdd vdd}}

test write-2.4 {the tool netlist opens with the generated line and the subcircuit of the topology's cell} -body {
    set path [file join [scratch 2.4] netlist.spice]
    searchsizer::write::netlist [searchsizer::sizes::load [case sizes_dualfoot.tcl]] $path write.test
    lrange [split [read_text $path] \n] 0 1
} -result {{* generated by write.test from the sizes file, do not edit} {.subckt comparator_dualfoot clk inp inn outp outn vdd vss}}

test write-2.5 {every finger of the tool netlist has exactly the parameters of the kit's symbols and no m} -body {
    set netlist [tool_netlist [case sizes_dualfoot.tcl] 2.5]
    lsort -unique [lmap instance [dict values [dict get $netlist instances]] {dict keys [dict get $instance parameters]}]
} -result {{L W nf ad as pd ps nrd nrs sa sb sd mult}}

# schematic
proc schematic_totals {sizes_path name} {
    set path [file join [scratch $name] comparator.sch]
    searchsizer::write::schematic [searchsizer::sizes::load $sizes_path] $path write.test
    return [device_totals [parse_schematic $path]]
}

test write-3.1 {the schematic of the committed sizes has their models, lengths, widths and fingers} -body {
    totals_mismatches [searchsizer::sizes::load [hand_sizes]] [schematic_totals [hand_sizes] 3.1]
} -result {}

test write-3.2 {the schematic of the dual-foot sizes with both options has them for each device and its series partner} -body {
    totals_mismatches [searchsizer::sizes::load [case sizes_dualfoot.tcl]] [schematic_totals [case sizes_dualfoot.tcl] 3.2]
} -result {}

test write-3.3 {the series node of M5 has a label on M5's source and on M5s's drain} -body {
    set path [file join [scratch 3.3] comparator.sch]
    searchsizer::write::schematic [searchsizer::sizes::load [case sizes_dualfoot.tcl]] $path write.test
    regexp -all {lab=m5_mid\}} [read_text $path]
} -result 2

test write-3.4 {the schematic's first comment line says it is generated} -body {
    set path [file join [scratch 3.4] comparator.sch]
    searchsizer::write::schematic [searchsizer::sizes::load [case sizes_dualfoot.tcl]] $path write.test
    lindex [split [read_text $path] \n] 1
} -result {* generated by write.test from the sizes file, do not edit}

# xschem against the tool netlist
proc xschem_differences {sizes_path name} {
    set directory [scratch $name]
    set sizes [searchsizer::sizes::load $sizes_path]
    set cell [searchsizer::topology::cell [dict get $sizes topology]]
    set schematic [file join $directory $cell.sch]
    set tool [file join $directory tool.spice]
    searchsizer::write::schematic $sizes $schematic write.test
    searchsizer::write::netlist $sizes $tool write.test
    set netlisted [xschem_netlist $schematic [file join $directory xschem]]
    return [netlist_differences [parse_spice $tool] [parse_spice $netlisted]]
}

test write-4.1 {xschem netlists the dual-foot schematic with both options into the tool netlist's devices, nodes and values} -body {
    xschem_differences [case sizes_dualfoot.tcl] 4.1
} -result {}

test write-4.2 {xschem netlists the committed conventional schematic into the tool netlist's devices, nodes and values} -body {
    xschem_differences [hand_sizes] 4.2
} -result {}

test write-4.3 {xschem netlists the boosted double-tail schematic into the tool netlist's devices, nodes and values} -body {
    xschem_differences [case doubletail_boost.tcl] 4.3
} -result {}

# netlist verb
test write-5.1 {the netlist verb stops on a missing sizes file and writes nothing} -body {
    set output [file join [scratch 5.1] netlist.spice]
    list [catch {run_tool netlist -sizes [case no_such_sizes.tcl] -out $output} message] \
        [string match {*sizes: *file not found*} $message] [file exists $output]
} -result {1 1 0}

test write-5.2 {the netlist verb stops on a garbled sizes file and writes nothing} -body {
    set output [file join [scratch 5.2] netlist.spice]
    list [catch {run_tool netlist -sizes [case sizes_garbled.tcl] -out $output} message] \
        [string match {*sizes: *not a dict*} $message] [file exists $output]
} -result {1 1 0}

test write-5.3 {the netlist verb names a missing M14 of the dual-foot latch and writes nothing} -body {
    set output [file join [scratch 5.3] netlist.spice]
    list [catch {run_tool netlist -sizes [case sizes_dualfoot_missing_device.tcl] -out $output} message] \
        [string match {*sizes: *: device M14 is missing*} $message] [file exists $output]
} -result {1 1 0}

test write-5.4 {the netlist verb writes the netlist of the dual-foot sizes with its own name as generator} -body {
    set output [file join [scratch 5.4] netlist.spice]
    run_tool netlist -sizes [case sizes_dualfoot.tcl] -out $output
    list [lindex [split [read_text $output] \n] 0] [dict size [dict get [parse_spice $output] instances]]
} -result {{* generated by sizer/searchsizer.tcl netlist from the sizes file, do not edit} 38}

test write-5.5 {the netlist verb names a missing M10 of the double-tail and writes nothing} -body {
    set output [file join [scratch 5.5] netlist.spice]
    list [catch {run_tool netlist -sizes [case sizes_doubletail_missing_device.tcl] -out $output} message] \
        [string match {*sizes: *: device M10 is missing*} $message] [file exists $output]
} -result {1 1 0}

test write-5.6 {the double-tail netlist carries every width, length and finger count of its sizes file} -body {
    set output [file join [scratch 5.6] netlist.spice]
    run_tool netlist -sizes [case doubletail_boost.tcl] -out $output
    set instances [dict get [parse_spice $output] instances]
    set mismatches {}
    dict for {name device} [dict get [searchsizer::sizes::load [case doubletail_boost.tcl]] devices] {
        set width 0.0
        set count 0
        dict for {instance parsed} $instances {
            if {![regexp "^${name}(_\\d+)?\$" $instance]} continue
            set width [expr {$width + [dict get $parsed parameters W]}]
            incr count
            if {[dict get $parsed parameters L] != [dict get $device l]} {
                lappend mismatches "$instance L=[dict get $parsed parameters L]"
            }
        }
        if {$count != [dict get $device nf] || abs($width - [dict get $device w]) > 1e-9} {
            lappend mismatches "$name $count fingers of $width um"
        }
    }
    list [dict size $instances] $mismatches
} -result {24 {}}

# the parsers and the comparison of these tests
test write-6.1 {the netlist parser of these tests stops on a line it does not know} -body {
    set path [file join [scratch 6.1] netlist.spice]
    set channel [open $path w]
    puts $channel ".subckt comparator_conventional clk inp inn outp outn vdd vss\nR1 x y 1k\n.ends"
    close $channel
    parse_spice $path
} -returnCodes error -match glob -result {*line not understood: R1 x y 1k}

test write-6.2 {the netlist comparison reports a changed width and an instance missing on either side} -body {
    set netlist [tool_netlist [hand_sizes] 6.2]
    set changed $netlist
    dict set changed instances M3 parameters W 2.5
    set fewer $netlist
    dict unset fewer instances M4
    list [netlist_differences $netlist $changed] [netlist_differences $changed $netlist] \
        [netlist_differences $netlist $fewer] [netlist_differences $fewer $netlist]
} -result {{{M3 W=2.5, not 2.0}} {{M3 W=2.0, not 2.5}} {{M4 is missing}} {{M4 is extra}}}

test write-6.3 {the netlist comparison keeps an m that differs from mult} -body {
    set netlist [tool_netlist [hand_sizes] 6.3]
    set changed $netlist
    dict set changed instances M3 parameters m 2
    netlist_differences $netlist $changed
} -result {{M3 parameters L W nf ad as pd ps nrd nrs sa sb sd mult m, not L W nf ad as pd ps nrd nrs sa sb sd mult}}

# The junctions of p devices in series (series_p) against Magic's extraction
# of the pair in tests/fixtures/series_p_extracted.spice, made by
# tests/cases/extract_series_p.tcl. Each device is a cell of the kit's
# generator, as layout/comparator.tcl draws a device, so the middle node has a
# diffusion of each: with one finger of 1.5 um, M5's source and M5s's drain are
# each a whole end diffusion of 0.29 x 1.5 = 0.435 um2 and 2 (1.5 + 0.29) =
# 3.58 um, 0.87 um2 and 7.16 um in all; with two, M5's source is both ends of
# its strip and M5s's drain the inner diffusion of its own, 1.305 um2 and
# 10.74 um. Nothing is counted twice.
proc series_sizes {w nf} {
    set sizes [searchsizer::sizes::load [case layout_series_p.tcl]]
    dict set sizes devices M5 [dict create model pfet_01v8_lvt w $w l 0.5 nf $nf]
    return $sizes
}

# The written junctions of M5 and M5s, in the form of testhelpers::extracted_junctions.
proc written_junctions {sizes} {
    set totals [dict create]
    foreach finger [searchsizer::write::fingers $sizes] {
        if {![regexp {^(M5s?)(_[0-9]+)?$} [dict get $finger name] -> instance]} continue
        lassign [dict get $finger nets] drain gate source
        foreach net [list $drain $source] area {ad as} perimeter {pd ps} {
            set key "$instance $net"
            lassign [expr {[dict exists $totals $key] ? [dict get $totals $key] : {0.0 0.0}}] a p
            dict set totals $key [list [expr {$a + [dict get $finger parameters $area]}] \
                [expr {$p + [dict get $finger parameters $perimeter]}]]
        }
    }
    set result {}
    foreach key [lsort [dict keys $totals]] {
        lappend result $key [lmap value [dict get $totals $key] {format %.6g $value}]
    }
    return $result
}

proc middle_total {junctions} {
    set area 0.0
    set perimeter 0.0
    dict for {key value} $junctions {
        if {[lindex $key 1] eq "m5_mid"} {
            set area [expr {$area + [lindex $value 0]}]
            set perimeter [expr {$perimeter + [lindex $value 1]}]
        }
    }
    return [list [format %.6g $area] [format %.6g $perimeter]]
}

test write-7.1 {the middle node of a one-finger series pair has one whole diffusion of each device, as Magic extracts it} -body {
    set written [written_junctions [series_sizes 1.5 1]]
    list [string equal $written [testhelpers::extracted_junctions series1]] [middle_total $written]
} -result {1 {0.87 7.16}}

test write-7.2 {the middle node of a two-finger series pair has M5's two ends and M5s's inner diffusion, as Magic extracts it} -body {
    set written [written_junctions [series_sizes 3.0 2]]
    list [string equal $written [testhelpers::extracted_junctions series2]] [middle_total $written]
} -result {1 {1.305 10.74}}

test write-7.3 {Magic extracts the series pair again as the fixture has it} -body {
    set folder [scratch 7.3]
    exec sh -c "cd '$folder' && magic -dnull -noconsole -rcfile '$::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc'\
        '[case extract_series_p.tcl]' < /dev/null > magic.log 2>&1"
    set fresh {}
    foreach name {series1 series2} {
        append fresh [read_text [file join $folder $name.spice]]
    }
    set fixture [read_text [file join [testhelpers::root] tests fixtures series_p_extracted.spice]]
    string equal [lrange [split $fixture \n] 1 end] [split $fresh \n]
} -result 1

cleanupTests
