lappend auto_path [file normalize sizer]
package require searchsizer::sizes
package require searchsizer::topology

namespace eval ::comparator {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # clearances and widths in um, on top of the kit's device rules
    variable rules {
        grid 0.005
        m1_space 0.14
        poly_space 0.21
        poly_tap_space 0.075
        contact_tap_space 0.235
        contact_diff_space 0.19
        diff_space 0.27
        tap_nwell_space 0.13
        nwell_surround 0.18
        contact 0.17
        mcon_enclosure 0.03
        li_end 0.08
        wire 0.23
        via1 0.26
        via2 0.28
        via_pad 0.36
        track 0.26
        rail 0.34
        tap 0.41
        clock_wire 0.3
        pair_gap 0.7
        tap_clearance 0.3
        track_offset 0.1
        track_pitch 0.5
        port_overhang 0.3
        label_inset 0.15
    }

    # gate contact row from the channel edge; the kit's p generators set 0.32,
    # not the 0.275 of their ruleset
    variable pad_offset {n 0.275 p 0.32}

    # gate contact rows of each device: top, bottom
    variable gate_rows {
        Mtail {0 1} M1 {0 1} M2 {0 1} M3 {1 0} M4 {1 0}
        M5 {0 1} M6 {0 1} M7 {1 0} M8 {1 0}
    }

    # left half, right half
    variable pairs {{M1 M2} {M3 M4} {M5 M6} {M7 M8}}

    # Diffusion 0 of these devices is the inner end, not the outer one, so
    # that a reset device of odd nf has its drain next to the latch device.
    variable inner_first {M7 M8}

    variable topology
    variable cell
    variable devices
}

proc ::comparator::rule {name} {
    variable rules
    return [dict get $rules $name]
}

proc ::comparator::um {value} {
    set grid [rule grid]
    return [format %.3fum [* [round [/ $value $grid]] $grid]]
}

proc ::comparator::rect {layer x1 y1 x2 y2} {
    box values [um [min $x1 $x2]] [um [min $y1 $y2]] [um [max $x1 $x2]] [um [max $y1 $y2]]
    paint $layer
}

# the centre goes on the grid first, so the box keeps its full size
proc ::comparator::centred_box {x y width height} {
    set grid [rule grid]
    set x [* [round [/ $x $grid]] $grid]
    set y [* [round [/ $y $grid]] $grid]
    set hw [/ $width 2.0]
    set hh [/ $height 2.0]
    box values [um [- $x $hw]] [um [- $y $hh]] [um [+ $x $hw]] [um [+ $y $hh]]
}

proc ::comparator::mcon {x y {direction horz}} {
    centred_box $x $y [rule contact] [rule contact]
    sky130::mcon_draw $direction
}

proc ::comparator::via1 {x y} {
    centred_box $x $y [rule via1] [rule via1]
    sky130::via1_draw
}

proc ::comparator::via2 {x y} {
    centred_box $x $y [rule via2] [rule via2]
    sky130::via2_draw
}

# li to met3 on one spot
proc ::comparator::stack {x y} {
    mcon $x $y
    via1 $x $y
    via2 $x $y
}

proc ::comparator::net {name terminal} {
    variable topology
    set table [searchsizer::topology::devices $topology]
    set index [lsearch {d g s b} $terminal]
    return [lindex [dict get $table $name] [+ $index 1]]
}

# the generator's own placement of contacts and gates, device centre at 0 0
proc ::comparator::geometry {device} {
    variable pad_offset
    set ruleset $sky130::ruleset
    set kind [string index [dict get $device model] 0]
    set nf [dict get $device nf]
    set l [dict get $device l]
    # The generator grows the channel by half a finger each way from its
    # centre, and Magic puts each half on the grid, rounding a half step up, so
    # a finger of an odd number of 5 nm steps is drawn 5 nm wider.
    set grid [rule grid]
    set finger [* 2 [floor [+ [/ [double [dict get $device w]] $nf 2.0 $grid] 0.5 1e-6]] $grid]
    set pitch [+ $l [* 2 [dict get $ruleset gate_to_diffcont]]]
    set contacts {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend contacts [* [- $j [/ $nf 2.0]] $pitch]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [* [- [+ $i 0.5] [/ $nf 2.0]] $pitch]
    }
    set poly_pad [+ [/ [dict get $ruleset contact_size] 2.0] [dict get $ruleset poly_surround]]
    return [dict create kind $kind nf $nf l $l finger $finger \
        contacts $contacts gates $gates reach [lindex $contacts end] \
        half_width [+ [lindex $contacts end] [/ [dict get $ruleset contact_size] 2.0] \
            [dict get $ruleset diff_surround]] \
        half_height [/ $finger 2.0] \
        pad [+ [/ $finger 2.0] [dict get $pad_offset $kind]] \
        pad_reach [+ [/ $finger 2.0] [dict get $pad_offset $kind] $poly_pad] \
        gate_half [max [/ $l 2.0] $poly_pad]]
}

proc ::comparator::generator_parameters {name device} {
    variable gate_rows
    set model sky130_fd_pr__[dict get $device model]
    set parameters [sky130::${model}_defaults]
    set geometry [geometry $device]
    lassign [dict get $gate_rows $name] top bottom
    dict set parameters w [dict get $geometry finger]
    dict set parameters l [dict get $device l]
    dict set parameters nf [dict get $device nf]
    dict set parameters guard 0
    dict set parameters topc $top
    dict set parameters botc $bottom
    # gate contacts stay on li, so met1 can pass over them
    dict set parameters viagate 0
    return [list $model $parameters]
}

proc ::comparator::draw_device {name device} {
    variable cell
    set device_cell ${cell}_$name
    lassign [generator_parameters $name $device] model parameters
    cellname create $device_cell
    load $device_cell
    sky130::${model}_draw $parameters
    return $device_cell
}

# the generator centres the outline with its gate rows, not the channel,
# so the channel centre is measured on the drawn gate
proc ::comparator::channel_offset {device_cell} {
    lassign [extent $device_cell nfet,nfetlvt,pfet,pfetlvt] x1 y1 x2 y2
    return [list [/ [+ $x1 $x2] 2.0] [/ [+ $y1 $y2] 2.0]]
}

# bounding box of some layers in a device cell, in um
proc ::comparator::extent {device_cell layers} {
    load $device_cell
    box values -100um -100um 100um 100um
    select area $layers
    set result [lmap value [select bbox] {magic::i2u $value}]
    select clear
    return $result
}

proc ::comparator::check_floorplan {sizes} {
    if {[dict get $sizes topology] ne "conventional"} {
        error "layout: only the conventional topology is drawn, not [dict get $sizes topology]"
    }
    foreach name [searchsizer::topology::option_names [dict get $sizes topology]] {
        if {[dict get $sizes options $name] != 0} {
            error "layout: the form with $name 1 is not drawn, only the one with every option 0"
        }
    }
    set nf [dict get $sizes devices Mtail nf]
    if {$nf % 2 != 0} {
        error "layout: Mtail has nf $nf, it needs an even count to sit on the centre line"
    }
}

# device centres and the heights of the rows, from the bottom tap bar up
proc ::comparator::floorplan {} {
    variable devices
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

proc ::comparator::centre {name} {
    variable devices
    return [dict get $devices $name centre]
}

# contact x positions of a device in the top cell, outer one first
proc ::comparator::contacts {name} {
    variable devices
    lassign [centre $name] x y
    set side [dict get $devices $name side]
    set result {}
    foreach offset [dict get $devices $name geometry contacts] {
        lappend result [+ $x [* $side $offset]]
    }
    return $result
}

# contact x positions of a device's drains or sources, outer one first, by
# the drain parity that the schematic writer and the models take
proc ::comparator::terminal {name terminal} {
    variable inner_first
    set all [contacts $name]
    set nf [- [llength $all] 1]
    set parity [searchsizer::topology::drain_parity $name $nf]
    set result {}
    for {set j 0} {$j <= $nf} {incr j} {
        set diffusion [expr {$name in $inner_first ? $nf - $j : $j}]
        if {($diffusion % 2 == $parity) == ($terminal eq "d")} {
            lappend result [lindex $all $j]
        }
    }
    return $result
}

proc ::comparator::gate {name} {
    variable devices
    lassign [centre $name] x y
    set side [dict get $devices $name side]
    set result {}
    foreach offset [dict get $devices $name geometry gates] {
        lappend result [+ $x [* $side $offset]]
    }
    return $result
}

proc ::comparator::dimension {name key} {
    variable devices
    return [dict get $devices $name geometry $key]
}

# the cell's origin goes on the grid, and the centre kept for the routes is the drawn one
proc ::comparator::place {name x y side} {
    variable devices
    set orient [expr {$side > 0 ? "0" : "h"}]
    lassign [dict get $devices $name offset] dx dy
    set grid [rule grid]
    set x0 [* [round [/ [- $x [* $side $dx]] $grid]] $grid]
    set y0 [* [round [/ [- $y $dy] $grid]] $grid]
    box values 0 0 0 0
    getcell [dict get $devices $name cell] $orient child 0 0 parent [um $x0] [um $y0]
    dict set devices $name centre [list [+ $x0 [* $side $dx]] [+ $y0 $dy]]
    dict set devices $name side $side
}

proc ::comparator::place_devices {plan} {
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

# tap strip along a contact row from x1 y1 to x2 y2, level or upright;
# an upright one keeps its contacts between low and high, clear of the
# contacts of the level strips it meets
proc ::comparator::tap_bar {diff contact x1 y1 x2 y2 {reach {}}} {
    set half [/ [rule contact] 2.0]
    set enclose [/ [- [rule tap] [rule contact]] 2.0]
    rect $diff [- $x1 $half $enclose] [- $y1 $half $enclose] [+ $x2 $half $enclose] [+ $y2 $half $enclose]
    if {$y1 == $y2} {
        rect $contact [- $x1 $half] [- $y1 $half] [+ $x2 $half] [+ $y2 $half]
        rect li [- $x1 $half [rule li_end]] [- $y1 $half] [+ $x2 $half [rule li_end]] [+ $y2 $half]
    } else {
        lassign $reach low high
        rect $contact [- $x1 $half] $low [+ $x2 $half] $high
        rect li [- $x1 $half] [- $y1 $half] [+ $x2 $half] [+ $y2 $half]
    }
}

proc ::comparator::rail {x1 x2 y} {
    set half [/ [rule contact] 2.0]
    rect mcon [+ $x1 $half] [- $y $half] [- $x2 $half] [+ $y $half]
    rect m1 $x1 [- $y [/ [rule rail] 2.0]] $x2 [+ $y [/ [rule rail] 2.0]]
}

# ptap ring around the n devices, met1 rail along the bottom for vss
proc ::comparator::substrate_ring {plan} {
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
proc ::comparator::well {plan} {
    set side [dict get $plan tap_side]
    set y [dict get $plan n_tap]
    set top [+ $y [/ [rule tap] 2.0] [rule nwell_surround]]
    set inset [/ [rule tap] 2.0]
    set outer [max [dict get $plan well_side] [+ $side [rule nwell_surround]]]
    rect nwell [- $outer] [dict get $plan well_bottom] $outer $top
    tap_bar nsd nsc [+ [- $side] $inset] $y [- $side $inset] $y
    rail [+ [- $side] $inset] [- $side $inset] $y
}

proc ::comparator::vertical {layer x y1 y2 {width {}}} {
    if {$width eq {}} {set width [rule wire]}
    set half [/ $width 2.0]
    rect $layer [- $x $half] $y1 [+ $x $half] $y2
}

proc ::comparator::horizontal {layer x1 x2 y {width {}}} {
    if {$width eq {}} {set width [rule wire]}
    set half [/ $width 2.0]
    rect $layer $x1 [- $y $half] $x2 [+ $y $half]
}

# li strip along a gate contact row, joining the fingers and reaching out to x
proc ::comparator::gate_strip {name row {reach {}}} {
    lassign [centre $name] x y
    if {$row eq "top"} {
        set y_pad [+ $y [dimension $name pad]]
    } else {
        set y_pad [- $y [dimension $name pad]]
    }
    set gates [gate $name]
    set half [dimension $name gate_half]
    set ends [list [- [lindex $gates 0] $half] [+ [lindex $gates 0] $half] \
        [- [lindex $gates end] $half] [+ [lindex $gates end] $half]]
    if {$reach ne {}} {
        lappend ends [- $reach [/ [rule contact] 2.0]] [+ $reach [/ [rule contact] 2.0]]
    }
    horizontal li [min {*}$ends] [max {*}$ends] $y_pad [rule contact]
    return $y_pad
}

# tail: sources of the input pair on met2, down the centre line to Mtail
proc ::comparator::route_tail {} {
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
proc ::comparator::route_ground {} {
    set bottom [- [lindex [centre Mtail] 1] [dimension Mtail half_height]]
    foreach x [terminal Mtail s] {
        vertical m1 $x 0 $bottom
    }
}

# clock on met3 up the centre line, from below the ring to the reset gates
proc ::comparator::route_clock {plan} {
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
proc ::comparator::route_stage {name latch plan} {
    variable devices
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

# met1 bar one spacing above (direction 1) or below (-1) a row edge at
# y_edge, with a stub to each contact at xs, long enough to take reach too
proc ::comparator::contact_bar {xs y_edge direction {reach {}}} {
    set half [/ [rule wire] 2.0]
    set y [+ $y_edge [* $direction [+ [rule m1_space] $half]]]
    foreach x $xs {vertical m1 $x $y_edge $y}
    set ends [concat $xs $reach]
    horizontal m1 [- [min {*}$ends] $half] [+ [max {*}$ends] $half] $y
    return $y
}

# one latch half: drain link and gate link between the n and p rows,
# the reset drains joined to the latch drains, sources up to the vdd rail
proc ::comparator::route_latch_half {n_device p_device reset plan} {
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
    set y_low [gate_strip $n_device top $x_gate]
    set y_high [gate_strip $p_device bottom $x_gate]
    mcon $x_gate $y_low
    mcon $x_gate $y_high
    set edge [+ [/ [rule contact] 2.0] [rule mcon_enclosure]]
    vertical m1 $x_gate [- $y_low $edge] [+ $y_high $edge]

    # sources to vdd
    set y_rail [dict get $plan n_tap]
    foreach name [list $p_device $reset] {
        set top [+ [lindex [centre $name] 1] [dimension $name half_height]]
        foreach x [terminal $name s] {vertical m1 $x $top $y_rail}
    }
    return [list $link $x_gate]
}

# cross-coupling: each drain link to the opposite gate link on met2
proc ::comparator::route_cross {left right plan} {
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

proc ::comparator::pin {name layer x y class {use signal}} {
    centred_box $x $y 0.1 0.1
    label $name c $layer
    port make
    port class $class
    port use $use
}

proc ::comparator::label_ports {plan inputs outputs clock_bottom} {
    set wanted [searchsizer::topology::ports]
    lassign $inputs left right
    lassign $outputs left_drain low right_drain high
    set side [dict get $plan ring_side]
    set inset [rule label_inset]
    set places [dict create \
        [net Mtail g] [list metal3 0 [+ $clock_bottom $inset] input] \
        [net M1 g] [list metal1 [+ [lindex $left 0] $inset] [lindex $left 1] input] \
        [net M2 g] [list metal1 [- [lindex $right 0] $inset] [lindex $right 1] input] \
        [net M3 d] [list metal2 $left_drain $low output] \
        [net M4 d] [list metal2 $right_drain $high output] \
        [net M5 s] [list metal1 0 [dict get $plan n_tap] inout power] \
        [net Mtail s] [list metal1 [+ [- $side] $inset] 0 inout ground]]
    foreach name $wanted {
        if {![dict exists $places $name]} {
            error "layout: no place to label port $name"
        }
        pin $name {*}[dict get $places $name]
    }
}

proc ::comparator::build {path} {
    variable topology
    variable cell
    variable devices
    set sizes [searchsizer::sizes::load $path]
    check_floorplan $sizes
    set topology [dict get $sizes topology]
    set cell [dict get $sizes cell]

    # devices from the kit's generators, one cell each
    set devices [dict create]
    dict for {name device} [dict get $sizes devices] {
        dict set devices $name geometry [geometry $device]
        set device_cell [draw_device $name $device]
        dict set devices $name cell $device_cell
        set offset [channel_offset $device_cell]
        dict set devices $name offset $offset
        if {[dict get $devices $name geometry kind] eq "p"} {
            lassign [extent $device_cell nwell] x1 y1 x2 y2
            lassign $offset dx dy
            dict set devices $name well [list [- $x1 $dx] [- $y1 $dy] [- $x2 $dx] [- $y2 $dy]]
        }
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

    label_ports $plan $inputs $outputs $clock_bottom
    return $cell
}

# saved from inside the output folder, as a path given to save would end up in the cell names
proc ::comparator::write {cell folder} {
    variable devices
    file mkdir $folder
    set home [pwd]
    cd $folder
    dict for {name device} $devices {
        load [dict get $device cell]
        save [dict get $device cell]
    }
    load $cell
    save $cell
    gds write $cell.gds
    cd $home
}

if {[info exists env(SIZES)] && $env(SIZES) ne ""} {
    set sizes_path $env(SIZES)
} else {
    set sizes_path sizes/conventional.tcl
}
if {[info exists env(LAYOUT_DIR)] && $env(LAYOUT_DIR) ne ""} {
    set layout_folder [file normalize $env(LAYOUT_DIR)]
} else {
    set layout_folder build/layout
}

# Magic ends a failed script with status 0, so every fault is caught here and
# ends the run with status 1; nothing is written before the drawing is complete
if {[catch {comparator::write [comparator::build $sizes_path] $layout_folder} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
