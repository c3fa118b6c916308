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
