package provide searchsizer::transient 0.1
package require searchsizer::optable
package require searchsizer::topology

namespace eval ::searchsizer::transient {
    namespace export circuit run

    variable load_capacitance 20e-15

    # Wiring on every node, from the extraction of the first layout (27 fF
    # over its nine nets).
    variable wire_capacitance 3e-15

    # Wiring on clk per um of clocked gate width, from the extraction of the
    # searched conventional latch by signoff run at commit 5c689f6: 5.25 fF from
    # clk to every other net over 18 um of gate in Mtail, M7 and M8.
    variable clock_wire [expr {5.25e-15 / 18.0}]

    variable clock_edge 50e-12
    variable half_period 5e-9

    # largest change of any node in one step, V, and the step limits, s
    variable step_voltage 0.01
    variable step_least 1e-12
    variable step_edge 5e-12
    variable step_most 50e-12
    variable step_stopped 200e-9

    # the off-current scale fades out over this gate-source voltage, V
    variable scale_fade 0.2

    # supplies and inputs are sources, every other net is a node
    variable sources {vdd vss inp inn clk}
}

# The lumped circuit of a sized topology at one corner: each drawn device with
# its table planes, and each node with its capacitance to ground, taken at half
# the supply on every terminal. Coupling is kept between gate and drain where
# both are nodes, and from clock gates to the nodes they kick.
proc ::searchsizer::transient::circuit {tables sizes vdd} {
    variable load_capacitance
    variable wire_capacitance
    variable sources
    set topology [dict get $sizes topology]
    set options [dict get $sizes options]
    set half [expr {$vdd / 2.0}]

    set nodes {}
    set devices {}
    set capacitance [dict create]
    set coupling {}
    dict for {instance pins} [searchsizer::topology::instances $topology $options] {
        lassign $pins name kind drain gate source bulk
        set device [dict get $sizes devices $name]
        set table [dict get $tables [dict get $device model]]
        set l [dict get $device l]
        set w [dict get $device w]
        set nf [dict get $device nf]
        set area {d 0.0 s 0.0}
        set perimeter {d 0.0 s 0.0}
        foreach finger [searchsizer::topology::finger_junctions $name $w $nf] {
            lassign $finger ad as pd ps
            dict set area d [expr {[dict get $area d] + $ad}]
            dict set area s [expr {[dict get $area s] + $as}]
            dict set perimeter d [expr {[dict get $perimeter d] + $pd}]
            dict set perimeter s [expr {[dict get $perimeter s] + $ps}]
        }
        set vds [expr {$drain eq $source ? 0.0 : $half}]
        foreach terminal {d g s} net [list $drain $gate $source] {
            if {$net in $sources} continue
            if {$net ni $nodes} {
                lappend nodes $net
            }
            if {$terminal eq "g"} {
                set value [searchsizer::optable::capacitance $table g $l $w 0.0 0.0 $half $vds 0.0]
            } else {
                set value [searchsizer::optable::capacitance $table $terminal $l $w \
                    [dict get $area $terminal] [dict get $perimeter $terminal] $half $vds 0.0]
            }
            if {![dict exists $capacitance $net]} {
                dict set capacitance $net 0.0
            }
            dict set capacitance $net [expr {[dict get $capacitance $net] + $value}]
        }

        # A device with its drain on its source is a MOS capacitor (Mboost). Its
        # channel couples the gate to that node with the mean gate capacitance
        # of a swing over the supply at zero vds, and it carries no current.
        if {$drain eq $source} {
            set value [expr {[gate_swing $table $l $w $vdd 0.0 0.0] / $vdd}]
            lappend coupling [list $gate $drain $value] [list $drain $gate $value]
            continue
        }

        # Gate-drain coupling between two nodes, and the kick of a clock edge
        # through the overlaps of a clocked device. The drain's intrinsic
        # capacitance of a saturated device is nearly all overlap.
        if {$gate ni $sources && $drain ni $sources && $gate ne $drain} {
            set value [searchsizer::optable::capacitance $table d $l $w 0.0 0.0 $half $half 0.0]
            lappend coupling [list $gate $drain $value] [list $drain $gate $value]
        }
        if {$gate in {clk clkb clkd}} {
            foreach terminal {d s} net [list $drain $source] {
                if {$net in $sources || $terminal eq "d" && $gate ne "clk"} continue
                set value [searchsizer::optable::capacitance $table $terminal $l $w 0.0 0.0 0.0 $half 0.0]
                lappend coupling [list $gate $net $value]
            }
        }
        set planes [searchsizer::optable::planes $table $l]
        lappend devices [list $instance $kind $drain $gate $source $bulk $w $planes \
            [off_scale $table $planes $l [expr {double($w) / $nf}] $half] 0.0]
    }
    foreach net $nodes {
        set value [expr {[dict get $capacitance $net] + $wire_capacitance}]
        if {$net in {outp outn}} {
            set value [expr {$value + $load_capacitance}]
        }
        dict set capacitance $net $value
    }
    return [dict create nodes $nodes devices $devices capacitance $capacitance \
        coupling $coupling vdd $vdd]
}

# The on-state tables are per um of a 2 um finger, but the kit's bins change
# the off current with the finger width by tens of percent. The ratio of the
# off-current table at the device's finger width to the on-state table at zero
# Vgs scales the current of an off device.
proc ::searchsizer::transient::off_scale {table planes l finger vds} {
    set limits [list [lindex $searchsizer::optable::off_widths 0] [lindex $searchsizer::optable::off_widths end]]
    set finger [expr {min(max($finger, [lindex $limits 0]), [lindex $limits 1])}]
    set table_value [lindex [searchsizer::optable::operating $planes 0.0 $vds 0.0] 0]
    return [expr {[searchsizer::optable::off_current $table $l $finger $vds] / $table_value}]
}

# Charge that the clock input delivers over one rising edge and the high phase
# after it, from the node levels at the edge (start) and at the end of the
# phase (end), as a dict of the gates' share, the wiring's and each clocked
# instance's. A gate's charge depends only on its terminal voltages, so each
# device is taken along a path on which one side moves at a time: its drain
# and source move while it is off, coupled to the gate by their overlaps, and
# the gate then swings at the on levels. Levels are magnitudes from the bulk,
# as in the tables, and the p device is on at the start where the n device is
# on at the end. The far side of the wiring is taken as static.
proc ::searchsizer::transient::clock_charge {tables sizes vdd start end} {
    variable clock_wire
    set gates 0.0
    set width 0.0
    set devices [dict create]
    dict for {instance pins} [searchsizer::topology::instances [dict get $sizes topology] [dict get $sizes options]] {
        lassign $pins name kind drain gate source bulk
        if {$gate ne "clk"} continue
        set device [dict get $sizes devices $name]
        set table [dict get $tables [dict get $device model]]
        set l [dict get $device l]
        set w [dict get $device w]
        set width [expr {$width + $w}]

        set states [expr {$kind eq "n" ? [list $end $start] : [list $start $end]}]
        foreach state $states phase {on off} {
            foreach terminal {d s} net [list $drain $source] {
                set level [net_level $state $net $vdd]
                set ${terminal}_$phase [expr {$kind eq "n" ? $level : $vdd - $level}]
            }
        }

        # drain and source from their off levels to their on levels, gate off
        set charge 0.0
        foreach terminal {d s} {
            set on [set ${terminal}_on]
            set off [set ${terminal}_off]
            set other [expr {$terminal eq "d" ? ($s_on + $s_off) / 2.0 : ($d_on + $d_off) / 2.0}]
            set bias [expr {min(abs(($on + $off) / 2.0 - $other), $vdd)}]
            set overlap [searchsizer::optable::capacitance $table $terminal $l $w 0.0 0.0 0.0 $bias 0.0]
            set charge [expr {$charge - $overlap * ($on - $off)}]
        }

        # gate swing at the on levels
        set vds [expr {min(abs($d_on - $s_on), $vdd)}]
        set vsb [expr {max(min($d_on, $s_on), 0.0)}]
        set charge [expr {$charge + [gate_swing $table $l $w $vdd $vds $vsb]}]
        dict set devices $instance $charge
        set gates [expr {$gates + $charge}]
    }
    set wire [expr {$clock_wire * $width * $vdd}]
    return [dict create gates $gates wire $wire devices $devices]
}

proc ::searchsizer::transient::net_level {state net vdd} {
    switch -- $net {
        vdd {return $vdd}
        vss {return 0.0}
    }
    if {![dict exists $state $net]} {
        return -code error "transient: no level of $net for the clock charge"
    }
    set level [dict get $state $net]
    if {![string is double -strict $level]} {
        return -code error "transient: level of $net is '$level', not a number"
    }
    return $level
}

# Gate charge of a swing from zero to vdd at a fixed vds and vsb, the integral
# of the tabulated gate capacitance. The tables interpolate linearly between
# their gate voltages, so a trapezoid over those points is exact.
proc ::searchsizer::transient::gate_swing {table l w vdd vds vsb} {
    set points [list 0.0]
    foreach vgs $searchsizer::optable::cap_vgs {
        if {$vgs > 0.0 && $vgs < $vdd} {
            lappend points $vgs
        }
    }
    lappend points $vdd
    set charge 0.0
    set previous {}
    foreach vgs $points {
        set capacitance [searchsizer::optable::capacitance $table g $l $w 0.0 0.0 $vgs $vds $vsb]
        if {[llength $previous] > 0} {
            lassign $previous last value
            set charge [expr {$charge + ($value + $capacitance) / 2.0 * ($vgs - $last)}]
        }
        set previous [list $vgs $capacitance]
    }
    return $charge
}

# Current from drain to source of one device and its conductances to the
# drain, gate and source, at node voltages v (an array name in the caller).
proc ::searchsizer::transient::device_current {kind planes w scale vd vg vs vb} {
    variable scale_fade
    if {$kind eq "p"} {
        set vd [expr {-$vd}]
        set vg [expr {-$vg}]
        set vs [expr {-$vs}]
        set vb [expr {-$vb}]
    }
    set sign 1.0
    if {$vd < $vs} {
        lassign [list $vs $vd] vd vs
        set sign -1.0
    }
    set vgs [expr {$vg - $vs}]
    lassign [searchsizer::optable::operating $planes $vgs [expr {$vd - $vs}] [expr {$vs - $vb}]] id gm gds
    if {$vgs < $scale_fade} {
        set factor [expr {$scale ** (1.0 - max($vgs, 0.0) / $scale_fade)}]
        set id [expr {$id * $factor}]
        set gm [expr {$gm * $factor}]
        set gds [expr {$gds * $factor}]
    }
    set current [expr {$sign * $id * $w}]
    if {$kind eq "p"} {
        set current [expr {-$current}]
    }
    return [list $current [expr {$gm * $w}] [expr {$gds * $w}]]
}

# The circuit with a voltage in series with the gate of one instance, as a
# threshold offset of that device.
proc ::searchsizer::transient::shifted {circuit instance volts} {
    set devices {}
    set found 0
    foreach device [dict get $circuit devices] {
        if {[lindex $device 0] eq $instance} {
            lset device 9 $volts
            set found 1
        }
        lappend devices $device
    }
    if {!$found} {
        return -code error "transient: no instance $instance in the circuit"
    }
    dict set circuit devices $devices
    return $circuit
}

# clock voltage at a time, for a list of edges {time level}
proc ::searchsizer::transient::clock_level {edges vdd time} {
    variable clock_edge
    set level 0.0
    foreach edge $edges {
        lassign $edge start target
        if {$time <= $start} break
        set from $level
        set level [expr {$target * $vdd}]
        if {$time < $start + $clock_edge} {
            return [expr {$from + ($level - $from) * ($time - $start) / $clock_edge}]
        }
    }
    return $level
}

# Steps the circuit from the state in voltages (a dict of node voltages) over
# an interval with the clock at the given edges, the inputs at vcm +- vin / 2.
# Each node is updated implicitly against its own conductance, which keeps the
# stiff nodes stable at steps far above their time constants. Returns the new
# state, the charge drawn from vdd, and the first time at which the output
# difference reached half the supply with either sign.
proc ::searchsizer::transient::run {circuit voltages edges start stop vin {largest ""}} {
    variable step_voltage
    variable step_least
    variable step_edge
    variable step_most
    variable clock_edge
    if {$largest eq ""} {
        set largest $step_most
    }
    set vdd [dict get $circuit vdd]
    set nodes [dict get $circuit nodes]
    set devices [dict get $circuit devices]
    set capacitance [dict get $circuit capacitance]
    set coupling [dict get $circuit coupling]
    set fixed [dict create vdd $vdd vss 0.0 inp [expr {$vdd / 2.0 + $vin / 2.0}] inn [expr {$vdd / 2.0 - $vin / 2.0}]]
    set edge_times [lmap edge $edges {lindex $edge 0}]

    array set v $fixed
    foreach net $nodes {
        set v($net) [dict get $voltages $net]
        set slope($net) 0.0
    }
    set time $start
    set v(clk) [clock_level $edges $vdd $time]
    set supply 0.0
    set decided {}
    set steps 0
    while {$time < $stop - 1e-15} {
        # step length: short across a clock edge, otherwise by the fastest node
        set step $largest
        foreach t $edge_times {
            set before [expr {$t - $step_edge - $time}]
            if {$before > 0} {
                set step [expr {min($step, max($before, $step_edge))}]
            } elseif {$time < $t + $clock_edge + $step_edge} {
                set step [expr {min($step, $step_edge)}]
            }
        }

        foreach net $nodes {
            set current($net) 0.0
            set conductance($net) 0.0
        }
        set drawn 0.0
        foreach device $devices {
            lassign $device instance kind drain gate source bulk w planes scale shift
            lassign [device_current $kind $planes $w $scale $v($drain) [expr {$v($gate) + $shift}] \
                $v($source) $v($bulk)] i gm gds
            if {[info exists current($drain)]} {
                set current($drain) [expr {$current($drain) - $i}]
                set conductance($drain) [expr {$conductance($drain) + $gds}]
            }
            if {[info exists current($source)]} {
                set current($source) [expr {$current($source) + $i}]
                set conductance($source) [expr {$conductance($source) + $gm + $gds}]
            }
            if {$drain eq "vdd"} {
                set drawn [expr {$drawn + $i}]
            } elseif {$source eq "vdd"} {
                set drawn [expr {$drawn - $i}]
            }
        }

        set next_clock [clock_level $edges $vdd [expr {$time + $step}]]
        set slope(clk) [expr {($next_clock - $v(clk)) / $step}]
        foreach link $coupling {
            lassign $link from to value
            set current($to) [expr {$current($to) + $value * $slope($from)}]
        }

        # a step that would move a node too far is shortened
        foreach net $nodes {
            set c [dict get $capacitance $net]
            set move [expr {abs($current($net)) * $step / ($c + $conductance($net) * $step)}]
            if {$move > $step_voltage} {
                set step [expr {max($step * $step_voltage / $move, $step_least)}]
            }
        }
        if {$time + $step > $stop} {
            set step [expr {$stop - $time}]
        }
        foreach net $nodes {
            set c [dict get $capacitance $net]
            set change [expr {$current($net) * $step / ($c + $conductance($net) * $step)}]
            set slope($net) [expr {$change / $step}]
            set v($net) [expr {$v($net) + $change}]
        }
        set supply [expr {$supply + $drawn * $step}]
        set time [expr {$time + $step}]
        set v(clk) [clock_level $edges $vdd $time]

        if {$decided eq "" && [info exists v(outp)]} {
            set difference [expr {$v(outp) - $v(outn)}]
            if {abs($difference) >= $vdd / 2.0} {
                set decided [list $time [expr {$difference > 0 ? 1 : -1}]]
            }
        }
        if {[incr steps] > 2000000} {
            return -code error "transient: no progress after 2000000 steps at [format %.4g $time] s"
        }
    }
    set state [dict create]
    foreach net $nodes {
        dict set state $net $v($net)
    }
    return [dict create state $state supply $supply decided $decided steps $steps drawn $drawn]
}

# Node voltages at the start of a reset phase: the outputs, clkb, the
# double-tail's fn and fp and the p-stack middles at the supply, every other
# node at ground.
proc ::searchsizer::transient::initial {circuit} {
    set vdd [dict get $circuit vdd]
    set state [dict create]
    foreach net [dict get $circuit nodes] {
        if {$net in {outp outn clkb fn fp} || [string match *_mid $net]} {
            dict set state $net $vdd
        } else {
            dict set state $net 0.0
        }
    }
    return $state
}

# Node voltages every 20 ps of an evaluation, because run keeps no waveform.
# The probe stops early at the first sample for which the command done, if
# given, returns true.
proc ::searchsizer::transient::probe {circuit state edges start stop vin nets {done ""}} {
    set samples {}
    set time $start
    set interval 20e-12
    while {$time < $stop - 1e-15} {
        set next [expr {min($time + $interval, $stop)}]
        set result [run $circuit $state $edges $time $next $vin]
        set state [dict get $result state]
        set time $next
        set sample [list $time {*}[lmap net $nets {dict get $state $net}]]
        lappend samples $sample
        if {$done ne "" && [{*}$done $sample]} {
            break
        }
    }
    return $samples
}
