package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
lappend auto_path [file join [testhelpers::root] sizer]
package require searchsizer::spec
package require searchsizer::corners

set max_row {figure delay.delay_ns max 1.5 unit ns stretch 0}
set min_row {figure gain.gain_db min 20 unit dB stretch 0}
set both_row {figure offset.offset_mv min -4.0 max 4.0 unit mV stretch 0}

proc locked {} {
    return [searchsizer::spec::load [file join [testhelpers::root] signoff comparator.limits.toml]]
}

# max row
test corners-1.1 {a max row picks the greatest value, greatest in the middle} -body {
    searchsizer::corners::worst $max_row {tt 0.9 ss_1v0_125 1.6 ff_1v4_m40 0.4}
} -result {ss_1v0_125 1.6}

test corners-1.2 {a max row picks the greatest value in either order} -body {
    list [searchsizer::corners::worst $max_row {tt 0.9 ss_1v0_125 1.6}] \
        [searchsizer::corners::worst $max_row {ss_1v0_125 1.6 tt 0.9}]
} -result {{ss_1v0_125 1.6} {ss_1v0_125 1.6}}

test corners-1.3 {equal values in a max row give the first corner} -body {
    list [searchsizer::corners::worst $max_row {tt 1.2 ff_1v4_m40 0.4 ss_1v0_125 1.2}] \
        [searchsizer::corners::worst $max_row {ss_1v0_125 1.2 ff_1v4_m40 0.4 tt 1.2}]
} -result {{tt 1.2} {ss_1v0_125 1.2}}

test corners-1.4 {an unresolved corner is worse than any number in a max row, in either order} -body {
    list [searchsizer::corners::worst $max_row {tt 0.9 ss_1v0_m40 unresolved ff_1v4_m40 1e9}] \
        [searchsizer::corners::worst $max_row {ss_1v0_m40 unresolved tt 0.9 ff_1v4_m40 1e9}]
} -result {{ss_1v0_m40 unresolved} {ss_1v0_m40 unresolved}}

test corners-1.5 {two unresolved corners give the first of them} -body {
    searchsizer::corners::worst $max_row {tt 0.9 fs_1v0_m40 unresolved ss_1v0_m40 unresolved}
} -result {fs_1v0_m40 unresolved}

# min row
test corners-2.1 {a min row picks the least value, least in the middle} -body {
    searchsizer::corners::worst $min_row {tt 32 ss_1v0_m40 18 ff_1v4_125 25}
} -result {ss_1v0_m40 18}

test corners-2.2 {a min row picks the least value in either order} -body {
    list [searchsizer::corners::worst $min_row {tt 32 ss_1v0_m40 18}] \
        [searchsizer::corners::worst $min_row {ss_1v0_m40 18 tt 32}]
} -result {{ss_1v0_m40 18} {ss_1v0_m40 18}}

test corners-2.3 {equal values in a min row give the first corner} -body {
    list [searchsizer::corners::worst $min_row {tt 21 ff_1v4_125 40 ss_1v0_m40 21}] \
        [searchsizer::corners::worst $min_row {ss_1v0_m40 21 ff_1v4_125 40 tt 21}]
} -result {{tt 21} {ss_1v0_m40 21}}

test corners-2.4 {an unresolved corner in a min row is an error} -body {
    searchsizer::corners::worst $min_row {tt 32 ss_1v0_m40 unresolved}
} -returnCodes error -result {corners: corner ss_1v0_m40 did not resolve, which a row with a min cannot judge}

test corners-2.5 {an unresolved corner in a row with both bounds is an error} -body {
    searchsizer::corners::worst $both_row {ss_1v0_m40 unresolved tt 0.5}
} -returnCodes error -result {corners: corner ss_1v0_m40 did not resolve, which a row with a min cannot judge}

# row with both bounds
test corners-3.1 {a row with both bounds picks the least margin, nearest the min in the middle} -body {
    searchsizer::corners::worst $both_row {tt 3.0 fs_1v0_m40 -3.5 sf_1v0_m40 0.2}
} -result {fs_1v0_m40 -3.5}

test corners-3.2 {a row with both bounds picks the least margin in either order, nearest the max} -body {
    list [searchsizer::corners::worst $both_row {tt -3.0 sf_1v0_m40 3.5}] \
        [searchsizer::corners::worst $both_row {sf_1v0_m40 3.5 tt -3.0}]
} -result {{sf_1v0_m40 3.5} {sf_1v0_m40 3.5}}

test corners-3.3 {a value outside the bounds is worse than one inside, and the further out the worse} -body {
    list [searchsizer::corners::worst $both_row {tt 3.9 fs_1v0_m40 -4.5 sf_1v0_m40 4.2}] \
        [searchsizer::corners::worst $both_row {sf_1v0_m40 4.2 tt 3.9 fs_1v0_m40 -4.5}]
} -result {{fs_1v0_m40 -4.5} {fs_1v0_m40 -4.5}}

test corners-3.4 {equal margins at both bounds give the first corner} -body {
    list [searchsizer::corners::worst $both_row {tt 3.0 ss_1v0_125 0 fs_1v0_m40 -3.0}] \
        [searchsizer::corners::worst $both_row {fs_1v0_m40 -3.0 ss_1v0_125 0 tt 3.0}]
} -result {{tt 3.0} {fs_1v0_m40 -3.0}}

# faulty input
test corners-4.1 {a corner with an empty value is an error naming the corner} -body {
    searchsizer::corners::worst $max_row {tt 0.9 ss_1v0_125 {} ff_1v4_m40 0.4}
} -returnCodes error -result {corners: corner ss_1v0_125 has no value}

test corners-4.2 {a value that is not a number is an error naming the corner} -body {
    searchsizer::corners::worst $max_row {tt 0.9 ss_1v0_125 1.6ns}
} -returnCodes error -result {corners: corner ss_1v0_125 has value '1.6ns', not a number}

test corners-4.3 {a hexadecimal value is an error} -body {
    searchsizer::corners::worst $min_row {tt 32 ss_1v0_m40 0x10}
} -returnCodes error -result {corners: corner ss_1v0_m40 has value '0x10', not a number}

test corners-4.4 {NaN is an error} -body {
    searchsizer::corners::worst $both_row {tt NaN}
} -returnCodes error -result {corners: corner tt has value 'NaN', not a number}

test corners-4.5 {an empty dict of values is an error} -body {
    searchsizer::corners::worst $max_row {}
} -returnCodes error -result {corners: no values}

test corners-4.6 {a row with neither min nor max is an error} -body {
    searchsizer::corners::worst {figure delay.delay_ns unit ns stretch 0} {tt 0.9}
} -returnCodes error -result {corners: the row has neither min nor max}

test corners-4.7 {values that are not a dict are an error} -body {
    searchsizer::corners::worst $max_row {tt 0.9 ss_1v0_125}
} -returnCodes error -result {corners: the values are not a dict of corner and value}

test corners-4.8 {a value with a leading zero is read as decimal, not as octal} -body {
    list [searchsizer::corners::worst $max_row {tt 9 ss_1v0_125 010}] \
        [searchsizer::corners::worst $max_row {ss_1v0_125 010 tt 9}]
} -result {{ss_1v0_125 010} {ss_1v0_125 010}}

# meets
test corners-5.1 {a max row is met at its max and missed just above it} -body {
    list [searchsizer::corners::meets $max_row 1.5] [searchsizer::corners::meets $max_row 1.5001]
} -result {1 0}

test corners-5.2 {a min row is met at its min and missed just below it} -body {
    list [searchsizer::corners::meets $min_row 20] [searchsizer::corners::meets $min_row 19.999]
} -result {1 0}

test corners-5.3 {a row with both bounds is missed just past each bound and met at each} -body {
    list [searchsizer::corners::meets $both_row -4.0001] [searchsizer::corners::meets $both_row -4.0] \
        [searchsizer::corners::meets $both_row 4.0] [searchsizer::corners::meets $both_row 4.0001]
} -result {0 1 1 0}

test corners-5.4 {an unresolved value never meets} -body {
    searchsizer::corners::meets $max_row unresolved
} -result 0

test corners-5.5 {an empty or garbled value is an error, not a miss} -body {
    list [catch {searchsizer::corners::meets $max_row {}} first] $first \
        [catch {searchsizer::corners::meets $max_row fast} second] $second
} -result {1 {corners: an empty value cannot be judged} 1 {corners: value 'fast' is not a number}}

# selection over the locked specification
set nine {tt ss_1v0_m40 ss_1v0_125 ff_1v4_m40 ff_1v4_125 sf_1v0_m40 fs_1v0_m40 sf_1v4_125 fs_1v4_125}
set delays {0.6 1.9 1.6 0.3 0.4 2.1 1.2 0.5 0.5}
set offsets {-1.0 2.0 -2.5 0.5 0.7 3.8 3.5 -0.2 0.1}
set predictions {}
foreach corner $nine delay $delays offset $offsets {
    dict set predictions $corner [dict create delay_ns $delay offset_mv $offset]
}
set figures {delay_1mv delay_ns delay_1mv_tt delay_ns offset_sigma offset_mv offset_systematic offset_mv}

test corners-6.1 {select picks each row's worst over the corners the row applies to} -body {
    searchsizer::corners::select [locked] $predictions $figures
} -result {delay_1mv {sf_1v0_m40 2.1} offset_sigma {fs_1v0_m40 3.5} offset_systematic {sf_1v0_m40 3.8} delay_1mv_tt {tt 0.6}}

test corners-6.2 {select lists the rows it skipped} -body {
    searchsizer::corners::select [locked] $predictions $figures skipped
    set skipped
} -result {noise_rms energy_1v2 idd_stopped kickback area}

test corners-6.3 {a corner missing from the predictions is an error} -body {
    searchsizer::corners::select [locked] [dict remove $predictions sf_1v4_125] $figures
} -returnCodes error -result {corners: row delay_1mv: no predictions at corner sf_1v4_125}

test corners-6.4 {a figure missing at one corner is an error} -body {
    set partial $predictions
    dict unset partial fs_1v0_m40 offset_mv
    searchsizer::corners::select [locked] $partial $figures
} -returnCodes error -result {corners: row offset_sigma: no figure offset_mv at corner fs_1v0_m40}

test corners-6.5 {a row that is not in the specification is an error} -body {
    searchsizer::corners::select [locked] $predictions {delay_1mv delay_ns gain_db gain_db}
} -returnCodes error -result {corners: row 'gain_db' is not in the specification}

test corners-6.6 {an empty value at a corner is an error naming the row and the corner} -body {
    set partial $predictions
    dict set partial ff_1v4_125 delay_ns {}
    searchsizer::corners::select [locked] $partial {delay_1mv delay_ns}
} -returnCodes error -result {corners: row delay_1mv: corner ff_1v4_125 has no value}

cleanupTests
