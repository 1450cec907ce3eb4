#!/usr/bin/env tclsh
# Datasheet results table

set usage "usage: tclsh scripts/results_table.tcl DATASHEET RUN_LABEL CONFIG_NAME=RUN_FOLDER ..."
if {[llength $argv] < 3} {
    puts stderr $usage
    exit 2
}
lassign $argv datasheet label
set runs [lrange $argv 2 end]

set corners {tt ss_cold ss_hot ff_cold ff_hot}
set begin_marker "<!-- results table, written by scripts/results_table.tcl -->"
set end_marker "<!-- end of results table -->"

# Source of each bench's figures
set sources {
    tone "extracted core" ac "extracted core" noise "extracted core" p1db "extracted core"
    detector "extracted core" stability "extracted core" startup "extracted core"
    power "extracted core" core "extracted core"
    model "model, fitted on the extracted core" logic "RTL and mapped netlist"
    flow "routed layout"
}

source [file join [file dirname [info script]] limits.tcl]

proc fail {message} {
    puts stderr "results_table: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a row's bounds, and say so when it is a stretch row
proc limit_text {row} {
    set text [limits::limit_text $row]
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
        append text " (stretch)"
    }
    return $text
}

proc number {value} {
    set magnitude [expr {abs($value)}]
    if {$magnitude == 0} {
        return 0
    } elseif {$magnitude >= 100} {
        return [format %.1f $value]
    } elseif {$magnitude >= 1} {
        return [format %.2f $value]
    } elseif {$magnitude >= 0.01} {
        return [format %.3f $value]
    }
    return [format %.1e $value]
}

# Read the values of one run, by row and corner
proc corner_values {path corners} {
    set values [dict create]
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with the expected header"
    }
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail "$path: unexpected line '$line'"
        }
        lassign $fields row where value
        set corner [lindex $where 0]
        if {$corner ni $corners} {
            fail "$path: unknown corner in '$line'"
        }
        if {![string is double -strict $value]} {
            fail "$path: '$value' is not a number in '$line'"
        }
        dict lappend values $row,$corner $value
    }
    return $values
}

# Build the table
set table [list \
    "| Row | Limit | Unit | [join $corners { | }] | Bench | Figures from |" \
    "|[string repeat {---|} [expr {[llength $corners] + 5}]]"]
foreach run $runs {
    if {![regexp {^([a-z_]+)=(.+)$} $run -> config folder]} {
        fail "expected CONFIG_NAME=RUN_FOLDER, got '$run'"
    }
    set values [corner_values [file join $folder spec values.csv] $corners]
    if {[catch {limits::read_config signoff/$config.limits.toml} records]} {
        fail $records
    }
    foreach row $records {
        if {[dict get $row _kind] ne "spec"} {
            continue
        }
        set name [dict get $row name]
        set bench [lindex [split [dict get $row figure] .] 0]
        if {![dict exists $sources $bench]} {
            fail "no source is known for bench $bench of row $name"
        }
        set cells {}
        set measured 0
        foreach corner $corners {
            if {![dict exists $values $name,$corner]} {
                lappend cells ""
                continue
            }
            set measured 1
            set list [lsort -real [dict get $values $name,$corner]]
            set low [number [lindex $list 0]]
            set high [number [lindex $list end]]
            if {$low eq $high} {
                lappend cells $low
            } else {
                lappend cells "$low to $high"
            }
        }
        if {!$measured} {
            fail "row $name has no value in $folder"
        }
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        lappend table "| $name | [limit_text $row] | $unit | [join $cells { | }] | $bench | [dict get $sources $bench] |"
    }
}

# Replace the table in the datasheet
set text [read_text $datasheet]
set first [string first $begin_marker $text]
set last [string first $end_marker $text]
if {$first < 0 || $last < $first} {
    fail "$datasheet has no results table markers"
}
set block [join [list $begin_marker "" "Run: $label." "" {*}$table "" $end_marker] \n]
set text [string replace $text $first [expr {$last + [string length $end_marker] - 1}] $block]
set channel [open $datasheet w]
puts -nonewline $channel $text
close $channel
puts "results_table: wrote [expr {[llength $table] - 2}] rows into $datasheet"
