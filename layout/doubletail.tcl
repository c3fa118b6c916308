namespace eval ::comparator::doubletail {
    namespace path {::comparator ::tcl::mathop ::tcl::mathfunc}

    # gate contact rows of each device: top, bottom
    variable pad_rows {
        Mtail1 {0 1} M1 {0 1} M2 {0 1} dummy {0 1}
        M7 {1 0} M8 {1 0} M9 {1 0} M10 {1 0} Mon {1 0} Mop {1 0} Mcn1 {1 0} Mcn2 {1 0}
        M3 {0 1} M4 {0 1} M5 {0 1} M6 {0 1} Mtail2 {0 1} Mpon {0 1} Mpop {0 1} Mcp1 {0 1} Mcp2 {0 1}
    }

    # Columns of the latch from the centre line out, an n device under a p
    # device, left half then right half: the clock inverters, the latch, the
    # transfer device under the precharge device, the output driver.
    variable columns {
        clock {Mcn1 Mcp1 Mcn2 Mcp2}
        latch {M7 M5 M8 M6}
        transfer {M9 M3 M10 M4}
        output {Mon Mpon Mop Mpop}
    }

    # Devices whose drain is on the side away from the centre line. The
    # second clock inverter has its drain, clkd, on the centre side and its
    # gate link, clkb, on the outer side, so the gate links of both latch
    # halves have clkb beside them.
    variable outer_drains {Mcn1 Mcp1 M7 M5 M8 M6 M3 M4 Mon Mpon Mop Mpop}

    # Tracks between the n and p rows, from the bottom up. Every clock net
    # has two tracks of one length, placed alike on either side of the pair
    # latchp and latchn, so that each clock edge couples the same charge into
    # both latch nodes; a few tens of aF more on one of them moved the trip
    # point by over a millivolt.
    variable tracks {clk_lower clkd_lower clkb_lower latchp latchn clkb_upper clkd_upper clk_upper}
}

proc ::comparator::doubletail::check_floorplan {sizes} {
    refuse_options $sizes
    refuse_odd_tail $sizes Mtail1
    dict for {name device} [dict get $sizes devices] {
        if {$name ni {Mtail1 M1 M2} && [dict get $device nf] != 1} {
            error "layout: $name has nf [dict get $device nf], the latch rows are drawn with one finger a device"
        }
    }
}

proc ::comparator::doubletail::widest {names key} {
    set result 0
    foreach name $names {
        set result [max $result [dimension $name $key]]
    }
    return $result
}

# x of the contact of a device on the side towards the centre line
proc ::comparator::doubletail::inner_contact {name} {
    return [lindex [contacts $name] end]
}

# column centres of the left half, from the centre line out; the right half mirrors them
proc ::comparator::doubletail::column_places {} {
    variable columns
    set gap [+ [rule diff_space] 0.08]
    set plan [dict create]

    set edge [dimension Mtail2 half_width]
    foreach column {clock latch} {
        set names [dict get $columns $column]
        set half [widest $names half_width]
        dict set plan $column [- [+ $edge $gap $half]]
        set edge [+ $edge $gap [* 2 $half]]
    }

    # The transfer device's gate is taken past its outer end to the fn
    # wire on met3, and the output driver's gate link keeps clear of it.
    set names [dict get $columns transfer]
    set half [widest $names half_width]
    set x_transfer [- [+ $edge $gap $half]]
    dict set plan transfer $x_transfer
    set x_fn [- $x_transfer [widest {M9 M10} half_width] [rule m1_space] [rule wire]]
    dict set plan fn $x_fn
    set names [dict get $columns output]
    set reach [widest $names reach]
    set half [widest $names half_width]
    set clearance [+ [/ [rule via_pad] 2.0] [rule m1_space] [/ [rule via_pad] 2.0] 0.05]
    dict set plan output [min [- $x_fn $clearance $reach] [- $x_transfer $half $gap $half]]
    dict set plan half_width [+ [- [dict get $plan output]] $half]
    return $plan
}

proc ::comparator::doubletail::floorplan {} {
    variable ::comparator::devices
    variable columns
    variable tracks
    set plan [column_places]
    set tap_half [/ [rule tap] 2.0]

    # first-stage tail, input ring and array
    set plan [array::plan_rows $plan Mtail1]

    # n row, tops in line
    set n_names {}
    set p_names {Mtail2}
    foreach names [dict values $columns] {
        lappend n_names [lindex $names 0] [lindex $names 2]
        lappend p_names [lindex $names 1] [lindex $names 3]
    }
    set n_top [+ [dict get $plan ring_top] $tap_half [rule tap_clearance] [* 2 [widest $n_names half_height]]]
    dict set plan n_top $n_top
    set n_pad [+ $n_top [dict get $::comparator::pad_offset n]]

    # tracks between the rows, then the p row with bottoms in line
    set y [+ $n_pad [rule track_pitch]]
    foreach name $tracks {
        if {$name eq "latchn"} {
            set y [+ $y [rule latch_track_gap]]
        }
        dict set plan track,$name $y
        set y [+ $y [rule track_pitch]]
    }
    set p_bottom [+ $y [dict get $::comparator::pad_offset p]]
    dict set plan p_bottom $p_bottom
    set p_top [+ $p_bottom [* 2 [widest $p_names half_height]]]

    # tail2 track, then the n-well tap
    set y_tail2 [+ $p_top [rule m1_space] [/ [rule via_pad] 2.0] 0.1]
    dict set plan track,tail2 $y_tail2
    dict set plan n_tap [max [+ $y_tail2 [/ [rule via_pad] 2.0] [rule m1_space] [/ [rule rail] 2.0]] \
        [+ $p_top [rule diff_space] $tap_half]]
    dict set plan n_names $n_names
    dict set plan p_names $p_names
    return $plan
}

proc ::comparator::doubletail::place_devices {plan} {
    variable columns
    variable ::comparator::devices
    place Mtail1 0 [dict get $plan Mtail1] 1
    place Mtail2 0 [+ [dict get $plan p_bottom] [dimension Mtail2 half_height]] 1
    dict for {column names} $columns {
        set x [dict get $plan $column]
        lassign $names n_left p_left n_right p_right
        foreach {name side} [list $n_left 1 $n_right -1] {
            place $name [* $side $x] [- [dict get $plan n_top] [dimension $name half_height]] $side
        }
        foreach {name side} [list $p_left 1 $p_right -1] {
            place $name [* $side $x] [+ [dict get $plan p_bottom] [dimension $name half_height]] $side
        }
    }
}

# n-well over the p row, with its tap bar and the vdd rail on top
proc ::comparator::doubletail::well {plan} {
    variable ::comparator::devices
    set tap_half [/ [rule tap] 2.0]
    set x1 0
    set x2 0
    set y1 [dict get $plan n_tap]
    foreach name [dict get $plan p_names] {
        lassign [centre $name] x y
        lassign [dict get $devices $name well] left bottom right top
        set x1 [min $x1 [+ $x $left] [- $x $right]]
        set x2 [max $x2 [+ $x $right] [- $x $left]]
        set y1 [min $y1 [+ $y $bottom]]
    }
    set side [- [max $x2 [- $x1]] [rule nwell_surround] $tap_half]
    set y_tap [dict get $plan n_tap]
    set top [+ $y_tap $tap_half [rule nwell_surround]]
    rect nwell $x1 $y1 $x2 $top
    tap_bar nsd nsc [- $side] $y_tap $side $y_tap
    rail [- $side] $side $y_tap
    return [list $x1 $y1 $x2 $top]
}

# vss: first-stage tail to the bottom rail, the n row down to the input ring's rail
proc ::comparator::doubletail::route_ground {plan} {
    foreach x [terminal Mtail1 s] {
        vertical m1 $x 0 [bottom_edge Mtail1]
    }
    foreach name [dict get $plan n_names] {
        foreach x [terminal $name s] {
            vertical m1 $x [dict get $plan ring_top] [bottom_edge $name]
        }
    }
}

# vdd and tail2: the p row's sources up to the rail or to the tail2 track
proc ::comparator::doubletail::route_supply {plan} {
    set y_rail [dict get $plan n_tap]
    set y_tail2 [dict get $plan track,tail2]
    set ends {}
    foreach name [dict get $plan p_names] {
        foreach x [terminal $name s] {
            if {[net $name s] eq [net Mtail2 d]} {
                vertical m1 $x [top_edge $name] $y_tail2
                via1 $x $y_tail2
                lappend ends $x
            } else {
                vertical m1 $x [top_edge $name] $y_rail
            }
        }
    }
    foreach x [terminal Mtail2 d] {
        vertical m1 $x [top_edge Mtail2] $y_tail2
        via1 $x $y_tail2
        lappend ends $x
    }
    horizontal m2 [- [min {*}$ends] 0.13] [+ [max {*}$ends] 0.13] $y_tail2 [rule track]
}

# first-stage tail: the drain of Mtail1 up the centre line to the array's tail bar
proc ::comparator::doubletail::route_tail {plan} {
    set y_pad [dict get $plan pad_row]
    set drains [terminal Mtail1 d]
    set bottom [top_edge Mtail1]
    if {[llength $drains] > 1} {
        set bottom [contact_bar $drains $bottom 1 0]
    }
    vertical m1 0 $bottom $y_pad
    via1 0 $y_pad
}

# clock on met3 up the centre line, from below the block ring to its track
proc ::comparator::doubletail::route_clock {plan} {
    set y_low [gate_strip Mtail1 bottom 0]
    stack 0 $y_low
    set y_track [dict get $plan track,clk_lower]
    via2 0 $y_track
    set bottom [- 0 [/ [rule tap] 2.0] [rule port_overhang]]
    vertical m3 0 $bottom $y_track [rule clock_wire]
    return $bottom
}

# One n device under one p device as an inverter: drain link and gate link
# between the rows, the gate link over whichever contact on its side, inner
# or outer, lies nearer the centre line. Returns the x of the drain link and
# of the gate link.
proc ::comparator::doubletail::route_inverter {n_device p_device plan {gate_side inner}} {
    set n_top [top_edge $n_device]
    set p_bottom [dict get $plan p_bottom]

    # drain link from the n drain up to a bar under the p row
    set n_drains [terminal $n_device d]
    set link [lindex $n_drains end]
    if {[llength $n_drains] > 1} {
        contact_bar $n_drains $n_top 1
    }
    set y_bar [contact_bar [terminal $p_device d] $p_bottom -1 $link]
    vertical m1 $link $n_top $y_bar

    # gate link
    set index [expr {$gate_side eq "inner" ? "end" : 0}]
    set n_contact [lindex [contacts $n_device] $index]
    set p_contact [lindex [contacts $p_device] $index]
    set x_gate [expr {abs($n_contact) < abs($p_contact) ? $n_contact : $p_contact}]
    gate_link $n_device $p_device $x_gate
    return [list $link $x_gate]
}

# The transfer device's drain joins the latch drain link beside it; its
# gate and the precharge device's drain are fn on met3, taken down from the
# array's drain bar. The precharge gate drops to the clkd track.
proc ::comparator::doubletail::route_transfer {n_device p_device latch_link x_fn plan} {
    set n_top [top_edge $n_device]
    contact_bar [terminal $n_device d] $n_top 1 $latch_link

    # fn or fp
    set y_gate [gate_strip $n_device top $x_fn]
    stack $x_fn $y_gate
    set y_bar [dict get $plan bar,[net $n_device g]]
    via2 $x_fn $y_bar
    lassign [centre $p_device] x_p y_p
    set x_drain [lindex [terminal $p_device d] 0]
    via1 $x_drain $y_p
    via2 $x_drain $y_p
    # the jog is as tall as the via's met3 pad, which leaves no notch
    set jog [rule via_pad]
    vertical m3 $x_fn $y_bar [+ $y_p [/ $jog 2.0]] [rule clock_wire]
    set ends [list [- $x_fn [/ [rule clock_wire] 2.0]] [+ $x_fn [/ [rule clock_wire] 2.0]] \
        [- $x_drain [/ $jog 2.0]] [+ $x_drain [/ $jog 2.0]]]
    horizontal m3 [min {*}$ends] [max {*}$ends] $y_p $jog

    # clkd
    set x_gate [inner_contact $p_device]
    set y_pad [gate_strip $p_device bottom $x_gate]
    mcon $x_gate $y_pad
    vertical m1 $x_gate [dict get $plan track,[net $p_device g]_upper] $y_pad
    return $x_gate
}

# a met2 track joining vias at xs, running on to the ends at reach
proc ::comparator::doubletail::track {name xs plan {reach {}}} {
    set y [dict get $plan track,$name]
    foreach x $xs {via1 $x $y}
    set ends [concat $xs $reach]
    set half [/ [rule via_pad] 2.0]
    horizontal m2 [- [min {*}$ends] $half] [+ [max {*}$ends] $half] $y [rule track]
}

proc ::comparator::doubletail::build {sizes} {
    variable ::comparator::cell
    variable ::comparator::devices
    variable ::comparator::gate_rows
    variable pad_rows
    variable columns
    variable outer_drains
    check_floorplan $sizes
    set gate_rows $pad_rows

    # devices from the kit's generators, one cell each, the input pair as units
    set drawn [dict remove [dict get $sizes devices] M1 M2]
    set drawn [dict merge $drawn [array::units $sizes M1 M2]]
    draw_devices $drawn
    foreach name $outer_drains {
        dict set devices $name flip 1
    }

    cellname create $cell
    load $cell
    set plan [floorplan]
    set row [array::row M1 M2 [dict get $sizes devices M1 nf]]
    set array_half [array::place_row $row [dict get $plan array]]
    place_devices $plan

    # outline and input array, the vss rail of the n row on the input ring's top bar
    lassign [well $plan] well_left well_bottom well_right well_top
    set plan [array::rings $plan $array_half [dict get $plan half_width] $well_right $well_top]
    set x_block [dict get $plan block_side]
    rail [- $x_block] $x_block [dict get $plan ring_top]
    set units [array::draw $row $plan]
    set x_edge [dict get $plan input_edge]

    # The fn bar runs from the fn wire on the left over every drain of the
    # array, and the fp bar is its mirror image, so neither bar crosses the
    # other's wire.
    set x_fn [dict get $plan fn]
    set reach [array::drain_reach $units]
    set end [+ [/ [rule via_pad] 2.0] 0.02]
    horizontal m2 [- $x_fn $end] [+ $reach $end] [dict get $plan bar,[net M1 d]] [rule track]
    horizontal m2 [- [- $reach] $end] [+ [- $x_fn] $end] [dict get $plan bar,[net M2 d]] [rule track]

    # supplies and the first-stage tail
    route_ground $plan
    route_supply $plan
    route_tail $plan
    set clock_bottom [route_clock $plan]

    # latch columns
    set links [dict create]
    foreach column {clock latch output} {
        lassign [dict get $columns $column] n_left p_left n_right p_right
        dict set links $column left [route_inverter $n_left $p_left $plan]
        set side [expr {$column eq "clock" ? "outer" : "inner"}]
        dict set links $column right [route_inverter $n_right $p_right $plan $side]
    }
    lassign [dict get $columns transfer] n_left p_left n_right p_right
    set clkd_left [route_transfer $n_left $p_left [lindex [dict get $links latch left] 0] $x_fn $plan]
    set clkd_right [route_transfer $n_right $p_right [lindex [dict get $links latch right] 0] [- $x_fn] $plan]

    # Mtail2's gate to clkb
    set y_pad [gate_strip Mtail2 bottom 0]
    mcon 0 $y_pad
    vertical m1 0 [dict get $plan track,clkb_upper] $y_pad

    # tracks between the rows
    set clkb_links [list [lindex [dict get $links clock left] 0] [lindex [dict get $links clock right] 1]]
    set clkd_ends [list $clkd_left $clkd_right]
    foreach half {lower upper} {
        track clk_$half [list [lindex [dict get $links clock left] 1]] $plan $clkd_ends
        track clkb_$half $clkb_links $plan
        track clkd_$half [list [lindex [dict get $links clock right] 0]] $plan $clkd_ends
    }
    via1 0 [dict get $plan track,clkb_upper]
    foreach x $clkd_ends {
        via1 $x [dict get $plan track,clkd_upper]
    }
    track latchp [list [lindex [dict get $links output left] 1] [lindex [dict get $links latch left] 0] \
        [lindex [dict get $links latch right] 1]] $plan
    track latchn [list [lindex [dict get $links output right] 1] [lindex [dict get $links latch right] 0] \
        [lindex [dict get $links latch left] 1]] $plan

    # ports
    set inset [rule label_inset]
    set y_out [dict get $plan track,clk_lower]
    label_ports [dict create \
        [net Mtail1 g] [list metal3 0 [+ $clock_bottom $inset] input] \
        [net M1 g] [list metal2 [+ [- $x_edge] $inset] [dict get $plan track,[net M1 g]] input] \
        [net M2 g] [list metal2 [- $x_edge $inset] [dict get $plan track,[net M2 g]] input] \
        [net Mon d] [list metal1 [lindex [dict get $links output left] 0] $y_out output] \
        [net Mop d] [list metal1 [lindex [dict get $links output right] 0] $y_out output] \
        [net Mtail2 s] [list metal1 0 [dict get $plan n_tap] inout power] \
        [net Mtail1 s] [list metal1 [+ [- $x_block] $inset] 0 inout ground]]
    return $cell
}
