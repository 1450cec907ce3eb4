# P1dB measurement tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass}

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

# Numbers that are not finite decimals
# Each glob holds the proc's own wording, which Tcl's own number errors never contain.
test fail-hex "a gain in hex is not read as 17 dB" -body {
    sweep_of hex.txt
} -returnCodes error -match glob -result "p1db: *hex.txt line 6: expected 'PIN_DBM GAIN_DB', got '-26.0 0x11' ('0x11' is not a finite decimal number)"

test fail-octal "a gain with a leading zero is not read as octal" -body {
    sweep_of octal.txt
} -returnCodes error -match glob -result "p1db: *octal.txt line 6: expected 'PIN_DBM GAIN_DB', got '-26.0 017' ('017' is not a finite decimal number)"

test fail-nan "a gain of NaN" -body {
    sweep_of nan.txt
} -returnCodes error -match glob -result "p1db: *nan.txt line 6: expected 'PIN_DBM GAIN_DB', got '-26.0 NaN' ('NaN' is not a finite decimal number)"

test fail-inf "a gain of Inf" -body {
    sweep_of inf.txt
} -returnCodes error -match glob -result "p1db: *inf.txt line 6: expected 'PIN_DBM GAIN_DB', got '-26.0 Inf' ('Inf' is not a finite decimal number)"

test fail-overflow "a gain that overflows to Inf" -body {
    sweep_of overflow.txt
} -returnCodes error -match glob -result "p1db: *overflow.txt line 6: expected 'PIN_DBM GAIN_DB', got '-26.0 1e400' ('1e400' is not a finite decimal number)"

test fail-post-hex "the post script prints no figure for a gain in hex" -body {
    catch {exec tclsh [file join $root tcl p1db_post.tcl] [file join $cases hex.txt]} message options
    list [dict get $options -errorcode] [string match "*'0x11' is not a finite decimal number*" $message] \
        [string match "*p1db_dbm*" $message]
} -match glob -result {{CHILDSTATUS * 1} 1 0}

# Number forms of the shared reader
test forms-accepted "plain decimals are read at their decimal value" -body {
    lmap word {0 -0 +5 17 16.97 -30.0 5. .5 -.5 0.25 1e3 -3.00000000e+01 1.0e-08 1E+308 1e-400} {
        expr {[sweep::is_decimal $word] ? double($word) : "refused $word"}
    }
} -result {0.0 0.0 5.0 17.0 16.97 -30.0 5.0 0.5 -0.5 0.25 1000.0 -30.0 1e-8 1e+308 0.0}

test forms-refused "other number forms of Tcl, NaN, Inf and overflow are refused" -body {
    lmap word {
        0x11 0X11 0o17 0b101 017 -017 00.5 08 1_000
        NaN nan NAN -nan +NaN Inf inf INF -Inf +inf -INF Infinity -infinity
        1e400 -1e400 1.8e308 . e5 1e 1.69e +-1 {} { 1} 1,5 1.5.2
    } {
        sweep::is_decimal $word
    }
} -result [lrepeat 34 0]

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
