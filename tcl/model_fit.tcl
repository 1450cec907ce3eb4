# Model parameter fits

source [file join [file dirname [info script]] sweep.tcl]
source [file join [file dirname [info script]] iip3.tcl]

namespace eval model_fit {
    namespace export read_figures read_rows twotone_sweep available fit_cubic fit_square_law

    # Least levels of a cubic fit
    variable least_levels 4
}

# Read the last "name = number" of each name in a simulation log
#
# A line starting with "Error" voids the whole log, as it voids an ngspice run.
proc model_fit::read_figures {path} {
    set figures [dict create]
    set number 0
    foreach line [sweep::read_lines $path model_fit] {
        incr number
        if {[regexp {^Error} $line]} {
            error "model_fit: $path line $number reports '[string trim $line]'"
        }
        if {[regexp {^([a-z_0-9]+) = (\S+)$} [string trim $line] -> name value]} {
            if {![sweep::is_decimal $value]} {
                error "model_fit: $path line $number: $name is '$value', not a finite decimal number"
            }
            dict set figures $name [expr {double($value)}]
        }
    }
    return $figures
}

# Read the rows of a sweep file, each of count finite decimals
proc model_fit::read_rows {path count} {
    set rows {}
    foreach entry [sweep::data_lines $path model_fit] {
        lassign $entry number text words
        if {[llength $words] != $count} {
            error "model_fit: $path line $number: expected $count numbers, got '$text'"
        }
        foreach word $words {
            if {![sweep::is_decimal $word]} {
                error "model_fit: $path line $number: '$word' is not a finite decimal number"
            }
        }
        lappend rows [lmap word $words {expr {double($word)}}]
    }
    if {[llength $rows] == 0} {
        error "model_fit: $path holds no rows"
    }
    return $rows
}

# Write the two-tone sweep that a model testbench log holds
#
# Each "twotone: PIN FUND_LOW FUND_HIGH IM3_LOW IM3_HIGH" line of the log becomes
# a line of the sweep file that iip3::read_sweep reads.
proc model_fit::twotone_sweep {log path} {
    set channel [open $path w]
    puts $channel "# model two-tone sweep: power per tone, fundamentals at 1000 and 1002 MHz, IM3 at 998 and 1004 MHz (dBm)"
    foreach line [sweep::read_lines $log model_fit] {
        if {[regexp {^twotone: (.*)$} $line -> values]} {
            puts $channel $values
        }
    }
    close $channel
}

# Available voltage amplitude of a 50-ohm source
proc model_fit::available {power_dbm} {
    return [expr {sqrt(0.1 * pow(10.0, $power_dbm / 10.0))}]
}

# Fit a straight line by least squares
#
# Returns the intercept and the slope, from the slope proc of the IIP3 fit.
proc model_fit::line {points} {
    set xs [lmap point $points {lindex $point 0}]
    set ys [lmap point $points {lindex $point 1}]
    if {[llength [lsort -unique -real $xs]] < 2} {
        error "model_fit: the levels of the cubic fit are all equal"
    }
    set slope [iip3::slope $xs $ys]
    return [list [expr {[iip3::mean $ys] - $slope * [iip3::mean $xs]}] $slope]
}

proc model_fit::cubic_residual {a1 a3 level fundamental} {
    set amplitude [available $level]
    set model [expr {$a1 * $amplitude + 0.75 * $a3 * $amplitude ** 3}]
    if {$model <= 0.0} {
        error [format "model_fit: the cubic has no positive fundamental at %.1f dBm" $level]
    }
    return [expr {20.0 * log10($fundamental / $model)}]
}

# Fit y = a1 x + a3 x^3 to a single-tone sweep
#
# Rows are "PIN_DBM FUNDAMENTAL_V", the fundamental at the output for a tone of
# that available power. A tone of amplitude A gives a fundamental of
# a1 A + (3/4) a3 A^3, so the gain is a straight line in A^2 until the
# fifth-order term shows. The fit takes the most levels from the bottom up, to
# top_dbm at most, whose residuals all stay within tolerance_db.
proc model_fit::fit_cubic {rows top_dbm tolerance_db} {
    variable least_levels

    set sweep [lsort -real -index 0 $rows]
    set previous ""
    foreach row $sweep {
        lassign $row level fundamental
        if {$level eq $previous} {
            error "model_fit: level $level dBm appears twice"
        }
        if {$fundamental <= 0.0} {
            error "model_fit: the fundamental at $level dBm is not positive"
        }
        set previous $level
    }

    set points {}
    foreach row $sweep {
        lassign $row level fundamental
        if {$level <= $top_dbm} {
            lappend points [list [expr {[available $level] ** 2}] [expr {$fundamental / [available $level]}]]
        }
    }
    if {[llength $points] < $least_levels} {
        error "model_fit: [llength $points] levels at or below $top_dbm dBm, at least $least_levels are needed"
    }

    for {set count [llength $points]} {$count >= $least_levels} {incr count -1} {
        lassign [line [lrange $points 0 $count-1]] a1 slope
        set a3 [expr {4.0 / 3.0 * $slope}]
        set worst 0.0
        foreach row [lrange $sweep 0 $count-1] {
            set worst [expr {max($worst, abs([cubic_residual $a1 $a3 {*}$row]))}]
        }
        if {$worst <= $tolerance_db} {
            break
        }
    }
    if {$worst > $tolerance_db} {
        error [format "model_fit: the cubic misses the lowest %d levels by %.4f dB, more than %.3f dB" \
            $least_levels $worst $tolerance_db]
    }

    set residuals {}
    foreach row $sweep {
        lappend residuals [list {*}$row [cubic_residual $a1 $a3 {*}$row]]
    }
    return [dict create a1 $a1 a3 $a3 worst_db $worst top_dbm [lindex $sweep $count-1 0] \
        residuals $residuals]
}

# Fit a square-law detector through its no-tone level
#
# Each point is "TAP_AMPLITUDE_V LEVEL_V". The shift over quiet is k A^2, and k is
# the least-squares slope through the origin. A point that does not rise above
# quiet is an error.
proc model_fit::fit_square_law {points quiet} {
    if {[llength $points] == 0} {
        error "model_fit: no detector points"
    }
    set numerator 0.0
    set denominator 0.0
    foreach point $points {
        lassign $point amplitude level
        set shift [expr {$level - $quiet}]
        if {$shift <= 0.0 || $amplitude <= 0.0} {
            error [format "model_fit: the detector does not rise at a tap amplitude of %.4g V (shift %.4g V)" \
                $amplitude $shift]
        }
        set numerator [expr {$numerator + $shift * $amplitude ** 2}]
        set denominator [expr {$denominator + $amplitude ** 4}]
    }
    set slope [expr {$numerator / $denominator}]
    set worst 0.0
    set residuals {}
    foreach point $points {
        lassign $point amplitude level
        set residual [expr {10.0 * log10(($level - $quiet) / ($slope * $amplitude ** 2))}]
        set worst [expr {max($worst, abs($residual))}]
        lappend residuals [list $amplitude $level $residual]
    }
    return [dict create slope $slope worst_db $worst residuals $residuals]
}
