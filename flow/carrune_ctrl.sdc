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

# Break before make
# Each pair turns one output on only through its kept delay cell and the other
# off through the undelayed enable, so the path through the delay cell must
# outlast the undelayed arc. A data check between the two ports cannot time this,
# because it compares every path to each port, including arcs that cannot cause
# the edge. Each delay cell's path is timed from its own input instead. The bound
# is the longest undelayed arc from an enable to a port at the fast corner, where
# every gap is smallest (0.33 ns on the routed layout with the 5% derate). The
# complement's fall through the delay cell is timed as well, which only makes the
# check more pessimistic.
# The -probe option keeps the pin-to-select paths through each delay cell timed,
# which a plain -from on an internal pin would cut there. The stock flow's
# write_sdc drops the option, so its later repair steps do not see those paths.
# They are timed in full from this file at both corners after routing.
# A name that matches no pin would only be warned about and drop its check, so
# it stops here.
set pair_gap 0.40
foreach pair {detector_pair detin_pair irep_pair power_pair step_pair} {
  set delay_input [get_pins ${pair}_hold_gate/A]
  if {[llength $delay_input] != 1} {
    error "carrune_ctrl.sdc: no delay cell ${pair}_hold_gate"
  }
  set_min_delay -probe $pair_gap -from $delay_input
}

# ATEST_A interlock
# Each request is delayed twice before it can enable its gate, and this must take
# longer than the other ATEST_A pair takes to turn its gate fully off, which is
# when its complement rises through its delay cell. The bound is the longest path
# from the pins to such a complement at the fast corner (0.96 ns on the routed
# layout with the 5% derate). Both sides are timed from any pin, which is
# pessimistic, because the pin that starts the shortest interlock path need not
# start the longest turn-off.
set interlock_gap 1.00
set request_inputs [get_pins {detect_first_gate/A bias_first_gate/A}]
if {[llength $request_inputs] != 2} {
  error "carrune_ctrl.sdc: the request delay cells are missing"
}
set_min_delay $interlock_gap -from [all_inputs] -through $request_inputs
