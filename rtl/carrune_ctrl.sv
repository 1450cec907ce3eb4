// Carrune mode decoder

module carrune_ctrl (
    input  logic test_en,
    input  logic test_sel,
    input  logic pd,
    input  logic gain_lo,
    output logic det_en,
    output logic det_en_b,
    output logic mux_det,
    output logic mux_det_b,
    output logic mux_bias,
    output logic mux_bias_b,
    output logic bias_off,
    output logic bias_off_b,
    output logic step_lo,
    output logic step_lo_b
);

  // Power-down overrides every other mode
  logic run;
  assign run = ~pd;

  // Decode requests
  logic detect, bias, step;
  assign detect = run & test_en & ~test_sel;
  assign bias   = run & test_en & test_sel;
  assign step   = run & gain_lo;

  // Delay both ATEST_A requests twice
  logic detect_late, detect_later, bias_late, bias_later;
  carrune_ctrl_delay detect_first (.a(detect), .x(detect_late));
  carrune_ctrl_delay detect_second (.a(detect_late), .x(detect_later));
  carrune_ctrl_delay bias_first (.a(bias), .x(bias_late));
  carrune_ctrl_delay bias_second (.a(bias_late), .x(bias_later));

  // Interlock the ATEST_A gates
  // Each gate waits until the other mode's request has been gone for two delays,
  // by which time the other pair is fully off. The interlock reads the request and
  // not the other gate's enable, so that no loop forms.
  logic detect_enable, bias_enable;
  assign detect_enable = detect & ~bias_later;
  assign bias_enable   = bias & ~detect_later;

  // Drive break-before-make pairs
  carrune_ctrl_pair detector_pair (.enable(detect_enable), .select(det_en), .complement(det_en_b));
  carrune_ctrl_pair detin_pair (.enable(detect_enable), .select(mux_det), .complement(mux_det_b));
  carrune_ctrl_pair irep_pair (.enable(bias_enable), .select(mux_bias), .complement(mux_bias_b));
  carrune_ctrl_pair power_pair (.enable(pd), .select(bias_off), .complement(bias_off_b));
  carrune_ctrl_pair step_pair (.enable(step), .select(step_lo), .complement(step_lo_b));

endmodule

// Select and complement that are never both high
// The select rises one delay after the enable and falls with it, while the
// complement falls with the enable and rises one delay after it.
module carrune_ctrl_pair (
    input  logic enable,
    output logic select,
    output logic complement
);

  logic enable_late;
  carrune_ctrl_delay hold (.a(enable), .x(enable_late));

  assign select     = enable & enable_late;
  assign complement = ~(enable | enable_late);

endmodule

// Kit delay cell
// Synthesis would fold a buffer away, so the cell is instantiated and kept. The
// RTL simulations have no cell library and see a wire.
module carrune_ctrl_delay (
    input  logic a,
    output logic x
);

`ifdef SYNTHESIS
  (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 gate (.A(a), .X(x));
`else
  assign x = a;
`endif

endmodule
