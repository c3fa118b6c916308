lappend auto_path [file normalize sizer]
package require searchsizer::sizes
package require searchsizer::topology

set layout_parts [file dirname [file normalize [info script]]]
foreach part {devices rings ports array conventional doubletail} {
    source [file join $layout_parts $part.tcl]
}

# the sizes file names the topology, and the topology its floorplan
proc ::comparator::build {path} {
    variable topology
    variable cell
    set sizes [searchsizer::sizes::load $path]
    set topology [dict get $sizes topology]
    set cell [dict get $sizes cell]
    if {[namespace which ::comparator::${topology}::build] eq ""} {
        error "layout: the $topology topology has no floorplan"
    }
    return [::comparator::${topology}::build $sizes]
}

# saved from inside the output folder, as a path given to save would end up in the cell names
proc ::comparator::write {cell folder} {
    variable devices
    file mkdir $folder
    set home [pwd]
    cd $folder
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
    set sizes_path sizes/doubletail.tcl
}
if {[info exists env(LAYOUT_DIR)] && $env(LAYOUT_DIR) ne ""} {
    set layout_folder [file normalize $env(LAYOUT_DIR)]
} else {
    set layout_folder build/layout
}

# Magic ends a failed script with status 0, so every fault is caught here and
# ends the run with status 1; nothing is written before the drawing is complete
if {[catch {comparator::write [comparator::build $sizes_path] $layout_folder} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
