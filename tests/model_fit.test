# Model fit tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model_fit.tcl]
set cases [file join $root tests cases model_fit]

proc rows_of {name} {
    return [model_fit::read_rows [file join $::cases $name] 2]
}

proc cubic_of {name} {
    return [model_fit::fit_cubic [rows_of $name] -20 0.02]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Known answers
# A factor of 2 in a1 or a3, or a swapped sign of a3, falls far outside these.
test cubic-1 "a1 = 8 to 0.1%" -body {
    near [dict get [cubic_of cubic.txt] a1] 8.0 0.001
} -result 1

test cubic-2 "a3 = -50 to 10%, with a small fifth-order term in the sweep" -body {
    near [dict get [cubic_of cubic.txt] a3] -50.0 0.10
} -result 1

test cubic-3 "every level up to -20 dBm is fitted" -body {
    dict get [cubic_of cubic.txt] top_dbm
} -result -20.0

test fifth-1 "a strong fifth-order term moves the top of the fit down to -22 dBm" -body {
    set fit [cubic_of fifth.txt]
    list [dict get $fit top_dbm] [expr {[dict get $fit worst_db] <= 0.02}]
} -result {-22.0 1}

test fifth-2 "the levels above the fit keep their residuals for the record" -body {
    llength [dict get [cubic_of fifth.txt] residuals]
} -result 12

test square-1 "detector slope 2.5 V/V^2 from two tones" -body {
    set quiet 0.6
    set points [lmap amplitude {0.01 0.03} {list $amplitude [expr {$quiet + 2.5 * $amplitude ** 2}]}]
    near [dict get [model_fit::fit_square_law $points $quiet] slope] 2.5 1e-9
} -result 1

test square-2 "unequal residuals give the same worst in both orders" -body {
    set points {{0.01 0.60026} {0.03 0.6022}}
    set forward [dict get [model_fit::fit_square_law $points 0.6] worst_db]
    set backward [dict get [model_fit::fit_square_law [lreverse $points] 0.6] worst_db]
    list [expr {$forward == $backward}] [expr {$forward > 0.05}]
} -result {1 1}

test figures-1 "the last value of a name counts" -body {
    dict get [model_fit::read_figures [file join $cases figures_log.txt]] gain_db
} -result 17.7

# Inputs that must fail
test fail-short "three levels at or below -20 dBm" -body {
    cubic_of short.txt
} -returnCodes error -match glob -result "model_fit: 3 levels at or below -20 dBm, at least 4 are needed"

test fail-twice "a level twice" -body {
    cubic_of twice.txt
} -returnCodes error -match glob -result "model_fit: level -30.0 dBm appears twice"

test fail-garbled "a garbled fundamental" -body {
    rows_of garbled.txt
} -returnCodes error -match glob -result "model_fit: *garbled.txt line 6: '7.7e' is not a finite decimal number"

test fail-nan "a fundamental of NaN" -body {
    rows_of nan.txt
} -returnCodes error -match glob -result "model_fit: *nan.txt line 6: 'NaN' is not a finite decimal number"

test fail-missing "a missing sweep" -body {
    rows_of absent.txt
} -returnCodes error -match glob -result "model_fit: sweep file *absent.txt is missing or unreadable"

test fail-error "an ngspice error voids the log" -body {
    model_fit::read_figures [file join $cases error_log.txt]
} -returnCodes error -match glob -result "model_fit: *error_log.txt line 4 reports 'Error: no such vector rfout'"

test fail-figure "a figure of nan" -body {
    model_fit::read_figures [file join $cases nan_log.txt]
} -returnCodes error -match glob -result "model_fit: *nan_log.txt line 4: noise_density is 'nan', not a finite decimal number"

test fail-flat "a detector that does not rise" -body {
    model_fit::fit_square_law {{0.01 0.6} {0.03 0.6022}} 0.6
} -returnCodes error -match glob -result "model_fit: the detector does not rise at a tap amplitude of 0.01 V*"

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
