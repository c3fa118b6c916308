package provide searchsizer::sizes 0.1
package require searchsizer::topology

namespace eval ::searchsizer::sizes {
    namespace export load

    variable models {nfet_01v8_lvt pfet_01v8_lvt nfet_01v8}
    variable min_length 0.35
    variable min_finger_width 0.42
}

# Reads a sizes file and returns its dict. Every fault is an error that names the file.
proc ::searchsizer::sizes::load {path} {
    variable models
    variable min_length
    variable min_finger_width

    if {![file readable $path]} {
        return -code error "sizes: $path: file not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # comments are whole lines only
    set body {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*#} $line]} continue
        append body $line \n
    }
    if {[catch {dict size $body} count] || $count == 0} {
        return -code error "sizes: $path: not a dict of key and value pairs"
    }
    foreach key {topology cell options devices} {
        if {![dict exists $body $key]} {
            return -code error "sizes: $path: missing key '$key'"
        }
    }
    dict for {key value} $body {
        if {$key ni {topology cell options devices}} {
            return -code error "sizes: $path: unknown key '$key'"
        }
    }

    set topology [dict get $body topology]
    if {![searchsizer::topology::known $topology]} {
        return -code error "sizes: $path: unknown topology '$topology'"
    }
    set expected_cell [searchsizer::topology::cell $topology]
    if {[dict get $body cell] ne $expected_cell} {
        return -code error "sizes: $path: cell '[dict get $body cell]' is not $expected_cell"
    }

    if {[catch {searchsizer::topology::options $topology [dict get $body options]} message]} {
        return -code error "sizes: $path: [string map {{topology: } {}} $message]"
    }
    set options [dict get $body options]
    set connections [searchsizer::topology::devices $topology $options]

    set devices [dict get $body devices]
    if {[catch {dict size $devices}]} {
        return -code error "sizes: $path: devices is not a dict"
    }
    set wanted [dict keys $connections]
    foreach name $wanted {
        if {![dict exists $devices $name]} {
            return -code error "sizes: $path: device $name is missing"
        }
    }
    dict for {name device} $devices {
        if {$name ni $wanted} {
            return -code error "sizes: $path: device $name is not part of the $topology topology"
        }
        if {[catch {dict size $device}]} {
            return -code error "sizes: $path: device $name is not a dict"
        }
        foreach key {model w l nf} {
            if {![dict exists $device $key]} {
                return -code error "sizes: $path: device $name has no $key"
            }
        }
        dict for {key value} $device {
            if {$key ni {model w l nf}} {
                return -code error "sizes: $path: device $name has the unknown key '$key'"
            }
        }
        set model [dict get $device model]
        if {$model ni $models} {
            return -code error "sizes: $path: device $name has model '$model', not one of $models"
        }
        set kind [string index $model 0]
        set want_kind [lindex [dict get $connections $name] 0]
        if {$kind ne $want_kind} {
            set article [expr {$want_kind eq "n" ? "an" : "a"}]
            return -code error "sizes: $path: device $name needs $article ${want_kind}fet model, not $model"
        }
        foreach key {w l} {
            set value [dict get $device $key]
            if {![string is double -strict $value] || $value <= 0} {
                return -code error "sizes: $path: device $name has $key '$value', not a positive number"
            }
        }
        set nf [dict get $device nf]
        if {![string is integer -strict $nf] || $nf < 1} {
            return -code error "sizes: $path: device $name has nf '$nf', not a positive whole number"
        }
        if {[dict get $device l] < $min_length - 1e-9} {
            return -code error "sizes: $path: device $name has l [dict get $device l], under $min_length um"
        }
        if {[dict get $device w] / $nf < $min_finger_width - 1e-9} {
            return -code error "sizes: $path: device $name has fingers under $min_finger_width um"
        }
    }
    return $body
}
