package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join [testhelpers::root] benches noise.tcl]

# a tally row of one group: trials at a level, as many above as Phi gives
proc probit_rows {group mean sigma levels trials} {
    lmap level $levels {
        set z [expr {($level - $mean) / $sigma}]
        list $group $level $trials [expr {round($trials * [::noisebench::normal_cdf $z])}]
    }
}

proc standin_noise {standin} {
    set figures [testhelpers::bench_figures noise $standin command.log]
    list [testhelpers::figure $figures noise_mv] [testhelpers::figure $figures noise_error_mv] $figures
}

proc case_folder {} {
    set folder [file join [testhelpers::root] build tests noise_cases]
    file mkdir $folder
    return $folder
}

proc write_case {name text} {
    set path [file join [case_folder] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# stand-ins through signoff sim
test noise-1.1 {0.5 mV of injected noise comes back within 20% and within three standard errors} -body {
    lassign [standin_noise noise_known] noise error
    list [testhelpers::within $noise 0.5 0.2] [expr {abs($noise - 0.5) <= 3 * $error}]
} -result {1 1}

test noise-1.2 {0.2 mV of offset with 0.5 mV of noise is read as 0.5 mV, not 0.8 mV, with the trip at the offset} -body {
    lassign [standin_noise noise_offset] noise error figures
    set trips [concat [testhelpers::figure $figures noise_trip_up_mv] [testhelpers::figure $figures noise_trip_down_mv]]
    list [testhelpers::within $noise 0.5 0.2] [expr {abs($noise - 0.5) <= 3 * $error}] \
        [lmap trip $trips {expr {abs($trip - 0.2) < 0.25}}]
} -result {1 1 {1 1}}

test noise-1.3 {a stand-in without noise is a failed measure, never zero} -body {
    testhelpers::bench_figures noise noise_none command.log
} -returnCodes error -match glob -result {*do not fit a sigma (step)*}

# fit
test noise-2.1 {exact probit tallies give back the mean and the sigma within 1%} -body {
    set tally [probit_rows below 0.3e-3 0.5e-3 {-0.7e-3 -0.2e-3 0.05e-3 0.3e-3 0.55e-3 0.8e-3 1.3e-3} 100000]
    set result [::noisebench::fit $tally]
    list [testhelpers::within [dict get $result sigma] 0.5e-3 0.01] \
        [testhelpers::within [dict get $result mean below] 0.3e-3 0.01]
} -result {1 1}

# Two levels at plus and minus sigma with n trials each have the information
# 2w on the slope, w = n phi(1)^2 / (Phi(1) (1 - Phi(1))), so the standard
# error of sigma is sigma / sqrt(2w): 0.0142 sigma for n = 5000.
test noise-2.2 {the standard error of sigma against the hand calculation for two levels} -body {
    set sigma 0.4e-3
    set trials 5000
    set tally [probit_rows below 0.0 $sigma [list -$sigma $sigma] $trials]
    set p [::noisebench::normal_cdf 1.0]
    set w [expr {$trials * [::noisebench::normal_pdf 1.0] ** 2 / ($p * (1.0 - $p))}]
    set result [::noisebench::fit $tally]
    testhelpers::within [dict get $result sigma_error] [expr {$sigma / sqrt(2.0 * $w)}] 0.02
} -result 1

test noise-2.3 {the standard error agrees with the spread of 200 fits to random decisions within 20%} -body {
    expr {srand(11)}
    set sigma 0.5e-3
    set fits {}
    set errors {}
    for {set trial 0} {$trial < 200} {incr trial} {
        set tally {}
        foreach group {below above} mean {0.4e-3 -0.6e-3} {
            foreach multiple {-2 -1 -0.5 0 0.5 1 2} {
                set level [expr {$mean + $multiple * $sigma}]
                set ones 0
                for {set i 0} {$i < 20} {incr i} {
                    set gauss [expr {sqrt(-2.0 * log(rand())) * cos(2.0 * acos(-1.0) * rand())}]
                    if {$level + $sigma * $gauss > $mean} {
                        incr ones
                    }
                }
                lappend tally [list $group $level 20 $ones]
            }
        }
        if {[catch {::noisebench::fit $tally} result]} {
            continue
        }
        lappend fits [dict get $result sigma]
        lappend errors [dict get $result sigma_error]
    }
    set count [llength $fits]
    set average [expr {[tcl::mathop::+ {*}$fits] / $count}]
    set spread [expr {sqrt([tcl::mathop::+ {*}[lmap fit $fits {expr {($fit - $average) ** 2}}]] / ($count - 1))}]
    set error [expr {[tcl::mathop::+ {*}$errors] / $count}]
    list [expr {$count >= 190}] [testhelpers::within $average $sigma 0.05] [testhelpers::within $error $spread 0.2]
} -result {1 1 1}

test noise-2.4 {each group keeps its own mean, in either order of the groups} -body {
    set levels {-1.5e-3 -1e-3 -0.5e-3 0 0.5e-3 1e-3 1.5e-3}
    set first [concat [probit_rows below 0.5e-3 0.3e-3 $levels 100000] [probit_rows above -0.5e-3 0.3e-3 $levels 100000]]
    set second [concat [probit_rows above 0.5e-3 0.3e-3 $levels 100000] [probit_rows below -0.5e-3 0.3e-3 $levels 100000]]
    lmap tally [list $first $second] {
        set result [::noisebench::fit $tally]
        format {%.3f %.3f %.3f} [expr {[dict get $result mean below] * 1e3}] \
            [expr {[dict get $result mean above] * 1e3}] [expr {[dict get $result sigma] * 1e3}]
    }
} -result {{0.500 -0.500 0.300} {-0.500 0.500 0.300}}

test noise-2.5 {identical outcomes at every level are a failed measure} -body {
    ::noisebench::fit {{below -1e-3 20 0} {below -0.5e-3 20 0} {below 0.5e-3 20 20} {below 1e-3 20 20}}
} -returnCodes error -match glob -result {*do not fit a sigma (step)*}

test noise-2.6 {levels wholly below or wholly above the trip point are a failed measure} -body {
    list [catch {::noisebench::fit {{below -1e-3 20 0} {below -0.5e-3 20 1} {below 0 20 2}}} low] \
        [string match {*(low)*} $low] \
        [catch {::noisebench::fit {{below 0 20 18} {below 0.5e-3 20 19} {below 1e-3 20 20}}} high] \
        [string match {*(high)*} $high]
} -result {1 1 1 1}

test noise-2.7 {a single level with both outcomes does not fit a sigma} -body {
    ::noisebench::fit {{below -1e-3 20 0} {below 0 20 9} {below 1e-3 20 20}}
} -returnCodes error -match glob -result {*(step)*}

test noise-2.8 {a tally with more decisions above than trials is an error} -body {
    ::noisebench::fit {{below -1e-3 20 3} {below 0 20 21} {below 1e-3 20 17}}
} -returnCodes error -match glob -result {*level 0 has 21 decisions above out of 20*}

test noise-2.9 {one group that does not fit fails the whole fit} -body {
    set levels {-1e-3 -0.5e-3 0 0.5e-3 1e-3}
    ::noisebench::fit [concat [probit_rows below 0 0.5e-3 $levels 1000] {{above -1e-3 20 0} {above 1e-3 20 20}}]
} -returnCodes error -match glob -result {*after the preset above do not fit a sigma (step)*}

# parts of the bench
test noise-3.1 {the tallies of two passes add by group and level} -body {
    ::noisebench::pool {{below 0.001 20 5} {above 0.001 20 3}} {{below 0.001 20 7} {below 0.002 20 20}}
} -result {{above 0.001 20 3} {below 0.001 40 12} {below 0.002 20 20}}

test noise-3.2 {the transition lies between the highest level mostly below and the lowest mostly above} -body {
    list [::noisebench::transition {{-1e-3 20 0} {0 20 3} {1e-3 20 20} {2e-3 20 20}}] \
        [::noisebench::transition {{2e-3 20 20} {1e-3 20 17} {0 20 0} {-1e-3 20 0}}]
} -result {0.0005 0.0005}

test noise-3.3 {every measured decision follows a preset of the sign of its group} -body {
    set cycles [::noisebench::schedule {below 1e-3 above -1e-3} 0.5e-3 {-20e-3 20e-3}]
    set wrong 0
    set counts [dict create]
    for {set i $::noisebench::warmup_cycles} {$i < [llength $cycles]} {incr i 2} {
        lassign [lindex $cycles $i] kind preset
        lassign [lindex $cycles $i+1] measured level group
        if {$kind ne "preset" || $measured ne "measure"
                || ($group eq "below" && $preset != -20e-3) || ($group eq "above" && $preset != 20e-3)} {
            incr wrong
        }
        dict incr counts "$group [format %.2f [expr {$level * 1e3}]]"
    }
    list $wrong [dict size $counts] [lsort -unique [dict values $counts]]
} -result [list 0 14 $::noisebench::repeats]

test noise-3.14 {the presets lie beyond both trip points, whichever is the higher} -body {
    lmap centres {{below 30e-3 above -30e-3} {below -1e-3 above 0.5e-3}} {
        lmap value [::noisebench::presets $centres 20e-3] {format %.1f [expr {$value * 1e3}]}
    }
} -result {{-50.0 50.0} {-21.0 20.5}}

test noise-3.4 {the input pair's noise over the integration against the hand calculation} -body {
    # two input devices of 1e-23 A^2/Hz and 1e-4 S each, one a side, over 1 ns
    set devices {
        {gate inp density 1e-23 gm 1e-4}
        {gate inn density 1e-23 gm 1e-4}
        {gate outp density 5e-23 gm 3e-4}
    }
    format %.4e [::noisebench::estimate $devices 1e-9]
} -result [format %.4e [expr {sqrt(2e-23 / (2.0 * 1e-4 * 1e-4 * 1e-9))}]]

test noise-3.5 {the noisy copy sizes each source from the density and the step, and skips a shorted device} -body {
    set cell [dict create cell comparator_conventional ports {clk inp inn outp outn vdd vss} body {{X1 x inp tail vss model}}]
    set devices {
        {name X1 drain x source tail density 8e-24}
        {name X2 drain tail source tail density 8e-24}
    }
    lrange [split [::noisebench::noisy_cell $cell $devices 100e-12] \n] 2 end-1
} -result [list {* device noise, sized at the bias during integration} \
    {vnoise_X1 noise_X1 vss dc 0 trrandom(2 1e-10 3.33333e-11 1 0)} \
    [format {bnoise_X1 x tail i = %.6g*v(noise_X1,vss)*max(0, min(1, v(clk,vss)/v(vdd,vss)))} [expr {sqrt(8e-24 / 2e-10)}]] \
    .ends]

# A 10 kohm resistor's thermal current into 1 pF in parallel with it gives
# sqrt(kT/C) = 64.3 uV at 300 K. The source comes from the noisy copy, with
# the clock held high and then low.
test noise-3.6 {a source sized by the noisy copy for a resistor's noise gives kT/C on a capacitor with the clock high, within 5%, and none with it low} -body {
    set folder [file join [testhelpers::root] build tests noise_ktc]
    file delete -force $folder
    file mkdir $folder
    set cell [dict create cell resistor ports {clk inp inn outp outn vdd vss} body {{r1 outp vss 10k} {c1 outp vss 1p}}]
    set density [expr {4.0 * 1.380649e-23 * 300.0 / 10e3}]
    set subcircuit [::noisebench::noisy_cell $cell [list [dict create name r1 drain outp source vss density $density]] 100e-12]
    set values [::noisebench::simulate $folder ktc [string cat \
        "* thermal noise of a resistor on a capacitor\n.option seed=1\n.temp 26.85\n" $subcircuit \
        "vsupply vdd 0 1.2\nvclock clk 0 pwl(0 1.2 20u 1.2 20.001u 0)\n" \
        "x1 clk 0 0 node 0 vdd 0 resistor\n.control\nset num_threads=1\ntran 100p 40u\n" \
        "meas tran rms_high rms v(node) from=1u to=20u\nmeas tran rms_low rms v(node) from=21u to=40u\n" \
        "print rms_high rms_low\n.endc\n.end\n"]]
    list [testhelpers::within [::noisebench::value $values rms_high test] [expr {sqrt(1.380649e-23 * 300.0 / 1e-12)}] 0.05] \
        [expr {[::noisebench::value $values rms_low test] < 1e-6}]
} -result {1 1}

test noise-3.7 {the cell's transistors are read with their terminals, continuations joined} -body {
    set path [write_case cell.spice [string cat \
        "* cells\n.subckt other a b\nX9 a a b b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n" \
        ".subckt comparator_conventional clk inp inn outp outn vdd vss\n" \
        "X0 y outn outp vss sky130_fd_pr__nfet_01v8_lvt ad=0.38\n+ w=1.33 l=0.35\n" \
        "XM7 outn clk vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.7 W=1.5\n" \
        "Cw0 clk inn 2.3e-16\n.ends\n"]]
    set cell [::noisebench::read_cell $path comparator_conventional]
    list [lmap device [dict get $cell devices] {dict get $device name}] \
        [dict get [lindex [dict get $cell devices] 0] parameters] \
        [dict get [lindex [dict get $cell devices] 1] source] [dict get $cell nets]
} -result {{X0 XM7} {ad=0.38 w=1.33 l=0.35} vdd {y outn outp vss clk vdd}}

test noise-3.8 {a netlist without the cell is an error} -body {
    ::noisebench::read_cell [write_case other.spice ".subckt other a b\n.ends\n"] comparator_conventional
} -returnCodes error -result "noise: no subcircuit comparator_conventional in [file join [case_folder] other.spice]"

test noise-3.9 {a cell without .ends is an error} -body {
    ::noisebench::read_cell [write_case open.spice ".subckt comparator_conventional clk inp inn outp outn vdd vss\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n"] comparator_conventional
} -returnCodes error -match glob -result {*has no .ends}

test noise-3.10 {a cell with other ports is an error} -body {
    ::noisebench::read_cell [write_case ports.spice ".subckt comparator_conventional clk inn inp outp outn vdd vss\n.ends\n"] comparator_conventional
} -returnCodes error -match glob -result {*has ports 'clk inn inp outp outn vdd vss'*}

test noise-3.11 {a missing netlist is an error} -body {
    ::noisebench::read_cell [file join [case_folder] no_such.spice] comparator_conventional
} -returnCodes error -match glob -result {noise: cannot read *no_such.spice}

test noise-3.12 {a figure that is not a number is an error} -body {
    ::noisebench::value {noise_mv 1.2.3} noise_mv test
} -returnCodes error -result {noise: '1.2.3' is not a number}

test noise-3.13 {a figure that a run did not print is an error} -body {
    ::noisebench::value {noise_mv 1.2} offset_mv "the offset run"
} -returnCodes error -result {noise: the offset run did not print offset_mv}

# the end of the integration
proc criterion_of {netlist cellname} {
    ::noisebench::criterion [::noisebench::read_cell $netlist $cellname]
}

proc doubletail_case {name} {
    file join [testhelpers::root] tests cases doubletail_$name.spice
}

test noise-4.1 {the double-tail's integration ends on fn and fp falling or a latch node rising, not on clkd or the outputs} -body {
    set criterion [criterion_of [doubletail_case cell] comparator_doubletail]
    set lines [dict get $criterion lines]
    list [dict get $criterion kind] [dict get $criterion ends] \
        [lmap net {fn fp latchp latchn} {string match "*v(xdut.$net)*" $lines}] \
        [string match *clkd* $lines] [string match *outp* $lines]
} -result {doubletail {fallen started} {1 1 1 1} 0 0}

test noise-4.2 {the conventional latch keeps the output common mode, and the dual-foot variant adds its delayed clock} -body {
    lmap topology {conventional dualfoot} {
        set criterion [criterion_of [file join [testhelpers::root] cells comparator_$topology.spice] comparator_$topology]
        list [dict get $criterion kind] [dict get $criterion ends] [lindex [split [dict get $criterion lines] \n] 2]
    }
} -result {{outputs fallen {meas tran fallen when common=$&threshold fall=1 td=$&edge}} {outputs {fallen delayed} {meas tran fallen when common=$&threshold fall=1 td=$&edge}}}

test noise-4.3 {a behavioural stand-in without transistors decides on its outputs} -body {
    testhelpers::standin noise_known
    set criterion [criterion_of [file join [testhelpers::root] build tests standins standin_noise_known.spice] \
        [testhelpers::top]]
    list [dict get $criterion kind] [dict get $criterion ends]
} -result {outputs fallen}

test noise-4.4 {a double-tail whose internal nets have generated names, as extracted without labels, fails} -body {
    criterion_of [doubletail_case unnamed] comparator_doubletail
} -returnCodes error -match glob -result {noise: comparator_doubletail has neither the double-tail's nets*}

test noise-4.5 {a double-tail with three of its four nets named fails} -body {
    criterion_of [doubletail_case no_latchn] comparator_doubletail
} -returnCodes error -match glob -result {*has neither the double-tail's nets*}

test noise-4.6 {a cross-coupled pair is found with drain and source either way round, and a one-way coupling is not one} -body {
    set both [dict create devices {
        {drain outn gate outp source x}
        {drain y gate outn source outp}
    }]
    set one [dict create devices {
        {drain outn gate outp source x}
        {drain outn gate clk source vdd}
    }]
    list [::noisebench::cross_coupled $both outp outn] [::noisebench::cross_coupled $both outn outp] \
        [::noisebench::cross_coupled $one outp outn]
} -result {1 1 0}

# A stand-in whose fn and fp fall linearly from 1.2 V to 0 over twice the time
# given, from the third clock edge, and whose latchp rises linearly to 1.2 V
# over four times the time given, so that each reaches its criterion exactly
# that time after the edge. An empty time leaves the net where it starts.
proc timed_doubletail {name fall start} {
    set edge 25.025e-9
    set text "* comparator_doubletail stand-in with fn, fp and latchp moving at set times\n"
    append text ".subckt comparator_doubletail clk inp inn outp outn vdd vss\n"
    foreach net {fn fp} {
        if {$fall eq ""} {
            append text "v$net $net vss 1.2\n"
        } else {
            append text [format "v%s %s vss pwl(0 1.2 %.6g 1.2 %.6g 0)\n" $net $net $edge [expr {$edge + 2.0 * $fall}]]
        }
    }
    if {$start eq ""} {
        append text "vlatchp latchp vss 0\n"
    } else {
        append text [format "vlatchp latchp vss pwl(0 0 %.6g 0 %.6g 1.2)\n" $edge [expr {$edge + 4.0 * $start}]]
    }
    append text "vlatchn latchn vss 0\nrp outp vdd 10k\nrn outn vdd 10k\n.ends\n"
    return [write_case $name.spice $text]
}

test noise-4.7 {the double-tail's integration ends at the earlier of its two measures, in either order, and lasts the evaluation when neither happens} -body {
    set folder [file join [testhelpers::root] build tests noise_bias]
    file delete -force $folder
    file mkdir $folder
    set header [write_case header.spice "* supply of the bias cases\n.param vdd=1.2\n"]
    set cell [dict create cell comparator_doubletail ports {clk inp inn outp outn vdd vss} body {} \
        devices {{drain latchp gate fn source vss bulk vss} {drain latchn gate fp source vss bulk vss}} \
        nets {latchp fn vss latchn fp}]
    lmap {name fall start} {first 0.4e-9 0.7e-9 second 0.9e-9 0.3e-9 neither {} {}} {
        set bias [::noisebench::bias $folder $header [timed_doubletail $name $fall $start] $cell 0]
        format {%.3f %.2f} [expr {[dict get $bias integration] * 1e9}] [dict get $bias voltages fn]
    }
} -result {{0.400 0.90} {0.300 1.10} {4.975 1.20}}

# the study's configuration of a topology, through its make rule
proc study_config {stem args} {
    set root [testhelpers::root]
    exec make -s -C $root {*}$args build/study/$stem/comparator.toml 2>@1
    set channel [open [file join $root build study $stem comparator.toml] r]
    set text [read $channel]
    close $channel
    return $text
}

test noise-5.1 {the study's configuration gives the noise command the topology's cell through top and renames every deck's instance} -body {
    set text [study_config doubletail]
    set decks [regexp -all -inline -line {^deck = "build/study/doubletail/benches/[a-z]+\.sp"$} $text]
    set renamed [lmap deck $decks {
        set channel [open [file join [testhelpers::root] [lindex $deck 2]] r]
        set copy [read $channel]
        close $channel
        set cells [lsort -unique [regexp -all -inline -line {comparator_\w+$} $copy]]
        expr {$cells eq "comparator_doubletail"}
    }]
    list [regexp -line {^top = "comparator_doubletail"$} $text] \
        [regexp -line {^command = "tclsh benches/noise.tcl \$top"$} $text] \
        [string match *comparator_conventional* $text] [llength $decks] [lsort -unique $renamed]
} -result {1 1 0 5 1}

test noise-5.2 {a command bench that names the cell of the deck benches stops the study's configuration of another topology} -body {
    study_config conventional_leftover STUDY_CONFIG=tests/cases/conventional_study_leftover.toml
} -returnCodes error -match glob -result {*conventional_study_leftover.toml:*: comparator_doubletail left in command = *}

test noise-5.3 {a configuration without top stops the study's configuration} -body {
    study_config doubletail_no_top STUDY_CONFIG=tests/cases/doubletail_study_no_top.toml
} -returnCodes error -match glob -result {*0 top lines and 1 decks, not 1 and 1*}

cleanupTests
