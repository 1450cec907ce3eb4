#!/usr/bin/env tclsh
# P1dB from a bench sweep

source [file join [file dirname [info script]] p1db.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tcl/p1db_post.tcl SWEEP_FILE"
    exit 2
}

if {[catch {
    set sweeps [p1db::read_sweeps [lindex $argv 0]]
    dict for {label points} $sweeps {
        puts [format "p1db_%s_dbm = %.4f" $label [p1db::find $points $label]]
    }
    lassign [p1db::worst $sweeps] label value
    puts [format "p1db_dbm = %.4f" $value]
} message]} {
    puts stderr $message
    exit 1
}
