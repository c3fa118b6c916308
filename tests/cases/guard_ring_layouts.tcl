set top ring
set ring_width 0.5

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a cross of diffusion and poly, lower left corner at the origin, asymmetric
# so that a turned or mirrored instance differs from the plain one
proc device {name {length 1}} {
    cellname create $name
    load $name
    rect ndiff 0 0.25 $length 0.75
    rect poly 0.3 0 0.45 1
    save $name
}

# the cell's lower left corner, after the orientation, goes to x y
proc place {name x y {orientation {}}} {
    box values ${x}um ${y}um ${x}um ${y}um
    if {$orientation eq ""} {
        getcell $name
    } else {
        getcell $name $orientation
    }
}

# four bars that abut; a gap leaves an opening of that size in the middle of
# the right bar
proc ring {x1 y1 x2 y2 {gap 0} {top_layer psd}} {
    set w $::ring_width
    rect psd $x1 $y1 $x2 [expr {$y1 + $w}]
    rect $top_layer $x1 [expr {$y2 - $w}] $x2 $y2
    rect psd $x1 [expr {$y1 + $w}] [expr {$x1 + $w}] [expr {$y2 - $w}]
    if {$gap > 0} {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect psd [expr {$x2 - $w}] [expr {$y1 + $w}] $x2 [expr {$middle - $gap / 2.0}]
        rect psd [expr {$x2 - $w}] [expr {$middle + $gap / 2.0}] $x2 [expr {$y2 - $w}]
    } else {
        rect psd [expr {$x2 - $w}] [expr {$y1 + $w}] $x2 [expr {$y2 - $w}]
    }
}

proc start {} {
    cellname create $::top
    load $::top
}

# M1 in two cells of its own, M2, and outside the ring M10 and a dummy
proc pair {gap} {
    foreach name {M1_0 M1_1 M2 M10 dummy} {
        device ${::top}_$name
    }
    start
    place ${::top}_M1_0 0 0
    place ${::top}_M1_1 1.5 0
    place ${::top}_M2 3 0
    place ${::top}_M10 8 0
    place ${::top}_dummy 8 2
    ring -1.5 -1.5 5.5 2.5 $gap psc
}

proc case_closed {} {
    pair 0
}

proc case_gap {} {
    pair 0.3
}

proc case_none {} {
    device ${::top}_M1
    device ${::top}_M2
    start
    place ${::top}_M1 0 0
    place ${::top}_M2 2 0
}

proc case_only_m10 {} {
    device ${::top}_M10
    start
    place ${::top}_M10 0 0
    ring -1.5 -1.5 2.5 2.5
}

# the bottom and left bars, and the top and right ones, meet only at the
# corners lower right and upper left
proc case_corner {} {
    device ${::top}_M1
    device ${::top}_M2
    start
    place ${::top}_M1 0 0
    place ${::top}_M2 2 0
    rect psd -1.5 -1.5 4.5 -1
    rect psd -1.5 -1 -1 2
    rect psd -1 2 5 2.5
    rect psd 4.5 -1 5 2
}

proc case_outside {} {
    device ${::top}_M1
    device ${::top}_M2
    start
    place ${::top}_M1 0 0
    place ${::top}_M2 4 0
    ring -1.5 -1.5 2.5 2.5
}

# Devices 3 um long, turned upright or mirrored, in rings 0.25 um clear of
# them: an unturned or unmirrored box would reach across the ring.
proc case_turned {} {
    device ${::top}_M1 3
    device ${::top}_M2 3
    start
    place ${::top}_M1 0 0 90
    place ${::top}_M2 1.5 0 270h
    ring -0.75 -0.75 3.25 3.75
}

proc case_mirrored {} {
    device ${::top}_M1 3
    start
    place ${::top}_M1 0 0 h
    ring -0.75 -0.75 3.75 1.75
}

proc case_turned_across {} {
    device ${::top}_M1 3
    start
    place ${::top}_M1 0 0 90
    ring -0.75 -0.75 3.75 1.75
}

proc case_overlap {} {
    device ${::top}_M1
    start
    place ${::top}_M1 0 0
    ring -1.5 -1.5 2.5 2.5
    rect psd 0.8 0.8 1.2 1.2
}

proc case_array {} {
    device ${::top}_M1
    start
    place ${::top}_M1 0 0 90
    array 3 1
    ring -1.5 -1.5 5.5 2.5
}

proc case_array_across {} {
    device ${::top}_M1
    start
    place ${::top}_M1 0 0 90
    array 3 1
    ring -1.5 -1.5 2.5 2.5
}

# M1, M2 and the cells named inside in a row within an inner ring with a gap
# of that size, none for no inner ring; the cells named outside in a row
# below it, and the block's ring round everything
proc block {inside outside {gap 0}} {
    foreach name [concat M1 M2 $inside $outside] {
        device ${::top}_$name
    }
    start
    set x 0
    foreach name [concat M1 M2 $inside] {
        place ${::top}_$name $x 0
        incr x 2
    }
    set right [expr {$x + 0.5}]
    set x 0
    foreach name $outside {
        place ${::top}_$name $x -4
        incr x 2
    }
    if {$gap ne "none"} {
        ring -1.5 -1.5 $right 2.5 $gap
    }
    ring -3 -6 [expr {max($right, $x) + 1.5}] 4
}

proc case_block {} {
    block {} Mtail1
}

proc case_block_only {} {
    block {} Mtail1 none
}

proc case_block_gap {} {
    block {} Mtail1 0.3
}

proc case_block_dummy {} {
    block dummy_0 Mtail1
}

proc case_block_plain_dummy {} {
    block dummy Mtail1
}

proc case_block_dummy2 {} {
    block dummy2 Mtail1
}

proc case_block_tail {} {
    block Mtail1 {}
}

proc case_block_m10 {} {
    block M10 Mtail1
}

if {[catch {
    cd $env(FOLDER)
    case_$env(CASE)
    save $top
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
