# Two-tone third-order intercept

source [file join [file dirname [file normalize [info script]]] sweep.tcl]

namespace eval iip3 {
    namespace export read_sweep find

    # Slope tolerances and the least number of levels in a run
    variable im3_tolerance 0.2
    variable fundamental_tolerance 0.05
    variable least_levels 3
}

# Read a sweep file
#
# Each level is a line "PIN_DBM FUND_LOW_DBM FUND_HIGH_DBM IM3_LOW_DBM
# IM3_HIGH_DBM": the input level per tone, then the two fundamentals and the
# lower and upper IM3 products at the output. Blank lines and lines starting
# with # are skipped. Levels may come in any order and are returned sorted.
# Anything else, a number that is not a finite decimal included, is an error,
# so a truncated or garbled simulation log never turns into a figure.
proc iip3::read_sweep {path} {
    set points {}
    set seen [dict create]
    foreach entry [sweep::data_lines $path iip3] {
        lassign $entry number text words
        set expected "iip3: $path line $number: expected 'PIN_DBM FUND_LOW_DBM FUND_HIGH_DBM IM3_LOW_DBM IM3_HIGH_DBM', got '$text'"
        if {[llength $words] != 5} {
            error $expected
        }
        foreach word $words {
            if {![sweep::is_decimal $word]} {
                error "$expected ('$word' is not a finite decimal number)"
            }
        }
        set level [expr {double([lindex $words 0])}]
        if {[dict exists $seen $level]} {
            error "iip3: $path line $number: level [lindex $words 0] dBm appears twice"
        }
        dict set seen $level $number
        set point {}
        foreach word $words {
            lappend point [expr {double($word)}]
        }
        lappend points $point
    }
    if {[llength $points] == 0} {
        error "iip3: $path holds no levels"
    }
    return [lsort -real -index 0 $points]
}

# Fit a least-squares slope of ys against xs
proc iip3::slope {xs ys} {
    set count [llength $xs]
    set x_mean [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set y_mean [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set covariance 0.0
    set variance 0.0
    foreach x $xs y $ys {
        set covariance [expr {$covariance + ($x - $x_mean) * ($y - $y_mean)}]
        set variance [expr {$variance + ($x - $x_mean) ** 2}]
    }
    return [expr {$covariance / $variance}]
}

# Average a list
proc iip3::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Split a run of levels into columns
#
# The fundamental is the mean of the two tones in dB.
proc iip3::columns {points} {
    set columns [dict create level {} fundamental {} lower {} upper {}]
    foreach point $points {
        lassign $point level fund_low fund_high im3_low im3_high
        dict lappend columns level $level
        dict lappend columns fundamental [expr {($fund_low + $fund_high) / 2.0}]
        dict lappend columns lower $im3_low
        dict lappend columns upper $im3_high
    }
    return $columns
}

# Extrapolate one run of levels
#
# The intercept is that of the ideal lines, slope 1 through the fundamentals and
# slope 3 through the products, which is the mean over the levels of
# PIN + (FUND - IM3) / 2. Those intercepts of each level are kept for the
# record. The fitted slopes only judge whether the run is fit for that
# extrapolation.
proc iip3::fit {points} {
    set columns [columns $points]
    set levels [dict get $columns level]
    set result [dict create \
        fundamental_slope [slope $levels [dict get $columns fundamental]] \
        gain_db [mean [lmap level $levels fund [dict get $columns fundamental] {
            expr {$fund - $level}
        }]]]
    foreach side {lower upper} {
        set intercepts [lmap level $levels \
            fund [dict get $columns fundamental] product [dict get $columns $side] {
            expr {$level + ($fund - $product) / 2.0}
        }]
        dict set result ${side}_slope [slope $levels [dict get $columns $side]]
        dict set result ${side}_dbm [mean $intercepts]
        dict set result ${side}_intercepts $intercepts
    }
    return $result
}

# Take the slopes between neighbouring levels
#
# Returns one list "FUNDAMENTAL LOWER UPPER" for each step up in level.
proc iip3::steps {points} {
    set columns [columns $points]
    set levels [dict get $columns level]
    set steps {}
    for {set index 1} {$index < [llength $levels]} {incr index} {
        set pair [lrange $levels $index-1 $index]
        set step {}
        foreach name {fundamental lower upper} {
            lappend step [slope $pair [lrange [dict get $columns $name] $index-1 $index]]
        }
        lappend steps $step
    }
    return $steps
}

# Find the IIP3 of one sweep
#
# The run of levels is the lowest one in which every step between neighbours
# has both IM3 slopes within im3_tolerance of 3 and a fundamental slope within
# fundamental_tolerance of 1, and it goes on as long as the steps do. A
# numerical floor under the smallest products thus moves the start up, and
# compression or higher-order terms end the run. The result is the lower
# intercept of the two sides.
proc iip3::find {points {label sweep}} {
    variable im3_tolerance
    variable fundamental_tolerance
    variable least_levels

    set count [llength $points]
    if {$count < $least_levels} {
        error "iip3: $label has $count levels, at least $least_levels are needed"
    }

    # Mark the steps that keep the ideal slopes
    set steps [steps $points]
    set good {}
    foreach step $steps {
        lassign $step fundamental lower upper
        lappend good [expr {abs($fundamental - 1.0) <= $fundamental_tolerance
            && abs($lower - 3.0) <= $im3_tolerance
            && abs($upper - 3.0) <= $im3_tolerance}]
    }

    # Take the lowest run of good steps that spans enough levels
    set first -1
    for {set index 0} {$index < [llength $good]} {incr index} {
        if {![lindex $good $index]} {
            continue
        }
        set last $index
        while {$last + 1 < [llength $good] && [lindex $good $last+1]} {
            incr last
        }
        if {$last - $index + 2 >= $least_levels} {
            set first $index
            break
        }
        set index $last
    }

    if {$first < 0} {
        set listing {}
        foreach step $steps point [lrange $points 0 end-1] next [lrange $points 1 end] {
            lappend listing [format "%s to %s dBm: %s" [lindex $point 0] [lindex $next 0] \
                [join [lmap value $step {format %.2f $value}] /]]
        }
        error [format "iip3: %s has no %d neighbouring levels with IM3 slopes within %.2f of 3 and a fundamental slope within %.2f of 1 (fundamental/lower/upper slopes, %s)" \
            $label $least_levels $im3_tolerance $fundamental_tolerance [join $listing ", "]]
    }

    # Extrapolate over the run and pick the worse product
    set run [lrange $points $first $last+1]
    set fit [fit $run]
    set side [expr {[dict get $fit lower_dbm] <= [dict get $fit upper_dbm] ? "lower" : "upper"}]
    return [dict merge $fit [dict create \
        iip3_dbm [dict get $fit ${side}_dbm] \
        side $side \
        im3_slope [dict get $fit ${side}_slope] \
        intercepts [dict get $fit ${side}_intercepts] \
        from_dbm [lindex $run 0 0] \
        to_dbm [lindex $run end 0] \
        levels [llength $run]]]
}
