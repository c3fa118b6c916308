package provide searchsizer::predict 0.1
package require searchsizer::spec
package require searchsizer::corners
package require searchsizer::optable
package require searchsizer::models

namespace eval ::searchsizer::predict {
    namespace export run write_csv

    # figures written for each corner, in this order
    variable figures {
        delay_steady_ns delay_stop_ns offset_sigma_mv noise_mv
        energy_supply_fj energy_clock_fj energy_fj idd_low_ua idd_high_ua
    }

    # the figure of the predictions that each binding row judges
    variable row_figures {
        delay_1mv delay_stop_ns
        offset_sigma offset_sigma_mv
        noise_rms noise_mv
        energy_1v2 energy_fj
        idd_stopped idd_high_ua
    }
}

# Predicts every figure at every corner of the limits file and returns a dict
# of corner and figures. The energy row's supply comes from the limits file.
proc ::searchsizer::predict::run {root spec sizes {report puts}} {
    set energy_vdd 1.2
    if {[dict exists $spec rows energy_1v2 at vdd]} {
        set energy_vdd [dict get $spec rows energy_1v2 at vdd]
    }
    searchsizer::optable::build $root [corner_pairs $spec] $report
    searchsizer::optable::grid_counts

    set predictions [dict create]
    set count [dict size [dict get $spec corners]]
    set index 0
    dict for {name corner} [dict get $spec corners] {
        incr index
        set start [clock milliseconds]
        set figures [searchsizer::models::latch $root $corner $sizes $energy_vdd]
        dict set predictions $name $figures
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        {*}$report [format "predict: %s (%d of %d, %.1f s): delay %s ns, after a stop %s ns, energy %s fJ, stopped %s and %s uA" \
            $name $index $count $seconds \
            [shown [dict get $figures delay_steady_ns]] [shown [dict get $figures delay_stop_ns]] \
            [shown [dict get $figures energy_fj]] [shown [dict get $figures idd_low_ua]] \
            [shown [dict get $figures idd_high_ua]]]
    }
    return $predictions
}

# the pairs of process and temperature that the corners of the limits file need
proc ::searchsizer::predict::corner_pairs {spec} {
    set pairs {}
    dict for {name corner} [dict get $spec corners] {
        lappend pairs [list [dict get $corner process] [dict get $corner temp]]
    }
    return [lsort -unique $pairs]
}

proc ::searchsizer::predict::shown {value} {
    if {![string is double -strict $value]} {
        return $value
    }
    return [format %.4g $value]
}

# The worst corner of each binding row, as lines of text. The delay row judges
# the slower of the steady and the after-stop decision at each corner, and the
# clock-stopped row the greater of the two clock levels.
proc ::searchsizer::predict::worst_lines {spec predictions} {
    variable row_figures
    set table [dict create]
    dict for {corner figures} $predictions {
        set high [dict get $figures idd_high_ua]
        set low [dict get $figures idd_low_ua]
        dict set figures idd_high_ua [expr {max($high, $low)}]
        set steady [dict get $figures delay_steady_ns]
        set stop [dict get $figures delay_stop_ns]
        if {"unresolved" in [list $steady $stop]} {
            dict set figures delay_stop_ns unresolved
        } else {
            dict set figures delay_stop_ns [expr {max($steady, $stop)}]
        }
        dict set table $corner $figures
    }
    set lines {}
    dict for {row pick} [searchsizer::corners::select $spec $table $row_figures] {
        lassign $pick corner value
        set verdict [expr {[searchsizer::corners::meets [dict get $spec rows $row] $value] ? "met" : "not met"}]
        lappend lines "worst: $row at $corner, [shown $value], $verdict"
    }
    return $lines
}

# Writes the figures as CSV with one row a corner and figure. A figure that the
# model cannot give is written as unresolved.
proc ::searchsizer::predict::write_csv {predictions path} {
    variable figures
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "corner,figure,value"
    dict for {corner values} $predictions {
        foreach figure $figures {
            set value [dict get $values $figure]
            puts $channel "$corner,$figure,$value"
        }
    }
    close $channel
}
