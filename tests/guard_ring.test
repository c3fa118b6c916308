package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc magic_command {script} {
    set root [testhelpers::root]
    return [list magic -dnull -noconsole \
        -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
        [file join $root $script]]
}

proc case_folder {case} {
    set folder [file join [testhelpers::root] build tests guard_ring $case]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Draws one case of tests/cases/guard_ring_layouts.tcl into a folder of its
# own and returns the path of its top cell, ring.mag.
proc draw {case} {
    set folder [case_folder $case]
    exec env CASE=$case FOLDER=$folder {*}[magic_command tests/cases/guard_ring_layouts.tcl] \
        < /dev/null 2>@1
    return [file join $folder ring.mag]
}

# Draws a sizes file with the layout script of the folder layout, the
# project's own or a patched copy, and returns the path of the top cell.
proc draw_block {case sizes cell {layout layout}} {
    set folder [case_folder $case]
    exec env SIZES=$sizes LAYOUT_DIR=$folder {*}[magic_command $layout/comparator.tcl] < /dev/null 2>@1
    return [file join $folder $cell.mag]
}

# A copy of the layout scripts with a fault patch applied, beside the case.
proc patched_layout {case patch} {
    set root [testhelpers::root]
    set tree [file join $root build tests guard_ring ${case}_tree]
    file delete -force $tree
    file mkdir $tree
    file copy [file join $root layout] [file join $tree layout]
    exec patch -p1 -d $tree -i [file join $root $patch]
    return [file join $tree layout]
}

proc write_layout {case text} {
    set path [file join [case_folder $case] ring.mag]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Runs the check with only the given settings of LAYOUT and DEVICES and
# returns its exit status and the lines it printed that start "guard ring: ".
proc check {args} {
    set status [catch {
        exec env -u LAYOUT -u DEVICES {*}$args {*}[magic_command layout/check_guard_ring.tcl] \
            < /dev/null 2>@1
    } output options]
    if {$status != 0} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "the check did not run: $output"
        }
        set status [lindex $code 2]
    }
    return [list $status {*}[regexp -all -inline -line {^guard ring: .*$} $output]]
}

test guard_ring-1.1 {a closed ring of psd and psc passes around two input devices, M10 and a dummy outside} -body {
    check LAYOUT=[draw closed] "DEVICES=M1 M2"
} -result {0 {guard ring: closed around 3 input devices of ring}}

test guard_ring-1.2 {only the named devices are checked} -body {
    check LAYOUT=[draw outside] DEVICES=M1
} -result {0 {guard ring: closed around 1 input device of ring}}

test guard_ring-1.3 {a device left out of DEVICES is not an input device in the ring} -body {
    check LAYOUT=[draw closed] DEVICES=M2
} -result {1 {guard ring: ring_M1_0_0 shares the ring of ring_M2_0}}

test guard_ring-2.1 {a gap of 0.3 um in one side of the ring fails} -body {
    check LAYOUT=[draw gap] "DEVICES=M1 M2"
} -result {1 {guard ring: open around ring_M1_0_0}}

test guard_ring-3.1 {no ring at all fails} -body {
    check LAYOUT=[draw none] "DEVICES=M1 M2"
} -result {1 {guard ring: open around ring_M1_0}}

test guard_ring-4.1 {a missing layout file fails} -body {
    set path [file join [case_folder missing] ring.mag]
    check LAYOUT=$path DEVICES=M1
} -result [list 1 "guard ring: cannot read layout [file join [testhelpers::root] build tests guard_ring missing ring.mag]"]

test guard_ring-4.2 {a layout file of garbage fails} -body {
    lassign [check LAYOUT=[write_layout garbled "not a layout\n\x01\x02 rect\n"] DEVICES=M1] status line
    list $status [string match {guard ring: cannot read layout *ring.mag: not a Magic layout} $line]
} -result {1 1}

test guard_ring-4.3 {a use entry without its transform fails} -body {
    set text "magic\ntech sky130A\ntimestamp 0\nuse ring_M1  ring_M1_0\ntimestamp 0\nbox 0 0 100 100\n<< end >>\n"
    lassign [check LAYOUT=[write_layout no_transform $text] DEVICES=M1] status line
    list $status [string match {guard ring: cannot read layout *ring.mag: use entry of ring_M1_0 has the line 'box 0 0 100 100'} $line]
} -result {1 1}

test guard_ring-4.4 {a layout whose device cell is missing fails} -body {
    set path [draw closed]
    file delete [file join [file dirname $path] ring_M2.mag]
    lassign [check LAYOUT=$path "DEVICES=M1 M2"] status line
    list $status [string match {guard ring: cannot read layout *ring.mag: no readable *ring_M2.mag} $line]
} -result {1 1}

test guard_ring-4.5 {a layout that Magic loads empty fails} -body {
    lassign [check LAYOUT=[write_layout empty "magic\ntech sky130A\n<< end >>\n"] DEVICES=M1] status line
    list $status [string match {guard ring: cannot read layout *ring.mag: Magic loaded nothing from it} $line]
} -result {1 1}

test guard_ring-4.6 {a Magic layout of no .mag name fails} -body {
    set path [file rootname [draw closed]]
    lassign [check LAYOUT=$path "DEVICES=M1 M2"] status line
    list $status [string match {guard ring: cannot read layout *ring: not a .mag file} $line]
} -result {1 1}

test guard_ring-5.1 {a device that is not in the layout fails} -body {
    check LAYOUT=[draw closed] "DEVICES=M1 M3"
} -result {1 {guard ring: no input device M3 in ring}}

test guard_ring-5.2 {M1 is not matched by an instance of ring_M10} -body {
    check LAYOUT=[draw only_m10] DEVICES=M1
} -result {1 {guard ring: no input device M1 in ring}}

test guard_ring-6.1 {two halves of a ring that touch only at their corners fail} -body {
    check LAYOUT=[draw corner] "DEVICES=M1 M2"
} -result {1 {guard ring: open around ring_M1_0}}

test guard_ring-7.1 {a ring around M1 and not around M2 fails naming M2} -body {
    check LAYOUT=[draw outside] "DEVICES=M1 M2"
} -result {1 {guard ring: open around ring_M2_0}}

test guard_ring-7.2 {tap inside the box of a device fails} -body {
    check LAYOUT=[draw overlap] DEVICES=M1
} -result {1 {guard ring: tap overlaps ring_M1_0}}

test guard_ring-8.1 {instances turned by 90, and by 270 and mirrored, inside a closed ring pass} -body {
    check LAYOUT=[draw turned] "DEVICES=M1 M2"
} -result {0 {guard ring: closed around 2 input devices of ring}}

test guard_ring-8.2 {a mirrored instance inside a closed ring passes} -body {
    check LAYOUT=[draw mirrored] DEVICES=M1
} -result {0 {guard ring: closed around 1 input device of ring}}

test guard_ring-8.3 {a turned instance that reaches across the ring fails} -body {
    check LAYOUT=[draw turned_across] DEVICES=M1
} -result {1 {guard ring: tap overlaps ring_M1_0}}

test guard_ring-8.4 {a turned array of three inside a closed ring passes} -body {
    check LAYOUT=[draw array] DEVICES=M1
} -result {0 {guard ring: closed around 1 input device of ring}}

test guard_ring-8.5 {a turned array of three that reaches across the ring fails} -body {
    check LAYOUT=[draw array_across] DEVICES=M1
} -result {1 {guard ring: tap overlaps ring_M1_0}}

test guard_ring-9.1 {no LAYOUT setting fails} -body {
    check DEVICES=M1
} -result {1 {guard ring: no LAYOUT given}}

test guard_ring-9.2 {an empty LAYOUT setting fails} -body {
    check LAYOUT= DEVICES=M1
} -result {1 {guard ring: no LAYOUT given}}

test guard_ring-9.3 {no DEVICES setting fails} -body {
    check LAYOUT=[draw closed]
} -result {1 {guard ring: no DEVICES given}}

test guard_ring-9.4 {a DEVICES setting of blanks fails} -body {
    check LAYOUT=[draw closed] "DEVICES=  "
} -result {1 {guard ring: no DEVICES given}}

test guard_ring-10.1 {an inner ring round M1 and M2 within the block's ring, Mtail1 between them, passes} -body {
    check LAYOUT=[draw block] "DEVICES=M1 M2"
} -result {0 {guard ring: closed around 2 input devices of ring}}

test guard_ring-10.2 {the block's ring alone fails naming Mtail1} -body {
    check LAYOUT=[draw block_only] "DEVICES=M1 M2"
} -result {1 {guard ring: ring_Mtail1_0 shares the ring of ring_M1_0}}

test guard_ring-10.3 {a dummy dummy_0 in the inner ring passes} -body {
    check LAYOUT=[draw block_dummy] "DEVICES=M1 M2"
} -result {0 {guard ring: closed around 2 input devices of ring}}

test guard_ring-10.4 {a dummy of the plain name dummy in the inner ring passes} -body {
    check LAYOUT=[draw block_plain_dummy] "DEVICES=M1 M2"
} -result {0 {guard ring: closed around 2 input devices of ring}}

test guard_ring-10.5 {Mtail1 in the inner ring fails} -body {
    check LAYOUT=[draw block_tail] "DEVICES=M1 M2"
} -result {1 {guard ring: ring_Mtail1_0 shares the ring of ring_M1_0}}

test guard_ring-10.6 {dummy2 in the inner ring is not a dummy and fails} -body {
    check LAYOUT=[draw block_dummy2] "DEVICES=M1 M2"
} -result {1 {guard ring: ring_dummy2_0 shares the ring of ring_M1_0}}

test guard_ring-10.7 {M10 in the inner ring is not an M1 and fails} -body {
    check LAYOUT=[draw block_m10] "DEVICES=M1 M2"
} -result {1 {guard ring: ring_M10_0 shares the ring of ring_M1_0}}

test guard_ring-10.8 {a gap in the inner ring and the block's ring round it fail as shared} -body {
    check LAYOUT=[draw block_gap] "DEVICES=M1 M2"
} -result {1 {guard ring: ring_Mtail1_0 shares the ring of ring_M1_0}}

test guard_ring-11.1 {the sized conventional latch has its input array in a closed ring of its own} -body {
    check LAYOUT=[draw_block conventional sizes/conventional.tcl comparator_conventional] "DEVICES=M1 M2"
} -result {0 {guard ring: closed around 8 input devices of comparator_conventional}}

test guard_ring-11.2 {the conventional latch drawn without the input ring fails naming Mtail} -body {
    set layout [patched_layout conventional_ring_removed tests/faults/guard_ring_removed.patch]
    set path [draw_block conventional_ring_removed sizes/conventional.tcl comparator_conventional $layout]
    check LAYOUT=$path "DEVICES=M1 M2"
} -result {1 {guard ring: comparator_conventional_Mtail_0 shares the ring of comparator_conventional_M1_0_0}}

cleanupTests
