#!/usr/bin/env tclsh
# Carrune test-mode logic bench

proc fail {message} {
    puts stderr "logic_bench: error: $message"
    exit 1
}

proc report {message} {
    puts "logic_bench: $message"
    flush stdout
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run one tool with its output in a log, and show the log when it fails
proc run_logged {description log_path args} {
    report $description
    if {[catch {exec {*}$args >& $log_path} result options]} {
        if {[file exists $log_path]} {
            puts [string trimright [read_text $log_path]]
        }
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            fail "$description exited with status [lindex $code 2], log in $log_path"
        }
        fail "$description failed: $result"
    }
}

# Run one bench, echo its progress as it comes, and return its counts
# Every line of the form 'name = ...' must be one of the expected counts, printed
# once as a whole number; any other such line, a missing count or a non-zero exit
# stops the script. Lines that match one of the patterns in bad_patterns are
# echoed and fail the run at its end.
proc run_bench {description log_path names bad_patterns args} {
    report $description
    set log [open $log_path w]
    if {[catch {open |[concat $args [list 2>@1]] r} pipe]} {
        fail "$description could not start: $pipe"
    }
    set values [dict create]
    set bad {}
    while {[gets $pipe line] >= 0} {
        puts $log $line
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=} $line -> name]} {
            if {[lsearch -exact $names $name] < 0} {
                fail "unexpected count line in $log_path: $line"
            }
            if {![regexp {^([a-z_]+) = ([0-9]+)$} $line -> name value]} {
                fail "malformed count line in $log_path: $line"
            }
            if {[dict exists $values $name]} {
                fail "'$name' printed twice in $log_path"
            }
            dict set values $name $value
            continue
        }
        if {[string trim $line] eq ""} {
            continue
        }
        puts $line
        flush stdout
        foreach pattern $bad_patterns {
            if {[regexp $pattern $line]} {
                lappend bad $line
            }
        }
    }
    close $log
    if {[catch {close $pipe} result options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            fail "$description exited with status [lindex $code 2], log in $log_path"
        }
        fail "$description failed: $result"
    }
    if {[llength $bad] > 0} {
        fail "$description printed [llength $bad] line(s) that make its counts void, first: [lindex $bad 0]"
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            fail "expected one '$name = N' line in $log_path, found none"
        }
    }
    return $values
}

# Make an SDF file readable by Icarus and check that it times every cell
# OpenSTA leaves the typical value out of the header's voltage, process and
# temperature, which Icarus reads as an error, so the typical takes the minimum.
# Fill, tap, decap and diode cells have no timing arc and need no delay.
proc prepare_sdf {source target netlist} {
    set sdf_text [read_text $source]
    set sdf_text [regsub -all {\((VOLTAGE|TEMPERATURE) ([-0-9.]+)::([-0-9.]+)\)} $sdf_text {(\1 \2:\2:\3)}]
    set sdf_text [regsub -all {\(PROCESS "([^"]*)::([^"]*)"\)} $sdf_text {(PROCESS "\1:\1:\2")}]
    write_text $target $sdf_text
    set instances [regexp -all -inline {\m(sky130_fd_sc_hd__\w+)\s+\\?(\S+)\s*\(} [read_text $netlist]]
    if {[llength $instances] == 0} {
        fail "$netlist holds no sky130_fd_sc_hd cell"
    }
    set timed 0
    foreach {match cell name} $instances {
        if {[regexp {__(fill|tapvpwrvgnd|decap|diode)} $cell]} {
            continue
        }
        set at [string first "(INSTANCE $name)" $sdf_text]
        set end [string first "(CELL" $sdf_text [expr {$at + 1}]]
        if {$end < 0} {
            set end [string length $sdf_text]
        }
        if {$at < 0 || [string first "(IOPATH" [string range $sdf_text $at $end]] < 0} {
            fail "$source gives no delay for $cell $name"
        }
        incr timed
    }
    return $timed
}

# Compile and run the logic bench on a netlist with its delays
# The kit's files are libraries, so that only the cells in use are elaborated: one
# unused cell's timing model does not compile in Icarus.
proc run_gate_level {description name netlist sdf defines} {
    global work cell_models counts
    set image [file join $work logic_tb_$name.vvp]
    set library_args {}
    foreach path $cell_models {
        lappend library_args -l $path
    }
    run_logged "compiling benches/logic_tb.sv on $description" [file join $work logic_tb_${name}_compile.log] \
        iverilog -g2012 -gspecify -ginterconnect {*}[lmap define $defines {string cat -D $define}] \
        -o $image benches/logic_tb.sv model/carrune.sv $netlist {*}$library_args
    set begun [clock milliseconds]
    set values [run_bench "running logic_tb on $description" \
        [file join $work logic_tb_$name.log] $counts {{SDF (ERROR|WARNING)} {^Error}} \
        vvp -n $image +sdf=$sdf]
    report "logic_tb on $description took [expr {([clock milliseconds] - $begun) / 1000}] s"
    return $values
}

# Read options
# --netlist and --sdf run the gate-level bench alone on the flow's routed netlist
# at one corner, and print netlist_* counts in place of the RTL and mapped ones.
set netlist ""
set netlist_sdf ""
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments option]
    switch -- $option {
        --netlist - --sdf {
            if {[llength $arguments] == 0} {
                fail "$option needs a file"
            }
            set arguments [lassign $arguments value]
            set [expr {$option eq "--netlist" ? "netlist" : "netlist_sdf"}] [file normalize $value]
        }
        default {
            fail "unknown option '$option'"
        }
    }
}
if {($netlist eq "") != ($netlist_sdf eq "")} {
    fail "--netlist and --sdf must be given together"
}

# Locate project and run folder
set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic]
}
cd $root
file mkdir $work
report "working in $work"
set started [clock milliseconds]

# Check tools and inputs
foreach tool {iverilog vvp yosys sta} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set library_dir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set cell_dir [file join $library_dir verilog]
set cell_models [list [file join $cell_dir primitives.v] [file join $cell_dir sky130_fd_sc_hd.v]]
set liberty [file join $library_dir lib sky130_fd_sc_hd__tt_025C_1v80.lib]
foreach path [concat $cell_models [list $liberty]] {
    if {![file readable $path]} {
        fail "cell library file $path is missing"
    }
}
set counts {failures unknowns conflicts overlaps}

# Run the given netlist alone
if {$netlist ne ""} {
    foreach path [list model/carrune.sv benches/logic_tb.sv $netlist $netlist_sdf] {
        if {![file readable $path]} {
            fail "$path is missing"
        }
    }
    if {![regexp {module carrune_ctrl\s*\(} [read_text $netlist]]} {
        fail "$netlist holds no carrune_ctrl module"
    }
    set sdf [file join $work [file rootname [file tail $netlist_sdf]]_icarus.sdf]
    set timed [prepare_sdf $netlist_sdf $sdf $netlist]
    report "[file tail $netlist_sdf] times all $timed cells of [file tail $netlist]"
    set netlist_counts [run_gate_level "[file tail $netlist] with [file tail $netlist_sdf]" netlist \
        $netlist $sdf {MAPPED ROUTED}]
    report "finished in [expr {([clock milliseconds] - $started) / 1000}] s"
    foreach name $counts {
        puts "netlist_$name = [dict get $netlist_counts $name]"
    }
    exit 0
}

set constraints flow/carrune_ctrl.sdc
set sources [list model/carrune.sv rtl/carrune_ctrl.sv benches/logic_tb.sv benches/reset_tb.sv $constraints]
foreach path $sources {
    if {![file readable $path]} {
        fail "$path is missing"
    }
}
set mapped_json build/ctrl/carrune_ctrl.json
if {![file readable $mapped_json]} {
    fail "$mapped_json is missing, build it with 'make build/ctrl/carrune_ctrl.json' (part of 'make netlists')"
}
if {[file mtime $mapped_json] < [file mtime rtl/carrune_ctrl.sv]} {
    report "note: $mapped_json is older than rtl/carrune_ctrl.sv, so the mapped runs read the last mapped netlist"
}

# Write mapped netlist as Verilog
# Once under its own name, for the model in the mapped logic bench, and once renamed
# so that it can sit beside the RTL decoder in the reset test.
set mapped_verilog [file join $work carrune_ctrl_mapped.v]
set gates_verilog [file join $work carrune_ctrl_gates.v]
set ::env(TMPDIR) /tmp
run_logged "writing the mapped decoder to $mapped_verilog and $gates_verilog" [file join $work mapped.log] \
    yosys -q -p "read_json $mapped_json; write_verilog -noattr $mapped_verilog;\
                 rename carrune_ctrl carrune_ctrl_gates; write_verilog -noattr $gates_verilog"
if {![regexp {module carrune_ctrl\(} [read_text $mapped_verilog]]} {
    fail "$mapped_verilog holds no carrune_ctrl module"
}
if {![regexp {module carrune_ctrl_gates\(} [read_text $gates_verilog]]} {
    fail "$gates_verilog holds no carrune_ctrl_gates module"
}
set instances [regexp -all -inline {\m(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(} [read_text $mapped_verilog]]
if {[llength $instances] == 0} {
    fail "$mapped_verilog holds no sky130_fd_sc_hd cell"
}
report "mapped decoder has [expr {[llength $instances] / 3}] cells"

# Work out cell delays
# OpenSTA times the mapped cells with the tt Liberty file, the output loads of the
# flow's constraints, and a buf_2 driving every input pin. OpenSTA warns
# (STA-1554) that the delay cell inputs of the flow's minimum-delay checks are no
# startpoints, although it times those checks from them, so the warning is
# suppressed to keep the log's other warnings fatal.
set sdf [file join $work carrune_ctrl_mapped.sdf]
set sta_script [file join $work sdf.tcl]
write_text $sta_script [join [list \
    "read_liberty {$liberty}" \
    "read_verilog {$mapped_verilog}" \
    "link_design carrune_ctrl" \
    "suppress_msg 1554" \
    "read_sdc {[file join $root $constraints]}" \
    "set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X \[all_inputs\]" \
    "write_sdf -divider . -digits 4 -include_typ -no_timestamp {$sdf}" \
    ""] \n]
file delete $sdf
run_logged "working out the mapped cells' delays into $sdf" [file join $work sdf.log] \
    sta -no_init -no_splash -exit $sta_script
if {![file readable $sdf]} {
    fail "OpenSTA wrote no $sdf, log in [file join $work sdf.log]"
}
if {[regexp -line {^(Error|Warning).*} [read_text [file join $work sdf.log]] problem]} {
    fail "OpenSTA: $problem"
}

set timed [prepare_sdf $sdf $sdf $mapped_verilog]
report "[file tail $sdf] times all $timed cells"

# Compile and run logic bench on the RTL
set logic_image [file join $work logic_tb.vvp]
run_logged "compiling benches/logic_tb.sv on the RTL decoder" [file join $work logic_tb_compile.log] \
    iverilog -g2012 -o $logic_image benches/logic_tb.sv model/carrune.sv rtl/carrune_ctrl.sv
set begun [clock milliseconds]
set rtl_counts [run_bench "running logic_tb on the RTL decoder" [file join $work logic_tb.log] \
    $counts {} vvp -n $logic_image]
report "logic_tb on the RTL took [expr {([clock milliseconds] - $begun) / 1000}] s"

# Run logic bench on the mapped netlist
set mapped_counts [run_gate_level "the mapped decoder with its delays" mapped $mapped_verilog $sdf {MAPPED}]

# Compile and run reset test
set reset_image [file join $work reset_tb.vvp]
run_logged "compiling benches/reset_tb.sv" [file join $work reset_tb_compile.log] \
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $reset_image \
    benches/reset_tb.sv model/carrune.sv rtl/carrune_ctrl.sv $gates_verilog {*}$cell_models
set reset_counts [run_bench "running reset_tb" [file join $work reset_tb.log] {reset_unknowns} {} \
    vvp -n $reset_image]
report "finished in [expr {([clock milliseconds] - $started) / 1000}] s"

# Print results last
foreach name $counts {
    puts "$name = [dict get $rtl_counts $name]"
}
foreach name $counts {
    puts "mapped_$name = [dict get $mapped_counts $name]"
}
puts "reset_unknowns = [dict get $reset_counts reset_unknowns]"
exit 0
