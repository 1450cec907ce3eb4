// Carrune model testbench

`timescale 1ps / 1fs

module model_tb #(
    parameter real A1 = 7.67,
    parameter real A3 = -60.0,
    parameter real NOISE_DENSITY = 4.3e-10,
    parameter real RFIN_RATIO = 0.99,
    parameter real RFOUT_DC = 0.70,
    parameter real DET_IN_QUIET = 0.64,
    parameter real DET_OUT_QUIET = 0.64,
    parameter real DET_IN_SLOPE = 2.7,
    parameter real DET_OUT_SLOPE = 2.8,
    parameter real REPLICA_AMPS = 31.8e-6
);

  localparam real SAMPLE_RATE_HZ = 16e9;
  localparam real SAMPLE_PS = 1e12 / SAMPLE_RATE_HZ;
  localparam integer WINDOW = 16000;          // 1 us, a whole number of every tone's periods
  localparam real PI = 3.14159265358979;
  localparam real KT0_RS = 1.380649e-23 * 290.0 * 50.0;

  // Tester constants of the detector formula
  localparam real TAP_RATIO_DB = 14.813;
  localparam real MATCH_DB = 0.30;

  real rfin, rfout, rfout_quiet;
  real atest_a_volts, atest_b_volts, atest_a_amps;
  logic atest_a_driven, atest_b_driven;
  logic test_en_drive, test_sel_drive;
  wire test_en = test_en_drive;
  wire test_sel = test_sel_drive;

  // Chip model with the fitted parameters
  carrune #(
      .A1(A1), .A3(A3), .NOISE_DENSITY(NOISE_DENSITY), .RFIN_RATIO(RFIN_RATIO),
      .RFOUT_DC(RFOUT_DC), .DET_IN_QUIET(DET_IN_QUIET), .DET_OUT_QUIET(DET_OUT_QUIET),
      .DET_IN_SLOPE(DET_IN_SLOPE), .DET_OUT_SLOPE(DET_OUT_SLOPE),
      .REPLICA_AMPS(REPLICA_AMPS), .SAMPLE_RATE_HZ(SAMPLE_RATE_HZ)
  ) dut (
      .rfin, .rfout, .test_en, .test_sel, .atest_a_volts, .atest_b_volts,
      .atest_a_amps, .atest_a_driven, .atest_b_driven
  );

  // Copy without its noise source, for the gain and two-tone readings
  carrune #(
      .A1(A1), .A3(A3), .NOISE_DENSITY(0.0), .RFOUT_DC(RFOUT_DC),
      .SAMPLE_RATE_HZ(SAMPLE_RATE_HZ)
  ) quiet (
      .rfin, .rfout(rfout_quiet), .test_en(1'b0), .test_sel(1'b0),
      .atest_a_volts(), .atest_b_volts(), .atest_a_amps(), .atest_a_driven(), .atest_b_driven()
  );

  // Bin correlations over one window
  real bin_cos[4], bin_sin[4];
  real bin_hz[4];
  real noise_power;

  function automatic real available(input real power_dbm);
    return $sqrt(0.1 * 10.0 ** (power_dbm / 10.0));
  endfunction

  function automatic real dbm(input real amplitude);
    return 20.0 * $log10(amplitude) + 10.0;
  endfunction

  // Drive two tones for one window and correlate the chosen output at the bins
  task automatic run_window(input real amplitude_low, input real amplitude_high,
                            input real low_hz, input real high_hz, input bit use_quiet);
    real t, y;
    for (int b = 0; b < 4; b++) begin
      bin_cos[b] = 0.0;
      bin_sin[b] = 0.0;
    end
    noise_power = 0.0;
    for (int n = 0; n < WINDOW; n++) begin
      t = n / SAMPLE_RATE_HZ;
      rfin = amplitude_low * $cos(2.0 * PI * low_hz * t) + amplitude_high * $cos(2.0 * PI * high_hz * t);
      #(SAMPLE_PS);
      y = use_quiet ? rfout_quiet - RFOUT_DC : rfout - RFOUT_DC;
      noise_power = noise_power + y * y;
      for (int b = 0; b < 4; b++) begin
        bin_cos[b] = bin_cos[b] + y * $cos(2.0 * PI * bin_hz[b] * t);
        bin_sin[b] = bin_sin[b] + y * $sin(2.0 * PI * bin_hz[b] * t);
      end
    end
  endtask

  function automatic real bin_amplitude(input int b);
    return 2.0 / WINDOW * $sqrt(bin_cos[b] ** 2 + bin_sin[b] ** 2);
  endfunction

  // Hold the tone steady for the detectors, then read the tester's pins
  task automatic detector_reading(input real amplitude, output real in_volts, output real out_volts);
    for (int window = 0; window < 3; window++) begin
      run_window(amplitude, 0.0, 1e9, 1e9, 0);
    end
    in_volts  = atest_a_volts;
    out_volts = atest_b_volts;
  endtask

  real gain_db, output_noise, input_noise, nf_db;
  real in_quiet, out_quiet, in_tone, out_tone, detector_gain_db;

  initial begin
    rfin = 0.0;
    test_en_drive = 1'b0;
    test_sel_drive = 1'b0;
    #(SAMPLE_PS);

    // Gain of a small tone at 1 GHz
    // The noiseless copy is read, because the noise in a 1 MHz bin moves a -40 dBm
    // reading by about 0.002 dB.
    $display("model: gain at -40 dBm, 1 GHz");
    bin_hz[0] = 1e9; bin_hz[1] = 2e9; bin_hz[2] = 3e9; bin_hz[3] = 999e6;
    run_window(available(-40.0), 0.0, 1e9, 1e9, 1);
    gain_db = 20.0 * $log10(bin_amplitude(0) / available(-40.0));
    $display("model_gain_db = %.6f", gain_db);

    // Output noise with the port quiet
    $display("model: noise, %0d windows", 4);
    output_noise = 0.0;
    for (int window = 0; window < 4; window++) begin
      run_window(0.0, 0.0, 1e9, 1e9, 0);
      output_noise = output_noise + noise_power / WINDOW / 4.0;
    end
    input_noise = $sqrt(output_noise / (SAMPLE_RATE_HZ / 2.0)) / A1;
    nf_db = 10.0 * $log10(1.0 + input_noise ** 2 / KT0_RS);
    $display("model_noise_density = %.6e", input_noise);
    $display("model_nf_db = %.6f", nf_db);

    // Two tones at 1000 and 1002 MHz, IM3 at 998 and 1004 MHz
    // The levels sit far below any IIP3 that the fit accepts, so compression of
    // the fundamentals never bends the lines that the intercept is drawn from.
    $display("model: two tones, -60 to -48 dBm per tone");
    bin_hz[0] = 1000e6; bin_hz[1] = 1002e6; bin_hz[2] = 998e6; bin_hz[3] = 1004e6;
    for (real level = -60.0; level <= -47.9; level = level + 3.0) begin
      run_window(available(level), available(level), 1000e6, 1002e6, 1);
      $display("twotone: %.1f %.6f %.6f %.6f %.6f", level, dbm(bin_amplitude(0)),
               dbm(bin_amplitude(1)), dbm(bin_amplitude(2)), dbm(bin_amplitude(3)));
    end

    // Tester's procedure in detector mode, -26 dBm tone
    $display("model: detector mode, no-tone and -26 dBm readings");
    test_en_drive = 1'b1;
    detector_reading(0.0, in_quiet, out_quiet);
    detector_reading(available(-26.0), in_tone, out_tone);
    detector_gain_db = TAP_RATIO_DB + 10.0 * $log10((out_tone - out_quiet) / (in_tone - in_quiet)) + MATCH_DB;
    $display("model_detector_gain_db = %.6f", detector_gain_db);
    $display("model_in_shift_mv = %.6f", 1e3 * (in_tone - in_quiet));
    $display("model_out_shift_mv = %.6f", 1e3 * (out_tone - out_quiet));
    $finish;
  end

endmodule
