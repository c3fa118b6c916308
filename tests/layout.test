package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Runs the layout script on a sizes file into a fresh folder of its own and
# returns the exit status, whether the message matches pattern, and whether no
# layout was written there.
proc run_layout {sizes pattern {cell comparator_conventional}} {
    set root [testhelpers::root]
    set folder [file join $root build tests layout [file rootname [file tail $sizes]]]
    file delete -force $folder
    set gds [file join $folder $cell.gds]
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

test layout-1.6 {the layout script refuses input devices too short for the array's gate contacts} -body {
    run_layout tests/cases/layout_conventional_short_input.tcl {*layout: M1 has l 0.5, the input array needs at least 0.64*}
} -result {1 1 1}

test layout-1.7 {the layout script refuses an odd finger count in the conventional input pair} -body {
    run_layout tests/cases/layout_conventional_odd_pair.tcl {*layout: M1 has nf 3, the ABBA array needs an even count*}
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

# Draws a sizes file, writes the tool netlist of the same file beside it and
# runs signoff's lvs on the two; returns the layout's exit status and the
# verdict line of the lvs check.
proc layout_lvs {sizes cell} {
    set root [testhelpers::root]
    set case [file rootname [file tail $sizes]]
    lassign [run_layout $sizes * $cell] status
    if {$status != 0} {
        return [list $status {}]
    }
    set folder [file join $root build tests layout $case]
    exec tclsh [file join $root sizer searchsizer.tcl] netlist -sizes $sizes \
        -out [file join $folder $cell.spice]
    catch {exec signoff run tests/cases/layout_lvs.toml -D case=$case -D cell=$cell --only lvs 2>@1} output
    set verdict {}
    regexp -line {^(PASS|FAIL) +lvs\M.*$} $output verdict
    return [list $status [lindex $verdict 0]]
}

test layout-2.5 {the sized conventional latch, four fingers in each input device, matches its netlist} -body {
    layout_lvs sizes/conventional.tcl comparator_conventional
} -result {0 PASS}

test layout-2.6 {six fingers in each input device match their netlist} -body {
    layout_lvs tests/cases/layout_conventional_six_fingers.tcl comparator_conventional
} -result {0 PASS}

test layout-3.1 {the layout script draws the sized double-tail} -body {
    run_layout sizes/doubletail.tcl * comparator_doubletail
} -result {0 1 0}

test layout-3.2 {the layout script refuses the double-tail with p devices in series} -body {
    run_layout tests/cases/layout_doubletail_series_p.tcl {*layout: the form with series_p 1 is not drawn*} \
        comparator_doubletail
} -result {1 1 1}

test layout-3.3 {the layout script refuses the boosted first stage} -body {
    run_layout tests/cases/doubletail_boost.tcl {*layout: the form with boost 1 is not drawn*} \
        comparator_doubletail
} -result {1 1 1}

test layout-3.4 {the layout script refuses an odd finger count in the input pair} -body {
    run_layout tests/cases/layout_doubletail_odd_pair.tcl {*layout: M1 has nf 3, the ABBA array needs an even count*} \
        comparator_doubletail
} -result {1 1 1}

test layout-3.5 {the layout script refuses input devices of unequal width} -body {
    run_layout tests/cases/layout_doubletail_unequal_pair.tcl {*layout: M1 and M2 differ in w*} \
        comparator_doubletail
} -result {1 1 1}

test layout-3.6 {the layout script refuses latch devices of two fingers} -body {
    run_layout tests/cases/layout_doubletail_latch_fingers.tcl {*layout: M5 has nf 2*} \
        comparator_doubletail
} -result {1 1 1}

test layout-3.7 {four fingers in each input device and in Mtail1, drains on diffusions 0, 2 and 4, match their netlist} -body {
    layout_lvs tests/cases/layout_doubletail_four_fingers.tcl comparator_doubletail
} -result {0 PASS}

test layout-3.8 {the layout script refuses an odd finger count in Mtail1} -body {
    run_layout tests/cases/layout_doubletail_tail_three.tcl {*layout: Mtail1 has nf 3*} comparator_doubletail
} -result {1 1 1}

test layout-3.9 {the layout script refuses double-tail input devices shorter than the array's 0.64 um} -body {
    run_layout tests/cases/layout_doubletail_short_input.tcl {*layout: M1 has l 0.5, the input array needs at least 0.64*} \
        comparator_doubletail
} -result {1 1 1}

cleanupTests
