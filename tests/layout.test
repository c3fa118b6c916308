package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Runs the layout script on a sizes file into a fresh folder of its own and
# returns the exit status, whether the message matches pattern, and whether no
# layout was written there.
proc run_layout {sizes pattern} {
    set root [testhelpers::root]
    set folder [file join $root build tests layout [file rootname [file tail $sizes]]]
    file delete -force $folder
    set gds [file join $folder comparator_conventional.gds]
    set status [catch {
        exec env SIZES=$sizes LAYOUT_DIR=$folder magic -dnull -noconsole \
            -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
            [file join $root layout comparator.tcl] < /dev/null 2>@1
    } message]
    set none [expr {![file exists $gds] || [file size $gds] == 0}]
    return [list $status [string match $pattern $message] $none]
}

test layout-1.1 {the layout script stops on a missing sizes file and writes no layout} -body {
    run_layout tests/cases/no_such_sizes.tcl {*sizes: *file not found*}
} -result {1 1 1}

test layout-1.2 {the layout script stops on a garbled sizes file and writes no layout} -body {
    run_layout tests/cases/sizes_garbled.tcl {*sizes: *not a dict*}
} -result {1 1 1}

test layout-1.3 {the layout script refuses p devices in series} -body {
    run_layout tests/cases/layout_series_p.tcl {*layout: the form with series_p 1 is not drawn*}
} -result {1 1 1}

test layout-1.4 {the layout script refuses the reset of x and y} -body {
    run_layout tests/cases/layout_reset_xy.tcl {*layout: the form with reset_xy 1 is not drawn*}
} -result {1 1 1}

test layout-1.5 {the layout script refuses an odd finger count in Mtail} -body {
    run_layout tests/cases/layout_tail_three.tcl {*layout: Mtail has nf 3*}
} -result {1 1 1}

test layout-2.1 {the layout script draws two fingers in each latch and reset device} -body {
    run_layout tests/cases/layout_two_fingers.tcl *
} -result {0 1 0}

test layout-2.2 {the layout script draws three fingers in each latch and reset device} -body {
    run_layout tests/cases/layout_three_fingers.tcl *
} -result {0 1 0}

test layout-2.3 {the layout script draws fingers whose halves are off the grid} -body {
    run_layout tests/cases/layout_half_grid.tcl *
} -result {0 1 0}

test layout-2.4 {the layout script draws M3 and M4 wider than the p devices above them} -body {
    run_layout tests/cases/layout_wide_latch.tcl *
} -result {0 1 0}

cleanupTests
