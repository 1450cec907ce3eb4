# Input 1 dB compression point

source [file join [file dirname [file normalize [info script]]] sweep.tcl]

namespace eval p1db {
    namespace export read_sweeps find worst
}

# Read a sweep file
#
# Each sweep starts with a line "sweep LABEL" and holds lines "PIN_DBM GAIN_DB".
# Blank lines and lines starting with # are skipped. Anything else, a number
# that is not a finite decimal included, is an error, so a truncated or garbled
# simulation log never turns into a figure.
proc p1db::read_sweeps {path} {
    set sweeps [dict create]
    set label ""
    foreach entry [sweep::data_lines $path p1db] {
        lassign $entry number text words
        if {[lindex $words 0] eq "sweep"} {
            if {[llength $words] != 2} {
                error "p1db: $path line $number: expected 'sweep LABEL', got '$text'"
            }
            set label [lindex $words 1]
            if {[dict exists $sweeps $label]} {
                error "p1db: $path line $number: sweep $label appears twice"
            }
            dict set sweeps $label {}
            continue
        }
        if {$label eq ""} {
            error "p1db: $path line $number: a point comes before any 'sweep LABEL' line"
        }
        set expected "p1db: $path line $number: expected 'PIN_DBM GAIN_DB', got '$text'"
        if {[llength $words] != 2} {
            error $expected
        }
        foreach word $words {
            if {![sweep::is_decimal $word]} {
                error "$expected ('$word' is not a finite decimal number)"
            }
        }
        dict lappend sweeps $label [lmap word $words {expr {double($word)}}]
    }
    if {[dict size $sweeps] == 0} {
        error "p1db: $path holds no sweep"
    }
    return $sweeps
}

# Find the 1 dB point of one sweep
#
# The gain at the lowest power is the small-signal reference. The result is the
# input power where the gain first falls 1 dB below it, interpolated linearly
# between the two points that straddle the crossing.
proc p1db::find {points {label sweep}} {
    if {[llength $points] < 3} {
        error "p1db: $label has [llength $points] points, at least 3 are needed"
    }
    set previous ""
    foreach point $points {
        lassign $point pin gain
        if {$previous ne "" && $pin <= $previous} {
            error "p1db: $label powers are not strictly increasing ($pin dBm after $previous dBm)"
        }
        set previous $pin
    }

    set reference [lindex $points 0 1]
    set target [expr {$reference - 1.0}]
    lassign [lindex $points 0] last_pin last_gain
    foreach point [lrange $points 1 end] {
        lassign $point pin gain
        if {$gain <= $target} {
            set fraction [expr {($last_gain - $target) / ($last_gain - $gain)}]
            return [expr {$last_pin + $fraction * ($pin - $last_pin)}]
        }
        set last_pin $pin
        set last_gain $gain
    }
    set drop [expr {$reference - [lindex $points end 1]}]
    error [format "p1db: %s never compresses by 1 dB (%.3f dB at %s dBm)" $label $drop [lindex $points end 0]]
}

# Pick the lowest 1 dB point of several sweeps
proc p1db::worst {sweeps} {
    set result ""
    dict for {label points} $sweeps {
        set value [find $points $label]
        if {$result eq "" || $value < [lindex $result 1]} {
            set result [list $label $value]
        }
    }
    return $result
}
