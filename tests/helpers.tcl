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
