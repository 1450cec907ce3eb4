// Carrune test-mode decoder

module carrune_ctrl (
    input  logic test_en,
    input  logic test_sel,
    output logic det_en,
    output logic det_en_b,
    output logic mux_det,
    output logic mux_det_b,
    output logic mux_bias,
    output logic mux_bias_b
);

  // Decode mode
  assign det_en   = test_en & ~test_sel;
  assign mux_det  = test_en & ~test_sel;
  assign mux_bias = test_en & test_sel;

  // Drive complements
  assign det_en_b   = ~det_en;
  assign mux_det_b  = ~mux_det;
  assign mux_bias_b = ~mux_bias;

endmodule
