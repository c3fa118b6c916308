package provide searchsizer::testhelpers 0.1

namespace eval ::testhelpers {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# The cell of [vars] top in signoff/comparator.toml.
proc ::testhelpers::top {} {
    variable root
    set channel [open [file join $root signoff comparator.toml] r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\[vars\]\n(?:[^\[].*\n)*?top = "([^"]+)"$} $text -> cell]} {
        return -code error "signoff/comparator.toml has no top in \[vars\]"
    }
    return $cell
}

# The deck benches as make benches writes them for the top, once a run of
# the tests, and a stand-in written for the top into build/tests/standins.
proc ::testhelpers::standin {standin} {
    variable root
    variable benches_made
    if {![info exists benches_made]} {
        exec make -s -C $root benches 2>@1
        set benches_made 1
    }
    if {[namespace which ::instantiate::instantiate] eq ""} {
        source [file join $root benches instantiate.tcl]
    }
    set text [::instantiate::instantiate [file join $root tests cases standin_$standin.spice] [top]]
    set folder [file join $root build tests standins]
    file mkdir $folder
    set channel [open [file join $folder standin_$standin.spice] w]
    puts -nonewline $channel $text
    close $channel
}

# Runs one bench on a stand-in at tt through signoff sim and returns its figures
# as a dict of lists, in the order the bench printed them. A deck's figures are
# in run.log, those of a command in command.log.
proc ::testhelpers::bench_figures {bench standin {log run.log}} {
    variable root
    standin $standin
    set config [file join $root tests cases standin.toml]
    if {[catch {exec signoff sim $config $bench --corner tt --schematic -D standin=$standin -D top=[top] 2>@1} output]} {
        return -code error "signoff sim $bench on $standin failed: $output"
    }
    set log [file join $root build signoff standin-$standin.sim.$bench spec $bench tt $log]
    return [figures_from_log $log]
}

# Runs a bench whose deck is benches/BENCH.sp, written for the top, with each
# pair of exact line and replacement in edits applied, on a stand-in at tt in
# build/tests/NAME, and returns its figures. An edit whose line is not in the
# deck exactly once is an error.
proc ::testhelpers::edited_bench_figures {name bench edits standin} {
    variable root
    standin $standin
    set folder [file join $root build tests $name]
    file delete -force $folder
    file mkdir $folder
    set deck [::instantiate::instantiate [file join $root benches $bench.sp] [top]]
    foreach {line replacement} $edits {
        set lines [split $deck \n]
        set index [lsearch -exact -all $lines $line]
        if {[llength $index] != 1} {
            return -code error "benches/$bench.sp has [llength $index] lines '$line', not one"
        }
        set deck [join [lreplace $lines $index $index $replacement] \n]
    }
    set channel [open [file join $folder $bench.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set channel [open [file join $folder $name.toml] w]
    set may_fail ""
    if {$bench eq "delay"} {
        set may_fail {may_fail = ["delay_steady_positive", "delay_steady_negative", "delay_idle_positive", "delay_idle_negative"]}
    }
    puts $channel [string map [list @NAME@ $name @TOP@ [top] @STANDIN@ $standin @BENCH@ $bench @MAY_FAIL@ $may_fail] {kind = "analog"
kit = "sky130"
name = "@NAME@"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[library]
cells = ["@TOP@"]
layout = ""
schematic = "build/tests/standins/standin_@STANDIN@.spice"

[[bench]]
name = "@BENCH@"
deck = "build/tests/@NAME@/@BENCH@.sp"
@MAY_FAIL@}]
    close $channel
    if {[catch {exec signoff sim [file join $folder $name.toml] $bench --corner tt --schematic \
            --out [file join $folder run] 2>@1} output]} {
        return -code error "signoff sim $bench on $standin failed: $output"
    }
    return [figures_from_log [file join $folder run spec $bench tt run.log]]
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
