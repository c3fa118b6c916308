package provide searchsizer::characterise 0.1
package require searchsizer::spec

namespace eval ::searchsizer::characterise {
    namespace export *

    # the specification's grid
    variable processes {tt ss ff sf fs}
    variable supplies {1.0 1.2 1.4}
    variable temperatures {-40 27 125}

    variable header {row where value unit netlist}
    variable half_period_ns 5.0
    variable delay_cases {steady_positive steady_negative idle_positive idle_negative}
}

proc ::searchsizer::characterise::fail {path message} {
    return -code error "$path: $message"
}

# The options of a tabulating script, read with cmdline. A wrong option, an
# argument left over or a required option left empty prints the usage and
# exits with 2.
proc ::searchsizer::characterise::command_line {script arguments options usage required} {
    package require cmdline
    if {[catch {cmdline::getoptions arguments $options $usage} parsed]} {
        puts stderr $parsed
        exit 2
    }
    if {[llength $arguments] > 0} {
        puts stderr "$script: unexpected arguments: $arguments"
        exit 2
    }
    foreach key $required {
        if {[dict get $parsed $key] eq ""} {
            puts stderr "$script: -$key is missing\nusage: tclsh benches/$script.tcl $usage"
            exit 2
        }
    }
    return $parsed
}

# Only plain decimal numbers are taken, because Tcl would read 010 as octal.
proc ::searchsizer::characterise::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

proc ::searchsizer::characterise::to_number {value} {
    scan $value %g number
    return $number
}

proc ::searchsizer::characterise::read_text {path} {
    if {![file exists $path]} {
        fail $path "file not found"
    }
    if {![file isfile $path] || ![file readable $path] || [catch {open $path r} channel]} {
        fail $path "file cannot be read"
    }
    set text [read $channel]
    close $channel
    return $text
}

# One line of a CSV file, with double quotes around fields that hold commas.
proc ::searchsizer::characterise::split_csv {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $line $i+1] eq "\""} {
                    append field "\""
                    incr i
                } else {
                    set quoted 0
                }
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            if {$field ne ""} {
                return -code error "a quote inside a field"
            }
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        return -code error "an unclosed quote"
    }
    lappend fields $field
    return $fields
}

# Returns the records of signoff's spec/values.csv as dicts of line, row,
# where, value, unit and netlist. A line that is not five fields with a number
# in the third is an error naming it.
proc ::searchsizer::characterise::read_values {path} {
    variable header
    set lines [split [read_text $path] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] == 0} {
        fail $path "empty file"
    }
    if {[string trimright [lindex $lines 0] \r] ne [join $header ,]} {
        fail $path "line 1: header '[lindex $lines 0]', not '[join $header ,]'"
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {[catch {split_csv $line} fields]} {
            fail $path "line $number: garbled line '$line' ($fields)"
        }
        if {[llength $fields] != [llength $header]} {
            fail $path "line $number: garbled line '$line' ([llength $fields] fields, not [llength $header])"
        }
        set record [dict create line $number]
        foreach key $header field $fields {
            dict set record $key $field
        }
        if {![is_number [dict get $record value]]} {
            fail $path "line $number: garbled line '$line' (value '[dict get $record value]' is not a number)"
        }
        if {[dict get $record row] eq "" || [dict get $record where] eq ""} {
            fail $path "line $number: garbled line '$line' (no row or no place)"
        }
        dict set record value [to_number [dict get $record value]]
        lappend records $record
    }
    if {[llength $records] == 0} {
        fail $path "no values"
    }
    return $records
}

# ss at 1.05 V and -40 C is ss_1v05_m40, in the form of the signoff corners.
proc ::searchsizer::characterise::point_name {process vdd temp} {
    set volts [string trimright [format %.2f $vdd] 0]
    if {[string index $volts end] eq "."} {
        append volts 0
    }
    set volts [string map {. v} $volts]
    set temp [expr {round($temp)}]
    set degrees [expr {$temp < 0 ? "m[expr {-$temp}]" : $temp}]
    return ${process}_${volts}_$degrees
}

# Reads the place of a value as signoff sim writes it, a corner followed by the
# settings of --at (tt temp=-40.0 vdd=1.0), and returns its corner, process,
# supply, temperature and point name. corners is the dict of corners that the
# configuration defines.
proc ::searchsizer::characterise::parse_where {corners where} {
    set words [split [string trim $where] " "]
    set corner [lindex $words 0]
    if {$corner eq "" || ![dict exists $corners $corner]} {
        return -code error "place '$where' does not start with a corner of the configuration"
    }
    set properties [dict get $corners $corner]
    set vdd [dict get $properties vdd]
    set temp [dict get $properties temp]
    set seen {}
    foreach word [lrange $words 1 end] {
        if {![regexp {^(vdd|temp)=(\S+)$} $word -> key value] || ![is_number $value]} {
            return -code error "place '$where' has '$word', not vdd=V or temp=T"
        }
        if {$key in $seen} {
            return -code error "place '$where' sets $key twice"
        }
        lappend seen $key
        set $key [to_number $value]
    }
    set point [point_name [dict get $properties process] $vdd $temp]
    if {[dict exists $properties passives]} {
        append point _rc_[dict get $properties passives]
    }
    return [dict create corner $corner process [dict get $properties process] vdd $vdd temp $temp point $point]
}

# The margin of a value to the row's limits, positive inside them, and the
# limit that it is taken to: the nearer one of a row with both.
proc ::searchsizer::characterise::judge {row value} {
    set margins {}
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}] "at most [dict get $row max]"
    }
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}] "at least [dict get $row min]"
    }
    if {[llength $margins] == 0} {
        return -code error "a row without limits"
    }
    set best [lrange $margins 0 1]
    foreach {margin limit} [lrange $margins 2 end] {
        if {$margin < [lindex $best 0]} {
            set best [list $margin $limit]
        }
    }
    return $best
}

# The text of a row's limits, as the table gives them.
proc ::searchsizer::characterise::limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    return [join $parts ", "]
}

# Of a list of point and value pairs, the pair with the least margin, the
# first of equals.
proc ::searchsizer::characterise::worst {row pairs} {
    if {[llength $pairs] == 0} {
        return -code error "no values to judge"
    }
    set worst {}
    foreach {point value} $pairs {
        set margin [lindex [judge $row $value] 0]
        if {$worst eq "" || $margin < [lindex $worst 2]} {
            set worst [list $point $value $margin]
        }
    }
    return $worst
}

# The bench of a row's figure, or "" for a figure of the layout.
proc ::searchsizer::characterise::bench_of {row} {
    set figure [dict get $row figure]
    if {[string match {$*} $figure] || ![regexp {^([a-z_]+)\.[a-z_]+$} $figure -> bench]} {
        return ""
    }
    return $bench
}

# Returns a dict of row to a dict of point to the list of values, for every row
# whose bench is among benches and which holds at the given points. A row with
# an at table holds only where its supply and temperature are those given, and
# a row with a corners list only at those corners' points. Values of a row at
# a point where the row does not hold are dropped, values at a point outside
# the list are an error, and every point where a row holds must have a value.
# Where it has none, the command missing, if given, is called with the row and
# the point and returns what stands for the value, or "" to make it an error.
proc ::searchsizer::characterise::gather {spec records benches points path {missing ""}} {
    set corners [dict get $spec corners]
    set held [dict create]
    dict for {name row} [dict get $spec rows] {
        if {[bench_of $row] ni $benches || [dict exists $row samples]} {
            continue
        }
        set at_points {}
        foreach point [dict keys $points] {
            set place [dict get $points $point]
            if {[dict exists $row at]} {
                set fits 1
                dict for {key wanted} [dict get $row at] {
                    set near 0
                    foreach value $wanted {
                        if {abs([dict get $place $key] - $value) < 1e-6} {
                            set near 1
                        }
                    }
                    set fits [expr {$fits && $near}]
                }
                if {!$fits} continue
            }
            if {[dict exists $row corners]} {
                set named [lmap corner [dict get $row corners] {
                    set properties [dict get $corners $corner]
                    point_name [dict get $properties process] [dict get $properties vdd] [dict get $properties temp]
                }]
                if {$point ni $named} continue
            }
            lappend at_points $point
        }
        if {[llength $at_points] > 0} {
            dict set held $name $at_points
        }
    }

    set figures [dict create]
    foreach record $records {
        set name [dict get $record row]
        if {![dict exists $held $name]} {
            continue
        }
        set source [expr {[dict exists $record path] ? [dict get $record path] : $path}]
        if {[catch {parse_where $corners [dict get $record where]} place]} {
            fail $source "line [dict get $record line]: $place"
        }
        set point [dict get $place point]
        if {![dict exists $points $point]} {
            fail $source "line [dict get $record line]: point $point is not one of the run's points"
        }
        if {$point ni [dict get $held $name]} {
            continue
        }
        dict lappend figures $name $point [dict get $record value]
    }

    set result [dict create]
    dict for {name at_points} $held {
        foreach point $at_points {
            set values {}
            if {[dict exists $figures $name]} {
                foreach {other value} [dict get $figures $name] {
                    if {$other eq $point} {
                        lappend values $value
                    }
                }
            }
            if {[llength $values] == 0 && $missing ne ""} {
                set stand_in [{*}$missing $name $point]
                if {$stand_in ne ""} {
                    lappend values $stand_in
                }
            }
            if {[llength $values] == 0} {
                fail $path "no value of $name at $point"
            }
            dict set result $name $point $values
        }
    }
    return $result
}

# The points of the grid as a dict of point name to process, supply and
# temperature, processes first, in the order of the specification.
proc ::searchsizer::characterise::grid_points {{supplies ""} {temperatures ""}} {
    variable processes
    if {$supplies eq ""} {
        set supplies $::searchsizer::characterise::supplies
    }
    if {$temperatures eq ""} {
        set temperatures $::searchsizer::characterise::temperatures
    }
    set points [dict create]
    foreach process $processes {
        foreach temp $temperatures {
            foreach vdd $supplies {
                dict set points [point_name $process $vdd $temp] \
                    [dict create process $process vdd $vdd temp $temp]
            }
        }
    }
    return $points
}

# The command and commit of a run, kept beside its folder by make.
proc ::searchsizer::characterise::run_command {folder} {
    set path $folder.command
    set text [string trim [read_text $path]]
    if {![regexp {^(signoff sim .*) at commit (\S+)$} $text -> command commit]} {
        fail $path "not a signoff sim command followed by 'at commit ID'"
    }
    if {![file exists $folder.done]} {
        fail $folder "the run did not end (no $folder.done)"
    }
    return [list $command $commit]
}

# Returns a dict of case to its delay in ns, or unresolved, from a log of the
# delay bench, whose input must be volts within 1%.
proc ::searchsizer::characterise::delay_cases {path volts} {
    variable delay_cases
    variable half_period_ns
    set input_tolerance 1e-5

    if {![file isfile $path] || ![file readable $path]} {
        fail $path "no run log"
    }
    set text [read_text $path]
    set found [dict create]
    set nodes [dict create]
    set case ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]

        # case line
        if {[regexp {^case\s} $line]} {
            if {![regexp {^case\s+(\S+)\s*$} $line -> case] || $case ni $delay_cases} {
                fail $path "line $number: unknown case line '$line'"
            }
            if {[dict exists $found $case]} {
                fail $path "line $number: a second case $case"
            }
            dict set found $case [dict create]
            continue
        }

        # input nodes of the operating point, printed to six digits, so two
        # inputs about half the supply differ by the input to within 10 uV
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
    foreach case $delay_cases {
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

# The worse delay of the cases given, or unresolved if one of them is.
proc ::searchsizer::characterise::worse_delay {delays cases} {
    set worst 0
    foreach case $cases {
        set delay [dict get $delays $case]
        if {$delay eq "unresolved"} {
            return unresolved
        }
        set worst [expr {max($worst, $delay)}]
    }
    return $worst
}

# A delay as the tables print it: none for a cycle that did not decide within
# the half period, whether read from a log (unresolved) or from values.csv,
# where the bench prints the half period.
proc ::searchsizer::characterise::delay_text {delay} {
    variable half_period_ns
    if {$delay eq "unresolved" || $delay >= $half_period_ns} {
        return none
    }
    return [format %.2f $delay]
}

# A missed delay as the lists of misses and the pending rows name it.
proc ::searchsizer::characterise::missed_delay_text {delay} {
    variable half_period_ns
    if {$delay >= $half_period_ns} {
        return "no decision within the [format %g $half_period_ns] ns half period"
    }
    return "[format %.4g $delay] ns"
}

# statistics of samples

proc ::searchsizer::characterise::mean {values} {
    if {[llength $values] == 0} {
        return -code error "no samples"
    }
    return [expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}]
}

# about the mean, with n - 1 in the denominator as signoff takes it
proc ::searchsizer::characterise::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        return -code error "$count samples, fewer than the two a sigma needs"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# the regularized lower incomplete gamma function P(a, x), by its series below
# a + 1 and by its continued fraction above
proc ::searchsizer::characterise::gamma_p {a x} {
    if {$a <= 0 || $x < 0} {
        return -code error "gamma_p needs a > 0 and x >= 0, not $a and $x"
    }
    if {$x == 0} {
        return 0.0
    }
    set log_front [expr {$a * log($x) - $x - [log_gamma $a]}]
    if {$x < $a + 1} {
        set term [expr {1.0 / $a}]
        set sum $term
        for {set n 1} {$n < 1000} {incr n} {
            set term [expr {$term * $x / ($a + $n)}]
            set sum [expr {$sum + $term}]
            if {abs($term) < abs($sum) * 1e-15} break
        }
        return [expr {$sum * exp($log_front)}]
    }
    set tiny 1e-300
    set b [expr {$x + 1 - $a}]
    set c [expr {1.0 / $tiny}]
    set d [expr {1.0 / $b}]
    set h $d
    for {set n 1} {$n < 1000} {incr n} {
        set an [expr {-$n * ($n - $a)}]
        set b [expr {$b + 2}]
        set d [expr {$an * $d + $b}]
        if {abs($d) < $tiny} { set d $tiny }
        set c [expr {$b + $an / $c}]
        if {abs($c) < $tiny} { set c $tiny }
        set d [expr {1.0 / $d}]
        set delta [expr {$d * $c}]
        set h [expr {$h * $delta}]
        if {abs($delta - 1) < 1e-15} break
    }
    return [expr {1.0 - exp($log_front) * $h}]
}

# Lanczos, g = 7, nine terms
proc ::searchsizer::characterise::log_gamma {x} {
    set coefficients {0.99999999999980993 676.5203681218851 -1259.1392167224028 771.32342877765313
        -176.61502916214059 12.507343278686905 -0.13857109526572012 9.9843695780195716e-6
        1.5056327351493116e-7}
    if {$x < 0.5} {
        set pi [expr {acos(-1)}]
        return [expr {log($pi / abs(sin($pi * $x))) - [log_gamma [expr {1 - $x}]]}]
    }
    set x [expr {$x - 1}]
    set sum [lindex $coefficients 0]
    for {set i 1} {$i < 9} {incr i} {
        set sum [expr {$sum + [lindex $coefficients $i] / ($x + $i)}]
    }
    set t [expr {$x + 7.5}]
    return [expr {0.5 * log(2 * acos(-1)) + ($x + 0.5) * log($t) - $t + log($sum)}]
}

proc ::searchsizer::characterise::chi2_cdf {x degrees} {
    return [gamma_p [expr {$degrees / 2.0}] [expr {$x / 2.0}]]
}

# the chi-square quantile, by bisection of its distribution
proc ::searchsizer::characterise::chi2_quantile {probability degrees} {
    if {$probability <= 0 || $probability >= 1 || $degrees < 1} {
        return -code error "chi2_quantile needs 0 < p < 1 and at least one degree of freedom"
    }
    set low 0.0
    set high [expr {$degrees + 20.0 * sqrt(2.0 * $degrees) + 50}]
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[chi2_cdf $middle $degrees] < $probability} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# the two-sided 95% confidence interval of a sigma from count samples
proc ::searchsizer::characterise::sigma_interval {sigma count} {
    set degrees [expr {$count - 1}]
    set low [expr {$sigma * sqrt($degrees / [chi2_quantile 0.975 $degrees])}]
    set high [expr {$sigma * sqrt($degrees / [chi2_quantile 0.025 $degrees])}]
    return [list $low $high]
}

# the standard normal distribution
proc ::searchsizer::characterise::normal_cdf {z} {
    set half [gamma_p 0.5 [expr {$z * $z / 2.0}]]
    return [expr {$z < 0 ? 0.5 - $half / 2 : 0.5 + $half / 2}]
}

# The chance that count samples of a normal population with the given sigma
# give a sample sigma at most limit.
proc ::searchsizer::characterise::sigma_pass_chance {sigma limit count} {
    if {$sigma == 0} {
        return [expr {$limit >= 0 ? 1.0 : 0.0}]
    }
    set degrees [expr {$count - 1}]
    return [chi2_cdf [expr {$degrees * ($limit / $sigma) ** 2}] $degrees]
}

# The share of a normal population inside [low, high]. Samples that are all
# equal, as when every ramp prints the edge of its span, have no spread, and
# the population is then wholly inside or wholly outside.
proc ::searchsizer::characterise::normal_share {average sigma low high} {
    if {$sigma == 0} {
        return [expr {$average >= $low && $average <= $high ? 1.0 : 0.0}]
    }
    return [expr {[normal_cdf [expr {($high - $average) / $sigma}]]
        - [normal_cdf [expr {($low - $average) / $sigma}]]}]
}

# Wilson's 95% interval of a share of passes out of count
proc ::searchsizer::characterise::share_interval {passes count} {
    set z 1.959963984540054
    set share [expr {double($passes) / $count}]
    set centre [expr {($share + $z * $z / (2 * $count)) / (1 + $z * $z / $count)}]
    set half [expr {$z / (1 + $z * $z / $count)
        * sqrt($share * (1 - $share) / $count + $z * $z / (4.0 * $count * $count))}]
    return [list [expr {max(0.0, $centre - $half)}] [expr {min(1.0, $centre + $half)}]]
}

# the view and cell of a run as the documents name them
proc ::searchsizer::characterise::view_phrase {view cell} {
    if {$view eq "schematic"} {
        return "the schematic of $cell"
    }
    return "the extraction of $cell"
}

# Writes text to a file whole or not at all.
proc ::searchsizer::characterise::write_file {path text} {
    set channel [open $path.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.tmp $path
}

# Pending rows in the column layout of signoff/pending.
proc ::searchsizer::characterise::pending_row {key reason} {
    return [format "%-39s %s" $key $reason]
}
