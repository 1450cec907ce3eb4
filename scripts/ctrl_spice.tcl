#!/usr/bin/env tclsh
# Carrune test-mode SPICE netlist

package require json

set top carrune_ctrl
set json_path build/ctrl/carrune_ctrl.json
set spice_path build/ctrl/carrune_ctrl.spice

proc fail {message} {
    puts stderr "ctrl_spice: error: $message"
    exit 1
}

proc report {message} {
    puts "ctrl_spice: $message"
}

# Yosys numbers nets from 2 and writes constants as the strings "0", "1", "x" and
# "z". The JSON reader returns "0" and 0 alike, so anything below 2 is a constant.
proc is_net {bit} {
    return [expr {[string is integer -strict $bit] && $bit >= 2}]
}

proc read_text {path description} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $description: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Parse arguments
if {[llength $argv] == 2} {
    lassign $argv json_path spice_path
} elseif {[llength $argv] != 0} {
    fail "usage: tclsh scripts/ctrl_spice.tcl ?netlist.json output.spice?"
}

# Locate cell library
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set library_path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

# Read subcircuit pin orders
# Some long .subckt lines wrap onto "+" lines, so join continuations before splitting.
set statements {}
foreach line [split [read_text $library_path "cell library $library_path"] \n] {
    if {[string index $line 0] eq "+" && [llength $statements] > 0} {
        lset statements end "[lindex $statements end] [string range $line 1 end]"
    } else {
        lappend statements $line
    }
}
set pin_order [dict create]
foreach statement $statements {
    set words [regexp -all -inline {\S+} $statement]
    if {[string tolower [lindex $words 0]] eq ".subckt"} {
        set pins {}
        foreach word [lrange $words 2 end] {
            if {[string first = $word] < 0} {
                lappend pins $word
            }
        }
        dict set pin_order [lindex $words 1] $pins
    }
}
if {[dict size $pin_order] == 0} {
    fail "no .subckt found in $library_path"
}
report "read [dict size $pin_order] subcircuits from $library_path"

# Read Yosys netlist
if {[catch {json::json2dict [read_text $json_path "Yosys netlist $json_path"]} netlist]} {
    fail "cannot parse $json_path: $netlist"
}
if {![dict exists $netlist modules $top]} {
    fail "module $top not found in $json_path"
}
set module [dict get $netlist modules $top]
set cells [expr {[dict exists $module cells] ? [dict get $module cells] : {}}]

# Name port nets
# ngspice folds case, so names are compared in lower case to catch collisions.
set net_names [dict create]
set used_names [dict create vdd supply vss supply]
set ports {}
set outputs {}
dict for {port info} [dict get $module ports] {
    set name [string toupper $port]
    set bits [dict get $info bits]
    if {[llength $bits] != 1} {
        fail "port $port is [llength $bits] bits wide, only single-bit ports can be mapped"
    }
    set bit [lindex $bits 0]
    if {![is_net $bit]} {
        fail "port $port is tied to constant '$bit', and tie cells are not allowed"
    }
    if {[dict exists $net_names $bit]} {
        fail "ports [dict get $net_names $bit] and $name share one net, buffer one of them in synthesis"
    }
    if {[dict exists $used_names [string tolower $name]]} {
        fail "port name $name collides with another node"
    }
    dict set net_names $bit $name
    dict set used_names [string tolower $name] port
    lappend ports $name
    if {[dict get $info direction] eq "output"} {
        lappend outputs $bit $name
    }
}

# Map cells
set instances {}
set driven [dict create]
dict for {cell_name cell} $cells {
    set type [dict get $cell type]
    if {![dict exists $pin_order $type]} {
        fail "cell $cell_name is of type $type, which $library_path does not define"
    }
    set pins [dict get $pin_order $type]
    set connections [dict get $cell connections]
    dict for {pin bits} $connections {
        if {$pin ni $pins} {
            fail "pin $pin of $cell_name ($type) is not in the kit subcircuit"
        }
    }

    set nodes {}
    foreach pin $pins {
        switch -- $pin {
            VPWR - VPB {
                lappend nodes VDD
            }
            VGND - VNB {
                lappend nodes VSS
            }
            default {
                if {![dict exists $connections $pin]} {
                    fail "pin $pin of $cell_name ($type) is not connected"
                }
                set bit [lindex [dict get $connections $pin] 0]
                if {![is_net $bit]} {
                    fail "pin $pin of $cell_name ($type) is tied to constant '$bit', and tie cells are not allowed"
                }
                if {![dict exists $net_names $bit]} {
                    set name net$bit
                    if {[dict exists $used_names $name]} {
                        fail "internal net name $name collides with a port"
                    }
                    dict set net_names $bit $name
                    dict set used_names $name internal
                }
                if {[dict exists $cell port_directions $pin] && [dict get $cell port_directions $pin] eq "output"} {
                    dict set driven $bit $cell_name
                }
                lappend nodes [dict get $net_names $bit]
            }
        }
    }
    lappend instances "X[llength $instances] [join $nodes] $type"
}

# Check outputs are driven
foreach {bit name} $outputs {
    if {![dict exists $driven $bit]} {
        fail "output $name is not driven by any cell"
    }
}
report "mapped [llength $instances] cells"

# Write netlist
file mkdir [file dirname $spice_path]
set temporary_path $spice_path.tmp
if {[catch {open $temporary_path w} channel]} {
    fail "cannot write $temporary_path: $channel"
}
puts $channel "* $top standard-cell netlist"
puts $channel "* Generated by scripts/ctrl_spice.tcl from $json_path, do not edit"
puts $channel ""
puts $channel ".subckt $top [join $ports] VDD VSS"
foreach instance $instances {
    puts $channel $instance
}
puts $channel ".ends"
close $channel
file rename -force $temporary_path $spice_path
report "wrote $spice_path"
