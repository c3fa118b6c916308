lappend auto_path [file normalize sizer]
package require searchsizer::sizes
package require searchsizer::topology

namespace eval ::comparator {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # clearances and widths in um, on top of the kit's device rules
    variable rules {
        grid 0.005
        li_space 0.17
        m1_space 0.14
        poly_space 0.21
        poly_tap_space 0.075
        diff_space 0.27
        ndiff_nwell_space 0.34
        tap_nwell_space 0.13
        nwell_surround 0.18
        contact 0.17
        wire 0.23
        via_pad 0.36
        rail 0.34
        tap 0.41
        clock_wire 0.3
        pair_gap 0.7
        tap_clearance 0.3
        track_offset 0.1
        track_pitch 0.5
        port_overhang 0.3
    }

    # p gates sit further from the diffusion than the kit's ruleset says
    variable pad_offset {n 0.275 p 0.32}

    # gate contact rows of each device: top, bottom
    variable gate_rows {
        Mtail {0 1} M1 {0 1} M2 {0 1} M3 {1 0} M4 {1 0}
        M5 {0 1} M6 {0 1} M7 {1 0} M8 {1 0}
    }

    # left half, right half
    variable pairs {{M1 M2} {M3 M4} {M5 M6} {M7 M8}}

    variable cell
    variable devices
    variable shapes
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

proc ::comparator::centred_box {x y width height} {
    set hw [/ $width 2.0]
    set hh [/ $height 2.0]
    box values [um [- $x $hw]] [um [- $y $hh]] [um [+ $x $hw]] [um [+ $y $hh]]
}

proc ::comparator::mcon {x y {direction horz}} {
    centred_box $x $y [rule contact] [rule contact]
    sky130::mcon_draw $direction
}

proc ::comparator::via1 {x y} {
    centred_box $x $y 0.26 0.26
    sky130::via1_draw
}

proc ::comparator::via2 {x y} {
    centred_box $x $y 0.28 0.28
    sky130::via2_draw
}

# li to met3 on one spot
proc ::comparator::stack {x y} {
    mcon $x $y
    via1 $x $y
    via2 $x $y
}

proc ::comparator::load_sizes {path} {
    if {[catch {searchsizer::sizes::load $path} sizes]} {
        puts stderr $sizes
        exit 1
    }
    return $sizes
}

proc ::comparator::net {name terminal} {
    set table [searchsizer::topology::devices conventional]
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
    set finger [/ [double [dict get $device w]] $nf]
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
        contacts $contacts gates $gates \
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
    puts "DEBUG $name $parameters"
    sky130::${model}_draw $parameters
    return $device_cell
}

proc ::comparator::check_floorplan {sizes} {
    variable pairs
    foreach pair $pairs {
        foreach name $pair {
            if {$name ne "M1" && $name ne "M2" && [dict get $sizes devices $name nf] != 1} {
                error "layout: $name has nf [dict get $sizes devices $name nf], the latch rows take one finger only"
            }
        }
    }
    if {[dict get $sizes devices Mtail nf] % 2 != 0} {
        error "layout: Mtail needs an even nf to sit on the centre line"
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
        foreach key {half_width half_height pad pad_reach} {
            dict set size $left $key [max [dict get $a $key] [dict get $b $key]]
        }
    }
    set plan [dict create]

    # tail row
    set clock_pad [+ [/ [rule rail] 2.0] [rule m1_space] [/ [rule via_pad] 2.0]]
    dict set plan clock_pad $clock_pad
    set y_tail [+ $clock_pad [dict get $tail pad]]
    dict set plan Mtail [list 0 $y_tail]
    set tail_top [+ $y_tail [dict get $tail half_height]]

    # input pair
    set y_pair [+ $tail_top [dict get $sky130::ruleset gate_extension] [rule poly_space] \
        [dict get $size M1 pad_reach]]
    set x_pair [- [+ [/ [rule pair_gap] 2.0] [dict get $size M1 half_width]]]
    dict set plan M1 [list $x_pair $y_pair]
    set stage_bar [+ $y_pair [dict get $size M1 half_height] [rule m1_space] [/ [rule wire] 2.0]]
    dict set plan stage_bar $stage_bar

    # reset and latch columns, from the centre line out
    set reset [dict get $devices M7 geometry]
    set x_reset [- [max \
        [+ [/ [rule via_pad] 2.0] [rule m1_space] [/ [rule wire] 2.0] [lindex [dict get $reset contacts] end]] \
        [+ [/ [rule diff_space] 2.0] [dict get $size M7 half_width]]]]
    set x_latch [- $x_reset [dict get $size M7 half_width] [rule diff_space] [dict get $size M5 half_width]]

    # latch n row
    set y_latch [+ $stage_bar [/ [rule wire] 2.0] [rule m1_space] [dict get $size M3 half_height]]
    dict set plan M3 [list $x_latch $y_latch]
    set latch_top [+ $y_latch [dict get $size M3 half_height]]

    # tap bar between the n and p rows, then the p row
    set ring_top [+ $latch_top [dict get $size M3 pad_reach] [- [dict get $size M3 half_height]] \
        [rule poly_tap_space] [/ [rule tap] 2.0]]
    dict set plan ring_top $ring_top
    set track [+ $latch_top [- [dict get $size M3 pad] [dict get $size M3 half_height]] [rule track_offset]]
    dict set plan tracks [list $track [+ $track [rule track_pitch]]]
    set p_bottom [+ $ring_top [/ [rule tap] 2.0] [max \
        [+ [rule poly_tap_space] [- [dict get $size M5 pad_reach] [dict get $size M5 half_height]]] \
        [+ [rule tap_nwell_space] [rule nwell_surround]]]]
    dict set plan p_bottom $p_bottom
    dict set plan M5 [list $x_latch [+ $p_bottom [dict get $size M5 half_height]]]
    dict set plan M7 [list $x_reset [+ $p_bottom [dict get $size M7 half_height]]]

    # clock contact row above the reset devices, then the n-well tap bar
    set clock_top [+ $p_bottom [dict get $size M7 half_height] [dict get $size M7 pad]]
    dict set plan clock_top $clock_top
    dict set plan n_tap [+ $clock_top [/ [rule via_pad] 2.0] [rule m1_space] [/ [rule rail] 2.0]]

    # outline of the tap ring and the n-well
    dict set plan ring_side [+ [- $x_pair] [dict get $size M1 half_width] [rule tap_clearance] [/ [rule tap] 2.0]]
    dict set plan well_side [+ [- $x_latch] [dict get $size M5 half_width]]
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

# every other item, from index start
proc ::comparator::alternate {items start} {
    set result {}
    for {set j $start} {$j < [llength $items]} {incr j 2} {
        lappend result [lindex $items $j]
    }
    return $result
}

proc ::comparator::dimension {name key} {
    variable devices
    return [dict get $devices $name geometry $key]
}

proc ::comparator::place {name x y side} {
    variable devices
    set orient [expr {$side > 0 ? "0" : "h"}]
    box values 0 0 0 0
    getcell [dict get $devices $name cell] $orient child 0 0 parent [um $x] [um $y]
    dict set devices $name centre [list $x $y]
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

# tap strip along a contact row from x1 y1 to x2 y2, one of the two is a line
proc ::comparator::tap_bar {diff contact x1 y1 x2 y2 {reach {}}} {
    set half [/ [rule contact] 2.0]
    set enclose [/ [- [rule tap] [rule contact]] 2.0]
    if {$y1 == $y2} {
        rect $diff [- $x1 $half $enclose] [- $y1 $half $enclose] [+ $x2 $half $enclose] [+ $y2 $half $enclose]
        rect $contact [- $x1 $half] [- $y1 $half] [+ $x2 $half] [+ $y2 $half]
        rect li [- $x1 $half 0.08] [- $y1 $half] [+ $x2 $half 0.08] [+ $y2 $half]
    } else {
        rect $diff [- $x1 $half $enclose] [- $y1 $half $enclose] [+ $x2 $half $enclose] [+ $y2 $half $enclose]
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
    set gap [+ [rule contact] [rule contact]]
    tap_bar psd psc [- $side] 0 $side 0
    tap_bar psd psc [- $side] $top $side $top
    foreach x [list [- $side] $side] {
        tap_bar psd psc $x 0 $x $top [list [+ 0 $gap] [- $top $gap]]
    }
    rail [- $side] $side 0
}

# n-well over the p row, with its tap bar and the vdd rail on top
proc ::comparator::well {plan} {
    set side [dict get $plan well_side]
    set y [dict get $plan n_tap]
    set bottom [- [dict get $plan p_bottom] [rule nwell_surround]]
    set top [+ $y [/ [rule tap] 2.0] [rule nwell_surround]]
    set half [/ [rule contact] 2.0]
    set outer [+ $side [rule nwell_surround]]
    rect nwell [- $outer] $bottom $outer $top
    tap_bar nsd nsc [+ [- $side] $half 0.12] $y [- $side $half 0.12] $y
    rail [+ [- $side] 0.12] [- $side 0.12] $y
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
    lassign [centre Mtail] x_tail y_tail
    lassign [centre M1] x_pair y_pair
    set tail_contacts [contacts Mtail]
    set joined [alternate $tail_contacts [% [/ [llength $tail_contacts] 2] 2]]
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
        foreach x [alternate [contacts $name] 1] {
            via1 $x $y_pair
            lappend ends $x
        }
    }
    horizontal m2 [min {*}$ends] [max {*}$ends] $y_pair 0.26
}

# vss: outer contacts of Mtail down to the bottom rail
proc ::comparator::route_ground {} {
    lassign [centre Mtail] x y
    set tail_contacts [contacts Mtail]
    set bottom [- $y [dimension Mtail half_height]]
    foreach x [alternate $tail_contacts [- 1 [% [/ [llength $tail_contacts] 2] 2]]] {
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
    lassign [centre $name] x y
    set drains [alternate [contacts $name] 0]
    set outer [lindex $drains 0]

    # gate row out of the ring
    set y_gate [gate_strip $name bottom $outer]
    mcon $outer $y_gate
    set edge [* [- $side] [+ [dict get $plan ring_side] [/ [rule tap] 2.0] [rule port_overhang]]]
    horizontal m1 $outer $edge $y_gate

    # drains up to the stage bar, latch source down to it
    set top [+ $y [dimension $name half_height]]
    set y_bar [dict get $plan stage_bar]
    foreach x_drain $drains {vertical m1 $x_drain $top $y_bar}
    set x_source [lindex [contacts $latch] 0]
    lassign [centre $latch] x_latch y_latch
    vertical m1 $x_source $y_bar [- $y_latch [dimension $latch half_height]]
    set ends [concat $drains $x_source]
    set half [/ [rule wire] 2.0]
    horizontal m1 [- [min {*}$ends] $half] [+ [max {*}$ends] $half] $y_bar
    return [list $edge $y_gate]
}

# one latch half: drain link and gate link between the n and p rows,
# the reset drain strapped to the latch drain, sources up to the vdd rail
proc ::comparator::route_latch_half {n_device p_device reset plan} {
    lassign [centre $n_device] x_n y_n
    lassign [centre $p_device] x_p y_p
    lassign [centre $reset] x_r y_r
    set half [/ [rule wire] 2.0]

    # drain link
    set n_drain [lindex [contacts $n_device] end]
    set p_drain [lindex [contacts $p_device] end]
    rect m1 [- [min $n_drain $p_drain] $half] [+ $y_n [dimension $n_device half_height]] \
        [+ [max $n_drain $p_drain] $half] [- $y_p [dimension $p_device half_height]]

    # gate link, contacted at the source side of each gate row
    set n_source [lindex [contacts $n_device] 0]
    set p_source [lindex [contacts $p_device] 0]
    set y_low [gate_strip $n_device top $n_source]
    set y_high [gate_strip $p_device bottom $p_source]
    mcon $n_source $y_low vert
    mcon $p_source $y_high vert
    set edge [+ [/ [rule contact] 2.0] 0.03]
    rect m1 [- [min $n_source $p_source] $half] [- $y_low $edge] \
        [+ [max $n_source $p_source] $half] [+ $y_high $edge]

    # reset drain to latch drain
    set r_drain [lindex [contacts $reset] 0]
    set y_strap [+ [dict get $plan p_bottom] [/ [min [dimension $p_device finger] [dimension $reset finger]] 2.0]]
    horizontal m1 $p_drain $r_drain $y_strap

    # sources to vdd
    set y_rail [dict get $plan n_tap]
    vertical m1 $p_source [+ $y_p [dimension $p_device half_height]] $y_rail
    set r_source [lindex [contacts $reset] end]
    vertical m1 $r_source [+ $y_r [dimension $reset half_height]] $y_rail
    return [list [/ [+ $n_drain $p_drain] 2.0] [/ [+ $n_source $p_source] 2.0]]
}

# cross-coupling: each drain link to the opposite gate link on met2
proc ::comparator::route_cross {left right plan} {
    lassign $left left_drain left_gate
    lassign $right right_drain right_gate
    lassign [dict get $plan tracks] low high
    foreach {from to y} [list $left_drain $right_gate $low $right_drain $left_gate $high] {
        via1 $from $y
        via1 $to $y
        horizontal m2 $from $to $y 0.26
    }
    return [list $left_drain $low $right_drain $high]
}

proc ::comparator::pin {name layer x y} {
    centred_box $x $y 0.1 0.1
    label $name c $layer
    port make
}

proc ::comparator::label_ports {plan inputs outputs clock_bottom} {
    set wanted [searchsizer::topology::ports]
    lassign $inputs left right
    lassign $outputs left_drain low right_drain high
    set side [dict get $plan ring_side]
    set places [dict create \
        [net Mtail g] [list metal3 0 [+ $clock_bottom 0.15]] \
        [net M1 g] [list metal1 [+ [lindex $left 0] 0.15] [lindex $left 1]] \
        [net M2 g] [list metal1 [- [lindex $right 0] 0.15] [lindex $right 1]] \
        [net M3 d] [list metal2 $left_drain $low] \
        [net M4 d] [list metal2 $right_drain $high] \
        [net M5 s] [list metal1 0 [dict get $plan n_tap]] \
        [net Mtail s] [list metal1 [- $side] 0]]
    foreach name $wanted {
        if {![dict exists $places $name]} {
            error "layout: no place to label port $name"
        }
        pin $name {*}[dict get $places $name]
    }
}

proc ::comparator::build {path} {
    variable cell
    variable devices
    set sizes [load_sizes $path]
    set cell [dict get $sizes cell]
    if {[catch {check_floorplan $sizes} message]} {
        puts stderr $message
        exit 1
    }

    # devices from the kit's generators, one cell each
    set devices [dict create]
    dict for {name device} [dict get $sizes devices] {
        dict set devices $name geometry [geometry $device]
        dict set devices $name cell [draw_device $name $device]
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
proc ::comparator::write {cell} {
    variable devices
    file mkdir build/layout
    set home [pwd]
    cd build/layout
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
# any fault stops the run with a failing status, before anything is written
if {[catch {comparator::write [comparator::build $sizes_path]} message]} {
    puts stderr $message
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
