#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] sizer]
package require searchsizer::spec
package require searchsizer::characterise

namespace eval ::delay_sweep {
    # cases of benches/delay.sp in column order, with their headings
    variable cases {
        steady_positive "Steady positive"
        steady_negative "Steady negative"
        idle_positive "After the stop positive"
        idle_negative "After the stop negative"
    }
    variable stop_us 10
}

proc ::delay_sweep::fail {path message} {
    return -code error "$path: $message"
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
    return [searchsizer::characterise::delay_cases $path $volts]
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
    upvar #0 ::searchsizer::characterise::half_period_ns half_period_ns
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
    set parsed [searchsizer::characterise::command_line delay_sweep $arguments $options $usage {run inputs name out cell}]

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
