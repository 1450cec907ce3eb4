#!/usr/bin/env tclsh
# Carrune crossing-corner tables

proc fail {message} {
    puts stderr "crossings: error: $message"
    exit 1
}

proc report {message} {
    puts "crossings: $message"
}

source [file join [file dirname [info script]] limits.tcl]

proc read_text {path description} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $description: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Read printed figures
# Every "name = number" line of the ngspice log and of the post script's log is a
# figure, as signoff reads them. A log that reports an error or a failed measure
# stops the table, since its figures cannot be trusted.
proc read_figures {folder} {
    set figures [dict create]
    set run_log [file join $folder run.log]
    if {![file exists $run_log]} {
        fail "no run.log in $folder"
    }
    foreach path [list $run_log [file join $folder post.log]] {
        if {![file exists $path]} {
            continue
        }
        foreach line [split [read_text $path "log $path"] \n] {
            if {[regexp -nocase {^\s*error|\mfailed\M|\mabort} $line]} {
                fail "$path reports \"[string trim $line]\""
            }
            if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(?:\s|$)} \
                    $line -> name value]} {
                dict lappend figures $name $value
            }
        }
    }
    return $figures
}

# Judge one value
# The margin is the distance inside the nearer bound, negative outside it.
proc margin {value row} {
    set margin Inf
    if {[dict exists $row min]} {
        set margin [expr {min($margin, $value - [dict get $row min])}]
    }
    if {[dict exists $row max]} {
        set margin [expr {min($margin, [dict get $row max] - $value)}]
    }
    return $margin
}

proc number_text {value} {
    if {$value == 0} {
        return 0
    }
    return [format %.4g $value]
}

proc heading_text {row} {
    set text [dict get $row name]
    if {[dict exists $row unit] && [dict get $row unit] ne ""} {
        append text " ([dict get $row unit])"
    }
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
        append text ", stretch"
    }
    return $text
}

proc join_words {items} {
    set count [llength $items]
    if {$count < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# Parse arguments
# A spread option names a row whose readings are also counted against bands
# of their own, for example --spread detector_gain=0.8,1.0.
set spreads [dict create]
if {[llength $argv] >= 2 && [lindex $argv 0] eq "corners"} {
    set mode corners
    set config_path [lindex $argv 1]
} elseif {[llength $argv] >= 5 && [lindex $argv 0] eq "table"} {
    set mode table
    lassign $argv -> config_path runs_path out_path
    set benches {}
    set rest [lrange $argv 4 end]
    while {[llength $rest] > 0} {
        set rest [lassign $rest word]
        if {$word ne "--spread"} {
            lappend benches $word
            continue
        }
        set rest [lassign $rest spread]
        if {![regexp {^(\w+)=([0-9.,]+)$} $spread -> row_name bounds]} {
            fail "--spread takes ROW=BOUND,BOUND, not \"$spread\""
        }
        set bounds [split $bounds ,]
        foreach bound $bounds {
            if {![string is double -strict $bound] || $bound <= 0} {
                fail "--spread $row_name has a bound that is not a positive number: \"$bound\""
            }
        }
        dict set spreads $row_name [lsort -real $bounds]
    }
    if {[llength $benches] == 0} {
        fail "table needs at least one bench"
    }
} else {
    fail "usage: tclsh scripts/crossings.tcl corners CONFIG | table CONFIG RUNS OUTPUT \[--spread ROW=BOUND,...\] BENCH..."
}

# Take the crossing corners from the configuration itself
if {[catch {limits::read_config $config_path} records]} {
    fail $records
}
set corners {}
foreach record $records {
    if {[dict get $record _kind] eq "corner" && [dict get $record _file] eq $config_path} {
        lappend corners $record
    }
}
if {[llength $corners] == 0} {
    fail "$config_path defines no corner of its own"
}
if {$mode eq "corners"} {
    foreach corner $corners {
        puts [dict get $corner name]
    }
    exit 0
}

# Collect the rows of the benches run
# A row held at tt alone has a twin without the restriction or is a typical-only
# stretch, so it is left out of the crossings.
set rows [dict create]
set typical_only {}
set limits_files {}
foreach record $records {
    if {[dict get $record _kind] ne "spec"} {
        continue
    }
    if {![regexp {^(\w+)\.(\w+)$} [dict get $record figure] -> bench figure]} {
        continue
    }
    if {$bench ni $benches} {
        continue
    }
    if {[dict exists $record corners] && [dict get $record corners] eq "tt"} {
        lappend typical_only [dict get $record name]
        continue
    }
    dict set record _figure $figure
    dict lappend rows $bench $record
    set file [dict get $record _file]
    if {$file ni $limits_files} {
        lappend limits_files $file
    }
}
foreach bench $benches {
    if {![dict exists $rows $bench]} {
        fail "no row of $config_path reads a figure of bench $bench"
    }
}

# Check the spread rows
foreach row_name [dict keys $spreads] {
    set found 0
    dict for {bench bench_rows} $rows {
        foreach row $bench_rows {
            if {[dict get $row name] eq $row_name} {
                set found 1
            }
        }
    }
    if {!$found} {
        fail "--spread names $row_name, which no row of the benches run is called"
    }
}

# List the runs of one bench at one corner
# signoff names each run folder CORNER, then _NAME_VALUE for a condition set with
# --at, then _sample_N for a mismatch sample. The result maps each condition to
# its nominal folder (or "") and its sample folders by number.
proc list_runs {folder corner_name} {
    set runs [dict create]
    foreach path [lsort [glob -nocomplain -type d -directory $folder *]] {
        set tail [file tail $path]
        set length [string length $corner_name]
        if {[string range $tail 0 $length-1] ne $corner_name} {
            fail "run folder $path does not belong to corner $corner_name"
        }
        set condition [string range $tail $length end]
        set sample ""
        regexp {^(.*)_sample_([0-9]+)$} $condition -> condition sample
        if {$condition ne "" && ![regexp {^_.+_[^_]+$} $condition]} {
            fail "cannot read the conditions of run folder $path"
        }
        if {![dict exists $runs $condition]} {
            dict set runs $condition [dict create nominal "" samples [dict create]]
        }
        if {$sample eq ""} {
            dict set runs $condition nominal $path
        } else {
            dict set runs $condition samples $sample $path
        }
    }
    return $runs
}

# Describe the runs for comparison between corners
proc run_layout {runs} {
    set layout {}
    dict for {condition run} $runs {
        lappend layout [list $condition [expr {[dict get $run nominal] ne ""}] \
            [lsort -integer [dict keys [dict get $run samples]]]]
    }
    return [lsort -index 0 $layout]
}

# Order conditions by value, numerically where both are numbers
proc condition_value {condition} {
    regexp {^_.+_([^_]+)$} $condition -> value
    return $value
}

proc compare_conditions {first second} {
    set a [condition_value $first]
    set b [condition_value $second]
    if {[string is double -strict $a] && [string is double -strict $b]} {
        return [expr {$a < $b ? -1 : $a > $b}]
    }
    return [string compare $a $b]
}

# Read every run
# Each bench must have been run at the same conditions and with the same samples
# at every corner, and every condition with the same samples, so a run that
# stopped early or lost a folder fails here rather than thinning the table.
set results [dict create]
set readings [dict create]
set settings [dict create]
set sample_counts [dict create]
set run_count 0
set simulation_count 0
foreach bench $benches {
    report "reading $bench at [llength $corners] corners"
    set first_layout ""
    foreach corner $corners {
        set corner_name [dict get $corner name]
        set run $runs_path/${bench}_$corner_name
        set folder $run/spec/$bench
        if {![file isdirectory $folder]} {
            fail "no run of $bench at $corner_name in $folder (see $run.log)"
        }
        if {![file exists $run.log] || ![regexp -line {^Not a sign-off\.} [read_text $run.log "log $run.log"]]} {
            fail "signoff sim of $bench at $corner_name did not finish (see $run.log)"
        }
        set runs [list_runs $folder $corner_name]
        if {[dict size $runs] == 0} {
            fail "no run folder of $bench at $corner_name in $folder"
        }
        set layout [run_layout $runs]
        set sample_sets [lsort -unique [lmap entry $layout {lindex $entry 2}]]
        set nominal_sets [lsort -unique [lmap entry $layout {lindex $entry 1}]]
        if {[llength $sample_sets] != 1 || [llength $nominal_sets] != 1} {
            fail "$bench at $corner_name was not run with the same samples at each of its conditions (see $folder)"
        }
        if {$first_layout eq ""} {
            set first_layout $layout
            set first_corner $corner_name
        } elseif {$layout ne $first_layout} {
            fail "$bench at $corner_name was not run at the conditions and samples of $first_corner (see $folder)"
        }
        set conditions [dict keys $runs]
        if {[llength $conditions] > 1} {
            if {"" in $conditions} {
                fail "$bench at $corner_name has runs both with and without conditions (see $folder)"
            }
            set conditions [lsort -command compare_conditions $conditions]
        }
        dict set settings $bench $conditions
        dict set sample_counts $bench [llength [lindex $sample_sets 0]]
        incr run_count

        # Read every figure, with the condition and sample that printed it
        set nominal_figures {}
        set sample_figures {}
        foreach condition $conditions {
            set nominal [dict get $runs $condition nominal]
            if {$nominal ne ""} {
                lappend nominal_figures [list $condition nominal [read_figures $nominal]]
                incr simulation_count
            }
            dict for {sample path} [dict get $runs $condition samples] {
                lappend sample_figures [list $condition $sample [read_figures $path]]
                incr simulation_count
            }
        }

        # Judge sampled rows on every mismatch sample the run has
        foreach row [dict get $rows $bench] {
            set figure [dict get $row _figure]
            set row_name [dict get $row name]
            set sources $nominal_figures
            if {[dict exists $row samples] && [llength $sample_figures] > 0} {
                set sources $sample_figures
            }
            if {[llength $sources] == 0} {
                fail "$bench at $corner_name has no nominal run for row $row_name (see $folder)"
            }
            set values {}
            set row_readings {}
            foreach source $sources {
                lassign $source condition sample figures
                if {![dict exists $figures $figure]} {
                    fail "$bench at $corner_name printed no $figure (see $folder)"
                }
                foreach value [dict get $figures $figure] {
                    lappend values $value
                    lappend row_readings [list $sample $value]
                }
            }
            set worst [lindex $values 0]
            foreach value $values {
                if {[margin $value $row] < [margin $worst $row]} {
                    set worst $value
                }
            }
            dict set results $bench $corner_name $row_name \
                [list $worst [expr {[margin $worst $row] < 0}]]
            if {[dict exists $spreads $row_name]} {
                dict set readings $bench $corner_name $row_name $row_readings
            }
        }
    }
}

# Write the page
set lines {}
set tail_files {}
foreach file $limits_files {
    lappend tail_files "`$file`"
}
lappend lines "# Carrune crossing corners" ""
lappend lines "This page was written by `scripts/crossings.tcl` from the $run_count runs of `signoff sim` ($simulation_count simulations) that `make crossings` left in `$runs_path/`, one folder `BENCH_CORNER/` for each bench and corner, with the output of `signoff sim` beside it in `BENCH_CORNER.log`." ""
lappend lines "The five sign-off corners leave out the split-process corners and the corners where the passives sit at the other extreme from the devices. `make crossings` runs the shortest bench of each row at each of these crossings with `signoff sim $config_path`, outside CI, so the figures are not a sign-off. The core is simulated from its extracted netlist and the other cells from their schematics. The limits are those of [join_words $tail_files]." ""
lappend lines "Each table gives the worst value of every row on the bench at each corner, and a value outside its row's limit is marked (miss). The rows that name their corners do not name the crossings, so every row is judged at every crossing and both supply-current windows are shown. The rows held at tt alone ([join_words $typical_only]) are left out. You rerun the benches and this page with `make crossings`." ""

lappend lines "## Corners" ""
lappend lines "| Corner | Process | VDD (V) | Temperature (C) | R and C |"
lappend lines "|---|---|---|---|---|"
foreach corner $corners {
    set passives typical
    if {[dict exists $corner res]} {
        set passives "[dict get $corner res] R, [dict get $corner cap] C"
    }
    lappend lines "| [dict get $corner name] | [dict get $corner process] | [dict get $corner vdd] | [dict get $corner temp] | $passives |"
}
lappend lines ""

set figure_count 0
set misses {}
foreach bench $benches {
    lappend lines "## $bench" ""
    set notes {}
    set conditions [dict get $settings $bench]
    set level_count [llength $conditions]
    if {[regexp {^_(.+)_([^_]+)$} [lindex $conditions 0] -> name]} {
        set values [lmap condition $conditions {condition_value $condition}]
        lappend notes "The bench was run at $name = [join_words $values]."
    }
    set sampled {}
    foreach row [dict get $rows $bench] {
        if {[dict exists $row samples]} {
            lappend sampled [dict get $row name]
        }
    }
    if {[llength $sampled] > 0} {
        set count [dict get $sample_counts $bench]
        if {$count > 0 && $level_count > 1} {
            lappend notes "The [join_words $sampled] [expr {[llength $sampled] > 1 ? {rows take} : {row takes}}] the worst of $count mismatch samples at each of the $level_count levels, [expr {$count * $level_count}] runs at each corner."
        } elseif {$count > 0} {
            lappend notes "The [join_words $sampled] [expr {[llength $sampled] > 1 ? {rows take} : {row takes}}] the worst of $count mismatch samples."
        } else {
            lappend notes "Only the nominal sample was run, so [join_words $sampled] [expr {[llength $sampled] > 1 ? {are} : {is}}] judged on it alone."
        }
    }
    if {[llength $notes] > 0} {
        lappend lines [join $notes " "] ""
    }

    set header "| Corner |"
    set rule "|---|"
    set limit_row "| Limit |"
    foreach row [dict get $rows $bench] {
        append header " [heading_text $row] |"
        append rule "---|"
        append limit_row " [limits::limit_text $row] |"
    }
    lappend lines $header $rule $limit_row
    foreach corner $corners {
        set corner_name [dict get $corner name]
        set line "| $corner_name |"
        foreach row [dict get $rows $bench] {
            set row_name [dict get $row name]
            lassign [dict get $results $bench $corner_name $row_name] value missed
            incr figure_count
            if {$missed} {
                append line " [number_text $value] (miss) |"
                lappend misses [list $bench $corner_name $value $row]
            } else {
                append line " [number_text $value] |"
            }
        }
        lappend lines $line
    }
    lappend lines ""

    # Spread of the rows given a spread option
    foreach row [dict get $rows $bench] {
        set row_name [dict get $row name]
        if {![dict exists $spreads $row_name]} {
            continue
        }
        set bounds [dict get $spreads $row_name]
        set unit [expr {[dict exists $row unit] && [dict get $row unit] ne "" ? " [dict get $row unit]" : ""}]
        set count [dict get $sample_counts $bench]
        set whole [expr {$count > 0 ? "the $count samples" : "the nominal sample"}]
        set levels [expr {$level_count > 1 ? "$level_count levels" : "one level"}]
        lappend lines "The next table gives the highest and lowest $row_name value at each corner over $whole at $levels, and how many samples have a reading outside each band." ""
        set heading_unit [expr {$unit eq "" ? "" : " ([string trim $unit])"}]
        set header "| Corner | Highest$heading_unit | Lowest$heading_unit |"
        set rule "|---|---|---|"
        foreach bound $bounds {
            append header " Samples outside ±$bound$unit |"
            append rule "---|"
        }
        lappend lines $header $rule
        foreach corner $corners {
            set corner_name [dict get $corner name]
            set values {}
            set outside [dict create]
            foreach reading [dict get $readings $bench $corner_name $row_name] {
                lassign $reading sample value
                lappend values $value
                foreach bound $bounds {
                    if {abs($value) > $bound} {
                        dict set outside $bound $sample 1
                    }
                }
            }
            set values [lsort -real $values]
            set line "| $corner_name | [number_text [lindex $values end]] | [number_text [lindex $values 0]] |"
            foreach bound $bounds {
                set number [expr {[dict exists $outside $bound] ? [dict size [dict get $outside $bound]] : 0}]
                append line " $number |"
            }
            lappend lines $line
        }
        lappend lines ""
    }
}

# Tell the misses in words
# Rows that read the same figure against the same limit are told together, with
# any other row on that figure that holds where they miss.
lappend lines "## Misses" ""
set miss_count 0
set groups [dict create]
foreach entry $misses {
    lassign $entry bench corner_name value row
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    set key [list [dict get $row _figure] [limits::limit_text $row] $unit]
    dict lappend groups $key $entry
    incr miss_count
}
if {$miss_count == 0} {
    lappend lines "Every one of the $figure_count values meets its row's limit at every crossing corner."
} else {
    set sentences [list "$miss_count of the $figure_count values are outside their row's limit."]
    dict for {key entries} $groups {
        lassign $key figure limit unit
        set unit_text [expr {$unit eq "" ? "" : " $unit"}]
        set row_names {}
        set corner_values [dict create]
        set others {}
        set other_limits {}
        set others_hold 1
        foreach entry $entries {
            lassign $entry bench corner_name value row
            if {[dict get $row name] ni $row_names} {
                lappend row_names [dict get $row name]
            }
            dict lappend corner_values $corner_name $value
            set held 0
            foreach other [dict get $rows $bench] {
                if {[dict get $other _figure] ne $figure || [limits::limit_text $other] eq $limit} {
                    continue
                }
                lassign [dict get $results $bench $corner_name [dict get $other name]] -> other_missed
                if {!$other_missed} {
                    set held 1
                    if {[dict get $other name] ni $others} {
                        lappend others [dict get $other name]
                        lappend other_limits [limits::limit_text $other]
                    }
                }
            }
            if {!$held} {
                set others_hold 0
            }
        }
        set places {}
        dict for {corner_name values} $corner_values {
            set values [lsort -real $values]
            if {[llength $values] == 1} {
                lappend places "$corner_name ([number_text [lindex $values 0]]$unit_text)"
            } else {
                lappend places "$corner_name ([number_text [lindex $values 0]] to [number_text [lindex $values end]]$unit_text)"
            }
        }
        if {[llength $row_names] == 1} {
            set sentence "The [lindex $row_names 0] row ($limit$unit_text) is missed at [join_words $places]."
        } else {
            set sentence "The [join_words $row_names] rows ($limit$unit_text) are missed at [join_words $places]."
        }
        if {$others_hold && [llength $others] > 0} {
            set noun [expr {[llength $others] > 1 ? {rows} : {row}}]
            set other_limits [lsort -unique $other_limits]
            if {[llength $other_limits] == 1} {
                append noun " ([lindex $other_limits 0]$unit_text)"
            }
            append sentence " Every one of these values meets the [join_words $others] $noun, which read the same figure."
        }
        lappend sentences $sentence
    }
    lappend lines [join $sentences " "]
}
lappend lines ""

set temporary $out_path.tmp
if {[catch {
    set channel [open $temporary w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    file rename -force $temporary $out_path
} message]} {
    file delete -force $temporary
    fail "cannot write $out_path: $message"
}
report "wrote $out_path from $run_count runs, $figure_count values, $miss_count misses"
