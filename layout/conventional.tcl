namespace eval ::comparator::conventional {
    namespace path {::comparator ::tcl::mathop ::tcl::mathfunc}

    # gate contact rows of each device: top, bottom
    variable pad_rows {
        Mtail {0 1} M1 {0 1} M2 {0 1} dummy {0 1}
        M3 {1 0} M4 {1 0} M5 {0 1} M6 {0 1} M7 {1 0} M8 {1 0}
    }

    # latch pairs, left half then right half
    variable pairs {{M3 M4} {M5 M6} {M7 M8}}

    # Diffusion 0 of these devices is the inner end, not the outer one, so
    # that a reset device of odd nf has its drain next to the latch device.
    variable inner_first {M7 M8}
}

proc ::comparator::conventional::check_floorplan {sizes} {
    if {[dict get $sizes topology] ne "conventional"} {
        error "layout: only the conventional topology is drawn, not [dict get $sizes topology]"
    }
    refuse_options $sizes
    refuse_odd_tail $sizes Mtail
}

# the larger of the two devices of a latch pair
proc ::comparator::conventional::pair_dimension {name key} {
    variable pairs
    foreach pair $pairs {
        if {$name in $pair} {
            lassign $pair left right
            return [max [dimension $left $key] [dimension $right $key]]
        }
    }
    error "layout: $name is not in a latch pair"
}

proc ::comparator::conventional::floorplan {} {
    variable ::comparator::devices
    set plan [dict create]
    set tap_half [/ [rule tap] 2.0]

    # tail, input ring and array
    set plan [array::plan_rows $plan Mtail]
    set ring_top [dict get $plan ring_top]

    # The x and y wires rise from their bars in the two gaps of the array
    # next to the middle one, each between the facing drains of a pair.
    dict set plan stage_wire [+ [* 2 [dimension dummy_0 half_width]] [rule unit_space]]

    # reset and latch columns, from the centre line out
    set x_reset [- [max \
        [+ [/ [rule via_pad] 2.0] [rule m1_space] [/ [rule wire] 2.0] [pair_dimension M7 reach]] \
        [+ [/ [rule diff_space] 2.0] [pair_dimension M7 half_width]]]]
    set x_latch [min \
        [- $x_reset [pair_dimension M7 half_width] [rule diff_space] [pair_dimension M5 half_width]] \
        [- [+ [/ [rule diff_space] 2.0] [pair_dimension M3 half_width]]]]
    dict set plan x_reset $x_reset
    dict set plan x_latch $x_latch

    # latch n row over the ring's top bar
    set y_latch [+ $ring_top $tap_half [rule tap_clearance] [pair_dimension M3 half_height]]
    dict set plan M3 $y_latch
    set latch_top [+ $y_latch [pair_dimension M3 half_height]]

    # two output tracks over the n row's gate contact row
    set track [+ $latch_top [- [pair_dimension M3 pad] [pair_dimension M3 half_height]] [rule track_offset]]
    dict set plan tracks [list $track [+ $track [rule track_pitch]]]

    # p row, bottoms in line, clear of the tracks' vias, the n row's gate
    # pads and the n diffusion
    set well_below 0
    foreach name {M5 M6 M7 M8} {
        set bottom [lindex [dict get $devices $name well] 1]
        set well_below [max $well_below [- [- $bottom] [dimension $name half_height]]]
    }
    set p_bottom [max \
        [+ $track [rule track_pitch] [/ [rule via1] 2.0] [rule m1_space]] \
        [+ $y_latch [pair_dimension M3 pad_reach] [rule poly_space] \
            [- [pair_dimension M5 pad_reach] [pair_dimension M5 half_height]]] \
        [+ $latch_top [rule diff_space] $well_below]]
    dict set plan well_bottom [- $p_bottom $well_below]
    dict set plan p_bottom $p_bottom

    # clock contact row over the reset devices, then the n-well tap
    set clock_row [+ $p_bottom [pair_dimension M7 half_height] [pair_dimension M7 pad]]
    set p_top [+ $p_bottom [* 2 [max [pair_dimension M5 half_height] [pair_dimension M7 half_height]]]]
    dict set plan n_tap [max \
        [+ $clock_row [/ [rule via_pad] 2.0] [rule m1_space] [/ [rule rail] 2.0]] \
        [+ $clock_row [/ [rule contact] 2.0] [rule contact_diff_space] $tap_half] \
        [+ $p_top [rule diff_space] $tap_half] \
        [+ $p_top [dict get $sky130::ruleset gate_extension] [rule poly_tap_space] $tap_half] \
        [+ $p_top [rule m1_space] [/ [rule rail] 2.0]]]

    # half width of the latch n row, with its gate links
    dict set plan latch_side [+ [- $x_latch] [max [pair_dimension M3 half_width] \
        [+ [pair_dimension M3 reach] [/ [rule contact] 2.0]] \
        [+ [pair_dimension M5 reach] [/ [rule contact] 2.0]]]]
    return $plan
}

proc ::comparator::conventional::place_devices {plan} {
    place Mtail 0 [dict get $plan Mtail] 1
    set x_latch [dict get $plan x_latch]
    set x_reset [dict get $plan x_reset]
    set p_bottom [dict get $plan p_bottom]
    foreach {name x} [list M3 $x_latch M4 [- $x_latch]] {
        place $name $x [dict get $plan M3] [expr {$x < 0 ? 1 : -1}]
    }
    foreach {name x} [list M5 $x_latch M6 [- $x_latch] M7 $x_reset M8 [- $x_reset]] {
        place $name $x [+ $p_bottom [dimension $name half_height]] [expr {$x < 0 ? 1 : -1}]
    }
}

# n-well over the p row, with its tap bar and the vdd rail on top
proc ::comparator::conventional::well {plan} {
    variable ::comparator::devices
    set tap_half [/ [rule tap] 2.0]
    set x1 0
    set x2 0
    foreach name {M5 M6 M7 M8} {
        lassign [centre $name] x y
        lassign [dict get $devices $name well] left bottom right top
        set x1 [min $x1 [+ $x $left] [- $x $right]]
        set x2 [max $x2 [+ $x $right] [- $x $left]]
    }
    set side [- [max $x2 [- $x1]] [rule nwell_surround] $tap_half]
    set y_tap [dict get $plan n_tap]
    set top [+ $y_tap $tap_half [rule nwell_surround]]
    rect nwell $x1 [dict get $plan well_bottom] $x2 $top
    tap_bar nsd nsc [- $side] $y_tap $side $y_tap
    rail [- $side] $side $y_tap
    return [list $x1 $x2 $top]
}

# vss: sources of Mtail down to the bottom rail
proc ::comparator::conventional::route_ground {} {
    foreach x [terminal Mtail s] {
        vertical m1 $x 0 [bottom_edge Mtail]
    }
}

# tail: the drain of Mtail up the centre line to the array's tail bar
proc ::comparator::conventional::route_tail {plan} {
    set y_pad [dict get $plan pad_row]
    set drains [terminal Mtail d]
    set bottom [top_edge Mtail]
    if {[llength $drains] > 1} {
        set bottom [contact_bar $drains $bottom 1 0]
    }
    vertical m1 0 $bottom $y_pad
    via1 0 $y_pad
}

# clock on met3 up the centre line, from below the block ring to the reset gates
proc ::comparator::conventional::route_clock {} {
    set y_low [gate_strip Mtail bottom 0]
    stack 0 $y_low
    set y_high [gate_strip M7 top 0]
    gate_strip M8 top 0
    stack 0 $y_high
    set bottom [- 0 [/ [rule tap] 2.0] [rule port_overhang]]
    vertical m3 0 $bottom $y_high [rule clock_wire]
    return $bottom
}

# An input device's drain bar up to the sources of the latch device above,
# on met3 from the bar at x_wire to a met1 bar under the latch device.
proc ::comparator::conventional::route_stage {input latch x_wire plan} {
    set y_bar [dict get $plan bar,[net $input d]]
    via2 $x_wire $y_bar

    # the bar is as tall as the via's met1 pad, which would otherwise stand
    # out of it towards the latch device's contacts
    set bottom [bottom_edge $latch]
    set y_top [- $bottom [rule m1_space] [/ [rule via1] 2.0]]
    set sources [terminal $latch s]
    foreach x $sources {
        vertical m1 $x $y_top $bottom
    }
    set half [/ [rule wire] 2.0]
    set ends [concat $sources $x_wire]
    horizontal m1 [- [min {*}$ends] $half] [+ [max {*}$ends] $half] $y_top [rule via1]
    via1 $x_wire $y_top
    via2 $x_wire $y_top
    vertical m3 $x_wire $y_bar $y_top [rule clock_wire]
}

# one latch half: drain link and gate link between the n and p rows,
# the reset drains joined to the latch drains, sources up to the vdd rail
proc ::comparator::conventional::route_latch_half {n_device p_device reset plan} {
    set n_top [top_edge $n_device]
    set p_bottom [dict get $plan p_bottom]

    # drain link from the innermost n drain to a bar under the p row
    set n_drains [terminal $n_device d]
    set link [lindex $n_drains end]
    if {[llength $n_drains] > 1} {
        contact_bar $n_drains $n_top 1
    }
    set p_drains [concat [terminal $p_device d] [terminal $reset d]]
    set y_bar [contact_bar $p_drains $p_bottom -1 $link]
    vertical m1 $link $n_top $y_bar

    # gate link outside both devices
    set n_outer [lindex [contacts $n_device] 0]
    set p_outer [lindex [contacts $p_device] 0]
    set x_gate [expr {abs($n_outer) > abs($p_outer) ? $n_outer : $p_outer}]
    gate_link $n_device $p_device $x_gate

    # sources to vdd
    set y_rail [dict get $plan n_tap]
    foreach name [list $p_device $reset] {
        foreach x [terminal $name s] {
            vertical m1 $x [top_edge $name] $y_rail
        }
    }
    return [list $link $x_gate]
}

# cross-coupling: each drain link to the opposite gate link on met2
proc ::comparator::conventional::route_cross {left right plan} {
    lassign $left left_drain left_gate
    lassign $right right_drain right_gate
    lassign [dict get $plan tracks] low high
    set half [/ [rule via1] 2.0]
    foreach {from to y} [list $left_drain $right_gate $low $right_drain $left_gate $high] {
        via1 $from $y
        via1 $to $y
        horizontal m2 [- [min $from $to] $half] [+ [max $from $to] $half] $y [rule track]
    }
}

proc ::comparator::conventional::build {sizes} {
    variable ::comparator::cell
    variable ::comparator::devices
    variable ::comparator::gate_rows
    variable pad_rows
    variable inner_first
    check_floorplan $sizes
    set gate_rows $pad_rows

    # devices from the kit's generators, one cell each, the input pair as units
    set drawn [dict remove [dict get $sizes devices] M1 M2]
    set drawn [dict merge $drawn [array::units $sizes M1 M2]]
    draw_devices $drawn
    foreach name $inner_first {
        dict set devices $name flip 1
    }

    cellname create $cell
    load $cell
    set plan [floorplan]
    set row [array::row M1 M2 [dict get $sizes devices M1 nf]]
    set array_half [array::place_row $row [dict get $plan array]]
    place_devices $plan

    # outline and input array
    lassign [well $plan] well_left well_right well_top
    set plan [array::rings $plan $array_half [dict get $plan latch_side] $well_right $well_top]
    set x_block [dict get $plan block_side]
    set x_edge [dict get $plan input_edge]
    set units [array::draw $row $plan]

    # The x and y bars both run over every drain of the array, so that they
    # have one length and the same neighbours.
    set reach [array::drain_reach $units]
    set end [+ [/ [rule via_pad] 2.0] 0.02]
    foreach input {M1 M2} {
        horizontal m2 [- [- $reach] $end] [+ $reach $end] [dict get $plan bar,[net $input d]] [rule track]
    }

    # tail, clock and ground
    route_ground
    route_tail $plan
    set clock_bottom [route_clock]

    # x and y up to the latch
    set x_wire [dict get $plan stage_wire]
    route_stage M1 M3 [- $x_wire] $plan
    route_stage M2 M4 $x_wire $plan

    # latch
    set left [route_latch_half M3 M5 M7 $plan]
    set right [route_latch_half M4 M6 M8 $plan]
    route_cross $left $right $plan

    # ports
    set inset [rule label_inset]
    lassign [dict get $plan tracks] low high
    label_ports [dict create \
        [net Mtail g] [list metal3 0 [+ $clock_bottom $inset] input] \
        [net M1 g] [list metal2 [+ [- $x_edge] $inset] [dict get $plan track,[net M1 g]] input] \
        [net M2 g] [list metal2 [- $x_edge $inset] [dict get $plan track,[net M2 g]] input] \
        [net M3 d] [list metal2 [lindex $left 0] $low output] \
        [net M4 d] [list metal2 [lindex $right 0] $high output] \
        [net M5 s] [list metal1 0 [dict get $plan n_tap] inout power] \
        [net Mtail s] [list metal1 [+ [- $x_block] $inset] 0 inout ground]]
    return $cell
}
