# Magic script of the series_p test case: M5 of tests/cases/layout_series_p.tcl
# (pfet_01v8_lvt, l 0.5 um) and its series partner M5s, each a cell of the
# kit's generator with the parameters that layout/comparator.tcl gives M5 (no
# guard ring, gate contacts on the bottom row on li), placed side by side and
# joined on met1 at the middle node mid. The layout script refuses series_p, so
# this is the pair as that script draws a device, one generator cell each.
# series1 has one finger of 1.5 um in each device, series2 two of 1.5 um, with
# the drain on diffusion 1 as topology::drain_parity has it. Run in a scratch
# folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract_series_p.tcl
# It writes series1.spice and series2.spice there, flat, with the nets named.

proc device {name w nf} {
    set parameters [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults]
    dict set parameters w [expr {$w / $nf}]
    dict set parameters l 0.5
    dict set parameters nf $nf
    dict set parameters guard 0
    dict set parameters topc 0
    dict set parameters botc 1
    dict set parameters viagate 0
    cellname create $name
    load $name
    sky130::sky130_fd_pr__pfet_01v8_lvt_draw $parameters
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc net_label {text layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $text FreeSans 0.1 0 0 0 c $layer
}

# The generator centres a device on its channel, with contact columns at
# (j - nf / 2) times the pitch of l + 0.29 um. The second device sits dx to the
# right. A column of the first device is outn on odd diffusions and mid on even
# ones; a column of the second is mid on odd diffusions and vdd on even ones.
proc pair {top nf dx} {
    device ${top}_a [expr {1.5 * $nf}] $nf
    device ${top}_b [expr {1.5 * $nf}] $nf
    cellname create $top
    load $top
    box values 0 0 0 0
    getcell ${top}_a child 0 0 parent 0 0
    box values 0 0 0 0
    getcell ${top}_b child 0 0 parent ${dx}um 0
    set pitch [expr {0.5 + 0.29}]
    set mid {}
    set outn {}
    set vdd {}
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {($j - $nf / 2.0) * $pitch}]
        if {$j % 2 == 1} {
            lappend outn $x
            lappend mid [expr {$x + $dx}]
        } else {
            lappend mid $x
            lappend vdd [expr {$x + $dx}]
        }
    }

    # mid: a met1 bar above the row, with a riser from each of its columns
    set xs [lsort -real $mid]
    rect metal1 [expr {[lindex $xs 0] - 0.115}] 1.1 [expr {[lindex $xs end] + 0.115}] 1.33
    foreach x $mid {
        rect metal1 [expr {$x - 0.115}] 0.9 [expr {$x + 0.115}] 1.1
    }

    # vdd: a met1 bar below the row
    set xs [lsort -real $vdd]
    rect metal1 [expr {[lindex $xs 0] - 0.115}] -0.9 [expr {[lindex $xs end] + 0.115}] -0.67
    foreach x $vdd {
        rect metal1 [expr {$x - 0.115}] -0.67 [expr {$x + 0.115}] -0.55
    }

    # outn: one column, given a patch of met1 in this cell to carry its label
    foreach x $outn {
        rect metal1 [expr {$x - 0.1}] 0.1 [expr {$x + 0.1}] 0.3
    }

    # both gates joined on li along their bottom contact row
    rect locali -0.25 -0.975 [expr {$dx + 0.25}] -0.805

    net_label mid metal1 [lindex $mid 0] 1.2
    net_label vdd metal1 [lindex $vdd 0] -0.8
    net_label outn metal1 [lindex $outn 0] 0.2
    net_label outp locali 0 -0.9
    save $top
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice $top
}

pair series1 1 3.0
pair series2 2 4.5
quit -noprompt
