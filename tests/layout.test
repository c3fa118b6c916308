package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Runs the layout script on a sizes file and returns the exit status, whether the
# message names the sizes fault, and whether the GDS was left as it was.
proc run_layout {sizes pattern} {
    set root [testhelpers::root]
    set gds [file join $root build layout comparator_conventional.gds]
    set before [expr {[file exists $gds] ? [file mtime $gds] : "none"}]
    set status [catch {
        exec env SIZES=$sizes magic -dnull -noconsole \
            -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
            [file join $root layout comparator.tcl] < /dev/null 2>@1
    } message]
    set after [expr {[file exists $gds] ? [file mtime $gds] : "none"}]
    return [list $status [string match $pattern $message] [expr {$before eq $after}]]
}

test layout-1.1 {the layout script stops on a missing sizes file and writes no layout} -body {
    run_layout tests/cases/no_such_sizes.tcl {*sizes: *file not found*}
} -result {1 1 1}

test layout-1.2 {the layout script stops on a garbled sizes file and writes no layout} -body {
    run_layout tests/cases/sizes_garbled.tcl {*sizes: *not a dict*}
} -result {1 1 1}

cleanupTests
