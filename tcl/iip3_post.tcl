#!/usr/bin/env tclsh
# IIP3 from a two-tone sweep

source [file join [file dirname [info script]] iip3.tcl]

set usage "usage: tclsh tcl/iip3_post.tcl SWEEP_FILE\n       tclsh tcl/iip3_post.tcl --doc OUTPUT RUN_FOLDER MODEL_FOLDER CORNER ..."

# Print the figures of one sweep
proc print_figures {path} {
    set result [iip3::find [iip3::read_sweep $path] [file tail $path]]
    foreach {name key} {
        iip3_dbm iip3_dbm
        iip3_lower_dbm lower_dbm
        iip3_upper_dbm upper_dbm
        im3_slope im3_slope
        im3_lower_slope lower_slope
        im3_upper_slope upper_slope
        fundamental_slope fundamental_slope
        gain_db gain_db
        range_from_dbm from_dbm
        range_to_dbm to_dbm
    } {
        puts [format "%s = %.4f" $name [dict get $result $key]]
    }
    puts [format "range_levels = %d" [dict get $result levels]]
}

# Measure one corner for the table, or record its failure
proc corner_row {folder corner} {
    set run [file join $folder spec twotone $corner]
    set core "unknown"
    set cells [file join $run cells.spice]
    if {[file readable $cells]} {
        set channel [open $cells r]
        set core [expr {[string match "*lna_core, extracted*" [read $channel]] ? "extracted" : "schematic"}]
        close $channel
    }

    # Refuse a sweep from a run that ngspice reported an error in
    set log [file join $run run.log]
    if {[file readable $log]} {
        set channel [open $log r]
        set errors [regexp -all -inline -line {^Error.*$} [read $channel]]
        close $channel
        if {[llength $errors] > 0} {
            set message "ngspice reported an error in $log ('[lindex $errors 0]')"
            puts "iip3: $corner failed: $message"
            return [list "| $corner | failed | | | | | | | $core | `$run` |" $message]
        }
    }

    if {[catch {iip3::find [iip3::read_sweep [file join $run twotone_sweep.txt]] $corner} result]} {
        puts "iip3: $corner failed: $result"
        return [list "| $corner | failed | | | | | | | $core | `$run` |" $result]
    }
    puts [format "iip3: %s %.2f dBm over %s to %s dBm" $corner \
        [dict get $result iip3_dbm] [dict get $result from_dbm] [dict get $result to_dbm]]
    set intercepts [lsort -real [dict get $result intercepts]]
    set row [format "| %s | %.2f | %.2f, %.2f | %.2f to %.2f | %.2f | %.3f | %.2f | %s to %s (%d) | %s | `%s` |" \
        $corner [dict get $result iip3_dbm] \
        [dict get $result lower_dbm] [dict get $result upper_dbm] \
        [lindex $intercepts 0] [lindex $intercepts end] \
        [dict get $result im3_slope] [dict get $result fundamental_slope] \
        [dict get $result gain_db] \
        [dict get $result from_dbm] [dict get $result to_dbm] [dict get $result levels] \
        $core $run]
    return [list $row "" [dict get $result iip3_dbm]]
}

# Read the model's figures of one corner from its bench log
proc model_figures {folder corner} {
    set log [file join $folder spec model $corner command.log]
    if {![file readable $log]} {
        error "no model bench log $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach name {iip3_dbm cubic_top_dbm} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![sweep::is_decimal $value]} {
            error "the model bench log $log has no $name"
        }
        dict set figures $name $value
    }
    return $figures
}

# Write the results page
proc write_doc {output folder model_folder corners} {
    set rows {}
    set failures {}
    set lowest ""
    foreach corner $corners {
        lassign [corner_row $folder $corner] row failure value
        lappend rows $row
        if {$failure ne ""} {
            lappend failures "- $corner: $failure"
            set transistor($corner) ""
        } else {
            set transistor($corner) $value
            if {$lowest eq "" || $value < [lindex $lowest 1]} {
                set lowest [list $corner $value]
            }
        }
    }
    set corner_list [join $corners ,]

    # Put the model beside the transistors
    set model_rows {}
    set differences {}
    foreach corner $corners {
        if {[catch {model_figures $model_folder $corner} figures]} {
            puts "iip3: model at $corner failed: $figures"
            lappend failures "- $corner, model: $figures"
            lappend model_rows "| $corner | [format %.2f $transistor($corner)] | failed | | |"
            continue
        }
        set model [dict get $figures iip3_dbm]
        if {$transistor($corner) eq ""} {
            lappend model_rows [format "| %s | failed | %.2f | | -40 to %.0f |" $corner $model [dict get $figures cubic_top_dbm]]
            continue
        }
        set difference [expr {$model - $transistor($corner)}]
        lappend differences $difference
        lappend model_rows [format "| %s | %.2f | %.2f | %+.2f | -40 to %.0f |" $corner $transistor($corner) \
            $model $difference [dict get $figures cubic_top_dbm]]
    }

    set text [string map [list @CORNERS@ $corner_list @FOLDER@ $folder] {# Two-tone IIP3

The third-order intercept of Carrune is simulated on the whole circuit with the extracted `lna_core`, in the testbench `benches/twotone.sp`. The testbench places the chip, the 100 pF block and the mixer load as every other bench does (`benches/harness.spice`). It ramps the supply with the port quiet, holds the supply at its final value, and then drives two equal tones at 1000 and 1002 MHz from the 50-ohm port. Every input level is a transient of its own from the held operating point.

## Running the testbench

You run it with `make iip3`, which builds the netlists and the core layout, runs

    signoff sim signoff/carrune.toml twotone --corner @CORNERS@ -j 3 --out @FOLDER@

and writes this page from the sweeps. No row reads the bench, so `signoff run` leaves it out. A corner takes about 4.5 minutes of CPU, and the three corners run side by side.

## Measurement

The input level is per tone and is the power available from the 50-ohm source. An output amplitude V at RFOUT is written as 20 log10(V) + 10, so the fundamental less the input level is the gain in the project's convention (RFOUT over the available source voltage). The sweep file `twotone_sweep.txt` in each run folder holds a line per level with the input level, the fundamentals at 1000 and 1002 MHz and the IM3 products at 998 and 1004 MHz.

Each level settles for 100 ns and is then read over 1 us, which is two beat periods, with the weight 1 - 0.75 cos(2 pi t / 1 us). Every product of the tones lies on an even 1 MHz bin, where this weight leaks nothing, and the weight also cancels what a linear drift of the tones leaks into the IM3 bins. The drift is the bias of XN and VBN settling, with a time constant near 1.2 us, to the DC shift that the tones cause.

`tcl/iip3_post.tcl` takes the lowest run of at least 3 neighbouring levels in which every step has both IM3 slopes within 0.2 of 3 and a fundamental slope within 0.05 of 1. The run ends where compression or higher-order terms bend either line. Lines of slope 1 and 3 are fitted over the run, and the IIP3 is their crossing, which is the mean of Pin + (Pfund - Pim3) / 2 over the run. The two products are taken apart, and the lower of their two intercepts is the result. The slopes in the table are least-squares fits over the run.

## Results

| Corner | IIP3 (dBm) | Lower, upper product (dBm) | Single levels (dBm) | IM3 slope | Fundamental slope | Gain (dB) | Levels used (dBm) | Core | Run folder |
|---|---|---|---|---|---|---|---|---|---|
}]
    append text [join $rows \n] \n
    if {[llength $failures] > 0} {
        append text "\nThese corners gave no figure:\n\n" [join $failures \n] \n
    }
    append text {
Single levels gives the range of Pin + (Pfund - Pim3) / 2 over the levels used, for the product that sets the IIP3. It falls as the level rises wherever the IM3 slope is above 3.
}
    if {$lowest ne ""} {
        append text [format "\nThe lowest IIP3 is %.2f dBm, at %s. " {*}[lreverse $lowest]]
    } else {
        append text "\n"
    }
    append text {The specification's rows iip3 (at least -10 dBm) and iip3_stretch (at least -5 dBm) read model.iip3_dbm from the real-number model, so this page gates nothing.

The run folders hold the deck, the ngspice log and the sweep of each corner. They are under `build/`, which is not kept in git, so the tables on this page are the record.

## Model against transistors

The real-number model (`model/carrune.sv`) holds y = a1 x + a3 x^3 on the available input voltage. Its `model` bench fits a1 and a3 at each corner from a single-tone sweep of the same circuit (extracted core, other blocks from their schematics), runs the model's own two-tone test in Icarus and extracts the intercept with the same proc. `make iip3` runs it at the same corners with

    signoff sim signoff/carrune.toml model --corner @CORNERS@ -j 3 --out @MODEL@

| Corner | Transistors, two-tone (dBm) | Model (dBm) | Model less transistors (dB) | Cubic fitted over (dBm) |
|---|---|---|---|---|
}
    set text [string map [list @CORNERS@ $corner_list @MODEL@ $model_folder] $text]
    append text [join $model_rows \n] \n
    if {[llength $differences] > 0} {
        set least [tcl::mathfunc::min {*}$differences]
        set most [tcl::mathfunc::max {*}$differences]
        append text [format {
The model reads %+.1f to %+.1f dB against the transistors. } $least $most]
    } else {
        append text "\n"
    }
    append text {The model's a3 comes from the compression of one 1 GHz tone, read 35 to 40 ns after each level starts from the operating point, so the fit sees only the part of the nonlinearity that acts within a few RF periods. In the two-tone test the envelope beats at 2 MHz, and the bias of XN and VBN, which settles with a time constant near 1.2 us, partly follows the rectified envelope. That moves the gain at the beat rate and adds to the IM3 products, which a memoryless cubic cannot hold. This cause was not isolated by a run of its own. The iip3 row judges the model at all five corners in `signoff run`, and the datasheet lists them.

## Numerical settings

The tone levels run at a 20 ps step with vntol at 1 nV and reltol at 1e-5. With the default tolerances, the IM3 products at -30 dBm per tone (about 70 uV) moved by up to 2 dB between steps of 5, 10 and 20 ps. With the tighter ones, the three steps agree within 0.02 dB at tt. Below -39 dBm per tone the products fall under -100 dBm, and at -42 dBm they moved by 0.7 dB between reltol 1e-3 and 1e-5, so the sweep starts at -39 dBm. These checks were run once at tt and are not part of `make iip3`.
}
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
    puts "iip3: wrote $output"
    return [llength $failures]
}

if {[lindex $argv 0] eq "--doc"} {
    if {[llength $argv] < 4} {
        puts stderr $usage
        exit 2
    }
    if {[llength $argv] < 5} {
        puts stderr $usage
        exit 2
    }
    set failed [write_doc [lindex $argv 1] [lindex $argv 2] [lindex $argv 3] [lrange $argv 4 end]]
    exit [expr {$failed > 0}]
}

if {[llength $argv] != 1} {
    puts stderr $usage
    exit 2
}

if {[catch {print_figures [lindex $argv 0]} message]} {
    puts stderr $message
    exit 1
}
