// Carrune test-mode reset test
//
// After power-up with all four mode pins left open, counts the outputs that are
// still unknown: the ten outputs of the RTL decoder inside the model, the model's
// flags and levels, and the ten outputs of the mapped netlist with the pad
// pull-downs.

`timescale 1ps / 1fs

module reset_tb;

  localparam real WAIT_PS = 10e3;

  // Model with its four mode pins left undriven
  real  rfin = 0.0;
  real  rfout;
  real  atest_a_volts, atest_b_volts, atest_a_amps;
  logic atest_a_driven, atest_b_driven, powered, low_gain;
  wire  test_en, test_sel, pd, gain_lo;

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

  // Mapped decoder with the pad pull-downs
  wire gate_test_en, gate_test_sel, gate_pd, gate_gain_lo;
  wire gate_det_en, gate_det_en_b, gate_mux_det, gate_mux_det_b, gate_mux_bias, gate_mux_bias_b;
  wire gate_bias_off, gate_bias_off_b, gate_step_lo, gate_step_lo_b;

  pulldown (gate_test_en);
  pulldown (gate_test_sel);
  pulldown (gate_pd);
  pulldown (gate_gain_lo);

  carrune_ctrl_gates gates (
      .test_en   (gate_test_en),
      .test_sel  (gate_test_sel),
      .pd        (gate_pd),
      .gain_lo   (gate_gain_lo),
      .det_en    (gate_det_en),
      .det_en_b  (gate_det_en_b),
      .mux_det   (gate_mux_det),
      .mux_det_b (gate_mux_det_b),
      .mux_bias  (gate_mux_bias),
      .mux_bias_b(gate_mux_bias_b),
      .bias_off  (gate_bias_off),
      .bias_off_b(gate_bias_off_b),
      .step_lo   (gate_step_lo),
      .step_lo_b (gate_step_lo_b)
  );

  // Unknown counters
  int unknowns = 0;
  int items = 0;
  int group_unknowns;
  int group_items;

  task automatic count_bit(input string name, input logic value);
    group_items++;
    items++;
    if ($isunknown(value)) begin
      unknowns++;
      group_unknowns++;
      $display("reset_tb: UNKNOWN %s is %b", name, value);
    end
  endtask

  // Count infinities and NaNs by their exponent field
  task automatic count_real(input string name, input real value);
    logic [63:0] bits;
    bits = $realtobits(value);
    group_items++;
    items++;
    if (bits[62:52] == 11'h7ff) begin
      unknowns++;
      group_unknowns++;
      $display("reset_tb: UNKNOWN %s is %g", name, value);
    end
  endtask

  task automatic start_group();
    group_unknowns = 0;
    group_items = 0;
  endtask

  task automatic report_group(input string text);
    $display("reset_tb: %s, %0d of %0d outputs unknown", text, group_unknowns, group_items);
  endtask

  // Count unknowns after power-up
  initial begin
    #(WAIT_PS);

    start_group();
    count_bit("dut.ctrl.det_en", dut.ctrl.det_en);
    count_bit("dut.ctrl.det_en_b", dut.ctrl.det_en_b);
    count_bit("dut.ctrl.mux_det", dut.ctrl.mux_det);
    count_bit("dut.ctrl.mux_det_b", dut.ctrl.mux_det_b);
    count_bit("dut.ctrl.mux_bias", dut.ctrl.mux_bias);
    count_bit("dut.ctrl.mux_bias_b", dut.ctrl.mux_bias_b);
    count_bit("dut.ctrl.bias_off", dut.ctrl.bias_off);
    count_bit("dut.ctrl.bias_off_b", dut.ctrl.bias_off_b);
    count_bit("dut.ctrl.step_lo", dut.ctrl.step_lo);
    count_bit("dut.ctrl.step_lo_b", dut.ctrl.step_lo_b);
    report_group("carrune_ctrl RTL in the model with open mode pins");

    start_group();
    count_bit("atest_a_driven", atest_a_driven);
    count_bit("atest_b_driven", atest_b_driven);
    count_bit("powered", powered);
    count_bit("low_gain", low_gain);
    count_real("rfout", rfout);
    count_real("atest_a_volts", atest_a_volts);
    count_real("atest_b_volts", atest_b_volts);
    count_real("atest_a_amps", atest_a_amps);
    report_group("model outputs with open mode pins");

    start_group();
    count_bit("gates.det_en", gate_det_en);
    count_bit("gates.det_en_b", gate_det_en_b);
    count_bit("gates.mux_det", gate_mux_det);
    count_bit("gates.mux_det_b", gate_mux_det_b);
    count_bit("gates.mux_bias", gate_mux_bias);
    count_bit("gates.mux_bias_b", gate_mux_bias_b);
    count_bit("gates.bias_off", gate_bias_off);
    count_bit("gates.bias_off_b", gate_bias_off_b);
    count_bit("gates.step_lo", gate_step_lo);
    count_bit("gates.step_lo_b", gate_step_lo_b);
    report_group("mapped carrune_ctrl netlist with open mode pins");

    if (items != 28) $fatal(1, "reset_tb: %0d outputs counted, expected 28", items);
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
