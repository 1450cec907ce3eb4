# carrune_ctrl test-mode constraints

# Tester strobe
# The decoder has no clock pin, so the strobe is a virtual clock. A 1 us cycle is
# faster than any DC voltmeter reading, which keeps the budgets below on the safe side.
create_clock -name tester_strobe -period 1000

# Mode pins
# The tester drives both pins between its strobe and 100 ns after it, pad included.
# The pull-downs only hold pins that are left open, so their slow release is not timed.
set_input_delay -clock tester_strobe -max 100 [get_ports {test_en test_sel}]
set_input_delay -clock tester_strobe -min 0 [get_ports {test_en test_sel}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {test_en test_sel}]

# Mux selects
# Half the cycle (500 ns) is kept for ATEST_A and ATEST_B to settle through the
# transmission gates into the voltmeter's 10 pF after a select changes. The reading
# is taken at the strobe, so a select may change right after it (least delay 0).
set_output_delay -clock tester_strobe -max 500 [all_outputs]
set_output_delay -clock tester_strobe -min 0 [all_outputs]

# Switch gates and the route to the test mux
set_load 0.05 [all_outputs]
