package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
lappend auto_path [file join [testhelpers::root] sizer]
package require searchsizer::sizes
package require searchsizer::models

set root [testhelpers::root]
searchsizer::optable::build $root {{tt 27} {ss -40} {fs 125}} {apply {{line} {}}}
set sizes [searchsizer::sizes::load [file join $root sizes start conventional.tcl]]

proc close_to {value expected fraction} {
    return [expr {abs($value - $expected) <= $fraction * abs($expected)}]
}

# Units by rescaling: each argument is given in seconds, amperes, volts and um
# and again in ns, uA, mV and mm; a consistent equation scales its result by the
# conversion of its own unit. Dimensions are exponents of {s A V um}.
proc scale {dimension} {
    set factor 1.0
    foreach exponent $dimension conversion {1e9 1e6 1e3 1e-3} {
        set factor [expr {$factor * $conversion ** $exponent}]
    }
    return $factor
}

proc consistent {equation arguments dimensions result} {
    set plain [$equation {*}$arguments]
    set scaled [$equation {*}[lmap value $arguments dimension $dimensions {
        expr {$value * [scale $dimension]}
    }]]
    return [close_to $scaled [expr {$plain * [scale $result]}] 1e-9]
}

set charge {1 1 0 0}
set current {0 1 0 0}
set voltage {0 0 1 0}
set time {1 0 0 0}
set conductance {0 1 -1 0}
set capacitance {1 1 -1 0}
set length {0 0 0 1}
set none {0 0 0 0}
set energy {1 1 1 0}

test models-1.1 {each equation is consistent in its units} -body {
    list \
        [consistent searchsizer::models::integration_time {10e-15 30e-6} [list $charge $current] $time] \
        [consistent searchsizer::models::imbalance {0.35 500e-6 1e-3 70e-6} \
            [list $voltage $conductance $voltage $current] $voltage] \
        [consistent searchsizer::models::regeneration_time {30e-15 300e-6 1.2 5e-3} \
            [list $capacitance $conductance $voltage $voltage] $time] \
        [consistent searchsizer::models::pair_sigma {5.456e-3 24 0.5} \
            [list {0 0 1 1} $length $length] $voltage] \
        [consistent searchsizer::models::offset_sigma {2e-3 500e-6 9e-3 300e-6 18e-3 4e-6} \
            [list $voltage $conductance $voltage $conductance $voltage $conductance] $voltage] \
        [consistent searchsizer::models::noise_sigma {4.14e-21 1.0 500e-6 0.3e-9 30e-15 5.0} \
            [list $energy $none $conductance $time $capacitance $none] $voltage] \
        [consistent searchsizer::models::charge_energy {90e-15 1.2} [list $charge $voltage] $energy] \
        [consistent searchsizer::models::leakage_energy {1e-6 1.2 4e-9} [list $current $voltage $time] $energy]
} -result {1 1 1 1 1 1 1 1}

test models-1.2 {the unit check rejects equation 18 of the first reference, which has |Vthp| in the numerator of a time} -setup {
    proc equation_18 {cl vthp gml vdd dv0} {
        return [expr {$cl * $vthp / $gml * log($vdd / (2.0 * $dv0))}]
    }
} -body {
    consistent equation_18 {30e-15 0.35 300e-6 1.2 5e-3} \
        [list $capacitance $voltage $conductance $voltage $voltage] $time
} -cleanup {
    rename equation_18 {}
} -result 0

# hand calculation at tt from the operating point of the hand sizing (Hand
# sizing of comparator_conventional, Delay at tt): Itail 72.47 uA, gm1
# 538.4 uS, gm3 307.0 uS, gm5 3.65 uS, CL 31.08 fF, |Vthp| 0.354 V
test models-1.3 {each equation against the hand sizing's numbers} -body {
    list \
        [close_to [searchsizer::models::integration_time [expr {31.08e-15 * 0.354}] [expr {72.47e-6 / 2}]] 0.3037e-9 0.002] \
        [close_to [searchsizer::models::imbalance 0.354 538.4e-6 1e-3 72.47e-6] 5.26e-3 0.002] \
        [close_to [searchsizer::models::regeneration_time 31.08e-15 310.65e-6 1.2 5.26e-3] 0.4743e-9 0.002] \
        [close_to [searchsizer::models::pair_sigma 5.456e-3 24 0.5] 2.2274e-3 0.001] \
        [close_to [searchsizer::models::offset_sigma 2.2274e-3 538.4e-6 9.2226e-3 307.0e-6 17.784e-3 3.65e-6] 5.7135e-3 0.002] \
        [close_to [searchsizer::models::charge_energy 100e-15 1.2] 120e-15 1e-9] \
        [close_to [searchsizer::models::leakage_energy 0.5e-6 1.2 4e-9] 2.4e-15 1e-9]
} -result {1 1 1 1 1 1 1}

test models-1.5 {the noise equation against a hand calculation from the hand sizing's numbers at 27 C} -body {
    # 4 k T / (gm1 t0) = 1.0138e-7 V2 and 2 k T / (CL A^2) = 9.638e-9 V2 for
    # k T = 4.1440e-21 J, gm1 = 538.4 uS, t0 = 0.3037 ns, CL = 31.08 fF, A = 5.26
    set kt [expr {1.380649e-23 * 300.15}]
    close_to [searchsizer::models::noise_sigma $kt 1.0 538.4e-6 0.3037e-9 31.08e-15 5.26] 0.33319e-3 0.002
} -result 1

test models-1.4 {an imbalance past half the supply leaves no regeneration time} -body {
    searchsizer::models::regeneration_time 30e-15 300e-6 1.2 0.7
} -result 0.0

# the conventional latch at a corner
proc predict {process vdd temp {energy_vdd 1.2}} {
    global root sizes
    return [searchsizer::models::conventional $root [dict create process $process vdd $vdd temp $temp] $sizes $energy_vdd]
}

test models-2.1 {delay at tt: output fall and regeneration against the hand sizing's 0.304 ns and 0.474 ns} -body {
    set figures [predict tt 1.2 27]
    list [close_to [dict get $figures fall_ns] 0.3037 0.15] [close_to [dict get $figures tlatch_ns] 0.4743 0.15] \
        [expr {[dict get $figures delay_steady_ns] > [dict get $figures fall_ns] + [dict get $figures tlatch_ns]}]
} -result {1 1 1}

test models-2.2 {offset sigma at tt against a hand calculation from the hand sizing's transconductances} -body {
    # sqrt(2) Avt / sqrt(W L) for M1 (24 x 0.5), M3 (2 x 0.35) and M5 (1.5 x 0.5)
    set sigma1 [expr {sqrt(2) * 5.456 / sqrt(12.0)}]
    set sigma3 [expr {sqrt(2) * 5.456 / sqrt(0.7)}]
    set sigma5 [expr {sqrt(2) * 10.89 / sqrt(0.75)}]
    set hand [expr {sqrt($sigma1 ** 2 + (307.0 / 538.4 * $sigma3) ** 2 + (3.65 / 538.4 * $sigma5) ** 2)}]
    close_to [dict get [predict tt 1.2 27] offset_sigma_mv] $hand 0.10
} -result 1

test models-2.3 {energy at tt is the charge of the outputs, x, y, the tail and the clock input, by hand from the model's nodes} -body {
    set f [predict tt 1.2 27]
    set vdd 1.2
    set supply [expr {(([dict get $f cl_ff] * ($vdd + [dict get $f vthp_v])) \
        + 2 * [dict get $f cx_ff] * [dict get $f vx_steady_v] \
        + [dict get $f ctail_ff] * [dict get $f vtail_steady_v]) * $vdd}]
    set clock [expr {([dict get $f clock_gates_fc] + [dict get $f clock_wire_fc]) * $vdd}]
    list [close_to [dict get $f energy_supply_fj] $supply 0.01] [close_to [dict get $f energy_clock_fj] $clock 1e-6] \
        [close_to [dict get $f energy_fj] [expr {$supply + $clock}] 0.01] [close_to [dict get $f cl_ff] 31.08 0.10]
} -result {1 1 1 1}

test models-2.4 {stopped current with the clock high at fs, 1.4 V, 125 C against a direct run of M4, M5 and M7 off} -body {
    set folder [file join $root build tests models stopped]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel "* M5, M7 and M4 off with the full supply across them
.lib \"[searchsizer::optable::library]\" fs
.temp 125
v5 d5 0 -1.4
x5 d5 0 0 0 sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
v7 d7 0 -1.4
x7 d7 0 0 0 sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.7 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
v4 d4 0 1.4
x4 d4 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
op
let idd_ua = (i(v5) + i(v7) - i(v4)) * 1e6
print idd_ua
.endc
.end"
    close $channel
    exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"
    set hand [testhelpers::figure [testhelpers::figures_from_log [file join $folder run.log]] idd_ua]
    close_to [dict get [predict fs 1.4 125] idd_high_ua] $hand 0.03
} -result 1

test models-2.5 {at ss, 1.0 V, -40 C the latch does not resolve, and no delay is given} -body {
    set figures [predict ss 1.0 -40]
    list [dict get $figures delay_steady_ns] [dict get $figures delay_stop_ns]
} -result {unresolved unresolved}

test models-2.6 {the first decision after a 10 us stop is slower than a steady one at tt} -body {
    set figures [predict tt 1.2 27]
    expr {[dict get $figures delay_stop_ns] > [dict get $figures delay_steady_ns]}
} -result 1

test models-2.7 {the energy of a 1.4 V corner is taken at the energy row's 1.2 V} -body {
    set hot [predict fs 1.4 125 1.2]
    set typical [predict fs 1.2 125 1.2]
    close_to [dict get $hot energy_fj] [dict get $typical energy_fj] 1e-9
} -result 1

test models-2.8 {sizes of another topology are refused} -body {
    searchsizer::models::conventional $root {process tt vdd 1.2 temp 27} {topology dualfoot devices {}}
} -returnCodes error -result {models: sizes are of the dualfoot topology, not conventional}

test models-2.9 {noise at tt is assembled from the model's own transconductance, integration time, load and gain} -body {
    set f [predict tt 1.2 27]
    set kt [expr {1.380649e-23 * 300.15}]
    set gain [expr {[dict get $f dv0_mv] / 1.0}]
    set hand [expr {1e3 * sqrt(4 * $kt / ([dict get $f gm1_us] * 1e-6 * [dict get $f t0_ns] * 1e-9) \
        + 2 * $kt / ([dict get $f cl_ff] * 1e-15 * $gain ** 2))}]
    close_to [dict get $f noise_mv] $hand 0.001
} -result 1

# the lumped transient of the variant

set variant [searchsizer::sizes::load [file join $root tests cases sizes_dualfoot_reset.tcl]]
set tt_corner {process tt vdd 1.2 temp 27}
set variant_tt [searchsizer::models::latch $root $tt_corner $variant]

proc device_quantity {tables sizes name what vgs vds} {
    set device [dict get $sizes devices $name]
    set table [dict get $tables [dict get $device model]]
    return [expr {[searchsizer::optable::lookup $table $what [dict get $device l] $vgs $vds 0.0] * [dict get $device w]}]
}

# The hand calculation of one decision of the variant with x and y reset to
# the supply. Each inverter of the chain moves its output by half the supply
# with its on current, and the second waits for half its input's transition:
# t1 = C(clkb) vdd/2 / I(Mdn1) and t2 = C(clkd) vdd/2 / I(Mdp2), foot delay
# 25 ps + 2 t1 + t2. The pair writes gm1 t / C(x) of the input onto x and y.
# The feet then pull x down by half the supply and M3 the outputs, and the
# latch regenerates from that imbalance with tau = C(out) / (gm3 + gm5) at
# half the supply.
proc variant_hand {root corner sizes} {
    set tables [searchsizer::models::tables $root $corner $sizes]
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set three [expr {0.75 * $vdd}]
    set c [dict get [searchsizer::transient::circuit $tables $sizes $vdd] capacitance]
    set t1 [expr {[dict get $c clkb] * $half / [device_quantity $tables $sizes Mdn1 id $vdd $three]}]
    set t2 [expr {[dict get $c clkd] * $half / [device_quantity $tables $sizes Mdp2 id $vdd $three]}]
    set foot [expr {25e-12 + 2.0 * $t1 + $t2}]
    set gain [expr {[device_quantity $tables $sizes M1 gm $half $half] * $foot / [dict get $c x]}]
    set fall [expr {[dict get $c x] * $half / [device_quantity $tables $sizes M13 id $three $three] \
        + [dict get $c outp] * $half / [device_quantity $tables $sizes M3 id $vdd $three]}]
    set gml [expr {[device_quantity $tables $sizes M3 gm $half $half] + [device_quantity $tables $sizes M5 gm $half $half]}]
    set regeneration [expr {[dict get $c outp] / $gml * log($half / ($gain * 1e-3))}]
    return [dict create foot $foot delay [expr {$foot + $fall + $regeneration}]]
}
set variant_hand_tt [variant_hand $root $tt_corner $variant]

test models-3.1 {the variant's steady delay at tt is within 30% of the hand calculation} -body {
    list [close_to [expr {[dict get $variant_tt delay_steady_ns] * 1e-9}] [dict get $variant_hand_tt delay] 0.3] \
        [format %.2f [expr {[dict get $variant_hand_tt delay] * 1e9}]]
} -result {1 0.90}

test models-3.2 {the variant's delay after a 10 us stop at tt is within 30% of the same hand calculation} -body {
    close_to [expr {[dict get $variant_tt delay_stop_ns] * 1e-9}] [dict get $variant_hand_tt delay] 0.3
} -result 1

test models-3.3 {the variant's foot delay at tt is within 20% of the chain's hand calculation} -body {
    # the model times clkd from the clock's start, the hand calculation from its middle
    close_to [expr {[dict get $variant_tt integration_ns] * 1e-9 - 25e-12}] [dict get $variant_hand_tt foot] 0.2
} -result 1

test models-3.4 {the variant gives every figure that the search judges, in their units} -body {
    set bad {}
    foreach {name low high} {delay_steady_ns 0.3 3 delay_stop_ns 0.3 3 energy_fj 50 2000 \
            idd_low_ua 1e-6 1 idd_high_ua 1e-6 1 offset_sigma_mv 0.5 50 noise_mv 0.05 5} {
        set value [dict get $variant_tt $name]
        if {![string is double -strict $value] || $value < $low || $value > $high} {
            lappend bad "$name $value"
        }
    }
    set bad
} -result {}

test models-3.5 {a sizes file whose pair is narrowed is slower, and not faster, in the model} -body {
    set narrow $variant
    dict set narrow devices M1 w 6.0
    dict set narrow devices M1 nf 2
    dict set narrow devices M2 w 6.0
    dict set narrow devices M2 nf 2
    set result [searchsizer::models::latch $root $tt_corner $narrow]
    expr {[dict get $result delay_steady_ns] > [dict get $variant_tt delay_steady_ns]}
} -result 1

test models-3.6 {the conventional latch's steady delay at tt from the transient is within 50% of the closed form of section 2.6} -body {
    set transient [searchsizer::models::latch $root $tt_corner $sizes]
    set closed [searchsizer::models::conventional $root $tt_corner $sizes]
    close_to [dict get $transient delay_steady_ns] [dict get $closed delay_steady_ns] 0.5
} -result 1

# The searched variant's schematic leaves outn at 0.38 V and x at 0.34 V before
# the judged edge at ss_1v0_125 (Sizing study), so no steady decision is made.
test models-4.1 {the searched variant whose outputs are not reset at ss_1v0_125 makes no steady decision there, as its schematic} -body {
    set searched [searchsizer::sizes::load [file join $root tests cases sizes_dualfoot_searched.tcl]]
    set result [searchsizer::models::latch $root {process ss vdd 1.0 temp 125} $searched]
    dict get $result delay_steady_ns
} -result unresolved

# the clock charge

set searched_conventional [searchsizer::sizes::load [file join $root tests cases sizes_conventional_searched.tcl]]
set searched_variant [searchsizer::sizes::load [file join $root sizes dualfoot.tcl]]
set clock_start {outp 1.2 outn 1.2 x 0.5 y 0.5 tail 0.2 clkb 1.2}
set clock_end {outp 1.2 outn 0.0 x 0.0 y 0.0 tail 0.0 clkb 0.0}

proc clock_model {sizes start end} {
    global root tt_corner
    set tables [searchsizer::models::tables $root $tt_corner $sizes]
    return [searchsizer::transient::clock_charge $tables $sizes 1.2 $start $end]
}

# A direct run of the clocked gates of a sizes file at tt and 1.2 V. Each
# clocked instance is drawn finger by finger, as the layout draws it, on a clock
# source of its own that rises at 1 ns, and every other net moves from its start
# level to its end level after the edge. The charge of each clock source is
# returned by instance, in lower case as ngspice names it. The run integrates
# with gear, because the trapezoidal rule rings in the current of a source that
# drives a capacitance.
proc clock_run {name sizes start end} {
    global root
    set folder [file join $root build tests models clock_$name]
    file delete -force $folder
    file mkdir $folder
    set lines [list "* clock charge of the clocked gates of $name" \
        ".lib \"[searchsizer::optable::library]\" tt" ".temp 27" ".options method=gear" "" \
        "vsupply vdd 0 1.2" "vground vss 0 0"]
    set nets {}
    set instances {}
    dict for {instance pins} [searchsizer::topology::instances [dict get $sizes topology] [dict get $sizes options]] {
        lassign $pins device kind drain gate source bulk
        if {$gate ne "clk"} continue
        set instance [string tolower $instance]
        lappend instances $instance
        lappend lines "vclock_$instance clock_$instance 0 pwl(0 0 1n 0 1.05n 1.2)"
        dict with sizes devices $device {}
        set i 0
        foreach finger [searchsizer::topology::finger_junctions $device $w $nf] {
            lassign $finger ad as pd ps
            lappend lines "x${instance}_[incr i] $drain clock_$instance $source $bulk sky130_fd_pr__$model\
                w=[expr {double($w) / $nf}] l=$l nf=1 ad=$ad as=$as pd=$pd ps=$ps"
        }
        foreach net [list $drain $source] {
            if {$net ni {vdd vss} && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    foreach net $nets {
        set from [dict get $start $net]
        lappend lines "vlevel_$net $net 0 pwl(0 $from 1.1n $from 1.6n [dict get $end $net])"
    }
    lappend lines "" ".control" "set num_threads=1" "tran 1p 4.5n"
    foreach instance $instances {
        lappend lines "meas tran charge_$instance integ i(vclock_$instance) from=0.5n to=4.5n" \
            "let clock_$instance = -charge_$instance" "print clock_$instance"
    }
    lappend lines ".endc" ".end"
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $lines \n]
    close $channel
    exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"
    set figures [testhelpers::figures_from_log [file join $folder run.log]]
    set result [dict create]
    foreach instance $instances {
        dict set result $instance [testhelpers::figure $figures clock_$instance]
    }
    return $result
}

# The model's and the run's charge of each instance and their totals, in fC.
proc clock_pairs {model run} {
    set pairs {}
    set total_model 0.0
    set total_run 0.0
    dict for {instance charge} [dict get $model devices] {
        set measured [dict get $run [string tolower $instance]]
        lappend pairs $instance [expr {$charge * 1e15}] [expr {$measured * 1e15}]
        set total_model [expr {$total_model + $charge * 1e15}]
        set total_run [expr {$total_run + $measured * 1e15}]
    }
    return [list $pairs $total_model $total_run]
}

test models-5.1 {the clock charge of each clocked gate of the searched conventional latch at tt against a direct run of those gates} -body {
    set model [clock_model $searched_conventional $clock_start $clock_end]
    lassign [clock_pairs $model [clock_run conventional $searched_conventional $clock_start $clock_end]] pairs model_total run_total
    set far {}
    foreach {instance predicted measured} $pairs {
        if {![close_to $predicted $measured 0.05]} {
            lappend far [format "%s %.2f fC against %.2f fC" $instance $predicted $measured]
        }
    }
    list $far [close_to $model_total $run_total 0.05] [expr {$run_total > 50.0 && $run_total < 60.0}]
} -result {{} 1 1}

test models-5.2 {the clock charge of the searched variant's clocked gates at tt, the chain's first inverter included, against a direct run} -body {
    set model [clock_model $searched_variant $clock_start $clock_end]
    lassign [clock_pairs $model [clock_run dualfoot $searched_variant $clock_start $clock_end]] pairs model_total run_total
    list [lsort [dict keys [dict get $model devices]]] [close_to $model_total $run_total 0.05]
} -result {{M7 M8 Mdn1 Mdp1 Mtail} 1}

test models-5.3 {the clock wiring of the searched conventional latch is the extracted 5.25 fF on clk swung by the supply} -body {
    set model [clock_model $searched_conventional $clock_start $clock_end]
    close_to [dict get $model wire] [expr {5.25e-15 * 1.2}] 1e-9
} -result 1

test models-5.4 {the lumped transient's clock energy at tt is its clock charge of gates and wiring times the supply} -body {
    set f [searchsizer::models::latch $root $tt_corner $searched_conventional]
    set clock [expr {([dict get $f clock_gates_fc] + [dict get $f clock_wire_fc]) * 1.2}]
    list [close_to [dict get $f energy_clock_fj] $clock 1e-9] \
        [close_to [dict get $f energy_fj] [expr {[dict get $f energy_supply_fj] + $clock}] 1e-9] \
        [expr {[dict get $f clock_gates_fc] > 50.0 && [dict get $f clock_gates_fc] < 60.0}]
} -result {1 1 1}

test models-5.5 {a start without the tail level is an error} -body {
    clock_model $searched_conventional [dict remove $clock_start tail] $clock_end
} -returnCodes error -result {transient: no level of tail for the clock charge}

test models-5.6 {an end level that is not a number is an error} -body {
    clock_model $searched_conventional $clock_start [dict replace $clock_end outn low]
} -returnCodes error -result {transient: level of outn is 'low', not a number}

# The middle node of p devices in series in the lumped transient: the
# junctions of M5's source and M5s's drain as Magic extracts the pair
# (tests/fixtures/series_p_extracted.spice, made by
# tests/cases/extract_series_p.tcl), each with its device's intrinsic part, at
# half the supply on every terminal, plus the wiring of every node. One finger
# of 1.5 um: 0.435 um2 and 3.58 um on each side of the node.
test models-6.1 {the lumped transient puts the extracted junctions of both series devices on their middle node} -body {
    set series [searchsizer::sizes::load [file join $root tests cases layout_series_p.tcl]]
    set tables [searchsizer::models::tables $root $tt_corner $series]
    set model [dict get [searchsizer::transient::circuit $tables $series 1.2] capacitance m5_mid]
    set table [dict get $tables pfet_01v8_lvt]
    set extracted [testhelpers::extracted_junctions series1]
    set hand $searchsizer::transient::wire_capacitance
    foreach instance {M5 M5s} terminal {s d} {
        lassign [dict get $extracted "$instance m5_mid"] area perimeter
        set hand [expr {$hand + [searchsizer::optable::capacitance $table $terminal 0.5 1.5 \
            $area $perimeter 0.6 0.6 0.0]}]
    }
    list [close_to $model $hand 1e-9] [dict get $extracted {M5 m5_mid}] [dict get $extracted {M5s m5_mid}]
} -result {1 {0.435 3.58} {0.435 3.58}}

# the double-tail latch

set doubletail [searchsizer::sizes::load [file join $root tests cases doubletail_sizes.tcl]]
set doubletail_tt [searchsizer::models::latch $root $tt_corner $doubletail]

# figures of an ngspice run of tests/cases/doubletail_sizes.tcl, one name and
# value a line after the line that names the command
proc fixture {name} {
    global root
    set channel [open [file join $root tests fixtures $name] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {![string match "# written by *" [lindex $lines 0]]} {
        return -code error "fixture $name does not name the command that wrote it"
    }
    set figures [dict create]
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            return -code error "fixture $name: garbled line '$line'"
        }
        dict set figures {*}$line
    }
    return $figures
}

# Time for fn to fall from 0.9 V to 0.7 V in the judged evaluation, from the
# model's node voltages every 20 ps, interpolated at both levels.
proc fall_time {root corner sizes} {
    set tables [searchsizer::models::tables $root $corner $sizes]
    set vdd [dict get $corner vdd]
    set circuit [searchsizer::transient::circuit $tables $sizes $vdd]
    set edges [searchsizer::models::bench_edges]
    set warm [searchsizer::transient::run $circuit [searchsizer::transient::initial $circuit] $edges 0.0 25e-9 1e-3]
    set times {}
    set previous {}
    foreach sample [searchsizer::transient::probe $circuit [dict get $warm state] $edges 25e-9 27e-9 1e-3 fn] {
        lassign $sample time fn
        if {[llength $previous] > 0} {
            lassign $previous last level
            foreach threshold {0.9 0.7} {
                if {$level > $threshold && $fn <= $threshold} {
                    dict set times $threshold [expr {$last + ($time - $last) * ($level - $threshold) / ($level - $fn)}]
                }
            }
        }
        set previous [list $time $fn]
    }
    return [expr {[dict get $times 0.7] - [dict get $times 0.9]}]
}

# The hand calculation of the fall: tail1 settles where Mtail1 carries what
# M1 and M2 pass with fn at 0.8 V, and each side's half of that current
# discharges C(fn), the drain of M1 and M3, the gate of M9 and the wiring.
proc first_stage_balance {context sizes vdd vt} {
    set vcm [expr {$vdd / 2.0}]
    expr {[searchsizer::models::current $context $sizes Mtail1 $vdd $vt 0.0] \
        - 2.0 * [searchsizer::models::current $context $sizes M1 [expr {$vcm - $vt}] [expr {0.8 - $vt}] $vt]}
}

test models-7.1 {the double-tail's fn falls at tt at I(Mtail1) / 2 over C(fn) from the tables, within 25%} -body {
    set context [dict create tables [searchsizer::models::tables $root $tt_corner $doubletail]]
    set vdd 1.2
    set half 0.6
    set vt [searchsizer::models::bisect [list ::first_stage_balance $context $doubletail $vdd] 0.0 0.3]
    set current [searchsizer::models::current $context $doubletail M1 [expr {$half - $vt}] [expr {0.8 - $vt}] $vt]
    set capacitance [expr {[searchsizer::models::capacitance $context $doubletail M1 d $half $half 0.0] \
        + [searchsizer::models::capacitance $context $doubletail M3 d $half $half 0.0] \
        + [searchsizer::models::capacitance $context $doubletail M9 g $half $half 0.0] \
        + $searchsizer::transient::wire_capacitance}]
    set hand [expr {0.2 * $capacitance / $current}]
    set model [fall_time $root $tt_corner $doubletail]
    list [close_to $model $hand 0.25] [format %.0f [expr {$hand * 1e12}]]
} -result {1 164}

test models-7.2 {the double-tail's steady delay at tt is within 35% of an ngspice run of the same sizes} -body {
    set run [fixture doubletail_delay_tt.txt]
    close_to [dict get $doubletail_tt delay_steady_ns] [dict get $run delay_steady_ns] 0.35
} -result 1

test models-7.3 {the double-tail's delay after a 10 us stop at tt is within 35% of the same run} -body {
    set run [fixture doubletail_delay_tt.txt]
    close_to [dict get $doubletail_tt delay_stop_ns] [dict get $run delay_stop_ns] 0.35
} -result 1

test models-7.4 {the offset of one sigma of the latch p pair referred to the input at tt is within a factor of 2 of an injected-offset ngspice run} -body {
    set run [fixture doubletail_offset_tt.txt]
    set ratio [expr {[dict get $doubletail_tt offset_latch_p_mv] / [dict get $run offset_latch_p_mv]}]
    expr {$ratio >= 0.5 && $ratio <= 2.0}
} -result 1

test models-7.5 {the double-tail's offset sigma is the input pair's and each latch pair's share in quadrature} -body {
    set f $doubletail_tt
    set hand [expr {sqrt([dict get $f offset_input_mv] ** 2 + [dict get $f offset_latch_p_mv] ** 2 \
        + [dict get $f offset_latch_n_mv] ** 2 + [dict get $f offset_transfer_mv] ** 2)}]
    set input [expr {1e3 * [searchsizer::models::pair_sigma [searchsizer::optable::pelgrom nfet_01v8_lvt] 8.0 0.7]}]
    list [close_to [dict get $f offset_sigma_mv] $hand 1e-9] [close_to [dict get $f offset_input_mv] $input 1e-9]
} -result {1 1}

test models-7.6 {the double-tail gives every figure that predict writes, in their units} -body {
    set bad {}
    foreach {name low high} {delay_steady_ns 0.3 5 delay_stop_ns 0.3 5 offset_sigma_mv 0.5 50 noise_mv 0.05 5 \
            energy_supply_fj 20 1000 energy_clock_fj 1 200 energy_fj 20 1000 idd_low_ua 1e-6 10 idd_high_ua 1e-6 10} {
        set value [dict get $doubletail_tt $name]
        if {![string is double -strict $value] || $value < $low || $value > $high} {
            lappend bad "$name $value"
        }
    }
    set bad
} -result {}

test models-7.7 {only Mtail1, Mcn1 and Mcp1 of the double-tail take their gate charge from the clock input} -body {
    set tables [searchsizer::models::tables $root $tt_corner $doubletail]
    set start {tail1 0.2 clkb 1.2}
    set end {tail1 0.0 clkb 0.0}
    lsort [dict keys [dict get [searchsizer::transient::clock_charge $tables $doubletail 1.2 $start $end] devices]]
} -result {Mcn1 Mcp1 Mtail1}

test models-7.8 {Mboost kicks tail1 below ground at tt when clkb falls, and tail1 stays above ground without it} -body {
    set boosted [searchsizer::sizes::load [file join $root tests cases doubletail_boost.tcl]]
    set levels {}
    foreach sizes [list $doubletail $boosted] {
        set tables [searchsizer::models::tables $root $tt_corner $sizes]
        set circuit [searchsizer::transient::circuit $tables $sizes 1.2]
        set edges [searchsizer::models::bench_edges]
        set warm [searchsizer::transient::run $circuit [searchsizer::transient::initial $circuit] $edges 0.0 25e-9 1e-3]
        set run [searchsizer::transient::run $circuit [dict get $warm state] $edges 25e-9 25.3e-9 1e-3]
        lappend levels [expr {[dict get $run state tail1] < 0.0}]
    }
    set levels
} -result {0 1}

test models-7.9 {a sizes file of the double-tail without M9 is refused, naming it} -body {
    searchsizer::sizes::load [file join $root tests cases doubletail_no_m9.tcl]
} -returnCodes error -match glob -result {sizes: *doubletail_no_m9.tcl: device M9 is missing}

test models-7.10 {sizes of the double-tail without M10 are refused by the model, naming it} -body {
    set missing $doubletail
    dict unset missing devices M10
    searchsizer::models::latch $root $tt_corner $missing
} -returnCodes error -result {models: device M10 of the doubletail topology is missing from the sizes}

test models-7.11 {a garbled width in a sizes file of the double-tail is refused} -body {
    searchsizer::sizes::load [file join $root tests cases doubletail_garbled.tcl]
} -returnCodes error -match glob -result {sizes: *doubletail_garbled.tcl: device M10 has w '0.4x2', not a positive number}

test models-7.12 {a garbled width in sizes handed to the model fails} -body {
    set garbled $doubletail
    dict set garbled devices M10 w 0.4x2
    searchsizer::models::latch $root $tt_corner $garbled
} -returnCodes error -match glob -result {*0.4x2*}

# With the clock stopped the devices that hold the full supply set the current.
# Low: the latch tail, the second clock inverter's p device, the first's n
# device and both output n devices. High, after a decision with latchp high:
# the losing latch p device M6, the precharge devices, the first clock
# inverter's p device, the low output's p device, the second clock inverter's
# n device, the high output's n device, and M7 and M9 on latchp.
proc stopped_hand {root corner sizes names} {
    set context [dict create tables [searchsizer::models::tables $root $corner $sizes]]
    set total 0.0
    foreach name $names {
        set total [expr {$total + [searchsizer::models::off $context $sizes $name [dict get $corner vdd]]}]
    }
    return $total
}

set hot {process fs vdd 1.4 temp 125}
set hot_circuit [searchsizer::transient::circuit [searchsizer::models::tables $root $hot $doubletail] $doubletail 1.4]
set hot_stopped [searchsizer::models::transient_leakage $hot_circuit]

test models-7.13 {the double-tail's current with the clock stopped low at fs, 1.4 V, 125 C is the off current of the devices that hold the supply, within 10%} -body {
    close_to [lindex $hot_stopped 0] [stopped_hand $root $hot $doubletail {Mtail2 Mcp2 Mcn1 Mon Mop}] 0.1
} -result 1

test models-7.14 {the double-tail's current with the clock stopped high at fs, 1.4 V, 125 C is the off current of the devices that hold the supply, within 10%} -body {
    close_to [lindex $hot_stopped 1] [stopped_hand $root $hot $doubletail {M6 M3 M4 Mcp1 Mpon Mcn2 Mop M7 M9}] 0.1
} -result 1

set sf_hot {process sf vdd 1.4 temp 125}
set sf_hot_delay [searchsizer::models::transient_delay [searchsizer::models::tables $root $sf_hot $doubletail] $doubletail 1.4 0.05]

test models-7.15 {the double-tail's steady delay at sf_1v4_125 is within 35% of an ngspice run of the same sizes} -body {
    set run [fixture doubletail_delay_sf_1v4_125.txt]
    set delay [dict get $sf_hot_delay steady delay]
    list [string is double -strict $delay] [expr {[string is double -strict $delay] && [close_to [expr {$delay * 1e9}] [dict get $run delay_steady_ns] 0.35]}]
} -result {1 1}

test models-7.16 {the double-tail's delay after a 10 us stop at sf_1v4_125 is within 35% of the same run} -body {
    set run [fixture doubletail_delay_sf_1v4_125.txt]
    close_to [expr {[dict get $sf_hot_delay stopped delay] * 1e9}] [dict get $run delay_stop_ns] 0.35
} -result 1

test models-7.17 {the offset of one sigma of the latch p pair referred to the input at fs_1v0_m40, where the offset row binds, is within a factor of 2 of an injected-offset ngspice run} -body {
    set run [fixture doubletail_offset_fs_1v0_m40.txt]
    set figures [searchsizer::models::latch $root {process fs vdd 1.0 temp -40} $doubletail]
    set ratio [expr {[dict get $figures offset_latch_p_mv] / [dict get $run offset_latch_p_mv]}]
    expr {$ratio >= 0.5 && $ratio <= 2.0}
} -result 1

cleanupTests
