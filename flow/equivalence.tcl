# carrune_ctrl routed against mapped netlist

yosys -import

# Check inputs
foreach name {EQUIV_LIBERTY EQUIV_MAPPED EQUIV_ROUTED EQUIV_WORK} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "equivalence: $name is not set"
  }
}
foreach name {EQUIV_LIBERTY EQUIV_MAPPED EQUIV_ROUTED} {
  if {![file isfile $::env($name)]} {
    error "equivalence: $::env($name) is missing"
  }
}
set work $::env(EQUIV_WORK)

# Run a pass and return what it logged
proc logged {name args} {
  set file [file join $::work $name.txt]
  tee -q -o $file {*}$args
  set channel [open $file r]
  set text [read $channel]
  close $channel
  return $text
}

# Load one netlist as cell logic
# Cells without a Liberty function (the clock gates) are left out, so a netlist
# that uses one stops at hierarchy -check instead of passing as a black box.
proc load {reader file name} {
  design -reset
  read_liberty -ignore_miss_func $::env(EQUIV_LIBERTY)
  $reader $file
  hierarchy -check -top carrune_ctrl
  flatten
  select -assert-none carrune_ctrl/t:* {carrune_ctrl/t:$*} %d
  design -stash $name
}
load read_json $::env(EQUIV_MAPPED) mapped
load read_verilog $::env(EQUIV_ROUTED) routed

# Build the miter
# miter stops if the two port lists differ.
design -reset
design -copy-from mapped -as mapped carrune_ctrl
design -copy-from routed -as routed carrune_ctrl
miter -equiv -flatten -make_outputs mapped routed check
hierarchy -top check

# Prove each select alone
set outputs [regexp -all -inline -line {^check/gold_(\S+)$} [logged outputs select -list check/o:gold_*]]
if {[llength $outputs] == 0} {
  error "equivalence: the miter has no outputs"
}
set mismatches 0
foreach {line name} $outputs {
  set text [logged sat_$name sat -prove gold_$name gate_$name check]
  if {[regexp {SAT proof finished - no model found: SUCCESS!} $text]} {
    puts "result output $name proven"
  } elseif {[regexp {SAT proof finished - model found: FAIL!} $text]} {
    puts "result output $name differs"
    incr mismatches
  } else {
    error "equivalence: no verdict for $name"
  }
}
puts "result outputs [expr {[llength $outputs] / 2}]"
puts "result mismatches $mismatches"
