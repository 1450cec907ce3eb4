// Carrune test-mode logic bench

`timescale 1ps / 1fs

module logic_tb;

  localparam real PI = 3.14159265358979;
  localparam real TONE_HZ = 1e9;
  localparam real TONE_VOLTS = 0.05;
  localparam real CHANGE_PS = 1e3;
  localparam real SHIFT_TOLERANCE = 0.02;  // of the expected shift
  localparam real QUIET_TOLERANCE = 1e-6;

  // Pin states as a tester sets them
  localparam int LOW = 0;
  localparam int HIGH = 1;
  localparam int RELEASED = 2;

  localparam int NORMAL = 0;
  localparam int DETECTOR = 1;
  localparam int BIAS = 2;

  real  rfin;
  real  rfout;
  real  atest_a_volts, atest_b_volts, atest_a_amps;
  logic atest_a_driven, atest_b_driven;
  logic enable_drive, select_drive;
  wire  test_en, test_sel;

  assign test_en  = enable_drive;
  assign test_sel = select_drive;

  carrune dut (
      .rfin          (rfin),
      .rfout         (rfout),
      .test_en       (test_en),
      .test_sel      (test_sel),
      .atest_a_volts (atest_a_volts),
      .atest_b_volts (atest_b_volts),
      .atest_a_amps  (atest_a_amps),
      .atest_a_driven(atest_a_driven),
      .atest_b_driven(atest_b_driven)
  );

  real sample_ps = 1e12 / dut.SAMPLE_RATE_HZ;
  real settle_ps = 6.0 * dut.DET_TAU_PS;

  // Tone source, one value per model sample
  logic   tone_on = 1'b0;
  longint sample = 0;

  initial begin
    forever begin
      rfin = tone_on ? TONE_VOLTS * $sin(2.0 * PI * TONE_HZ * sample * sample_ps * 1e-12)
                     : 0.0;
      sample++;
      #(sample_ps);
    end
  end

  // Count checks
  int checks = 0;
  int failures = 0;
  int group_failures;

  task automatic check_bit(input string name, input logic got, input logic expected);
    checks++;
    if (got !== expected) begin
      failures++;
      group_failures++;
      $display("logic_tb: FAIL %s is %b, expected %b", name, got, expected);
    end
  endtask

  task automatic check_real(input string name, input real got, input real expected, input real tolerance);
    checks++;
    if (!((got - expected) <= tolerance && (expected - got) <= tolerance)) begin
      failures++;
      group_failures++;
      $display("logic_tb: FAIL %s is %g, expected %g within %g", name, got, expected, tolerance);
    end
  endtask

  // Drive and name pin states
  function automatic logic pin_value(input int state);
    case (state)
      LOW:     return 1'b0;
      HIGH:    return 1'b1;
      default: return 1'bz;
    endcase
  endfunction

  function automatic string pin_name(input int state);
    case (state)
      LOW:     return "0";
      HIGH:    return "1";
      default: return "open";
    endcase
  endfunction

  function automatic string state_name(input int enable_state, input int select_state);
    return $sformatf("TEST_EN %s TEST_SEL %s", pin_name(enable_state), pin_name(select_state));
  endfunction

  function automatic int mode_of(input int enable_state, input int select_state);
    if (enable_state != HIGH) return NORMAL;
    return select_state == HIGH ? BIAS : DETECTOR;
  endfunction

  function automatic string mode_name(input int mode);
    case (mode)
      NORMAL:   return "normal";
      DETECTOR: return "detector";
      default:  return "bias";
    endcase
  endfunction

  task automatic set_pins(input int enable_state, input int select_state);
    enable_drive = pin_value(enable_state);
    select_drive = pin_value(select_state);
  endtask

  // Check decoder outputs and test pins
  // The model's level on an open pin means nothing, so open pins are judged by
  // their driven flags alone.
  task automatic check_outputs(input int mode);
    logic detect, bias;
    detect = (mode == DETECTOR);
    bias   = (mode == BIAS);

    check_bit("det_en", dut.det_en, detect);
    check_bit("det_en_b", dut.det_en_b, !detect);
    check_bit("mux_det", dut.mux_det, detect);
    check_bit("mux_det_b", dut.mux_det_b, !detect);
    check_bit("mux_bias", dut.mux_bias, bias);
    check_bit("mux_bias_b", dut.mux_bias_b, !bias);

    check_bit("ATEST_A driven", atest_a_driven, detect | bias);
    check_bit("ATEST_B driven", atest_b_driven, detect);
    check_real("ATEST_A current", atest_a_amps, bias ? dut.REPLICA_AMPS : 0.0, 1e-12);
  endtask

  task automatic check_quiet_levels();
    check_real("ATEST_A quiet level", atest_a_volts, dut.DET_IN_QUIET, QUIET_TOLERANCE);
    check_real("ATEST_B quiet level", atest_b_volts, dut.DET_OUT_QUIET, QUIET_TOLERANCE);
  endtask

  // Compare settled levels with the square law
  // The output tap amplitude includes the chain's third-order term, which is not
  // negligible at the 50 mV test tone.
  task automatic check_tone_levels();
    real input_tap, output_tap, input_level, output_level;
    input_tap    = dut.TAP_IN * dut.RFIN_RATIO * TONE_VOLTS;
    output_tap   = dut.TAP_OUT * (dut.A1 * TONE_VOLTS + 0.75 * dut.A3 * TONE_VOLTS ** 3);
    input_level  = dut.DET_IN_SLOPE * input_tap ** 2;
    output_level = dut.DET_OUT_SLOPE * output_tap ** 2;

    check_real("ATEST_A tone level", atest_a_volts, dut.DET_IN_QUIET + input_level,
               SHIFT_TOLERANCE * input_level);
    check_real("ATEST_B tone level", atest_b_volts, dut.DET_OUT_QUIET + output_level,
               SHIFT_TOLERANCE * output_level);
  endtask

  task automatic report_group(input string text);
    if (group_failures == 0) $display("logic_tb: %s, passed", text);
    else $display("logic_tb: %s, %0d checks failed", text, group_failures);
  endtask

  // Run check groups
  initial begin
    enable_drive = 1'bz;
    select_drive = 1'bz;

    // Check power-up with open pins
    group_failures = 0;
    #(CHANGE_PS);
    check_outputs(NORMAL);
    report_group("power-up with both pins open, normal mode");

    // Walk every ordered pair of pin states without a tone
    for (int from = 0; from < 9; from++) begin
      for (int to = 0; to < 9; to++) begin
        int mode;
        if (to == from) continue;
        group_failures = 0;
        set_pins(from / 3, from % 3);
        #(CHANGE_PS);
        set_pins(to / 3, to % 3);
        #(CHANGE_PS);
        mode = mode_of(to / 3, to % 3);
        check_outputs(mode);
        if (mode == DETECTOR) check_quiet_levels();
        report_group($sformatf("%s to %s, %s mode", state_name(from / 3, from % 3),
                               state_name(to / 3, to % 3), mode_name(mode)));
      end
    end

    // Settle detectors under a 1 GHz tone in both detector states
    tone_on = 1'b1;
    for (int select_state = LOW; select_state <= RELEASED; select_state += 2) begin
      group_failures = 0;
      set_pins(LOW, LOW);
      #(CHANGE_PS);
      set_pins(HIGH, select_state);
      #(settle_ps);
      check_outputs(DETECTOR);
      check_tone_levels();
      report_group($sformatf("%s with a 1 GHz tone, detector levels", state_name(HIGH, select_state)));
    end

    // Leave detector mode with the tone still on
    group_failures = 0;
    set_pins(HIGH, HIGH);
    #(CHANGE_PS);
    check_outputs(BIAS);
    report_group("detector to bias mode with a 1 GHz tone");

    group_failures = 0;
    set_pins(HIGH, LOW);
    #(settle_ps);
    check_outputs(DETECTOR);
    check_tone_levels();
    report_group("bias back to detector mode with a 1 GHz tone, detector levels");

    group_failures = 0;
    set_pins(RELEASED, LOW);
    #(CHANGE_PS);
    check_outputs(NORMAL);
    report_group("detector to normal mode with a 1 GHz tone");

    $display("logic_tb: %0d checks made", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
