// Behavioural master oscillator whose frequency and threshold follow the trim codes by fitted laws.

`timescale 1ns/1ps

module gmc_master_model (
  input  logic       master_en, master_leg,
  input  logic [5:0] ftrim, qtrim,
  output logic       mclk_a, mclk_b, mlevel
);

  import gmc_master_laws::*;

  localparam real STEP_NS    = 0.1;
  localparam real EDGE_NS    = 0.03;    // keeps the model's steps off the clock edges
  localparam real HYSTERESIS = 0.001;   // V, zero-crossing comparators
  localparam real TWO_PI     = 6.283185307179586;

  // LAWS
  // Variables, so that a testbench can move them between calibrations
  real f_hz            = F_HZ;
  real f_code          = F_CODE;
  real f_slope         = F_SLOPE;
  real f_curve         = F_CURVE;
  real threshold       = THRESHOLD;
  real threshold_slope = THRESHOLD_SLOPE;
  real residual_step   = RESIDUAL_STEP;
  real leg             = LEG;
  real kick            = KICK;
  real start_ns        = START_NS;
  real level           = LEVEL;
  real swing_max       = SWING_MAX;

  function automatic void restore_laws();
    f_hz            = F_HZ;
    f_code          = F_CODE;
    f_slope         = F_SLOPE;
    f_curve         = F_CURVE;
    threshold       = THRESHOLD;
    threshold_slope = THRESHOLD_SLOPE;
    residual_step   = RESIDUAL_STEP;
    leg             = LEG;
    kick            = KICK;
    start_ns        = START_NS;
    level           = LEVEL;
    swing_max       = SWING_MAX;
  endfunction

  // Oscillation frequency, 0 where the law gives none
  function automatic real frequency(input int ftrim_code);
    real d, f;
    d = real'(ftrim_code) - f_code;
    f = f_hz * (1.0 + f_slope * d + f_curve * d * d);
    return (f > 0.0) ? f : 0.0;
  endfunction

  // g_r/Gm of one cell, positive on the lossy side
  function automatic real residual(input int ftrim_code, input int qtrim_code);
    real onset;
    onset = threshold + threshold_slope * (real'(ftrim_code) - f_code);
    return residual_step * (onset - real'(qtrim_code - ftrim_code));
  endfunction

  // Unknown code bits read as 0, as in the biquad model
  function automatic int code_of(input logic [5:0] pins);
    int code;
    code = 0;
    for (int i = 0; i < 6; i++)
      if (pins[i] === 1'b1) code += 1 << i;
    return code;
  endfunction

  // OSCILLATION
  // Off, the clamps hold node A at +kick and node B at zero. Released, the
  // envelope grows or decays from the kick at 2 pi f (leg - g_r/Gm). As in
  // gmc_master, mlevel sets a latch that takes the leg off until master_leg falls.
  real  swing, phase, node_a, node_b, f, rate;
  int   fcode, qcode;
  logic leg_latched;

  initial begin
    mclk_a = 1'b1;
    mclk_b = 1'b0;
    mlevel = 1'b0;
    swing  = 0.0;
    phase  = 0.0;
    forever begin
      wait (master_en === 1'b1);
      #(start_ns + EDGE_NS);
      swing = kick;
      phase = 0.0;
      leg_latched = 1'b0;
      while (master_en === 1'b1) begin
        fcode = code_of(ftrim);
        qcode = code_of(qtrim);
        f = frequency(fcode);
        if (f > 0.0) begin
          if (master_leg !== 1'b1) leg_latched = 1'b0;
          rate = TWO_PI * f * (((master_leg === 1'b1 && !leg_latched) ? leg : 0.0) - residual(fcode, qcode));
          swing = swing * $exp(rate * STEP_NS * 1e-9);
          if (swing > swing_max) swing = swing_max;
          phase = phase + TWO_PI * f * STEP_NS * 1e-9;
          if (phase >= TWO_PI) phase = phase - TWO_PI;
        end
        node_a = swing * $cos(phase);
        node_b = swing * $sin(phase);
        if (node_a > HYSTERESIS / 2)       mclk_a = 1'b1;
        else if (node_a < -HYSTERESIS / 2) mclk_a = 1'b0;
        if (node_b > HYSTERESIS / 2)       mclk_b = 1'b1;
        else if (node_b < -HYSTERESIS / 2) mclk_b = 1'b0;
        mlevel = node_a > level;
        if (mlevel) leg_latched = 1'b1;
        #(STEP_NS);
      end
      swing  = 0.0;
      mclk_a = 1'b1;
      mclk_b = 1'b0;
      mlevel = 1'b0;
    end
  end

endmodule
