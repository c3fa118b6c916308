#!/usr/bin/env tclsh
package require Tcl 8.6
package require math::special
package require math::linearalgebra

namespace eval ::noisebench {
    variable period 10e-9
    variable read_phase 9.95e-9
    variable warmup_cycles 2
    variable multiples {-2 1 -0.5 0 0.5 -1 2}
    variable repeats 20
    variable passes 3
    variable narrowing 4.0
    variable relative_error 0.1
    variable step_limit 100e-12
    variable step_floor 10e-12
    variable integration_floor 0.1e-9
    variable offset_deck benches/offset.sp
    variable offset_span 50e-3
    variable preset_margin 20e-3
    variable spacing_floor 0.2e-3
}

proc ::noisebench::fail {message} {
    return -code error "noise: $message"
}

proc ::noisebench::read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# SPICE lines with their continuations joined
proc ::noisebench::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# The subcircuit of a cell: its ports, its lines, and every kit transistor
# with the nets on its drain, gate, source and bulk.
proc ::noisebench::read_cell {netlist cell} {
    set inside 0
    set found 0
    set ports {}
    set body {}
    set devices {}
    foreach line [logical_lines [read_text $netlist]] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
                set inside 1
                set found 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            break
        }
        lappend body $line
        if {[string index $first 0] in {x m} && [llength $words] >= 6
                && [regexp {^sky130_fd_pr__[np]fet_} [lindex $words 5]]} {
            lappend devices [dict create name [lindex $words 0] \
                drain [lindex $words 1] gate [lindex $words 2] \
                source [lindex $words 3] bulk [lindex $words 4] \
                model [lindex $words 5] parameters [lrange $words 6 end]]
        }
    }
    if {!$found} {
        fail "no subcircuit $cell in $netlist"
    }
    if {$inside} {
        fail "the subcircuit $cell in $netlist has no .ends"
    }
    if {$ports ne {clk inp inn outp outn vdd vss}} {
        fail "$cell has ports '$ports', not 'clk inp inn outp outn vdd vss'"
    }
    set nets {}
    foreach device $devices {
        foreach terminal {drain gate source bulk} {
            set net [dict get $device $terminal]
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return [dict create cell $cell ports $ports body $body devices $devices nets $nets]
}

# the name under which the bench sees a net of the device under test
proc ::noisebench::probe {cell net} {
    if {$net in [dict get $cell ports]} {
        return "v($net)"
    }
    return "v(xdut.$net)"
}

proc ::noisebench::number {value} {
    if {![string is double -strict $value]} {
        fail "'$value' is not a number"
    }
    return [expr {double($value)}]
}

# Runs one deck with ngspice in the run folder and returns the lines that it
# printed as name = value. An error stops the bench, apart from a failed
# measure that the deck expects and handles itself.
proc ::noisebench::simulate {folder name deck {may_fail {}}} {
    set path [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    if {[catch {exec ngspice -b $path >& $log} message]} {
        fail "ngspice failed on $path (log $log): $message"
    }
    set values [dict create]
    foreach line [split [read_text $log] \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            if {!([regexp {^Error: measure\s+(\S+)\s} $line -> measure] && $measure in $may_fail)} {
                fail "ngspice reported '$line' in $log"
            }
        }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> key value]} {
            dict set values $key $value
        }
    }
    return $values
}

proc ::noisebench::value {values key source} {
    if {![dict exists $values $key]} {
        fail "$source did not print $key"
    }
    return [number [dict get $values $key]]
}

proc ::noisebench::stimulus {cellname inputs} {
    return [string cat \
        ".param tedge=50p\n\n" \
        "* supplies and clock, 100 MHz with the evaluation in the second half\n" \
        "vsupply vdd 0 {vdd}\n" \
        "vground vss 0 0\n" \
        "vclock clk 0 pulse(0 {vdd} 5n {tedge} {tedge} {5n-tedge} 10n)\n\n" \
        "* inputs, inn at half the supply\n" \
        $inputs \
        "vminus inn 0 {vdd/2}\n\n" \
        "* device under test\n" \
        "xdut clk inp inn outp outn vdd vss $cellname\n\n" \
        "* loads\n" \
        "cload_p outp 0 20f\n" \
        "cload_n outn 0 20f\n\n"]
}

# The trip points without noise, from the offset bench's ramps: the upward
# trip point follows decisions below it and the downward one decisions above
# it. A ramp that finds no trip point leaves nothing to centre the levels on.
proc ::noisebench::trip {folder header netlist cellname} {
    variable offset_deck
    variable offset_span
    set lines [split [read_text $offset_deck] \n]
    set deck "[lindex $lines 0]\n.include $header\n.include $netlist\n"
    append deck [join [lrange $lines 1 end] \n]
    set deck [string map [list @TOP@ $cellname] $deck]
    set values [simulate $folder offset $deck]
    set offset [expr {[value $values offset_mv "the offset run"] * 1e-3}]
    set up [expr {[value $values trip_up_mv "the offset run"] * 1e-3}]
    set down [expr {[value $values trip_down_mv "the offset run"] * 1e-3}]
    set found [value $values trips_found "the offset run"]
    if {$found != 2 || abs($offset) >= $offset_span} {
        fail "the offset ramps found no trip point (offset [format %.4g [expr {$offset * 1e3}]] mV, $found trip points)"
    }
    return [dict create below $up above $down]
}

# true when a device gated by each of two nets has the other on its drain or
# source, as in a cross-coupled pair, whichever way round the netlist writes
# the drain and the source
proc ::noisebench::cross_coupled {cell first second} {
    set found {}
    foreach device [dict get $cell devices] {
        set gate [dict get $device gate]
        set channel [list [dict get $device drain] [dict get $device source]]
        if {$gate eq $first && $second in $channel} {
            dict set found $first 1
        }
        if {$gate eq $second && $first in $channel} {
            dict set found $second 1
        }
    }
    return [expr {[dict size $found] == 2}]
}

# The measures that end the integration, chosen by the nets of the cell. Each
# is a time after the clock edge, and the earliest one that happens ends the
# integration. A latch whose outputs are its own cross-coupled nodes
# (comparator_conventional, comparator_dualfoot) integrates until the output
# common mode has fallen to three quarters of the supply, or until a delayed
# clock inside the block rises. In the double-tail latch clkd only ends the
# precharge and the outputs move only after the latch has decided, so there
# the integration ends when the common mode of fn and fp has fallen to half the
# supply, or when the higher latch node has risen to a quarter of it. A cell
# without transistors is a behavioural stand-in that decides on its outputs.
proc ::noisebench::criterion {cell} {
    set nets [dict get $cell nets]
    set doubletail {fn fp latchp latchn}
    set named 0
    foreach net $doubletail {
        if {$net in $nets} {
            incr named
        }
    }
    if {$named == [llength $doubletail]} {
        set lines "let quarter = half/2\n"
        append lines "let first = ([probe $cell fn]+[probe $cell fp])/2\n"
        append lines "let higher = ([probe $cell latchp]+[probe $cell latchn])/2+abs([probe $cell latchp]-[probe $cell latchn])/2\n"
        append lines "meas tran fallen when first=\$&half fall=1 td=\$&edge\n"
        append lines "meas tran started when higher=\$&quarter rise=1 td=\$&edge\n"
        return [dict create kind doubletail ends {fallen started} lines $lines]
    }
    if {[llength [dict get $cell devices]] == 0 || [cross_coupled $cell outp outn]} {
        set lines "let threshold = 1.5*half\n"
        append lines "let common = (v(outp)+v(outn))/2\n"
        append lines "meas tran fallen when common=\$&threshold fall=1 td=\$&edge\n"
        set ends fallen
        if {"clkd" in $nets} {
            append lines "meas tran delayed when [probe $cell clkd]=\$&half rise=1 td=\$&edge\n"
            lappend ends delayed
        }
        return [dict create kind outputs ends $ends lines $lines]
    }
    fail "[dict get $cell cell] has neither the double-tail's nets ([join $doubletail {, }]) nor outputs that are cross-coupled latch nodes, so the end of its integration is not known"
}

# The node voltages of the device under test in the middle of its integration
# on the third cycle, at the trip point. The integration ends at the earliest
# measure of the cell's criterion, and lasts the whole evaluation phase when
# none happens.
proc ::noisebench::bias {folder header netlist cell trip} {
    set cellname [dict get $cell cell]
    set nets [dict get $cell nets]
    set criterion [criterion $cell]
    set deck "* comparator noise bench, node voltages during integration at the trip point\n"
    append deck ".include $header\n.include $netlist\n\n"
    append deck ".param level=$trip\n"
    append deck [stimulus $cellname "vplus inp 0 {vdd/2+level}\n"]
    append deck ".control\nset num_threads=1\ntran 10p 30n\n"
    append deck "let half = v(vdd)\[0\]/2\n"
    append deck "let edge = -1\n"
    foreach end [dict get $criterion ends] {
        append deck "let $end = -1\n"
    }
    append deck "meas tran edge when v(clk)=\$&half rise=3\n"
    append deck [dict get $criterion lines]
    append deck "let integration = 30n-edge\n"
    foreach end [dict get $criterion ends] {
        append deck "if $end > edge and $end-edge < integration\n  let integration = $end-edge\nend\n"
    }
    append deck "let freeze = edge+integration/2\n"
    append deck "print edge integration freeze\n"
    set index 0
    foreach net $nets {
        append deck "meas tran net_$index find [probe $cell $net] at=\$&freeze\n"
        incr index
    }
    append deck ".endc\n.end\n"

    set values [simulate $folder bias $deck [dict get $criterion ends]]
    set edge [value $values edge "the bias run"]
    if {$edge <= 0} {
        fail "the bias run found no third clock edge"
    }
    set voltages [dict create]
    set index 0
    foreach net $nets {
        dict set voltages $net [value $values net_$index "the bias run"]
        incr index
    }
    return [dict create integration [value $values integration "the bias run"] \
        freeze [value $values freeze "the bias run"] voltages $voltages]
}

# Each transistor alone, with its terminals held at the frozen voltages. The
# drain current noise is read through a unit current-controlled source on the
# drain supply, at 1 MHz and at the frequency that the integration passes.
proc ::noisebench::device_noise {folder header cell voltages frequency} {
    if {[llength [dict get $cell devices]] == 0} {
        return {}
    }
    set deck "* comparator noise bench, noise of each device frozen during integration\n"
    append deck ".include $header\n\n"
    set index 0
    foreach device [dict get $cell devices] {
        set terminals {}
        foreach terminal {drain gate source bulk} {
            lappend terminals ${terminal}_$index
        }
        append deck "x$index [join $terminals] [dict get $device model] [join [dict get $device parameters]]\n"
        foreach terminal {drain gate source bulk} {
            set voltage [dict get $voltages [dict get $device $terminal]]
            set ac [expr {$terminal eq "gate" ? " ac 1" : ""}]
            append deck "v${terminal}_$index ${terminal}_$index 0 dc $voltage$ac\n"
        }
        append deck "hsense_$index sense_$index 0 vdrain_$index 1\n\n"
        incr index
    }
    append deck ".control\nset num_threads=1\n"
    set index 0
    foreach device [dict get $cell devices] {
        append deck "noise v(sense_$index) vgate_$index lin 2 1e6 $frequency\n"
        append deck "setplot noise[expr {2 * $index + 1}]\n"
        append deck "let low_$index = onoise_spectrum\[0\]\n"
        append deck "let white_$index = onoise_spectrum\[1\]\n"
        append deck "let gain_$index = onoise_spectrum\[0\]/inoise_spectrum\[0\]\n"
        append deck "print low_$index white_$index gain_$index\n"
        incr index
    }
    append deck ".endc\n.end\n"

    set values [simulate $folder frozen $deck]
    set result {}
    set index 0
    foreach device [dict get $cell devices] {
        set white [value $values white_$index "the frozen run"]
        set low [value $values low_$index "the frozen run"]
        set gain [value $values gain_$index "the frozen run"]
        lappend result [dict merge $device [dict create \
            density [expr {$white * $white}] low_density [expr {$low * $low}] gm $gain]]
        incr index
    }
    return $result
}

# The input pair's thermal noise integrated over the integration and referred
# to the input: sigma^2 = S / (2 gm^2 T), with S the summed drain current
# density of the input devices and gm the mean transconductance of one side.
proc ::noisebench::estimate {devices integration} {
    set density 0.0
    set gm 0.0
    foreach device $devices {
        if {[dict get $device gate] in {inp inn}} {
            set density [expr {$density + [dict get $device density]}]
            set gm [expr {$gm + [dict get $device gm] / 2.0}]
        }
    }
    if {$gm <= 0 || $integration <= 0} {
        return 0.0
    }
    return [expr {sqrt($density / (2.0 * $gm * $gm * $integration))}]
}

# A copy of the cell with a random current between the drain and the source of
# every transistor. Gaussian values held for one step of length step have a
# one-sided density of 2 rms^2 step at low frequency. Their steps start a
# third of a step late, so that with a step that divides 5 ns none falls on a
# corner of the clock, where ngspice was seen to stop with a time step too
# small. The currents flow only
# while the clock is high, scaled by v(clk)/vdd through its edges, because
# their density is that of the integration, and during reset the tail is off
# and the input pair carries no current.
proc ::noisebench::noisy_cell {cell devices step} {
    set lines [list ".subckt [dict get $cell cell] [join [dict get $cell ports]]"]
    lappend lines {*}[dict get $cell body]
    lappend lines "* device noise, sized at the bias during integration"
    foreach device $devices {
        if {[dict get $device drain] eq [dict get $device source]} {
            continue
        }
        set name [dict get $device name]
        set rms [expr {sqrt([dict get $device density] / (2.0 * $step))}]
        lappend lines [format "vnoise_%s noise_%s vss dc 0 trrandom(2 %.6g %.6g 1 0)" $name $name $step [expr {$step / 3.0}]]
        lappend lines [format "bnoise_%s %s %s i = %.6g*v(noise_%s,vss)*max(0, min(1, v(clk,vss)/v(vdd,vss)))" \
            $name [dict get $device drain] [dict get $device source] $rms $name]
    }
    lappend lines ".ends"
    return [join $lines \n]\n
}

# The input of each cycle. Every measured decision follows a preset cycle with
# a large input of a known sign, beyond both trip points, because the
# conventional latch remembers its last decision (x and y are not reset) and
# the measured decision would otherwise depend on the one before. The
# double-tail latch resets its latch nodes to ground, and takes the same
# schedule. Group below follows a preset below the trip point and has its
# levels about the upward trip point, group above the reverse. The multiples of
# the spacing come in a fixed interleaved order, and the run starts with
# warm-up pairs that are not counted.
proc ::noisebench::schedule {centres spacing preset} {
    variable multiples
    variable repeats
    variable warmup_cycles
    set cycles {}
    for {set cycle 0} {$cycle < $warmup_cycles} {incr cycle} {
        lappend cycles [list preset [lindex $preset [expr {$cycle % 2}]] {}]
    }
    for {set repeat 0} {$repeat < $repeats} {incr repeat} {
        foreach multiple $multiples {
            foreach group {below above} input [list [lindex $preset 0] [lindex $preset 1]] {
                lappend cycles [list preset $input {}]
                lappend cycles [list measure [expr {[dict get $centres $group] + $multiple * $spacing}] $group]
            }
        }
    }
    return $cycles
}

# Each pass draws its noise with a seed of its own, because runs with one seed
# repeat the same values and pooled passes would not be independent. A
# mismatch sample fixes the seed for its devices, so the bench takes none.
proc ::noisebench::seed {pass} {
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        fail "the bench takes no mismatch samples (SIGNOFF_SEED is $::env(SIGNOFF_SEED))"
    }
    return [expr {1000 + $pass}]
}

# The header with its seed replaced, because ngspice keeps the first seed that
# a deck sets.
proc ::noisebench::seeded_header {header seed} {
    set lines {}
    set found 0
    foreach line [split [read_text $header] \n] {
        if {[regexp -nocase {^\s*\.option\s+seed\s*=} $line]} {
            set line ".option seed=$seed"
            incr found
        }
        lappend lines $line
    }
    if {$found == 0} {
        lappend lines ".option seed=$seed"
    }
    return [join $lines \n]\n
}

# the inputs of the preset cycles, below and above, beyond both trip points
proc ::noisebench::presets {centres margin} {
    set low [expr {min([dict get $centres below], [dict get $centres above])}]
    set high [expr {max([dict get $centres below], [dict get $centres above])}]
    return [list [expr {$low - $margin}] [expr {$high + $margin}]]
}

# Decisions with the noisy copy, one a cycle. The input changes 1 ns into each
# reset phase, and the decision is the sign of outp - outn just before the
# clock falls. The tally has a row {group level trials above} a level.
proc ::noisebench::decisions {folder header cell devices centres spacing preset step pass} {
    variable period
    variable read_phase
    set cellname [dict get $cell cell]
    set noisy [file join $folder noisy_cells_$pass.spice]
    set channel [open $noisy w]
    puts -nonewline $channel [noisy_cell $cell $devices $step]
    close $channel

    set cycles [schedule $centres $spacing $preset]
    set inputs [lmap cycle $cycles {lindex $cycle 1}]
    set points [list 0 [format %.6g [lindex $inputs 0]]]
    for {set cycle 1} {$cycle < [llength $cycles]} {incr cycle} {
        set start [expr {$cycle * $period + 1e-9}]
        lappend points [format %.9g $start] [format %.6g [lindex $inputs $cycle-1]]
        lappend points [format %.9g [expr {$start + 50e-12}]] [format %.6g [lindex $inputs $cycle]]
    }
    set stop [expr {[llength $cycles] * $period}]

    set deck "* comparator noise bench, decisions at levels about the trip points\n"
    append deck [seeded_header $header [seed $pass]]
    append deck ".include $noisy\n\n"
    append deck [stimulus $cellname "vplus inp 0 pwl([join [lmap {time level} $points {format "%s {vdd/2+%s}" $time $level}]])\n"]
    append deck ".control\nset num_threads=1\n"
    append deck [format "tran %.6g %.9g\n" $step $stop]
    append deck "let decision = v(outp)-v(outn)\n"
    set index 0
    foreach cycle $cycles {
        if {[lindex $cycle 0] eq "measure"} {
            append deck [format "meas tran decision_%d find decision at=%.9g\n" $index [expr {$index * $period + $read_phase}]]
        }
        incr index
    }
    append deck ".endc\n.end\n"

    set values [simulate $folder decisions_$pass $deck]
    set rows {}
    set index 0
    foreach cycle $cycles {
        lassign $cycle kind input group
        if {$kind eq "measure"} {
            set above [expr {[value $values decision_$index "the decision run"] > 0 ? 1 : 0}]
            lappend rows [list $group $input 1 $above]
        }
        incr index
    }
    return [pool {} $rows]
}

# tallies added row by row, for each group and level
proc ::noisebench::pool {first second} {
    set tally [dict create]
    foreach row [concat $first $second] {
        lassign $row group level trials above
        set key [list $group [format %.9g $level]]
        if {[dict exists $tally $key]} {
            lassign [dict get $tally $key] known_trials known_above
            dict set tally $key [list [expr {$known_trials + $trials}] [expr {$known_above + $above}]]
        } else {
            dict set tally $key [list $trials $above]
        }
    }
    set result {}
    dict for {key counts} $tally {
        lappend result [list {*}$key {*}$counts]
    }
    return [lsort -index 0 [lsort -real -index 1 $result]]
}

proc ::noisebench::group_rows {tally group} {
    set rows {}
    foreach row $tally {
        if {[lindex $row 0] eq $group} {
            lappend rows [lrange $row 1 end]
        }
    }
    return $rows
}

proc ::noisebench::groups {tally} {
    set groups {}
    foreach row $tally {
        if {[lindex $row 0] ni $groups} {
            lappend groups [lindex $row 0]
        }
    }
    return $groups
}

# What the decisions of one group allow: a fit when two levels or more gave
# both outcomes and the levels reach past the trip point on both sides, a step
# when every level gave one outcome and both outcomes occur, and otherwise low
# or high for levels that lie wholly below or above the trip point.
proc ::noisebench::outcome_kind {rows} {
    if {[llength $rows] == 0} {
        fail "no decisions to judge"
    }
    set mixed 0
    set below 0
    set above 0
    foreach row $rows {
        lassign $row level trials ones
        if {$trials <= 0 || $ones < 0 || $ones > $trials} {
            fail "level $level has $ones decisions above out of $trials"
        }
        if {$ones > 0 && $ones < $trials} {
            incr mixed
        }
        if {2 * $ones < $trials} {
            incr below
        } elseif {2 * $ones > $trials} {
            incr above
        }
    }
    if {$above == 0} {
        return low
    }
    if {$below == 0} {
        return high
    }
    if {$mixed >= 2} {
        return fit
    }
    return step
}

# the midpoint between the highest level mostly below and the lowest mostly above
proc ::noisebench::transition {rows} {
    set highest_below {}
    set lowest_above {}
    foreach row $rows {
        lassign $row level trials ones
        if {2 * $ones < $trials && ($highest_below eq "" || $level > $highest_below)} {
            set highest_below $level
        }
        if {2 * $ones > $trials && ($lowest_above eq "" || $level < $lowest_above)} {
            set lowest_above $level
        }
    }
    if {$highest_below eq "" || $lowest_above eq ""} {
        fail "the levels do not reach past the trip point on both sides"
    }
    return [expr {($highest_below + $lowest_above) / 2.0}]
}

proc ::noisebench::normal_cdf {z} {
    return [expr {0.5 * [::math::special::erfc [expr {-$z / sqrt(2.0)}]]}]
}

proc ::noisebench::normal_pdf {z} {
    return [expr {exp(-0.5 * $z * $z) / sqrt(2.0 * acos(-1.0))}]
}

proc ::noisebench::describe {tally} {
    return [join [lmap row $tally {
        lassign $row group level trials ones
        format {%s %.4g mV %d/%d} $group [expr {$level * 1e3}] $ones $trials
    }] {, }]
}

# Probit fit of P(above) = Phi((level - mean_g) / sigma), one mean for each
# group and one sigma for all, by Fisher scoring in z = a_g + b x with the
# level scaled to x. The standard errors come from the inverse information.
proc ::noisebench::fit {tally} {
    set groups [groups $tally]
    foreach group $groups {
        set kind [outcome_kind [group_rows $tally $group]]
        if {$kind ne "fit"} {
            fail "the decisions after the preset $group do not fit a sigma ($kind): [describe $tally]"
        }
    }
    set levels [lmap row $tally {lindex $row 1}]
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    set scale [expr {($high - $low) / 2.0}]
    set centre [expr {($high + $low) / 2.0}]
    set count [llength $groups]
    set parameters [lrepeat $count 0.0]
    lappend parameters 1.0
    for {set iteration 0} {$iteration < 100} {incr iteration} {
        set gradient [lrepeat [expr {$count + 1}] 0.0]
        set information [lrepeat [expr {$count + 1}] [lrepeat [expr {$count + 1}] 0.0]]
        foreach row $tally {
            lassign $row group level trials ones
            set g [lsearch -exact $groups $group]
            set x [expr {($level - $centre) / $scale}]
            set z [expr {[lindex $parameters $g] + [lindex $parameters end] * $x}]
            set p [expr {min(max([normal_cdf $z], 1e-12), 1.0 - 1e-12)}]
            set density [normal_pdf $z]
            set weight [expr {$trials * $density * $density / ($p * (1.0 - $p))}]
            set residual [expr {($ones - $trials * $p) * $density / ($p * (1.0 - $p))}]
            lset gradient $g [expr {[lindex $gradient $g] + $residual}]
            lset gradient end [expr {[lindex $gradient end] + $residual * $x}]
            lset information $g $g [expr {[lindex $information $g $g] + $weight}]
            lset information $g end [expr {[lindex $information $g end] + $weight * $x}]
            lset information end $g [expr {[lindex $information end $g] + $weight * $x}]
            lset information end end [expr {[lindex $information end end] + $weight * $x * $x}]
        }
        if {[catch {::math::linearalgebra::solveGauss $information $gradient} change]} {
            fail "the fit's information matrix is singular: [describe $tally]"
        }
        set largest 0.0
        for {set i 0} {$i <= $count} {incr i} {
            lset parameters $i [expr {[lindex $parameters $i] + [lindex $change $i]}]
            set largest [expr {max($largest, abs([lindex $change $i]))}]
        }
        if {$largest < 1e-10} {
            break
        }
    }
    set b [lindex $parameters end]
    if {$iteration >= 100 || $b <= 0} {
        fail "the fit did not converge: [describe $tally]"
    }
    set identity {}
    for {set i 0} {$i <= $count} {incr i} {
        set column [lrepeat [expr {$count + 1}] 0.0]
        lset column $i 1.0
        lappend identity $column
    }
    set covariance [::math::linearalgebra::solveGauss $information $identity]
    set sigma [expr {$scale / $b}]
    set result [dict create sigma $sigma \
        sigma_error [expr {$scale * sqrt([lindex $covariance end end]) / ($b * $b)}]]
    foreach group $groups {
        set g [lsearch -exact $groups $group]
        dict set result mean $group [expr {$centre - [lindex $parameters $g] * $scale / $b}]
    }
    return $result
}

proc ::noisebench::main {} {
    variable passes
    variable narrowing
    variable relative_error
    variable integration_floor
    variable step_floor
    variable step_limit
    variable spacing_floor
    variable preset_margin
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
    }
    if {[llength $::argv] != 1} {
        fail "usage: tclsh benches/noise.tcl CELL"
    }
    set folder $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set cell [read_cell $netlist [lindex $::argv 0]]
    set trips [trip $folder $header $netlist [dict get $cell cell]]

    set middle [expr {([dict get $trips below] + [dict get $trips above]) / 2.0}]
    set bias [bias $folder $header $netlist $cell $middle]
    set integration [expr {max([dict get $bias integration], $integration_floor)}]
    set frequency [expr {1.0 / (2.0 * $integration)}]
    set devices [device_noise $folder $header $cell [dict get $bias voltages] $frequency]
    set estimate [estimate $devices $integration]
    set step [expr {5e-9 / ceil(5e-9 / min(max($integration / 5.0, $step_floor), $step_limit))}]

    set centres $trips
    set spacing [expr {max($estimate, $spacing_floor)}]
    set pooled {}
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set preset [presets $centres $preset_margin]
        set pooled [pool $pooled [decisions $folder $header $cell $devices $centres $spacing $preset $step $pass]]
        set kinds {}
        foreach group {below above} {
            set rows [group_rows $pooled $group]
            set kind [outcome_kind $rows]
            lappend kinds $kind
            switch -- $kind {
                low {
                    dict set centres $group [expr {[lindex $rows end 0] + 2.0 * $narrowing * $spacing}]
                }
                high {
                    dict set centres $group [expr {[lindex $rows 0 0] - 2.0 * $narrowing * $spacing}]
                }
                step {
                    dict set centres $group [transition $rows]
                }
            }
        }
        puts [format "pass %d: centres %.4g and %.4g mV, spacing %.4g mV, %s" $pass \
            [expr {[dict get $centres below] * 1e3}] [expr {[dict get $centres above] * 1e3}] \
            [expr {$spacing * 1e3}] [join $kinds { and }]]
        if {"low" in $kinds || "high" in $kinds} {
            set spacing [expr {$spacing * $narrowing}]
        } elseif {"step" in $kinds} {
            set spacing [expr {$spacing / $narrowing}]
        } else {
            set result [fit $pooled]
            if {[dict get $result sigma_error] <= $relative_error * [dict get $result sigma]} {
                break
            }
            set centres [dict get $result mean]
            set spacing [dict get $result sigma]
        }
    }
    set result [fit $pooled]
    puts "decisions: [describe $pooled]"
    puts [format "noise_integration_ns = %.4g" [expr {$integration * 1e9}]]
    puts [format "noise_estimate_mv = %.4g" [expr {$estimate * 1e3}]]
    puts [format "noise_trip_up_mv = %.4g" [expr {[dict get $result mean below] * 1e3}]]
    puts [format "noise_trip_down_mv = %.4g" [expr {[dict get $result mean above] * 1e3}]]
    puts [format "noise_error_mv = %.4g" [expr {[dict get $result sigma_error] * 1e3}]]
    puts [format "noise_mv = %.4g" [expr {[dict get $result sigma] * 1e3}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::noisebench::main} message]} {
        puts stderr $message
        exit 1
    }
}
