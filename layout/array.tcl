namespace eval ::comparator::array {
    namespace path {::comparator ::tcl::mathop ::tcl::mathfunc}

    # A unit's gate contact lies on met1 between the vias of its source and
    # drain, which leave it no room below this length in um.
    variable shortest 0.64
}

# The input pair as one row of single-finger units, ABBA repeated, with a
# dummy at each end. Each unit has a diffusion of its own, so each device's
# drains and sources have the same area and the same neighbours as the
# other's. Returns the unit devices by name: the fingers of a device are
# DEVICE_0, DEVICE_1 and so on from the left, the dummies dummy_0 and dummy_1.
proc ::comparator::array::units {sizes a b} {
    set first [dict get $sizes devices $a]
    set second [dict get $sizes devices $b]
    foreach key {model w l nf} {
        if {[dict get $first $key] != [dict get $second $key]} {
            error "layout: $a and $b differ in $key, the common-centroid array needs equal devices"
        }
    }
    variable shortest
    if {[dict get $first l] < $shortest} {
        error "layout: $a has l [dict get $first l], the input array needs at least $shortest"
    }
    set nf [dict get $first nf]
    if {$nf % 2 != 0} {
        error "layout: $a has nf $nf, the ABBA array needs an even count"
    }
    set unit [dict create model [dict get $first model] w [/ [double [dict get $first w]] $nf] \
        l [dict get $first l] nf 1]
    set result [dict create dummy_0 $unit]
    set count [dict create $a 0 $b 0]
    foreach name [order $a $b $nf] {
        dict set result ${name}_[dict get $count $name] $unit
        dict incr count $name
    }
    dict set result dummy_1 $unit
    return $result
}

# device names of the units from left to right, without the dummies
proc ::comparator::array::order {a b nf} {
    set result {}
    for {set i 0} {$i < $nf / 2} {incr i} {
        lappend result $a $b $b $a
    }
    return $result
}

# unit names from left to right, with the dummies
proc ::comparator::array::row {a b nf} {
    set result {dummy_0}
    set count [dict create $a 0 $b 0]
    foreach name [order $a $b $nf] {
        lappend result ${name}_[dict get $count $name]
        dict incr count $name
    }
    lappend result dummy_1
    return $result
}

# Units side by side at the diffusion spacing, standing on y_bottom and
# centred on x = 0, the left half as drawn and the right half mirrored;
# returns the row's half width. The units pair off from the left, each A
# with the B beside it, and the two drains of a pair face each other, so
# that fn and fp each have the other's drain beside them and a source on
# their far side.
proc ::comparator::array::place_row {names y_bottom} {
    variable ::comparator::devices
    set half_width [dimension [lindex $names 0] half_width]
    set pitch [+ [* 2 $half_width] [rule unit_space]]
    set count [llength $names]
    for {set i 0} {$i < $count} {incr i} {
        set name [lindex $names $i]
        set x [* [- $i [/ [- $count 1] 2.0]] $pitch]
        set side [expr {$x < 0 ? 1 : -1}]
        place $name $x [+ $y_bottom [dimension $name half_height]] $side

        # drain to the right for the first unit of a pair, which is diffusion 0
        # turned inwards on the left half and outwards on the right
        set first [expr {($i - 1) % 2 == 0}]
        dict set devices $name flip [expr {$first == ($side > 0)}]
    }
    return [+ [* [/ [- $count 1] 2.0] $pitch] $half_width]
}

# Gates on the tracks below the row, sources to the tail bar on the gate
# row, drains to the bars across the row. Each unit's gate
# contact row is below it. The bars run out to x_left and x_right.
proc ::comparator::array::route {names plan} {
    set y_pad [dict get $plan pad_row]
    set half [/ [rule wire] 2.0]
    set sources {}
    foreach name $names {
        if {[string match dummy_* $name]} continue
        set bottom [bottom_edge $name]

        # gate down to its input track
        set x_gate [lindex [gate $name] 0]
        gate_strip $name bottom
        mcon $x_gate $y_pad
        set y_track [dict get $plan track,[net $name g]]
        vertical m1 $x_gate $y_track $y_pad
        via1 $x_gate $y_track

        # sources down to the tail bar
        foreach x [terminal $name s] {
            vertical m1 $x $y_pad $bottom
            lappend sources $x
        }

        # drains onto their bar
        set y_bar [dict get $plan bar,[net $name d]]
        foreach x [terminal $name d] {
            via1 $x $y_bar
        }
    }

    # The two middle sources face each other across the centre line, too
    # close for a via each; they are joined under the row and take the
    # tail's one via on the centre line.
    set inner [lsort -real -command {apply {{a b} {expr {abs($a) < abs($b) ? -1 : 1}}}} $sources]
    lassign [lrange $inner 0 1] x1 x2
    set bottom [bottom_edge [lindex $names 1]]
    rect m1 [- [min $x1 $x2] $half] [- $y_pad $half] [+ [max $x1 $x2] $half] $bottom
    foreach x [lrange $inner 2 end] {
        via1 $x $y_pad
    }
    horizontal m2 [- [min {*}$sources] $half] [+ [max {*}$sources] $half] $y_pad [rule track]
    return $sources
}

# A dummy's gate, source and drain tied together on li and out to the
# guard ring's side bar at x_ring.
proc ::comparator::array::tie_dummy {name y_pad x_ring} {
    set xs [contacts $name]
    set half [/ [rule contact] 2.0]
    set bottom [bottom_edge $name]
    gate_strip $name bottom
    rect li [- [min {*}$xs] $half] [- $y_pad $half] [+ [max {*}$xs] $half] [+ $bottom [rule li_end]]
    horizontal li [lindex $xs 0] $x_ring $y_pad [rule contact]
}

# The rows from the block's bottom bar to the top bar of the input ring: the
# tail named tail on the centre line, the ring, the input tracks, the array
# and its drain bars. The units stand on one line, so their gate rows are in
# line whatever their widths. The drain bars cross the middle of the lowest
# unit, far from the tail bar below and the bar above, either of which would
# couple more to the nearer bar. Returns the plan with these rows added.
proc ::comparator::array::plan_rows {plan tail} {
    variable ::comparator::devices
    set tap_half [/ [rule tap] 2.0]

    # tail over the bottom bar
    set clock_pad [max [+ [/ [rule rail] 2.0] [rule m1_space] [/ [rule via_pad] 2.0]] \
        [+ $tap_half [rule contact_tap_space] [/ [rule contact] 2.0]]]
    dict set plan $tail [+ $clock_pad [dimension $tail pad]]
    set tail_top [+ [dict get $plan $tail] [dimension $tail half_height]]

    # input ring and its tracks
    set y_ring [+ $tail_top [rule tap_clearance] $tap_half]
    dict set plan ring_bottom $y_ring
    set y_inn [+ $y_ring $tap_half [rule tap_clearance] [/ [rule track] 2.0]]
    set y_inp [+ $y_inn [rule track_pitch]]
    dict set plan track,[net M2 g] $y_inn
    dict set plan track,[net M1 g] $y_inp
    set y_pad [+ $y_inp [rule track_pitch]]
    dict set plan pad_row $y_pad

    # array and drain bars
    set array_bottom [+ $y_pad [dict get $::comparator::pad_offset n]]
    dict set plan array $array_bottom
    set units [concat [dict keys $devices M1_*] [dict keys $devices M2_*]]
    set lowest [dimension M1_0 half_height]
    set highest 0
    foreach name $units {
        set lowest [min $lowest [dimension $name half_height]]
        set highest [max $highest [dimension $name half_height]]
    }
    dict set plan bar,[net M2 d] [- [+ $array_bottom $lowest] [/ [rule drain_bar_gap] 2.0]]
    dict set plan bar,[net M1 d] [+ $array_bottom $lowest [/ [rule drain_bar_gap] 2.0]]
    set array_top [+ $array_bottom [* 2 $highest]]
    dict set plan ring_top [+ $array_top [max [rule tap_clearance] \
        [+ [dict get $sky130::ruleset gate_extension] [rule poly_tap_space]]] $tap_half]
    return $plan
}

# The input ring's and the block's sides round the placed array, whose half
# width is array_half, the rows above it, whose half width is rows_half, and
# the n-well; the block's top over the well. Draws a closed ring of
# substrate tap round the input array, with its top bar run out to the
# block's sides, and the block's ring round everything. Returns the plan
# with the sides added, and the x of the input ports beyond the block.
proc ::comparator::array::rings {plan array_half rows_half well_right well_top} {
    set tap_half [/ [rule tap] 2.0]
    set x_input [+ $array_half [rule tap_clearance] $tap_half]
    dict set plan input_side $x_input
    set x_block [+ [max [+ $x_input $tap_half [rule tap_clearance]] \
        [+ $rows_half [rule tap_clearance]] [+ $well_right [rule tap_clearance]]] $tap_half]
    dict set plan block_side $x_block
    dict set plan block_top [+ $well_top [rule tap_clearance] $tap_half]
    dict set plan input_edge [+ $x_block $tap_half [rule port_overhang]]
    set y_bottom [dict get $plan ring_bottom]
    set y_top [dict get $plan ring_top]
    set gap [* 2 [rule contact]]

    # input ring
    tap_bar psd psc [- $x_input] $y_bottom $x_input $y_bottom
    tap_bar psd psc [- $x_block] $y_top $x_block $y_top
    foreach x [list [- $x_input] $x_input] {
        tap_bar psd psc $x $y_bottom $x $y_top [list [+ $y_bottom $gap] [- $y_top $gap]]
    }

    # block ring
    tap_ring [- $x_block] 0 $x_block [dict get $plan block_top]
    rail [- $x_block] $x_block 0
    return $plan
}

# The array's gates, sources and drains routed, the dummies tied to the
# sides of the input ring, and the input tracks run out to the block's
# sides. Returns the units of the input pair, without the dummies.
proc ::comparator::array::draw {row plan} {
    route $row $plan
    set x_input [dict get $plan input_side]
    foreach name {dummy_0 dummy_1} side {-1 1} {
        tie_dummy $name [dict get $plan pad_row] [* $side $x_input]
    }

    # input tracks
    set units [lrange $row 1 end-1]
    set x_edge [dict get $plan input_edge]
    foreach name $units {
        lappend gates([table_name $name]) [lindex [gate $name] 0]
    }
    horizontal m2 [- $x_edge] [max {*}$gates(M1)] [dict get $plan track,[net M1 g]] [rule track]
    horizontal m2 [min {*}$gates(M2)] $x_edge [dict get $plan track,[net M2 g]] [rule track]
    return $units
}

# the largest distance of a drain of the units from the centre line
proc ::comparator::array::drain_reach {units} {
    set reach 0
    foreach name $units {
        foreach x [terminal $name d] {
            set reach [max $reach [abs $x]]
        }
    }
    return $reach
}
