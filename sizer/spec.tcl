package provide searchsizer::spec 0.1

namespace eval ::searchsizer::spec {
    namespace export load corner binding_rows

    variable kit sky130
    variable processes {tt ss ff sf fs}

    # key and type of every key a table may hold
    variable keys {
        top {kind string kit string}
        corner {name string process string vdd number temp number res string cap string}
        spec {
            name string figure string max number min number unit string
            stretch boolean samples integer statistic string corners strings
            at numbers reason string about string out_of_reach strings
        }
    }
    variable at_keys {vdd temp}
    variable wire_corners {low high}
    variable escapes {\" \" \\ \\ n \n t \t r \r}
}

proc ::searchsizer::spec::fail {path line message} {
    if {$line eq ""} {
        return -code error "spec: $path: $message"
    }
    return -code error "spec: $path:$line: $message"
}

# Reads the limits file and returns its kit, kind, corners and rows. Every fault
# is an error that names the file and, where one applies, the line. A file of
# corners alone, such as the crossing corners, is read with rows_needed 0.
proc ::searchsizer::spec::load {path {rows_needed 1}} {
    variable keys

    if {![file exists $path]} {
        fail $path "" "file not found"
    }
    if {![file isfile $path] || ![file readable $path]} {
        fail $path "" "file cannot be read"
    }
    if {[catch {open $path r} channel]} {
        fail $path "" "file cannot be read"
    }
    set text [read $channel]
    close $channel

    # tables in file order, the first being the top level
    set tables [list [dict create kind top line "" values {} lines {}]]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[catch {parse_line [string trimright $line \r]} parsed]} {
            fail $path $number $parsed
        }
        switch -- [lindex $parsed 0] {
            blank {
                continue
            }
            table {
                set kind [lindex $parsed 1]
                if {$kind ni {corner spec}} {
                    fail $path $number "unknown table \[\[$kind\]\]"
                }
                lappend tables [dict create kind $kind line $number values {} lines {}]
            }
            pair {
                lassign $parsed - key type value
                set table [lindex $tables end]
                set kind [dict get $table kind]
                set where [expr {$kind eq "top" ? "at the top level" : "in \[\[$kind\]\]"}]
                set allowed [dict get $keys $kind]
                if {![dict exists $allowed $key]} {
                    fail $path $number "unknown key '$key' $where"
                }
                if {[dict exists $table values $key]} {
                    fail $path $number "duplicate key '$key' $where"
                }
                set want [dict get $allowed $key]
                if {![type_fits $want $type]} {
                    fail $path $number "$key is [describe $type], not [describe $want]"
                }
                dict set table values $key $value
                dict set table lines $key $number
                lset tables end $table
            }
        }
    }

    if {$rows_needed} {
        set spec [check_top $path [lindex $tables 0]]
    } else {
        if {[dict size [dict get [lindex $tables 0] values]] > 0} {
            fail $path "" "keys at the top level of a file of corners"
        }
        set spec [dict create]
    }
    set corners [dict create]
    set rows [dict create]
    set row_tables {}
    foreach table [lrange $tables 1 end] {
        if {[dict get $table kind] eq "corner"} {
            lassign [check_corner $path $table $corners] name corner
            dict set corners $name $corner
        } else {
            lappend row_tables $table
        }
    }
    if {[dict size $corners] == 0} {
        fail $path "" "no \[\[corner\]\] table"
    }

    # rows after corners, so that a row may name a corner written below it
    foreach table $row_tables {
        lassign [check_row $path $table $corners $rows] name row
        dict set rows $name $row
    }
    if {$rows_needed && [dict size $rows] == 0} {
        fail $path "" "no \[\[spec\]\] table"
    }
    if {!$rows_needed && [dict size $rows] > 0} {
        fail $path "" "\[\[spec\]\] tables in a file of corners"
    }

    dict set spec corners $corners
    dict set spec rows $rows
    return $spec
}

proc ::searchsizer::spec::check_top {path table} {
    variable kit

    foreach key {kind kit} {
        if {![dict exists $table values $key]} {
            fail $path "" "missing key '$key'"
        }
    }
    if {[dict get $table values kit] ne $kit} {
        fail $path [dict get $table lines kit] \
            "kit '[dict get $table values kit]' is not $kit, the only transistor-level kit here"
    }
    if {[dict get $table values kind] eq ""} {
        fail $path [dict get $table lines kind] "kind is empty"
    }
    return [dict create kit [dict get $table values kit] kind [dict get $table values kind]]
}

proc ::searchsizer::spec::check_corner {path table corners} {
    variable processes

    set values [dict get $table values]
    set lines [dict get $table lines]
    if {![dict exists $values name]} {
        fail $path [dict get $table line] "corner has no name"
    }
    set name [dict get $values name]
    foreach key {process vdd temp} {
        if {![dict exists $values $key]} {
            fail $path [dict get $table line] "corner $name has no $key"
        }
    }
    if {$name eq ""} {
        fail $path [dict get $lines name] "corner name is empty"
    }
    if {[dict exists $corners $name]} {
        fail $path [dict get $lines name] "duplicate corner '$name'"
    }
    set process [dict get $values process]
    if {$process ni $processes} {
        fail $path [dict get $lines process] "corner $name has process '$process', not one of $processes"
    }
    set corner [dict create process $process vdd [dict get $values vdd] temp [dict get $values temp]]

    # the kit's passive corners, both low or both high
    variable wire_corners
    if {[dict exists $values res] != [dict exists $values cap]} {
        fail $path [dict get $table line] "corner $name has one of res and cap, not both"
    }
    if {[dict exists $values res]} {
        foreach key {res cap} {
            if {[dict get $values $key] ni $wire_corners} {
                fail $path [dict get $lines $key] "corner $name has $key '[dict get $values $key]', not low or high"
            }
        }
        if {[dict get $values res] ne [dict get $values cap]} {
            fail $path [dict get $lines cap] "corner $name has res [dict get $values res] and cap [dict get $values cap], not both the same"
        }
        dict set corner passives [dict get $values res]
    }
    return [list $name $corner]
}

proc ::searchsizer::spec::check_row {path table corners rows} {
    variable at_keys

    set values [dict get $table values]
    set lines [dict get $table lines]
    if {![dict exists $values name]} {
        fail $path [dict get $table line] "row has no name"
    }
    set name [dict get $values name]
    if {![dict exists $values figure]} {
        fail $path [dict get $table line] "row $name has no figure"
    }
    if {$name eq ""} {
        fail $path [dict get $lines name] "row name is empty"
    }
    if {[dict exists $rows $name]} {
        fail $path [dict get $lines name] "duplicate row '$name'"
    }
    if {[dict get $values figure] eq ""} {
        fail $path [dict get $lines figure] "row $name has an empty figure"
    }
    if {![dict exists $values max] && ![dict exists $values min]} {
        fail $path [dict get $table line] "row $name has neither max nor min"
    }
    if {[dict exists $values max] && [dict exists $values min]
            && [dict get $values min] > [dict get $values max]} {
        fail $path [dict get $lines min] "row $name has min [dict get $values min] above max [dict get $values max]"
    }
    if {[dict exists $values samples] && [dict get $values samples] < 1} {
        fail $path [dict get $lines samples] "row $name has samples [dict get $values samples], not a positive count"
    }
    if {[dict exists $values corners]} {
        set named [dict get $values corners]
        if {[llength $named] == 0} {
            fail $path [dict get $lines corners] "row $name has an empty corners list"
        }
        set seen {}
        foreach corner $named {
            if {![dict exists $corners $corner]} {
                fail $path [dict get $lines corners] "row $name names corner '$corner', which is not defined"
            }
            if {$corner in $seen} {
                fail $path [dict get $lines corners] "row $name names corner '$corner' twice"
            }
            lappend seen $corner
        }
    }
    if {[dict exists $values out_of_reach]} {
        set records [dict get $values out_of_reach]
        if {[llength $records] == 0} {
            fail $path [dict get $lines out_of_reach] "row $name has an empty out_of_reach list"
        }
        if {[llength [lsort -unique $records]] != [llength $records]} {
            fail $path [dict get $lines out_of_reach] "row $name names an attempt record twice in out_of_reach"
        }
    }
    if {[dict exists $values at]} {
        set at [dict get $values at]
        if {[dict size $at] == 0} {
            fail $path [dict get $lines at] "row $name has an empty at table"
        }
        foreach key [dict keys $at] {
            if {$key ni $at_keys} {
                fail $path [dict get $lines at] "unknown key '$key' in the at table of row $name"
            }
        }
    }

    set row [dict remove $values name]
    if {![dict exists $row stretch]} {
        dict set row stretch 0
    }
    return [list $name $row]
}

proc ::searchsizer::spec::type_fits {want type} {
    if {$want eq "number"} {
        return [expr {$type in {integer float}}]
    }
    return [expr {$want eq $type}]
}

proc ::searchsizer::spec::describe {type} {
    return [dict get {
        string "a string" integer "an integer" float "a float" number "a number"
        boolean "true or false" strings "an array of strings" numbers "an inline table of numbers"
    } $type]
}

# toml subset

# Returns {blank}, {table NAME} or {pair KEY TYPE VALUE} for one line.
proc ::searchsizer::spec::parse_line {line} {
    if {[regexp {^\s*(#.*)?$} $line]} {
        return blank
    }
    if {[regexp {^\s*\[} $line]} {
        if {![regexp {^\s*\[\[\s*([A-Za-z0-9_-]+)\s*\]\]\s*(#.*)?$} $line -> name]} {
            error "garbled table header"
        }
        return [list table $name]
    }
    if {![string match *=* $line]} {
        error "no '=' in the line"
    }
    if {![regexp {^\s*([A-Za-z0-9_-]+)\s*=(.*)$} $line -> key rest]} {
        error "garbled key"
    }
    lassign [scan_value $rest] type value rest
    set rest [string trimleft $rest]
    if {$rest ne "" && [string index $rest 0] ne "#"} {
        error "unexpected '$rest' after the value of $key"
    }
    return [list pair $key $type $value]
}

# Returns {type value rest} for the value at the start of text.
proc ::searchsizer::spec::scan_value {text} {
    set text [string trimleft $text]
    switch -- [string index $text 0] {
        "" {
            error "no value"
        }
        "\"" {
            lassign [scan_string $text] value rest
            return [list string $value $rest]
        }
        "\[" {
            return [scan_array $text]
        }
        "\{" {
            return [scan_table $text]
        }
    }
    regexp {^([^\s,\]\}#]*)(.*)$} $text -> token rest
    if {$token in {true false}} {
        return [list boolean [expr {$token eq "true"}] $rest]
    }
    set type [number_type $token]
    if {$type eq "" && [regexp {^[-+.0-9]} $token]} {
        error "'$token' is not a number"
    }
    if {$type eq ""} {
        error "'[lindex [split $text] 0]' is not a value"
    }
    return [list $type $token $rest]
}

# Leading zeros are refused, as the format does, because Tcl reads 010 as octal 8.
proc ::searchsizer::spec::number_type {token} {
    if {[regexp {^[-+]?(0|[1-9][0-9]*)$} $token]} {
        return integer
    }
    if {[regexp {^[-+]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $token -> whole fraction exponent]
            && ($fraction ne "" || $exponent ne "")} {
        return float
    }
    return ""
}

proc ::searchsizer::spec::scan_string {text} {
    variable escapes

    set value ""
    set length [string length $text]
    for {set i 1} {$i < $length} {incr i} {
        set char [string index $text $i]
        if {$char eq "\""} {
            return [list $value [string range $text [expr {$i + 1}] end]]
        }
        if {$char eq "\\"} {
            incr i
            set escape [string index $text $i]
            if {![dict exists $escapes $escape]} {
                error "unknown escape '\\$escape' in a string"
            }
            append value [dict get $escapes $escape]
            continue
        }
        append value $char
    }
    error "unterminated string"
}

proc ::searchsizer::spec::scan_array {text} {
    set items {}
    set rest [string trimleft [string range $text 1 end]]
    while {1} {
        if {[string index $rest 0] eq "\]"} {
            return [list strings $items [string range $rest 1 end]]
        }
        if {$rest eq ""} {
            error "unterminated array"
        }
        if {[string index $rest 0] ne "\""} {
            error "an array may hold strings only"
        }
        lassign [scan_string $rest] item rest
        lappend items $item
        set rest [string trimleft $rest]
        switch -- [string index $rest 0] {
            , {
                set rest [string trimleft [string range $rest 1 end]]
            }
            "\]" {
            }
            "" {
                error "unterminated array"
            }
            default {
                error "garbled array at '$rest'"
            }
        }
    }
}

proc ::searchsizer::spec::scan_table {text} {
    set table [dict create]
    set rest [string trimleft [string range $text 1 end]]
    if {[string index $rest 0] eq "\}"} {
        return [list numbers $table [string range $rest 1 end]]
    }
    while {1} {
        if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $rest -> key rest]} {
            error "garbled inline table"
        }
        if {[dict exists $table $key]} {
            error "duplicate key '$key' in an inline table"
        }
        lassign [scan_value $rest] type value rest
        if {$type ni {integer float}} {
            error "an inline table may hold numbers only"
        }
        dict set table $key $value
        set rest [string trimleft $rest]
        switch -- [string index $rest 0] {
            , {
                set rest [string trimleft [string range $rest 1 end]]
            }
            "\}" {
                return [list numbers $table [string range $rest 1 end]]
            }
            "" {
                error "unterminated inline table"
            }
            default {
                error "garbled inline table at '$rest'"
            }
        }
    }
}

# Returns the dict of one corner.
proc ::searchsizer::spec::corner {spec name} {
    if {![dict exists $spec corners $name]} {
        return -code error "spec: unknown corner '$name'"
    }
    return [dict get $spec corners $name]
}

# Returns the names of the rows that are not stretch rows, in file order.
proc ::searchsizer::spec::binding_rows {spec} {
    set names {}
    dict for {name row} [dict get $spec rows] {
        if {![dict get $row stretch]} {
            lappend names $name
        }
    }
    return $names
}
