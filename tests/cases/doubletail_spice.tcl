#!/usr/bin/env tclsh
# Runs the sizes of tests/cases/doubletail_sizes.tcl through ngspice at one
# corner of the limits file and prints the figures that the fixtures in
# tests/fixtures/ hold, the delay at 1 mV (verb delay) or the trip shift of one
# sigma at the gate of M5 (verb offset). The cell carries the lumped
# transient's wiring of 3 fF on every internal node and output, so that the
# runs and the model see the same circuit.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root sizer]
package require searchsizer

set sizes_path [file join $root tests cases doubletail_sizes.tcl]
set folder_root [file join $root build doubletail_spice]
set wired_nets {tail1 fn fp tail2 latchp latchn clkb clkd outp outn}

# the bench's clock: decisions at 5, 15 and 25 ns, and one after a 10 us stop
set clock_wave {pwl(0 0 5n 0 {5n+tedge} {vdd} 10n {vdd} {10n+tedge} 0 15n 0 {15n+tedge} {vdd}
+ 20n {vdd} {20n+tedge} 0 25n 0 {25n+tedge} {vdd} 30n {vdd} {30n+tedge} 0
+ {30n+tidle} 0 {30n+tidle+tedge} {vdd} {35n+tidle} {vdd} {35n+tidle+tedge} 0)}

proc run_deck {folder text} {
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel $text
    close $channel
    if {[catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"} message]} {
        return -code error "ngspice failed in $folder: $message"
    }
    set channel [open [file join $folder run.log] r]
    set log [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                return -code error "$folder/run.log: $name is '$value'"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

proc header {corner title netlist} {
    return [join [list "* $title" \
        ".lib \"[searchsizer::optable::library]\" [dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" \
        ".param tedge=50p" \
        ".param tidle=10u" \
        ".include \"[file join $::folder_root $netlist]\"" ""] \n]
}

# Steady and after-stop delay at 1 mV of each sign, taken as the delay bench
# takes it. A sign that does not decide within the 5 ns half period, or
# decides wrongly, makes the delay unresolved.
proc delay {name corner netlist} {
    global clock_wave folder_root
    set text [header $corner "delay of the double-tail at 1 mV of each sign, steady and after a 10 us stop, $name" $netlist]
    append text "
.param vin=1m
vsupply vdd 0 {vdd}
vground vss 0 0
vclock clk 0 $clock_wave
vplus inhigh 0 {vdd/2+vin/2}
vminus inlow 0 {vdd/2-vin/2}
vstep_steady step_steady 0 pulse(0 1m 20n 5p 5p 5p 20p 500)
rstep_steady step_steady 0 1meg
vstep_idle step_idle 0 pulse(0 1m {25n+tidle} 5p 5p 5p 20p 500)
rstep_idle step_idle 0 1meg
xpositive clk inhigh inlow outp_positive outn_positive vdd vss comparator_doubletail
xnegative clk inlow inhigh outp_negative outn_negative vdd vss comparator_doubletail
cload_pp outp_positive 0 20f
cload_np outn_positive 0 20f
cload_pn outp_negative 0 20f
cload_nn outn_negative 0 20f
.control
set num_threads=1
tran 1n 10.045u
let half = v(vdd)\[0\]/2
let decision_positive = v(outp_positive)-v(outn_positive)
let decision_negative = v(outn_negative)-v(outp_negative)
let delay_steady_positive = -1
let delay_steady_negative = -1
let delay_idle_positive = -1
let delay_idle_negative = -1
meas tran clock_steady when v(clk)=half rise=3
meas tran clock_idle when v(clk)=half rise=4
meas tran delay_steady_positive trig v(clk) val=\$&half rise=3 targ decision_positive val=\$&half rise=1 td=\$&clock_steady
meas tran delay_steady_negative trig v(clk) val=\$&half rise=3 targ decision_negative val=\$&half rise=1 td=\$&clock_steady
meas tran delay_idle_positive trig v(clk) val=\$&half rise=4 targ decision_positive val=\$&half rise=1 td=\$&clock_idle
meas tran delay_idle_negative trig v(clk) val=\$&half rise=4 targ decision_negative val=\$&half rise=1 td=\$&clock_idle
let steady_positive_ns = delay_steady_positive*1e9
let steady_negative_ns = delay_steady_negative*1e9
let idle_positive_ns = delay_idle_positive*1e9
let idle_negative_ns = delay_idle_negative*1e9
print steady_positive_ns steady_negative_ns idle_positive_ns idle_negative_ns
.endc
.end"
    set figures [run_deck [file join $folder_root delay_$name\_[file rootname $netlist]] $text]
    set result {}
    foreach key {steady idle} figure {delay_steady_ns delay_stop_ns} {
        set delays [lmap sign {positive negative} {dict get $figures ${key}_${sign}_ns}]
        set slower [tcl::mathfunc::max {*}$delays]
        if {[tcl::mathfunc::min {*}$delays] <= 0.0 || $slower >= 5.0} {
            set slower unresolved
        }
        lappend result $figure $slower
    }
    return $result
}

# Sign of the third decision at an input, with shift in series with the gate of
# M5. The input is 1 mV until the judged edge at 25 ns and vin after it, as in
# the model's offset runs.
proc decision {name corner vin shift tag} {
    global clock_wave folder_root
    set text [header $corner "sign of the decision at 25 ns with [format %.6g $shift] V in series with the gate of M5, $name" \
        comparator_doubletail_m5.spice]
    append text "
.param vin=[format %.9g $vin]
vsupply vdd 0 {vdd}
vground vss 0 0
vclock clk 0 $clock_wave
vplus inp 0 pwl(0 {vdd/2+0.5m} 24.95n {vdd/2+0.5m} 25n {vdd/2+vin/2})
vminus inn 0 pwl(0 {vdd/2-0.5m} 24.95n {vdd/2-0.5m} 25n {vdd/2-vin/2})
xdut clk inp inn outp outn vdd vss comparator_doubletail_m5 shift=[format %.9g $shift]
cload_p outp 0 20f
cload_n outn 0 20f
.control
set num_threads=1
tran 2p 29.9n 0 2p
let output_difference = v(outp)-v(outn)
let latch_difference = v(xdut.latchp)-v(xdut.latchn)
meas tran outputs find output_difference at=29.9n
meas tran latch find latch_difference at=29.9n
.endc
.end"
    set figures [run_deck [file join $folder_root offset_$name $tag] $text]
    set outputs [dict get $figures outputs]
    if {abs($outputs) >= [dict get $corner vdd] / 2.0} {
        return [expr {$outputs > 0 ? 1 : -1}]
    }
    return [expr {[dict get $figures latch] >= 0 ? 1 : -1}]
}

# Input at which the decision changes sign: the bracket about centre is
# doubled until the signs at its ends differ, and then halved count times.
proc trip {name corner shift tag centre width count} {
    for {set i 0} {$i < 6} {incr i} {
        set low [expr {$centre - $width}]
        set high [expr {$centre + $width}]
        set low_sign [decision $name $corner $low $shift $tag]
        set high_sign [decision $name $corner $high $shift $tag]
        if {$low_sign != $high_sign} break
        set width [expr {2.0 * $width}]
    }
    if {$low_sign == $high_sign} {
        return -code error "no change of sign between $low and $high V with $shift V on M5"
    }
    for {set i 0} {$i < $count} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[decision $name $corner $middle $shift $tag] == $low_sign} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

set verb [lindex $argv 0]
set name [lindex $argv 1]
set spec [searchsizer::spec::load [file join $root signoff comparator.limits.toml]]
set corner [searchsizer::spec::corner $spec $name]
set sizes [searchsizer::sizes::load $sizes_path]
file mkdir $folder_root
set plain [file join $folder_root comparator_doubletail.spice]
searchsizer::write::netlist $sizes $plain "tests/cases/doubletail_spice.tcl"
set channel [open $plain r]
set text [read $channel]
close $channel
set wires [lmap net $wired_nets {
    format "cwire_%s %s vss %g" $net $net $searchsizer::transient::wire_capacitance
}]
set text [string map [list "\n.ends" "\n[join $wires \n]\n.ends"] $text]
set channel [open [file join $folder_root comparator_doubletail_wired.spice] w]
puts -nonewline $channel $text
close $channel

switch -- $verb {
    delay {
        dict for {figure value} [delay $name $corner comparator_doubletail_wired.spice] {
            puts "$figure $value"
        }
        dict for {figure value} [delay $name $corner comparator_doubletail.spice] {
            puts "unwired_$figure $value"
        }
    }
    offset {
        # the wired cell with a source in series with the gate of M5
        set text [string map {".subckt comparator_doubletail clk inp inn outp outn vdd vss"
            ".subckt comparator_doubletail_m5 clk inp inn outp outn vdd vss shift=0\nvshift m5_gate latchn {shift}"
            "XM5 latchp latchn tail2" "XM5 latchp m5_gate tail2"} $text]
        set channel [open [file join $folder_root comparator_doubletail_m5.spice] w]
        puts -nonewline $channel $text
        close $channel

        set device [dict get $sizes devices M5]
        set sigma [searchsizer::models::pair_sigma [searchsizer::optable::pelgrom [dict get $device model]] \
            [dict get $device w] [dict get $device l]]
        set base [trip $name $corner 0.0 base 0.0 2e-3 10]
        set shifted [trip $name $corner $sigma shifted $base $sigma 12]
        puts "sigma5_mv [format %.4f [expr {$sigma * 1e3}]]"
        puts "trip_base_mv [format %.4f [expr {$base * 1e3}]]"
        puts "trip_shifted_mv [format %.4f [expr {$shifted * 1e3}]]"
        puts "offset_latch_p_mv [format %.4f [expr {abs($shifted - $base) * 1e3}]]"
    }
    default {
        puts stderr "usage: tclsh tests/cases/doubletail_spice.tcl delay|offset CORNER"
        exit 2
    }
}
