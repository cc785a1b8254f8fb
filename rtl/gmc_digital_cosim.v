// Wrapper that gives the digital top one input and one output vector for d_cosim.

module gmc_digital_cosim (
  input  wire [27:0] control,  // {mlevel, mclk_b, mclk_a, qadj, fadj, qtrim_pin, ftrim_pin, loop_on, cal, pd, clk}
  output wire [18:0] status    // {cal_busy, qtrim, ftrim, master_leg, master_en, ready, clamp, ldo_en, bias_en}
);

  gmc_digital digital (
    .clk        (control[0]),
    .pd         (control[1]),
    .cal        (control[2]),
    .loop_on    (control[3]),
    .ftrim_pin  (control[9:4]),
    .qtrim_pin  (control[15:10]),
    .fadj       (control[20:16]),
    .qadj       (control[24:21]),
    .mclk_a     (control[25]),
    .mclk_b     (control[26]),
    .mlevel     (control[27]),
    .bias_en    (status[0]),
    .ldo_en     (status[1]),
    .clamp      (status[2]),
    .ready      (status[3]),
    .master_en  (status[4]),
    .master_leg (status[5]),
    .ftrim      (status[11:6]),
    .qtrim      (status[17:12]),
    .cal_busy   (status[18])
  );

endmodule
