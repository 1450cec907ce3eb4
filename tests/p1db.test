# P1dB measurement tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl p1db.tcl]
set cases [file join $root tests cases p1db]

proc sweep_of {name} {
    return [p1db::read_sweeps [file join $::cases $name]]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Known answer
test cubic-1 "cubic with its 1 dB point at -15 dBm, to 0.1 dB" -body {
    set value [p1db::find [dict get [sweep_of cubic.txt] cubic] cubic]
    near $value -15.0 0.1
} -result 1

test cubic-2 "the post script prints the same figure" -body {
    set output [exec tclsh [file join $root tcl p1db_post.tcl] [file join $cases cubic.txt]]
    regexp -line {^p1db_dbm = (\S+)$} $output -> value
    near $value -15.0 0.1
} -result 1

# Inputs that must fail
test fail-linear "a sweep that never compresses" -body {
    p1db::find [dict get [sweep_of linear.txt] linear] linear
} -returnCodes error -match glob -result "*never compresses by 1 dB*"

test fail-missing "a missing file" -body {
    sweep_of absent.txt
} -returnCodes error -match glob -result "*missing or unreadable*"

test fail-garbled "a garbled line" -body {
    sweep_of garbled.txt
} -returnCodes error -match glob -result "*line 6: expected 'PIN_DBM GAIN_DB', got '-26.0 1.69e'*"

test fail-short "too few points" -body {
    p1db::find [dict get [sweep_of short.txt] short] short
} -returnCodes error -match glob -result "*2 points, at least 3 are needed*"

test fail-order "powers out of order" -body {
    p1db::find [dict get [sweep_of unordered.txt] unordered] unordered
} -returnCodes error -match glob -result "*not strictly increasing (-28.0 dBm after -26.0 dBm)*"

test fail-post "the post script exits non-zero on a bad sweep" -body {
    catch {exec tclsh [file join $root tcl p1db_post.tcl] [file join $cases linear.txt]} message options
    dict get $options -errorcode
} -match glob -result "CHILDSTATUS * 1"

# Worst of unequal sweeps, both orders
test worst-first "the lower 1 dB point given first" -body {
    lassign [p1db::worst [sweep_of worst_first.txt]] label value
    list $label [near $value -15.0 0.1]
} -result {low 1}

test worst-last "the lower 1 dB point given last" -body {
    lassign [p1db::worst [sweep_of worst_last.txt]] label value
    list $label [near $value -15.0 0.1]
} -result {low 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
