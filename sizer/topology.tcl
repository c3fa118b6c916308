package provide searchsizer::topology 0.1

namespace eval ::searchsizer::topology {
    namespace export devices ports cell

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

    variable port_list {clk inp inn outp outn vdd vss}
}

proc ::searchsizer::topology::known {name} {
    variable table
    return [info exists table($name)]
}

proc ::searchsizer::topology::devices {name} {
    variable table
    if {![info exists table($name)]} {
        return -code error "topology: unknown topology '$name'"
    }
    return $table($name)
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
