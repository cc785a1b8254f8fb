// Reset test of the digital top from unknown flop states.

`timescale 1ns / 1ps

module gmc_digital_reset;

  localparam real PERIOD       = 20.0;    // ns, 50 MHz
  localparam real GRACE        = 45.0;    // ns of pd high before outputs must be known
  localparam real SAMPLE       = 0.5;     // ns between samples of the outputs
  localparam real READY_AT     = 1580.0;  // ns after pd falls, worst phase
  localparam real CAL_LIMIT    = 40000.0; // ns
  localparam int  REPORT_LIMIT = 20;

  // Pins and the codes that a calibration with a silent master must give:
  // no probe fires, so the offset is +6, and every count is 0, so ftrim is 63
  localparam logic [5:0] FTRIM_PIN = 6'd39;
  localparam logic [5:0] QTRIM_PIN = 6'd36;
  localparam logic [5:0] SILENT_F  = 6'd63;
  localparam logic [5:0] SILENT_Q  = 6'd63;

  logic       clk, pd, cal, loop_on;
  logic       bias_en, ldo_en, clamp, ready, master_en, master_leg, cal_busy;
  logic [5:0] ftrim, qtrim;

  gmc_digital dut (
    .clk        (clk),
    .pd         (pd),
    .cal        (cal),
    .loop_on    (loop_on),
    .ftrim_pin  (FTRIM_PIN),
    .qtrim_pin  (QTRIM_PIN),
    .fadj       (5'd0),
    .qadj       (4'd0),
    .mclk_a     (1'b0),
    .mclk_b     (1'b0),
    .mlevel     (1'b0),
    .bias_en    (bias_en),
    .ldo_en     (ldo_en),
    .clamp      (clamp),
    .ready      (ready),
    .master_en  (master_en),
    .master_leg (master_leg),
    .ftrim      (ftrim),
    .qtrim      (qtrim),
    .cal_busy   (cal_busy)
  );

  int  unknown_outputs = 0;
  int  samples = 0;
  int  other_failures = 0;
  bit  watching = 1'b0;

  // Every flop, pd, cal and loop_on start unknown; the clock runs from the start
  initial begin
    clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // WATCH
  // Counts every sample and every output change at which an output is x or z
  // Icarus 13 returns 1 from $isunknown on these outputs, so the reduction is used
  function automatic bit unknown();
    return (^{bias_en, ldo_en, clamp, ready, master_en, master_leg, ftrim, qtrim, cal_busy}) === 1'bx;
  endfunction

  task automatic note_unknown(input string when);
    unknown_outputs++;
    if (unknown_outputs <= REPORT_LIMIT)
      $display("FAIL reset: outputs %b %b %b %b %s at %.2f ns", {bias_en, ldo_en, clamp, ready},
               {master_en, master_leg, cal_busy}, ftrim, qtrim, when, $realtime);
  endtask

  always #(SAMPLE) if (watching) begin
    samples++;
    if (unknown()) note_unknown("sampled");
  end

  always @(bias_en, ldo_en, clamp, ready, master_en, master_leg, ftrim, qtrim, cal_busy)
    if (watching && unknown()) note_unknown("on a change");

  task automatic expect_outputs(input logic [3:0] sequence_outputs, input logic [5:0] f,
                                input logic [5:0] q, input string when);
    if ({bias_en, ldo_en, clamp, ready} !== sequence_outputs
        || {master_en, master_leg, cal_busy} !== 3'b000 || ftrim !== f || qtrim !== q) begin
      other_failures++;
      $display("FAIL reset: outputs %b, tuner %b, codes %0d/%0d %s, expected %b, idle, %0d/%0d",
               {bias_en, ldo_en, clamp, ready}, {master_en, master_leg, cal_busy}, ftrim, qtrim,
               when, sequence_outputs, f, q);
    end
  endtask

  // RUN
  // loop_on and pd settle from unknown a little after the start, as a
  // supply ramp would give them, and pd is then held high.
  initial begin
    real started;

    #1.1 cal = 1'b0;
    #1.0 loop_on = 1'b0;
    #1.2 pd = 1'b1;
    #(GRACE) watching = 1'b1;
    #(5 * PERIOD);
    expect_outputs(4'b0010, FTRIM_PIN, QTRIM_PIN, "with pd high");

    // release, a whole sequence, and power-down again at two phases
    for (int round = 0; round < 2; round++) begin
      @(posedge clk);
      #(7.0 + 6.0 * round) pd = 1'b0;
      #(READY_AT + 2 * PERIOD);
      expect_outputs(4'b1101, FTRIM_PIN, QTRIM_PIN, "after the sequence");
      #(3.1 + 4.0 * round) pd = 1'b1;
      #(5 * PERIOD);
      expect_outputs(4'b0010, FTRIM_PIN, QTRIM_PIN, "after pd rose again");
    end

    // pd pulses shorter than a clock period, at every phase
    for (int phase = 0; phase < int'(PERIOD); phase++) begin
      @(posedge clk);
      #(phase + 0.25) pd = 1'b0;
      #(1.5 * PERIOD) pd = 1'b1;
      #2.0;
      expect_outputs(4'b0010, FTRIM_PIN, QTRIM_PIN, $sformatf("after a short release at phase %0d ns", phase));
    end

    // a whole calibration with a silent master, then the pins again
    @(posedge clk);
    #7.0 pd = 1'b0;
    #(READY_AT + 2 * PERIOD);
    loop_on = 1'b1;
    #(3 * PERIOD) cal = 1'b1;
    started = $realtime;
    #(5 * PERIOD) cal = 1'b0;
    if (cal_busy !== 1'b1) begin
      other_failures++;
      $display("FAIL reset: no calibration started");
    end
    while (cal_busy !== 1'b0 && $realtime - started < CAL_LIMIT) #(PERIOD);
    #(2 * PERIOD);
    expect_outputs(4'b1101, SILENT_F, SILENT_Q, "after a calibration with a silent master");
    loop_on = 1'b0;
    #(PERIOD);
    expect_outputs(4'b1101, FTRIM_PIN, QTRIM_PIN, "with loop_on low after the calibration");

    watching = 1'b0;
    if (samples == 0) begin
      other_failures++;
      $display("FAIL reset: no samples taken");
    end
    $display("samples = %0d", samples);
    $display("other_failures = %0d", other_failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("end of run");
    $finish(0);
  end

endmodule
