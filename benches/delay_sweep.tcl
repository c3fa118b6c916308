#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] sizer]
package require cmdline
package require searchsizer::spec

namespace eval ::delay_sweep {
    # cases of benches/delay.sp in column order, with their headings
    variable cases {
        steady_positive "Steady positive"
        steady_negative "Steady negative"
        idle_positive "After the stop positive"
        idle_negative "After the stop negative"
    }
    variable half_period_ns 5.0
    variable stop_us 10

    # The operating point prints node voltages to six digits, so two inputs
    # about half the supply differ by the input to within 10 uV.
    variable input_tolerance 1e-5
}

proc ::delay_sweep::fail {path message} {
    return -code error "$path: $message"
}

# Only plain decimal numbers are taken, because Tcl would read 010 as octal.
proc ::delay_sweep::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

proc ::delay_sweep::to_number {value} {
    scan $value %g number
    return $number
}

# Returns the inputs as a list of text and volts, in the order given. The text
# is that of the --at option of signoff sim, which names the run folders.
proc ::delay_sweep::inputs {text} {
    set inputs {}
    set seen {}
    foreach input [split $text ,] {
        if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([mu]?)$} $input -> number suffix]} {
            return -code error "input '$input' is not a positive number of volts, mV (m) or uV (u)"
        }
        scan $number %g volts
        set volts [expr {$volts * [dict get {"" 1.0 m 1e-3 u 1e-6} $suffix]}]
        if {$volts <= 0} {
            return -code error "input '$input' is not above zero"
        }
        foreach {other other_volts} $inputs {
            if {abs($volts - $other_volts) <= 1e-9 * $volts} {
                return -code error "inputs '$other' and '$input' are the same"
            }
        }
        lappend inputs $input $volts
    }
    if {[llength $inputs] == 0} {
        return -code error "no inputs"
    }
    return $inputs
}

proc ::delay_sweep::run_folder {run corner input} {
    return [file join $run delay ${corner}_vin_$input]
}

# runs of exactly the corners and inputs
proc ::delay_sweep::check_folders {run corners inputs} {
    set bench [file join $run delay]
    if {![file isdirectory $bench]} {
        fail $bench "no delay runs"
    }
    set expected {}
    foreach corner $corners {
        set found 0
        foreach {input volts} $inputs {
            set folder [run_folder $run $corner $input]
            lappend expected [file tail $folder]
            if {[file isdirectory $folder]} {
                incr found
            }
        }
        if {$found == 0} {
            fail $bench "no runs at corner $corner"
        }
        foreach {input volts} $inputs {
            if {![file isdirectory [run_folder $run $corner $input]]} {
                fail $bench "no run at corner $corner for input $input"
            }
        }
    }
    foreach folder [lsort [glob -nocomplain -directory $bench -tails *]] {
        if {$folder ni $expected} {
            fail $bench "run $folder is not of a corner and input of the sweep"
        }
    }
}

# Returns a dict of case and its delay in ns, or unresolved.
proc ::delay_sweep::read_log {path volts} {
    variable cases
    variable half_period_ns
    variable input_tolerance

    if {![file isfile $path] || ![file readable $path]} {
        fail $path "no run log"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set found [dict create]
    set nodes [dict create]
    set case ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]

        # case line
        if {[regexp {^case\s} $line]} {
            if {![regexp {^case\s+(\S+)\s*$} $line -> case] || ![dict exists $cases $case]} {
                fail $path "line $number: unknown case line '$line'"
            }
            if {[dict exists $found $case]} {
                fail $path "line $number: a second case $case"
            }
            dict set found $case [dict create]
            continue
        }

        # input nodes of the operating point
        if {[regexp {^(inhigh|inlow)\s} $line -> node]} {
            if {![regexp {^\S+\s+(\S+)\s*$} $line -> value] || ![is_number $value]} {
                fail $path "line $number: garbled node voltage '$line'"
            }
            if {[dict exists $nodes $node]} {
                fail $path "line $number: a second voltage of $node"
            }
            dict set nodes $node [to_number $value]
            continue
        }

        # figure line, in the exact form name = number
        if {![regexp {^\s*(delay_ns|resolved)\s*=} $line -> name]} {
            continue
        }
        if {![regexp {=\s*(\S+)\s*$} $line -> value] || ![is_number $value]} {
            fail $path "line $number: garbled figure '[string trim $line]'"
        }
        if {$case eq ""} {
            fail $path "line $number: $name before the first case line"
        }
        if {[dict exists $found $case $name]} {
            fail $path "line $number: a second $name in case $case"
        }
        dict set found $case $name [to_number $value]
    }

    foreach node {inhigh inlow} {
        if {![dict exists $nodes $node]} {
            fail $path "no operating point of $node"
        }
    }
    set applied [expr {[dict get $nodes inhigh] - [dict get $nodes inlow]}]
    if {abs($applied - $volts) > $input_tolerance + 0.01 * $volts} {
        fail $path "inhigh and inlow differ by [format %g [expr {$applied * 1e3}]] mV,\
            not [format %g [expr {$volts * 1e3}]] mV"
    }

    set delays [dict create]
    foreach case [dict keys $cases] {
        if {![dict exists $found $case]} {
            fail $path "no case $case"
        }
        foreach name {delay_ns resolved} {
            if {![dict exists $found $case $name]} {
                fail $path "no $name in case $case"
            }
        }
        set delay [dict get $found $case delay_ns]
        set resolved [dict get $found $case resolved]
        if {$resolved == 0} {
            dict set delays $case unresolved
        } elseif {$resolved == 1} {
            if {$delay <= 0 || $delay >= $half_period_ns} {
                fail $path "case $case is resolved with delay_ns = $delay, outside the half period"
            }
            dict set delays $case $delay
        } else {
            fail $path "case $case has resolved = $resolved, not 0 or 1"
        }
    }
    return $delays
}

proc ::delay_sweep::cell_text {delay} {
    if {$delay eq "unresolved"} {
        return "not resolved"
    }
    return [format %.3f $delay]
}

proc ::delay_sweep::millivolts {volts} {
    return [format %g [expr {$volts * 1e3}]]
}

# Returns the text of the document, corners in the order of the limits file
# and inputs in the order given.
proc ::delay_sweep::document {spec run inputs cell run_name} {
    variable cases
    variable half_period_ns
    variable stop_us

    set corners [dict keys [dict get $spec corners]]
    check_folders $run $corners $inputs

    set levels [dict values $inputs]
    set lowest [millivolts [tcl::mathfunc::min {*}$levels]]
    set highest [millivolts [tcl::mathfunc::max {*}$levels]]
    set lines [list "# Delay sweep" ""]
    lappend lines "The tables give the delay of $cell, extracted from its layout, at differential inputs\
        from $lowest mV to $highest mV. The delay is timed from the clock crossing half the supply to the\
        output difference reaching half the supply with the sign of the input. Each input is applied with\
        both signs (positive when inp is above inn) in steady clocking and in the first evaluation after the\
        clock was stopped low for $stop_us us. A cycle that does not decide within the\
        [format %g $half_period_ns] ns half period is shown as not resolved." ""
    lappend lines "The runs are those of $run_name. This file is written from their logs by\
        `make delay-sweep` (`tclsh benches/delay_sweep.tcl`)."

    set header "| Input (mV) |"
    set rule "|---|"
    foreach {case heading} $cases {
        append header " $heading (ns) |"
        append rule "---|"
    }
    foreach corner $corners {
        set properties [dict get $spec corners $corner]
        lappend lines "" "## $corner ([format %.1f [dict get $properties vdd]] V,\
            [format %g [dict get $properties temp]] C)" "" $header $rule
        foreach {input volts} $inputs {
            set delays [read_log [file join [run_folder $run $corner $input] run.log] $volts]
            set row "| [millivolts $volts] |"
            foreach case [dict keys $cases] {
                append row " [cell_text [dict get $delays $case]] |"
            }
            lappend lines $row
        }
    }
    return "[join $lines \n]\n"
}

proc ::delay_sweep::main {arguments} {
    set options {
        {run.arg "" "spec folder of the signoff sim run"}
        {inputs.arg "" "inputs as given to --at vin=, separated by commas"}
        {name.arg "" "the run, as the document names it"}
        {out.arg "" "markdown file to write"}
        {cell.arg "" "the cell that the delay bench instantiates"}
        {limits.arg "signoff/comparator.limits.toml" "limits file"}
    }
    set usage "-run FOLDER -inputs LIST -name TEXT -cell NAME -out FILE.md ?-limits FILE?"
    if {[catch {cmdline::getoptions arguments $options $usage} parsed]} {
        puts stderr $parsed
        exit 2
    }
    if {[llength $arguments] > 0} {
        puts stderr "delay_sweep: unexpected arguments: $arguments"
        exit 2
    }
    foreach name {run inputs name out cell} {
        if {[dict get $parsed $name] eq ""} {
            puts stderr "delay_sweep: -$name is missing\nusage: tclsh benches/delay_sweep.tcl $usage"
            exit 2
        }
    }

    set out [dict get $parsed out]
    if {[catch {
        set spec [searchsizer::spec::load [dict get $parsed limits]]
        set inputs [inputs [dict get $parsed inputs]]
        set text [document $spec [dict get $parsed run] $inputs [dict get $parsed cell] [dict get $parsed name]]
    } message]} {
        puts stderr "delay_sweep: $message"
        exit 1
    }

    # written whole or not at all
    set channel [open $out.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $out.tmp $out
    puts "delay_sweep: wrote $out"
}

::delay_sweep::main $argv
