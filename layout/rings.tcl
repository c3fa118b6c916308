namespace eval ::comparator {}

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

# met1 rail on a tap bar, contacted along its length
proc ::comparator::rail {x1 x2 y} {
    set half [/ [rule contact] 2.0]
    rect mcon [+ $x1 $half] [- $y $half] [- $x2 $half] [+ $y $half]
    rect m1 $x1 [- $y [/ [rule rail] 2.0]] $x2 [+ $y [/ [rule rail] 2.0]]
}

# closed ring of substrate tap through the centres x1 y1 and x2 y2 of its bars
proc ::comparator::tap_ring {x1 y1 x2 y2} {
    set gap [* 2 [rule contact]]
    tap_bar psd psc $x1 $y1 $x2 $y1
    tap_bar psd psc $x1 $y2 $x2 $y2
    foreach x [list $x1 $x2] {
        tap_bar psd psc $x $y1 $x $y2 [list [+ $y1 $gap] [- $y2 $gap]]
    }
}
