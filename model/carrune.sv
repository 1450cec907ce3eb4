// Carrune real-number model

`timescale 1ps / 1fs

module carrune #(
    // Chain, defaults from the model bench's fit at tt
    parameter real A1 = 7.625,                 // V/V on the available source voltage
    parameter real A3 = -60.30,                // V/V^3
    parameter real NOISE_DENSITY = 4.382e-10,  // V/rtHz, input-referred, available-voltage plane
    parameter real RFIN_RATIO = 1.008,         // |V(RFIN)| over the available source voltage
    parameter real RFOUT_DC = 0.699,           // V

    // Detector pair
    parameter real TAP_IN = 15.0 / 16.0,       // capacitive taps, unit-capacitor ratios of det_pair
    parameter real TAP_OUT = 3.0 / 16.0,
    parameter real DET_IN_QUIET = 0.582,       // V at ATEST_A with no tone
    parameter real DET_OUT_QUIET = 0.582,      // V at ATEST_B with no tone
    parameter real DET_IN_SLOPE = 2.990,       // V of shift per V^2 of tap amplitude
    parameter real DET_OUT_SLOPE = 2.479,
    parameter real DET_TAU_PS = 100e3,         // detector output time constant

    // Bias replica into ATEST_A held at 0.9 V
    parameter real REPLICA_AMPS = 31.72e-6,

    // Chain in low gain
    // Until the low-gain chain is fitted from the transistors, these are the
    // step's design value (10 dB on A1, 30 dB on A3) and not a fit.
    parameter real A1_LOW = 7.625 / 3.1623,
    parameter real A3_LOW = -60.30 / 31.623,
    parameter real NOISE_DENSITY_LOW = 4.382e-10,

    // Sampling of rfin and the noise source
    parameter real SAMPLE_RATE_HZ = 16e9,
    parameter integer NOISE_SEED = 1
) (
    input  real  rfin,
    output real  rfout,
    input  wire  test_en,
    input  wire  test_sel,
    input  wire  pd,
    input  wire  gain_lo,
    output real  atest_a_volts,
    output real  atest_b_volts,
    output real  atest_a_amps,
    output logic atest_a_driven,
    output logic atest_b_driven,
    output logic powered,
    output logic low_gain
);

  localparam real SAMPLE_PS = 1e12 / SAMPLE_RATE_HZ;

  // Pins left open read low through the on-chip pull-downs
  pulldown (test_en);
  pulldown (test_sel);
  pulldown (pd);
  pulldown (gain_lo);

  // Mode decoder, the same RTL as the chip
  logic det_en, det_en_b, mux_det, mux_det_b, mux_bias, mux_bias_b;
  logic bias_off, bias_off_b, step_lo, step_lo_b;

  carrune_ctrl ctrl (
      .test_en   (test_en),
      .test_sel  (test_sel),
      .det_en    (det_en),
      .det_en_b  (det_en_b),
      .mux_det   (mux_det),
      .mux_det_b (mux_det_b),
      .mux_bias  (mux_bias),
      .mux_bias_b(mux_bias_b),
      .pd        (pd),
      .gain_lo   (gain_lo),
      .bias_off  (bias_off),
      .bias_off_b(bias_off_b),
      .step_lo   (step_lo),
      .step_lo_b (step_lo_b)
  );

  // Chain state
  // In power-down every current stops, so RFOUT falls to 0 V through the mixer's
  // load. An unknown select leaves the chain unknown, which reads as off.
  assign powered  = (bias_off === 1'b0);
  assign low_gain = (step_lo === 1'b1);

  // Input-referred noise, white up to half the sample rate
  real noise_rms, noise_rms_low;
  integer noise_state;
  real noise;

  initial begin
    noise_rms   = NOISE_DENSITY * $sqrt(SAMPLE_RATE_HZ / 2.0);
    noise_rms_low = NOISE_DENSITY_LOW * $sqrt(SAMPLE_RATE_HZ / 2.0);
    noise_state = NOISE_SEED;
    noise       = 0.0;
  end

  // Amplifier and square-law detectors, one sample at a time
  // The model samples rfin half a period after each source update, so it never
  // races the testbench that drives it.
  // A tap voltage v shifts its detector by 2 k <v^2>, which is k A^2 for a sine
  // of amplitude A, so the slopes are those of the transistor pair at one tone.
  real x, signal_out, tap_in, tap_out, settle;
  real in_shift, out_shift;

  initial begin
    in_shift   = 0.0;
    out_shift  = 0.0;
    signal_out = 0.0;
    rfout      = RFOUT_DC;
    settle     = SAMPLE_PS / DET_TAU_PS;
    #(SAMPLE_PS / 2.0);
    forever begin
      noise      = $dist_normal(noise_state, 0, 1000000) / 1.0e6;
      if (!powered) begin
        signal_out = 0.0;
        rfout      = 0.0;
      end else if (low_gain) begin
        x          = rfin + noise_rms_low * noise;
        signal_out = A1_LOW * x + A3_LOW * x * x * x;
        rfout      = RFOUT_DC + signal_out;
      end else begin
        x          = rfin + noise_rms * noise;
        signal_out = A1 * x + A3 * x * x * x;
        rfout      = RFOUT_DC + signal_out;
      end

      tap_in  = TAP_IN * RFIN_RATIO * rfin;
      tap_out = TAP_OUT * signal_out;
      if (det_en === 1'b1) begin
        in_shift  = in_shift + settle * (2.0 * DET_IN_SLOPE * tap_in * tap_in - in_shift);
        out_shift = out_shift + settle * (2.0 * DET_OUT_SLOPE * tap_out * tap_out - out_shift);
      end else begin
        in_shift  = 0.0;
        out_shift = 0.0;
      end
      #(SAMPLE_PS);
    end
  end

  // Test mux onto the analog pins
  always @* begin
    atest_a_driven = mux_det | mux_bias;
    atest_b_driven = mux_det;
    atest_a_volts  = mux_det ? DET_IN_QUIET + in_shift : 0.0;
    atest_b_volts  = mux_det ? DET_OUT_QUIET + out_shift : 0.0;
    atest_a_amps   = mux_bias ? REPLICA_AMPS : 0.0;
  end

endmodule
