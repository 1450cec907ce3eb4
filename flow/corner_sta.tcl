# carrune_ctrl corner timing

# Check inputs
foreach name {STA_LIBERTY STA_RESULTS STA_SDC} {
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
with_output_to_variable problems { check_setup -verbose }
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
