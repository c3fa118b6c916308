package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
lappend auto_path [file join [testhelpers::root] sizer]
package require searchsizer::compare

proc case {name} {
    return [file join [testhelpers::root] tests cases compare $name]
}

set run_name "signoff run signoff/comparator.toml at commit abc1234"

proc compare_report {predictions {corners {tt ss_1v0_125 ss_1v0_m40}} {run run} args} {
    searchsizer::compare::report [case $predictions] [case $run] $corners $::run_name {*}$args
}

proc compare_misses {predictions {corners {tt ss_1v0_125 ss_1v0_m40}} {run run} args} {
    searchsizer::compare::misses [case $predictions] [case $run] $corners $::run_name {*}$args
}

proc study_report {predictions args} {
    searchsizer::compare::report [case $predictions] [case run] {tt ss_1v0_125 ss_1v0_m40} $::run_name {*}$args
}

# the lines of one section of the report, up to the next heading
proc section {report heading} {
    set lines [split $report \n]
    set start [lsearch -exact $lines "## $heading"]
    if {$start < 0} {
        return -code error "no heading '$heading'"
    }
    set body {}
    foreach line [lrange $lines $start+1 end] {
        if {[string match "## *" $line]} break
        lappend body $line
    }
    return $body
}

# the cells of one corner's row in the table under a heading
proc table_row {report heading corner} {
    foreach line [section $report $heading] {
        if {[string match "| $corner |*" $line]} {
            return [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        }
    }
    return -code error "no row for $corner under '$heading'"
}

proc table_corners {report heading} {
    set corners {}
    foreach line [section $report $heading] {
        if {[regexp {^\| (\S+) \|} $line -> corner] && $corner ni {Corner ---}} {
            lappend corners $corner
        }
    }
    return $corners
}

# error in percent
test compare-1.1 {a prediction above the measured delay gives the hand-computed positive error} -body {
    set expected [format %+.1f [expr {(1.250 - 1.000) / 1.000 * 100}]]
    list [table_row [compare_report predictions.csv] "Steady delay (ns)" tt] $expected
} -result {{tt 1.250 {1.000 (positive 0.800, negative 1.000)} +25.0 within} +25.0}

test compare-1.2 {a prediction below the measured delay gives the hand-computed negative error} -body {
    set expected [format %+.1f [expr {(1.500 - 2.000) / 2.000 * 100}]]
    list [lindex [table_row [compare_report predictions.csv] "Delay after a stopped clock (ns)" tt] 3] $expected
} -result {-25.0 -25.0}

test compare-1.3 {the predicted total energy is compared with the measured total and shown with one decimal} -body {
    table_row [compare_report predictions.csv] "Energy at 1.2 V (fJ)" ss_1v0_125
} -result {ss_1v0_125 165.0 212.0 -22.2 within}

test compare-1.4 {currents are shown with three significant digits} -body {
    set report [compare_report predictions.csv]
    list [table_row $report "Supply current with the clock stopped low (uA)" ss_1v0_125] \
        [table_row $report "Supply current with the clock stopped high (uA)" tt]
} -result {{ss_1v0_125 0.6 0.5 +20.0 within} {tt 0.5 0.4 +25.0 within}}

test compare-1.5 {the predicted supply share is compared with the measured supply share} -body {
    table_row [compare_report predictions.csv] "Supply energy at 1.2 V (fJ)" ss_1v0_125
} -result {ss_1v0_125 150.0 200.0 -25.0 within}

test compare-1.6 {the predicted clock share is compared with the measured clock share} -body {
    set report [compare_report predictions.csv]
    list [table_row $report "Clock energy at 1.2 V (fJ)" ss_1v0_125] [table_row $report "Clock energy at 1.2 V (fJ)" tt]
} -result {{ss_1v0_125 15.0 12.0 +25.0 within} {tt 20.0 16.0 +25.0 within}}

# bounds
test compare-2.1 {an error just past 30% at tt is a miss} -body {
    set row [table_row [compare_report predictions_past.csv {tt ss_1v0_125}] "Supply energy at 1.2 V (fJ)" tt]
    list [lrange $row 3 4] [expr {{energy_supply_fj tt} in [compare_misses predictions_past.csv {tt ss_1v0_125}]}]
} -result {{+30.1 miss} 1}

test compare-2.2 {an error just under 30% at tt is within} -body {
    set row [table_row [compare_report predictions_under.csv {tt ss_1v0_125}] "Supply energy at 1.2 V (fJ)" tt]
    list [lrange $row 3 4] [expr {{energy_supply_fj tt} in [compare_misses predictions_under.csv {tt ss_1v0_125}]}]
} -result {{+29.9 within} 0}

test compare-2.3 {an error just past 50% at another corner is a miss} -body {
    set row [table_row [compare_report predictions_past.csv {tt ss_1v0_125}] "Supply energy at 1.2 V (fJ)" ss_1v0_125]
    list [lrange $row 3 4] \
        [expr {{energy_supply_fj ss_1v0_125} in [compare_misses predictions_past.csv {tt ss_1v0_125}]}]
} -result {{-50.1 miss} 1}

test compare-2.4 {an error just under 50% at another corner is within} -body {
    set row [table_row [compare_report predictions_under.csv {tt ss_1v0_125}] "Supply energy at 1.2 V (fJ)" ss_1v0_125]
    list [lrange $row 3 4] \
        [expr {{energy_supply_fj ss_1v0_125} in [compare_misses predictions_under.csv {tt ss_1v0_125}]}]
} -result {{-49.9 within} 0}

test compare-2.5 {an error of exactly 30% at tt and exactly 50% elsewhere is within} -body {
    set report [compare_report predictions_at_bound.csv {tt ss_1v0_125}]
    list [lrange [table_row $report "Steady delay (ns)" tt] 3 4] \
        [lrange [table_row $report "Steady delay (ns)" ss_1v0_125] 3 4]
} -result {{+30.0 within} {-50.0 within}}

# greater of the two signs
test compare-3.1 {the steady delay takes the negative sign when it is the slower} -body {
    lindex [table_row [compare_report predictions.csv] "Steady delay (ns)" tt] 2
} -result {1.000 (positive 0.800, negative 1.000)}

test compare-3.2 {the steady delay takes the positive sign when it is the slower} -body {
    lindex [table_row [compare_report predictions.csv] "Steady delay (ns)" ss_1v0_125] 2
} -result {1.600 (positive 1.600, negative 1.200)}

test compare-3.3 {the delay after a stopped clock takes the positive sign when it is the slower} -body {
    lindex [table_row [compare_report predictions.csv] "Delay after a stopped clock (ns)" tt] 2
} -result {2.000 (positive 2.000, negative 1.600)}

test compare-3.4 {the delay after a stopped clock takes the negative sign when it is the slower} -body {
    lindex [table_row [compare_report predictions.csv] "Delay after a stopped clock (ns)" ss_1v0_125] 2
} -result {2.000 (positive 1.500, negative 2.000)}

test compare-3.5 {one sign that did not resolve leaves the measured delay not resolved} -body {
    lindex [table_row [compare_report predictions.csv] "Delay after a stopped clock (ns)" ss_1v0_m40] 2
} -result {not resolved (positive 3.000, negative not resolved)}

# unresolved delays
test compare-4.1 {a predicted unresolved delay agrees with a measured unresolved one} -body {
    list [table_row [compare_report predictions.csv] "Steady delay (ns)" ss_1v0_m40] \
        [expr {{delay_steady_ns ss_1v0_m40} in [compare_misses predictions.csv]}]
} -result {{ss_1v0_m40 {not resolved} {not resolved (positive not resolved, negative not resolved)} {both not resolved} within} 0}

test compare-4.2 {a predicted unresolved delay against a measured number is a miss} -body {
    list [lrange [table_row [compare_report predictions.csv] "Delay after a stopped clock (ns)" ss_1v0_125] 3 4] \
        [expr {{delay_stop_ns ss_1v0_125} in [compare_misses predictions.csv]}]
} -result {{{one not resolved} miss} 1}

test compare-4.3 {a predicted delay against a measured unresolved one is a miss} -body {
    list [lrange [table_row [compare_report predictions.csv] "Delay after a stopped clock (ns)" ss_1v0_m40] 3 4] \
        [expr {{delay_stop_ns ss_1v0_m40} in [compare_misses predictions.csv]}]
} -result {{{one not resolved} miss} 1}

# report
test compare-5.1 {the report opens with its heading and names the run and the bounds} -body {
    set report [compare_report predictions.csv]
    list [lindex [split $report \n] 0] [string match "*$run_name*" $report] \
        [string match {*at most 30% at tt and at most 50% at every other corner*} $report]
} -result {{# Model agreement} 1 1}

test compare-5.2 {the report has one table per compared figure and ends with the misses} -body {
    regexp -all -inline -line {^## .*$} [compare_report predictions.csv]
} -result {{## Steady delay (ns)} {## Delay after a stopped clock (ns)} {## Energy at 1.2 V (fJ)} {## Supply energy at 1.2 V (fJ)} {## Clock energy at 1.2 V (fJ)} {## Supply current with the clock stopped low (uA)} {## Supply current with the clock stopped high (uA)} {## Misses}}

test compare-5.3 {corners are listed in the order given} -body {
    set report [compare_report predictions.csv {ss_1v0_m40 tt ss_1v0_125}]
    list [table_corners $report "Steady delay (ns)"] [table_corners $report "Supply current with the clock stopped high (uA)"]
} -result {{ss_1v0_m40 tt ss_1v0_125} {ss_1v0_m40 tt ss_1v0_125}}

test compare-5.4 {each miss is a sentence in the misses section} -body {
    lsearch -all -inline -glob [section [compare_report predictions.csv] Misses] {- *}
} -result {{- At ss_1v0_125, the delay after a stopped clock is predicted not to resolve but measured as 2.000 ns.} {- At ss_1v0_m40, the delay after a stopped clock is predicted as 2.500 ns but did not resolve in the measurement.}}

test compare-5.5 {a miss by a number names the error and the bound} -body {
    lsearch -inline -glob [section [compare_report predictions_past.csv {tt ss_1v0_125}] Misses] {- At tt,*}
} -result {- At tt, the supply energy at 1.2 V is predicted as 208.2 fJ and measured as 160.0 fJ, an error of +30.1% against a bound of 30%.}

test compare-5.6 {the misses section says so when every figure agrees} -body {
    string trim [join [section [compare_report predictions.csv tt] Misses] \n]
} -result {Every compared figure agrees within its bound.}

test compare-5.7 {misses returns the figure and corner of each miss in table order} -body {
    compare_misses predictions_past.csv {tt ss_1v0_125}
} -result {{delay_stop_ns ss_1v0_125} {energy_supply_fj tt} {energy_supply_fj ss_1v0_125}}

# run folder faults
test compare-6.1 {a missing run log is an error naming the file} -body {
    compare_report predictions.csv tt run_missing_log
} -returnCodes error -match glob -result {compare: *run_missing_log/leakage/tt/run.log: file not found}

test compare-6.2 {a garbled measured number is an error naming the file} -body {
    compare_report predictions.csv tt run_garbled_number
} -returnCodes error -match glob -result {compare: *run_garbled_number/delay/tt/run.log: line 16: garbled figure 'delay_ns = 1.6.000000000e+00'}

test compare-6.3 {a missing delay case is an error naming the file} -body {
    compare_report predictions.csv tt run_missing_case
} -returnCodes error -match glob -result {compare: *run_missing_case/delay/tt/run.log: no line 'case idle_negative'}

test compare-6.4 {delay cases in another order are an error naming the file} -body {
    compare_report predictions.csv tt run_case_order
} -returnCodes error -match glob -result {compare: *run_case_order/delay/tt/run.log: sections in the order 'idle_positive, *}

test compare-6.5 {a case without its resolved figure is an error naming the file} -body {
    compare_report predictions.csv tt run_missing_figure
} -returnCodes error -match glob -result {compare: *run_missing_figure/delay/tt/run.log: no resolved in 'case idle_positive'}

test compare-6.6 {a resolved figure other than 0 or 1 is an error naming the file} -body {
    compare_report predictions.csv tt run_bad_resolved
} -returnCodes error -match glob -result {compare: *run_bad_resolved/delay/tt/run.log: case steady_positive has resolved = 0.5, not 0 or 1}

test compare-6.7 {an energy log without energy_fj is an error naming the file} -body {
    compare_report predictions.csv tt run_missing_energy
} -returnCodes error -match glob -result {compare: *run_missing_energy/energy/tt_vdd_1.2/run.log: no energy_fj in the log}

test compare-6.8 {a leakage log without the clock stopped high is an error naming the file} -body {
    compare_report predictions.csv tt run_missing_state
} -returnCodes error -match glob -result {compare: *run_missing_state/leakage/tt/run.log: no line 'clock stopped high'}

test compare-6.9 {an energy log of the supply alone, without the two shares, is an error naming the file} -body {
    compare_report predictions.csv tt run_old_energy
} -returnCodes error -match glob -result {compare: *run_old_energy/energy/tt_vdd_1.2/run.log: no energy_supply_fj in the log}

test compare-6.10 {an energy log without energy_clock_fj is an error naming the file} -body {
    compare_report predictions.csv tt run_missing_clock
} -returnCodes error -match glob -result {compare: *run_missing_clock/energy/tt_vdd_1.2/run.log: no energy_clock_fj in the log}

test compare-6.11 {a garbled clock energy is an error naming the file} -body {
    compare_report predictions.csv tt run_garbled_clock
} -returnCodes error -match glob -result {compare: *run_garbled_clock/energy/tt_vdd_1.2/run.log: line 8: garbled figure 'energy_clock_fj = 1.6.000000000e+01'}

test compare-6.12 {without the shares in the predictions, an energy log without energy_clock_fj is still an error} -body {
    compare_report predictions_total_only.csv tt run_missing_clock
} -returnCodes error -match glob -result {compare: *run_missing_clock/energy/tt_vdd_1.2/run.log: no energy_clock_fj in the log}

# prediction faults
test compare-7.1 {a CSV line with an unbalanced quote is an error} -body {
    compare_report predictions_unbalanced_quote.csv tt
} -returnCodes error -match glob -result {compare: *predictions_unbalanced_quote.csv: line 3: unbalanced quote}

test compare-7.2 {a prediction that is not a number is an error} -body {
    compare_report predictions_not_number.csv tt
} -returnCodes error -match glob -result {compare: *predictions_not_number.csv: line 4: energy_supply_fj at tt has value '200 fJ', not a number}

test compare-7.3 {unresolved is taken for delays, offset and noise only} -body {
    compare_report predictions_unresolved_energy.csv tt
} -returnCodes error -match glob -result {compare: *: line 4: energy_supply_fj at tt has value 'unresolved', not a number}

test compare-7.4 {a missing column is an error} -body {
    compare_report predictions_missing_column.csv tt
} -returnCodes error -match glob -result {compare: *predictions_missing_column.csv: line 3: 2 columns, not 3}

test compare-7.5 {a second prediction of the same figure at the same corner is an error} -body {
    compare_report predictions_duplicate.csv tt
} -returnCodes error -match glob -result {compare: *predictions_duplicate.csv: line 11: a second delay_steady_ns at corner tt}

test compare-7.6 {an empty predictions file is an error} -body {
    compare_report predictions_empty.csv tt
} -returnCodes error -match glob -result {compare: *predictions_empty.csv: empty file}

test compare-7.7 {a predictions file with only its header is an error} -body {
    compare_report predictions_header_only.csv tt
} -returnCodes error -match glob -result {compare: *predictions_header_only.csv: no predictions below the header}

test compare-7.8 {a predictions file without its header is an error} -body {
    compare_report predictions_no_header.csv tt
} -returnCodes error -match glob -result {compare: *predictions_no_header.csv: line 1: header 'tt,delay_steady_ns,1.250', not 'corner,figure,value'}

test compare-7.9 {an unknown figure is an error} -body {
    compare_report predictions_unknown_figure.csv tt
} -returnCodes error -match glob -result {compare: *predictions_unknown_figure.csv: line 8: unknown figure 'idd_hgh_ua'}

test compare-7.10 {a corner without predictions is an error} -body {
    compare_report predictions.csv {tt ff_1v4_125}
} -returnCodes error -match glob -result {compare: *predictions.csv: no delay_steady_ns at corner ff_1v4_125}

test compare-7.11 {a missing predictions file is an error} -body {
    compare_report no_such_predictions.csv tt
} -returnCodes error -match glob -result {compare: *no_such_predictions.csv: file not found}

test compare-7.12 {an empty corner list is an error} -body {
    compare_report predictions.csv {}
} -returnCodes error -result {compare: no corners given}

test compare-7.13 {predictions without the supply and clock shares compare the total only} -body {
    set report [compare_report predictions_total_only.csv]
    list [regexp -all -inline -line -nocase {^## .*energy.*$} $report] [table_row $report "Energy at 1.2 V (fJ)" tt]
} -result {{{## Energy at 1.2 V (fJ)}} {tt 220.0 176.0 +25.0 within}}

test compare-7.14 {a share given at some corners and not at others is an error} -body {
    compare_report predictions_clock_partial.csv
} -returnCodes error -match glob -result {compare: *predictions_clock_partial.csv: no energy_clock_fj at corner ss_1v0_125}

# predicted figures without a bench
test compare-8.1 {offset sigma and noise have tables of their own with the predictions and no bench yet} -body {
    set report [study_report predictions.csv -unbenched 1]
    list [table_row $report "Offset sigma (mV)" tt] [table_row $report "Offset sigma (mV)" ss_1v0_m40] \
        [table_row $report "Input-referred noise (mV)" tt] [table_row $report "Input-referred noise (mV)" ss_1v0_125]
} -result {{tt 2.10 {no bench yet}} {ss_1v0_m40 3.20 {no bench yet}} {tt 0.450 {no bench yet}} {ss_1v0_125 0.500 {no bench yet}}}

test compare-8.2 {the tables without a bench come after the compared ones and before the misses} -body {
    regexp -all -inline -line {^## .*$} [study_report predictions.csv -unbenched 1]
} -result {{## Steady delay (ns)} {## Delay after a stopped clock (ns)} {## Energy at 1.2 V (fJ)} {## Supply energy at 1.2 V (fJ)} {## Clock energy at 1.2 V (fJ)} {## Supply current with the clock stopped low (uA)} {## Supply current with the clock stopped high (uA)} {## Offset sigma (mV)} {## Input-referred noise (mV)} {## Misses}}

test compare-8.3 {the tables without a bench list the corners in the order given} -body {
    set report [searchsizer::compare::report [case predictions.csv] [case run] {ss_1v0_m40 tt ss_1v0_125} \
        $run_name -unbenched 1]
    list [table_corners $report "Offset sigma (mV)"] [table_corners $report "Input-referred noise (mV)"]
} -result {{ss_1v0_m40 tt ss_1v0_125} {ss_1v0_m40 tt ss_1v0_125}}

test compare-8.4 {an unresolved offset and noise are shown as not resolved} -body {
    set report [study_report predictions_unresolved_offset.csv -unbenched 1]
    list [table_row $report "Offset sigma (mV)" ss_1v0_m40] [table_row $report "Input-referred noise (mV)" ss_1v0_m40]
} -result {{ss_1v0_m40 {not resolved} {no bench yet}} {ss_1v0_m40 {not resolved} {no bench yet}}}

test compare-8.5 {the figures without a bench take no part in the misses} -body {
    string trim [join [section [study_report predictions_unresolved_offset.csv -unbenched 1] Misses] \n]
} -result {- At ss_1v0_125, the delay after a stopped clock is predicted not to resolve but measured as 2.000 ns.
- At ss_1v0_m40, the delay after a stopped clock is predicted as 2.500 ns but did not resolve in the measurement.}

test compare-8.6 {a corner without an offset prediction is an error when the offset is tabled} -body {
    study_report predictions_missing_offset.csv -unbenched 1
} -returnCodes error -match glob -result {compare: *predictions_missing_offset.csv: no offset_sigma_mv at corner ss_1v0_125}

test compare-8.7 {a corner without a noise prediction is an error when the noise is tabled} -body {
    study_report predictions_missing_noise.csv -unbenched 1
} -returnCodes error -match glob -result {compare: *predictions_missing_noise.csv: no noise_mv at corner tt}

test compare-8.8 {an offset prediction that is not a number is an error} -body {
    study_report predictions_offset_not_number.csv -unbenched 1
} -returnCodes error -match glob -result {compare: *predictions_offset_not_number.csv: line 9: offset_sigma_mv at tt has value '2.1 mV', not a number}

test compare-8.9 {without the tables of figures without a bench, a missing offset is not asked for} -body {
    set report [study_report predictions_missing_offset.csv]
    list [string match {*no bench yet*} $report] [string match {*Offset sigma*} $report]
} -result {0 0}

test compare-8.10 {-unbenched takes 0 or 1 only} -body {
    study_report predictions.csv -unbenched yes
} -returnCodes error -result {compare: -unbenched 'yes', not 0 or 1}

# title
test compare-9.1 {the title names the topology and the schematic netlist} -body {
    lindex [split [study_report predictions.csv -topology dualfoot -netlist schematic] \n] 0
} -result {# Dualfoot topology (comparator_dualfoot), measured on the schematic netlist}

test compare-9.2 {the title names the topology and the extracted layout} -body {
    lindex [split [study_report predictions.csv -topology conventional -netlist extracted] \n] 0
} -result {# Conventional topology (comparator_conventional), measured on the extracted layout}

test compare-9.3 {a report at level 2 has its title at level 2, its tables at level 3, and does not call itself a file} -body {
    set report [study_report predictions.csv -topology dualfoot -netlist schematic -unbenched 1 -level 2]
    list [regexp -all -inline -line {^#+ [^|]*$} $report] [string match {*This file*} $report] \
        [string match "*measured by $run_name.*" $report]
} -result {{{## Dualfoot topology (comparator_dualfoot), measured on the schematic netlist} {### Steady delay (ns)} {### Delay after a stopped clock (ns)} {### Energy at 1.2 V (fJ)} {### Supply energy at 1.2 V (fJ)} {### Clock energy at 1.2 V (fJ)} {### Supply current with the clock stopped low (uA)} {### Supply current with the clock stopped high (uA)} {### Offset sigma (mV)} {### Input-referred noise (mV)} {### Misses}} 0 1}

test compare-9.4 {a netlist other than schematic or extracted is an error} -body {
    study_report predictions.csv -topology dualfoot -netlist layout
} -returnCodes error -result {compare: netlist 'layout', not one of schematic, extracted}

test compare-9.5 {a topology without the netlist is an error} -body {
    study_report predictions.csv -topology dualfoot
} -returnCodes error -result {compare: the topology and the netlist are given together or not at all}

test compare-9.6 {the netlist without a topology is an error} -body {
    study_report predictions.csv -netlist schematic
} -returnCodes error -result {compare: the topology and the netlist are given together or not at all}

test compare-9.7 {an unknown option is an error} -body {
    study_report predictions.csv -title Dualfoot
} -returnCodes error -result {compare: unknown option '-title'}

test compare-9.8 {a heading level past 5 is an error} -body {
    study_report predictions.csv -level 6
} -returnCodes error -result {compare: heading level '6', not 1 to 5}

test compare-9.9 {the report without options is the model agreement report} -body {
    string equal [study_report predictions.csv] [compare_report predictions.csv]
} -result 1

# the cell of the run: signoff writes each bench's deck beside its log as
# run.sp, and run_of_conventional is the run case with decks that instantiate
# comparator_conventional, as the delay, energy and leakage benches do
test compare-10.1 {a run whose decks instantiate another cell than the predictions' topology is refused} -body {
    compare_report predictions.csv {tt ss_1v0_125 ss_1v0_m40} run_of_conventional -predicted dualfoot
} -returnCodes error -match glob -result {compare: *run_of_conventional/delay/ss_1v0_125/run.sp: the run measured comparator_conventional, not comparator_dualfoot of the predictions}

test compare-10.2 {a run of another cell is refused when the title names the topology} -body {
    compare_report predictions.csv {tt ss_1v0_125 ss_1v0_m40} run_of_conventional -topology dualfoot -netlist schematic
} -returnCodes error -match glob -result {compare: *run_of_conventional/delay/ss_1v0_125/run.sp: the run measured comparator_conventional, not comparator_dualfoot of the predictions}

test compare-10.3 {the misses of a run of another cell are refused too} -body {
    compare_misses predictions.csv {tt ss_1v0_125 ss_1v0_m40} run_of_conventional -predicted dualfoot
} -returnCodes error -match glob -result {compare: *run_of_conventional/*: the run measured comparator_conventional, not comparator_dualfoot of the predictions}

test compare-10.4 {a run of the predictions' own cell gives the report of the run without decks} -body {
    list [string equal [compare_report predictions.csv {tt ss_1v0_125 ss_1v0_m40} run_of_conventional \
        -predicted conventional] [compare_report predictions.csv]] \
        [string equal [compare_misses predictions.csv {tt ss_1v0_125 ss_1v0_m40} run_of_conventional \
        -predicted conventional] [compare_misses predictions.csv]]
} -result {1 1}

test compare-10.5 {predictions of one topology and a title of another are an error} -body {
    compare_report predictions.csv {tt ss_1v0_125 ss_1v0_m40} run -predicted dualfoot \
        -topology conventional -netlist extracted
} -returnCodes error -result {compare: the predictions are of dualfoot, but the title names conventional}

test compare-10.6 {the compare verb refuses a run of another cell and writes no report} -setup {
    set out [file join [testhelpers::root] build tests compare wrong_cell.md]
    file delete -force [file dirname $out]
    file mkdir [file dirname $out]
} -body {
    set status [catch {exec tclsh [file join [testhelpers::root] sizer searchsizer.tcl] compare \
        -predictions [case predictions.csv] -run [case run_of_conventional] -name test \
        -out $out -predicted dualfoot 2>@1} message]
    list $status [string match {*the run measured comparator_conventional, not comparator_dualfoot*} $message] \
        [file exists $out]
} -result {1 1 0}

# make compare reads the run of the topology's own measurement: the signoff
# run for the [vars] top of signoff/comparator.toml, make study's schematic
# run for any other
proc make_compare {topology args} {
    set root [testhelpers::root]
    catch {exec make -C $root --no-print-directory {*}$args compare TOPOLOGY=$topology 2>@1} output
    return $output
}

proc compare_line {output} {
    regsub -all {\\\n\s*} $output { } output
    foreach line [split $output \n] {
        if {[string match "tclsh sizer/searchsizer.tcl compare *" $line]} {
            return $line
        }
    }
    return -code error "no compare line in: $output"
}

# the topology of [vars] top, and one that signoff does not sign off
set signed_topology [string map {comparator_ ""} [testhelpers::top]]
set study_topology [expr {$signed_topology eq "doubletail" ? "conventional" : "doubletail"}]

test compare-11.1 {make compare of the topology of [vars] top reads the signoff run and writes doc/model_agreement.md} -body {
    set line [compare_line [make_compare $signed_topology -n -o predict]]
    list [regexp -- {--run build/signoff/comparator/spec } $line] [regexp -- {--out doc/model_agreement.md( |$)} $line] \
        [regexp -- "-predicted ${signed_topology}( |\$)" $line]
} -result {1 1 1}

test compare-11.4 {make compare of a topology that signoff does not sign off reads its study run and writes a report of its own} -body {
    set line [compare_line [make_compare $study_topology -n -o predict]]
    list [regexp -- "--run build/study/$study_topology/sim/spec " $line] \
        [regexp -- "--out doc/model_agreement_$study_topology.md( |\$)" $line] \
        [regexp -- "-predicted ${study_topology}( |\$)" $line]
} -result {1 1 1}

test compare-11.2 {make compare of the dual-foot variant reads its study run and writes a report of its own} -body {
    set line [compare_line [make_compare dualfoot -n -o predict]]
    list [regexp -- {--run build/study/dualfoot/sim/spec } $line] \
        [regexp -- {--out doc/model_agreement_dualfoot.md( |$)} $line] [regexp -- {-predicted dualfoot( |$)} $line]
} -result {1 1 1}

test compare-11.3 {make compare of the variant stops with a message when its study run is missing} -setup {
    set scratch [file join [testhelpers::root] build tests compare make_missing]
    file delete -force $scratch
    file mkdir [file join $scratch signoff]
    file copy [file join [testhelpers::root] signoff comparator.toml] [file join $scratch signoff]
} -body {
    set status [catch {exec make -C $scratch -f [file join [testhelpers::root] Makefile] --no-print-directory \
        -o predict compare TOPOLOGY=dualfoot 2>@1} output]
    list $status [string match {*build/study/dualfoot/sim/spec*make study*} $output] \
        [file exists [file join $scratch doc model_agreement_dualfoot.md]]
} -cleanup {
    file delete -force $scratch
} -result {1 1 0}

# offset sigma over the mismatch samples
proc hand_sigma {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ([llength $values] - 1))}]
}

test compare-12.1 {the measured offset sigma is the sample standard deviation with n-1 of the samples at tt} -body {
    set sigma [hand_sigma {1.0 -2.0 3.0 0.0}]
    list [table_row [compare_report predictions.csv {tt ss_1v0_125 ss_1v0_m40} offset_known] "Offset sigma (mV)" tt] \
        [format %.2f $sigma] [format %+.1f [expr {(2.1 - $sigma) / $sigma * 100}]]
} -result {{tt 4 2.10 2.08 +0.9 within} 2.08 +0.9}

test compare-12.2 {an offset sigma past the bound at another corner is a miss} -body {
    set sigma [hand_sigma {6.0 2.0 4.0}]
    list [table_row [compare_report predictions.csv {tt ss_1v0_125 ss_1v0_m40} offset_known] \
        "Offset sigma (mV)" ss_1v0_m40] [format %+.1f [expr {(3.2 - $sigma) / $sigma * 100}]]
} -result {{ss_1v0_m40 3 3.20 2.00 +60.0 miss} +60.0}

test compare-12.3 {only the corners with mismatch samples are compared, in the order given} -body {
    list [table_corners [compare_report predictions.csv {tt ss_1v0_125 ss_1v0_m40} offset_known] "Offset sigma (mV)"] \
        [table_corners [compare_report predictions.csv {ss_1v0_m40 ss_1v0_125 tt} offset_known] "Offset sigma (mV)"]
} -result {{tt ss_1v0_m40} {ss_1v0_m40 tt}}

test compare-12.4 {the report says that the sigma is taken about the mean with n-1} -body {
    string match {*sample standard deviation of offset_mv about its mean, with n-1 in the denominator*} \
        [compare_report predictions.csv {tt ss_1v0_125 ss_1v0_m40} offset_known]
} -result 1

test compare-12.5 {samples at +50 and -50 mV are at the span edge and one at 49.9 mV is not, so the sigma is a lower bound and a miss} -body {
    set sigma [hand_sigma {1.0 -2.0 49.9 50.0 -50.0}]
    list [table_row [compare_report predictions.csv tt offset_span_edge] "Offset sigma (mV)" tt] \
        [format %.2f $sigma] [format %+.1f [expr {(2.1 - $sigma) / $sigma * 100}]]
} -result {{tt 5 2.10 {at least 41.88 (2 of 5 at the span edge)} {at most -95.0} miss} 41.88 -95.0}

test compare-12.6 {a prediction within the bound of a lower bound is still a miss, and its sentence says why} -body {
    set report [compare_report offset_span_edge/predictions_near.csv tt offset_span_edge]
    list [lrange [table_row $report "Offset sigma (mV)" tt] 4 5] [lsearch -inline -glob [section $report Misses] {- *}] \
        [compare_misses offset_span_edge/predictions_near.csv tt offset_span_edge]
} -result {{{at most +0.3} miss} {- At tt, the offset sigma is predicted as 42.00 mV and measured as at least 41.88 mV, because 2 of 5 mismatch samples found no trip point within the ramp's span of 50 mV either side, so agreement cannot be shown.} {{offset_sigma_mv tt}}}

test compare-12.7 {the offset misses come after those of the other figures} -body {
    compare_misses predictions.csv {tt ss_1v0_125 ss_1v0_m40} offset_known
} -result {{delay_stop_ns ss_1v0_125} {delay_stop_ns ss_1v0_m40} {offset_sigma_mv ss_1v0_m40}}

test compare-12.8 {a predicted unresolved offset against a measured sigma is a miss} -body {
    table_row [compare_report predictions_unresolved_offset.csv {tt ss_1v0_125 ss_1v0_m40} offset_known] \
        "Offset sigma (mV)" ss_1v0_m40
} -result {ss_1v0_m40 3 {not resolved} 2.00 {one not resolved} miss}

test compare-12.9 {a corner with samples and no offset prediction is an error} -body {
    compare_report offset_known/predictions_missing_offset.csv {tt ss_1v0_125 ss_1v0_m40} offset_known
} -returnCodes error -match glob -result {compare: *predictions_missing_offset.csv: no offset_sigma_mv at corner ss_1v0_m40}

# mismatch sample faults
test compare-13.1 {a gap in the sample numbering is an error naming the missing log} -body {
    compare_report predictions.csv tt offset_gap
} -returnCodes error -match glob -result {compare: *offset_gap/offset/tt_sample_3/run.log: file not found, though the samples of tt go up to 4}

test compare-13.2 {a sample folder without its log is an error naming the file} -body {
    compare_report predictions.csv tt offset_missing_log
} -returnCodes error -match glob -result {compare: *offset_missing_log/offset/tt_sample_2/run.log: file not found}

test compare-13.3 {a sample log without offset_mv is an error naming the file} -body {
    compare_report predictions.csv tt offset_no_figure
} -returnCodes error -match glob -result {compare: *offset_no_figure/offset/tt_sample_2/run.log: no offset_mv in the log}

test compare-13.4 {a garbled offset line is an error naming the file} -body {
    compare_report predictions.csv tt offset_garbled
} -returnCodes error -match glob -result {compare: *offset_garbled/offset/tt_sample_2/run.log: line 4: garbled figure 'offset_mv = nan'}

test compare-13.5 {a single sample gives no sigma and is an error} -body {
    compare_report predictions.csv tt offset_one_sample
} -returnCodes error -match glob -result {compare: *offset_one_sample/offset/tt_sample_1: one mismatch sample at tt, which gives no sigma}

test compare-13.6 {a sample folder whose number is not a plain count is an error} -body {
    compare_report predictions.csv tt offset_bad_number
} -returnCodes error -match glob -result {compare: *offset_bad_number/offset/tt_sample_02: '02' is not a sample number}

test compare-13.7 {the misses of a run with a faulty sample are refused too} -body {
    compare_misses predictions.csv tt offset_gap
} -returnCodes error -match glob -result {compare: *offset_gap/offset/tt_sample_3/run.log: file not found*}

# offset without mismatch
test compare-14.1 {the offset without mismatch is listed at every corner without a prediction} -body {
    set report [compare_report predictions.csv {tt ss_1v0_125 ss_1v0_m40} offset_known]
    lmap corner {tt ss_1v0_125 ss_1v0_m40} {table_row $report "Offset without mismatch (mV)" $corner}
} -result {{tt 0.00} {ss_1v0_125 0.10} {ss_1v0_m40 -4.10}}

test compare-14.2 {an offset without mismatch at the span edge is marked} -body {
    table_row [compare_report predictions.csv tt offset_span_edge] "Offset without mismatch (mV)" tt
} -result {tt {50.00 (at the span edge)}}

test compare-14.3 {a nominal offset folder without its log is an error naming the file} -body {
    compare_report predictions.csv tt offset_nominal_missing
} -returnCodes error -match glob -result {compare: *offset_nominal_missing/offset/tt/run.log: file not found}

# noise
test compare-15.1 {a noise error just under the bound above the measurement is within} -body {
    set report [compare_report noise_bounds/predictions_within_high.csv {tt ss_1v0_125 ss_1v0_m40} noise_bounds]
    list [lrange [table_row $report "Input-referred noise (mV)" tt] 3 4] \
        [lrange [table_row $report "Input-referred noise (mV)" ss_1v0_125] 3 4]
} -result {{+29.9 within} {+49.9 within}}

test compare-15.2 {a noise error just under the bound below the measurement is within} -body {
    set report [compare_report noise_bounds/predictions_within_low.csv {tt ss_1v0_125 ss_1v0_m40} noise_bounds]
    list [lrange [table_row $report "Input-referred noise (mV)" tt] 3 4] \
        [lrange [table_row $report "Input-referred noise (mV)" ss_1v0_125] 3 4]
} -result {{-29.9 within} {-49.9 within}}

test compare-15.3 {a noise error just past the bound above the measurement is a miss} -body {
    set report [compare_report noise_bounds/predictions_past_high.csv {tt ss_1v0_125 ss_1v0_m40} noise_bounds]
    list [lrange [table_row $report "Input-referred noise (mV)" tt] 3 4] \
        [lrange [table_row $report "Input-referred noise (mV)" ss_1v0_125] 3 4] \
        [compare_misses noise_bounds/predictions_past_high.csv {tt ss_1v0_125 ss_1v0_m40} noise_bounds]
} -result {{+30.1 miss} {+50.1 miss} {{delay_stop_ns ss_1v0_125} {delay_stop_ns ss_1v0_m40} {noise_mv tt} {noise_mv ss_1v0_125} {noise_mv ss_1v0_m40}}}

test compare-15.4 {a noise error just past the bound below the measurement is a miss} -body {
    set report [compare_report noise_bounds/predictions_past_low.csv {tt ss_1v0_125 ss_1v0_m40} noise_bounds]
    list [lrange [table_row $report "Input-referred noise (mV)" tt] 3 4] \
        [lrange [table_row $report "Input-referred noise (mV)" ss_1v0_125] 3 4]
} -result {{-30.1 miss} {-50.1 miss}}

test compare-15.5 {the measured noise shows the standard error of the fit} -body {
    lindex [table_row [compare_report noise_bounds/predictions_within_high.csv {tt ss_1v0_125 ss_1v0_m40} \
        noise_bounds] "Input-referred noise (mV)" tt] 2
} -result {0.500 (standard error 0.050)}

test compare-15.6 {a noise run that stopped with an error has no value, shows its last line and is a miss} -body {
    set report [compare_report noise_bounds/predictions_within_high.csv {tt ss_1v0_125 ss_1v0_m40} noise_bounds]
    list [table_row $report "Input-referred noise (mV)" ss_1v0_m40] [lsearch -inline -glob [section $report Misses] {- *noise*}]
} -result {{ss_1v0_m40 0.610 {no value (noise: the decisions after the preset above do not fit a sigma (step): above -0.09 mV 0/20, above 0.01 mV 20/20, below -0.01 mV 0/20, below 0.09 mV 20/20)} {no value} miss} {- At ss_1v0_m40, the input-referred noise is predicted as 0.610 mV, but the noise bench gave no value (noise: the decisions after the preset above do not fit a sigma (step): above -0.09 mV 0/20, above 0.01 mV 20/20, below -0.01 mV 0/20, below 0.09 mV 20/20).}}

test compare-15.7 {a noise run that stopped with an error is a miss against an unresolved prediction too} -body {
    list [lrange [table_row [compare_report noise_bounds/predictions_within_low.csv {tt ss_1v0_125 ss_1v0_m40} \
        noise_bounds] "Input-referred noise (mV)" ss_1v0_m40] 3 4] \
        [compare_misses noise_bounds/predictions_within_low.csv {tt ss_1v0_125 ss_1v0_m40} noise_bounds]
} -result {{{no value} miss} {{delay_stop_ns ss_1v0_125} {delay_stop_ns ss_1v0_m40} {noise_mv ss_1v0_m40}}}

test compare-15.8 {a predicted unresolved noise against a measured value is a miss} -body {
    table_row [compare_report noise_bounds/predictions_unresolved.csv {tt ss_1v0_125 ss_1v0_m40} noise_bounds] \
        "Input-referred noise (mV)" tt
} -result {tt {not resolved} {0.500 (standard error 0.050)} {one not resolved} miss}

test compare-15.9 {a corner without a noise prediction is an error when the run has noise runs} -body {
    compare_report predictions_missing_noise.csv {tt ss_1v0_125 ss_1v0_m40} noise_bounds
} -returnCodes error -match glob -result {compare: *predictions_missing_noise.csv: no noise_mv at corner tt}

# noise log faults
test compare-16.1 {a noise log without noise_mv or an error line of the bench is an error naming the file} -body {
    compare_report predictions.csv tt noise_truncated
} -returnCodes error -match glob -result {compare: *noise_truncated/noise/tt/command.log: no noise_mv, and the log does not end with an error line of the noise bench}

test compare-16.2 {a garbled noise figure is an error naming the file} -body {
    compare_report predictions.csv tt noise_garbled
} -returnCodes error -match glob -result {compare: *noise_garbled/noise/tt/command.log: line 8: garbled figure 'noise_mv = nan'}

test compare-16.3 {a noise log without the standard error is an error naming the file} -body {
    compare_report predictions.csv tt noise_missing_error
} -returnCodes error -match glob -result {compare: *noise_missing_error/noise/tt/command.log: no noise_error_mv in the log}

test compare-16.4 {a noise folder without its log is an error naming the file} -body {
    compare_report predictions.csv tt noise_missing_log
} -returnCodes error -match glob -result {compare: *noise_missing_log/noise/tt/command.log: file not found}

# sections of the offset and noise benches
test compare-17.1 {a run with offset samples and no noise runs compares the offset and lists the noise as not in the run} -body {
    set report [compare_report predictions.csv {tt ss_1v0_125 ss_1v0_m40} offset_known -unbenched 1]
    list [lrange [regexp -all -inline -line {^## .*$} $report] 7 end] \
        [table_row $report "Input-referred noise (mV)" tt] \
        [string match {*The run has no noise runs, so the predicted noise is listed without a measurement*} $report]
} -result {{{## Offset sigma (mV)} {## Offset without mismatch (mV)} {## Input-referred noise (mV)} {## Misses}} {tt 0.450 {not in the run}} 1}

test compare-17.2 {a run with noise runs and no offset samples compares the noise and lists the offset sigma as not in the run} -body {
    set report [compare_report predictions.csv {tt ss_1v0_125 ss_1v0_m40} noise_bounds -unbenched 1]
    list [lrange [regexp -all -inline -line {^## .*$} $report] 7 end] \
        [table_row $report "Offset sigma (mV)" tt] \
        [string match {*The run has no mismatch samples of the offset bench, so the predicted offset sigma*} $report]
} -result {{{## Input-referred noise (mV)} {## Offset sigma (mV)} {## Misses}} {tt 2.10 {not in the run}} 1}

test compare-17.3 {a run with both compares both and lists nothing without a measurement} -body {
    set report [compare_report predictions.csv tt noise_with_offset -unbenched 1]
    list [lrange [regexp -all -inline -line {^## .*$} $report] 7 end] [string match {*not in the run*} $report] \
        [string match {*no bench yet*} $report]
} -result {{{## Offset sigma (mV)} {## Offset without mismatch (mV)} {## Input-referred noise (mV)} {## Misses}} 0 0}

test compare-17.4 {the offset and noise sections appear without -unbenched} -body {
    lrange [regexp -all -inline -line {^## .*$} [compare_report predictions.csv tt noise_with_offset]] 7 end
} -result {{## Offset sigma (mV)} {## Offset without mismatch (mV)} {## Input-referred noise (mV)} {## Misses}}

cleanupTests
