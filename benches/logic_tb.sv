// Carrune test-mode logic bench

`timescale 1ps / 1fs

module logic_tb;

  localparam real PI = 3.14159265358979;
  localparam real TONE_HZ = 1e9;
  localparam real TONE_VOLTS = 0.05;
`ifdef ROUTED
  localparam real STEP_PS = 20e3;          // after each pin change, twice the flow's 10 ns pin-to-select bound
`elsif MAPPED
  localparam real STEP_PS = 10e3;          // after each pin change, over twice the mapped cells' slowest settling
`else
  localparam real STEP_PS = 500.0;         // after each pin change, eight model samples
`endif
  localparam real SHIFT_TOLERANCE = 0.02;  // of the expected shift
  localparam real QUIET_TOLERANCE = 1e-6;
  localparam real RFOUT_TOLERANCE = 0.05;  // V around RFOUT_DC without a tone, 100 times the noise
  localparam real AMPS_TOLERANCE = 1e-12;
  localparam int PRINT_LIMIT = 10;         // failing checks printed in one group

  // Pin states, two bits for each pin
  localparam int LOW = 0;
  localparam int HIGH = 1;
  localparam int RELEASED = 2;
  localparam int UNKNOWN = 3;

  localparam int PIN_TEST_EN = 0;
  localparam int PIN_TEST_SEL = 1;
  localparam int PIN_PD = 2;
  localparam int PIN_GAIN_LO = 3;
  localparam int PINS = 4;
  localparam int STATES = 256;     // four levels on each of four pins
  localparam int CHANGES = 12;     // each pin to each of its three other levels
  localparam int ALL_RELEASED = 8'b10_10_10_10;

  // Decoder outputs, in the order of their bits below
  localparam int DET_EN = 0;
  localparam int DET_EN_B = 1;
  localparam int MUX_DET = 2;
  localparam int MUX_DET_B = 3;
  localparam int MUX_BIAS = 4;
  localparam int MUX_BIAS_B = 5;
  localparam int BIAS_OFF = 6;
  localparam int BIAS_OFF_B = 7;
  localparam int STEP_LO = 8;
  localparam int STEP_LO_B = 9;
  localparam int OUTPUTS = 10;

  localparam int POWER_DOWN = 0;
  localparam int NORMAL = 1;
  localparam int DETECTOR = 2;
  localparam int BIAS = 3;

  real  rfin;
  real  rfout;
  real  atest_a_volts, atest_b_volts, atest_a_amps;
  logic atest_a_driven, atest_b_driven, powered, low_gain;
  logic enable_drive, select_drive, pd_drive, gain_drive;
  wire  test_en, test_sel, pd, gain_lo;

  assign test_en  = enable_drive;
  assign test_sel = select_drive;
  assign pd       = pd_drive;
  assign gain_lo  = gain_drive;

  carrune dut (
      .rfin          (rfin),
      .rfout         (rfout),
      .test_en       (test_en),
      .test_sel      (test_sel),
      .pd            (pd),
      .gain_lo       (gain_lo),
      .atest_a_volts (atest_a_volts),
      .atest_b_volts (atest_b_volts),
      .atest_a_amps  (atest_a_amps),
      .atest_a_driven(atest_a_driven),
      .atest_b_driven(atest_b_driven),
      .powered       (powered),
      .low_gain      (low_gain)
  );

  wire [OUTPUTS-1:0] got_outputs = {
    dut.ctrl.step_lo_b, dut.ctrl.step_lo, dut.ctrl.bias_off_b, dut.ctrl.bias_off,
    dut.ctrl.mux_bias_b, dut.ctrl.mux_bias, dut.ctrl.mux_det_b, dut.ctrl.mux_det,
    dut.ctrl.det_en_b, dut.ctrl.det_en
  };

`ifdef MAPPED
  // Delays of the mapped cells
  string sdf_path;
  initial begin
    if (!$value$plusargs("sdf=%s", sdf_path)) begin
      $fatal(1, "logic_tb: the mapped run needs +sdf=PATH");
    end
    $sdf_annotate(sdf_path, dut.ctrl);
  end
`endif

  real sample_ps = 1e12 / dut.SAMPLE_RATE_HZ;
  real settle_ps = 6.0 * dut.DET_TAU_PS;

  // Tone source, one value per model sample
  // The source updates on whole sample periods, half a period away from the
  // model's own samples, and rests while the tone is off.
  logic   tone_on = 1'b0;
  longint sample;

  initial begin
    rfin = 0.0;
    forever begin
      wait (tone_on);
      sample = longint'($ceil($realtime / sample_ps));
      #(sample * sample_ps - $realtime);
      while (tone_on) begin
        rfin = TONE_VOLTS * $sin(2.0 * PI * TONE_HZ * sample * sample_ps * 1e-12);
        sample++;
        #(sample_ps);
      end
      rfin = 0.0;
    end
  end

  // Counts
  // failures counts every failed check and every hazard; unknowns, conflicts and
  // overlaps are the parts of it of each kind.
  int checks = 0;
  int failures = 0;
  int unknowns = 0;
  int conflicts = 0;
  int overlaps = 0;
  int group_failures;
  int group_checks;

  // What the pins did last, put into words only when a check fails
  string step_label = "power-up";
  int step_number = -1;
  int step_from = 0;
  int step_state = 0;

  function automatic string step_context();
    if (step_number < 0) return $sformatf("%s, %s", step_label, state_name(step_state));
    return $sformatf("%s %0d, %s to %s", step_label, step_number, state_name(step_from), state_name(step_state));
  endfunction

  task automatic start_group();
    group_failures = 0;
    group_checks = 0;
  endtask

  task automatic report_group(input string text);
    if (group_failures == 0) $display("logic_tb: %s, %0d checks passed", text, group_checks);
    else $display("logic_tb: %s, %0d checks, %0d failures (failed checks and hazards)", text, group_checks,
                  group_failures);
    $fflush();
  endtask

  task automatic fail(input string text);
    failures++;
    group_failures++;
    if (group_failures <= PRINT_LIMIT) $display("logic_tb: FAIL %s, at %s", text, step_context());
    if (group_failures == PRINT_LIMIT + 1) $display("logic_tb: further failures of this group not printed");
  endtask

  task automatic check_bit(input string name, input logic got, input logic expected);
    checks++;
    group_checks++;
    if (got !== expected) begin
      if ($isunknown(got) && !$isunknown(expected)) unknowns++;
      fail($sformatf("%s is %b, expected %b", name, got, expected));
    end
  endtask

  task automatic check_real(input string name, input real got, input real expected, input real tolerance);
    checks++;
    group_checks++;
    if (!((got - expected) <= tolerance && (expected - got) <= tolerance)) begin
      fail($sformatf("%s is %g, expected %g within %g", name, got, expected, tolerance));
    end
  endtask

  // Either of two values, for a real output whose select is unknown
  task automatic check_real_either(input string name, input real got, input real first, input real second,
                                   input real tolerance);
    checks++;
    group_checks++;
    if (!((got - first) <= tolerance && (first - got) <= tolerance) &&
        !((got - second) <= tolerance && (second - got) <= tolerance)) begin
      fail($sformatf("%s is %g, expected %g or %g within %g", name, got, first, second, tolerance));
    end
  endtask

  // Pin states
  function automatic int level_of(input int state, input int pin);
    return (state >> (2 * pin)) & 3;
  endfunction

  function automatic int make_state(input int enable, input int select, input int power_down, input int gain);
    return enable | (select << 2) | (power_down << 4) | (gain << 6);
  endfunction

  function automatic logic pin_value(input int level);
    case (level)
      LOW:      return 1'b0;
      HIGH:     return 1'b1;
      RELEASED: return 1'bz;
      default:  return 1'bx;
    endcase
  endfunction

  function automatic string level_name(input int level);
    case (level)
      LOW:      return "0";
      HIGH:     return "1";
      RELEASED: return "open";
      default:  return "X";
    endcase
  endfunction

  function automatic string pin_name(input int pin);
    case (pin)
      PIN_TEST_EN:  return "TEST_EN";
      PIN_TEST_SEL: return "TEST_SEL";
      PIN_PD:       return "PD";
      default:      return "GAIN_LO";
    endcase
  endfunction

  function automatic string state_name(input int state);
    return $sformatf("TEST_EN %s TEST_SEL %s PD %s GAIN_LO %s", level_name(level_of(state, PIN_TEST_EN)),
                     level_name(level_of(state, PIN_TEST_SEL)), level_name(level_of(state, PIN_PD)),
                     level_name(level_of(state, PIN_GAIN_LO)));
  endfunction

  function automatic string output_name(input int index);
    case (index)
      DET_EN:     return "det_en";
      DET_EN_B:   return "det_en_b";
      MUX_DET:    return "mux_det";
      MUX_DET_B:  return "mux_det_b";
      MUX_BIAS:   return "mux_bias";
      MUX_BIAS_B: return "mux_bias_b";
      BIAS_OFF:   return "bias_off";
      BIAS_OFF_B: return "bias_off_b";
      STEP_LO:    return "step_lo";
      default:    return "step_lo_b";
    endcase
  endfunction

  int pin_state = ALL_RELEASED;
  realtime change_time = 0.0;

  task automatic set_pins(input int state);
    enable_drive = pin_value(level_of(state, PIN_TEST_EN));
    select_drive = pin_value(level_of(state, PIN_TEST_SEL));
    pd_drive     = pin_value(level_of(state, PIN_PD));
    gain_drive   = pin_value(level_of(state, PIN_GAIN_LO));
    step_from    = pin_state;
    step_state   = state;
    pin_state    = state;
    change_time  = $realtime;
  endtask

  // Mode table, on defined pin levels
  function automatic logic [OUTPUTS-1:0] table_outputs(input bit enable, input bit select, input bit power_down,
                                                       input bit gain);
    int mode;
    bit detect, bias, off, step;
    if (power_down) mode = POWER_DOWN;
    else if (!enable) mode = NORMAL;
    else if (!select) mode = DETECTOR;
    else mode = BIAS;
    detect = (mode == DETECTOR);
    bias   = (mode == BIAS);
    off    = (mode == POWER_DOWN);
    step   = gain && mode != POWER_DOWN;
    return {!step, step, !off, off, !bias, bias, !detect, detect, !detect, detect};
  endfunction

  // An open pin reads low and an unknown pin may be low or high. An unknown TEST_EN
  // in power-down must still leave every select off, and where the levels of the
  // unknown pins disagree the output must be X, so that an unknown pin never gives
  // a defined select that is wrong for one of its levels.
  // Expected outputs of a pin state: the table's value where every level of the
  // unknown pins agrees, X where they do not
  function automatic logic [OUTPUTS-1:0] expected_outputs(input int state);
    logic [OUTPUTS-1:0] result, outputs;
    bit [PINS-1:0] levels;
    bit possible, first;
    int level;
    first = 1;
    result = 'x;
    for (int choice = 0; choice < 16; choice++) begin
      levels = choice[PINS-1:0];
      possible = 1;
      for (int pin = 0; pin < PINS; pin++) begin
        level = level_of(state, pin);
        if ((level == LOW || level == RELEASED) && levels[pin]) possible = 0;
        if (level == HIGH && !levels[pin]) possible = 0;
      end
      if (possible) begin
        outputs = table_outputs(levels[PIN_TEST_EN], levels[PIN_TEST_SEL], levels[PIN_PD], levels[PIN_GAIN_LO]);
        if (first) result = outputs;
        for (int index = 0; index < OUTPUTS; index++) begin
          if (result[index] !== outputs[index]) result[index] = 1'bx;
        end
        first = 0;
      end
    end
    return result;
  endfunction

  // Expectations of every pin state, worked out once
  logic [OUTPUTS-1:0] expected_table[STATES];
  string output_names[OUTPUTS];

  task automatic build_expectations();
    for (int state = 0; state < STATES; state++) expected_table[state] = expected_outputs(state);
    for (int index = 0; index < OUTPUTS; index++) output_names[index] = output_name(index);
  endtask

  // Check decoder outputs, model flags and test pins against the table
  // The model's flags follow its own rules: the chain reads as off and at full
  // gain unless bias_off is surely 0 and step_lo surely 1, and a pin's driven flag
  // is the OR of the selects onto it, so it is X when a select is X and the other
  // not 1, even where one of the two is sure to be on (TEST_EN high, TEST_SEL X).
  // The replica current must be that of its select, or either value when the
  // select is X, since a real cannot be X. The model's level on an open pin means
  // nothing, so open pins are judged by their driven flags alone, and the detector
  // levels only without a tone (the tone groups check them under a tone). RFOUT is
  // 0 V when the chain is off and near RFOUT_DC without a tone.
  task automatic check_outputs(input logic tone);
    logic [OUTPUTS-1:0] expected;
    logic chain_on, chain_low;
    expected = expected_table[pin_state];
    for (int index = 0; index < OUTPUTS; index++) begin
      check_bit(output_names[index], got_outputs[index], expected[index]);
    end

    chain_on  = (expected[BIAS_OFF] === 1'b0);
    chain_low = (expected[STEP_LO] === 1'b1);
    check_bit("powered", powered, chain_on);
    check_bit("low_gain", low_gain, chain_low);
    check_bit("ATEST_A driven", atest_a_driven, expected[MUX_DET] | expected[MUX_BIAS]);
    check_bit("ATEST_B driven", atest_b_driven, expected[MUX_DET]);

    if (expected[MUX_BIAS] === 1'b1) check_real("ATEST_A current", atest_a_amps, dut.REPLICA_AMPS, AMPS_TOLERANCE);
    else if (expected[MUX_BIAS] === 1'b0) check_real("ATEST_A current", atest_a_amps, 0.0, AMPS_TOLERANCE);
    else check_real_either("ATEST_A current", atest_a_amps, 0.0, dut.REPLICA_AMPS, AMPS_TOLERANCE);

    if (!tone && expected[MUX_DET] === 1'b1) begin
      check_real("ATEST_A quiet level", atest_a_volts, dut.DET_IN_QUIET, QUIET_TOLERANCE);
      check_real("ATEST_B quiet level", atest_b_volts, dut.DET_OUT_QUIET, QUIET_TOLERANCE);
    end

    if (!chain_on) check_real("RFOUT powered down", rfout, 0.0, 0.0);
    else if (!tone) check_real("RFOUT quiescent", rfout, dut.RFOUT_DC, RFOUT_TOLERANCE);
  endtask

  // Compare settled levels with the square law
  // The output tap amplitude includes the chain's third-order term, which is not
  // negligible at the 50 mV test tone.
  task automatic check_tone_levels(input logic low);
    real input_tap, output_tap, input_level, output_level, a1, a3;
    a1 = low ? dut.A1_LOW : dut.A1;
    a3 = low ? dut.A3_LOW : dut.A3;
    input_tap    = dut.TAP_IN * dut.RFIN_RATIO * TONE_VOLTS;
    output_tap   = dut.TAP_OUT * (a1 * TONE_VOLTS + 0.75 * a3 * TONE_VOLTS ** 3);
    input_level  = dut.DET_IN_SLOPE * input_tap ** 2;
    output_level = dut.DET_OUT_SLOPE * output_tap ** 2;

    check_real("ATEST_A tone level", atest_a_volts, dut.DET_IN_QUIET + input_level,
               SHIFT_TOLERANCE * input_level);
    check_real("ATEST_B tone level", atest_b_volts, dut.DET_OUT_QUIET + output_level,
               SHIFT_TOLERANCE * output_level);
  endtask

  // Settling of the decoder outputs after each pin change
  realtime last_output_change = 0.0;
  realtime longest_settle = 0.0;
  string longest_settle_step = "no step";

  always @(got_outputs) last_output_change = $realtime;

  // Change pins, wait, check
  task automatic step_to(input int state, input string label, input int number, input logic tone);
    set_pins(state);
    step_label = label;
    step_number = number;
    #(STEP_PS);
    if (last_output_change - change_time > longest_settle) begin
      longest_settle = last_output_change - change_time;
      longest_settle_step = step_context();
    end
    check_outputs(tone);
  endtask

  // Hazard watches
  // A hazard counts when it lasts for a positive time, so the RTL's zero-delay
  // races within one time step do not count, and races of the mapped cells do.
  // conflict: mux_det and mux_bias both 1, so ATEST_A sees the input detector and
  //   the bias replica at once. ATEST_B has one source (DETOUT).
  // Overlaps of a select and its complement, in the direction that harms the
  // devices they drive (xschem/test_mux.sch, xschem/det_pair.sch):
  //   mux_bias and mux_bias_b both 1: XM5 and the clamp XM7 both on, which shorts
  //     ATEST_A (forced to 0.9 V in bias mode) to VSS.
  //   mux_bias and mux_bias_b both 0 while the DETIN gate conducts: the PMOS XM6
  //     alone puts IREP onto ATEST_A, which the input detector is driving.
  //   mux_det equal to mux_det_b while the IREP gate conducts: DETIN onto ATEST_A
  //     while the replica is on it. The gate has no clamp, so neither direction
  //     harms anything by itself.
  //   det_en and det_en_b both 1: the detectors' sinks MNI and MNO on while MCI and
  //     MCO still tie DETIN and DETOUT to the mirror gate VN, so the sinks draw
  //     on the mirror's own reference.
  //   bias_off and bias_off_b both 1: the NMOS pull-downs on the bias cell's nodes
  //     on while the PMOS mirror, its gate not yet pulled up, still feeds them.
  //   step_lo and step_lo_b both 1: taken to be like mux_bias until the gain-step
  //     switches exist.
  // A gate conducts when its NMOS gate is 1 or its PMOS gate is 0. An X select is
  // not counted as on here, since the value checks judge X.
  localparam int HAZARDS = 7;
  localparam int CONFLICT = 0;

  wire detin_gate_on = dut.ctrl.mux_det === 1'b1 || dut.ctrl.mux_det_b === 1'b0;
  wire irep_gate_on = dut.ctrl.mux_bias === 1'b1 || dut.ctrl.mux_bias_b === 1'b0;
  wire [HAZARDS-1:0] hazard;

  assign hazard[CONFLICT] = dut.ctrl.mux_det === 1'b1 && dut.ctrl.mux_bias === 1'b1;
  assign hazard[1] = dut.ctrl.mux_bias === 1'b1 && dut.ctrl.mux_bias_b === 1'b1;
  assign hazard[2] = dut.ctrl.mux_bias === 1'b0 && dut.ctrl.mux_bias_b === 1'b0 && detin_gate_on;
  assign hazard[3] = ((dut.ctrl.mux_det === 1'b1 && dut.ctrl.mux_det_b === 1'b1) ||
                      (dut.ctrl.mux_det === 1'b0 && dut.ctrl.mux_det_b === 1'b0)) && irep_gate_on;
  assign hazard[4] = dut.ctrl.det_en === 1'b1 && dut.ctrl.det_en_b === 1'b1;
  assign hazard[5] = dut.ctrl.bias_off === 1'b1 && dut.ctrl.bias_off_b === 1'b1;
  assign hazard[6] = dut.ctrl.step_lo === 1'b1 && dut.ctrl.step_lo_b === 1'b1;

  function automatic string hazard_name(input int index);
    case (index)
      CONFLICT: return "CONFLICT mux_det and mux_bias both 1";
      1:        return "OVERLAP mux_bias and mux_bias_b both 1";
      2:        return "OVERLAP mux_bias and mux_bias_b both 0 while the DETIN gate conducts";
      3:        return "OVERLAP mux_det equal to mux_det_b while the IREP gate conducts";
      4:        return "OVERLAP det_en and det_en_b both 1";
      5:        return "OVERLAP bias_off and bias_off_b both 1";
      default:  return "OVERLAP step_lo and step_lo_b both 1";
    endcase
  endfunction

  bit      watching = 0;
  realtime hazard_since[HAZARDS];
  int      hazard_count[HAZARDS];
  realtime hazard_longest[HAZARDS];
  string   hazard_first[HAZARDS];

  task automatic end_hazard(input int index);
    realtime duration;
    duration = $realtime - hazard_since[index];
    hazard_since[index] = -1.0;
    if (duration > 0.0) begin
      hazard_count[index]++;
      if (duration > hazard_longest[index]) hazard_longest[index] = duration;
      if (hazard_count[index] == 1) hazard_first[index] = step_context();
      if (index == CONFLICT) conflicts++;
      else overlaps++;
      fail($sformatf("%s for %0.3f ps", hazard_name(index), duration));
    end
  endtask

  task automatic watch_hazard(input int index);
    if (!watching) return;
    if (hazard[index] === 1'b1) begin
      if (hazard_since[index] < 0.0) hazard_since[index] = $realtime;
    end else if (hazard_since[index] >= 0.0) begin
      end_hazard(index);
    end
  endtask

  for (genvar index = 0; index < HAZARDS; index++) begin : watch
    always @(hazard[index]) watch_hazard(index);
  end

  task automatic start_watching();
    for (int index = 0; index < HAZARDS; index++) begin
      hazard_since[index] = hazard[index] === 1'b1 ? $realtime : -1.0;
      hazard_count[index] = 0;
      hazard_longest[index] = 0.0;
      hazard_first[index] = "";
    end
    watching = 1;
  endtask

  task automatic report_hazards();
    start_group();
    for (int index = 0; index < HAZARDS; index++) begin
      if (hazard_since[index] >= 0.0) end_hazard(index);
    end
    for (int index = 0; index < HAZARDS; index++) begin
      if (hazard_count[index] == 0) begin
        $display("logic_tb: watch %s: never", hazard_name(index));
      end else begin
        $display("logic_tb: watch %s: %0d times, longest %0.3f ps, first at %s", hazard_name(index),
                 hazard_count[index], hazard_longest[index], hazard_first[index]);
      end
    end
  endtask

  // Every pair of successive single-pin changes
  // A node of the walk is one change from one state (state * CHANGES + change), and
  // its successors are the twelve changes from the state it leads to. An Euler
  // circuit of these nodes takes every change from every state twelve times, each
  // time followed by a different change, so every path of two single-pin changes is
  // walked once, and with it every path between modes through a third one.
  int single_next[STATES * CHANGES];
  int single_hits[STATES * CHANGES * CHANGES];
  int single_circuit[$];
  int walk_stack[$];  // of either walk while it is built

  // The change is pin * 3 + k, which sets the pin to the k-th of its three other levels.
  function automatic int changed_state(input int state, input int change);
    int pin, old_level, new_level;
    pin = change / 3;
    old_level = level_of(state, pin);
    new_level = (change % 3) < old_level ? change % 3 : change % 3 + 1;
    return (state & ~(3 << (2 * pin))) | (new_level << (2 * pin));
  endfunction

  task automatic build_single_pin_walk();
    int node, successor, from, to;
    for (int index = 0; index < STATES * CHANGES; index++) single_next[index] = 0;
    walk_stack.push_back(ALL_RELEASED * CHANGES);
    while (walk_stack.size() > 0) begin
      node = walk_stack[walk_stack.size()-1];
      if (single_next[node] < CHANGES) begin
        successor = changed_state(node / CHANGES, node % CHANGES) * CHANGES + single_next[node];
        single_next[node]++;
        walk_stack.push_back(successor);
      end else begin
        single_circuit.push_front(node);
        node = walk_stack.pop_back();
      end
    end

    // Check the circuit before trusting it
    for (int index = 0; index < STATES * CHANGES * CHANGES; index++) single_hits[index] = 0;
    for (int index = 0; index + 1 < single_circuit.size(); index++) begin
      from = single_circuit[index];
      to = single_circuit[index+1];
      if (to / CHANGES != changed_state(from / CHANGES, from % CHANGES)) begin
        $fatal(1, "logic_tb: single-pin walk breaks at step %0d", index);
      end
      single_hits[from * CHANGES + to % CHANGES]++;
    end
    for (int index = 0; index < STATES * CHANGES * CHANGES; index++) begin
      if (single_hits[index] != 1) begin
        $fatal(1, "logic_tb: single-pin walk takes pair %0d %0d times", index, single_hits[index]);
      end
    end
    if (single_circuit.size() != STATES * CHANGES * CHANGES + 1 || single_circuit[0] / CHANGES != ALL_RELEASED) begin
      $fatal(1, "logic_tb: single-pin walk has %0d steps", single_circuit.size());
    end
  endtask

  // Every ordered pair of states without X, all pins changed at once
  localparam int DRIVEN_STATES = 81;
  int jump_next[DRIVEN_STATES];
  int jump_hits[DRIVEN_STATES * DRIVEN_STATES];
  int jump_circuit[$];

  // Driven or released levels as base-3 digits of an index
  function automatic int driven_state(input int index);
    int state;
    state = 0;
    for (int pin = 0; pin < PINS; pin++) begin
      state |= (index % 3) << (2 * pin);
      index /= 3;
    end
    return state;
  endfunction

  task automatic build_jump_walk();
    int node, successor;
    for (int index = 0; index < DRIVEN_STATES; index++) jump_next[index] = 0;
    walk_stack.push_back(DRIVEN_STATES - 1);
    while (walk_stack.size() > 0) begin
      node = walk_stack[walk_stack.size()-1];
      if (jump_next[node] < DRIVEN_STATES - 1) begin
        successor = jump_next[node] < node ? jump_next[node] : jump_next[node] + 1;
        jump_next[node]++;
        walk_stack.push_back(successor);
      end else begin
        jump_circuit.push_front(node);
        node = walk_stack.pop_back();
      end
    end

    for (int index = 0; index < DRIVEN_STATES * DRIVEN_STATES; index++) jump_hits[index] = 0;
    for (int index = 0; index + 1 < jump_circuit.size(); index++) begin
      jump_hits[jump_circuit[index] * DRIVEN_STATES + jump_circuit[index+1]]++;
    end
    for (int from = 0; from < DRIVEN_STATES; from++) begin
      for (int to = 0; to < DRIVEN_STATES; to++) begin
        if (jump_hits[from * DRIVEN_STATES + to] != (from == to ? 0 : 1)) begin
          $fatal(1, "logic_tb: jump walk takes %0d to %0d %0d times", from, to, jump_hits[from * DRIVEN_STATES + to]);
        end
      end
    end
    if (driven_state(DRIVEN_STATES - 1) != ALL_RELEASED) $fatal(1, "logic_tb: jump walk does not start released");
  endtask

  // Change pins and wait for the detectors to settle
  task automatic settle_to(input int state, input string label, input real wait_ps);
    set_pins(state);
    step_label = label;
    step_number = -1;
    #(wait_ps);
    check_outputs(1'b1);
  endtask

  // Run check groups
  int node;

  initial begin
    set_pins(ALL_RELEASED);
    step_number = -1;
    build_expectations();
    start_watching();

    // Check power-up with open pins
    start_group();
    #(STEP_PS);
    check_outputs(1'b0);
    report_group($sformatf("power-up with %s, normal mode", state_name(pin_state)));

    // Single-pin changes from every state, twice in a row
    build_single_pin_walk();
    start_group();
    for (int index = 0; index < single_circuit.size(); index++) begin
      node = single_circuit[index];
      if (node / CHANGES != pin_state) $fatal(1, "logic_tb: single-pin walk lost its state");
      step_to(changed_state(pin_state, node % CHANGES), "single-pin step", index, 1'b0);
    end
    report_group($sformatf("%0d single-pin changes, every pair of successive changes from each of %0d states",
                           single_circuit.size(), STATES));

    // All pins at once, between every ordered pair of states without X
    build_jump_walk();
    start_group();
    for (int index = 0; index < jump_circuit.size(); index++) begin
      step_to(driven_state(jump_circuit[index]), "all-at-once step", index, 1'b0);
    end
    report_group($sformatf("%0d changes of all pins at once, every ordered pair of the %0d states without X",
                           jump_circuit.size(), DRIVEN_STATES));

    // Settle detectors under a 1 GHz tone in both detector states
    tone_on = 1'b1;
    for (int select = LOW; select <= RELEASED; select += 2) begin
      start_group();
      step_to(make_state(LOW, LOW, LOW, LOW), "tone, normal mode", -1, 1'b1);
      settle_to(make_state(HIGH, select, LOW, LOW), "tone, detector mode", settle_ps);
      check_tone_levels(1'b0);
      report_group($sformatf("%s with a 1 GHz tone, detector levels", state_name(pin_state)));
    end

    // Step the gain down in detector mode
    // The shift falls by a factor of ten, so the detectors get longer to settle.
    start_group();
    settle_to(make_state(HIGH, LOW, LOW, HIGH), "tone, gain stepped down in detector mode", 2.0 * settle_ps);
    check_tone_levels(1'b1);
    report_group("detector mode with GAIN_LO high and a 1 GHz tone, detector levels at low gain");

    // Leave detector mode with the tone still on
    start_group();
    step_to(make_state(HIGH, HIGH, LOW, LOW), "tone, detector to bias mode", -1, 1'b1);
    report_group("detector to bias mode with a 1 GHz tone");

    start_group();
    settle_to(make_state(HIGH, LOW, LOW, LOW), "tone, bias back to detector mode", settle_ps);
    check_tone_levels(1'b0);
    report_group("bias back to detector mode with a 1 GHz tone, detector levels");

    start_group();
    step_to(make_state(HIGH, LOW, HIGH, LOW), "tone, detector mode to power-down", -1, 1'b1);
    report_group("detector mode to power-down with a 1 GHz tone");

    start_group();
    settle_to(make_state(HIGH, LOW, RELEASED, LOW), "tone, PD released to detector mode", settle_ps);
    check_tone_levels(1'b0);
    report_group("PD released back to detector mode with a 1 GHz tone, detector levels");

    start_group();
    step_to(make_state(RELEASED, LOW, RELEASED, LOW), "tone, detector to normal mode", -1, 1'b1);
    report_group("detector to normal mode with a 1 GHz tone");

    // Hazards over the whole run
    report_hazards();

    $display("logic_tb: longest settling of the decoder outputs after a pin change %0.3f ps, at %s", longest_settle,
             longest_settle_step);
`ifdef MAPPED
    if (longest_settle <= 0.0) begin
      $fatal(1, "logic_tb: the mapped decoder switched with no delay, so no SDF delay was annotated");
    end
`endif
    if (longest_settle > STEP_PS / 2.0) $fatal(1, "logic_tb: outputs settle too close to the %0.0f ps step", STEP_PS);
    if (checks == 0) $fatal(1, "logic_tb: no check was made");
    $display("logic_tb: %0d checks made", checks);
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $display("conflicts = %0d", conflicts);
    $display("overlaps = %0d", overlaps);
    $finish(0);
  end

endmodule
