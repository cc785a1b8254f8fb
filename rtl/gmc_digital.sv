// Digital top of the filter: wake-up sequencer and tuner.

module gmc_digital (
  input  logic       clk,        // 50 MHz
  input  logic       pd,         // asynchronous, high in power-down
  input  logic       cal,        // starts a calibration in the ready step
  input  logic       loop_on,    // codes from the loop when high, from the pins when low
  input  logic [5:0] ftrim_pin, qtrim_pin,
  input  logic [4:0] fadj,       // signed, 1 % of the count target a step
  input  logic [3:0] qadj,       // signed, in offset codes
  input  logic       mclk_a, mclk_b, mlevel,
  output logic       bias_en, ldo_en, clamp, ready,
  output logic       master_en, master_leg,
  output logic [5:0] ftrim, qtrim,
  output logic       cal_busy
);

  logic sequence_ready;

  gmc_sequencer sequencer (
    .clk     (clk),
    .pd      (pd),
    .bias_en (bias_en),
    .ldo_en  (ldo_en),
    .clamp   (clamp),
    .ready   (sequence_ready)
  );

  gmc_tuner tuner (
    .clk        (clk),
    .pd         (pd),
    .loop_on    (loop_on),
    .cal        (cal),
    .enabled    (sequence_ready),
    .ftrim_pin  (ftrim_pin),
    .qtrim_pin  (qtrim_pin),
    .fadj       (fadj),
    .qadj       (qadj),
    .mclk_a     (mclk_a),
    .mclk_b     (mclk_b),
    .mlevel     (mlevel),
    .master_en  (master_en),
    .master_leg (master_leg),
    .ftrim      (ftrim),
    .qtrim      (qtrim),
    .cal_busy   (cal_busy)
  );

  // ready falls for a calibration and its release
  assign ready = sequence_ready & ~cal_busy;

endmodule
