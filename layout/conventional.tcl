namespace eval ::comparator::conventional {
    namespace path {::comparator ::tcl::mathop ::tcl::mathfunc}

    # gate contact rows of each device: top, bottom
    variable pad_rows {
        Mtail {0 1} M1 {0 1} M2 {0 1} M3 {1 0} M4 {1 0}
        M5 {0 1} M6 {0 1} M7 {1 0} M8 {1 0}
    }

    # left half, right half
    variable pairs {{M1 M2} {M3 M4} {M5 M6} {M7 M8}}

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

# device centres and the heights of the rows, from the bottom tap bar up
proc ::comparator::conventional::floorplan {} {
    variable ::comparator::devices
    variable pairs
    set tail [dict get $devices Mtail geometry]
    foreach pair $pairs {
        lassign $pair left right
        set a [dict get $devices $left geometry]
        set b [dict get $devices $right geometry]
        foreach key {half_width half_height pad pad_reach reach} {
            dict set size $left $key [max [dict get $a $key] [dict get $b $key]]
        }
    }
    set plan [dict create]

    # tail row
    set clock_pad [max [+ [/ [rule rail] 2.0] [rule m1_space] [/ [rule via_pad] 2.0]] \
        [+ [/ [rule tap] 2.0] [rule contact_tap_space] [/ [rule contact] 2.0]]]
    dict set plan clock_pad $clock_pad
    set y_tail [+ $clock_pad [dict get $tail pad]]
    dict set plan Mtail [list 0 $y_tail]
    set tail_top [+ $y_tail [dict get $tail half_height]]

    # input pair
    set y_pair [+ $tail_top [dict get $sky130::ruleset gate_extension] [rule poly_space] \
        [dict get $size M1 pad_reach]]
    set x_pair [- [max [+ [/ [rule pair_gap] 2.0] [dict get $size M1 half_width]] \
        [+ [dict get $size M1 reach] [rule via_pad] [rule m1_space]]]]
    dict set plan M1 [list $x_pair $y_pair]
    set stage_bar [+ $y_pair [dict get $size M1 half_height] [rule m1_space] [/ [rule wire] 2.0]]
    dict set plan stage_bar $stage_bar

    # reset and latch columns, from the centre line out
    set x_reset [- [max \
        [+ [/ [rule via_pad] 2.0] [rule m1_space] [/ [rule wire] 2.0] [dict get $size M7 reach]] \
        [+ [/ [rule diff_space] 2.0] [dict get $size M7 half_width]]]]
    set x_latch [min [- $x_reset [dict get $size M7 half_width] [rule diff_space] [dict get $size M5 half_width]] \
        [- [+ [/ [rule diff_space] 2.0] [dict get $size M3 half_width]]]]

    # latch n row
    set y_latch [+ $stage_bar [/ [rule wire] 2.0] [rule m1_space] [dict get $size M3 half_height]]
    dict set plan M3 [list $x_latch $y_latch]
    set latch_top [+ $y_latch [dict get $size M3 half_height]]

    # tap bar between the n and p rows, then the p row
    set ring_top [+ $latch_top [max \
        [+ [dict get $size M3 pad_reach] [- [dict get $size M3 half_height]] [rule poly_tap_space]] \
        [+ [dict get $size M3 pad] [- [dict get $size M3 half_height]] [/ [rule contact] 2.0] \
            [rule contact_tap_space]]] [/ [rule tap] 2.0]]
    dict set plan ring_top $ring_top
    set track [+ $latch_top [- [dict get $size M3 pad] [dict get $size M3 half_height]] [rule track_offset]]
    dict set plan tracks [list $track [+ $track [rule track_pitch]]]
    set well_below 0
    foreach name {M5 M6 M7 M8} {
        set bottom [lindex [dict get $devices $name well] 1]
        set well_below [max $well_below [- [- $bottom] [dict get $devices $name geometry half_height]]]
    }
    set p_bottom [+ $ring_top [/ [rule tap] 2.0] [max \
        [+ [rule poly_tap_space] [- [dict get $size M5 pad_reach] [dict get $size M5 half_height]]] \
        [+ [rule contact_tap_space] [/ [rule contact] 2.0] \
            [- [dict get $size M5 pad] [dict get $size M5 half_height]]] \
        [+ [rule tap_nwell_space] $well_below]]]
    dict set plan well_bottom [- $p_bottom $well_below]
    dict set plan p_bottom $p_bottom
    dict set plan M5 [list $x_latch [+ $p_bottom [dict get $size M5 half_height]]]
    dict set plan M7 [list $x_reset [+ $p_bottom [dict get $size M7 half_height]]]

    # clock contact row above the reset devices, then the n-well tap bar
    set clock_top [+ $p_bottom [dict get $size M7 half_height] [dict get $size M7 pad]]
    dict set plan clock_top $clock_top
    set p_top [+ $p_bottom [* 2 [max [dict get $size M5 half_height] [dict get $size M7 half_height]]]]
    dict set plan n_tap [max \
        [+ $clock_top [/ [rule via_pad] 2.0] [rule m1_space] [/ [rule rail] 2.0]] \
        [+ $clock_top [/ [rule contact] 2.0] [rule contact_diff_space] [/ [rule tap] 2.0]] \
        [+ $p_top [rule diff_space] [/ [rule tap] 2.0]] \
        [+ $p_top [dict get $sky130::ruleset gate_extension] [rule poly_tap_space] [/ [rule tap] 2.0]] \
        [+ $p_top [rule m1_space] [/ [rule rail] 2.0]]]

    # outline of the tap ring and the n-well
    set n_side [max [dict get $tail half_width] \
        [+ [- $x_pair] [dict get $size M1 half_width]] [+ [- $x_latch] [dict get $size M3 half_width]] \
        [+ [- $x_latch] [max [dict get $size M3 reach] [dict get $size M5 reach]] [/ [rule contact] 2.0]]]
    dict set plan ring_side [+ $n_side [rule tap_clearance] [/ [rule tap] 2.0]]
    dict set plan tap_side [+ [- $x_latch] [dict get $size M5 half_width]]
    set well_side 0
    foreach pair {{M5 M6} {M7 M8}} {
        set x [lindex [dict get $plan [lindex $pair 0]] 0]
        foreach name $pair {
            lassign [dict get $devices $name well] x1 y1 x2 y2
            set well_side [max $well_side [+ [abs $x] [abs $x1]] [+ [abs $x] [abs $x2]]]
        }
    }
    dict set plan well_side $well_side
    return $plan
}

proc ::comparator::conventional::place_devices {plan} {
    variable pairs
    lassign [dict get $plan Mtail] x y
    place Mtail $x $y 1
    foreach pair $pairs {
        lassign $pair left right
        lassign [dict get $plan $left] x y
        place $left $x $y 1
        place $right [- $x] $y -1
    }
}

# ptap ring around the n devices, met1 rail along the bottom for vss
proc ::comparator::conventional::substrate_ring {plan} {
    set side [dict get $plan ring_side]
    set top [dict get $plan ring_top]
    set gap [* 2 [rule contact]]
    tap_bar psd psc [- $side] 0 $side 0
    tap_bar psd psc [- $side] $top $side $top
    foreach x [list [- $side] $side] {
        tap_bar psd psc $x 0 $x $top [list $gap [- $top $gap]]
    }
    rail [- $side] $side 0
}

# n-well over the p row, with its tap bar and the vdd rail on top
proc ::comparator::conventional::well {plan} {
    set side [dict get $plan tap_side]
    set y [dict get $plan n_tap]
    set top [+ $y [/ [rule tap] 2.0] [rule nwell_surround]]
    set inset [/ [rule tap] 2.0]
    set outer [max [dict get $plan well_side] [+ $side [rule nwell_surround]]]
    rect nwell [- $outer] [dict get $plan well_bottom] $outer $top
    tap_bar nsd nsc [+ [- $side] $inset] $y [- $side $inset] $y
    rail [+ [- $side] $inset] [- $side $inset] $y
}

# tail: sources of the input pair on met2, down the centre line to Mtail
proc ::comparator::conventional::route_tail {} {
    set y_tail [lindex [centre Mtail] 1]
    set y_pair [lindex [centre M1] 1]
    set joined [terminal Mtail d]
    set tail_top [+ $y_tail [dimension Mtail half_height]]
    if {[llength $joined] > 1} {
        set y_bar [+ $tail_top [rule m1_space] [/ [rule wire] 2.0]]
        foreach x $joined {vertical m1 $x $tail_top $y_bar}
        horizontal m1 [- [lindex $joined 0] [/ [rule wire] 2.0]] [+ [lindex $joined end] [/ [rule wire] 2.0]] $y_bar
    }
    vertical m1 0 $tail_top $y_pair
    via1 0 $y_pair

    set ends {0}
    foreach name {M1 M2} {
        foreach x [terminal $name s] {
            via1 $x $y_pair
            lappend ends $x
        }
    }
    horizontal m2 [min {*}$ends] [max {*}$ends] $y_pair [rule track]
}

# vss: sources of Mtail down to the bottom rail
proc ::comparator::conventional::route_ground {} {
    set bottom [- [lindex [centre Mtail] 1] [dimension Mtail half_height]]
    foreach x [terminal Mtail s] {
        vertical m1 $x 0 $bottom
    }
}

# clock on met3 up the centre line, from below the ring to the reset gates
proc ::comparator::conventional::route_clock {plan} {
    set y_low [gate_strip Mtail bottom]
    stack 0 $y_low
    set y_high [gate_strip M7 top 0]
    gate_strip M8 top 0
    stack 0 $y_high
    set bottom [- 0 [/ [rule tap] 2.0] [rule port_overhang]]
    vertical m3 0 $bottom $y_high [rule clock_wire]
    return $bottom
}

# input gates out to the ring side on met1, x nodes up to M3 and M4
proc ::comparator::conventional::route_stage {name latch plan} {
    variable ::comparator::devices
    set side [dict get $devices $name side]
    set y [lindex [centre $name] 1]
    set drains [terminal $name d]
    set outer [lindex $drains 0]

    # gate row out of the ring
    set y_gate [gate_strip $name bottom $outer]
    mcon $outer $y_gate
    set edge [* [- $side] [+ [dict get $plan ring_side] [/ [rule tap] 2.0] [rule port_overhang]]]
    horizontal m1 $outer $edge $y_gate

    # drains up to the stage bar, latch sources down to it
    set top [+ $y [dimension $name half_height]]
    set y_bar [dict get $plan stage_bar]
    foreach x_drain $drains {vertical m1 $x_drain $top $y_bar}
    set sources [terminal $latch s]
    set y_latch [lindex [centre $latch] 1]
    foreach x_source $sources {
        vertical m1 $x_source $y_bar [- $y_latch [dimension $latch half_height]]
    }
    set ends [concat $drains $sources]
    set half [/ [rule wire] 2.0]
    horizontal m1 [- [min {*}$ends] $half] [+ [max {*}$ends] $half] $y_bar
    return [list $edge $y_gate]
}

# one latch half: drain link and gate link between the n and p rows,
# the reset drains joined to the latch drains, sources up to the vdd rail
proc ::comparator::conventional::route_latch_half {n_device p_device reset plan} {
    set n_top [+ [lindex [centre $n_device] 1] [dimension $n_device half_height]]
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

    # gate link outside both devices, contacted on each gate row
    set n_outer [lindex [contacts $n_device] 0]
    set p_outer [lindex [contacts $p_device] 0]
    set x_gate [expr {abs($n_outer) > abs($p_outer) ? $n_outer : $p_outer}]
    gate_link $n_device $p_device $x_gate

    # sources to vdd
    set y_rail [dict get $plan n_tap]
    foreach name [list $p_device $reset] {
        set top [+ [lindex [centre $name] 1] [dimension $name half_height]]
        foreach x [terminal $name s] {vertical m1 $x $top $y_rail}
    }
    return [list $link $x_gate]
}

# cross-coupling: each drain link to the opposite gate link on met2
proc ::comparator::conventional::route_cross {left right plan} {
    lassign $left left_drain left_gate
    lassign $right right_drain right_gate
    lassign [dict get $plan tracks] low high
    foreach {from to y} [list $left_drain $right_gate $low $right_drain $left_gate $high] {
        via1 $from $y
        via1 $to $y
        horizontal m2 $from $to $y [rule track]
    }
    return [list $left_drain $low $right_drain $high]
}

proc ::comparator::conventional::port_places {plan inputs outputs clock_bottom} {
    lassign $inputs left right
    lassign $outputs left_drain low right_drain high
    set side [dict get $plan ring_side]
    set inset [rule label_inset]
    return [dict create \
        [net Mtail g] [list metal3 0 [+ $clock_bottom $inset] input] \
        [net M1 g] [list metal1 [+ [lindex $left 0] $inset] [lindex $left 1] input] \
        [net M2 g] [list metal1 [- [lindex $right 0] $inset] [lindex $right 1] input] \
        [net M3 d] [list metal2 $left_drain $low output] \
        [net M4 d] [list metal2 $right_drain $high output] \
        [net M5 s] [list metal1 0 [dict get $plan n_tap] inout power] \
        [net Mtail s] [list metal1 [+ [- $side] $inset] 0 inout ground]]
}

proc ::comparator::conventional::build {sizes} {
    variable ::comparator::cell
    variable ::comparator::devices
    variable ::comparator::gate_rows
    variable pad_rows
    variable inner_first
    check_floorplan $sizes
    set gate_rows $pad_rows

    # devices from the kit's generators, one cell each
    draw_devices [dict get $sizes devices]
    foreach name $inner_first {
        dict set devices $name flip 1
    }

    cellname create $cell
    load $cell
    set plan [floorplan]
    place_devices $plan

    # taps
    substrate_ring $plan
    well $plan

    # wiring
    route_ground
    route_tail
    set clock_bottom [route_clock $plan]
    set inputs [list [route_stage M1 M3 $plan] [route_stage M2 M4 $plan]]
    set left [route_latch_half M3 M5 M7 $plan]
    set right [route_latch_half M4 M6 M8 $plan]
    set outputs [route_cross $left $right $plan]

    label_ports [port_places $plan $inputs $outputs $clock_bottom]
    return $cell
}
