package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
lappend auto_path [file join [testhelpers::root] sizer]
package require searchsizer::optable

set root [testhelpers::root]
searchsizer::optable::build $root {{tt 27} {fs 125}} {apply {{line} {}}}

# Runs a deck of the kit's models at a process and temperature in a run folder
# of its own and returns the figures it prints.
proc direct_run {name process temperature body} {
    set folder [file join [testhelpers::root] build tests optable $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel "* direct run of $name"
    puts $channel ".lib \"[searchsizer::optable::library]\" $process"
    puts $channel ".temp $temperature"
    puts $channel $body
    puts $channel ".end"
    close $channel
    exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"
    return [testhelpers::figures_from_log [file join $folder run.log]]
}

proc ratio {value reference} {
    return [expr {abs($value / $reference - 1.0) <= 0.02}]
}

# a second simulation at points between the grid lines
test optable-1.1 {id, gm and gds of nfet_01v8_lvt between grid points agree with a direct run within 2%} -body {
    set figures [direct_run point tt 27 {
vg g 0 0.6375
vd d 0 0.525
vb b 0 -0.1
x1 d g 0 b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
op
let id = i(vd)/-2
let gm = @m.x1.msky130_fd_pr__nfet_01v8_lvt[gm]/2
let gds = @m.x1.msky130_fd_pr__nfet_01v8_lvt[gds]/2
print id gm gds
.endc}]
    set table [searchsizer::optable::load $root nfet_01v8_lvt tt 27]
    lmap quantity {id gm gds} {
        ratio [searchsizer::optable::lookup $table $quantity 0.5 0.6375 0.525 0.1] \
            [testhelpers::figure $figures $quantity]
    }
} -result {1 1 1}

test optable-1.2 {drain and gate capacitance of a 3 um device with the kit's diffusion agree with a direct AC run within 2%} -body {
    set figures [direct_run capacitance tt 27 {
vg g 0 0.7
vd d 0 0.7
x1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.control
set num_threads=1
alter vd acmag=1
ac lin 1 1e6 1e6
let cdd = -imag(i(vd))/(2*pi*1e6)
print cdd
alter vd acmag=0
alter vg acmag=1
ac lin 1 1e6 1e6
let cgg = -imag(i(vg))/(2*pi*1e6)
print cgg
.endc}]
    set table [searchsizer::optable::load $root nfet_01v8_lvt tt 27]
    list [ratio [searchsizer::optable::capacitance $table d 0.5 3.0 0.87 6.58 0.7 0.7 0.0] \
            [testhelpers::figure $figures cdd]] \
        [ratio [searchsizer::optable::capacitance $table g 0.5 3.0 0.0 0.0 0.7 0.7 0.0] \
            [testhelpers::figure $figures cgg]]
} -result {1 1}

test optable-1.3 {off current of 1.5 um fingers of pfet_01v8_lvt at fs, 1.4 V, 125 C agrees with a direct run within 2%} -body {
    set figures [direct_run off fs 125 {
v05 d05 0 -1.4
x05 d05 0 0 0 sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
v07 d07 0 -1.4
x07 d07 0 0 0 sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.7 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.control
set num_threads=1
op
let off_050 = i(v05)/1.5
let off_070 = i(v07)/1.5
print off_050 off_070
.endc}]
    set table [searchsizer::optable::load $root pfet_01v8_lvt fs 125]
    list [ratio [searchsizer::optable::off_current $table 0.5 1.5 1.4] [testhelpers::figure $figures off_050]] \
        [ratio [searchsizer::optable::off_current $table 0.7 1.5 1.4] [testhelpers::figure $figures off_070]]
} -result {1 1}

test optable-1.4 {off current of 1.2 um fingers, between two tabulated widths, agrees with a direct run within 2%} -body {
    set figures [direct_run off_between fs 125 {
vd d 0 -1.4
x1 d 0 0 0 sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
.control
set num_threads=1
op
let off = i(vd)/1.2
print off
.endc}]
    set table [searchsizer::optable::load $root pfet_01v8_lvt fs 125]
    ratio [searchsizer::optable::off_current $table 0.5 1.2 1.4] [testhelpers::figure $figures off]
} -result 1

# threshold
test optable-2.1 {Vth of pfet_01v8_lvt at tt agrees with a linear reading of the raw sweep and with the hand sizing's 0.354 V} -body {
    # rows of the sweep at |Vds| = 0.6 V and Vsb = 0, gate inner
    set folder [searchsizer::optable::run_folder $root pfet_01v8_lvt tt 27]
    set channel [open [file join $folder dc_0.txt] r]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set first [expr {12 * 57}]
    set target [expr {100e-9 * 2.0 / 0.5}]
    set previous ""
    foreach line [lrange $lines $first [expr {$first + 56}]] {
        # columns: gate voltage, then id, gm, gds of each length; L = 0.5 um is the second
        set gate [expr {-[lindex $line 0]}]
        set current [expr {-[lindex $line 4]}]
        if {$previous ne "" && $current >= $target} {
            lassign $previous gate0 current0
            set hand [expr {$gate0 + ($target - $current0) / ($current - $current0) * ($gate - $gate0)}]
            break
        }
        set previous [list $gate $current]
    }
    set table [searchsizer::optable::load $root pfet_01v8_lvt tt 27]
    set vth [searchsizer::optable::vth $table 0.5 0.6]
    list [expr {abs($vth - $hand) < 0.005}] [expr {abs($vth - 0.354) < 0.02}]
} -result {1 1}

test optable-2.2 {a device that carries the threshold current at zero gate drive has no threshold} -body {
    set table [searchsizer::optable::load $root pfet_01v8_lvt fs 125]
    searchsizer::optable::vth $table 0.35 1.4
} -returnCodes error -match glob -result {*carries * A/um already at Vgs = 0}

# faults
test optable-3.1 {a kit without its model files is an error} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join [temporaryDirectory] no_kit_here]
} -body {
    searchsizer::optable::model_files
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {optable: kit model file *sky130.lib.spice not found}

test optable-3.2 {Pelgrom coefficients come from the kit, and a device the kit lacks is an error} -body {
    list [searchsizer::optable::pelgrom nfet_01v8_lvt] [searchsizer::optable::pelgrom pfet_01v8_lvt] \
        [catch {searchsizer::optable::pelgrom nfet_nokit} message] $message
} -match glob -result {5.456e-03 1.089e-02 1 {optable: *models_global.spice has no sw_mm_vth0 for nfet_nokit}}

test optable-3.3 {a bias outside the table is an error} -body {
    set table [searchsizer::optable::load $root nfet_01v8_lvt tt 27]
    searchsizer::optable::lookup $table id 0.5 1.6 0.6 0.0
} -returnCodes error -result {optable: vgs = 1.6 is outside the table (0 to 1.4)}

test optable-3.4 {a length without a table is an error} -body {
    set table [searchsizer::optable::load $root nfet_01v8_lvt tt 27]
    searchsizer::optable::lookup $table id 0.45 0.6 0.6 0.0
} -returnCodes error -match glob -result {optable: nfet_01v8_lvt has no table at L = 0.45 um*}

# Copies the tt tables of one model under another root, so that a fault can be
# planted in the copy.
proc copied_root {name model} {
    set copy [file join [temporaryDirectory] $name]
    file delete -force $copy
    set source [searchsizer::optable::run_folder [testhelpers::root] $model tt 27]
    set target [searchsizer::optable::run_folder $copy $model tt 27]
    file mkdir [file dirname $target]
    file copy $source $target
    return $copy
}

test optable-3.5 {a garbled capacitance line is an error} -setup {
    set copy [copied_root garbled nfet_01v8 ]
    set log [file join [searchsizer::optable::run_folder $copy nfet_01v8 tt 27] run.log]
    set channel [open $log a]
    puts $channel "cap 1 a d 0.0 0.0 0.0 2.99792E+08"
    close $channel
} -body {
    searchsizer::optable::load $copy nfet_01v8 tt 27
} -cleanup {
    file delete -force $copy
} -returnCodes error -match glob -result {optable: *run.log: garbled line 'cap 1 a d 0.0 0.0 0.0 2.99792E+08'}

test optable-3.6 {a run that ngspice stopped with an error is not taken as a table} -setup {
    set copy [copied_root fatal nfet_01v8]
    set errors [file join [searchsizer::optable::run_folder $copy nfet_01v8 tt 27] run.err]
    set channel [open $errors a]
    puts $channel "Fatal error: detected during BSIM4v5.5.0 parameter checking"
    close $channel
} -body {
    searchsizer::optable::load $copy nfet_01v8 tt 27
} -cleanup {
    file delete -force $copy
} -returnCodes error -match glob -result {optable: no current table for nfet_01v8 at tt, 27 C*}

test optable-3.7 {a missing sweep file is an error} -setup {
    set copy [copied_root missing nfet_01v8]
    file delete [file join [searchsizer::optable::run_folder $copy nfet_01v8 tt 27] dc_3.txt]
} -body {
    searchsizer::optable::load $copy nfet_01v8 tt 27
} -cleanup {
    file delete -force $copy
} -returnCodes error -match glob -result {optable: no current table for nfet_01v8 at tt, 27 C*}

# Two builders of one table started at once, each a tclsh of its own
# (tests/cases/optable_builder.tcl) on a scratch cache root, with one ngspice
# run at a time each: one model at one process and temperature, so two runs in
# all. While they run, the table's folder is polled as a reader finds it.
# Returns the builders' exit statuses, the number of polls that found the
# folder there but incomplete, whether the table is complete at the end, the
# staging folders left beside it, and the length of the first id plane, or
# the builders' output where a builder failed.
proc race {name model process temperature {sizer ""}} {
    if {$sizer eq ""} {
        set sizer [file join [testhelpers::root] sizer]
    }
    set scratch [file join [testhelpers::root] build tests optable_race $name]
    file delete -force $scratch
    file mkdir $scratch
    set script [file join [testhelpers::root] tests cases optable_builder.tcl]
    set go [file join $scratch go]
    set channels {}
    foreach builder {a b} {
        set channel [open |[list [info nameofexecutable] $script $sizer $scratch \
            [file join $scratch ready_$builder] $go $model $process $temperature 2>@1] r]
        fconfigure $channel -blocking 0
        dict set channels $channel [dict create output "" status ""]
    }
    for {set wait 0} {![file exists [file join $scratch ready_a]] || ![file exists [file join $scratch ready_b]]} {incr wait} {
        if {$wait > 1200} break
        after 50
    }
    close [open $go w]

    set folder [searchsizer::optable::run_folder $scratch $model $process $temperature]
    set text [searchsizer::optable::deck $model $process $temperature]
    set incomplete 0
    set running [dict keys $channels]
    while {[llength $running] > 0} {
        foreach channel $running {
            dict with channels $channel {append output [read $channel]}
            if {[eof $channel]} {
                fconfigure $channel -blocking 1
                set status 0
                if {[catch {close $channel} message options]} {
                    set code [dict get $options -errorcode]
                    set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
                }
                dict set channels $channel status $status
                set running [lsearch -all -inline -not -exact $running $channel]
            }
        }
        if {[file exists $folder] && ![searchsizer::optable::current $folder $text]} {
            incr incomplete
        }
        after 100
    }
    set statuses [lmap channel [dict keys $channels] {dict get $channels $channel status}]
    if {$statuses ne {0 0}} {
        return [list $statuses [lmap channel [dict keys $channels] {dict get $channels $channel output}]]
    }
    set complete [searchsizer::optable::current $folder $text]
    set left [lmap path [glob -nocomplain $folder.*] {file tail $path}]
    set planes ""
    if {$complete} {
        set table [searchsizer::optable::load $scratch $model $process $temperature]
        set length [lindex [searchsizer::optable::device_lengths $model] 0]
        set planes [llength [lindex [searchsizer::optable::planes $table $length] 0]]
    }
    return [list $statuses $incomplete $complete $left $planes]
}

test optable-4.1 {two builders of one table started at once both end without error, and a reader never finds the table incomplete} -body {
    race concurrent nfet_01v8 tt 27
} -result [list {0 0} 0 1 {} [llength $searchsizer::optable::vsb_values]]

test optable-4.2 {a table is built in a staging folder and renamed into place, the table's folder missing until then} -setup {
    set copy [copied_root staged nfet_01v8]
    set folder [searchsizer::optable::run_folder $copy nfet_01v8 tt 27]
    set staged [searchsizer::optable::staging_folder $folder]
    file rename $folder $staged
} -body {
    set text [searchsizer::optable::deck nfet_01v8 tt 27]
    set before [file exists $folder]
    searchsizer::optable::publish $staged $folder $text
    list $before [searchsizer::optable::current $folder $text] [file exists $staged]
} -cleanup {
    file delete -force $copy
} -result {0 1 0}

test optable-4.3 {a complete run takes the place of a stale table, and a current table is kept against a second run} -setup {
    set copy [copied_root stale nfet_01v8]
    set folder [searchsizer::optable::run_folder $copy nfet_01v8 tt 27]
    set staged [searchsizer::optable::staging_folder $folder]
    file copy $folder $staged
    set channel [open [file join $folder run.sp] a]
    puts $channel "* an older deck"
    close $channel
} -body {
    set text [searchsizer::optable::deck nfet_01v8 tt 27]
    set stale [searchsizer::optable::current $folder $text]
    searchsizer::optable::publish $staged $folder $text
    set replaced [searchsizer::optable::current $folder $text]
    file copy $folder $staged
    set channel [open [file join $staged marker] w]
    close $channel
    searchsizer::optable::publish $staged $folder $text
    list $stale $replaced [file exists $staged] [file exists [file join $folder marker]] \
        [glob -nocomplain -directory [file dirname $folder] *.old]
} -cleanup {
    file delete -force $copy
} -result {0 1 0 0 {}}

cleanupTests
