# carrune_ctrl corner timing

# Check inputs
foreach name {STA_LIBERTY STA_RESULTS STA_SDC STA_SDF} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "corner_sta: $name is not set"
  }
}
set results $::env(STA_RESULTS)
set inputs [concat $::env(STA_LIBERTY) [list $::env(STA_SDC) $results/6_final.odb $results/6_final.spef]]
foreach file $inputs {
  if {![file isfile $file]} {
    error "corner_sta: $file is missing"
  }
}

# Load one corner
foreach liberty $::env(STA_LIBERTY) {
  read_liberty $liberty
}
read_db $results/6_final.odb
read_sdc $::env(STA_SDC)
read_spef $results/6_final.spef

# Derate cells and nets
# OpenSTA takes one of -early and -late per command.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Check annotation and constraints
with_output_to_variable annotation { report_parasitic_annotation }
if {![regexp {Found 0 unannotated drivers} $annotation]
    || ![regexp {Found 0 partially unannotated drivers} $annotation]} {
  error "corner_sta: parasitics incomplete: $annotation"
}
# The selects drive switches, not a capturing register, so they carry no output
# delay and check_setup is asked for every other check.
with_output_to_variable problems {
  check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock \
      -no_input_delay -loops -generated_clocks
}
if {[string trim $problems] ne ""} {
  error "corner_sta: check_setup: $problems"
}

# Time every select
foreach port [all_outputs] {
  foreach property {slack_max slack_min} {
    set slack [get_property $port $property]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
      error "corner_sta: [get_full_name $port] has no timed path ($property $slack)"
    }
  }
}
puts "result setup_slack_ns [worst_slack -max]"
puts "result hold_slack_ns [worst_slack -min]"

# Split pin delay from break before make
# Each select must end exactly one pin-to-select path and one minimum-delay path.
set outputs [lsort [lmap port [all_outputs] {get_full_name $port}]]
foreach min_max {max min} {
  set ends [find_timing_paths -path_delay $min_max -group_path_count 1000 -endpoint_path_count 1]
  set names {}
  set worst ""
  set extreme ""
  foreach end $ends {
    if {![$end is_path_delay]} {
      error "corner_sta: [get_full_name [$end pin]] ends a $min_max path that is no path delay"
    }
    lappend names [get_full_name [$end pin]]
    set slack [sta::time_sta_ui [$end slack]]
    set arrival [sta::time_sta_ui [$end data_arrival_time]]
    if {$worst eq "" || $slack < $worst} {
      set worst $slack
    }
    if {$extreme eq "" || ($min_max eq "max" ? $arrival > $extreme : $arrival < $extreme)} {
      set extreme $arrival
    }
  }
  if {[lsort $names] ne $outputs} {
    error "corner_sta: $min_max path delays end at {[lsort $names]}, not at every select"
  }
  set figure($min_max) $worst
  set extreme_arrival($min_max) $extreme
}
puts "result pin_delay_slack_ns $figure(max)"
puts "result pin_delay_ns $extreme_arrival(max)"
puts "result shortest_delayed_path_ns $extreme_arrival(min)"

# Write delays for the routed logic bench
# write_sdf leaves out the timing derate, so the file holds the corner's own delays.
write_sdf -divider . -digits 4 -include_typ -no_timestamp $::env(STA_SDF)

# Count logic cells
# Fill and tap cells are left out of the count and the area.
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set count 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master getType] in {CORE_WELLTAP CORE_SPACER}} {
    continue
  }
  incr count
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set core [$block getCoreArea]
puts "result cell_count $count"
puts "result design_area_um2 $area"
puts "result core_area_um2 [expr {double([$core dx]) * [$core dy] / $micron / $micron}]"
