namespace eval ::guard_ring {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    variable tap_layers {psubdiff psubdiffcont}

    # grid of the compressed coordinates: cell i,j lies between xs(i), xs(i+1)
    # and ys(j), ys(j+1); covered(i,j) is set where tap covers the cell, and
    # reached(i,j) where the last flood went
    variable xs
    variable ys
    variable covered
    variable reached
}

proc ::guard_ring::setting {name} {
    global env
    if {![info exists env($name)] || [string trim $env($name)] eq ""} {
        error "no $name given"
    }
    return [string trim $env($name)]
}

proc ::guard_ring::file_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# Magic's load of a missing or foreign file makes an empty cell without an
# error, so the file is looked at here first
proc ::guard_ring::layout_lines {path} {
    if {[file extension $path] ne ".mag"} {
        error "cannot read layout $path: not a .mag file"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read layout $path"
    }
    set lines [file_lines $path]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "cannot read layout $path: not a Magic layout"
    }
    return $lines
}

proc ::guard_ring::integers {words count} {
    if {[llength $words] != $count} {
        return 0
    }
    foreach word $words {
        if {![string is entier -strict $word]} {
            return 0
        }
    }
    return 1
}

# lambda per file unit as a fraction, from the magscale line
proc ::guard_ring::scale {path lines} {
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "magscale"} continue
        if {![integers [lrange $words 1 end] 2] || [lindex $words 1] <= 0 || [lindex $words 2] <= 0} {
            error "cannot read layout $path: $line"
        }
        return [lrange $words 1 2]
    }
    return {1 1}
}

# an array spans its elements in the child's coordinates, as in Magic's DBComputeUseBbox
proc ::guard_ring::array_box {box array} {
    lassign $box x1 y1 x2 y2
    if {[llength $array] == 0} {
        return $box
    }
    lassign $array xlo xhi xsep ylo yhi ysep
    set dx [abs [* $xsep [- $xhi $xlo]]]
    set dy [abs [* $ysep [- $yhi $ylo]]]
    if {$xsep < 0} {
        set x1 [- $x1 $dx]
    } else {
        set x2 [+ $x2 $dx]
    }
    if {$ysep < 0} {
        set y1 [- $y1 $dy]
    } else {
        set y2 [+ $y2 $dy]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc ::guard_ring::transformed {transform box} {
    lassign $transform a b c d e f
    lassign $box x1 y1 x2 y2
    set xs {}
    set ys {}
    foreach {x y} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        lappend xs [+ [* $a $x] [* $b $y] $c]
        lappend ys [+ [* $d $x] [* $e $y] $f]
    }
    return [list [min {*}$xs] [min {*}$ys] [max {*}$xs] [max {*}$ys]]
}

# The use entries of the top cell: use, array if any, timestamp, transform, box.
# Returns a list of dicts with the instance id, its cell and its box in the
# top cell's file units.
proc ::guard_ring::instances {path lines} {
    set instances {}
    set entry {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        set values [lrange $words 1 end]
        if {$key eq "use"} {
            if {[dict size $entry] > 0} {
                error "cannot read layout $path: use entry of [dict get $entry id] has no box"
            }
            if {[llength $values] < 2} {
                error "cannot read layout $path: $line"
            }
            # a locked instance has its id written with a leading *
            set entry [dict create cell [lindex $values 0] id [string trimleft [lindex $values 1] *] array {}]
        } elseif {[dict size $entry] == 0} {
            continue
        } elseif {$key eq "timestamp" && [integers $values 1]} {
            continue
        } elseif {$key in {array transform} && [integers $values 6]} {
            dict set entry $key $values
        } elseif {$key eq "box" && [integers $values 4] && [dict exists $entry transform]} {
            set box [transformed [dict get $entry transform] [array_box $values [dict get $entry array]]]
            lappend instances [dict create id [dict get $entry id] cell [dict get $entry cell] box $box]
            set entry {}
        } else {
            error "cannot read layout $path: use entry of [dict get $entry id] has the line '$line'"
        }
    }
    if {[dict size $entry] > 0} {
        error "cannot read layout $path: use entry of [dict get $entry id] has no box"
    }
    return $instances
}

proc ::guard_ring::device_of {cell top devices} {
    foreach device $devices {
        set name ${top}_$device
        if {$cell eq $name || [string first ${name}_ $cell] == 0} {
            return $device
        }
    }
    return ""
}

proc ::guard_ring::dummy {cell top} {
    return [expr {$cell eq "${top}_dummy" || [string first ${top}_dummy_ $cell] == 0}]
}

# Every named device must be there: a device left out of the layout is not
# a device inside the ring.
proc ::guard_ring::input_devices {path instances top devices} {
    set inputs {}
    set found {}
    foreach instance $instances {
        set device [device_of [dict get $instance cell] $top $devices]
        if {$device ne ""} {
            lappend inputs $instance
            lappend found $device
        }
    }
    foreach device $devices {
        if {$device ni $found} {
            error "no input device $device in $top"
        }
    }
    foreach cell [lsort -unique [lmap instance $inputs {dict get $instance cell}]] {
        set cell_path [file join [file dirname $path] $cell.mag]
        if {![file isfile $cell_path] || ![file readable $cell_path]} {
            error "cannot read layout $path: no readable $cell_path"
        }
    }
    return $inputs
}

# the flattened copy goes to a folder of this run's own
proc ::guard_ring::scratch_folder {} {
    global env
    set base /tmp
    if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
        set base $env(TMPDIR)
    }
    set folder [file join $base guard_ring-[pid]]
    for {set n 1} {[file exists $folder]} {incr n} {
        set folder [file join $base guard_ring-[pid]-$n]
    }
    file mkdir $folder
    return $folder
}

# saved from inside the folder, as a path given to save would end up in the cell name
proc ::guard_ring::flat_copy {path folder} {
    set top [file rootname [file tail $path]]
    set flat ${top}_guard_ring_flat
    load [file rootname $path]
    flatten -nolabels $flat
    load $flat
    set home [pwd]
    cd $folder
    try {
        save $flat
    } finally {
        cd $home
    }
    set flat_path [file join $folder $flat.mag]
    if {![file isfile $flat_path]} {
        error "cannot read layout $path: Magic wrote no flattened copy"
    }
    return $flat_path
}

proc ::guard_ring::painted {lines} {
    set layer ""
    set count 0
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {$layer ni {checkpaint labels properties end} && [regexp {^(rect|tri) } $line]} {
            incr count
        }
    }
    return $count
}

proc ::guard_ring::tap_rectangles {path lines} {
    variable tap_layers
    set layer ""
    set rectangles {}
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {$layer ni $tap_layers} continue
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "rect" || ![integers [lrange $words 1 end] 4]} {
            error "cannot read the flattened layout $path: $layer '$line'"
        }
        lappend rectangles [lrange $words 1 end]
    }
    return $rectangles
}

proc ::guard_ring::scaled {box factor} {
    return [lmap value $box {* $value $factor}]
}

proc ::guard_ring::index {edges value} {
    return [lsearch -exact -integer -sorted $edges $value]
}

proc ::guard_ring::cells {box} {
    variable xs
    variable ys
    lassign $box x1 y1 x2 y2
    set i2 [index $xs $x2]
    set j2 [index $ys $y2]
    set cells {}
    for {set i [index $xs $x1]} {$i < $i2} {incr i} {
        for {set j [index $ys $y1]} {$j < $j2} {incr j} {
            lappend cells $i,$j
        }
    }
    return $cells
}

# The edges of every rectangle and box, and one more on each side beyond
# them all, so that the outermost cells are clear of tap and reached only
# through a gap.
proc ::guard_ring::build_grid {rectangles boxes} {
    variable xs
    variable ys
    variable covered
    set x_edges {}
    set y_edges {}
    foreach box [concat $rectangles $boxes] {
        lassign $box x1 y1 x2 y2
        lappend x_edges $x1 $x2
        lappend y_edges $y1 $y2
    }
    set xs [lsort -integer -unique $x_edges]
    set ys [lsort -integer -unique $y_edges]
    set xs [list [- [lindex $xs 0] 1] {*}$xs [+ [lindex $xs end] 1]]
    set ys [list [- [lindex $ys 0] 1] {*}$ys [+ [lindex $ys end] 1]]

    array unset covered
    foreach rectangle $rectangles {
        foreach cell [cells $rectangle] {
            set covered($cell) 1
        }
    }
}

proc ::guard_ring::overlaps_tap {box} {
    variable covered
    foreach cell [cells $box] {
        if {[info exists covered($cell)]} {
            return 1
        }
    }
    return 0
}

# The flood takes diagonal steps too, so that two tap pieces that touch only
# at a corner leave a way out: a diffusion ring must be joined along an edge.
proc ::guard_ring::enclosed {box} {
    variable xs
    variable ys
    variable covered
    variable reached
    set last_i [- [llength $xs] 2]
    set last_j [- [llength $ys] 2]
    array unset reached
    set queue [cells $box]
    foreach cell $queue {
        set reached($cell) 1
    }
    for {set k 0} {$k < [llength $queue]} {incr k} {
        lassign [split [lindex $queue $k] ,] i j
        if {$i == 0 || $j == 0 || $i == $last_i || $j == $last_j} {
            return 0
        }
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set next [+ $i $di],[+ $j $dj]
            if {[info exists covered($next)] || [info exists reached($next)]} continue
            set reached($next) 1
            lappend queue $next
        }
    }
    return 1
}

# the first instance by name whose box holds a cell of the last flood
proc ::guard_ring::sharing {others} {
    variable reached
    foreach id [lsort -dictionary [dict keys $others]] {
        foreach cell [cells [dict get $others $id]] {
            if {[info exists reached($cell)]} {
                return $id
            }
        }
    }
    return ""
}

proc ::guard_ring::check {path devices} {
    set lines [layout_lines $path]
    set top [file rootname [file tail $path]]
    set instances [instances $path $lines]

    # flattened copy
    set folder [scratch_folder]
    try {
        set flat_lines [file_lines [flat_copy $path $folder]]
    } finally {
        file delete -force $folder
    }
    if {[painted $flat_lines] == 0} {
        error "cannot read layout $path: Magic loaded nothing from it"
    }
    set inputs [input_devices $path $instances $top [regexp -all -inline {\S+} $devices]]

    # Both files in units of lambda / (d1 d2), from magscale n1 d1 of the top
    # cell and n2 d2 of the copy, in case Magic rescaled the copy on loading.
    lassign [scale $path $lines] n1 d1
    lassign [scale $folder $flat_lines] n2 d2
    set rectangles [lmap rectangle [tap_rectangles $folder $flat_lines] {scaled $rectangle [* $n2 $d1]}]
    set boxes [dict create]
    foreach instance $inputs {
        dict set boxes [dict get $instance id] [scaled [dict get $instance box] [* $n1 $d2]]
    }
    set others [dict create]
    foreach instance $instances {
        set id [dict get $instance id]
        if {[dict exists $boxes $id] || [dummy [dict get $instance cell] $top]} continue
        dict set others $id [scaled [dict get $instance box] [* $n1 $d2]]
    }

    # flood from each device
    build_grid $rectangles [concat [dict values $boxes] [dict values $others]]
    set ids [lsort -dictionary [dict keys $boxes]]
    foreach id $ids {
        if {[overlaps_tap [dict get $boxes $id]]} {
            error "tap overlaps $id"
        }
        if {![enclosed [dict get $boxes $id]]} {
            error "open around $id"
        }
    }

    # A ring shared with the rest of the block, such as the block's own ring,
    # is not a guard ring. The rings are all known closed first, so that an
    # open one fails as open and not as shared.
    foreach id $ids {
        enclosed [dict get $boxes $id]
        set other [sharing $others]
        if {$other ne ""} {
            error "$other shares the ring of $id"
        }
    }
    set count [llength $inputs]
    return "closed around $count input [expr {$count == 1 ? "device" : "devices"}] of $top"
}

# Magic ends a failed script with status 0, so every fault is caught here and
# ends the run with status 1
if {[catch {guard_ring::check [guard_ring::setting LAYOUT] [guard_ring::setting DEVICES]} message]} {
    puts "guard ring: $message"
    exit 1
}
puts "guard ring: $message"
exit 0
