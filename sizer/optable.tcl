package provide searchsizer::optable 0.1
package require md5

namespace eval ::searchsizer::optable {
    namespace export library build load lookup vth off_current capacitance pelgrom

    # sweep grids in volts, magnitudes for both device kinds
    variable vgs_grid {0.0 1.4 0.025}
    variable vds_grid {0.0 1.4 0.05}
    variable vsb_values {0.0 0.2 0.4 0.6 0.8 1.0 1.2}

    # bias points of the capacitance runs
    variable cap_vgs {0.0 0.35 0.7 1.05 1.4}
    variable cap_vds {0.0 0.35 0.7 1.05 1.4}
    variable cap_vsb {0.0 0.5}

    variable models {nfet_01v8_lvt pfet_01v8_lvt nfet_01v8}
    variable lengths {
        nfet_01v8_lvt {0.35 0.5 0.7 1.0 2.0}
        pfet_01v8_lvt {0.35 0.5 0.7 1.0}
        nfet_01v8 {0.35 0.5 1.0}
    }
    variable processes {tt ss ff sf fs}
    variable temperatures {-40 27 125}

    # The tables are per um of width, taken on one finger of this width. The
    # kit's diffusion extension beside a finger is 0.29 um.
    variable finger_width 2.0
    variable diffusion 0.29

    # the probe area and perimeter of the junction capacitance runs, um2 and um
    variable probe_area 2.0
    variable probe_perimeter 8.0

    # Off current changes with the finger width far more than the bins' per um
    # scaling suggests (0.35 against 0.22 uA/um for 1 and 2 um fingers of
    # pfet_01v8_lvt, L = 0.5, fs, 125 C), so it has a table of its own against
    # the finger width and the drain voltage. A width of 0.55 um is left out,
    # because the kit's bin for pfet_01v8_lvt at L = 1 um and that width has a
    # negative pclm at ff, -40 C, which stops the whole run.
    variable off_widths {0.42 0.75 1.0 1.5 2.0 3.0 5.0 7.0 10.0}
    variable off_vds {0.0 1.4 0.1}

    # Vth criterion: drain current of 100 nA times W/L
    variable vth_current 100e-9

    # queries may stray this far past the grid before they are an error
    variable grid_slack 0.05

    variable cache
    variable key ""

    # the most ngspice runs at once; empty for nproc
    variable job_most ""
}

proc ::searchsizer::optable::kit_root {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        return -code error "optable: PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) sky130A libs.tech combined]
}

proc ::searchsizer::optable::library {} {
    set path [file join [kit_root] sky130.lib.spice]
    if {![file readable $path]} {
        return -code error "optable: kit model file $path not found"
    }
    return $path
}

# The files whose contents the tables depend on, all under the kit's combined folder.
proc ::searchsizer::optable::model_files {} {
    variable processes
    set root [kit_root]
    set files [list [library] \
        [file join $root continuous models_fet.spice] \
        [file join $root continuous models_global.spice]]
    foreach process $processes {
        lappend files [file join $root continuous parameters_fet_$process.spice]
    }
    foreach path $files {
        if {![file readable $path]} {
            return -code error "optable: kit model file $path not found"
        }
    }
    return $files
}

# md5 over the kit's model files, computed once a process
proc ::searchsizer::optable::checksum {} {
    variable key
    if {$key ne ""} {
        return $key
    }
    set context [md5::MD5Init]
    foreach path [model_files] {
        set channel [open $path rb]
        md5::MD5Update $context [read $channel]
        close $channel
    }
    set key [string tolower [md5::Hex [md5::MD5Final $context]]]
    return $key
}

proc ::searchsizer::optable::values {grid} {
    lassign $grid start stop step
    set count [expr {int(round(($stop - $start) / $step))}]
    set result {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend result [expr {$start + $i * $step}]
    }
    return $result
}

proc ::searchsizer::optable::kind {model} {
    variable models
    if {$model ni $models} {
        return -code error "optable: no tables for model '$model'"
    }
    return [string index $model 0]
}

proc ::searchsizer::optable::device_lengths {model} {
    variable lengths
    kind $model
    return [dict get $lengths $model]
}

proc ::searchsizer::optable::internal {instance model} {
    return "@m.$instance.msky130_fd_pr__$model"
}

# One deck a model, process and temperature: DC sweeps of every length at each
# source-bulk voltage, then AC runs for the terminal capacitances. The p device
# is driven with negative voltages, so every table holds magnitudes.
proc ::searchsizer::optable::deck {model process temperature} {
    variable vgs_grid
    variable vds_grid
    variable vsb_values
    variable cap_vgs
    variable cap_vds
    variable cap_vsb
    variable finger_width
    variable diffusion
    variable probe_area
    variable probe_perimeter
    variable off_widths
    variable off_vds

    set sign [expr {[kind $model] eq "n" ? 1 : -1}]
    set w $finger_width
    set area [expr {$w * $diffusion}]
    set perimeter [expr {2 * ($w + $diffusion)}]
    set lines {}
    lappend lines "* operating-point tables of $model at $process, $temperature C"
    lappend lines ".lib \"[library]\" $process"
    lappend lines ".temp $temperature"
    lappend lines ""
    lappend lines "* bias sources, the source terminal is ground"
    foreach node {g d s b} {
        lappend lines "v$node $node 0 dc 0"
    }
    lappend lines ""

    # devices for the DC sweeps carry the kit's diffusion geometry
    lappend lines "* one device a length, each behind its own ammeters"
    set index 0
    foreach l [device_lengths $model] {
        incr index
        lappend lines "vdrain_$index d d_$index 0"
        lappend lines "x$index d_$index g 0 b sky130_fd_pr__$model w=$w l=$l nf=1 ad=$area as=$area pd=$perimeter ps=$perimeter"
    }
    lappend lines ""

    # devices for the off current, gate, source and bulk grounded
    lappend lines "* off-current devices, one a length and finger width"
    set index 0
    foreach l [device_lengths $model] {
        incr index
        set count 0
        foreach width $off_widths {
            incr count
            set name ${index}_$count
            set off_area [expr {$width * $diffusion}]
            set off_perimeter [expr {2 * ($width + $diffusion)}]
            lappend lines "voff_$name d doff_$name 0"
            lappend lines "xoff_$name doff_$name 0 0 0 sky130_fd_pr__$model w=$width l=$l nf=1 ad=$off_area as=$off_area pd=$off_perimeter ps=$off_perimeter"
        }
    }
    lappend lines ""

    # devices for the capacitance runs: no diffusion, area only, perimeter only
    lappend lines "* capacitance probes: no diffusion, junction area only, junction perimeter only"
    set index 0
    foreach l [device_lengths $model] {
        incr index
        foreach {form geometry} [list a "ad=0 as=0 pd=0 ps=0" \
                b "ad=$probe_area as=$probe_area pd=0 ps=0" \
                c "ad=0 as=0 pd=$probe_perimeter ps=$probe_perimeter"] {
            set name ${form}_$index
            lappend lines "vcg_$name g g_$name 0"
            lappend lines "vcd_$name d d_$name 0"
            lappend lines "vcs_$name s s_$name 0"
            lappend lines "x$name d_$name g_$name s_$name b sky130_fd_pr__$model w=$w l=$l nf=1 $geometry"
        }
    }
    lappend lines ""

    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "option numdgt=7"

    # DC sweeps, gate inner, drain outer
    set saves {}
    set index 0
    foreach l [device_lengths $model] {
        incr index
        set device [internal x$index $model]
        lappend saves "i(vdrain_$index)" "$device\[gm\]" "$device\[gds\]"
    }
    lassign $vgs_grid g0 g1 gstep
    lassign $vds_grid d0 d1 dstep
    set vsb_index 0
    foreach vsb $vsb_values {
        lappend lines "alter vb dc=[expr {-$sign * $vsb}]"
        lappend lines "save [join $saves]"
        lappend lines "dc vg [expr {$sign * $g0}] [expr {$sign * $g1}] [expr {$sign * $gstep}] vd [expr {$sign * $d0}] [expr {$sign * $d1}] [expr {$sign * $dstep}]"
        lappend lines "wrdata dc_$vsb_index.txt [join $saves]"
        incr vsb_index
    }
    lappend lines "alter vb dc=0"

    # off current against the drain voltage
    set saves {}
    set index 0
    foreach l [device_lengths $model] {
        incr index
        for {set count 1} {$count <= [llength $off_widths]} {incr count} {
            lappend saves "i(voff_${index}_$count)"
        }
    }
    lassign $off_vds o0 o1 ostep
    lappend lines "alter vg dc=0"
    lappend lines "save [join $saves]"
    lappend lines "dc vd [expr {$sign * $o0}] [expr {$sign * $o1}] [expr {$sign * $ostep}]"
    lappend lines "wrdata off.txt [join $saves]"
    lappend lines "save all"

    # AC runs at 1 MHz, one terminal driven at a time
    set omega [expr {2 * acos(-1) * 1e6}]
    foreach vsb $cap_vsb {
        foreach vgs $cap_vgs {
            foreach vds $cap_vds {
                lappend lines "alter vb dc=[expr {-$sign * $vsb}]"
                lappend lines "alter vg dc=[expr {$sign * $vgs}]"
                lappend lines "alter vd dc=[expr {$sign * $vds}]"
                foreach terminal {g d s} {
                    foreach node {g d s} {
                        lappend lines "alter v$node acmag=[expr {$node eq $terminal ? 1 : 0}]"
                    }
                    lappend lines "ac lin 1 1e6 1e6"
                    set index 0
                    foreach l [device_lengths $model] {
                        incr index
                        foreach form {a b c} {
                            set name ${form}_$index
                            lappend lines "let c = imag(i(vc${terminal}_$name))/$omega"
                            lappend lines "echo \"cap $index $form $terminal $vgs $vds $vsb \$&c\""
                        }
                    }
                }
            }
        }
    }
    lappend lines "echo \"tables complete\""
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

proc ::searchsizer::optable::cache_root {root} {
    return [file join $root build optables [checksum]]
}

proc ::searchsizer::optable::run_folder {root model process temperature} {
    return [file join [cache_root $root] ${model}_${process}_$temperature]
}

# A run folder is current when it holds the deck that would be written now and
# the run ended with its last line.
proc ::searchsizer::optable::current {folder text} {
    set deck [file join $folder run.sp]
    set log [file join $folder run.log]
    if {![file readable $deck] || ![file readable $log]} {
        return 0
    }
    set channel [open $deck r]
    set old [read $channel]
    close $channel
    if {$old ne $text} {
        return 0
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {![string match "*tables complete*" $output]} {
        return 0
    }

    # ngspice goes on after a failed analysis, so its errors are looked for too
    set errors [file join $folder run.err]
    if {[file exists $errors]} {
        set channel [open $errors r]
        set output [append output [read $channel]]
        close $channel
    }
    if {[regexp -line {^.*(Error|Fatal|aborted).*$} $output]} {
        return 0
    }
    variable vsb_values
    for {set v 0} {$v < [llength $vsb_values]} {incr v} {
        if {![file readable [file join $folder dc_$v.txt]]} {
            return 0
        }
    }
    return [file readable [file join $folder off.txt]]
}

# The most ngspice runs at once: job_most where it is set, nproc otherwise.
proc ::searchsizer::optable::job_limit {} {
    variable job_most
    if {[string is integer -strict $job_most] && $job_most > 0} {
        return $job_most
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# A run is made in a staging folder of its own beside its table, named after
# the builder's process, and only a complete run is renamed into the table's
# place. So a reader never sees a table half written, and two builders of the
# same table, in one tree or in two processes, never write into one folder.
proc ::searchsizer::optable::staging_folder {folder} {
    return $folder.[pid].tmp
}

# Puts a complete run in place of its table. A table that another builder put
# in place meanwhile is of the same deck and is kept; a stale or failed one is
# moved aside first. mv -T renames a folder only onto a missing or empty one,
# where Tcl's file rename would move it into an existing folder.
proc ::searchsizer::optable::publish {staged folder text} {
    if {[current $folder $text]} {
        file delete -force $staged
        return
    }
    if {[file exists $folder]} {
        set aside $folder.[pid].old
        file delete -force $aside
        if {![catch {exec mv -T -- $folder $aside}]} {
            file delete -force $aside
        }
    }
    if {[catch {exec mv -T -- $staged $folder} message]} {
        if {[current $folder $text]} {
            file delete -force $staged
            return
        }
        return -code error "optable: $staged could not take the place of $folder: $message"
    }
}

# Every pair of process and temperature from the two lists.
proc ::searchsizer::optable::pairs {{processes ""} {temperatures ""}} {
    if {$processes eq ""} {
        set processes $::searchsizer::optable::processes
    }
    if {$temperatures eq ""} {
        set temperatures $::searchsizer::optable::temperatures
    }
    set result {}
    foreach process $processes {
        foreach temperature $temperatures {
            lappend result [list $process $temperature]
        }
    }
    return $result
}

# Builds every table that is missing or stale for the given pairs of process and
# temperature, at most job_limit ngspice runs at once, and prints progress as
# each pair is completed. models restricts the build to some of the models.
# Each run is made in a staging folder and renamed into place when complete.
proc ::searchsizer::optable::build {root {pairs ""} {report puts} {models ""}} {
    variable jobs
    variable failures
    if {$pairs eq ""} {
        set pairs [pairs]
    }
    if {$models eq ""} {
        set models $::searchsizer::optable::models
    }
    foreach model $models {
        kind $model
    }
    set queue {}
    set total 0
    foreach pair $pairs {
        lassign $pair process temperature
        if {$process ni $::searchsizer::optable::processes} {
            return -code error "optable: unknown process '$process'"
        }
        if {![string is double -strict $temperature]} {
            return -code error "optable: temperature '$temperature' is not a number"
        }
        foreach model $models {
            set folder [run_folder $root $model $process $temperature]
            set text [deck $model $process $temperature]
            incr total
            if {[current $folder $text]} continue
            lappend queue [list $model $process $temperature $folder]
        }
    }
    if {[llength $queue] == 0} {
        {*}$report "tables: all $total runs are current in [cache_root $root]"
        return
    }
    {*}$report "tables: [llength $queue] of $total runs to make in [cache_root $root], [job_limit] at once"

    set jobs [dict create]
    set failures {}
    set limit [job_limit]
    set done 0
    set remaining [dict create]
    foreach item $queue {
        lassign $item model process temperature
        dict incr remaining "$process $temperature"
    }
    while {[llength $queue] > 0 || [dict size $jobs] > 0} {
        set skipped ""
        while {[llength $queue] > 0 && [dict size $jobs] < $limit} {
            set item [lindex $queue 0]
            set queue [lrange $queue 1 end]
            lassign $item model process temperature folder
            set text [deck $model $process $temperature]

            # another builder may have put the table in place since
            if {[current $folder $text]} {
                set skipped $item
                break
            }
            set staged [staging_folder $folder]
            file delete -force $staged
            file mkdir $staged
            set channel [open [file join $staged run.sp] w]
            puts -nonewline $channel $text
            close $channel
            set command "cd '$staged' && exec ngspice -b run.sp > run.log 2> run.err"
            set channel [open |[list sh -c $command 2>@1] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list ::searchsizer::optable::finished $channel]
            dict set jobs $channel [linsert $item end $staged]
        }
        if {$skipped ne ""} {
            set item $skipped
        } else {
            vwait ::searchsizer::optable::event
            set ended $::searchsizer::optable::event
            set item [dict get $jobs $ended]
            dict unset jobs $ended
            lassign $item model process temperature folder staged
            set text [deck $model $process $temperature]
            if {![current $staged $text]} {
                lappend failures "$model $process $temperature C, see [file join $staged run.log]"
            } elseif {[catch {publish $staged $folder $text} message]} {
                lappend failures "$model $process $temperature C: $message"
            }
        }
        lassign $item model process temperature
        incr done
        dict incr remaining "$process $temperature" -1
        if {[dict get $remaining "$process $temperature"] == 0} {
            {*}$report "tables: $process, $temperature C done ($done of [expr {$done + [llength $queue] + [dict size $jobs]}] runs)"
        }
    }
    if {[llength $failures] > 0} {
        return -code error "optable: ngspice runs failed: [join $failures {; }]"
    }
}

proc ::searchsizer::optable::finished {channel} {
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    set ::searchsizer::optable::event $channel
}

# reads one wrdata file of the DC sweeps into a list of rows
proc ::searchsizer::optable::read_columns {path count} {
    if {![file readable $path]} {
        return -code error "optable: table file $path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set first 1
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {$first} {
            set first 0
            continue
        }
        if {[llength $line] != $count + 1} {
            return -code error "optable: $path: row '$line' has [llength $line] columns, not [expr {$count + 1}]"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                return -code error "optable: $path: value '$value' is not a number"
            }
        }
        lappend rows [lrange $line 1 end]
    }
    return $rows
}

# Loads the tables of one model, process and temperature into the cache.
proc ::searchsizer::optable::load {root model process temperature} {
    variable cache
    variable vgs_grid
    variable vds_grid
    variable vsb_values
    variable cap_vgs
    variable cap_vds
    variable cap_vsb
    variable finger_width
    variable probe_area
    variable probe_perimeter

    set name "$model $process $temperature"
    if {[info exists cache($name)]} {
        return $name
    }
    set folder [run_folder $root $model $process $temperature]
    if {![current $folder [deck $model $process $temperature]]} {
        return -code error "optable: no current table for $model at $process, $temperature C in $folder (run the tables verb)"
    }
    set sign [expr {[kind $model] eq "n" ? 1 : -1}]
    set lengths [device_lengths $model]
    set count [expr {3 * [llength $lengths]}]
    set points [expr {[llength [values $vgs_grid]] * [llength [values $vds_grid]]}]
    set data [dict create]
    for {set v 0} {$v < [llength $vsb_values]} {incr v} {
        set rows [read_columns [file join $folder dc_$v.txt] $count]
        if {[llength $rows] != $points} {
            return -code error "optable: [file join $folder dc_$v.txt] has [llength $rows] rows, not $points"
        }
        set index 0
        foreach l $lengths {
            set column [expr {3 * $index}]
            foreach quantity {id gm gds} offset {0 1 2} {
                set list {}
                foreach row $rows {
                    set value [lindex $row [expr {$column + $offset}]]
                    if {$quantity eq "id"} {
                        set value [expr {$sign * $value}]
                    }
                    lappend list [expr {$value / $finger_width}]
                }
                dict lappend data "$l $quantity" $list
            }
            incr index
        }
    }

    # off current, one column a length and finger width
    set widths [llength $::searchsizer::optable::off_widths]
    set rows [read_columns [file join $folder off.txt] [expr {$widths * [llength $lengths]}]]
    if {[llength $rows] != [llength [values $::searchsizer::optable::off_vds]]} {
        return -code error "optable: [file join $folder off.txt] has [llength $rows] rows, not [llength [values $::searchsizer::optable::off_vds]]"
    }
    set index 0
    foreach l $lengths {
        set list {}
        foreach row $rows {
            set values {}
            foreach width $::searchsizer::optable::off_widths column [lrange $row [expr {$index * $widths}] [expr {($index + 1) * $widths - 1}]] {
                lappend values [expr {$sign * $column / $width}]
            }
            lappend list $values
        }
        dict set data "$l off" $list
        incr index
    }

    # capacitance lines: cap INDEX FORM TERMINAL VGS VDS VSB VALUE
    set channel [open [file join $folder run.log] r]
    set text [read $channel]
    close $channel
    set caps [dict create]
    foreach line [split $text \n] {
        if {![string match "cap *" $line]} continue
        if {[llength $line] != 8} {
            return -code error "optable: [file join $folder run.log]: garbled line '$line'"
        }
        lassign $line - index form terminal vgs vds vsb value
        if {![string is double -strict $value] || abs($value) > 1e-9} {
            return -code error "optable: [file join $folder run.log]: garbled line '$line'"
        }
        dict set caps "$index $form $terminal $vgs $vds $vsb" $value
    }
    set index 0
    foreach l $lengths {
        incr index
        foreach terminal {g d s} {
            foreach kind {intrinsic area perimeter} {
                set list {}
                foreach vsb $cap_vsb {
                    foreach vgs $cap_vgs {
                        foreach vds $cap_vds {
                            foreach form {a b c} {
                                set key "$index $form $terminal $vgs $vds $vsb"
                                if {![dict exists $caps $key]} {
                                    return -code error "optable: [file join $folder run.log]: no capacitance for $key"
                                }
                                set c($form) [dict get $caps $key]
                            }
                            switch -- $kind {
                                intrinsic {set value [expr {$c(a) / $finger_width}]}
                                area {set value [expr {($c(b) - $c(a)) / $probe_area}]}
                                perimeter {set value [expr {($c(c) - $c(a)) / $probe_perimeter}]}
                            }
                            lappend list $value
                        }
                    }
                }
                dict set data "$l c$terminal $kind" $list
            }
        }
    }
    set cache($name) $data
    return $name
}

# linear weights of a value on a regular grid, with a little slack at the ends
proc ::searchsizer::optable::locate {value start step count what} {
    variable grid_slack
    set stop [expr {$start + ($count - 1) * $step}]
    if {$value < $start - $grid_slack || $value > $stop + $grid_slack} {
        return -code error "optable: $what = $value is outside the table ([format %g $start] to [format %g $stop])"
    }
    set value [expr {min(max($value, $start), $stop)}]
    set position [expr {($value - $start) / $step}]
    set i [expr {min(int(floor($position)), $count - 2)}]
    return [list $i [expr {$position - $i}]]
}

proc ::searchsizer::optable::locate_list {value list what} {
    variable grid_slack
    set count [llength $list]
    set first [lindex $list 0]
    set last [lindex $list end]
    if {$value < $first - $grid_slack || $value > $last + $grid_slack} {
        return -code error "optable: $what = $value is outside the table ($first to $last)"
    }
    set value [expr {min(max($value, $first), $last)}]
    for {set i 0} {$i < $count - 2} {incr i} {
        if {$value < [lindex $list [expr {$i + 1}]]} break
    }
    set low [lindex $list $i]
    set high [lindex $list [expr {$i + 1}]]
    return [list $i [expr {($value - $low) / ($high - $low)}]]
}

proc ::searchsizer::optable::grid_counts {} {
    variable vgs_grid
    variable vds_grid
    variable counts
    if {![info exists counts]} {
        set counts [list [llength [values $vgs_grid]] [llength [values $vds_grid]]]
    }
    return $counts
}

proc ::searchsizer::optable::length_key {table l} {
    variable cache
    lassign $table model
    foreach length [device_lengths $model] {
        if {abs($length - $l) < 1e-9} {
            return $length
        }
    }
    return -code error "optable: $model has no table at L = $l um (tabulated: [device_lengths $model])"
}

# Interpolates id, gm or gds per um of width at a bias, in magnitudes. Values
# are interpolated on a log scale where all eight neighbours are positive,
# because below threshold they change by decades across the grid.
proc ::searchsizer::optable::lookup {table quantity l vgs vds vsb} {
    variable cache
    variable vgs_grid
    variable vds_grid
    variable vsb_values
    if {$quantity ni {id gm gds}} {
        return -code error "optable: unknown quantity '$quantity'"
    }
    set length [length_key $table $l]
    lassign $vgs_grid g0 - gstep
    lassign $vds_grid d0 - dstep
    lassign [grid_counts] ng nd
    lassign [locate $vgs $g0 $gstep $ng vgs] ig fg
    lassign [locate $vds $d0 $dstep $nd vds] id fd
    lassign [locate_list $vsb $vsb_values vsb] ib fb
    set planes [dict get $cache($table) "$length $quantity"]
    set corners {}
    foreach b {0 1} {
        set plane [lindex $planes [expr {$ib + $b}]]
        foreach d {0 1} {
            foreach g {0 1} {
                lappend corners [lindex $plane [expr {($id + $d) * $ng + $ig + $g}]]
            }
        }
    }
    set positive 1
    foreach value $corners {
        if {$value <= 0} {
            set positive 0
            break
        }
    }
    set weights {}
    foreach b {0 1} {
        set wb [expr {$b ? $fb : 1 - $fb}]
        foreach d {0 1} {
            set wd [expr {$d ? $fd : 1 - $fd}]
            foreach g {0 1} {
                lappend weights [expr {$wb * $wd * ($g ? $fg : 1 - $fg)}]
            }
        }
    }
    set sum 0.0
    if {$positive} {
        foreach value $corners weight $weights {
            set sum [expr {$sum + $weight * log($value)}]
        }
        return [expr {exp($sum)}]
    }
    foreach value $corners weight $weights {
        set sum [expr {$sum + $weight * $value}]
    }
    return $sum
}

# Capacitance in farads of one terminal (g, d or s) of a device of total width w,
# with the junction area and perimeter of that terminal as given, at a bias.
proc ::searchsizer::optable::capacitance {table terminal l w area perimeter vgs vds vsb} {
    variable cache
    variable cap_vgs
    variable cap_vds
    variable cap_vsb
    if {$terminal ni {g d s}} {
        return -code error "optable: unknown terminal '$terminal'"
    }
    set length [length_key $table $l]
    lassign [locate_list $vgs $cap_vgs vgs] ig fg
    lassign [locate_list $vds $cap_vds vds] id fd
    lassign [locate_list $vsb $cap_vsb vsb] ib fb
    set ng [llength $cap_vgs]
    set nd [llength $cap_vds]
    set result 0.0
    foreach kind {intrinsic area perimeter} scale [list $w $area $perimeter] {
        set list [dict get $cache($table) "$length c$terminal $kind"]
        set value 0.0
        foreach b {0 1} {
            set wb [expr {$b ? $fb : 1 - $fb}]
            foreach g {0 1} {
                set wg [expr {$g ? $fg : 1 - $fg}]
                foreach d {0 1} {
                    set wd [expr {$d ? $fd : 1 - $fd}]
                    set weight [expr {$wb * $wg * $wd}]
                    if {$weight == 0} continue
                    set index [expr {(($ib + $b) * $ng + $ig + $g) * $nd + $id + $d}]
                    set value [expr {$value + $weight * [lindex $list $index]}]
                }
            }
        }
        set result [expr {$result + $scale * $value}]
    }
    return $result
}

# Threshold by the constant-current criterion: the gate-source voltage at which
# the drain current per um reaches vth_current / L, found by bisection on the
# table. The result is a magnitude; a device that never reaches the current
# within the table, or carries it at zero gate drive, is an error.
proc ::searchsizer::optable::vth {table l vds {vsb 0.0}} {
    variable vth_current
    variable vgs_grid
    lassign $vgs_grid low high
    set target [expr {$vth_current / $l}]
    if {[lookup $table id $l $low $vds $vsb] >= $target} {
        return -code error "optable: [lindex $table 0] at L = $l carries [format %.3g $target] A/um already at Vgs = 0"
    }
    if {[lookup $table id $l $high $vds $vsb] < $target} {
        return -code error "optable: [lindex $table 0] at L = $l never reaches [format %.3g $target] A/um within the table"
    }
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[lookup $table id $l $middle $vds $vsb] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set result [expr {($low + $high) / 2.0}]
    if {$result <= 0} {
        return -code error "optable: threshold of [lindex $table 0] at L = $l is not positive"
    }
    return $result
}

# Off current per um of a device with fingers of width w, the gate, source and
# bulk together and vds across it. Interpolated linearly in the drain voltage
# and in 1/W, as the kit's bins scale their parameters, on a log scale.
proc ::searchsizer::optable::off_current {table l w vds} {
    variable cache
    variable off_widths
    variable off_vds
    set length [length_key $table $l]
    lassign $off_vds o0 - ostep
    lassign [locate $vds $o0 $ostep [llength [values $off_vds]] vds] iv fv
    set first [lindex $off_widths 0]
    set last [lindex $off_widths end]
    if {$w < $first - 1e-9 || $w > $last + 1e-9} {
        return -code error "optable: finger width $w is outside the off-current table ($first to $last um)"
    }
    set inverse [lmap width $off_widths {expr {1.0 / $width}}]
    for {set i 0} {$i < [llength $off_widths] - 2} {incr i} {
        if {$w < [lindex $off_widths [expr {$i + 1}]]} break
    }
    set fw [expr {(1.0 / $w - [lindex $inverse $i]) / ([lindex $inverse [expr {$i + 1}]] - [lindex $inverse $i])}]
    set rows [dict get $cache($table) "$length off"]
    set sum 0.0
    set linear 0.0
    set positive 1
    foreach v {0 1} {
        set wv [expr {$v ? $fv : 1 - $fv}]
        foreach k {0 1} {
            set weight [expr {$wv * ($k ? $fw : 1 - $fw)}]
            set value [lindex $rows [expr {$iv + $v}] [expr {$i + $k}]]
            if {$value <= 0} {
                set positive 0
            } else {
                set sum [expr {$sum + $weight * log($value)}]
            }
            set linear [expr {$linear + $weight * $value}]
        }
    }
    return [expr {$positive ? exp($sum) : $linear}]
}

# Pelgrom coefficient of a model's threshold in V um, read from the kit.
proc ::searchsizer::optable::pelgrom {model} {
    set path [file join [kit_root] continuous models_global.spice]
    if {![file readable $path]} {
        return -code error "optable: kit model file $path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set pattern "sw_mm_vth0_sky130_fd_pr__${model}\\s*=\\s*(\\S+)"
    if {![regexp -line $pattern $text -> value]} {
        return -code error "optable: $path has no sw_mm_vth0 for $model"
    }
    if {![string is double -strict $value]} {
        return -code error "optable: $path: sw_mm_vth0 of $model is '$value', not a number"
    }
    return $value
}

# The id, gm and gds planes of one length, for repeated look-ups by operating.
proc ::searchsizer::optable::planes {table l} {
    variable cache
    grid_counts
    set length [length_key $table $l]
    return [list [dict get $cache($table) "$length id"] [dict get $cache($table) "$length gm"] \
        [dict get $cache($table) "$length gds"]]
}

# id, gm and gds per um at one bias in one pass, for the transient of the
# latch. The bias is clamped into the grid, because a node of a switching latch
# can overshoot a supply by some tens of mV.
proc ::searchsizer::optable::operating {planes vgs vds vsb} {
    variable vgs_grid
    variable vds_grid
    variable vsb_values
    variable counts
    lassign $vgs_grid g0 g1 gstep
    lassign $vds_grid d0 d1 dstep
    lassign $counts ng nd
    set vgs [expr {min(max($vgs, $g0), $g1)}]
    set vds [expr {min(max($vds, $d0), $d1)}]
    set position [expr {($vgs - $g0) / $gstep}]
    set ig [expr {min(int($position), $ng - 2)}]
    set fg [expr {$position - $ig}]
    set position [expr {($vds - $d0) / $dstep}]
    set id [expr {min(int($position), $nd - 2)}]
    set fd [expr {$position - $id}]

    # the body planes are unevenly spaced
    set last [expr {[llength $vsb_values] - 2}]
    set vsb [expr {min(max($vsb, 0.0), [lindex $vsb_values end])}]
    for {set ib 0} {$ib < $last} {incr ib} {
        if {$vsb < [lindex $vsb_values [expr {$ib + 1}]]} break
    }
    set low [lindex $vsb_values $ib]
    set fb [expr {($vsb - $low) / ([lindex $vsb_values [expr {$ib + 1}]] - $low)}]

    set k00 [expr {$id * $ng + $ig}]
    set k10 [expr {$k00 + $ng}]
    set w0 [expr {(1 - $fd) * (1 - $fg)}]
    set w1 [expr {(1 - $fd) * $fg}]
    set w2 [expr {$fd * (1 - $fg)}]
    set w3 [expr {$fd * $fg}]
    set result {}
    foreach quantity $planes {
        set sum {}
        foreach b [list $ib [expr {$ib + 1}]] {
            set plane [lindex $quantity $b]
            lappend sum [lindex $plane $k00] [lindex $plane [expr {$k00 + 1}]] \
                [lindex $plane $k10] [lindex $plane [expr {$k10 + 1}]]
        }
        lassign $sum a0 a1 a2 a3 b0 b1 b2 b3
        if {$a0 > 0 && $a1 > 0 && $a2 > 0 && $a3 > 0 && $b0 > 0 && $b1 > 0 && $b2 > 0 && $b3 > 0} {
            set first [expr {$w0 * log($a0) + $w1 * log($a1) + $w2 * log($a2) + $w3 * log($a3)}]
            set second [expr {$w0 * log($b0) + $w1 * log($b1) + $w2 * log($b2) + $w3 * log($b3)}]
            lappend result [expr {exp((1 - $fb) * $first + $fb * $second)}]
        } else {
            set first [expr {$w0 * $a0 + $w1 * $a1 + $w2 * $a2 + $w3 * $a3}]
            set second [expr {$w0 * $b0 + $w1 * $b1 + $w2 * $b2 + $w3 * $b3}]
            lappend result [expr {(1 - $fb) * $first + $fb * $second}]
        }
    }
    return $result
}
