// Self-checking testbench of the wake-up sequencer in the digital top, with the biquad model as its load.

`timescale 1ns / 1ps

module gmc_sequencer_tb;

  import gmc_biquad_params::*;

  localparam real PERIOD     = 20.0;   // ns, 50 MHz
  localparam real CLOCK_SKEW = 0.05;   // ns, keeps clock edges off the model's steps
  localparam real STEP       = 0.1;    // ns, the model's own step

  // Step table after pd falls, for pd falling just ahead of a clock edge
  localparam real BIAS_AT      = 40.0;
  localparam real REGULATOR_AT = 360.0;
  localparam real RELEASE_AT   = 1320.0;
  localparam real READY_AT     = 1560.0;
  localparam real READY_LIMIT  = 3000.0;

  // 5 MHz tone, 200 mVpp differential
  localparam real TONE_HZ     = 5.0e6;
  localparam real TONE_PEAK   = 0.1;
  localparam real TONE_PERIOD = 200.0;
  localparam real TWO_PI      = 6.283185307179586;

  // Settling limits of the wake-up rows
  localparam real CM_LIMIT_V    = 0.010;
  localparam real GAIN_LIMIT_DB = 0.5;
  localparam real SETTLED_AFTER = 1800.0;  // ns after ready

  localparam int  RANDOM_STARTS = 8;
  localparam int  REPORT_LIMIT  = 40;

  logic clk, pd;
  logic bias_en, ldo_en, clamp, ready;
  logic master_en, master_leg, cal_busy;

  real vdd, vref, inp, inn, outp, outn, vcm;
  logic [5:0] ftrim_pin, qtrim_pin, ftrim, qtrim;

  // Static codes from the pins, loop off, no master
  gmc_digital dut (
    .clk        (clk),
    .pd         (pd),
    .cal        (1'b0),
    .loop_on    (1'b0),
    .ftrim_pin  (ftrim_pin),
    .qtrim_pin  (qtrim_pin),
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

  gmc_biquad load (
    .vdd(vdd), .vref(vref), .inp(inp), .inn(inn),
    .ftrim(ftrim), .qtrim(qtrim),
    .bias_en(bias_en), .ldo_en(ldo_en), .clamp(clamp),
    .outp(outp), .outn(outn), .vcm(vcm)
  );

  // CHECKS
  typedef enum int {STEP_TABLE, SETTLING, POWER_DOWN, OUTPUT_SET} kind_t;
  localparam int KINDS = 4;

  int    checks   = 0;
  int    failures = 0;
  int    kind_checks [KINDS];
  int    kind_failures [KINDS];
  string context_name = "start";

  function automatic string kind_name(input kind_t kind);
    case (kind)
      STEP_TABLE: return "step table";
      SETTLING:   return "settling at ready";
      POWER_DOWN: return "power-down";
      default:    return "output set";
    endcase
  endfunction

  function automatic void check(input kind_t kind, input bit condition, input string text);
    checks++;
    kind_checks[kind]++;
    if (!condition) begin
      failures++;
      kind_failures[kind]++;
      if (failures <= REPORT_LIMIT) $display("FAIL %s: %s: %s", CORNER, context_name, text);
    end
  endfunction

  // CLOCK AND INPUT
  initial begin
    clk = 1'b0;
    #(CLOCK_SKEW);
    forever #(PERIOD / 2) clk = ~clk;
  end

  // The input changes half a step off the model's steps, as in the model's own bench
  initial begin
    real vin;
    inp = 0.0;
    inn = 0.0;
    #(STEP / 2);
    forever begin
      vin = TONE_PEAK * $sin(TWO_PI * TONE_HZ * 1e-9 * $realtime);
      inp = vcm + 0.5 * vin;
      inn = vcm - 0.5 * vin;
      #(STEP);
    end
  end

  // OUTPUT MONITOR
  real bias_rise, regulator_rise, clamp_fall, ready_rise;
  int  edges;
  real legal_checked_at = -1.0;

  always @(posedge bias_en) bias_rise = $realtime;
  always @(posedge ldo_en)  regulator_rise = $realtime;
  always @(negedge clamp)   clamp_fall = $realtime;
  always @(posedge ready)   ready_rise = $realtime;
  always @(bias_en, ldo_en, clamp, ready) edges++;

  // Outputs form a thermometer: ready only with the clamps open, clamps open
  // only with the regulators on, regulators only with the bias on. With the
  // loop off the tuner stays idle and passes the pins.
  function automatic bit legal_outputs();
    if (master_en !== 1'b0 || master_leg !== 1'b0 || cal_busy !== 1'b0) return 1'b0;
    if (ftrim !== ftrim_pin || qtrim !== qtrim_pin) return 1'b0;
    case ({bias_en, ldo_en, clamp, ready})
      4'b0010, 4'b1010, 4'b1110, 4'b1100, 4'b1101: return 1'b1;
      default:                                     return 1'b0;
    endcase
  endfunction

  always @(bias_en, ldo_en, clamp, ready, master_en, master_leg, cal_busy, ftrim, qtrim) begin
    #0.01;
    if ($realtime != legal_checked_at) begin
      legal_checked_at = $realtime;
      check(OUTPUT_SET, legal_outputs(), $sformatf("illegal outputs %b, tuner %b, codes %0d/%0d at %.2f ns",
                                       {bias_en, ldo_en, clamp, ready}, {master_en, master_leg, cal_busy},
                                       ftrim, qtrim, $realtime));
    end
  end

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // OUTPUT MEASUREMENT
  // Mean common mode and 5 MHz amplitude over one tone period from now
  task automatic measure_window(output real cm, output real amplitude);
    real in_phase, quadrature, angle, difference;
    int  samples;
    samples = int'(TONE_PERIOD / STEP);
    cm = 0.0;
    in_phase = 0.0;
    quadrature = 0.0;
    for (int k = 0; k < samples; k++) begin
      #(STEP);
      angle = TWO_PI * TONE_HZ * 1e-9 * $realtime;
      difference = outp - outn;
      cm += 0.5 * (outp + outn);
      in_phase += difference * $cos(angle);
      quadrature += difference * $sin(angle);
    end
    cm = cm / samples;
    amplitude = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / samples;
  endtask

  real settled_cm, settled_amplitude;
  bit  settled_known = 1'b0;
  real worst_cm_error = 0.0, worst_gain_error = 0.0;

  task automatic check_settled(input real cm, input real amplitude);
    real cm_error, gain_error;
    cm_error = magnitude(cm - settled_cm);
    if (amplitude > 0.0) begin
      gain_error = magnitude(20.0 * $log10(amplitude / settled_amplitude));
    end else begin
      gain_error = 1e3;
    end
    if (cm_error > worst_cm_error) worst_cm_error = cm_error;
    if (gain_error > worst_gain_error) worst_gain_error = gain_error;
    check(SETTLING, cm_error <= CM_LIMIT_V,
          $sformatf("output common mode at ready %.2f mV from settled", 1e3 * cm_error));
    check(SETTLING, gain_error <= GAIN_LIMIT_DB,
          $sformatf("5 MHz gain at ready %.3f dB from settled", gain_error));
  endtask

  // CLOCK PHASE
  // Time of the next rising clock edge at or after now
  function automatic real next_rise();
    real cycles;
    cycles = $ceil(($realtime - CLOCK_SKEW - PERIOD / 2) / PERIOD - 1e-9);
    return CLOCK_SKEW + PERIOD / 2 + cycles * PERIOD;
  endfunction

  task automatic wait_until(input real at);
    if (at > $realtime) #(at - $realtime);
  endtask

  task automatic check_off(input string when);
    check(POWER_DOWN, bias_en === 1'b0 && ldo_en === 1'b0 && clamp === 1'b1 && ready === 1'b0,
          $sformatf("outputs %b %s, not in power-down", {bias_en, ldo_en, clamp, ready}, when));
  endtask

  // Power-down clears every output at once and holds them through some clock edges
  task automatic power_down(input int cycles);
    pd = 1'b1;
    #0.01;
    check_off("right after pd rose");
    edges = 0;
    repeat (cycles) @(posedge clk);
    #1;
    check_off($sformatf("%0d clocks into power-down", cycles));
    check(POWER_DOWN, edges == 0, $sformatf("%0d output edges while pd was high", edges));
  endtask

  // WAKE-UP
  // Releases pd at the given phase after a rising clock edge and checks each
  // step against the table. The outputs at ready are checked against the
  // settled ones unless this wake-up is the one that measures them.
  task automatic wake(input real phase, output bit reached, input bit measure_settled = 1'b0);
    real released, cm, amplitude;

    bias_rise = -1.0;
    regulator_rise = -1.0;
    clamp_fall = -1.0;
    ready_rise = -1.0;
    wait_until(next_rise() + phase);
    pd = 1'b0;
    released = $realtime;
    edges = 0;

    while (ready !== 1'b1 && $realtime - released < READY_LIMIT) #(STEP);
    reached = ready === 1'b1;
    check(STEP_TABLE, reached, $sformatf("ready not reached %.0f ns after pd fell", READY_LIMIT));
    if (!reached) return;

    check(STEP_TABLE, bias_rise >= released + BIAS_AT && bias_rise <= released + BIAS_AT + PERIOD,
          $sformatf("bias_en rose %.2f ns after pd fell", bias_rise - released));
    check(STEP_TABLE, regulator_rise >= released + REGULATOR_AT && regulator_rise <= released + REGULATOR_AT + PERIOD,
          $sformatf("ldo_en rose %.2f ns after pd fell", regulator_rise - released));
    check(STEP_TABLE, clamp_fall >= released + RELEASE_AT && clamp_fall <= released + RELEASE_AT + PERIOD,
          $sformatf("clamp fell %.2f ns after pd fell", clamp_fall - released));
    check(STEP_TABLE, ready_rise >= released + READY_AT && ready_rise <= released + READY_AT + PERIOD,
          $sformatf("ready rose %.2f ns after pd fell", ready_rise - released));
    check(STEP_TABLE, magnitude(regulator_rise - bias_rise - (REGULATOR_AT - BIAS_AT)) < 0.01,
          $sformatf("bias step lasted %.2f ns", regulator_rise - bias_rise));
    check(STEP_TABLE, magnitude(clamp_fall - regulator_rise - (RELEASE_AT - REGULATOR_AT)) < 0.01,
          $sformatf("regulator step lasted %.2f ns", clamp_fall - regulator_rise));
    check(STEP_TABLE, magnitude(ready_rise - clamp_fall - (READY_AT - RELEASE_AT)) < 0.01,
          $sformatf("clamp release step lasted %.2f ns", ready_rise - clamp_fall));
    check(STEP_TABLE, edges == 4, $sformatf("%0d output edges on the way to ready, not 4", edges));

    if (settled_known) begin
      measure_window(cm, amplitude);
      check_settled(cm, amplitude);
    end else if (measure_settled) begin
      real first_cm, first_amplitude;
      measure_window(first_cm, first_amplitude);
      wait_until(ready_rise + SETTLED_AFTER);
      measure_window(settled_cm, settled_amplitude);
      settled_known = 1'b1;
      check(SETTLING, settled_amplitude > 0.5 * TONE_PEAK,
            $sformatf("settled 5 MHz amplitude %.1f mV, the filter does not pass the tone",
                      1e3 * settled_amplitude));
      check_settled(first_cm, first_amplitude);
      $display("%s: settled output common mode %.4f V, 5 MHz amplitude %.2f mV",
               CORNER, settled_cm, 1e3 * settled_amplitude);
    end

    edges = 0;
    #(2 * PERIOD);
    check(STEP_TABLE, ready === 1'b1 && edges == 0, "ready not held");
  endtask

  // PD IN EVERY STEP
  // Raises pd at a share of one step, then restarts from power-down. Step 0 is
  // the synchroniser and step 4 is ready, which is cut after 400 ns. A share of
  // 1 raises pd on the clock edge that ends the step.
  task automatic interrupt(input int step, input real share, input real phase);
    real released, first_edge, start, stop, at;
    bit  reached;
    logic [3:0] shown;

    wait_until(next_rise() + phase);
    pd = 1'b0;
    released = $realtime;
    first_edge = next_rise();
    case (step)
      0:       begin start = released;                  stop = first_edge + BIAS_AT;      shown = 4'b0010; end
      1:       begin start = first_edge + BIAS_AT;      stop = first_edge + REGULATOR_AT; shown = 4'b1010; end
      2:       begin start = first_edge + REGULATOR_AT; stop = first_edge + RELEASE_AT;   shown = 4'b1110; end
      3:       begin start = first_edge + RELEASE_AT;   stop = first_edge + READY_AT;     shown = 4'b1100; end
      default: begin start = first_edge + READY_AT;     stop = start + 400.0;             shown = 4'b1101; end
    endcase
    at = start + share * (stop - start);
    wait_until(at);
    context_name = $sformatf("pd in step %0d at %.2f ns after release", step, at - released);
    if (share < 1.0)
      check(STEP_TABLE, {bias_en, ldo_en, clamp, ready} === shown,
            $sformatf("outputs %b before pd rose, expected %b", {bias_en, ldo_en, clamp, ready}, shown));
    power_down(3);
    wake(7.0, reached);
    power_down(5);
  endtask

  // RANDOM START
  // Flops start from random states with pd low, as after a supply ramp that
  // missed pd. Only legal outputs may appear, and pd must bring a clean restart.
  task automatic random_start(input int seed);
    int state_seed;
    bit reached;
    state_seed = seed;
    wait_until(next_rise() + 4.0);
    pd = 1'b0;
    dut.sequencer.release_sync = 2'($random(state_seed) >>> 20);
    dut.sequencer.step         = 4'($random(state_seed) >>> 20);
    dut.sequencer.count        = 6'($random(state_seed) >>> 20);
    #0.02;
    check(OUTPUT_SET, legal_outputs(), $sformatf("illegal outputs %b from a random state",
                                     {bias_en, ldo_en, clamp, ready}));
    repeat (100) @(posedge clk);
    power_down(3);
    wake(13.0, reached);
    power_down(5);
  endtask

  // RUN
  initial begin
    bit reached;

    vdd = 1.8;
    void'($value$plusargs("vdd=%f", vdd));
    vref = VREF;
    ftrim_pin = 6'(FTRIM);
    qtrim_pin = 6'(QTRIM);
    pd = 1'b1;

    #100;
    context_name = "start";
    check_off("with pd high from the start");

    // settled outputs, then every phase of pd against the clock
    context_name = "first wake-up";
    wake(0.5, reached, 1'b1);
    if (!settled_known) begin
      check(SETTLING, 1'b0, "no settled outputs to compare with, the run stops");
    end else begin
      power_down(10);

      for (int phase = 0; phase < int'(PERIOD); phase++) begin
        context_name = $sformatf("pd edges %0d ns after a rising clock edge", phase);
        wake(real'(phase), reached);
        wait_until(next_rise() + phase);
        power_down(5);
      end

      for (int step = 0; step <= 4; step++)
        for (int point = 0; point < 4; point++)
          interrupt(step, (point == 0) ? 0.02 : (point == 1) ? 0.5 : (point == 2) ? 0.97 : 1.0,
                    3.0 + 5.0 * point);

      for (int index = 0; index < RANDOM_STARTS; index++) begin
        context_name = $sformatf("random start %0d", index + 1);
        random_start(index + 1);
      end
    end

    $display("%s: worst output common mode at ready %.3f mV, worst 5 MHz gain error %.4f dB",
             CORNER, 1e3 * worst_cm_error, worst_gain_error);
    for (int kind = 0; kind < KINDS; kind++)
      $display("%s: %s, %0d of %0d checks failed", CORNER, kind_name(kind_t'(kind)),
               kind_failures[kind], kind_checks[kind]);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("end of run");
    $finish(0);
  end

endmodule
