// Wrapper that gives the sequencer one input and one output vector for d_cosim.

module gmc_sequencer_cosim (
  input  wire [1:0] control,  // {pd, clk}
  output wire [3:0] status    // {ready, clamp, ldo_en, bias_en}
);

  gmc_sequencer sequencer (
    .clk     (control[0]),
    .pd      (control[1]),
    .bias_en (status[0]),
    .ldo_en  (status[1]),
    .clamp   (status[2]),
    .ready   (status[3])
  );

endmodule
