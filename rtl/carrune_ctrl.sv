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

  // Decode mode
  assign det_en   = run & test_en & ~test_sel;
  assign mux_det  = run & test_en & ~test_sel;
  assign mux_bias = run & test_en & test_sel;
  assign bias_off = pd;
  assign step_lo  = run & gain_lo;

  // Drive complements
  assign det_en_b   = ~det_en;
  assign mux_det_b  = ~mux_det;
  assign mux_bias_b = ~mux_bias;
  assign bias_off_b = ~bias_off;
  assign step_lo_b  = ~step_lo;

endmodule
