// One calibration of the digital top against the behavioural master, from power-down to ready.

`timescale 1ns / 1ps

module tune_tb;

  localparam real PERIOD     = 20.0;   // ns, 50 MHz
  localparam real CLOCK_SKEW = 0.05;   // ns
  localparam int  WAKE_CYCLES = 100;   // ready is due after 79 cycles
  localparam int  CAL_CYCLES  = 2500;  // 50 us, against 1834 cycles for the longest calibration

  logic       clk, pd, cal, loop_on;
  logic [5:0] ftrim_pin, qtrim_pin;
  logic [4:0] fadj;
  logic [3:0] qadj;
  logic       mclk_a, mclk_b, mlevel;
  logic       bias_en, ldo_en, clamp, ready, master_en, master_leg, cal_busy;
  logic [5:0] ftrim, qtrim;

  gmc_digital dut (
    .clk(clk), .pd(pd), .cal(cal), .loop_on(loop_on),
    .ftrim_pin(ftrim_pin), .qtrim_pin(qtrim_pin), .fadj(fadj), .qadj(qadj),
    .mclk_a(mclk_a), .mclk_b(mclk_b), .mlevel(mlevel),
    .bias_en(bias_en), .ldo_en(ldo_en), .clamp(clamp), .ready(ready),
    .master_en(master_en), .master_leg(master_leg),
    .ftrim(ftrim), .qtrim(qtrim), .cal_busy(cal_busy)
  );

  gmc_master_model master (
    .master_en(master_en), .master_leg(master_leg), .ftrim(ftrim), .qtrim(qtrim),
    .mclk_a(mclk_a), .mclk_b(mclk_b), .mlevel(mlevel)
  );

  // CLOCK
  initial begin
    clk = 1'b0;
    #(CLOCK_SKEW);
    forever #(PERIOD / 2) clk = ~clk;
  end

  // PROBES
  // Each release of the master prints its codes and leg, and each count its sum
  // once the master has stopped, as the tuner reads it.
  int first_threshold = 99;
  int threshold_f = 99;      // ftrim of the last threshold probe, where the result's threshold was found
  bit counting = 1'b0;
  int count_f, count_q;

  always @(posedge master_en) begin
    #1;
    $display("probe ftrim %0d qtrim %0d leg %0d", ftrim, qtrim, master_leg);
    counting = master_leg;
    count_f = int'(ftrim);
    count_q = int'(qtrim);
    if (master_leg && first_threshold == 99) first_threshold = int'(dut.tuner.low);
    if (!master_leg) threshold_f = int'(ftrim);
  end

  // the counts are static from the fall of master_en until the read, three cycles on
  always @(negedge master_en) if (counting) begin
    repeat (2) @(posedge clk);
    #1;
    $display("count ftrim %0d qtrim %0d count %0d", count_f, count_q, dut.tuner.count_total);
  end

  // RUN
  initial begin
    int  start_f, start_q, trim_f, trim_q, waited;
    real raised, cal_us;

    if (!$value$plusargs("ftrim_pin=%d", start_f) || !$value$plusargs("qtrim_pin=%d", start_q)) begin
      $fatal(1, "+ftrim_pin and +qtrim_pin are needed");
    end

    // supply up with pd high and loop_on low, so the codes come from the pins
    pd = 1'b1;
    loop_on = 1'b0;
    cal = 1'b0;
    ftrim_pin = 6'(start_f);
    qtrim_pin = 6'(start_q);
    // per-part trims, 0 on a nominal part
    if (!$value$plusargs("fadj=%d", trim_f)) trim_f = 0;
    if (!$value$plusargs("qadj=%d", trim_q)) trim_q = 0;
    if (trim_f < -16 || trim_f > 15 || trim_q < -8 || trim_q > 7)
      $fatal(1, "fadj %0d or qadj %0d lies outside its range", trim_f, trim_q);
    fadj = 5'(trim_f);
    qadj = 4'(trim_q);
    repeat (5) @(posedge clk);
    loop_on = 1'b1;
    repeat (3) @(posedge clk);

    // wake-up
    #7.0 pd = 1'b0;
    waited = 0;
    while (ready !== 1'b1 && waited < WAKE_CYCLES) begin
      @(posedge clk);
      waited++;
    end
    if (ready !== 1'b1) begin
      $fatal(1, "no ready within %0d cycles of pd falling", WAKE_CYCLES);
    end

    // calibration, from the rise of cal to ready again
    repeat (3) @(posedge clk);
    #3.0 cal = 1'b1;
    raised = $realtime;
    repeat (4) @(posedge clk);
    if (cal_busy !== 1'b1) begin
      $fatal(1, "cal in the ready step started no calibration");
    end
    waited = 0;
    while (!(ready === 1'b1 && cal_busy === 1'b0) && waited < CAL_CYCLES) begin
      @(posedge clk);
      waited++;
    end
    if (ready !== 1'b1) begin
      $fatal(1, "no ready within %0d cycles of cal", CAL_CYCLES);
    end
    cal_us = ($realtime - raised) / 1e3;
    cal = 1'b0;

    $display("result ftrim %0d qtrim %0d threshold %0d threshold_ftrim %0d first_threshold %0d cal_us %.3f fadj %0d qadj %0d",
             ftrim, qtrim, int'(dut.tuner.low), threshold_f, first_threshold, cal_us, trim_f, trim_q);
    $display("end of run");
    $finish(0);
  end

endmodule
