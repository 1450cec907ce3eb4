#!/usr/bin/env tclsh
# Carrune test-mode logic bench

proc fail {message} {
    puts stderr "logic_bench: error: $message"
    exit 1
}

proc report {message} {
    puts "logic_bench: $message"
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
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

# Echo a bench's progress and return the value of its one count line
proc take_count {name log_path} {
    set values {}
    foreach line [split [read_text $log_path] \n] {
        if {[string match "$name*" $line]} {
            if {![regexp "^$name = (\[0-9\]+)\$" $line -> value]} {
                fail "malformed count line in $log_path: $line"
            }
            lappend values $value
        } elseif {[string trim $line] ne ""} {
            puts $line
        }
    }
    if {[llength $values] != 1} {
        fail "expected one '$name = N' line in $log_path, found [llength $values]"
    }
    return [lindex $values 0]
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

# Check tools and inputs
foreach tool {iverilog vvp yosys} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set cell_dir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set cell_models [list [file join $cell_dir primitives.v] [file join $cell_dir sky130_fd_sc_hd.v]]
foreach path $cell_models {
    if {![file readable $path]} {
        fail "cell model $path is missing"
    }
}
set sources {model/carrune.sv rtl/carrune_ctrl.sv benches/logic_tb.sv benches/reset_tb.sv}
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
    report "note: $mapped_json is older than rtl/carrune_ctrl.sv, so the reset test reads the last mapped netlist"
}

# Write mapped netlist as Verilog
# Rename the module so that it can sit beside the RTL decoder in one simulation.
set mapped_verilog [file join $work carrune_ctrl_gates.v]
set ::env(TMPDIR) /tmp
run_logged "writing the mapped decoder to $mapped_verilog" [file join $work mapped.log] \
    yosys -q -p "read_json $mapped_json; rename carrune_ctrl carrune_ctrl_gates; write_verilog -noattr $mapped_verilog"
if {![regexp {module carrune_ctrl_gates\(} [read_text $mapped_verilog]]} {
    fail "$mapped_verilog holds no carrune_ctrl_gates module"
}

# Compile and run logic bench
set logic_image [file join $work logic_tb.vvp]
set logic_log [file join $work logic_tb.log]
run_logged "compiling benches/logic_tb.sv" [file join $work logic_tb_compile.log] \
    iverilog -g2012 -o $logic_image benches/logic_tb.sv model/carrune.sv rtl/carrune_ctrl.sv
run_logged "running logic_tb" $logic_log vvp -n $logic_image
set failures [take_count failures $logic_log]

# Compile and run reset test
set reset_image [file join $work reset_tb.vvp]
set reset_log [file join $work reset_tb.log]
run_logged "compiling benches/reset_tb.sv" [file join $work reset_tb_compile.log] \
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $reset_image \
    benches/reset_tb.sv model/carrune.sv rtl/carrune_ctrl.sv $mapped_verilog {*}$cell_models
run_logged "running reset_tb" $reset_log vvp -n $reset_image
set reset_unknowns [take_count reset_unknowns $reset_log]

# Print results last
puts "failures = $failures"
puts "reset_unknowns = $reset_unknowns"
exit 0
