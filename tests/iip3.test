# IIP3 measurement tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl iip3.tcl]
set cases [file join $root tests cases iip3]

proc sweep_of {name} {
    return [iip3::read_sweep [file join $::cases $name]]
}

proc result_of {name} {
    return [iip3::find [sweep_of $name] $name]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc post {name} {
    return [exec tclsh [file join $::root tcl iip3_post.tcl] [file join $::cases $name]]
}

# Known answer
# A factor of 2 in a1 or a3 moves the intercept by 3 dB, so 0.1 dB holds it.
test cubic-1 "compressive cubic with its IIP3 at -2 dBm, to 0.1 dB" -body {
    near [dict get [result_of cubic.txt] iip3_dbm] -2.0 0.1
} -result 1

test cubic-2 "expansive cubic of the same size gives the same IIP3" -body {
    near [dict get [result_of expansive.txt] iip3_dbm] -2.0 0.1
} -result 1

test cubic-3 "the slopes found are those of the ideal lines" -body {
    set result [result_of cubic.txt]
    list [near [dict get $result im3_slope] 3.0 0.01] [near [dict get $result fundamental_slope] 1.0 0.05]
} -result {1 1}

test cubic-4 "the run ends where the fundamental bends" -body {
    set result [result_of cubic.txt]
    list [dict get $result from_dbm] [dict get $result to_dbm] [dict get $result levels]
} -result {-40.0 -22.0 7}

test cubic-5 "the post script prints the same figure and the range" -body {
    set output [post cubic.txt]
    regexp -line {^iip3_dbm = (\S+)$} $output -> value
    regexp -line {^range_from_dbm = (\S+)$} $output -> from
    regexp -line {^range_to_dbm = (\S+)$} $output -> to
    list [near $value -2.0 0.1] $from $to
} -result {1 -40.0000 -22.0000}

test floor-1 "a floor under the smallest products moves the run up" -body {
    set result [result_of floor.txt]
    list [near [dict get $result iip3_dbm] -2.0 0.1] [dict get $result from_dbm]
} -result {1 -31.0}

# Uneven levels, both orders
test uneven-rising "uneven levels in rising order" -body {
    set result [result_of uneven_rising.txt]
    list [near [dict get $result iip3_dbm] -2.0 0.1] [dict get $result from_dbm] [dict get $result to_dbm]
} -result {1 -41.0 -24.0}

test uneven-falling "the same levels in falling order give the same result" -body {
    expr {[result_of uneven_falling.txt] eq [result_of uneven_rising.txt]}
} -result 1

# Unequal products, both orders
test unequal-upper "the upper product 1 dB higher sets the IIP3" -body {
    set result [result_of upper_worse.txt]
    list [dict get $result side] [near [dict get $result iip3_dbm] -2.5 0.1] \
        [near [dict get $result lower_dbm] -2.0 0.1]
} -result {upper 1 1}

test unequal-lower "the lower product 1 dB higher sets the IIP3" -body {
    set result [result_of lower_worse.txt]
    list [dict get $result side] [near [dict get $result iip3_dbm] -2.5 0.1] \
        [near [dict get $result upper_dbm] -2.0 0.1]
} -result {lower 1 1}

# Inputs that must fail
test fail-missing "a missing file" -body {
    sweep_of absent.txt
} -returnCodes error -match glob -result "*missing or unreadable*"

test fail-garbled "a garbled line" -body {
    sweep_of garbled.txt
} -returnCodes error -match glob -result "*line 6: expected 'PIN_DBM FUND_LOW_DBM FUND_HIGH_DBM IM3_LOW_DBM IM3_HIGH_DBM', got '-34.0 -16.0 -16.0 -7'*"

test fail-nan "a product that is not a number" -body {
    sweep_of nan.txt
} -returnCodes error -match glob -result "*line 5: expected*got '-37.0 -19.0 -19.0 nan -85.0'*"

test fail-overflow "a product that overflows to Inf" -body {
    sweep_of overflow.txt
} -returnCodes error -match glob -result "iip3: *overflow.txt line 5: expected*got '-37.0 -19.0 -19.0 1e400 -85.0' ('1e400' is not a finite decimal number)"

test fail-octal "a level with a leading zero is not read as octal" -body {
    sweep_of octal.txt
} -returnCodes error -match glob -result "iip3: *octal.txt line 6: expected*got '-034 -16.0 -16.0 -76.0 -76.0' ('-034' is not a finite decimal number)"

test fail-twice "a level that appears twice" -body {
    sweep_of twice.txt
} -returnCodes error -match glob -result "*line 6: level -40.0 dBm appears twice*"

test fail-short "too few levels" -body {
    result_of short.txt
} -returnCodes error -match glob -result "*2 levels, at least 3 are needed*"

test fail-flat "no run with an IM3 slope near 3" -body {
    result_of flat.txt
} -returnCodes error -match glob -result "*no 3 neighbouring levels with IM3 slopes within 0.20 of 3*"

test fail-post "the post script exits non-zero on a missing sweep" -body {
    catch {post absent.txt} message options
    list [dict get $options -errorcode] [string match "*missing or unreadable*" $message]
} -match glob -result {{CHILDSTATUS * 1} 1}

test fail-post-flat "the post script exits non-zero where no slope is near 3" -body {
    catch {post flat.txt} message options
    dict get $options -errorcode
} -match glob -result "CHILDSTATUS * 1"

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
