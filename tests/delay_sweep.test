package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc case {name} {
    return [file join [testhelpers::root] tests cases delay_sweep $name]
}

set run_name "signoff sim signoff/comparator.toml delay at commit abc1234"
set scratch [file join [testhelpers::root] build tests delay_sweep]
file delete -force $scratch
file mkdir $scratch
set document [file join $scratch delay_sweep.md]

# Runs the script and returns its exit code, what it printed and the document,
# or {} where it wrote none.
proc sweep {run inputs {limits limits_forward.toml}} {
    file delete $::document
    set code 0
    if {[catch {exec tclsh [file join [testhelpers::root] benches delay_sweep.tcl] -run $run \
            -inputs $inputs -name $::run_name -cell comparator_conventional \
            -limits [case $limits] -out $::document 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    set text {}
    if {[file exists $::document]} {
        set channel [open $::document r]
        set text [read $channel]
        close $channel
    }
    return [list $code $output $text]
}

# A copy of the known runs in the temporary directory, for a test to break.
proc broken_copy {} {
    set copy [file join $::scratch broken]
    file delete -force $copy
    file copy [case known] $copy
    return $copy
}

proc replace_log {copy folder log} {
    file copy -force [case $log] [file join $copy delay $folder run.log]
}

proc corner_headings {text} {
    return [lmap line [lsearch -all -inline -glob [split $text \n] "## *"] {lindex $line 1}]
}

# the cells of every row of one corner's table
proc table {text corner} {
    set lines [split $text \n]
    set start [lsearch -glob $lines "## $corner *"]
    if {$start < 0} {
        return -code error "no table for $corner"
    }
    set rows {}
    foreach line [lrange $lines $start+1 end] {
        if {[string match "## *" $line]} break
        if {[regexp {^\| [0-9]} $line]} {
            lappend rows [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        }
    }
    return $rows
}

# documents written
test delay_sweep-1.1 {the known runs give the known table at tt, each case in its own column} -body {
    lassign [sweep [case known] 0.5m,1m,10m] code output text
    list $code [table $text tt]
} -result {0 {{0.5 1.553 1.713 1.831 2.238} {1 1.450 1.559 1.650 1.830} {10 0.901 0.912 1.004 1.017}}}

test delay_sweep-1.2 {a case with resolved = 0 is shown as not resolved, never as its 5 ns} -body {
    lassign [sweep [case known] 0.5m,1m,10m] code output text
    list $code [table $text ss_1v0_m40]
} -result {0 {{0.5 4.216 {not resolved} {not resolved} {not resolved}} {1 3.104 3.392 4.407 {not resolved}} {10 2.023 2.114 2.531 2.608}}}

test delay_sweep-1.3 {the headings give the supply and temperature of the corner} -body {
    lassign [sweep [case known] 0.5m,1m,10m] code output text
    lsearch -all -inline -glob [split $text \n] "## *"
} -result {{## tt (1.2 V, 27 C)} {## ss_1v0_m40 (1.0 V, -40 C)}}

test delay_sweep-1.4 {the opening names the run and the span of inputs} -body {
    lassign [sweep [case known] 0.5m,1m,10m] code output text
    list [string match "*at differential inputs from 0.5 mV to 10 mV.*" $text] \
        [string match "*The runs are those of $::run_name.*" $text]
} -result {1 1}

test delay_sweep-1.5 {a resolved delay just below the 5 ns half period is written} -setup {
    set copy [broken_copy]
    replace_log $copy tt_vin_1m resolved_below_half_period.log
} -body {
    lassign [sweep $copy 0.5m,1m,10m] code output text
    list $code [lindex [table $text tt] 1]
} -result {0 {1 4.999 1.559 1.650 1.830}}

test delay_sweep-1.6 {inputs 12 uV apart, within the tolerance, are taken} -setup {
    set copy [broken_copy]
    replace_log $copy tt_vin_0.5m input_inside.log
} -body {
    lindex [sweep $copy 0.5m,1m,10m] 0
} -result 0

# order
test delay_sweep-2.1 {corners come in the order of the limits file, typical first} -body {
    lassign [sweep [case known] 0.5m,1m,10m limits_forward.toml] code output text
    corner_headings $text
} -result {tt ss_1v0_m40}

test delay_sweep-2.2 {corners come in the order of the limits file, slow first} -body {
    lassign [sweep [case known] 0.5m,1m,10m limits_reversed.toml] code output text
    corner_headings $text
} -result {ss_1v0_m40 tt}

test delay_sweep-2.3 {inputs come in the order given, not in the order the folders sort} -body {
    lassign [sweep [case known] 0.5m,1m,10m] code output text
    lmap row [table $text tt] {lindex $row 0}
} -result {0.5 1 10}

test delay_sweep-2.4 {inputs given from the greatest come from the greatest, and the span is the same} -body {
    lassign [sweep [case known] 10m,1m,0.5m] code output text
    list [lmap row [table $text tt] {lindex $row 0}] \
        [string match "*from 0.5 mV to 10 mV.*" $text]
} -result {{10 1 0.5} 1}

# failures, each with no document
test delay_sweep-3.1 {a missing run log fails} -setup {
    set copy [broken_copy]
    file delete [file join $copy delay tt_vin_1m run.log]
} -body {
    sweep $copy 0.5m,1m,10m
} -match glob -result {1 {*tt_vin_1m/run.log: no run log} {}}

test delay_sweep-3.2 {a log without the last case fails} -setup {
    set copy [broken_copy]
    replace_log $copy tt_vin_1m missing_case.log
} -body {
    sweep $copy 0.5m,1m,10m
} -match glob -result {1 {*tt_vin_1m/run.log: no case idle_negative} {}}

test delay_sweep-3.3 {a garbled delay fails} -setup {
    set copy [broken_copy]
    replace_log $copy tt_vin_1m garbled.log
} -body {
    sweep $copy 0.5m,1m,10m
} -match glob -result {1 {*tt_vin_1m/run.log: line 32: garbled figure 'delay_ns = 1.45.0'} {}}

test delay_sweep-3.4 {a case without its delay fails} -setup {
    set copy [broken_copy]
    replace_log $copy tt_vin_1m missing_delay.log
} -body {
    sweep $copy 0.5m,1m,10m
} -match glob -result {1 {*tt_vin_1m/run.log: no delay_ns in case steady_negative} {}}

test delay_sweep-3.5 {a corner of the limits file without runs fails} -setup {
    set copy [broken_copy]
    foreach folder [glob -directory [file join $copy delay] ss_1v0_m40_vin_*] {
        file delete -force $folder
    }
} -body {
    sweep $copy 0.5m,1m,10m
} -match glob -result {1 {*: no runs at corner ss_1v0_m40} {}}

test delay_sweep-3.6 {an input without its run at one corner fails} -setup {
    set copy [broken_copy]
    file delete -force [file join $copy delay ss_1v0_m40_vin_10m]
} -body {
    sweep $copy 0.5m,1m,10m
} -match glob -result {1 {*: no run at corner ss_1v0_m40 for input 10m} {}}

test delay_sweep-3.7 {an input that was never run fails} -body {
    sweep [case known] 0.5m,1m,2m,10m
} -match glob -result {1 {*: no run at corner tt for input 2m} {}}

test delay_sweep-3.8 {a run of an input outside the list fails} -body {
    sweep [case known] 0.5m,1m
} -match glob -result {1 {*: run ss_1v0_m40_vin_10m is not of a corner and input of the sweep} {}}

test delay_sweep-3.9 {resolved = 0.5 fails} -setup {
    set copy [broken_copy]
    replace_log $copy tt_vin_1m resolved_half.log
} -body {
    sweep $copy 0.5m,1m,10m
} -match glob -result {1 {*tt_vin_1m/run.log: case idle_positive has resolved = 0.5, not 0 or 1} {}}

test delay_sweep-3.10 {a resolved case at the 5 ns half period fails} -setup {
    set copy [broken_copy]
    replace_log $copy tt_vin_1m resolved_at_half_period.log
} -body {
    sweep $copy 0.5m,1m,10m
} -match glob -result {1 {*tt_vin_1m/run.log: case steady_positive is resolved with delay_ns = 5.0, outside the half period} {}}

test delay_sweep-3.11 {inputs 18 uV apart in the run of 0.5 mV fail} -setup {
    set copy [broken_copy]
    replace_log $copy tt_vin_0.5m input_past.log
} -body {
    sweep $copy 0.5m,1m,10m
} -match glob -result {1 {*tt_vin_0.5m/run.log: inhigh and inlow differ by 0.518 mV, not 0.5 mV} {}}

test delay_sweep-3.12 {the log of 1 mV in the folder of 0.5 mV fails} -setup {
    set copy [broken_copy]
    replace_log $copy tt_vin_0.5m known/delay/tt_vin_1m/run.log
} -body {
    sweep $copy 0.5m,1m,10m
} -match glob -result {1 {*tt_vin_0.5m/run.log: inhigh and inlow differ by 1 mV, not 0.5 mV} {}}

test delay_sweep-3.13 {a garbled input fails} -body {
    sweep [case known] 0.5m,1mV,10m
} -match glob -result {1 {*input '1mV' is not a positive number of volts*} {}}

test delay_sweep-3.14 {a missing folder of runs fails} -body {
    sweep [file join $scratch no_such_run] 0.5m,1m,10m
} -match glob -result {1 {*no_such_run/delay: no delay runs} {}}

test delay_sweep-3.15 {a failure leaves no document behind} -setup {
    set copy [broken_copy]
    file delete [file join $copy delay tt_vin_1m run.log]
} -body {
    sweep $copy 0.5m,1m,10m
    list [file exists $::document] [file exists $::document.tmp]
} -result {0 0}

file delete -force $scratch
cleanupTests
