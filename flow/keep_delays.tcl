# carrune_ctrl delay cells

# Keep every delay cell
# The break-before-make order of each select pair rests on these cells, and the
# floorplan's unbuffering and the placer's remove_buffers would take them out as
# plain buffers, so they are marked dont_touch before either runs.
set delays [get_cells -filter "ref_name == sky130_fd_sc_hd__dlygate4sd3_1" *]
if {[llength $delays] == 0} {
  error "keep_delays: the synthesized netlist has no delay cell"
}
set_dont_touch $delays
puts "keep_delays: [llength $delays] delay cells kept"
