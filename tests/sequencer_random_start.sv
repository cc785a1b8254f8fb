// Random-start test of the wake-up sequencer with pd held low.

`timescale 1ns / 1ps

module sequencer_random_start;

  localparam int STARTS           = 1000;
  localparam int FIRST_SEED       = 1;
  localparam int SYNC_CYCLES      = 2;
  localparam int BIAS_CYCLES      = 16;
  localparam int REGULATOR_CYCLES = 48;
  localparam int CLAMP_CYCLES     = 12;
  localparam int REPORT_LIMIT     = 10;

  // One cycle may be spent leaving an unused state, then a whole sequence
  localparam int READY_LIMIT = 1 + SYNC_CYCLES + BIAS_CYCLES + REGULATOR_CYCLES + CLAMP_CYCLES;
  localparam int RUN_CYCLES  = READY_LIMIT + 20;

  logic clk = 1'b0;
  logic pd  = 1'b0;
  logic bias_en, ldo_en, clamp, ready;

  gmc_sequencer dut (
    .clk     (clk),
    .pd      (pd),
    .bias_en (bias_en),
    .ldo_en  (ldo_en),
    .clamp   (clamp),
    .ready   (ready)
  );

  int passed = 0;
  int failed = 0;
  int reported = 0;
  string reason;

  // OUTPUT CHECKS
  // Index of the step that the outputs show, -1 for an unknown or illegal set
  function automatic int step_shown();
    case ({bias_en, ldo_en, clamp, ready})
      4'b0010: return 0;  // power-down
      4'b1010: return 1;  // bias
      4'b1110: return 2;  // regulators
      4'b1100: return 3;  // clamp release
      4'b1101: return 4;  // ready
      default: return -1;
    endcase
  endfunction

  function automatic int step_cycles(input int step);
    case (step)
      1:       return BIAS_CYCLES;
      2:       return REGULATOR_CYCLES;
      default: return CLAMP_CYCLES;
    endcase
  endfunction

  function automatic void fail(input string text);
    if (reason == "") reason = text;
  endfunction

  // STATE CHECKS
  // Step and count values that the sequence uses, white-box
  function automatic bit state_used();
    case (dut.step)
      4'b0000: return dut.count == 0;
      4'b0001: return dut.count < BIAS_CYCLES;
      4'b0011: return dut.count < REGULATOR_CYCLES;
      4'b0111: return dut.count < CLAMP_CYCLES;
      4'b1111: return dut.count == 0;
      default: return 1'b0;
    endcase
  endfunction

  function automatic void check_state(input int cycle, input bit was_used);
    if (!was_used && !(dut.step == 4'b0000 && dut.count == 0))
      fail($sformatf("unused state not cleared at cycle %0d", cycle));
    else if (!state_used())
      fail($sformatf("unused state %b/%0d entered at cycle %0d", dut.step, dut.count, cycle));
  endfunction

  function automatic void check_outputs(input int cycle);
    if ((^{bias_en, ldo_en, clamp, ready}) === 1'bx)
      fail($sformatf("unknown output at cycle %0d", cycle));
    else if (ready && !(bias_en && ldo_en && !clamp))
      fail($sformatf("ready without bias_en, ldo_en and released clamp at cycle %0d", cycle));
    else if (step_shown() < 0)
      fail($sformatf("illegal outputs %b at cycle %0d", {bias_en, ldo_en, clamp, ready}, cycle));
  endfunction

  // ONE START
  task automatic run_start(input int seed);
    int state_seed = seed;
    int previous, current;
    int entered_at;
    int ready_at = -1;
    bit entered_forward, was_used;

    reason = "";
    pd  = 1'b0;
    clk = 1'b0;
    #5;

    // Upper bits only, since the low bits of successive draws are correlated
    dut.release_sync = $random(state_seed) >>> 20;
    dut.step         = $random(state_seed) >>> 20;
    dut.count        = $random(state_seed) >>> 20;
    #1;
    check_outputs(0);
    previous = step_shown();
    entered_at = 0;
    entered_forward = 0;
    if (previous == 4) ready_at = 0;

    for (int cycle = 1; cycle <= RUN_CYCLES && reason == ""; cycle++) begin
      was_used = state_used();
      #4  clk = 1'b1;
      #1  check_outputs(cycle);
      check_state(cycle, was_used);
      current = step_shown();

      if (reason == "" && current != previous) begin
        if (current != previous + 1 && current != 0)
          fail($sformatf("step %0d followed by step %0d at cycle %0d", previous, current, cycle));
        else if (entered_forward && current == 0)
          fail($sformatf("step %0d dropped to power-down at cycle %0d", previous, cycle));
        else if (entered_forward && previous >= 1 && previous <= 3
                 && cycle - entered_at != step_cycles(previous))
          fail($sformatf("step %0d lasted %0d cycles", previous, cycle - entered_at));
        entered_at = cycle;
        entered_forward = current == previous + 1;
        if (current == 4 && ready_at < 0) ready_at = cycle;
      end
      previous = current;

      #10 clk = 1'b0;
      #5;
    end

    if (reason == "" && ready_at < 0)
      fail($sformatf("ready not reached in %0d cycles", RUN_CYCLES));
    else if (reason == "" && ready_at > READY_LIMIT)
      fail($sformatf("ready reached at cycle %0d, limit %0d", ready_at, READY_LIMIT));
    else if (reason == "" && previous != 4)
      fail("ready not held");

    // Power-down must clear the outputs with no clock edge
    if (reason == "") begin
      #2 pd = 1'b1;
      #1 if (step_shown() != 0)
        fail($sformatf("outputs %b right after pd rose", {bias_en, ldo_en, clamp, ready}));
      #3 clk = 1'b1;
      #10 clk = 1'b0;
      #1 if (step_shown() != 0)
        fail("outputs left power-down with pd high");
    end

    if (reason == "") begin
      passed++;
    end else begin
      failed++;
      if (reported < REPORT_LIMIT) $display("seed %0d: %s", seed, reason);
      reported++;
    end
  endtask

  // RUN
  initial begin
    for (int index = 0; index < STARTS; index++)
      run_start(FIRST_SEED + index);

    if (failed == 0 && passed == STARTS)
      $display("PASS sequencer_random_start: %0d starts from random state", passed);
    else
      $display("FAIL sequencer_random_start: %0d of %0d starts failed", failed, STARTS);
    $display("sequencer_random_start: %0d passed, %0d failed", passed, failed);

    if (failed != 0 || passed != STARTS) $fatal(1, "random-start test failed");
    $finish(0);
  end

endmodule
