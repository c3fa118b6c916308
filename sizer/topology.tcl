package provide searchsizer::topology 0.1

namespace eval ::searchsizer::topology {
    namespace export devices instances ports cell options

    # device connections as d g s b
    variable table
    set table(conventional) {
        Mtail {n tail clk vss vss}
        M1 {n x inp tail vss}
        M2 {n y inn tail vss}
        M3 {n outn outp x vss}
        M4 {n outp outn y vss}
        M5 {p outn outp vdd vdd}
        M6 {p outp outn vdd vdd}
        M7 {p outn clk vdd vdd}
        M8 {p outp clk vdd vdd}
    }
    set table(dualfoot) {
        Mtail {n tail clk vss vss}
        M1 {n x inp tail vss}
        M2 {n y inn tail vss}
        M3 {n outn outp x vss}
        M4 {n outp outn y vss}
        M13 {n x clkd vss vss}
        M14 {n y clkd vss vss}
        M5 {p outn outp vdd vdd}
        M6 {p outp outn vdd vdd}
        M7 {p outn clk vdd vdd}
        M8 {p outp clk vdd vdd}
        Mdn1 {n clkb clk vss vss}
        Mdp1 {p clkb clk vdd vdd}
        Mdn2 {n clkd clkb vss vss}
        Mdp2 {p clkd clkb vdd vdd}
    }

    # The double-tail latch: the input pair discharges fn and fp, which M3 and
    # M4 precharge on clkd, one gate after clk, so that the charge which the
    # falling tail1 pushes into fn and fp at the edge is taken up before they
    # turn off. M9 and M10 hold the latch at ground in reset and hand it the
    # first stage's imbalance, and an inverter from each latch node drives
    # each loaded output.
    set table(doubletail) {
        Mtail1 {n tail1 clk vss vss}
        M1 {n fn inp tail1 vss}
        M2 {n fp inn tail1 vss}
        M3 {p fn clkd vdd vdd}
        M4 {p fp clkd vdd vdd}
        Mtail2 {p tail2 clkb vdd vdd}
        M5 {p latchp latchn tail2 vdd}
        M6 {p latchn latchp tail2 vdd}
        M7 {n latchp latchn vss vss}
        M8 {n latchn latchp vss vss}
        M9 {n latchp fn vss vss}
        M10 {n latchn fp vss vss}
        Mon {n outn latchp vss vss}
        Mpon {p outn latchp vdd vdd}
        Mop {n outp latchn vss vss}
        Mpop {p outp latchn vdd vdd}
        Mcn1 {n clkb clk vss vss}
        Mcp1 {p clkb clk vdd vdd}
        Mcn2 {n clkd clkb vss vss}
        Mcp2 {p clkd clkb vdd vdd}
    }

    # clocked reset of x and y, an option of the conventional latch and the variant
    variable reset_devices {
        Mrx {p x clk vdd vdd}
        Mry {p y clk vdd vdd}
    }

    # The boosted first stage of the double-tail: an n device used as a
    # capacitor, its gate on clkb and its drain and source on tail1, which
    # kicks tail1 below ground when clkb falls one gate after the clock edge.
    variable boost_devices {
        Mboost {n tail1 clkb tail1 vss}
    }

    # options of a sizes file for each topology, each 0 or 1
    variable option_table {
        conventional {series_p reset_xy}
        dualfoot {series_p reset_xy}
        doubletail {series_p boost}
    }

    variable port_list {clk inp inn outp outn vdd vss}
}

proc ::searchsizer::topology::known {name} {
    variable table
    return [info exists table($name)]
}

proc ::searchsizer::topology::option_names {name} {
    variable option_table
    if {![dict exists $option_table $name]} {
        return -code error "topology: unknown topology '$name'"
    }
    return [dict get $option_table $name]
}

# Checks an options dict of a topology and returns it; every option of the
# topology must be given, as 0 or 1, and no other.
proc ::searchsizer::topology::options {name options} {
    set option_names [option_names $name]
    if {[catch {dict size $options}]} {
        return -code error "topology: options '$options' are not a dict"
    }
    foreach name $option_names {
        if {![dict exists $options $name]} {
            return -code error "topology: option $name is missing"
        }
        if {[dict get $options $name] ni {0 1}} {
            return -code error "topology: option $name is '[dict get $options $name]', not 0 or 1"
        }
    }
    dict for {name value} $options {
        if {$name ni $option_names} {
            return -code error "topology: unknown option '$name'"
        }
    }
    return $options
}

# The sized devices of a topology with its options, as name {kind d g s b}.
proc ::searchsizer::topology::devices {name {options ""}} {
    variable table
    variable reset_devices
    variable boost_devices
    if {![info exists table($name)]} {
        return -code error "topology: unknown topology '$name'"
    }
    if {$options eq ""} {
        set options [lmap option [option_names $name] {list $option 0}]
        set options [concat {*}$options]
    }
    options $name $options
    set result $table($name)
    if {[dict exists $options reset_xy] && [dict get $options reset_xy]} {
        set result [dict merge $result $reset_devices]
    }
    if {[dict exists $options boost] && [dict get $options boost]} {
        set result [dict merge $result $boost_devices]
    }
    return $result
}

# The drawn devices, as instance {device kind d g s b}. With series_p each p
# device becomes two of its size in series, the one at the drain keeping the
# name and the one at the source taking the suffix s, joined by a node named
# after the device.
proc ::searchsizer::topology::instances {name options} {
    set result {}
    dict for {device pins} [devices $name $options] {
        lassign $pins kind drain gate source bulk
        if {$kind eq "p" && [dict get $options series_p]} {
            set middle [string tolower $device]_mid
            lappend result $device [list $device p $drain $gate $middle $bulk]
            lappend result ${device}s [list $device p $middle $gate $source $bulk]
        } else {
            lappend result $device [list $device {*}$pins]
        }
    }
    return $result
}


proc ::searchsizer::topology::ports {} {
    variable port_list
    return $port_list
}

proc ::searchsizer::topology::cell {name} {
    return comparator_$name
}

# The diffusions of a device of nf fingers are numbered 0 to nf across it. The
# layout script puts the input pair's drains on the even ones, so that x and y
# take both ends, the tail node on the middle one and every second one from it,
# and the drain of a one-finger device on diffusion 1. The first-stage tail of
# the double-tail takes the rule of the conventional latch's tail.
proc ::searchsizer::topology::drain_parity {name nf} {
    switch -- $name {
        M1 - M2 {return 0}
        Mtail - Mtail1 {return [expr {(($nf + 1) / 2) % 2}]}
        default {return 1}
    }
}

# Junction area and perimeter of each finger's drain and source, as Magic
# extracts the layout: an end diffusion belongs to its finger whole, and a
# diffusion between two gates is split in halves. Each diffusion is 0.29 um wide.
# Returns one list {ad as pd ps} a finger.
proc ::searchsizer::topology::finger_junctions {name w nf} {
    set finger [expr {double($w) / $nf}]
    set parity [drain_parity $name $nf]
    set result {}
    for {set i 0} {$i < $nf} {incr i} {
        set geometry [dict create]
        foreach k [list $i [expr {$i + 1}]] {
            set share [expr {$k == 0 || $k == $nf ? 1.0 : 0.5}]
            set terminal [expr {$k % 2 == $parity ? "d" : "s"}]
            dict set geometry a$terminal [expr {$share * 0.29 * $finger}]
            dict set geometry p$terminal [expr {$share * 2.0 * ($finger + 0.29)}]
        }
        lappend result [list [dict get $geometry ad] [dict get $geometry as] \
            [dict get $geometry pd] [dict get $geometry ps]]
    }
    return $result
}
