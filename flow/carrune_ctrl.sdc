# carrune_ctrl mode constraints

# Tester strobe
# The decoder has no clock pin, so the strobe is a virtual clock that only marks
# the pin edges. Its period bounds nothing, because every select is timed by the
# exceptions below.
create_clock -name tester_strobe -period 1000

# Mode pins
# All four pins are timed from one strobe edge, which also covers a tester that
# moves several pins at once. The pull-downs only hold pins that are left open,
# so their slow release is not timed.
set_input_delay -clock tester_strobe 0 [all_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Switch gates and their routes
set_load 0.05 [all_outputs]

# Pin to select
# PD and GAIN_LO allow 1 us from the pin to a settled part. The decoder is given
# 1% of that (10 ns) and the bias cell and the gain switches keep the rest. The
# mux and detector selects are read 10 us after a change and share the bound.
set_max_delay 10 -from [all_inputs] -to [all_outputs]

# Select to complement
# While mux_bias and mux_bias_b are both high, the bias gate's nfet and the clamp
# short ATEST_A (0.9 V from the tester) to VSS with 0.4 to 0.85 mA over the
# corners. A skew of at most 1 ns keeps the charge under 1 pC, or 0.1 V on the
# voltmeter's 10 pF, which the tester restores long before a reading. Every pair
# is held to the same bound, and a margin of -1 ns in both orders lets either
# select lead by up to 1 ns.
foreach name {det_en mux_det mux_bias bias_off step_lo} {
  set select [get_ports $name]
  set complement [get_ports ${name}_b]
  set_data_check -rise_from $select -fall_to $complement -hold -1
  set_data_check -fall_from $select -rise_to $complement -hold -1
  set_data_check -rise_from $complement -fall_to $select -hold -1
  set_data_check -fall_from $complement -rise_to $select -hold -1
}

# Compare both selects on one edge
# OpenSTA takes the hold side of a data check from the data of the next strobe.
# The outputs carry no other hold check, so a hold multiplier of -1 on them moves
# it back onto the edge that launched both selects.
set_multicycle_path -1 -hold -to [all_outputs]
