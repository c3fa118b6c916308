package provide searchsizer::models 0.1
package require searchsizer::optable
package require searchsizer::topology
package require searchsizer::transient

namespace eval ::searchsizer::models {
    namespace export conventional

    variable load_capacitance 20e-15
    variable half_period 5e-9
    variable stop_time 10e-6
    variable input_step 1e-3
    variable boltzmann 1.380649e-23

    # thermal noise factor of the input pair, between 2/3 in strong inversion
    # and about n/2 below threshold; the larger value is taken
    variable noise_gamma 1.0

    # largest change of a node in one step of the reset-phase integration, V
    variable reset_step 0.002

    # input of the leakage bench, which decides once before the clock stops high
    variable leakage_input 10e-3

    # least fall of the outputs' common mode that ends the integration, V
    variable integration_floor 0.05

    # output voltages at which the integration current is sampled
    variable fall_points 8

    # The double-tail's latch starts when its higher node has risen by this
    # fraction of the supply, and its integration gain is read there.
    variable latch_start 0.1

    # latch pairs of the double-tail, each referred to the input by the shift
    # of the trip point that one sigma at the gate of its first device gives
    variable latch_pairs {{M5 M6} {M7 M8} {M9 M10}}

    # the trip point is found to this fraction of its bracket, and to no
    # less than the floor, V
    variable trip_tolerance 0.02
    variable trip_floor 10e-6

}

# equations, each on plain SI numbers so that the tests can check their units

# time to move a charge with a current
proc ::searchsizer::models::integration_time {charge current} {
    return [expr {$charge / $current}]
}

# output difference after integration, section 2.6 of the first reference
proc ::searchsizer::models::imbalance {vthp gm1 input itail} {
    return [expr {2.0 * $vthp * $gm1 * $input / $itail}]
}

# regeneration from an imbalance to half the supply; equation 18 of the first
# reference puts |Vthp| in the numerator, which is not a time, so it is left out
proc ::searchsizer::models::regeneration_time {cl gml vdd dv0} {
    if {$dv0 >= $vdd / 2.0} {
        return 0.0
    }
    return [expr {$cl / $gml * log($vdd / (2.0 * $dv0))}]
}

# threshold mismatch of a pair, sqrt(2) Avt / sqrt(W L)
proc ::searchsizer::models::pair_sigma {avt w l} {
    return [expr {sqrt(2.0) * $avt / sqrt($w * $l)}]
}

# input pair, latch n pair and latch p pair in quadrature, the latch pairs
# referred to the input by their transconductance over the input pair's
proc ::searchsizer::models::offset_sigma {sigma1 gm1 sigma3 gm3 sigma5 gm5} {
    set latch_n [expr {$gm3 / $gm1 * $sigma3}]
    set latch_p [expr {$gm5 / $gm1 * $sigma5}]
    return [expr {sqrt($sigma1 ** 2 + $latch_n ** 2 + $latch_p ** 2)}]
}

# The pair's drain noise integrated over the integration time, 4 k T gamma /
# (gm1 t), plus the latch's kT/C noise on both outputs referred to the input
# through the integration gain.
proc ::searchsizer::models::noise_sigma {kt gamma gm1 time cl gain} {
    set pair [expr {4.0 * $kt * $gamma / ($gm1 * $time)}]
    set latch [expr {2.0 * $kt / $cl / $gain ** 2}]
    return [expr {sqrt($pair + $latch)}]
}

proc ::searchsizer::models::charge_energy {charge vdd} {
    return [expr {$charge * $vdd}]
}

proc ::searchsizer::models::leakage_energy {current vdd time} {
    return [expr {$current * $vdd * $time}]
}

# devices

proc ::searchsizer::models::device {sizes name} {
    return [dict get $sizes devices $name]
}

proc ::searchsizer::models::table {context model} {
    return [dict get $context tables $model]
}

proc ::searchsizer::models::quantity {context sizes name what vgs vds vsb} {
    set device [device $sizes $name]
    set model [dict get $device model]
    set value [searchsizer::optable::lookup [table $context $model] $what \
        [dict get $device l] $vgs $vds $vsb]
    return [expr {$value * [dict get $device w]}]
}

proc ::searchsizer::models::current {context sizes name vgs vds vsb} {
    return [quantity $context $sizes $name id $vgs $vds $vsb]
}

# off current of a device with its gate at its source and vds across it
proc ::searchsizer::models::off {context sizes name vds} {
    set device [device $sizes $name]
    set finger [expr {[dict get $device w] / double([dict get $device nf])}]
    set value [searchsizer::optable::off_current [table $context [dict get $device model]] \
        [dict get $device l] $finger $vds]
    return [expr {$value * [dict get $device w]}]
}

# Junction area and perimeter of one terminal over all fingers, as the layout
# draws them.
proc ::searchsizer::models::junction {name device terminal} {
    set area 0.0
    set perimeter 0.0
    foreach finger [searchsizer::topology::finger_junctions $name [dict get $device w] [dict get $device nf]] {
        lassign $finger ad as pd ps
        if {$terminal eq "d"} {
            set area [expr {$area + $ad}]
            set perimeter [expr {$perimeter + $pd}]
        } else {
            set area [expr {$area + $as}]
            set perimeter [expr {$perimeter + $ps}]
        }
    }
    return [list $area $perimeter]
}

proc ::searchsizer::models::capacitance {context sizes name terminal vgs vds vsb} {
    set device [device $sizes $name]
    if {$terminal eq "g"} {
        set area 0.0
        set perimeter 0.0
    } else {
        lassign [junction $name $device $terminal] area perimeter
    }
    return [searchsizer::optable::capacitance [table $context [dict get $device model]] \
        $terminal [dict get $device l] [dict get $device w] $area $perimeter $vgs $vds $vsb]
}

proc ::searchsizer::models::bisect {command low high {steps 32}} {
    # command is increasing in its argument; returns where it crosses zero
    for {set i 0} {$i < $steps} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$command $middle] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# the conventional latch

# Tail voltage at which the tail device carries what the pair passes with x at vx.
proc ::searchsizer::models::tail_balance {context sizes vdd vx vt} {
    set vcm [expr {$vdd / 2.0}]
    set itail [current $context $sizes Mtail $vdd $vt 0.0]
    set pair [current $context $sizes M1 [expr {$vcm - $vt}] [expr {max($vx - $vt, 0.0)}] $vt]
    return [expr {$itail - 2.0 * $pair}]
}

proc ::searchsizer::models::stack_balance {context sizes vdd vo vx} {
    set vcm [expr {$vdd / 2.0}]
    set vt [bisect [list ::searchsizer::models::tail_balance $context $sizes $vdd $vx] 0.0 $vx]
    set pair [current $context $sizes M1 [expr {$vcm - $vt}] [expr {$vx - $vt}] $vt]
    set latch [current $context $sizes M3 [expr {$vo - $vx}] [expr {$vo - $vx}] $vx]
    return [expr {$pair - $latch}]
}

# Operating point in evaluation with both outputs held at vo: the tail device,
# one input device and one latch n device in series.
proc ::searchsizer::models::evaluation_point {context sizes vdd vo} {
    set vcm [expr {$vdd / 2.0}]
    set vx [bisect [list ::searchsizer::models::stack_balance $context $sizes $vdd $vo] 0.0 $vo]
    set vt [bisect [list ::searchsizer::models::tail_balance $context $sizes $vdd $vx] 0.0 $vx]
    set itail [current $context $sizes Mtail $vdd $vt 0.0]
    set gm1 [quantity $context $sizes M1 gm [expr {$vcm - $vt}] [expr {$vx - $vt}] $vt]
    set gm3 [quantity $context $sizes M3 gm [expr {$vo - $vx}] [expr {$vo - $vx}] $vx]
    set i3 [current $context $sizes M3 [expr {$vo - $vx}] [expr {$vo - $vx}] $vx]
    return [dict create vo $vo vx $vx vt $vt itail $itail gm1 $gm1 gm3 $gm3 i3 $i3]
}

# Voltages of x and the tail after the clock has been low for a time, from zero:
# x charges through M3 from the reset outputs, the tail through the input pair
# from x, and the tail device's off current drains the tail.
proc ::searchsizer::models::reset_levels {context sizes vdd duration cx ctail} {
    variable reset_step
    set vcm [expr {$vdd / 2.0}]
    set vx 0.0
    set vt 0.0
    set time 0.0
    set steps 0
    while {$time < $duration} {
        set i3 [current $context $sizes M3 [expr {$vdd - $vx}] [expr {$vdd - $vx}] $vx]
        set i1 [current $context $sizes M1 [expr {$vcm - $vt}] [expr {max($vx - $vt, 0.0)}] $vt]
        set ioff [off $context $sizes Mtail $vt]
        set rate_x [expr {($i3 - $i1) / $cx}]
        set rate_t [expr {(2.0 * $i1 - $ioff) / $ctail}]
        set fastest [expr {max(abs($rate_x), abs($rate_t), 1e-30)}]
        set step [expr {min($reset_step / $fastest, $duration - $time)}]
        set vx [expr {min(max($vx + $rate_x * $step, 0.0), $vdd)}]
        set vt [expr {min(max($vt + $rate_t * $step, 0.0), $vx)}]
        set time [expr {$time + $step}]
        if {[incr steps] > 100000} {
            return -code error "models: the reset phase did not settle in 100000 steps"
        }
    }
    return [list $vx $vt]
}

# Node capacitances of the conventional latch. The outputs are taken at the
# crossing point; x, y and the tail at the start of evaluation, because at the
# crossing the input pair is in triode and its drain carries half the channel,
# which x does not see while it falls.
proc ::searchsizer::models::node_capacitances {context sizes vdd start cross} {
    variable load_capacitance
    set vcm [expr {$vdd / 2.0}]

    # output: drains of M3, M5 and M7, gates of M4 and M6, and the load
    dict with cross {}
    set vthp [expr {$vdd - $vo}]
    set output $load_capacitance
    set output [expr {$output + [capacitance $context $sizes M3 d [expr {$vo - $vx}] [expr {$vo - $vx}] $vx]}]
    set output [expr {$output + [capacitance $context $sizes M5 d $vthp $vthp 0.0]}]
    set output [expr {$output + [capacitance $context $sizes M7 d 0.0 $vthp 0.0]}]
    set output [expr {$output + [capacitance $context $sizes M4 g [expr {$vo - $vx}] [expr {$vo - $vx}] $vx]}]
    set output [expr {$output + [capacitance $context $sizes M6 g $vthp $vthp 0.0]}]

    # x: drain of M1 and source of M3
    dict with start {}
    set x [capacitance $context $sizes M1 d [expr {$vcm - $vt}] [expr {$vx - $vt}] $vt]
    set x [expr {$x + [capacitance $context $sizes M3 s [expr {$vo - $vx}] [expr {$vo - $vx}] $vx]}]

    # tail: drain of Mtail and the sources of both input devices
    set tail [capacitance $context $sizes Mtail d $vdd $vt 0.0]
    set tail [expr {$tail + 2.0 * [capacitance $context $sizes M1 s [expr {$vcm - $vt}] [expr {$vx - $vt}] $vt]}]
    return [dict create output $output x $x tail $tail]
}

# Time for both outputs to fall from the supply to vcross while each carries
# the current of its half of the stack, integrated over the fall.
proc ::searchsizer::models::fall_time {context sizes vdd vcross cl} {
    variable fall_points
    set total 0.0
    set previous ""
    for {set i 0} {$i <= $fall_points} {incr i} {
        set vo [expr {$vdd - ($vdd - $vcross) * $i / double($fall_points)}]
        set point [evaluation_point $context $sizes $vdd $vo]
        set inverse [expr {1.0 / [dict get $point i3]}]
        if {$previous ne ""} {
            set total [expr {$total + ($previous + $inverse) / 2.0 * $cl * ($vdd - $vcross) / $fall_points}]
        }
        set previous $inverse
    }
    return $total
}

# One decision of the conventional latch at a supply, with x and the tail
# starting from the levels that a reset of the given length leaves.
proc ::searchsizer::models::decision {context sizes vdd reset nodes} {
    variable half_period
    variable input_step
    set vthp [dict get $context vthp]
    set vcross [expr {$vdd - $vthp}]
    set cl [dict get $nodes output]
    set cx [dict get $nodes x]
    set ctail [dict get $nodes tail]
    lassign [reset_levels $context $sizes $vdd $reset $cx $ctail] vx0 vt0

    set start [evaluation_point $context $sizes $vdd $vdd]
    set cross [evaluation_point $context $sizes $vdd $vcross]
    set result [dict create vx0 $vx0 vt0 $vt0]

    # The outputs settle above vcross when the p devices pull up harder than M3
    # pulls down there, so the latch never switches.
    set pull_up [expr {[current $context $sizes M5 $vthp $vthp 0.0] + [off $context $sizes M7 $vthp]}]
    if {[dict get $cross i3] <= $pull_up} {
        dict set result delay unresolved
        dict set result reason "outputs settle above vdd - |Vthp|"
        return $result
    }

    # charge of x, y and the tail above their evaluation levels, then the outputs
    set excess [expr {2.0 * $cx * max($vx0 - [dict get $start vx], 0.0) + $ctail * max($vt0 - [dict get $start vt], 0.0)}]
    set precharge [integration_time $excess [dict get $start itail]]
    set fall [fall_time $context $sizes $vdd $vcross $cl]
    set t0 [expr {$precharge + $fall}]

    set gm1 [dict get $cross gm1]
    set itail [dict get $cross itail]
    set dv0 [imbalance $vthp $gm1 $input_step $itail]
    set gm5 [quantity $context $sizes M5 gm $vthp $vthp 0.0]
    set gml [expr {[dict get $cross gm3] + $gm5}]
    set tlatch [regeneration_time $cl $gml $vdd $dv0]
    set delay [expr {$t0 + $tlatch}]
    dict set result t0 $t0
    dict set result precharge $precharge
    dict set result dv0 $dv0
    dict set result tlatch $tlatch
    dict set result gml $gml
    if {$delay >= $half_period} {
        dict set result delay unresolved
        dict set result reason "[format %.2f [expr {$delay * 1e9}]] ns is past the half period"
        return $result
    }
    dict set result delay $delay
    return $result
}

proc ::searchsizer::models::context {root corner sizes} {
    set tables [dict create]
    foreach model [lsort -unique [lmap {name device} [dict get $sizes devices] {dict get $device model}]] {
        dict set tables $model [searchsizer::optable::load $root $model \
            [dict get $corner process] [dict get $corner temp]]
    }
    return [dict create tables $tables]
}

# Every figure of the conventional latch at one process and temperature, the
# delay, offset, noise and stopped current at the corner's supply and the
# energy at energy_vdd.
proc ::searchsizer::models::conventional {root corner sizes {energy_vdd 1.2}} {
    variable half_period
    variable stop_time
    variable boltzmann
    variable noise_gamma
    variable input_step

    if {[dict get $sizes topology] ne "conventional"} {
        return -code error "models: sizes are of the [dict get $sizes topology] topology, not conventional"
    }
    set context [context $root $corner $sizes]
    set vdd [dict get $corner vdd]
    set result [dict create]

    set figures [supply_figures $context $sizes $vdd]
    set steady [dict get $figures steady]
    set stopped [dict get $figures stopped]
    set cross [dict get $figures cross]
    set nodes [dict get $figures nodes]

    dict set result delay_steady_ns [nanoseconds [dict get $steady delay]]
    dict set result delay_stop_ns [nanoseconds [dict get $stopped delay]]

    # offset from the kit's Pelgrom coefficients
    set sigma {}
    foreach name {M1 M3 M5} {
        set device [device $sizes $name]
        lappend sigma [pair_sigma [searchsizer::optable::pelgrom [dict get $device model]] \
            [dict get $device w] [dict get $device l]]
    }
    set vthp [dict get $figures vthp]
    set gm5 [quantity $context $sizes M5 gm $vthp $vthp 0.0]
    lassign $sigma sigma1 sigma3 sigma5
    dict set result offset_sigma_mv [expr {1e3 * [offset_sigma $sigma1 [dict get $cross gm1] \
        $sigma3 [dict get $cross gm3] $sigma5 $gm5]}]

    # noise over the integration, with the gain of the integration
    set kt [expr {$boltzmann * ([dict get $corner temp] + 273.15)}]
    if {[dict exists $steady dv0]} {
        set gain [expr {[dict get $steady dv0] / $input_step}]
        dict set result noise_mv [expr {1e3 * [noise_sigma $kt $noise_gamma [dict get $cross gm1] \
            [dict get $steady t0] [dict get $nodes output] $gain]}]
    } else {
        dict set result noise_mv unresolved
    }

    # stopped current with the clock low: the tail device's off current at the
    # tail level that a long stop leaves
    set low [off $context $sizes Mtail [dict get $stopped vt0]]
    # with the clock high: M5 and M7 on the low output and M4 on the high one
    # hold the full supply
    set high [expr {[off $context $sizes M5 $vdd] + [off $context $sizes M7 $vdd] + [off $context $sizes M4 $vdd]}]
    dict set result idd_low_ua [expr {$low * 1e6}]
    dict set result idd_high_ua [expr {$high * 1e6}]

    # energy at the energy row's supply
    if {abs($energy_vdd - $vdd) < 1e-9} {
        set energy_figures $figures
    } else {
        set energy_figures [supply_figures $context $sizes $energy_vdd]
    }
    set energy [energy $context $sizes $energy_vdd $energy_figures]
    set supply [dict get $energy supply]
    set clock [dict get $energy clock]
    dict set result energy_supply_fj [expr {$supply * 1e15}]
    dict set result energy_clock_fj [expr {$clock * 1e15}]
    dict set result energy_fj [expr {($supply + $clock) * 1e15}]
    dict set result clock_gates_fc [expr {[dict get $energy gates] * 1e15}]
    dict set result clock_wire_fc [expr {[dict get $energy wire] * 1e15}]

    # quantities behind the figures, for the study
    dict set result itail_ua [expr {[dict get $cross itail] * 1e6}]
    dict set result gm1_us [expr {[dict get $cross gm1] * 1e6}]
    dict set result gm3_us [expr {[dict get $cross gm3] * 1e6}]
    dict set result vthp_v $vthp
    dict set result cl_ff [expr {[dict get $nodes output] * 1e15}]
    dict set result cx_ff [expr {[dict get $nodes x] * 1e15}]
    dict set result ctail_ff [expr {[dict get $nodes tail] * 1e15}]
    if {[dict exists $steady t0]} {
        dict set result t0_ns [expr {[dict get $steady t0] * 1e9}]
        dict set result fall_ns [expr {([dict get $steady t0] - [dict get $steady precharge]) * 1e9}]
        dict set result tlatch_ns [expr {[dict get $steady tlatch] * 1e9}]
        dict set result dv0_mv [expr {[dict get $steady dv0] * 1e3}]
    } else {
        foreach name {t0_ns fall_ns tlatch_ns dv0_mv} {
            dict set result $name unresolved
        }
    }
    dict set result vtail_steady_v [dict get $steady vt0]
    dict set result vx_steady_v [dict get $steady vx0]
    dict set result vx_stop_v [dict get $stopped vx0]
    dict set result vtail_stop_v [dict get $stopped vt0]
    return $result
}

proc ::searchsizer::models::nanoseconds {delay} {
    if {$delay eq "unresolved"} {
        return unresolved
    }
    return [expr {$delay * 1e9}]
}

# the steady decision and the one after a stop, at one supply
proc ::searchsizer::models::supply_figures {context sizes vdd} {
    variable half_period
    variable stop_time
    set p5 [device $sizes M5]
    set vthp [searchsizer::optable::vth [table $context [dict get $p5 model]] [dict get $p5 l] [expr {$vdd / 2.0}]]
    if {$vthp >= $vdd} {
        return -code error "models: |Vthp| of $vthp V is not below the supply of $vdd V"
    }
    dict set context vthp $vthp
    set start [evaluation_point $context $sizes $vdd $vdd]
    set cross [evaluation_point $context $sizes $vdd [expr {$vdd - $vthp}]]
    set nodes [node_capacitances $context $sizes $vdd $start $cross]
    set steady [decision $context $sizes $vdd $half_period $nodes]
    set stopped [decision $context $sizes $vdd $stop_time $nodes]
    return [dict create vthp $vthp cross $cross nodes $nodes steady $steady stopped $stopped]
}

# Supply and clock energy of one decision, with the clock charge of the gates
# and the wiring. The supply recharges the output that fell, the dip of the
# other output, and x, y and the tail to their reset levels, and feeds the p
# devices' off current on the low output for the rest of the evaluation. The
# clock input swings the clocked gates while x, y, the tail and one output fall
# from their reset levels to ground.
proc ::searchsizer::models::energy {context sizes vdd figures} {
    variable half_period
    set nodes [dict get $figures nodes]
    set steady [dict get $figures steady]
    set vthp [dict get $figures vthp]
    set charge [expr {[dict get $nodes output] * ($vdd + $vthp)}]
    set charge [expr {$charge + 2.0 * [dict get $nodes x] * [dict get $steady vx0] + [dict get $nodes tail] * [dict get $steady vt0]}]
    set delay [dict get $steady delay]
    if {$delay eq "unresolved"} {
        set delay $half_period
    }
    set leak [expr {[off $context $sizes M5 $vdd] + [off $context $sizes M7 $vdd]}]
    set supply [expr {[charge_energy $charge $vdd] + [leakage_energy $leak $vdd [expr {$half_period - $delay}]]}]

    set vx0 [dict get $steady vx0]
    set start [dict create outp $vdd outn $vdd x $vx0 y $vx0 tail [dict get $steady vt0]]
    set end [dict create outp $vdd outn 0.0 x 0.0 y 0.0 tail 0.0]
    set clock [searchsizer::transient::clock_charge [dict get $context tables] $sizes $vdd $start $end]
    set gates [dict get $clock gates]
    set wire [dict get $clock wire]
    return [dict create supply $supply clock [charge_energy [expr {$gates + $wire}] $vdd] \
        gates $gates wire $wire]
}

# the lumped transient, for both topologies

proc ::searchsizer::models::tables {root corner sizes} {
    set tables [dict create]
    foreach model [lsort -unique [lmap {name device} [dict get $sizes devices] {dict get $device model}]] {
        dict set tables $model [searchsizer::optable::load $root $model \
            [dict get $corner process] [dict get $corner temp]]
    }
    return $tables
}

# Clock edges of the delay bench: two decisions, the judged one at 25 ns, and
# the first decision after a stop of stop_time with the clock low.
proc ::searchsizer::models::bench_edges {} {
    variable stop_time
    return [list {5e-9 1} {10e-9 0} {15e-9 1} {20e-9 0} {25e-9 1} {30e-9 0} \
        [list [expr {30e-9 + $stop_time}] 1]]
}

# One judged evaluation from a state at its clock edge. A decision is the
# output difference reaching half the supply with the sign of the input; an
# evaluation that starts with the outputs still apart by that much has not
# been reset and does not count.
proc ::searchsizer::models::judged {circuit state edges edge vin} {
    variable half_period
    set vdd [dict get $circuit vdd]
    set start_difference [expr {[dict get $state outp] - [dict get $state outn]}]
    set result [searchsizer::transient::run $circuit $state $edges $edge [expr {$edge + $half_period}] $vin]
    set decided [dict get $result decided]
    set clock_mid [expr {$edge + $searchsizer::transient::clock_edge / 2.0}]
    if {abs($start_difference) >= $vdd / 2.0} {
        dict set result delay unresolved
        dict set result reason "the outputs are not reset"
    } elseif {$decided eq ""} {
        dict set result delay unresolved
        dict set result reason "no decision within the half period"

        # how late it decides with the clock held high, which ranks sizes
        # that all miss the half period
        set held [lmap item $edges {expr {[lindex $item 0] <= $edge ? $item : [continue]}}]
        set late [searchsizer::transient::run $circuit [dict get $result state] $held \
            [expr {$edge + $half_period}] [expr {$edge + 4.0 * $half_period}] $vin]
        set decided [dict get $late decided]
        if {$decided ne "" && [lindex $decided 1] == ($vin > 0 ? 1 : -1)} {
            dict set result late [expr {[lindex $decided 0] - $clock_mid}]
        }
    } elseif {[lindex $decided 1] != ($vin > 0 ? 1 : -1)} {
        dict set result delay unresolved
        dict set result reason "wrong sign"
    } else {
        dict set result delay [expr {[lindex $decided 0] - $clock_mid}]
    }
    return $result
}

# Delay steady and after a stop, and the supply current with the clock
# stopped low and high, at the corner's supply.
proc ::searchsizer::models::transient_delay {tables sizes vdd vthp} {
    variable stop_time
    variable input_step
    variable half_period
    set circuit [searchsizer::transient::circuit $tables $sizes $vdd]
    dict set circuit vthp $vthp
    set edges [bench_edges]
    set state [searchsizer::transient::initial $circuit]

    # two decisions before the judged one
    set warm [searchsizer::transient::run $circuit $state $edges 0.0 25e-9 $input_step]
    set before [dict get $warm state]
    set steady [judged $circuit $before $edges 25e-9 $input_step]

    # the stop, with the clock low
    set after [searchsizer::transient::run $circuit [dict get $steady state] $edges 30e-9 \
        [expr {30e-9 + $stop_time}] $input_step $searchsizer::transient::step_stopped]
    set edge [expr {30e-9 + $stop_time}]
    set stopped [judged $circuit [dict get $after state] $edges $edge $input_step]


    # integration gain: the judged evaluation again from the same state with
    # each sign, so that the memory of the earlier decisions cancels
    set gain [integration_gain $circuit $before $edges $sizes]

    lassign [transient_leakage $circuit] idd_low idd_high
    return [dict create circuit $circuit steady $steady stopped $stopped \
        idd_low $idd_low idd_high $idd_high gain $gain before $before]
}

# Supply current with the clock stopped low and then high, as the leakage
# bench takes it: the clock low for 5 us from the reset state, then high for
# 5 us with 10 mV of input, each current the charge drawn over the last
# 500 ns of its state.
proc ::searchsizer::models::transient_leakage {circuit} {
    variable leakage_input
    set stopped $searchsizer::transient::step_stopped
    set edges {{5e-6 1}}
    set state [searchsizer::transient::initial $circuit]
    set currents {}
    foreach {start settled end} {0.0 4.5e-6 5e-6 5e-6 9.5e-6 10e-6} {
        set run [searchsizer::transient::run $circuit $state $edges $start $settled $leakage_input $stopped]
        set run [searchsizer::transient::run $circuit [dict get $run state] $edges $settled $end \
            $leakage_input $stopped]
        set state [dict get $run state]
        lappend currents [expr {[dict get $run supply] / ($end - $settled)}]
    }
    return $currents
}

# Imbalance at the latch's input per volt of input at the end of the
# integration, when the common mode of the outputs has fallen by |Vthp| in the
# conventional latch and when clkd crosses half the supply in the variant. The
# latch n devices see (outp - outn) + (y - x) between their gate-source
# voltages, so both differences count.
proc ::searchsizer::models::integration_gain {circuit state edges sizes} {
    variable input_step
    variable half_period
    if {[dict get $sizes topology] eq "doubletail"} {
        return [doubletail_gain $circuit $state $edges]
    }
    set vdd [dict get $circuit vdd]
    set variant [expr {[dict get $sizes topology] eq "dualfoot"}]
    set end [expr {25e-9 + $half_period}]
    set differences {}
    set times {}
    foreach sign {1 -1} {
        set vin [expr {$sign * $input_step}]
        set nets [expr {$variant ? {outp outn y x clkd} : {outp outn y x}}]
        set level [expr {$variant ? $vdd / 2.0 : $vdd - [dict get $circuit vthp]}]
        set done [list apply {{variant level sample} {
            lassign $sample time outp outn y x clkd
            expr {$variant ? $clkd >= $level : ($outp + $outn) / 2.0 <= $level}
        }} $variant $level]
        set found ""
        foreach sample [searchsizer::transient::probe $circuit $state $edges 25e-9 $end $vin $nets $done] {
            lassign $sample time outp outn y x clkd
            if {[{*}$done $sample]} {
                set found [list $time [expr {$outp - $outn + $y - $x}]]
                break
            }
        }
        if {$found eq ""} {
            return [dict create gain unresolved time unresolved]
        }
        lappend times [lindex $found 0]
        lappend differences [lindex $found 1]
    }
    lassign $differences plus minus
    return [dict create gain [expr {($plus - $minus) / (2.0 * $input_step)}] \
        time [expr {([lindex $times 0] + [lindex $times 1]) / 2.0 - 25e-9}]]
}

# Integration gain of the double-tail: fp - fn per volt of input when the
# higher latch node has risen by latch_start of the supply. Until then M9 and
# M10 hold the latch near ground and pass it the first stage's imbalance, and
# after it the latch's own imbalance grows on its own. Both signs are taken
# from the same state, as in the other topologies.
proc ::searchsizer::models::doubletail_gain {circuit state edges} {
    variable input_step
    variable half_period
    variable latch_start
    set level [expr {$latch_start * [dict get $circuit vdd]}]
    set end [expr {25e-9 + $half_period}]
    set done [list apply {{level sample} {
        lassign $sample time fn fp latchp latchn
        expr {max($latchp, $latchn) >= $level}
    }} $level]
    set differences {}
    set times {}
    foreach sign {1 -1} {
        set vin [expr {$sign * $input_step}]
        set found ""
        foreach sample [searchsizer::transient::probe $circuit $state $edges 25e-9 $end $vin \
                {fn fp latchp latchn} $done] {
            lassign $sample time fn fp
            if {[{*}$done $sample]} {
                set found [list $time [expr {$fp - $fn}]]
                break
            }
        }
        if {$found eq ""} {
            return [dict create gain unresolved time unresolved]
        }
        lappend times [lindex $found 0]
        lappend differences [lindex $found 1]
    }
    lassign $differences plus minus
    return [dict create gain [expr {($plus - $minus) / (2.0 * $input_step)}] \
        time [expr {([lindex $times 0] + [lindex $times 1]) / 2.0 - 25e-9}]]
}

# Sign of the decision of one evaluation from a state at its clock edge, read
# at the latch nodes, because the outputs may not have been reset. The latch
# has committed once latchp - latchn reaches a tenth of the supply, looked at
# every 0.5 ns, and the sign at the end of the half period counts when it
# does not.
proc ::searchsizer::models::decision_sign {circuit state edges edge vin} {
    variable half_period
    set vdd [dict get $circuit vdd]
    set time $edge
    set stop [expr {$edge + $half_period}]
    while {$time < $stop - 1e-15} {
        set next [expr {min($time + 0.5e-9, $stop)}]
        set state [dict get [searchsizer::transient::run $circuit $state $edges $time $next $vin] state]
        set time $next
        set difference [expr {[dict get $state latchp] - [dict get $state latchn]}]
        if {abs($difference) >= $vdd / 10.0} break
    }
    return [expr {$difference >= 0 ? 1 : -1}]
}

# Input at which the decision from a state changes sign. The search steps out
# from centre, doubling the width, until the sign changes, and then halves
# the bracket. Returns unresolved when no input within a quarter of the
# supply changes the sign.
proc ::searchsizer::models::trip_input {circuit state edges edge centre width} {
    variable trip_tolerance
    variable trip_floor
    set reach [expr {[dict get $circuit vdd] / 4.0}]
    set sign [decision_sign $circuit $state $edges $edge $centre]
    set near $centre
    set far [expr {$centre - $sign * $width}]
    while {[decision_sign $circuit $state $edges $edge $far] == $sign} {
        set near $far
        set width [expr {2.0 * $width}]
        if {$width > $reach} {
            return unresolved
        }
        set far [expr {$centre - $sign * $width}]
    }
    set tolerance [expr {max($trip_floor, $trip_tolerance * abs($far - $centre))}]
    while {abs($far - $near) > $tolerance} {
        set middle [expr {($near + $far) / 2.0}]
        if {[decision_sign $circuit $state $edges $edge $middle] == $sign} {
            set near $middle
        } else {
            set far $middle
        }
    }
    return [expr {($near + $far) / 2.0}]
}

proc ::searchsizer::models::device_sigma {sizes name} {
    set device [device $sizes $name]
    return [pair_sigma [searchsizer::optable::pelgrom [dict get $device model]] \
        [dict get $device w] [dict get $device l]]
}

# Offset sigma of the double-tail: the input pair's sigma in quadrature with
# each latch pair's, referred to the input. A latch pair is referred by one
# sigma at the gate of its first device and the input that balances it, from
# the trip point without it, so that the memory of the earlier decisions
# cancels. The gain only sets the first width of the search. Returns the
# sigma and each pair's share, in V, or unresolved.
proc ::searchsizer::models::doubletail_offset {circuit state edges sizes gain} {
    variable latch_pairs
    variable input_step
    set sigma1 [device_sigma $sizes M1]
    set result [dict create M1 $sigma1]
    set base [trip_input $circuit $state $edges 25e-9 0.0 [expr {$input_step / 2.0}]]
    if {$base eq "unresolved"} {
        return [dict create sigma unresolved]
    }
    dict set result trip $base
    set total [expr {$sigma1 ** 2}]
    foreach pair $latch_pairs {
        set name [lindex $pair 0]
        set sigma [device_sigma $sizes $name]
        set width [expr {[string is double -strict $gain] && $gain > 1.0 ? $sigma / $gain : $sigma}]
        set trip [trip_input [searchsizer::transient::shifted $circuit $name $sigma] $state $edges 25e-9 $base $width]
        if {$trip eq "unresolved"} {
            return [dict create sigma unresolved]
        }
        set referred [expr {abs($trip - $base)}]
        dict set result $name $referred
        set total [expr {$total + $referred ** 2}]
    }
    dict set result sigma [expr {sqrt($total)}]
    return $result
}

# Offset and noise of the double-tail at the corner's supply. The noise is
# the input pair's over the integration and the kT/C of the latch nodes
# referred through the integration gain.
proc ::searchsizer::models::doubletail_figures {corner sizes delay gm1} {
    variable boltzmann
    variable noise_gamma
    set circuit [dict get $delay circuit]
    set gain [dict get $delay gain gain]
    set time [dict get $delay gain time]
    set result [dict create]
    set offset [doubletail_offset $circuit [dict get $delay before] [bench_edges] $sizes $gain]
    if {[dict get $offset sigma] eq "unresolved"} {
        foreach name {offset_sigma_mv offset_input_mv offset_latch_p_mv offset_latch_n_mv offset_transfer_mv offset_trip_mv} {
            dict set result $name unresolved
        }
    } else {
        dict set result offset_sigma_mv [expr {1e3 * [dict get $offset sigma]}]
        foreach name {M1 M5 M7 M9 trip} figure {offset_input_mv offset_latch_p_mv offset_latch_n_mv offset_transfer_mv offset_trip_mv} {
            dict set result $figure [expr {1e3 * [dict get $offset $name]}]
        }
    }
    set latch [dict get $circuit capacitance latchp]
    set kt [expr {$boltzmann * ([dict get $corner temp] + 273.15)}]
    if {$gain eq "unresolved" || $gain <= 0} {
        dict set result noise_mv unresolved
    } else {
        dict set result noise_mv [expr {1e3 * [noise_sigma $kt $noise_gamma $gm1 $time $latch $gain]}]
    }
    dict set result latch_ff [expr {$latch * 1e15}]
    dict set result fn_ff [expr {[dict get $circuit capacitance fn] * 1e15}]
    return $result
}

# Supply and clock energy of one decision at vdd, over two decisions of
# alternating sign after one of warm-up, with the clock charge of the gates and
# the wiring. The levels at each rising edge come from a second run of the low
# phase alone, because a cycle run split at the edge moves the supply charge
# by up to 0.1%.
proc ::searchsizer::models::transient_energy {tables sizes vdd} {
    variable input_step
    set circuit [searchsizer::transient::circuit $tables $sizes $vdd]
    set edges {{5e-9 1} {10e-9 0} {15e-9 1} {20e-9 0} {25e-9 1} {30e-9 0}}
    set state [searchsizer::transient::initial $circuit]
    set charge 0.0
    set gates 0.0
    set wire 0.0
    foreach cycle {0 1 2} {
        set vin [expr {$cycle % 2 ? -$input_step : $input_step}]
        set start [expr {$cycle * 10e-9}]
        set result [searchsizer::transient::run $circuit $state $edges $start [expr {$start + 10e-9}] $vin]
        if {$cycle >= 1} {
            set charge [expr {$charge + [dict get $result supply]}]
            set rise [searchsizer::transient::run $circuit $state $edges $start [expr {$start + 5e-9}] $vin]
            set clock [searchsizer::transient::clock_charge $tables $sizes $vdd \
                [dict get $rise state] [dict get $result state]]
            set gates [expr {$gates + [dict get $clock gates]}]
            set wire [expr {$wire + [dict get $clock wire]}]
        }
        set state [dict get $result state]
    }
    set gates [expr {$gates / 2.0}]
    set wire [expr {$wire / 2.0}]
    return [dict create supply [charge_energy [expr {$charge / 2.0}] $vdd] \
        clock [charge_energy [expr {$gates + $wire}] $vdd] gates $gates wire $wire]
}

# Every figure of either topology at one process and temperature from the
# lumped transient: the delay, offset, noise and stopped current at the
# corner's supply and the energy at energy_vdd.
proc ::searchsizer::models::latch {root corner sizes {energy_vdd 1.2}} {
    variable integration_floor
    variable boltzmann
    variable noise_gamma
    set topology [dict get $sizes topology]
    foreach name [dict keys [searchsizer::topology::devices $topology [dict get $sizes options]]] {
        if {![dict exists $sizes devices $name]} {
            return -code error "models: device $name of the $topology topology is missing from the sizes"
        }
    }
    set tables [tables $root $corner $sizes]
    set vdd [dict get $corner vdd]
    set double [expr {$topology eq "doubletail"}]

    # A short p device at the fast hot corners passes the threshold criterion's
    # current already at zero Vgs, so it has no |Vthp| by that criterion. The
    # conventional latch's integration then ends at the floor below. The
    # double-tail reads its integration at its latch nodes and needs none.
    set vthp 0.0
    set p5 [device $sizes M5]
    if {!$double && [catch {searchsizer::optable::vth [dict get $tables [dict get $p5 model]] [dict get $p5 l] [expr {$vdd / 2.0}]} vthp]} {
        if {![string match "*already at Vgs = 0" $vthp]} {
            return -code error $vthp
        }
        set vthp 0.0
    }
    if {$vthp >= $vdd} {
        return -code error "models: |Vthp| of $vthp V is not below the supply of $vdd V"
    }
    set vthp [expr {max($vthp, $integration_floor)}]

    set delay [transient_delay $tables $sizes $vdd $vthp]
    set result [dict create]
    foreach key {steady stopped} name {delay_steady_ns delay_stop_ns} {
        dict set result $name [nanoseconds [dict get $delay $key delay]]
        if {[dict exists $delay $key reason]} {
            dict set result ${name}_reason [dict get $delay $key reason]
        }
    }
    set late 0.0
    foreach key {steady stopped} {
        set judged [dict get $delay $key]
        if {[dict get $judged delay] ne "unresolved"} {
            set late [expr {max($late, [dict get $judged delay])}]
        } elseif {[dict exists $judged late]} {
            set late [expr {max($late, [dict get $judged late])}]
        } else {
            set late unresolved
            break
        }
    }
    dict set result delay_late_ns [nanoseconds $late]
    dict set result idd_low_ua [expr {[dict get $delay idd_low] * 1e6}]
    dict set result idd_high_ua [expr {[dict get $delay idd_high] * 1e6}]

    # offset and noise referred through the integration gain
    set gain [dict get $delay gain gain]
    set time [dict get $delay gain time]
    set sigma {}
    foreach name {M1 M3 M5} {
        set device [device $sizes $name]
        lappend sigma [pair_sigma [searchsizer::optable::pelgrom [dict get $device model]] \
            [dict get $device w] [dict get $device l]]
    }
    lassign $sigma sigma1 sigma3 sigma5
    set vcm [expr {$vdd / 2.0}]
    set m1 [device $sizes M1]
    set gm1 [expr {[searchsizer::optable::lookup [dict get $tables [dict get $m1 model]] gm \
        [dict get $m1 l] $vcm $vcm 0.0] * [dict get $m1 w]}]
    set kt [expr {$boltzmann * ([dict get $corner temp] + 273.15)}]
    if {$double} {
        set result [dict merge $result [doubletail_figures $corner $sizes $delay $gm1]]
    } elseif {$gain eq "unresolved" || $gain <= 0} {
        dict set result offset_sigma_mv unresolved
        dict set result noise_mv unresolved
    } else {
        dict set result offset_sigma_mv [expr {1e3 * sqrt($sigma1 ** 2 + ($sigma3 / $gain) ** 2 + ($sigma5 / $gain) ** 2)}]
        set cl [dict get $delay circuit capacitance outp]
        dict set result noise_mv [expr {1e3 * [noise_sigma $kt $noise_gamma $gm1 $time $cl $gain]}]
    }

    set energy [transient_energy $tables $sizes $energy_vdd]
    set supply [dict get $energy supply]
    set clock [dict get $energy clock]
    dict set result energy_supply_fj [expr {$supply * 1e15}]
    dict set result energy_clock_fj [expr {$clock * 1e15}]
    dict set result energy_fj [expr {($supply + $clock) * 1e15}]
    dict set result clock_gates_fc [expr {[dict get $energy gates] * 1e15}]
    dict set result clock_wire_fc [expr {[dict get $energy wire] * 1e15}]

    dict set result gain $gain
    dict set result integration_ns [expr {$time eq "unresolved" ? "unresolved" : $time * 1e9}]
    dict set result gm1_us [expr {$gm1 * 1e6}]
    if {!$double} {
        dict set result vthp_v $vthp
    }
    dict set result cl_ff [expr {[dict get $delay circuit capacitance outp] * 1e15}]
    return $result
}
