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

    # clocked reset of x and y, an option of both topologies
    variable reset_devices {
        Mrx {p x clk vdd vdd}
        Mry {p y clk vdd vdd}
    }

    # options of a sizes file, each 0 or 1
    variable option_names {series_p reset_xy}

    variable port_list {clk inp inn outp outn vdd vss}
}

proc ::searchsizer::topology::known {name} {
    variable table
    return [info exists table($name)]
}

proc ::searchsizer::topology::option_names {} {
    variable option_names
    return $option_names
}

# Checks an options dict and returns it; every option must be given, as 0 or 1.
proc ::searchsizer::topology::options {options} {
    variable option_names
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
proc ::searchsizer::topology::devices {name {options {series_p 0 reset_xy 0}}} {
    variable table
    variable reset_devices
    if {![info exists table($name)]} {
        return -code error "topology: unknown topology '$name'"
    }
    options $options
    set result $table($name)
    if {[dict get $options reset_xy]} {
        set result [dict merge $result $reset_devices]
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
# and the drain of a one-finger device on diffusion 1.
proc ::searchsizer::topology::drain_parity {name nf} {
    switch -- $name {
        M1 - M2 {return 0}
        Mtail {return [expr {(($nf + 1) / 2) % 2}]}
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
