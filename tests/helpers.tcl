package provide searchsizer::testhelpers 0.1

namespace eval ::testhelpers {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Runs one bench on a stand-in at tt through signoff sim and returns its figures
# as a dict of lists, in the order the bench printed them. A deck's figures are
# in run.log, those of a command in command.log.
proc ::testhelpers::bench_figures {bench standin {log run.log}} {
    variable root
    set config [file join $root tests cases standin.toml]
    if {[catch {exec signoff sim $config $bench --corner tt --schematic -D standin=$standin 2>@1} output]} {
        return -code error "signoff sim $bench on $standin failed: $output"
    }
    set log [file join $root build signoff standin-$standin.sim.$bench spec $bench tt $log]
    return [figures_from_log $log]
}

proc ::testhelpers::figures_from_log {log} {
    if {![file readable $log]} {
        return -code error "no run log $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                return -code error "$log: figure $name has value '$value'"
            }
            dict lappend figures $name [expr {double($value)}]
        }
    }
    return $figures
}

proc ::testhelpers::figure {figures name} {
    if {![dict exists $figures $name]} {
        return -code error "figure $name was not printed"
    }
    return [dict get $figures $name]
}

proc ::testhelpers::root {} {
    variable root
    return $root
}

proc ::testhelpers::within {value expected fraction} {
    return [expr {abs($value - $expected) <= $fraction * abs($expected)}]
}

# Junction area and perimeter of each device's terminals in one extraction of
# tests/fixtures/series_p_extracted.spice (series1 or series2), Magic's flat
# netlist of M5 and M5s in series. A device is M5's when it touches outn and
# M5s's when it touches vdd; mid is named m5_mid, as topology::instances names
# the middle node. Returns a dict of "instance net" and {area perimeter},
# summed over the instance's fingers, in sorted keys.
proc ::testhelpers::extracted_junctions {case} {
    variable root
    set path [file join $root tests fixtures series_p_extracted.spice]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set section ""
    set totals [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\* NGSPICE file created from (\S+)\.ext} $line -> section]} continue
        if {$section ne $case || ![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) \S+ (.*)$} $line -> drain gate source bulk rest]} {
            continue
        }
        set parameters [dict create]
        foreach {match key value} [regexp -all -inline {(\w+)=(\S+)} $rest] {
            dict set parameters $key $value
        }
        set instance [expr {"outn" in [list $drain $source] ? "M5" : "M5s"}]
        foreach net [list $drain $source] area {ad as} perimeter {pd ps} {
            if {$net eq "mid"} {
                set net m5_mid
            }
            set key "$instance $net"
            lassign [expr {[dict exists $totals $key] ? [dict get $totals $key] : {0.0 0.0}}] a p
            dict set totals $key [list [expr {$a + [dict get $parameters $area]}] \
                [expr {$p + [dict get $parameters $perimeter]}]]
        }
    }
    if {[dict size $totals] == 0} {
        return -code error "$path has no extraction $case"
    }
    set result {}
    foreach key [lsort [dict keys $totals]] {
        lappend result $key [lmap value [dict get $totals $key] {format %.6g $value}]
    }
    return $result
}
