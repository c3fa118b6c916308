package provide searchsizer::corners 0.1

namespace eval ::searchsizer::corners {
    namespace export worst select meets
}

# Returns the value as a double. Values are read with scan as plain decimals,
# because expr would read 010 as octal 8 and take 0x10 as hexadecimal.
proc ::searchsizer::corners::decimal {what value} {
    if {$value eq ""} {
        return -code error "corners: $what has no value"
    }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return -code error "corners: $what has value '$value', not a number"
    }
    scan $value %g number
    return $number
}

# Returns {min max}, with an empty string for a bound the row does not have.
proc ::searchsizer::corners::bounds {row} {
    if {[catch {dict size $row}]} {
        return -code error "corners: the row is not a dict"
    }
    set min ""
    set max ""
    if {[dict exists $row min]} {
        set min [decimal "the row's min" [dict get $row min]]
    }
    if {[dict exists $row max]} {
        set max [decimal "the row's max" [dict get $row max]]
    }
    if {$min eq "" && $max eq ""} {
        return -code error "corners: the row has neither min nor max"
    }
    return [list $min $max]
}

# Returns how bad a value is for the row, greater being worse.
proc ::searchsizer::corners::badness {min max corner value} {
    if {$value eq "unresolved"} {
        if {$min ne ""} {
            return -code error "corners: corner $corner did not resolve, which a row with a min cannot judge"
        }
        return Inf
    }
    set number [decimal "corner $corner" $value]
    if {$min eq ""} {
        return $number
    }
    if {$max eq ""} {
        return [expr {-$number}]
    }
    return [expr {-min($max - $number, $number - $min)}]
}

# Returns {corner value} for the worst of the values, a dict of corner and value.
proc ::searchsizer::corners::worst {row values} {
    lassign [bounds $row] min max
    if {[catch {dict size $values} count]} {
        return -code error "corners: the values are not a dict of corner and value"
    }
    if {$count == 0} {
        return -code error "corners: no values"
    }

    set worst_corner ""
    set worst_value ""
    set worst_badness ""
    dict for {corner value} $values {
        set score [badness $min $max $corner $value]

        # ties keep the first corner
        if {$worst_badness eq "" || $score > $worst_badness} {
            set worst_corner $corner
            set worst_value $value
            set worst_badness $score
        }
    }
    return [list $worst_corner $worst_value]
}

# Returns 1 if the value lies within the row's bounds, ends included, else 0.
proc ::searchsizer::corners::meets {row value} {
    lassign [bounds $row] min max
    if {$value eq "unresolved"} {
        return 0
    }
    if {$value eq ""} {
        return -code error "corners: an empty value cannot be judged"
    }
    if {[catch {decimal value $value} number]} {
        return -code error "corners: value '$value' is not a number"
    }
    if {$min ne "" && $number < $min} {
        return 0
    }
    if {$max ne "" && $number > $max} {
        return 0
    }
    return 1
}

# Returns a dict of row and {corner value} for every row named in figure_of_row,
# over the corners the row applies to. The names of the other rows, which are
# skipped, are put in the variable named by skipped_name.
proc ::searchsizer::corners::select {spec predictions figure_of_row {skipped_name ""}} {
    if {$skipped_name ne ""} {
        upvar 1 $skipped_name skipped
    }
    set skipped {}

    set rows [dict get $spec rows]
    foreach name [dict keys $figure_of_row] {
        if {![dict exists $rows $name]} {
            return -code error "corners: row '$name' is not in the specification"
        }
    }

    set picks [dict create]
    dict for {name row} $rows {
        if {![dict exists $figure_of_row $name]} {
            lappend skipped $name
            continue
        }
        set figure [dict get $figure_of_row $name]
        if {[dict exists $row corners]} {
            set corners [dict get $row corners]
        } else {
            set corners [dict keys [dict get $spec corners]]
        }

        set values [dict create]
        foreach corner $corners {
            if {![dict exists $predictions $corner]} {
                return -code error "corners: row $name: no predictions at corner $corner"
            }
            if {![dict exists $predictions $corner $figure]} {
                return -code error "corners: row $name: no figure $figure at corner $corner"
            }
            dict set values $corner [dict get $predictions $corner $figure]
        }
        if {[catch {worst $row $values} pick]} {
            regsub {^corners: } $pick {} pick
            return -code error "corners: row $name: $pick"
        }
        dict set picks $name $pick
    }
    return $picks
}
