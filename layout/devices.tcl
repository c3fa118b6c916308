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
        unit_space 0.6
        drain_bar_gap 0.5
        latch_track_gap 0.5
    }

    # gate contact row from the channel edge; the kit's p generators set 0.32,
    # not the 0.275 of their ruleset
    variable pad_offset {n 0.275 p 0.32}

    # gate contact rows of each device: top, bottom; set by the topology's floorplan
    variable gate_rows {}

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

# A device of the layout is a device of the topology table or one unit of
# one, named DEVICE_N; its nets are those of the table's device.
proc ::comparator::table_name {name} {
    regsub {_[0-9]+$} $name {} base
    return $base
}

proc ::comparator::net {name terminal} {
    variable topology
    set table [searchsizer::topology::devices $topology]
    set index [lsearch {d g s b} $terminal]
    return [lindex [dict get $table [table_name $name]] [+ $index 1]]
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
    lassign [dict get $gate_rows [table_name $name]] top bottom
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

# every device of a name list drawn in a cell of its own, with its measures
proc ::comparator::draw_devices {sizes_devices} {
    variable devices
    set devices [dict create]
    dict for {name device} $sizes_devices {
        dict set devices $name geometry [geometry $device]
        set device_cell [draw_device $name $device]
        dict set devices $name cell $device_cell
        dict set devices $name flip 0
        set offset [channel_offset $device_cell]
        dict set devices $name offset $offset
        if {[dict get $devices $name geometry kind] eq "p"} {
            lassign [extent $device_cell nwell] x1 y1 x2 y2
            lassign $offset dx dy
            dict set devices $name well [list [- $x1 $dx] [- $y1 $dy] [- $x2 $dx] [- $y2 $dy]]
        }
    }
}

proc ::comparator::centre {name} {
    variable devices
    return [dict get $devices $name centre]
}

# x positions in the top cell of a device's contacts or gates, outer one first
proc ::comparator::placed {name key} {
    variable devices
    lassign [centre $name] x y
    set side [dict get $devices $name side]
    set result {}
    foreach offset [dict get $devices $name geometry $key] {
        lappend result [+ $x [* $side $offset]]
    }
    return $result
}

proc ::comparator::contacts {name} {
    return [placed $name contacts]
}

# Contact x positions of a device's drains or sources, outer one first, by
# the drain parity that the schematic writer and the models take. Diffusion
# 0 is the outer end, or the inner one when the floorplan flips the device.
proc ::comparator::terminal {name terminal} {
    variable devices
    set all [contacts $name]
    set nf [- [llength $all] 1]
    set parity [searchsizer::topology::drain_parity [table_name $name] $nf]
    set flip [dict get $devices $name flip]
    set result {}
    for {set j 0} {$j <= $nf} {incr j} {
        set diffusion [expr {$flip ? $nf - $j : $j}]
        if {($diffusion % 2 == $parity) == ($terminal eq "d")} {
            lappend result [lindex $all $j]
        }
    }
    return $result
}

proc ::comparator::gate {name} {
    return [placed $name gates]
}

# the forms that a floorplan does not draw
proc ::comparator::refuse_options {sizes} {
    foreach name [searchsizer::topology::option_names [dict get $sizes topology]] {
        if {[dict get $sizes options $name] != 0} {
            error "layout: the form with $name 1 is not drawn, only the one with every option 0"
        }
    }
}

proc ::comparator::refuse_odd_tail {sizes name} {
    set nf [dict get $sizes devices $name nf]
    if {$nf % 2 != 0} {
        error "layout: $name has nf $nf, it needs an even count to sit on the centre line"
    }
}

proc ::comparator::dimension {name key} {
    variable devices
    return [dict get $devices $name geometry $key]
}

proc ::comparator::top_edge {name} {
    return [+ [lindex [centre $name] 1] [dimension $name half_height]]
}

proc ::comparator::bottom_edge {name} {
    return [- [lindex [centre $name] 1] [dimension $name half_height]]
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

# an n device's top gate row joined to the p device's bottom one at x on met1
proc ::comparator::gate_link {n_device p_device x} {
    set y_low [gate_strip $n_device top $x]
    set y_high [gate_strip $p_device bottom $x]
    mcon $x $y_low
    mcon $x $y_high
    set edge [+ [/ [rule contact] 2.0] [rule mcon_enclosure]]
    vertical m1 $x [- $y_low $edge] [+ $y_high $edge]
}
