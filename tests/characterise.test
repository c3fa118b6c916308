package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
lappend auto_path [file join [testhelpers::root] sizer]
package require searchsizer::spec
package require searchsizer::characterise

proc case {name} {
    return [file join [testhelpers::root] tests cases characterise $name]
}

set limits [searchsizer::spec::load [case limits.toml]]
set locked_path [file join [testhelpers::root] signoff comparator.limits.toml]
set locked [searchsizer::spec::load $locked_path]
set scratch [file join [testhelpers::root] build tests characterise]
file delete -force $scratch
file mkdir $scratch

# the two points of the small fixtures
set two_points [dict create \
    tt_1v0_27 {process tt vdd 1.0 temp 27} \
    ss_1v2_27 {process ss vdd 1.2 temp 27}]

proc gathered {file {points ""}} {
    if {$points eq ""} {
        set points $::two_points
    }
    set path [case $file]
    return [searchsizer::characterise::gather $::limits [searchsizer::characterise::read_values $path] \
        {delay offset energy} $points $path]
}

# worst point and margin of a row, the margin to four decimals
proc worst_of {figures row} {
    set pairs {}
    dict for {point values} [dict get $figures $row] {
        foreach value $values {
            lappend pairs $point $value
        }
    }
    lassign [searchsizer::characterise::worst [dict get $::limits rows $row] $pairs] point value margin
    return [list $point $value [format %.4f $margin]]
}

# Runs a script and returns its exit code and what it printed.
proc script {name args} {
    set code 0
    if {[catch {exec tclsh [file join [testhelpers::root] benches $name.tcl] {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $code $output]
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the lines of a document that start with text
proc lines_starting {path text} {
    return [lsearch -all -inline -glob [split [read_file $path] \n] "$text*"]
}

# reading values
test characterise-1.1 {the worst point of a max row and of a min row, the worse value last in the file} -body {
    set figures [gathered values_forward.csv]
    list [worst_of $figures delay_1mv] [worst_of $figures swing]
} -result {{ss_1v2_27 1.4 0.1000} {ss_1v2_27 21.0 1.0000}}

test characterise-1.2 {the worst point of a max row and of a min row, the worse value first in the file} -body {
    set figures [gathered values_reversed.csv]
    list [worst_of $figures delay_1mv] [worst_of $figures swing]
} -result {{tt_1v0_27 1.4 0.1000} {tt_1v0_27 21.0 1.0000}}

test characterise-1.3 {a row with both limits takes the nearer one, in both orders} -body {
    list [worst_of [gathered values_forward.csv] offset_systematic] [worst_of [gathered values_reversed.csv] offset_systematic]
} -result {{ss_1v2_27 -3.5 0.5000} {tt_1v0_27 -3.5 0.5000}}

test characterise-1.4 {a value on a limit holds and a value just past it fails, for max, min and both} -body {
    set figures [gathered values_past.csv]
    set verdicts {}
    foreach row {delay_1mv swing offset_systematic energy_1v2} {
        dict for {point values} [dict get $figures $row] {
            set margin [lindex [searchsizer::characterise::judge [dict get $limits rows $row] [lindex $values 0]] 0]
            lappend verdicts $row $point [expr {$margin < 0 ? "fails" : "holds"}]
        }
    }
    set verdicts
} -result {delay_1mv tt_1v0_27 holds delay_1mv ss_1v2_27 fails swing tt_1v0_27 holds swing ss_1v2_27 fails offset_systematic tt_1v0_27 fails offset_systematic ss_1v2_27 holds energy_1v2 ss_1v2_27 fails}

test characterise-1.5 {a point without a value of a row is an error naming the row and the point} -body {
    gathered values_missing.csv
} -returnCodes error -match glob -result {*values_missing.csv: no value of delay_1mv at ss_1v2_27}

test characterise-1.6 {a line with a field missing is an error naming the line} -body {
    gathered values_garbled.csv
} -returnCodes error -match glob -result {*values_garbled.csv: line 3: garbled line 'delay_1mv,ss_1v0_m40 temp=27.0 vdd=1.2,ns,schematic' (4 fields, not 5)}

test characterise-1.7 {a value that is not a number is an error naming the line} -body {
    gathered values_not_number.csv
} -returnCodes error -match glob -result {*values_not_number.csv: line 2: garbled line *(value '1.2ns' is not a number)}

test characterise-1.8 {an unclosed quote is an error naming the line} -body {
    searchsizer::characterise::read_values [case values_unclosed_quote.csv]
} -returnCodes error -match glob -result {*values_unclosed_quote.csv: line 2: garbled line *(an unclosed quote)}

test characterise-1.9 {a quoted place keeps its comma} -body {
    dict get [lindex [searchsizer::characterise::read_values [case values_quoted.csv]] 0] where
} -result {tt, sigma of 40 samples}

test characterise-1.10 {a missing file is an error} -body {
    searchsizer::characterise::read_values [case values_nowhere.csv]
} -returnCodes error -match glob -result {*values_nowhere.csv: file not found}

test characterise-1.11 {a value at a point outside the run's points is an error naming the line and the point} -body {
    gathered values_outside.csv
} -returnCodes error -match glob -result {*values_outside.csv: line 4: point ss_1v2_125 is not one of the run's points}

test characterise-1.12 {a place with a setting other than vdd and temp is an error naming the line} -body {
    gathered values_bad_place.csv
} -returnCodes error -match glob -result {*values_bad_place.csv: line 3: place 'ss_1v0_m40 temp=27.0 volts=1.2' has 'volts=1.2', not vdd=V or temp=T}

test characterise-1.13 {a file whose header is not signoff's is an error} -body {
    searchsizer::characterise::read_values [case values_header.csv]
} -returnCodes error -match glob -result {*values_header.csv: line 1: header 'row,place,value,unit,netlist', not 'row,where,value,unit,netlist'}

test characterise-1.14 {a row with a corners list holds only at those corners' points, and must have a value there} -body {
    gathered values_tt_point.csv {tt_1v2_27 {process tt vdd 1.2 temp 27}}
} -returnCodes error -match glob -result {*values_tt_point.csv: no value of delay_1mv_tt at tt_1v2_27}

test characterise-1.15 {the energy row holds at 1.2 V only, and the stretch row at tt is not held off its corner} -body {
    set figures [gathered values_forward.csv]
    list [dict keys [dict get $figures energy_1v2]] [dict exists $figures delay_1mv_tt]
} -result {ss_1v2_27 0}

test characterise-1.16 {point names in the form of the signoff corners} -body {
    list [searchsizer::characterise::point_name ss 1.05 -40] [searchsizer::characterise::point_name tt 1.2 27] \
        [searchsizer::characterise::point_name ff 1.00 125.0]
} -result {ss_1v05_m40 tt_1v2_27 ff_1v0_125}

# stands in for delay_1mv only, and keeps the rows and points it was asked for
proc stand_in {row point} {
    lappend ::asked $row $point
    if {$row eq "delay_1mv"} {
        return "no value: a stand-in"
    }
    return ""
}

test characterise-1.17 {a missing value takes what the command missing gives, asked only where a value is missing} -body {
    set asked {}
    set path [case values_missing.csv]
    set figures [searchsizer::characterise::gather $limits [searchsizer::characterise::read_values $path] \
        {delay offset energy} $two_points $path stand_in]
    list [dict get $figures delay_1mv] $asked
} -result {{tt_1v0_27 1.2 ss_1v2_27 {{no value: a stand-in}}} {delay_1mv ss_1v2_27}}

test characterise-1.18 {a missing value is an error where the command missing gives nothing} -body {
    set asked {}
    set path [case values_tt_point.csv]
    searchsizer::characterise::gather $limits [searchsizer::characterise::read_values $path] \
        {delay offset energy} {tt_1v2_27 {process tt vdd 1.2 temp 27}} $path stand_in
} -returnCodes error -match glob -result {*values_tt_point.csv: no value of delay_1mv_tt at tt_1v2_27}

# statistics against hand calculation: the samples 1, 2, 3, 4 and 10 mV have
# mean 4 and squared deviations 9, 4, 1, 0 and 36, so sigma is sqrt(50 / 4)
test characterise-2.1 {sigma about the mean with n - 1} -body {
    format %.12f [searchsizer::characterise::sigma {1 2 3 4 10}]
} -result [format %.12f [expr {sqrt(12.5)}]]

test characterise-2.2 {chi-square quantiles against printed tables} -body {
    lmap {p degrees} {0.025 4 0.975 4 0.025 39 0.975 39 0.025 99 0.975 99} {
        format %.3f [searchsizer::characterise::chi2_quantile $p $degrees]
    }
} -result {0.484 11.143 23.654 58.120 73.361 128.422}

# with the table's 0.4844 and 11.1433 for 4 degrees of freedom
test characterise-2.3 {the 95% interval of a sigma from five samples} -body {
    lmap bound [searchsizer::characterise::sigma_interval [expr {sqrt(12.5)}] 5] {format %.2f $bound}
} -result [list [format %.2f [expr {sqrt(12.5) * sqrt(4 / 11.1433)}]] [format %.2f [expr {sqrt(12.5) * sqrt(4 / 0.4844)}]]]

# With 4 degrees of freedom the chi-square distribution is 1 - exp(-x/2) (1 + x/2),
# and 5 samples pass 4 mV when x = 4 (4 / sigma)^2 = 5.12 is not exceeded.
test characterise-2.4 {the chance that five samples pass the sigma limit} -body {
    format %.6f [searchsizer::characterise::sigma_pass_chance [expr {sqrt(12.5)}] 4.0 5]
} -result [format %.6f [expr {1 - exp(-2.56) * 3.56}]]

# Phi(-2.2627) is 0.01183 in the table, so the share is 0.5 - 0.01183
test characterise-2.5 {the normal share inside -4 to 4 mV about a mean of 4 mV} -body {
    format %.4f [searchsizer::characterise::normal_share 4.0 [expr {sqrt(12.5)}] -4.0 4.0]
} -result 0.4882

# p = 0.95, n = 40, z = 1.96: centre 0.91056, half width 0.07561
test characterise-2.6 {Wilson's interval of 38 passes in 40} -body {
    lmap bound [searchsizer::characterise::share_interval 38 40] {format %.4f $bound}
} -result {0.8350 0.9862}

test characterise-2.7 {a sigma of one sample is an error} -body {
    searchsizer::characterise::sigma {1.0}
} -returnCodes error -result {1 samples, fewer than the two a sigma needs}

test characterise-2.8 {samples without spread are wholly inside or wholly outside, and always pass the sigma limit} -body {
    list [searchsizer::characterise::normal_share 2.0 0.0 -4.0 4.0] \
        [searchsizer::characterise::normal_share 50.0 0.0 -4.0 4.0] \
        [searchsizer::characterise::normal_share -50.0 0.0 -4.0 4.0] \
        [searchsizer::characterise::sigma_pass_chance 0.0 4.0 40]
} -result {1.0 0.0 0.0 1.0}

# the mismatch document
proc mc {runs {ci 5}} {
    set out [file join $::scratch montecarlo.md]
    set pending [file join $::scratch montecarlo_pending.txt]
    file delete $out $pending
    lassign [script montecarlo -limits $::locked_path -cell comparator_doubletail -view schematic -runs $runs \
        -ci-samples $ci -name "make mc VIEW=schematic TOPOLOGY=doubletail" -pending $pending -out $out] code output
    return [list $code $output $out $pending]
}

proc mc_copy {from} {
    set copy [file join $::scratch $from]
    file delete -force $copy $copy.command $copy.done
    file copy [case $from] $copy
    file copy [case $from.command] $copy.command
    file copy [case $from.done] $copy.done
    return $copy
}

test montecarlo-1.1 {mean, sigma, its interval and the nominal offset of the known samples} -body {
    lassign [mc [case mc_forward]] code output out
    list $code [lindex [lines_starting $out "| tt |"] 0]
} -result {0 {| tt | 5 | 4.000 | 3.536 | 2.12 to 10.16 | 3.536 | met | 0.2 | met |}}

# Wilson for 4 of 5: centre 0.66966, half width 0.29413
test montecarlo-1.2 {the yield against both limits, with the sample on the limit counted inside} -body {
    lassign [mc [case mc_forward]] code output out
    list $code [lindex [lines_starting $out "| tt |"] 1]
} -result {0 {| tt | 72.5% | 1 of 1 | 4 of 5 (80.0%) | 37.6% to 96.4% | 48.8% |}}

test montecarlo-1.3 {the worst samples by number, the largest last in seed order} -body {
    lassign [mc [case mc_forward]] code output out
    list $code [lindex [lines_starting $out "| tt |"] 2]
} -result {0 {| tt | 5* (10.0), 4* (4.0), 3* (3.0), 2* (2.0), 1* (1.0) | none |}}

test montecarlo-1.4 {the worst samples by number, the largest first in seed order} -body {
    lassign [mc [case mc_reversed]] code output out
    list $code [lindex [lines_starting $out "| tt |"] 2]
} -result {0 {| tt | 1* (10.0), 2* (4.0), 3* (3.0), 4* (2.0), 5* (1.0) | none |}}

test montecarlo-1.5 {only the samples after the first ones signoff runs are marked as later} -body {
    lassign [mc [case mc_forward] 3] code output out
    list $code [lindex [lines_starting $out "| tt |"] 2] [lsearch -all -inline -regexp [split [read_file $out] \n] {mV +1  [#+]$}]
} -result {0 {| tt | 5 (10.0), 4 (4.0), 3* (3.0), 2* (2.0), 1* (1.0) | none |} {{        1.0 to     1.5 mV    1  #} {        2.0 to     2.5 mV    1  #} {        3.0 to     3.5 mV    1  #} {        4.0 to     4.5 mV    1  +} {       10.0 to    10.5 mV    1  +}}}

test montecarlo-1.6 {a sigma and a nominal offset just past their limits are misses with pending rows} -body {
    lassign [mc [case mc_past]] code output out pending
    list $code [lindex [lines_starting $out "| tt |"] 0] [lmap line [split [string trim [read_file $pending]] \n] {lindex $line 0}]
} -result {0 {| tt | 5 | 0.000 | 4.000 | 2.40 to 11.49 | 4.000 | missed | 4.0001 | missed |} {grid:offset_sigma:tt grid:offset_systematic:tt}}

test montecarlo-1.7 {a missing sample fails, naming it} -body {
    set copy [mc_copy mc_forward]
    file delete -force [file join $copy spec offset tt_sample_3]
    lrange [mc $copy] 0 1
} -match glob -result {1 {montecarlo: */offset: no sample 3 at tt}}

test montecarlo-1.8 {a garbled offset line fails, naming the log and line} -body {
    set copy [mc_copy mc_forward]
    write_file [file join $copy spec offset tt_sample_2 run.log] "offset_mv = 2.3.1\ntrips_found = 2\n"
    lrange [mc $copy] 0 1
} -match glob -result {1 {montecarlo: */tt_sample_2/run.log: line 1: garbled figure 'offset_mv = 2.3.1'}}

test montecarlo-1.9 {a sigma that differs from signoff's fails} -body {
    set copy [mc_copy mc_forward]
    write_file [file join $copy spec offset tt_sample_5 run.log] "offset_mv = 11\ntrips_found = 2\n"
    lrange [mc $copy] 0 1
} -match glob -result {1 {montecarlo: */values.csv: signoff's sigma at tt is 3.5355339059327378 mV, the samples give * mV}}

test montecarlo-1.10 {a missing run folder fails} -body {
    lrange [mc [file join $scratch mc_nowhere]] 0 1
} -match glob -result {1 {montecarlo: */mc_nowhere.command: file not found}}

test montecarlo-1.11 {a run that did not end fails} -body {
    set copy [mc_copy mc_forward]
    file delete $copy.done
    lrange [mc $copy] 0 1
} -match glob -result {1 {montecarlo: */mc_forward: the run did not end (no */mc_forward.done)}}

test montecarlo-1.12 {a sample log without an offset fails} -body {
    set copy [mc_copy mc_forward]
    write_file [file join $copy spec offset tt_sample_4 run.log] "trips_found = 2\n"
    lrange [mc $copy] 0 1
} -match glob -result {1 {montecarlo: */tt_sample_4/run.log: no offset_mv}}

# a copy of mc_forward moved from tt to corner, its values.csv replaced by lines
proc mc_moved {corner values} {
    set copy [mc_copy mc_forward]
    foreach run [glob -directory [file join $copy spec offset] -tails *] {
        set moved [string map [list tt $corner] $run]
        if {$moved ne $run} {
            file rename [file join $copy spec offset $run] [file join $copy spec offset $moved]
        }
    }
    write_file [file join $copy spec values.csv] "row,where,value,unit,netlist\n[join $values \n]\n"
    return $copy
}

test montecarlo-1.13 {where the sigma row does not hold, signoff's missing sigma is left out and said so} -body {
    set copy [mc_moved ff_1v4_125 {offset_systematic,ff_1v4_125,0.2,mV,schematic}]
    lassign [mc $copy] code output out
    list $code [lindex [lines_starting $out "| ff_1v4_125 |"] 0] \
        [string match "*so the sigma at ff_1v4_125 is this script's alone.*" [read_file $out]]
} -result {0 {| ff_1v4_125 | 5 | 4.000 | 3.536 | 2.12 to 10.16 | 3.536 | - | 0.2 | met |} 1}

test montecarlo-1.14 {where the sigma row holds, a missing sigma of signoff fails} -body {
    set copy [mc_moved tt {offset_systematic,tt,0.2,mV,schematic}]
    lrange [mc $copy] 0 1
} -match glob -result {1 {montecarlo: */values.csv: no offset_sigma at tt}}

test montecarlo-1.15 {samples that all print the edge of the span have no spread and are said to be the edge} -body {
    set copy [mc_moved ss_1v0_125 {offset_systematic,ss_1v0_125,50.0,mV,schematic}]
    foreach k {1 2 3 4 5} {
        write_file [file join $copy spec offset ss_1v0_125_sample_$k run.log] "offset_mv = 50\ntrips_found = 0\n"
    }
    lassign [mc $copy] code output out
    list $code [lindex [lines_starting $out "| ss_1v0_125 |"] 0] \
        [string match "*At ss_1v0_125 most samples find no trip point*" [read_file $out]]
} -result {0 {| ss_1v0_125 | 5 | 50.000 | 0.000 | 0.00 to 0.00 | 0.000 | - | 50 | missed |} 1}

# The corner grid, written by the test: every row meets its limit at every
# point unless a test changes it. figures is a dict of row and point to the
# value that replaces the default, or omit to leave it out.
proc grid_run {name {figures {}} {leave_out {}}} {
    set folder [file join $::scratch $name]
    file delete -force $folder $folder.command $folder.done
    set corners {tt tt ss ss_1v0_m40 ff ff_1v4_m40 sf sf_1v0_m40 fs fs_1v0_m40}
    set defaults {delay_1mv 1.0 offset_systematic 0.1 noise_rms 0.5 idd_stopped 0.2 kickback 3.0}
    foreach {process corner} $corners {
        foreach temp {-40 27 125} {
            foreach vdd {1.0 1.2 1.4} {
                set point [searchsizer::characterise::point_name $process $vdd $temp]
                if {$point in $leave_out} continue
                set rows $defaults
                if {$vdd == 1.2} {
                    dict set rows energy_1v2 200.0
                }
                if {$point eq "tt_1v2_27"} {
                    dict set rows delay_1mv_tt 0.7
                }
                set lines [list "row,where,value,unit,netlist"]
                dict for {row value} $rows {
                    if {[dict exists $figures $row $point]} {
                        set value [dict get $figures $row $point]
                    }
                    if {$value eq "omit"} continue
                    lappend lines "$row,$corner temp=$temp.0 vdd=$vdd,$value,u,schematic"
                }
                write_file [file join $folder $corner+$vdd+$temp spec values.csv] "[join $lines \n]\n"
            }
        }
    }
    write_file $folder.command "signoff sim build/study/doubletail/comparator.toml delay --schematic --corner CORNER\
        --at vdd=V --at temp=T --samples 0 -j 1 --out $folder/CORNER+V+T, one a point at commit abc1234\n"
    write_file $folder.done ""
    return $folder
}

proc corners {grid args} {
    set out [file join $::scratch corners.md]
    set pending [file join $::scratch corners_pending.txt]
    set plot [file join $::scratch corners_delay.gp]
    file delete $out $pending $plot
    lassign [script corners -limits $::locked_path -cell comparator_doubletail -view schematic -grid $grid \
        -name "make corners VIEW=schematic TOPOLOGY=doubletail" -source "make corners VIEW=schematic TOPOLOGY=doubletail" -plot $plot -pending $pending -out $out {*}$args] code output
    return [list $code $output $out $pending $plot]
}

proc row_line {out row} {
    return [lindex [lines_starting $out "| $row |"] 0]
}

# the lines of one section of a document that start with text
proc section_starting {path heading text} {
    set lines [split [read_file $path] \n]
    set start [lsearch -exact $lines "## $heading"]
    if {$start < 0} {
        return -code error "no section $heading"
    }
    set found {}
    foreach line [lrange $lines $start+1 end] {
        if {[string match "## *" $line]} break
        if {[string match "$text*" $line]} {
            lappend found $line
        }
    }
    return $found
}

proc pending_keys {pending} {
    return [lmap line [split [string trim [read_file $pending]] \n] {lindex $line 0}]
}

test grid-1.1 {a grid that meets every row has no miss and no pending row} -body {
    lassign [corners [grid_run all_met]] code output out pending
    list $code [row_line $out delay_1mv] [lines_starting $out "Every row holds"] [string trim [read_file $pending]]
} -result {0 {| delay_1mv | binding | at most 1.5 | ns | tt_1v0_m40 | 1 | 0.5 | 0 of 45 |} {{Every row holds at every point of the grid.}} {}}

test grid-1.2 {the worst point of a max row, the worse value at the first point and at the last} -body {
    lassign [corners [grid_run first {delay_1mv {tt_1v0_m40 1.3 fs_1v4_125 1.2}}]] code - out
    set first [row_line $out delay_1mv]
    lassign [corners [grid_run last {delay_1mv {tt_1v0_m40 1.2 fs_1v4_125 1.3}}]] code - out
    list $first [row_line $out delay_1mv]
} -result {{| delay_1mv | binding | at most 1.5 | ns | tt_1v0_m40 | 1.3 | 0.2 | 0 of 45 |} {| delay_1mv | binding | at most 1.5 | ns | fs_1v4_125 | 1.3 | 0.2 | 0 of 45 |}}

test grid-1.3 {the worst point of a row with both limits, the low side first and the high side first} -body {
    lassign [corners [grid_run low {offset_systematic {tt_1v0_m40 -3.9 fs_1v4_125 3.8}}]] code - out
    set low [row_line $out offset_systematic]
    lassign [corners [grid_run high {offset_systematic {tt_1v0_m40 -3.8 fs_1v4_125 3.9}}]] code - out
    list $low [row_line $out offset_systematic]
} -result {{| offset_systematic | binding | at least -4.0, at most 4.0 | mV | tt_1v0_m40 | -3.9 | 0.1 | 0 of 45 |} {| offset_systematic | binding | at least -4.0, at most 4.0 | mV | fs_1v4_125 | 3.9 | 0.1 | 0 of 45 |}}

test grid-1.4 {a delay just past the limit is a miss in the table, in the list and in the pending rows} -body {
    lassign [corners [grid_run past {delay_1mv {ss_1v2_27 1.5001 ff_1v0_m40 1.5}}]] code output out pending
    list $code [row_line $out delay_1mv] [lindex [lines_starting $out "| ss |"] 0] [lindex [lines_starting $out "| ff |"] 0] \
        [lines_starting $out "| delay_1mv | ss"] [split [string trim [read_file $pending]] \n]
} -result {0 {| delay_1mv | binding | at most 1.5 | ns | ss_1v2_27 | 1.5 | -0.0001 | 1 of 45 |} {| ss | 1.00 | 1.00 | 1.00 | 1.00 | **1.50** | 1.00 | 1.00 | 1.00 | 1.00 |} {| ff | 1.50 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |} {{| delay_1mv | ss_1v2_27 (1.5 ns) |}} {{grid:delay_1mv:ss_1v2_27                1.5 ns, at most 1.5 (make corners VIEW=schematic TOPOLOGY=doubletail at commit abc1234)}}}

test grid-1.4.1 {a delay at the half period is named as no decision in the list and in the pending row} -body {
    lassign [corners [grid_run stalled {delay_1mv {ss_1v0_m40 5.0}}]] code output out pending
    list $code [lines_starting $out "| delay_1mv | ss"] [split [string trim [read_file $pending]] \n]
} -result {0 {{| delay_1mv | ss_1v0_m40 (no decision within the 5 ns half period) |}} {{grid:delay_1mv:ss_1v0_m40               no decision within the 5 ns half period, at most 1.5 (make corners VIEW=schematic TOPOLOGY=doubletail at commit abc1234)}}}

test grid-1.5 {a row missed at every point gets one pending row} -body {
    set figures {}
    foreach process {tt ss ff sf fs} {
        foreach temp {-40 27 125} {
            foreach vdd {1.0 1.2 1.4} {
                dict set figures kickback [searchsizer::characterise::point_name $process $vdd $temp] 12.0
            }
        }
    }
    lassign [corners [grid_run kickback $figures]] code output out pending
    list $code [pending_keys $pending] [lines_starting $out "| kickback | all"]
} -result {0 grid:kickback:* {{| kickback | all 45 points (12 to 12 mV) |}}}

test grid-1.6 {a point without a run fails, naming the point} -body {
    lrange [corners [grid_run missing {} fs_1v2_125]] 0 1
} -match glob -result {1 {corners: */missing: no run at fs_1v2_125}}

test grid-1.7 {a garbled line in one point's values fails, naming the file and line} -body {
    set grid [grid_run garbled]
    write_file [file join $grid sf_1v0_m40+1.4+27 spec values.csv] "row,where,value,unit,netlist\ndelay_1mv,sf_1v0_m40 temp=27.0 vdd=1.4\n"
    lrange [corners $grid] 0 1
} -match glob -result {1 {corners: */sf_1v0_m40+1.4+27/spec/values.csv: line 2: garbled line *}}

test grid-1.8 {a missing grid fails} -body {
    lrange [corners [file join $scratch grid_nowhere]] 0 1
} -match glob -result {1 {corners: */grid_nowhere: no grid run}}

test grid-1.9 {a point whose run lacks the energy row fails, naming the point} -body {
    lrange [corners [grid_run energy {energy_1v2 {ff_1v2_125 omit}}]] 0 1
} -match glob -result {1 {corners: */energy: no value of energy_1v2 at ff_1v2_125}}

test grid-1.10 {a run whose values are of another point fails} -body {
    set grid [grid_run swapped]
    write_file [file join $grid tt+1.0+27 spec values.csv] "row,where,value,unit,netlist\ndelay_1mv,tt temp=27.0 vdd=1.4,1.0,ns,schematic\n"
    lrange [corners $grid] 0 1
} -match glob -result {1 {corners: */tt+1.0+27/spec/values.csv: line 2: a value at tt_1v4_27 in the run of tt_1v0_27}}

test grid-1.11 {points with less margin than the worst signoff corner are named worst first, in both grid orders} -body {
    lassign [corners [grid_run beyond {noise_rms {ss_1v0_m40 0.8 ff_1v0_125 0.9 sf_1v2_27 0.95}
        idd_stopped {tt_1v0_m40 0.95 fs_1v4_27 0.9}}]] code output out
    list $code [section_starting $out "Points beyond the signoff corners" "| noise_rms |"] \
        [section_starting $out "Points beyond the signoff corners" "| idd_stopped |"]
} -result {0 {{| noise_rms | ss_1v0_m40 | 0.8 mV | sf_1v2_27 (0.95), ff_1v0_125 (0.9) |}} {{| idd_stopped | tt_1v2_27 | 0.2 uA | tt_1v0_m40 (0.95), fs_1v4_27 (0.9) |}}}

test grid-1.12 {a row whose worst point is a signoff corner is not listed} -body {
    lassign [corners [grid_run corner_worst {idd_stopped {tt_1v2_27 0.9 ff_1v0_125 0.8}}]] code output out
    list $code [section_starting $out "Points beyond the signoff corners" "| idd_stopped |"] \
        [section_starting $out "Points beyond the signoff corners" "At every row"]
} -result {0 {} {{At every row, the worst point of the grid is a signoff corner.}}}

test grid-1.13 {the energy row's signoff corners are the nine corners at 1.2 V} -body {
    lassign [corners [grid_run energy_beyond {energy_1v2 {ss_1v2_m40 250.0 ss_1v2_27 260.0}}]] code output out
    list $code [section_starting $out "Points beyond the signoff corners" "| energy_1v2 |"]
} -result {0 {{| energy_1v2 | ss_1v2_m40 | 250 fJ | ss_1v2_27 (260) |}}}

# The shmoo, its logs written by the test. delays is a dict of point to the
# four case delays, steady before idle; a point not given decides in 1 ns.
proc shmoo_run {name delays {leave_out {}}} {
    set folder [file join $::scratch $name]
    file delete -force $folder $folder.command $folder.done
    set corners {tt tt ss ss_1v0_m40 ff ff_1v4_m40 sf sf_1v0_m40 fs fs_1v0_m40}
    foreach {process corner} $corners {
        foreach temp {-40 27 125} {
            foreach vdd {1.0 1.1 1.2 1.3 1.4} {
                set point [searchsizer::characterise::point_name $process $vdd $temp]
                if {$point in $leave_out} continue
                set cases {1.0 1.0 1.0 1.0}
                if {[dict exists $delays $point]} {
                    set cases [dict get $delays $point]
                }
                set lines [list "inhigh [expr {$vdd / 2 + 0.0005}]" "inlow [expr {$vdd / 2 - 0.0005}]"]
                foreach case {steady_positive steady_negative idle_positive idle_negative} delay $cases {
                    set resolved [expr {$delay < 5.0 ? 1 : 0}]
                    lappend lines "case $case" "delay_ns = $delay" "resolved = $resolved"
                }
                write_file [file join $folder spec delay ${corner}_temp_$temp.0_vdd_$vdd run.log] "[join $lines \n]\n"
            }
        }
    }
    write_file $folder.command "signoff sim build/study/doubletail/comparator.toml delay --schematic at commit abc1234\n"
    write_file $folder.done ""
    return $folder
}

proc lowest_line {out process temp} {
    return [lindex [lines_starting $out "| $process | $temp |"] 0]
}

test grid-2.1 {the lowest supply skips a passing supply below a failing one, steady and after the stop apart} -body {
    set shmoo [shmoo_run holes {
        tt_1v0_m40 {2.0 2.0 2.0 2.0} tt_1v1_m40 {1.4 1.4 2.0 2.0} tt_1v2_m40 {1.6 1.4 1.4 1.4}
        ss_1v4_125 {1.0 1.0 5.0 1.0}}]
    lassign [corners [grid_run for_shmoo] -shmoo $shmoo -supplies 1.0,1.1,1.2,1.3,1.4] code output out
    list $code [lowest_line $out tt -40] [lowest_line $out ss 125] [lowest_line $out ff 27]
} -result {0 {| tt | -40 | 1.3 | 1.2 |} {| ss | 125 | 1.0 | above 1.4 |} {| ff | 27 | 1.0 | 1.0 |}}

test grid-2.2 {a shmoo cell shows pass or fail with the worse delay, and none for no decision} -body {
    set shmoo [shmoo_run cells {ss_1v4_125 {1.0 1.0 5.0 1.0} sf_1v2_125 {1.2 1.5001 1.0 1.0}}]
    lassign [corners [grid_run for_shmoo] -shmoo $shmoo -supplies 1.0,1.1,1.2,1.3,1.4] code output out
    set lines [split [read_file $out] \n]
    set start [lsearch $lines "### 125 C"]
    list $code [lsearch -inline [lrange $lines $start end] "| ss |*"] [lsearch -inline [lrange $lines $start end] "| sf |*"]
} -result {0 {| ss | pass 1.00 | pass 1.00 | pass 1.00 | pass 1.00 | fail none |} {| sf | pass 1.00 | pass 1.00 | fail 1.50 | pass 1.00 | pass 1.00 |}}

test grid-2.3 {a shmoo point without a run fails, naming the point} -body {
    set shmoo [shmoo_run gap {} sf_1v3_m40]
    lrange [corners [grid_run for_shmoo] -shmoo $shmoo -supplies 1.0,1.1,1.2,1.3,1.4] 0 1
} -match glob -result {1 {corners: */gap/spec/delay: no run at sf_1v3_m40}}

test grid-2.4 {a shmoo log without a case fails, naming the log} -body {
    set shmoo [shmoo_run cut {}]
    write_file [file join $shmoo spec delay fs_1v0_m40_temp_27.0_vdd_1.2 run.log] "inhigh 0.6005\ninlow 0.5995\ncase steady_positive\ndelay_ns = 1.0\nresolved = 1\n"
    lrange [corners [grid_run for_shmoo] -shmoo $shmoo -supplies 1.0,1.1,1.2,1.3,1.4] 0 1
} -match glob -result {1 {corners: */fs_1v0_m40_temp_27.0_vdd_1.2/run.log: no case steady_negative}}

test grid-2.5 {the plot script carries the shmoo's delays, with no decision left out} -body {
    set shmoo [shmoo_run plot {ss_1v4_125 {1.0 1.0 5.0 1.0} ss_1v0_125 {2.5 2.25 2.0 2.0}}]
    lassign [corners [grid_run for_shmoo] -shmoo $shmoo -supplies 1.0,1.1,1.2,1.3,1.4] code output out pending plot
    set lines [split [read_file $plot] \n]
    set start [lsearch $lines {$delay_125 << EOD}]
    list $code [lrange $lines $start+1 $start+7]
} -result {0 {{# supply tt ss ff sf fs} {1.0 1.0000 2.5000 1.0000 1.0000 1.0000} {1.1 1.0000 1.0000 1.0000 1.0000 1.0000} {1.2 1.0000 1.0000 1.0000 1.0000 1.0000} {1.3 1.0000 1.0000 1.0000 1.0000 1.0000} {1.4 1.0000 NaN 1.0000 1.0000 1.0000} EOD}}

test grid-2.6 {the shmoo is compared with the grid at their common points, in ps} -body {
    set shmoo [shmoo_run compared {fs_1v4_125 {1.0 1.0 1.0 1.0025}}]
    lassign [corners [grid_run for_shmoo] -shmoo $shmoo -supplies 1.0,1.1,1.2,1.3,1.4] code output out
    list $code [lines_starting $out "At the "]
} -result {0 {{At the 45 points that the shmoo shares with the grid, its delays differ from the grid's by 2.5 ps at most.}}}

# The log of the noise bench at a point of a grid run, written by the test in
# the folder where signoff sim keeps it. A point is given by its name.
proc noise_log {grid point text} {
    regexp {^([a-z]+)_([0-9])v([0-9])_(m?)([0-9]+)$} $point -> process units tenths minus degrees
    set corner [dict get {tt tt ss ss_1v0_m40 ff ff_1v4_m40 sf sf_1v0_m40 fs fs_1v0_m40} $process]
    set vdd $units.$tenths
    set temp [expr {$minus eq "" ? $degrees : -$degrees}]
    write_file [file join $grid $corner+$vdd+$temp spec noise ${corner}_temp_$temp.0_vdd_$vdd command.log] $text
}

set no_trip "noise: the offset ramps found no trip point (offset -50 mV, 0.0 trip points)"
set no_fit "noise: the decisions after the preset above do not fit a sigma (step): above -1.7 mV 20/20"

test grid-3.1 {a noise log that ends with the bench's error is no value with its reason, in the tables and a pending row} -body {
    set grid [grid_run no_trip {noise_rms {ss_1v0_m40 omit}}]
    noise_log $grid ss_1v0_m40 "pass 1: centres 0 and 0 mV\n$no_trip\n\n"
    lassign [corners $grid] code output out pending
    list $code [row_line $out noise_rms] [section_starting $out "Points missed" "| noise_rms |"] \
        [split [string trim [read_file $pending]] \n]
} -result {0 {| noise_rms | binding | at most 1.0 | mV | ss_1v0_m40 | no value: the offset ramps found no trip point (offset -50 mV, 0.0 trip points) | missed | 1 of 45 |} {{| noise_rms | ss_1v0_m40 (no value: the offset ramps found no trip point (offset -50 mV, 0.0 trip points)) |}} {{grid:noise_rms:ss_1v0_m40               no value: the offset ramps found no trip point (offset -50 mV, 0.0 trip points), at most 1.0 (make corners VIEW=schematic TOPOLOGY=doubletail at commit abc1234)}}}

test grid-3.2 {a document with a failed measure says that it is a miss, and one without keeps its sentences} -body {
    set grid [grid_run no_fit {noise_rms {tt_1v0_27 omit}}]
    noise_log $grid tt_1v0_27 "$no_fit\n"
    lassign [corners $grid] code output out
    set failed [list [lines_starting $out "At some points"] [lines_starting $out "signoff sim exits"]]
    lassign [corners [grid_run none_failed]] - - out
    list $code {*}$failed [lines_starting $out "At some points"] [lines_starting $out "signoff sim exits"]
} -result {0 {{At some points the noise bench stopped with an error of its own and gave no figure. Such a point is a miss of the row, as signoff takes a row that was not measured, and it is worse than any figure. The tables give it as no value, followed by the reason from the last line of the bench's log.}} {{signoff sim exits 1 where a row misses. The script fails on any point without a figure, except where the log of the noise bench ends with the bench's own error, which the tables give as no value.}} {} {{signoff sim exits 1 where a row misses, and the script fails on any point without a figure.}}}

test grid-3.3 {a point without a noise value and without a run or a log of the bench fails, naming the point} -body {
    set grid [grid_run no_run {noise_rms {sf_1v2_125 omit}}]
    set first [lrange [corners $grid] 0 1]
    file mkdir [file join $grid sf_1v0_m40+1.2+125 spec noise sf_1v0_m40_temp_125.0_vdd_1.2]
    list $first [lrange [corners $grid] 0 1]
} -match glob -result {{1 {corners: */no_run/sf_1v0_m40+1.2+125/spec/noise: no value of noise_rms at sf_1v2_125, and 0 runs of the noise bench, not one}} {1 {corners: */sf_1v0_m40_temp_125.0_vdd_1.2/command.log: no value of noise_rms at sf_1v2_125, and no log of the noise bench}}}

test grid-3.4 {a point without a noise value whose log ends with an error trace or is empty fails, naming the log} -body {
    set grid [grid_run trace {noise_rms {ff_1v4_125 omit}}]
    noise_log $grid ff_1v4_125 "$no_trip\n    while executing\n\"::noisebench::main\"\n"
    set traced [lrange [corners $grid] 0 1]
    noise_log $grid ff_1v4_125 ""
    list $traced [lrange [corners $grid] 0 1]
} -match glob -result {{1 {corners: */ff_1v4_m40_temp_125.0_vdd_1.4/command.log: no value of noise_rms at ff_1v4_125, and the log does not end with an error line of the noise bench}} {1 {corners: */ff_1v4_m40_temp_125.0_vdd_1.4/command.log: no value of noise_rms at ff_1v4_125, and the log does not end with an error line of the noise bench}}}

test grid-3.5 {a noise log at another point's run fails} -body {
    set grid [grid_run elsewhere {noise_rms {tt_1v4_27 omit}}]
    write_file [file join $grid tt+1.4+27 spec noise tt_temp_27.0_vdd_1.2 command.log] "$no_trip\n"
    lrange [corners $grid] 0 1
} -match glob -result {1 {corners: */tt+1.4+27/spec/noise: no value of noise_rms at tt_1v4_27, and the run tt_temp_27.0_vdd_1.2 of the noise bench is not at tt_1v4_27}}

test grid-3.6 {a failed measure is the worst point against a real miss, the failed point first in the grid and last} -body {
    set grid [grid_run failed_first {noise_rms {tt_1v0_m40 omit fs_1v4_27 1.2}}]
    noise_log $grid tt_1v0_m40 "$no_trip\n"
    lassign [corners $grid] code - out
    set first [list $code [row_line $out noise_rms] [section_starting $out "Points missed" "| noise_rms |"] \
        [section_starting $out "Points beyond the signoff corners" "| noise_rms |"]]
    set grid [grid_run failed_last {noise_rms {tt_1v0_m40 1.2 fs_1v4_27 omit}}]
    noise_log $grid fs_1v4_27 "$no_fit\n"
    lassign [corners $grid] code - out
    concat $first [list $code [row_line $out noise_rms] [section_starting $out "Points missed" "| noise_rms |"] \
        [section_starting $out "Points beyond the signoff corners" "| noise_rms |"]]
} -result {0 {| noise_rms | binding | at most 1.0 | mV | tt_1v0_m40 | no value: the offset ramps found no trip point (offset -50 mV, 0.0 trip points) | missed | 2 of 45 |} {{| noise_rms | tt_1v0_m40 (no value: the offset ramps found no trip point (offset -50 mV, 0.0 trip points)), fs_1v4_27 (1.2 mV) |}} {{| noise_rms | tt_1v2_27 | 0.5 mV | tt_1v0_m40 (no value: the offset ramps found no trip point (offset -50 mV, 0.0 trip points)), fs_1v4_27 (1.2) |}} 0 {| noise_rms | binding | at most 1.0 | mV | fs_1v4_27 | no value: the decisions after the preset above do not fit a sigma (step): above -1.7 mV 20/20 | missed | 2 of 45 |} {{| noise_rms | tt_1v0_m40 (1.2 mV), fs_1v4_27 (no value: the decisions after the preset above do not fit a sigma (step): above -1.7 mV 20/20) |}} {{| noise_rms | tt_1v2_27 | 0.5 mV | fs_1v4_27 (no value: the decisions after the preset above do not fit a sigma (step): above -1.7 mV 20/20), tt_1v0_m40 (1.2) |}}}

test grid-3.7 {of two failed measures the first in the grid is the worst, and one at a signoff corner leaves none beyond it} -body {
    set grid [grid_run two_failed {noise_rms {ss_1v2_27 omit fs_1v0_m40 omit tt_1v0_125 1.3}}]
    noise_log $grid ss_1v2_27 "$no_fit\n"
    noise_log $grid fs_1v0_m40 "$no_trip\n"
    lassign [corners $grid] code - out pending
    list $code [row_line $out noise_rms] [section_starting $out "Points beyond the signoff corners" "| noise_rms |"] \
        [pending_keys $pending]
} -result {0 {| noise_rms | binding | at most 1.0 | mV | ss_1v2_27 | no value: the decisions after the preset above do not fit a sigma (step): above -1.7 mV 20/20 | missed | 3 of 45 |} {} {grid:noise_rms:tt_1v0_125 grid:noise_rms:ss_1v2_27 grid:noise_rms:fs_1v0_m40}}

test grid-3.8 {a row missed at every point, one of them a failed measure, gets a pending row for each point} -body {
    set figures {}
    foreach process {tt ss ff sf fs} {
        foreach temp {-40 27 125} {
            foreach vdd {1.0 1.2 1.4} {
                dict set figures noise_rms [searchsizer::characterise::point_name $process $vdd $temp] 1.1
            }
        }
    }
    dict set figures noise_rms sf_1v4_m40 omit
    set grid [grid_run noise_everywhere $figures]
    noise_log $grid sf_1v4_m40 "$no_trip\n"
    lassign [corners $grid] code - out pending
    list $code [llength [pending_keys $pending]] [lindex [pending_keys $pending] 29] \
        [llength [lines_starting $out "| noise_rms | all"]]
} -result {0 45 grid:noise_rms:sf_1v4_m40 0}

# The crossing run, written by the test. delays is a dict of corner to the
# four case delays; a corner not given decides in 1 ns.
proc crossing_run {name delays {leave_out {}}} {
    set folder [file join $::scratch $name]
    file delete -force $folder $folder.command $folder.done
    set corners {ss_1v0_m40 1.0 ff_1v4_125 1.4 ss_1v0_m40_rc_high 1.0 ss_1v0_m40_rc_low 1.0 ff_1v0_125 1.0
        fs_1v0_125 1.0 ss_1v4_m40 1.4 sf_1v4_m40 1.4 ff_1v4_125_rc_high 1.4 ff_1v4_125_rc_low 1.4}
    set values [list "row,where,value,unit,netlist"]
    foreach {corner vdd} $corners {
        if {$corner in $leave_out} continue
        set cases {1.0 1.0 1.0 1.0}
        if {[dict exists $delays $corner]} {
            set cases [dict get $delays $corner]
        }
        set lines [list "inhigh [expr {$vdd / 2 + 0.0005}]" "inlow [expr {$vdd / 2 - 0.0005}]"]
        foreach case {steady_positive steady_negative idle_positive idle_negative} delay $cases {
            set resolved [expr {$delay < 5.0 ? 1 : 0}]
            lappend lines "case $case" "delay_ns = $delay" "resolved = $resolved"
        }
        write_file [file join $folder spec delay $corner run.log] "[join $lines \n]\n"
        lappend values "delay_1mv,$corner,[tcl::mathfunc::max {*}$cases],ns,schematic"
    }
    write_file [file join $folder spec values.csv] "[join $values \n]\n"
    write_file $folder.command "signoff sim build/characterise/schematic_doubletail/crossings.toml delay --schematic at commit abc1234\n"
    write_file $folder.done ""
    return $folder
}

proc crossings {run {crossings_file ""}} {
    if {$crossings_file eq ""} {
        set crossings_file [file join [testhelpers::root] benches crossings.toml]
    }
    set out [file join $::scratch crossings.md]
    set pending [file join $::scratch crossings_pending.txt]
    file delete $out $pending
    lassign [script crossings -limits $::locked_path -crossings $crossings_file -cell comparator_doubletail \
        -view schematic -run $run -name "make crossings VIEW=schematic TOPOLOGY=doubletail" -pending $pending \
        -out $out] code output
    return [list $code $output $out $pending]
}

test crossings-1.1 {crossings that meet the row, and passive corners that read the same as their signoff corner} -body {
    lassign [crossings [crossing_run met {}]] code output out pending
    list $code [lines_starting $out "| ss_1v4_m40 |"] [string range [lindex [lines_starting $out "ss_1v0_m40_rc_high"] 0] 0 60] \
        [string trim [read_file $pending]]
} -result {0 {{| ss_1v4_m40 | ss | 1.4 | -40 | nominal | 1.00 | 1.00 | met |}} {ss_1v0_m40_rc_high gives the same delays as ss_1v0_m40, ss_1v} {}}

test crossings-1.2 {a delay just past the limit is missed with its pending row, one on the limit is met} -body {
    lassign [crossings [crossing_run past {ss_1v4_m40 {1.2 1.2 1.5001 1.3} sf_1v4_m40 {1.5 1.2 1.2 1.2}}]] code output out pending
    list $code [lines_starting $out "| ss_1v4_m40 |"] [lines_starting $out "| sf_1v4_m40 |"] [pending_keys $pending]
} -result {0 {{| ss_1v4_m40 | ss | 1.4 | -40 | nominal | 1.20 | 1.50 | missed, 1.50 ns |}} {{| sf_1v4_m40 | sf | 1.4 | -40 | nominal | 1.50 | 1.20 | met |}} grid:delay_1mv:ss_1v4_m40}

test crossings-1.3 {a passive corner that moves the delay is reported as differing, and no decision as none} -body {
    lassign [crossings [crossing_run differs {ss_1v0_m40_rc_high {5.0 5.0 5.0 5.0} ff_1v4_125_rc_low {1.1 1.0 1.0 1.0}}]] code output out pending
    list $code [lines_starting $out "| ss_1v0_m40_rc_high |"] [string trim [read_file $pending]] [regexp {ss_1v0_m40_rc_high differs from ss_1v0_m40, ss_1v0_m40_rc_low gives the same delays as ss_1v0_m40, ff_1v4_125_rc_high gives the same delays as ff_1v4_125, ff_1v4_125_rc_low differs from ff_1v4_125\.} [read_file $out]]
} -result {0 {{| ss_1v0_m40_rc_high | ss | 1.0 | -40 | high | none | none | missed, 5.00 ns |}} {grid:delay_1mv:ss_1v0_m40_rc_high       no decision within the 5 ns half period at the crossing, at most 1.5 (make crossings VIEW=schematic TOPOLOGY=doubletail at commit abc1234)} 1}

test crossings-1.4 {a corner without its run fails, naming the log} -body {
    lrange [crossings [crossing_run gap {} fs_1v0_125]] 0 1
} -match glob -result {1 {crossings: */values.csv: no value of delay_1mv at fs_1v0_125}}

test crossings-1.5 {a corner whose log is cut fails, naming the log} -body {
    set run [crossing_run cut {}]
    write_file [file join $run spec delay ff_1v0_125 run.log] "inhigh 0.5005\ninlow 0.4995\ncase steady_positive\n"
    lrange [crossings $run] 0 1
} -match glob -result {1 {crossings: */ff_1v0_125/run.log: no delay_ns in case steady_positive}}

test crossings-1.6 {a crossing corner named as a signoff corner fails} -body {
    lrange [crossings [crossing_run met {}] [case crossings_clash.toml]] 0 1
} -match glob -result {1 {crossings: */crossings_clash.toml: corner ss_1v0_m40 is a corner of the limits file too}}

test crossings-1.7 {a missing file of crossings fails} -body {
    lrange [crossings [crossing_run met {}] [case crossings_nowhere.toml]] 0 1
} -match glob -result {1 {crossings: spec: */crossings_nowhere.toml: file not found}}

test crossings-1.8 {an extraction's wire runs are tabulated, and a miss with the wires high gets its pending row} -body {
    set run [crossing_run met {}]
    set others {ss_1v0_m40_rc_high ss_1v0_m40_rc_low ff_1v0_125 fs_1v0_125 ss_1v4_m40 sf_1v4_m40 ff_1v4_125_rc_high
        ff_1v4_125_rc_low}
    set high [crossing_run wires_high {ff_1v4_125 {1.2 1.5001 1.3 1.3}} $others]
    set low [crossing_run wires_low {} $others]
    set out [file join $scratch crossings.md]
    set pending [file join $scratch crossings_pending.txt]
    lassign [script crossings -limits $locked_path -cell comparator_doubletail -view extracted -run $run \
        -wires $high,$low -factors 1.19,0.81 -name "make crossings VIEW=extracted" -pending $pending -out $out] code output
    list $code [lines_starting $out "| ff_1v4_125 | "] [pending_keys $pending]
} -result {0 {{| ff_1v4_125 | ff | 1.4 | 125 | nominal | 1.00 | 1.00 | met |} {| ff_1v4_125 | high | 1.19 | 1.50 | 1.30 | missed, 1.50 ns |} {| ff_1v4_125 | low | 0.81 | 1.00 | 1.00 | met |}} grid:delay_1mv:ff_1v4_125_wires_high}

test crossings-1.9 {an extracted view without its wire runs is refused} -body {
    lrange [script crossings -limits $locked_path -cell comparator_doubletail -view extracted \
        -run [crossing_run met {}] -name x -pending [file join $scratch p.txt] -out [file join $scratch c.md]] 0 1
} -result {2 {crossings: an extracted view needs -wires HIGH,LOW and -factors F,F, and a schematic neither}}

# scaling the wires of an extraction
proc scale {file factor} {
    set out [file join $::scratch scaled.spice]
    file delete $out
    lassign [script scale_wires -in [case $file] -factor $factor -out $out] code output
    set text [expr {[file exists $out] ? [read_file $out] : ""}]
    return [list $code $output $text]
}

test scale_wires-1.1 {every capacitor is scaled and every other line kept} -body {
    lassign [scale extracted_small.spice 1.19] code output text
    list $code [lrange [split $text \n] 1 end]
} -result [list 0 [list {* comparator_small, written in the form of a Magic extraction} \
    {.subckt comparator_small clk inp outp vdd vss} \
    {X0 outp inp vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.5} \
    {X1 outp clk vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.35} \
    "Cw0 clk inp [format %.6g [expr {2.3042e-16 * 1.19}]]" "Cw1 outp vss [format %.6g [expr {1e-15 * 1.19}]]" \
    {.ends comparator_small} {}]]

test scale_wires-1.2 {the first line says what wrote the copy and with which factor} -body {
    lassign [scale extracted_small.spice 0.81] code output text
    list $code [string match "* generated by benches/scale_wires.tcl from */extracted_small.spice, every wire capacitor times 0.81" \
        [lindex [split $text \n] 0]]
} -result {0 1}

test scale_wires-1.3 {a netlist without capacitors fails} -body {
    lrange [scale extracted_no_caps.spice 1.19] 0 1
} -match glob -result {1 {scale_wires: */extracted_no_caps.spice: no capacitor to scale}}

test scale_wires-1.4 {a capacitor value with a unit suffix fails, naming the line} -body {
    lrange [scale extracted_cap_suffix.spice 1.19] 0 1
} -match glob -result {1 {scale_wires: */extracted_cap_suffix.spice: line 3: capacitor 'Cw0 clk inp 0.23f' is not NAME NET NET FARADS}}

test scale_wires-1.5 {a missing netlist fails} -body {
    lrange [scale extracted_nowhere.spice 1.19] 0 1
} -match glob -result {1 {scale_wires: */extracted_nowhere.spice: file not found}}

test scale_wires-1.6 {a factor that is not a positive number is refused} -body {
    list [lindex [scale extracted_small.spice 0] 0] [lindex [scale extracted_small.spice high] 0]
} -result {2 2}

# the options shared by the tabulating scripts
test options-1.1 {a required option left out is refused with the usage, naming the option} -body {
    lassign [script scale_wires -in [case extracted_small.spice] -factor 1.19] code output
    list $code [lindex [split $output \n] 0] [string match "usage: tclsh benches/scale_wires.tcl *" [lindex [split $output \n] 1]]
} -result {2 {scale_wires: -out is missing} 1}

test options-1.2 {an argument left over is refused} -body {
    script montecarlo -cell c -view schematic -runs a,b -name n -pending p -out o extra
} -result {2 {montecarlo: unexpected arguments: extra}}

test options-1.3 {an unknown option is refused} -body {
    lindex [script corners -cell c -colour red] 0
} -result 2

cleanupTests
