#!/usr/bin/env tclsh
# carrune_ctrl physical flow

set root [file dirname [file dirname [file normalize [info script]]]]
set config [file join $root flow config.mk]
set sdc [file join $root flow carrune_ctrl.sdc]
set corner_script [file join $root flow corner_sta.tcl]
set equivalence_script [file join $root flow equivalence.tcl]
set logic_bench [file join $root scripts logic_bench.tcl]
set mapped [file join $root build ctrl carrune_ctrl.json]

proc say {message} {
  puts "flow: $message"
  flush stdout
}

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

# Read a log's last lines, for a failure message
proc last_lines {file count} {
  if {[catch {open $file r} channel]} {
    return ""
  }
  set lines [split [string trimright [read $channel]] "\n"]
  close $channel
  return [join [lrange $lines end-[expr {$count - 1}] end] "\n"]
}

# Accept only a finite decimal figure
proc figure {name value} {
  if {![regexp {^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $value]
      || abs($value) > 1e6} {
    fail "$name is not a finite figure: '$value'"
  }
  return $value
}

# Check tools and kit
foreach name {FLOW_HOME PDK_ROOT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
}
foreach tool {make openroad yosys klayout} {
  if {[auto_execok $tool] eq ""} {
    fail "$tool is not installed"
  }
}
set makefile [file join $::env(FLOW_HOME) Makefile]
if {![file isfile $makefile]} {
  fail "no stock flow Makefile in $::env(FLOW_HOME)"
}
set cell_liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
if {![file isfile $cell_liberty]} {
  fail "Liberty file $cell_liberty is missing"
}

# Check the benches' mapped netlist
if {![file isfile $mapped]} {
  fail "$mapped is missing, build it with 'make build/ctrl/carrune_ctrl.json' (part of 'make netlists')"
}

# Pick the work folder
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
  set work [file normalize $::env(SIGNOFF_DIR)]
} else {
  set work [file join $root build flow]
}
file mkdir $work
set make [list make -f $makefile DESIGN_CONFIG=$config WORK_HOME=$work FLOW_VARIANT=base]

# Read the flow's folders and corners
set names {RESULTS_DIR REPORTS_DIR LOG_DIR OBJECTS_DIR SLOW_LIB_FILES FAST_LIB_FILES}
if {[catch {exec {*}$make --no-print-directory {*}[lmap name $names {string cat print- $name}] 2>@1} printed]} {
  fail "the stock flow cannot read $config: $printed"
}
foreach line [split $printed "\n"] {
  if {[regexp {^([A-Z_]+): (.*)$} $line -> name value]} {
    set setting($name) [string trim $value]
  }
}
foreach name $names {
  if {![info exists setting($name)] || $setting($name) eq ""} {
    fail "the stock flow gave no $name"
  }
}
foreach file [concat $setting(SLOW_LIB_FILES) $setting(FAST_LIB_FILES)] {
  if {![file isfile $file]} {
    fail "Liberty file $file is missing"
  }
}

# Clear the last run
# The stock flow rebuilds only what is older than its inputs, and it does not
# track config.mk, so every run starts from empty folders.
foreach name {RESULTS_DIR REPORTS_DIR LOG_DIR OBJECTS_DIR} {
  set folder [file normalize $setting($name)]
  if {[string first $work/ $folder] != 0} {
    fail "$name ($folder) lies outside $work"
  }
  file delete -force $folder
}

# Run the stock flow
set flow_log [file join $work flow.log]
say "running the stock flow in $work (log $flow_log)"
set log [open $flow_log w]
set channel [open |[concat $make [list 2>@1]] r]
while {[gets $channel line] >= 0} {
  puts $log $line
  if {[regexp {^Running \S+, stage (\S+)} $line -> stage]} {
    say "stage $stage"
  } elseif {[regexp {scripts/synth\.sh \S*/(\S+)\.tcl} $line -> step]} {
    say "stage $step"
  } elseif {[regexp {scripts/klayout\.sh} $line]} {
    say "stage GDS merge"
  }
}
set status [catch {close $channel} message]
close $log
if {$status} {
  fail "the stock flow failed:\n[last_lines $flow_log 20]"
}
say "stock flow finished"

# Count route violations
# The router's report is empty when routing is clean, so its count is checked
# against the last figure in the route log.
set drc_report [file join $setting(REPORTS_DIR) 5_route_drc.rpt]
set route_log [file join $setting(LOG_DIR) 5_2_route.log]
foreach file [list $drc_report $route_log] {
  if {![file isfile $file]} {
    fail "$file is missing"
  }
}
set channel [open $drc_report r]
set violations [regexp -all -line {^\s*violation type:} [read $channel]]
close $channel
set channel [open $route_log r]
set logged [regexp -all -inline -line {Number of violations = ([0-9]+)\.} [read $channel]]
close $channel
if {[llength $logged] == 0} {
  fail "$route_log gives no violation count"
}
if {[lindex $logged end] != $violations} {
  fail "route log gives [lindex $logged end] violations, $drc_report lists $violations"
}
say "detailed route: $violations violations"

# Time each corner alone
set ::env(STA_RESULTS) $setting(RESULTS_DIR)
set ::env(STA_SDC) $sdc
foreach corner {slow fast} {
  set key [string toupper $corner]_LIB_FILES
  set ::env(STA_LIBERTY) $setting($key)
  set sta_log [file join $work sta_$corner.log]
  set sdf($corner) [file join $work routed_$corner.sdf]
  set ::env(STA_SDF) $sdf($corner)
  file delete $sdf($corner)
  say "timing the $corner corner ([file tail [lindex $setting($key) 0]])"
  set status [catch {exec openroad -no_init -exit $corner_script >$sta_log 2>@1}]
  if {$status} {
    fail "timing of the $corner corner failed:\n[last_lines $sta_log 10]"
  }
  set channel [open $sta_log r]
  set text [read $channel]
  close $channel
  foreach name {setup_slack_ns hold_slack_ns pin_delay_slack_ns pin_delay_ns
                shortest_delayed_path_ns cell_count core_area_um2 design_area_um2} {
    if {![regexp -line "^result $name (\\S+)\$" $text -> value]} {
      fail "$sta_log gives no $name"
    }
    set result($corner,$name) [figure "$name at the $corner corner" $value]
  }
  say [format "%s corner: setup slack %.3f ns, hold slack %.3f ns" $corner \
      $result($corner,setup_slack_ns) $result($corner,hold_slack_ns)]
  say [format "%s corner: longest pin-to-select path %.3f ns, shortest path from a delay cell %.3f ns" \
      $corner $result($corner,pin_delay_ns) $result($corner,shortest_delayed_path_ns)]
  if {![file isfile $sdf($corner)]} {
    fail "timing of the $corner corner wrote no $sdf($corner)"
  }
}

# Prove the routed netlist against the mapped one
# The transistor benches simulate the mapped netlist, so every select of the
# layout must compute the same function of the four pins.
set routed [file join $setting(RESULTS_DIR) 6_final.v]
if {![file isfile $routed]} {
  fail "$routed is missing"
}

# Check that every delay cell is routed
# The equivalence proof sees a delay cell as a wire, so a layout that lost one
# would still prove equal. Both netlists join hierarchical names with an
# underscore, so each delay cell of the mapped netlist is looked up by name.
set delay_cell sky130_fd_sc_hd__dlygate4sd3_1
set channel [open $mapped r]
set mapped_delays [lmap {match name} [regexp -all -inline \
    "\"(\[^\"\]+)\": \\{\\s*\"hide_name\": \[01\],\\s*\"type\": \"$delay_cell\"" [read $channel]] {set name}]
close $channel
set channel [open $routed r]
set routed_delays [lmap {match name} [regexp -all -inline -line \
    "^\\s*$delay_cell\\s+\\\\?(\\S+)\\s*\\(" [read $channel]] {set name}]
close $channel
if {[llength $mapped_delays] == 0} {
  fail "[file tail $mapped] has no $delay_cell"
}
set lost [lmap name $mapped_delays {
  if {$name in $routed_delays} continue
  set name
}]
if {[llength $lost] > 0} {
  fail "[file tail $routed] lacks the delay cells [join $lost {, }]"
}
say "all [llength $mapped_delays] delay cells of [file tail $mapped] routed,\
    [expr {[llength $routed_delays] - [llength $mapped_delays]}] more added by the flow"

set equivalence_work [file join $work equivalence]
file delete -force $equivalence_work
file mkdir $equivalence_work
set equivalence_log [file join $work equivalence.log]
set ::env(EQUIV_LIBERTY) $cell_liberty
set ::env(EQUIV_MAPPED) $mapped
set ::env(EQUIV_ROUTED) $routed
set ::env(EQUIV_WORK) $equivalence_work
say "proving [file tail $routed] against [file tail $mapped]"
set status [catch {exec yosys -q -l [file join $equivalence_work yosys.log] -c $equivalence_script \
    >$equivalence_log 2>@1}]
set channel [open $equivalence_log r]
set text [read $channel]
close $channel
if {$status} {
  fail "the equivalence check failed to run:\n[last_lines $equivalence_log 10]"
}
set verdicts [regexp -all -inline -line {^result output (\S+) (proven|differs)$} $text]
if {![regexp -line {^result outputs ([0-9]+)$} $text -> outputs]
    || ![regexp -line {^result mismatches ([0-9]+)$} $text -> mismatches]} {
  fail "$equivalence_log gives no verdict"
}
set differing [lmap {line name verdict} $verdicts {
  if {$verdict ne "differs"} continue
  set name
}]
if {[llength $verdicts] / 3 != $outputs || [llength $differing] != $mismatches} {
  fail "$equivalence_log does not give one verdict for every select"
}
if {$mismatches == 0} {
  say "all $outputs selects proven equal"
} else {
  say "selects that differ: [join $differing {, }]"
}

# Simulate the routed netlist at each corner
# The logic bench watches every select pair on the routed cells with the delays
# that OpenSTA worked out from the layout's parasitics. A count is the sum over
# both corners.
set bench_counts {failures unknowns conflicts overlaps}
foreach name $bench_counts {
  set routed_count($name) 0
}
# Start both corners side by side, one simulator each
foreach corner {slow fast} {
  set bench_work [file join $work logic_$corner]
  set bench_log($corner) [file join $work logic_$corner.log]
  say "running the logic bench on [file tail $routed] at the $corner corner (log $bench_log($corner))"
  set ::env(SIGNOFF_DIR) $bench_work
  if {[catch {open "|[list [info nameofexecutable] $logic_bench --netlist $routed --sdf $sdf($corner)] >& $bench_log($corner)" w} bench($corner)]} {
    fail "the logic bench could not start at the $corner corner: $bench($corner)"
  }
}
set begun [clock seconds]
foreach corner {slow fast} {
  if {[catch {close $bench($corner)}]} {
    fail "the logic bench failed at the $corner corner:\n[last_lines $bench_log($corner) 10]"
  }
}
say "both corners simulated in [expr {[clock seconds] - $begun}] s"
foreach corner {slow fast} {
  set log_file $bench_log($corner)
  set channel [open $log_file r]
  set text [read $channel]
  close $channel
  foreach name $bench_counts {
    set lines [regexp -all -line -inline "^netlist_$name = (\[0-9\]+)\$" $text]
    if {[llength $lines] != 2} {
      fail "$log_file does not give netlist_$name once"
    }
    set count($corner,$name) [lindex $lines 1]
    incr routed_count($name) $count($corner,$name)
  }
  say [format "%s corner: %d failures, %d unknowns, %d conflicts, %d overlaps" $corner \
      $count($corner,failures) $count($corner,unknowns) $count($corner,conflicts) \
      $count($corner,overlaps)]
}

# Report figures
# Slack is the worse of the two corners. Cells and areas come from the one layout.
foreach name {setup_slack_ns hold_slack_ns pin_delay_slack_ns} {
  puts [format "%s = %.4f" $name [expr {min($result(slow,$name), $result(fast,$name))}]]
}
puts "route_violations = $violations"
puts "equivalence_mismatches = $mismatches"
foreach name $bench_counts {
  puts "routed_$name = $routed_count($name)"
}
puts [format "cell_count = %d" $result(slow,cell_count)]
puts [format "core_area_um2 = %.2f" $result(slow,core_area_um2)]
puts [format "design_area_um2 = %.2f" $result(slow,design_area_um2)]

# Fail on a disproved select
if {$mismatches > 0} {
  fail "the routed netlist differs from $mapped in $mismatches of $outputs selects"
}
