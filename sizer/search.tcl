package provide searchsizer::search 0.1
package require searchsizer::spec
package require searchsizer::corners
package require searchsizer::topology
package require searchsizer::write

namespace eval ::searchsizer::search {
    namespace export run score moves

    # the figure of the model that each binding row judges; the systematic
    # offset has no model, because the lumped latch is symmetric
    variable row_figures {
        delay_1mv delay_ns
        offset_sigma offset_sigma_mv
        noise_rms noise_mv
        energy_1v2 energy_fj
        idd_stopped idd_ua
    }

    # A delay that never resolves counts as this many half periods, and any
    # other figure that the model cannot give adds this much shortfall.
    variable unresolved_weight 4.0
    variable unresolved_shortfall 10.0
    variable half_period_ns 5.0

    # width steps, finger limits and the widest devices, um
    variable width_step 1.5
    variable finger_most 5.0
    variable finger_least 0.42
    variable width_most 120.0

    # groups of devices sized together, for each topology
    variable groups {
        conventional {
            tail {Mtail}
            pair {M1 M2}
            latch_n {M3 M4}
            latch_p {M5 M6}
            reset {M7 M8}
            reset_xy {Mrx Mry}
        }
        dualfoot {
            tail {Mtail}
            pair {M1 M2}
            latch_n {M3 M4}
            latch_p {M5 M6}
            reset {M7 M8}
            feet {M13 M14}
            chain_first {Mdn1 Mdp1}
            chain_second {Mdn2 Mdp2}
            reset_xy {Mrx Mry}
        }
        doubletail {
            tail1 {Mtail1}
            pair {M1 M2}
            precharge {M3 M4}
            tail2 {Mtail2}
            latch_p {M5 M6}
            latch_n {M7 M8}
            transfer {M9 M10}
            output_n {Mon Mop}
            output_p {Mpon Mpop}
            clock_first {Mcn1 Mcp1}
            clock_first_n {Mcn1}
            clock_second {Mcn2 Mcp2}
            boost {Mboost}
        }
    }

    # n devices that may take nfet_01v8 in place of nfet_01v8_lvt, because
    # they sit off with the full supply across them while the clock is stopped
    variable standard_groups {
        conventional {
            tail {Mtail}
        }
        dualfoot {
            tail {Mtail}
            feet {M13 M14}
        }
        doubletail {
            tail1 {Mtail1}
            clock_first_n {Mcn1}
            clock_second_n {Mcn2}
            output_n {Mon Mop}
        }
    }

    # devices that must keep an even finger count, for the common centroid of
    # the pair and the tail on the centre line
    variable even_fingers {Mtail Mtail1 M1 M2}

    # the corner of each figure of the trade-off between delay, offset and
    # clock-stopped current
    variable tradeoff_corners {
        delay ss_1v0_m40
        offset fs_1v0_m40
        idd fs_1v4_125
    }

    # devices that an option adds, at their size when the option is first taken
    variable option_devices {
        reset_xy {
            Mrx {model pfet_01v8_lvt w 1.0 l 0.35 nf 1}
            Mry {model pfet_01v8_lvt w 1.0 l 0.35 nf 1}
        }
        boost {
            Mboost {model nfet_01v8_lvt w 2.0 l 1.0 nf 1}
        }
    }
}

# The table that the corner selector reads: the delay row takes the slower of
# the steady and the after-stop decision, and the clock-stopped row the greater
# current of the two clock levels.
proc ::searchsizer::search::row_table {figures} {
    set table [dict create]
    dict for {corner values} $figures {
        set steady [dict get $values delay_steady_ns]
        set stop [dict get $values delay_stop_ns]
        if {"unresolved" in [list $steady $stop]} {
            dict set values delay_ns unresolved
        } else {
            dict set values delay_ns [expr {max([number $corner $steady], [number $corner $stop])}]
        }
        dict set values idd_ua [expr {max([number $corner [dict get $values idd_low_ua]], \
            [number $corner [dict get $values idd_high_ua]])}]
        dict set table $corner $values
    }
    return $table
}

proc ::searchsizer::search::number {corner value} {
    return [searchsizer::corners::decimal "corner $corner" $value]
}

# Scores a candidate from its figures at every corner. The shortfall adds up
# the excess of each binding row over its limit at every corner, as a fraction
# of the limit, so that a move that helps one corner shows before the worst
# corner turns. A delay that did not resolve counts with the model's late
# delay, taken with the clock held high, or else at unresolved_weight times the
# half period, and an offset or noise that the model could not give adds
# unresolved_shortfall. The search takes the fewest rows unmet at their worst
# corner, so that a row once met is never traded for a row out of reach, then
# the least shortfall, the least energy and the least area.
proc ::searchsizer::search::score {spec figures area} {
    variable row_figures
    variable unresolved_weight
    variable unresolved_shortfall
    variable half_period_ns
    set table [row_table $figures]

    # a screening run has only some corners, and judges each row at those
    set present [dict keys $table]
    set judged [dict create]
    dict for {row figure} $row_figures {
        set limits [dict get $spec rows $row]
        if {[dict exists $limits corners]} {
            set names [dict get $limits corners]
        } else {
            set names [dict keys [dict get $spec corners]]
        }
        set names [lmap name $names {expr {$name in $present ? $name : [continue]}}]
        if {[llength $names] == 0} continue
        dict set spec rows $row corners $names
        dict set judged $row $figure
    }
    set picks [searchsizer::corners::select $spec $table $judged]
    set shortfall 0.0
    set rows [dict create]
    dict for {row pick} $picks {
        lassign $pick corner value
        set limits [dict get $spec rows $row]
        dict set rows $row [list $corner $value [searchsizer::corners::meets $limits $value]]
        set max [dict get $limits max]
        set figure [dict get $row_figures $row]
        foreach name [dict get $limits corners] {
            set value [dict get $table $name $figure]
            if {$value eq "unresolved" && $figure ne "delay_ns"} {
                set shortfall [expr {$shortfall + $unresolved_shortfall}]
                continue
            }
            if {$value eq "unresolved"} {
                set value [expr {$unresolved_weight * $half_period_ns}]
                if {[dict exists $table $name delay_late_ns]} {
                    set late [dict get $table $name delay_late_ns]
                    if {[string is double -strict $late]} {
                        set value $late
                    }
                }
            }
            set value [searchsizer::corners::decimal "row $row at $name" $value]
            if {$value > $max} {
                set shortfall [expr {$shortfall + ($value - $max) / double($max)}]
            }
        }
    }
    set energy 0.0
    if {[dict exists $rows energy_1v2]} {
        set energy [lindex [dict get $rows energy_1v2] 1]
    }
    set unmet 0
    dict for {row pick} $rows {
        if {![lindex $pick 2]} {
            incr unmet
        }
    }
    return [dict create unmet $unmet shortfall $shortfall energy $energy area $area rows $rows]
}

# 1 if score a is better than score b
proc ::searchsizer::search::better {a b} {
    set tolerance 1e-9
    foreach key {unmet shortfall energy area} {
        set x [dict get $a $key]
        set y [dict get $b $key]
        if {$x < $y - $tolerance * max(abs($y), 1.0)} {
            return 1
        }
        if {$x > $y + $tolerance * max(abs($y), 1.0)} {
            return 0
        }
    }
    return 0
}

# gate area of every device, um2
proc ::searchsizer::search::area {sizes} {
    set total 0.0
    dict for {name device} [dict get $sizes devices] {
        set total [expr {$total + [dict get $device w] * [dict get $device l]}]
    }
    return $total
}

# fingers for a width: the fewest of at most finger_most um
proc ::searchsizer::search::fingers {name w} {
    variable finger_most
    variable even_fingers
    set nf [expr {max(1, int(ceil($w / $finger_most - 1e-9)))}]
    if {$name in $even_fingers && $nf % 2} {
        incr nf
    }
    return $nf
}

# A width rounded so that each finger is a whole number of 10 nm. The kit's
# generator draws each half of a finger on the 5 nm grid, rounding up, so a
# finger of an odd number of 5 nm is drawn 5 nm wide of its size, which LVS
# refuses on a finger under about 0.5 um.
proc ::searchsizer::search::grid_width {w nf} {
    set finger [expr {round($w / $nf / 0.01) * 0.01}]
    return [expr {round($finger * $nf * 1000.0) / 1000.0}]
}

proc ::searchsizer::search::resize {sizes name w} {
    variable finger_least
    variable width_most
    set nf [fingers $name $w]
    set w [grid_width $w $nf]
    if {$w / $nf < $finger_least - 1e-9 || $w > $width_most + 1e-9} {
        return ""
    }
    dict set sizes devices $name w $w
    dict set sizes devices $name nf $nf
    return $sizes
}

# The neighbours of a candidate, as a list of {description sizes}: each group
# wider and narrower, longer and shorter along the tabulated lengths, the
# other model where the tables have it, and each option taken or left. A
# stride of 2 takes two steps of width and length at once.
proc ::searchsizer::search::moves {sizes lengths {stride 1}} {
    variable groups
    variable standard_groups
    variable width_step
    variable option_devices
    set topology [dict get $sizes topology]
    if {![dict exists $groups $topology]} {
        return -code error "search: no groups for the topology '$topology'"
    }
    set result {}
    set devices [dict get $sizes devices]
    dict for {group members} [dict get $groups $topology] {
        if {![dict exists $devices [lindex $members 0]]} continue

        # width
        set step [expr {$width_step ** $stride}]
        foreach factor [list $step [expr {1.0 / $step}]] word {wider narrower} {
            set next $sizes
            foreach name $members {
                if {$next eq ""} break
                set next [resize $next $name [expr {[dict get $devices $name w] * $factor}]]
            }
            if {$next ne ""} {
                lappend result [list "$group $word" $next]
            }
        }

        # length, one tabulated step
        foreach direction {1 -1} word {longer shorter} {
            set next $sizes
            foreach name $members {
                set model [dict get $devices $name model]
                set available [dict get $lengths $model]
                set index [lsearch -real $available [dict get $devices $name l]]
                set index [expr {$index + $direction * $stride}]
                if {$index < 0 || $index >= [llength $available]} {
                    set next ""
                    break
                }
                dict set next devices $name l [lindex $available $index]
            }
            if {$next ne ""} {
                lappend result [list "$group $word" $next]
            }
        }
    }

    # the standard-threshold n device where it leaks with the clock stopped
    dict for {group members} [dict get $standard_groups $topology] {
        if {![dict exists $devices [lindex $members 0]]} continue
        set model [dict get $devices [lindex $members 0] model]
        set other [expr {$model eq "nfet_01v8_lvt" ? "nfet_01v8" : "nfet_01v8_lvt"}]
        if {![dict exists $lengths $other]} continue
        set next $sizes
        foreach name $members {
            if {[lsearch -real [dict get $lengths $other] [dict get $devices $name l]] < 0} {
                set next ""
                break
            }
            dict set next devices $name model $other
        }
        if {$next ne ""} {
            lappend result [list "$group $other" $next]
        }
    }

    # options
    foreach option [searchsizer::topology::option_names $topology] {
        set next $sizes
        set value [expr {1 - [dict get $sizes options $option]}]
        dict set next options $option $value
        if {[dict exists $option_devices $option]} {
            dict for {name device} [dict get $option_devices $option] {
                if {$value} {
                    dict set next devices $name $device
                } else {
                    dict unset next devices $name
                }
            }
        }
        lappend result [list "$option [expr {$value ? "taken" : "left"}]" $next]
    }
    return $result
}

# Searches from a start by steps to the best neighbour. Each round scores
# every neighbour of the incumbent at every corner and moves to the best of
# them if it beats the incumbent. When none does, the neighbours two steps
# away are tried once, and the search stops when none of those does either,
# or after budget candidates. evaluate is a command prefix called with a list of
# sizes and a list of corners, which returns a list of dicts of corner and
# figures. A candidate met again is not evaluated again. Every candidate
# evaluated is kept in the result's list evaluated, with its round, move and
# figures, and taken 1 where the search moved to it.
proc ::searchsizer::search::run {spec start evaluate lengths budget {report puts}} {
    set corners [dict keys [dict get $spec corners]]
    set figures [lindex [{*}$evaluate [list $start] $corners] 0]
    set incumbent $start
    set best [score $spec $figures [area $start]]
    set best_figures $figures
    set seen [dict create $start $best]
    set count 1
    set history [list [list start $best]]
    set evaluated [list [dict create candidate 1 round 0 move start taken 1 \
        sizes $start figures $figures]]
    set reached [reach [dict create] $best]
    {*}$report "search: start, [summary $best]"
    set round 0
    set stride 1
    while {$count < $budget} {
        incr round
        set neighbours {}
        foreach pair [moves $incumbent $lengths $stride] {
            if {![dict exists $seen [lindex $pair 1]]} {
                lappend neighbours $pair
            }
        }
        if {$count + [llength $neighbours] > $budget} {
            set neighbours [lrange $neighbours 0 [expr {$budget - $count - 1}]]
        }
        if {[llength $neighbours] == 0} break
        set results [{*}$evaluate [lmap pair $neighbours {lindex $pair 1}] $corners]
        set improved 0
        foreach pair $neighbours result $results {
            lassign $pair description sizes
            set candidate [score $spec $result [area $sizes]]
            dict set seen $sizes $candidate
            set reached [reach $reached $candidate]
            incr count
            lappend evaluated [dict create candidate $count round $round \
                move "$description[expr {$stride > 1 ? ", two steps" : ""}]" taken 0 \
                sizes $sizes figures $result]
            if {[better $candidate $best]} {
                set best $candidate
                set best_figures $result
                set incumbent $sizes
                set move $description
                set improved 1
                set chosen [expr {[llength $evaluated] - 1}]
            }
        }
        if {$improved} {
            lset evaluated $chosen [dict replace [lindex $evaluated $chosen] taken 1]
        }
        if {!$improved && $stride == 1} {
            {*}$report "search: round $round ($count candidates), no neighbour is better, trying steps twice as long"
            set stride 2
            continue
        }
        if {!$improved} {
            {*}$report "search: round $round, no neighbour is better, stopping after $count candidates"
            break
        }
        if {$stride > 1} {
            set move "$move, two steps"
        }
        set stride 1
        lappend history [list $move $best]
        {*}$report "search: round $round ($count candidates), $move, [summary $best]"
    }
    if {$count >= $budget} {
        {*}$report "search: stopped at the budget of $budget candidates"
    }
    return [dict create sizes $incumbent score $best figures $best_figures history $history \
        candidates $count reached $reached evaluated $evaluated]
}

# The best worst-corner figure of each row over every candidate scored, as
# a dict of row and {corner value}. An unresolved figure is the worst.
proc ::searchsizer::search::reach {reached score} {
    dict for {row pick} [dict get $score rows] {
        lassign $pick corner value
        if {![dict exists $reached $row]} {
            dict set reached $row [list $corner $value]
            continue
        }
        set old [lindex [dict get $reached $row] 1]
        if {$old eq "unresolved" && $value ne "unresolved"
                || $old ne "unresolved" && $value ne "unresolved" && $value < $old} {
            dict set reached $row [list $corner $value]
        }
    }
    return $reached
}

proc ::searchsizer::search::order {a b} {
    set x [lindex $a 1]
    set y [lindex $b 1]
    if {[better $x $y]} {
        return -1
    }
    if {[better $y $x]} {
        return 1
    }
    return 0
}

proc ::searchsizer::search::shown {value} {
    if {![string is double -strict $value]} {
        return $value
    }
    return [format %.4g $value]
}

proc ::searchsizer::search::summary {score} {
    set parts [list "[dict get $score unmet] rows unmet" "shortfall [shown [dict get $score shortfall]]"]
    dict for {row pick} [dict get $score rows] {
        lassign $pick corner value met
        lappend parts "$row [shown $value] at $corner[expr {$met ? "" : " (unmet)"}]"
    }
    return [join $parts ", "]
}

# Lines that close a search: each binding row with its worst corner, and for
# an unmet row the best figure that the search reached.
proc ::searchsizer::search::verdict {result} {
    set lines {}
    dict for {row pick} [dict get $result score rows] {
        lassign $pick corner value met
        if {$met} {
            lappend lines "size: $row met, worst [shown $value] at $corner"
            continue
        }
        set line "size: $row not met, [shown $value] at $corner, which binds"
        lassign [dict get $result reached $row] best_corner best_value
        if {$best_value ne $value} {
            append line ", best figure reached [shown $best_value] at $best_corner by another candidate"
        }
        lappend lines $line
    }
    return $lines
}

# Evaluates candidates at corners with the lumped model. Each corner has a
# worker process of its own, `searchsizer.tcl serve`, which loads the corner's
# tables once and then evaluates one sizes file at a time, so that a round
# does not pay for the tables again. Each candidate is written to a sizes
# file of its own under folder.
proc ::searchsizer::search::workers {root limits folder candidates corners} {
    variable serial
    variable servers
    if {![info exists serial]} {
        set serial 0
        set servers [dict create]
    }
    file mkdir $folder
    set paths {}
    foreach sizes $candidates {
        set path [file join $folder candidate_[incr serial].tcl]
        searchsizer::write::sizes $sizes $path "sizer/search.tcl"
        lappend paths $path
    }

    # one queue and one request in flight at each corner
    set script [file join $root sizer searchsizer.tcl]
    set queues [dict create]
    set results [dict create]
    set failures {}
    foreach corner $corners {
        if {![dict exists $servers $corner]} {
            set channel [open [list | [info nameofexecutable] $script serve \
                -corner $corner -limits $limits 2>@1] r+]
            fconfigure $channel -buffering line -blocking 1
            dict set servers $corner $channel
        }
        set queue {}
        set index 0
        foreach path $paths {
            lappend queue [list $index $path]
            incr index
        }
        dict set queues $corner $queue
    }
    set waiting 0
    foreach corner $corners {
        if {[send $corner $queues]} {
            incr waiting
        }
    }
    variable event
    while {$waiting > 0} {
        vwait ::searchsizer::search::event
        lassign $event corner line
        set channel [dict get $servers $corner]
        lassign [lindex [dict get $queues $corner] 0] index path
        dict set queues $corner [lrange [dict get $queues $corner] 1 end]
        if {$line eq ""} {
            fileevent $channel readable {}
            catch {close $channel} message
            dict unset servers $corner
            lappend failures "$corner: the worker stopped while evaluating $path"
            incr waiting -1
            continue
        }
        if {![regexp {^figures (\S+) (.*)$} $line -> name figures] || $name ne $corner
                || [catch {lindex $figures 0} figures] || [catch {dict size $figures}]} {
            lappend failures "$corner: [string trim $line]"
        } else {
            dict set results $index $corner $figures
        }
        fileevent $channel readable {}
        if {![send $corner $queues]} {
            incr waiting -1
        }
    }
    if {[llength $failures] > 0} {
        return -code error "search: [llength $failures] evaluations failed, the first: [lindex $failures 0]"
    }
    set list {}
    for {set i 0} {$i < [llength $candidates]} {incr i} {
        lappend list [dict get $results $i]
    }
    return $list
}

# Sends the next sizes file of a corner's queue to its worker; 0 if none is left.
proc ::searchsizer::search::send {corner queues} {
    variable servers
    set queue [dict get $queues $corner]
    if {[llength $queue] == 0} {
        return 0
    }
    set channel [dict get $servers $corner]
    puts $channel [lindex $queue 0 1]
    fileevent $channel readable [list ::searchsizer::search::collect $corner $channel]
    return 1
}

proc ::searchsizer::search::collect {corner channel} {
    variable event
    if {[gets $channel line] < 0} {
        set line ""
    }
    set event [list $corner $line]
}

# Stops the workers of every corner.
proc ::searchsizer::search::stop_workers {} {
    variable servers
    if {![info exists servers]} {
        return
    }
    dict for {corner channel} $servers {
        catch {close $channel}
    }
    set servers [dict create]
}

# Writes every candidate that the search evaluated, one a line, as a Tcl
# dict of candidate, round, move, taken, sizes and figures. The dicts are
# rebuilt so that a sizes file's line breaks do not split a line.
proc ::searchsizer::search::write_history {result path {generator sizer/search.tcl}} {
    set lines [list "# generated by $generator, do not edit" \
        "# every candidate that the search evaluated, one a line"]
    foreach entry [dict get $result evaluated] {
        set sizes [dict get $entry sizes]
        dict set sizes options [list {*}[dict get $sizes options]]
        dict set sizes devices [dict map {name device} [dict get $sizes devices] {list {*}$device}]
        set figures [dict map {corner values} [dict get $entry figures] {list {*}$values}]
        set line [list candidate [dict get $entry candidate] round [dict get $entry round] \
            move [dict get $entry move] taken [dict get $entry taken] sizes $sizes figures $figures]
        if {[string first \n $line] >= 0} {
            return -code error "search: candidate [dict get $entry candidate] does not fit on one line of the history"
        }
        lappend lines $line
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Reads a history that write_history wrote and returns its candidates, each
# with the key line added. A garbled line or a history without a candidate is
# an error.
proc ::searchsizer::search::read_history {path} {
    if {![file readable $path]} {
        return -code error "search: history $path: file not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set candidates {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} continue
        set where "history $path line $number"
        if {[catch {dict size $line}]} {
            return -code error "search: $where is not a dict"
        }
        foreach key {candidate round move taken sizes figures} {
            if {![dict exists $line $key]} {
                return -code error "search: $where has no $key"
            }
        }
        if {[catch {dict size [dict get $line figures]}]} {
            return -code error "search: $where has figures that are not a dict of corner and figures"
        }
        foreach key {topology devices} {
            if {[catch {dict get $line sizes $key}]} {
                return -code error "search: $where has sizes without $key"
            }
        }
        lappend candidates [dict replace $line line $number]
    }
    if {[llength $candidates] == 0} {
        return -code error "search: history $path has no candidate"
    }
    return $candidates
}

# One figure of a candidate at a corner, as a number or unresolved where the
# figure may be unresolved.
proc ::searchsizer::search::history_figure {candidate corner figure unresolved} {
    set where "candidate [dict get $candidate candidate]"
    if {[dict exists $candidate line]} {
        append where " (line [dict get $candidate line])"
    }
    set figures [dict get $candidate figures]
    if {![dict exists $figures $corner]} {
        return -code error "search: $where has no figures at corner $corner"
    }
    set values [dict get $figures $corner]
    if {[catch {dict exists $values $figure} present] || !$present} {
        return -code error "search: $where has no figure $figure at corner $corner"
    }
    set value [dict get $values $figure]
    if {$unresolved && $value eq "unresolved"} {
        return $value
    }
    if {[catch {searchsizer::corners::decimal "$figure at $corner" $value} number]} {
        return -code error "search: $where has $figure '$value' at corner $corner, not a number"
    }
    return $number
}

# The three figures of the trade-off and the energy at its worst corner, as
# a dict of delay, offset, idd and energy {corner value}. The delay is the
# slower of the steady and the after-stop decision, and the current the
# greater of the two clock levels.
proc ::searchsizer::search::tradeoff_point {candidate} {
    variable tradeoff_corners
    set corner [dict get $tradeoff_corners delay]
    set delays [lmap figure {delay_steady_ns delay_stop_ns} {
        history_figure $candidate $corner $figure 1
    }]
    if {"unresolved" in $delays} {
        set delay unresolved
    } else {
        set delay [tcl::mathfunc::max {*}$delays]
    }
    set offset [history_figure $candidate [dict get $tradeoff_corners offset] offset_sigma_mv 1]
    set corner [dict get $tradeoff_corners idd]
    set idd [tcl::mathfunc::max [history_figure $candidate $corner idd_low_ua 0] \
        [history_figure $candidate $corner idd_high_ua 0]]

    set energies [dict create]
    dict for {name values} [dict get $candidate figures] {
        dict set energies $name [history_figure $candidate $name energy_fj 1]
    }

    # the greatest energy, as the selector takes it for a row with a max
    set energy [searchsizer::corners::worst {max 1} $energies]
    return [dict create delay $delay offset $offset idd $idd energy $energy]
}

proc ::searchsizer::search::rank {value} {
    return [expr {$value eq "unresolved" ? Inf : $value}]
}

# 1 if point a is dominated by point b: b is no worse in every figure of the
# trade-off and better in one. Unresolved is worse than any number.
proc ::searchsizer::search::dominated {a b} {
    set better 0
    foreach key {delay offset idd} {
        set x [rank [dict get $a $key]]
        set y [rank [dict get $b $key]]
        if {$y > $x} {
            return 0
        }
        if {$y < $x} {
            set better 1
        }
    }
    return $better
}

# The candidates on the edge of the trade-off, those that no other candidate
# dominates, each with its point added, ordered by delay. Equal points are
# all kept.
proc ::searchsizer::search::edge {candidates} {
    set points [lmap candidate $candidates {
        dict replace $candidate point [tradeoff_point $candidate]
    }]
    set result {}
    foreach a $points {
        set kept 1
        foreach b $points {
            if {[dominated [dict get $a point] [dict get $b point]]} {
                set kept 0
                break
            }
        }
        if {$kept} {
            lappend result $a
        }
    }
    return [lsort -command ::searchsizer::search::edge_order $result]
}

proc ::searchsizer::search::edge_order {a b} {
    foreach key {delay offset idd} {
        set x [rank [dict get $a point $key]]
        set y [rank [dict get $b point $key]]
        if {$x < $y} {
            return -1
        }
        if {$x > $y} {
            return 1
        }
    }
    return 0
}

# Devices and options named briefly, devices of equal size together, each
# device as W/L in um with its model where with_model is 1.
proc ::searchsizer::search::size_list {devices options with_model} {
    set texts [dict create]
    dict for {name device} $devices {
        if {$device eq ""} {
            set text none
        } else {
            set text "[shown [dict get $device w]]/[shown [dict get $device l]]"
            if {$with_model} {
                append text " [dict get $device model]"
            }
        }
        dict lappend texts $text $name
    }
    set parts [lmap {text names} $texts {string cat [join $names " "] " " $text}]
    dict for {option value} $options {
        lappend parts "$option $value"
    }
    return [join $parts ", "]
}

# The sizes and options of a candidate that differ from those of the start,
# with the model where it differs.
proc ::searchsizer::search::differences {sizes start} {
    set names [dict keys [dict get $start devices]]
    foreach name [dict keys [dict get $sizes devices]] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    set devices [dict create]
    set models 0
    foreach name $names {
        set device ""
        if {[dict exists $sizes devices $name]} {
            set device [dict get $sizes devices $name]
        }
        set origin ""
        if {[dict exists $start devices $name]} {
            set origin [dict get $start devices $name]
        }
        if {$device eq $origin} continue
        dict set devices $name $device
        if {$device ne "" && $origin ne "" && [dict get $device model] ne [dict get $origin model]} {
            set models 1
        }
    }
    set options [dict create]
    if {[dict exists $sizes options]} {
        dict for {option value} [dict get $sizes options] {
            if {![dict exists $start options $option] || [dict get $start options $option] ne $value} {
                dict set options $option $value
            }
        }
    }
    if {[dict size $devices] == 0 && [dict size $options] == 0} {
        return "as the start"
    }
    return [size_list $devices $options $models]
}

# The Markdown text of the edge's table, each row naming the sizes in which
# it differs from start, the first candidate of the search.
proc ::searchsizer::search::tradeoff_markdown {points start generator} {
    variable tradeoff_corners
    if {[llength $points] == 0} {
        return -code error "search: the trade-off has no point"
    }
    set delay_corner [dict get $tradeoff_corners delay]
    set offset_corner [dict get $tradeoff_corners offset]
    set idd_corner [dict get $tradeoff_corners idd]
    set options [dict create]
    if {[dict exists $start sizes options]} {
        set options [dict get $start sizes options]
    }
    set start_sizes [size_list [dict get $start sizes devices] $options 1]
    set lines [list "<!-- generated by $generator, do not edit -->" \
        "# Trade-off of the search" "" \
        "Each row is a candidate of the search that no other candidate dominates. A candidate is dominated when another is no worse in the delay at $delay_corner, the offset sigma at $offset_corner and the clock-stopped current at $idd_corner, and better in one of them. The delay is the slower of the steady decision and the decision after a stopped clock, and an unresolved delay is worse than any number. The current is the greater of the two clock levels. The energy is the greatest over the corners, at the supply of the energy row." \
        "" \
        "Sizes are W/L in um. Each row names the sizes and options in which it differs from the start of the search, candidate [dict get $start candidate], which has $start_sizes." \
        "" \
        "| Candidate | Move | Sizes that differ | Delay at $delay_corner (ns) | Offset sigma at $offset_corner (mV) | Clock-stopped current at $idd_corner (uA) | Energy (fJ) |" \
        "|---|---|---|---|---|---|---|"]
    foreach point $points {
        lassign [dict get $point point energy] energy_corner energy
        lappend lines "| [dict get $point candidate] | [dict get $point move]\
            | [differences [dict get $point sizes] [dict get $start sizes]]\
            | [shown [dict get $point point delay]] | [shown [dict get $point point offset]]\
            | [shown [dict get $point point idd]] | [shown $energy] at $energy_corner |"
    }
    return "[join $lines \n]\n"
}

proc ::searchsizer::search::write_tradeoff {points start path generator} {
    set text [tradeoff_markdown $points $start $generator]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
