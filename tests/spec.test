package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
lappend auto_path [file join [testhelpers::root] sizer]
package require searchsizer::spec

proc case {name} {
    return [file join [testhelpers::root] tests cases $name]
}

proc locked {} {
    return [searchsizer::spec::load [file join [testhelpers::root] signoff comparator.limits.toml]]
}

# bounds of every row, with a dash for a bound the row does not have
proc bounds {spec} {
    set table {}
    dict for {name row} [dict get $spec rows] {
        set min [expr {[dict exists $row min] ? [dict get $row min] : "-"}]
        set max [expr {[dict exists $row max] ? [dict get $row max] : "-"}]
        lappend table $name [dict get $row figure] $min $max [dict get $row unit]
    }
    return $table
}

# locked file
test spec-1.1 {the locked file is the analog specification of the sky130 kit} -body {
    set spec [locked]
    list [dict get $spec kit] [dict get $spec kind] [lsort [dict keys $spec]]
} -result {sky130 analog {corners kind kit rows}}

test spec-1.2 {the locked file holds exactly the nine corners with their process, supply and temperature} -body {
    dict get [locked] corners
} -result {tt {process tt vdd 1.2 temp 27} ss_1v0_m40 {process ss vdd 1.0 temp -40} ss_1v0_125 {process ss vdd 1.0 temp 125} ff_1v4_m40 {process ff vdd 1.4 temp -40} ff_1v4_125 {process ff vdd 1.4 temp 125} sf_1v0_m40 {process sf vdd 1.0 temp -40} fs_1v0_m40 {process fs vdd 1.0 temp -40} sf_1v4_125 {process sf vdd 1.4 temp 125} fs_1v4_125 {process fs vdd 1.4 temp 125}}

test spec-1.3 {the locked file holds the nine rows with their figures and bounds} -body {
    bounds [locked]
} -result {delay_1mv delay.delay_ns - 1.5 ns offset_sigma offset.offset_mv - 4.0 mV offset_systematic offset.offset_mv -4.0 4.0 mV noise_rms noise.noise_mv - 1.0 mV energy_1v2 energy.energy_fj - 300 fJ idd_stopped leakage.idd_ua - 1.0 uA kickback kickback.kickback_mv - 5.0 mV area {$top.area_um2} - 600 um2 delay_1mv_tt delay.delay_ns - 0.8 ns}

test spec-1.4 {the sigma row keeps its samples, statistic and two corners} -body {
    set row [dict get [locked] rows offset_sigma]
    list [dict get $row samples] [dict get $row statistic] [dict get $row corners] [dict get $row stretch]
} -result {40 sigma {tt fs_1v0_m40} 0}

test spec-1.5 {the energy row holds its supply as a dict and the typical delay row its one corner} -body {
    set rows [dict get [locked] rows]
    list [dict get $rows energy_1v2 at] [dict get $rows delay_1mv_tt corners] [dict exists $rows delay_1mv corners]
} -result {{vdd 1.2} tt 0}

test spec-1.6 {a row without min has no min and a row without reason has no reason} -body {
    set row [dict get [locked] rows delay_1mv]
    list [dict exists $row min] [dict exists $row reason] [dict exists $row about]
} -result {0 0 1}

test spec-1.11 {the delay row names its four attempt records in out_of_reach} -body {
    dict get [locked] rows delay_1mv out_of_reach
} -result {doc/attempts/delay_1mv_1.md doc/attempts/delay_1mv_2.md doc/attempts/delay_1mv_3.md doc/attempts/delay_1mv_4.md}

test spec-1.7 {the binding rows are the six rows without stretch} -body {
    searchsizer::spec::binding_rows [locked]
} -result {delay_1mv offset_sigma offset_systematic noise_rms energy_1v2 idd_stopped}

test spec-1.8 {a corner is looked up by name} -body {
    searchsizer::spec::corner [locked] fs_1v0_m40
} -result {process fs vdd 1.0 temp -40}

test spec-1.9 {an unknown corner name is an error} -body {
    searchsizer::spec::corner [locked] tt_1v0_27
} -returnCodes error -result {spec: unknown corner 'tt_1v0_27'}

test spec-1.10 {every form of the subset is read, with numbers as written} -body {
    set spec [searchsizer::spec::load [case limits_accepted.toml]]
    list [dict get $spec corners] [dict get $spec rows]
} -result {{tt {process tt vdd 1.2 temp 27} ff_1v4_125 {process ff vdd +1.4 temp 1.25e2}} {energy_1v2 {figure energy.energy_fj max 300 unit fJ stretch 0 samples 1 statistic mean at {vdd 1.2 temp 27} corners {ff_1v4_125 tt} reason {quote " and backslash \ kept}} offset_systematic {figure offset.offset_mv min -4.0 max -4.0 stretch 1}}}

# faults
test spec-2.1 {a missing file is an error} -body {
    searchsizer::spec::load [case limits_no_such_file.toml]
} -returnCodes error -match glob -result {spec: */tests/cases/limits_no_such_file.toml: file not found}

test spec-2.2 {a missing top-level kind is an error without a line} -body {
    searchsizer::spec::load [case limits_missing_kind.toml]
} -returnCodes error -match glob -result {spec: */limits_missing_kind.toml: missing key 'kind'}

test spec-2.3 {a corner without vdd is an error at its table line} -body {
    searchsizer::spec::load [case limits_corner_no_vdd.toml]
} -returnCodes error -match glob -result {spec: */limits_corner_no_vdd.toml:11: corner ss_1v0_m40 has no vdd}

test spec-2.4 {a row without figure is an error at its table line} -body {
    searchsizer::spec::load [case limits_row_no_figure.toml]
} -returnCodes error -match glob -result {spec: */limits_row_no_figure.toml:17: row delay_1mv has no figure}

test spec-2.5 {a row with neither max nor min is an error} -body {
    searchsizer::spec::load [case limits_row_no_bound.toml]
} -returnCodes error -match glob -result {spec: */limits_row_no_bound.toml:17: row delay_1mv has neither max nor min}

test spec-2.6 {a line with two equals signs is an error} -body {
    searchsizer::spec::load [case limits_garbled_equals.toml]
} -returnCodes error -match glob -result {spec: */limits_garbled_equals.toml:20: '=' is not a value}

test spec-2.7 {an unterminated string is an error} -body {
    searchsizer::spec::load [case limits_unterminated.toml]
} -returnCodes error -match glob -result {spec: */limits_unterminated.toml:21: unterminated string}

test spec-2.8 {a line without an equals sign is an error} -body {
    searchsizer::spec::load [case limits_no_equals.toml]
} -returnCodes error -match glob -result {spec: */limits_no_equals.toml:21: no '=' in the line}

test spec-2.9 {the kit nokit is an error} -body {
    searchsizer::spec::load [case limits_nokit.toml]
} -returnCodes error -match glob -result {spec: */limits_nokit.toml:3: kit 'nokit' is not sky130*}

test spec-2.10 {a process other than tt, ss, ff, sf and fs is an error} -body {
    searchsizer::spec::load [case limits_unknown_process.toml]
} -returnCodes error -match glob -result {spec: */limits_unknown_process.toml:13: corner ss_1v0_m40 has process 'typical', not one of tt ss ff sf fs}

test spec-2.11 {a supply given as a string is an error} -body {
    searchsizer::spec::load [case limits_bad_vdd.toml]
} -returnCodes error -match glob -result {spec: */limits_bad_vdd.toml:8: vdd is a string, not a number}

test spec-2.12 {a temperature with a unit is an error} -body {
    searchsizer::spec::load [case limits_bad_temp.toml]
} -returnCodes error -match glob -result {spec: */limits_bad_temp.toml:15: '-40C' is not a number}

test spec-2.13 {a max given as a string is an error} -body {
    searchsizer::spec::load [case limits_bad_max.toml]
} -returnCodes error -match glob -result {spec: */limits_bad_max.toml:20: max is a string, not a number}

test spec-2.14 {a min that is a boolean is an error} -body {
    searchsizer::spec::load [case limits_bad_min.toml]
} -returnCodes error -match glob -result {spec: */limits_bad_min.toml:26: min is true or false, not a number}

test spec-2.15 {two corners of the same name are an error} -body {
    searchsizer::spec::load [case limits_duplicate_corner.toml]
} -returnCodes error -match glob -result {spec: */limits_duplicate_corner.toml:12: duplicate corner 'tt'}

test spec-2.16 {two rows of the same name are an error} -body {
    searchsizer::spec::load [case limits_duplicate_row.toml]
} -returnCodes error -match glob -result {spec: */limits_duplicate_row.toml:24: duplicate row 'delay_1mv'}

test spec-2.17 {a key twice in one table is an error} -body {
    searchsizer::spec::load [case limits_duplicate_key.toml]
} -returnCodes error -match glob -result {spec: */limits_duplicate_key.toml:10: duplicate key 'temp' in \[\[corner\]\]}

test spec-2.18 {an unknown key in a row is an error} -body {
    searchsizer::spec::load [case limits_unknown_key.toml]
} -returnCodes error -match glob -result {spec: */limits_unknown_key.toml:21: unknown key 'typ' in \[\[spec\]\]}

test spec-2.19 {a row naming a corner that is not defined is an error} -body {
    searchsizer::spec::load [case limits_unknown_corner.toml]
} -returnCodes error -match glob -result {spec: */limits_unknown_corner.toml:29: row offset_systematic names corner 'ss_1v2_27', which is not defined}

test spec-2.20 {a table other than corner and spec is an error} -body {
    searchsizer::spec::load [case limits_unknown_table.toml]
} -returnCodes error -match glob -result {spec: */limits_unknown_table.toml:17: unknown table \[\[row\]\]}

test spec-2.21 {a min above the max is an error} -body {
    searchsizer::spec::load [case limits_min_above_max.toml]
} -returnCodes error -match glob -result {spec: */limits_min_above_max.toml:26: row offset_systematic has min 4.5 above max 4.0}

test spec-2.22 {a number with a leading zero is an error, not an octal number} -body {
    searchsizer::spec::load [case limits_leading_zero.toml]
} -returnCodes error -match glob -result {spec: */limits_leading_zero.toml:9: '027' is not a number}

test spec-2.23 {a stretch flag given as a string is an error} -body {
    searchsizer::spec::load [case limits_bad_stretch.toml]
} -returnCodes error -match glob -result {spec: */limits_bad_stretch.toml:22: stretch is a string, not true or false}

test spec-2.24 {an empty out_of_reach list is an error} -body {
    searchsizer::spec::load [case limits_out_of_reach_empty.toml]
} -returnCodes error -match glob -result {spec: */limits_out_of_reach_empty.toml:15: row delay_1mv has an empty out_of_reach list}

test spec-2.25 {an out_of_reach list that names a record twice is an error} -body {
    searchsizer::spec::load [case limits_out_of_reach_twice.toml]
} -returnCodes error -match glob -result {spec: */limits_out_of_reach_twice.toml:15: row delay_1mv names an attempt record twice*}

# files of corners alone, as the crossing corners are kept
test spec-3.1 {a file of corners is read without rows, with the passives of a corner that sets them} -body {
    dict get [searchsizer::spec::load [case characterise/corners_good.toml] 0] corners
} -result {ff_1v0_125 {process ff vdd 1.0 temp 125} ss_1v0_m40_rc_high {process ss vdd 1.0 temp -40 passives high}}

test spec-3.2 {a file of corners is still refused where rows are needed} -body {
    searchsizer::spec::load [case characterise/corners_good.toml]
} -returnCodes error -match glob -result {spec: */corners_good.toml: missing key 'kind'}

test spec-3.3 {a corner with res and no cap is an error} -body {
    searchsizer::spec::load [case characterise/corners_res_only.toml] 0
} -returnCodes error -match glob -result {spec: */corners_res_only.toml:1: corner ss_1v0_m40_rc_high has one of res and cap, not both}

test spec-3.4 {a passive corner other than low or high is an error} -body {
    searchsizer::spec::load [case characterise/corners_res_mid.toml] 0
} -returnCodes error -match glob -result {spec: */corners_res_mid.toml:6: corner ss_1v0_m40_rc_mid has res 'typical', not low or high}

test spec-3.5 {res and cap that differ are an error, as the kit sets both together} -body {
    searchsizer::spec::load [case characterise/corners_res_cap_differ.toml] 0
} -returnCodes error -match glob -result {spec: */corners_res_cap_differ.toml:7: corner ss_1v0_m40_rc_split has res high and cap low, not both the same}

test spec-3.6 {a row in a file of corners is an error} -body {
    searchsizer::spec::load [case characterise/corners_with_row.toml] 0
} -returnCodes error -match glob -result {spec: */corners_with_row.toml: \[\[spec\]\] tables in a file of corners}

test spec-3.7 {a top-level key in a file of corners is an error} -body {
    searchsizer::spec::load [case characterise/corners_with_kit.toml] 0
} -returnCodes error -match glob -result {spec: */corners_with_kit.toml: keys at the top level of a file of corners}

cleanupTests
