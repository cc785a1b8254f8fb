// Self-checking testbench of the tuner in the digital top, with a behavioural master.

`timescale 1ns / 1ps

module gmc_tuner_tb;

  import gmc_master_laws::*;

  localparam real PERIOD     = 20.0;   // ns, 50 MHz
  localparam real CLOCK_SKEW = 0.05;   // ns

  // Calibration as the design states it
  localparam int  OFFSET_LOW    = -12;
  localparam int  OFFSET_HIGH   = 6;
  localparam int  OFFSET_BELOW  = 2;
  localparam int  STEP_COUNTS   = 3;       // bound of the step search
  localparam int  COUNT_TARGET  = 102;
  localparam int  STREAM_LIMIT  = 31;      // saturation of one edge counter
  localparam real WINDOW_S      = 1.28e-6;
  localparam real WATCH_NS      = 2000.0;
  localparam real EDGE_NS       = 440.0;   // wait of the upper-edge probe
  localparam int  MIDDLE_CODE   = 32;
  localparam real CAL_LIMIT_US  = 40.0;
  localparam real READY_AT      = 1580.0;  // ns after pd falls, worst phase
  localparam real DRAIN_NS      = 320.0;   // from the window's end to the master's stop
  localparam real RELEASE_NS    = 500.0;

  // A probe whose crossing lies this close to the end of the wait may go either way
  localparam real WATCH_MARGIN_NS = 100.0;
  localparam real EDGE_MARGIN_NS  = 60.0;
  // Each of two counts may lie one edge from its ideal value
  localparam real COUNT_SLACK = 2.0;

  localparam int  RANDOM_STATES = 128;
  // Every path from a random state ends within 4390 cycles, with a frequency
  // search, a second threshold search that walks the whole window and a step
  // search
  localparam real RANDOM_LIMIT_US = 100.0;
  localparam int  REPORT_LIMIT  = 40;
  localparam real TWO_PI = 6.283185307179586;

  logic       clk, pd, cal, loop_on;
  logic [5:0] ftrim_pin, qtrim_pin;
  logic [4:0] fadj;
  logic [3:0] qadj;
  logic       mclk_a, mclk_b, mlevel;
  logic       bias_en, ldo_en, clamp, ready, master_en, master_leg, cal_busy;
  logic [5:0] ftrim, qtrim;

  bit clock_on = 1'b1;

  gmc_digital dut (
    .clk(clk), .pd(pd), .cal(cal), .loop_on(loop_on),
    .ftrim_pin(ftrim_pin), .qtrim_pin(qtrim_pin), .fadj(fadj), .qadj(qadj),
    .mclk_a(mclk_a), .mclk_b(mclk_b), .mlevel(mlevel),
    .bias_en(bias_en), .ldo_en(ldo_en), .clamp(clamp), .ready(ready),
    .master_en(master_en), .master_leg(master_leg),
    .ftrim(ftrim), .qtrim(qtrim), .cal_busy(cal_busy)
  );

  // Master clocks and mlevel toggling at 20 MHz with the master off, as a
  // disturbance that the idle tuner must ignore
  bit disturb = 1'b0;
  logic mclk_a_in, mclk_b_in, mlevel_in;

  initial begin
    mclk_a_in = 1'b0;
    mclk_b_in = 1'b0;
    mlevel_in = 1'b0;
    forever begin
      #12.53;
      if (disturb) begin
        mclk_a_in = ~mclk_a_in;
        #12.5 if (disturb) mclk_b_in = ~mclk_b_in;
        mlevel_in = mclk_a_in & mclk_b_in;
      end
    end
  end

  logic model_a, model_b, model_level;

  gmc_master_model master (
    .master_en(master_en), .master_leg(master_leg), .ftrim(ftrim), .qtrim(qtrim),
    .mclk_a(model_a), .mclk_b(model_b), .mlevel(model_level)
  );

  assign mclk_a = disturb ? mclk_a_in : model_a;
  assign mclk_b = disturb ? mclk_b_in : model_b;
  assign mlevel = disturb ? mlevel_in : model_level;

  // CHECKS
  typedef enum int {
    THRESHOLD, FREQUENCY, RESULT, COUNT, COUNT_20MHZ, CLIPPING,
    CAL_IGNORED, ABORT, POWER_DOWN, CAL_TIME, UNUSED_STATE, STILL, OUTPUTS
  } kind_t;
  localparam int KINDS = 13;

  int    checks   = 0;
  int    failures = 0;
  int    kind_checks [KINDS];
  int    kind_failures [KINDS];
  string context_name = "start";

  function automatic string kind_name(input kind_t kind);
    case (kind)
      THRESHOLD:   return "threshold searches";
      FREQUENCY:   return "frequency search";
      RESULT:      return "result codes";
      COUNT:       return "edge count against the streams";
      COUNT_20MHZ: return "count of a 20 MHz master";
      CLIPPING:    return "laws past the code range";
      CAL_IGNORED: return "cal outside the ready step";
      ABORT:       return "pd and loop_on during a calibration";
      POWER_DOWN:  return "codes through power-down";
      CAL_TIME:    return "calibration time";
      UNUSED_STATE: return "random tuner states";
      STILL:       return "tuner flops still while idle";
      default:     return "output set";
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

  // CLOCK
  initial begin
    clk = 1'b0;
    #(CLOCK_SKEW);
    forever begin
      #(PERIOD / 2);
      if (clock_on) clk = ~clk;
      else          clk = 1'b0;
    end
  end

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // EXPECTED RESULTS FROM THE LAWS
  function automatic int clip_code(input int code);
    return (code < 0) ? 0 : (code > 63) ? 63 : code;
  endfunction

  // 0 never, 1 surely, 2 too close to the end of the wait to say
  function automatic int fires(input int ftrim_code, input int offset, input bit edge_wait = 1'b0);
    real f, rate, crossing, wait_ns, margin_ns;
    int  qtrim_code;
    wait_ns   = edge_wait ? EDGE_NS : WATCH_NS;
    margin_ns = edge_wait ? EDGE_MARGIN_NS : WATCH_MARGIN_NS;
    qtrim_code = clip_code(ftrim_code + offset);
    f = master.frequency(ftrim_code);
    if (f <= 0.0) return 0;
    rate = -TWO_PI * f * master.residual(ftrim_code, qtrim_code);
    if (rate <= 0.0) return 0;
    crossing = master.start_ns + 1e9 * $ln(master.level / master.kick) / rate;
    if (crossing + 1e9 / f < wait_ns - margin_ns) return 1;
    if (crossing > wait_ns) return 0;
    return 2;
  endfunction

  // Lowest offset of low..high at which the master fires, high when none does.
  // A probe that may go either way widens the answer to a range.
  task automatic threshold_range(input int ftrim_code, input int low, input int high,
                                 output int first, output int last);
    int outcome;
    first = high;
    last  = high;
    for (int offset = high; offset >= low; offset--) begin
      outcome = fires(ftrim_code, offset);
      if (outcome != 0) first = offset;
      if (outcome == 1) last = offset;
    end
  endtask

  function automatic real ideal_count(input int ftrim_code);
    real edges;
    edges = master.frequency(ftrim_code) * WINDOW_S;
    if (edges > real'(STREAM_LIMIT)) edges = real'(STREAM_LIMIT);
    return 4.0 * edges;
  endfunction

  function automatic real count_error(input int ftrim_code, input int target);
    real error;
    error = ideal_count(ftrim_code) - real'(target);
    return (error < 0.0) ? -error : error;
  endfunction

  function automatic int nearest_code(input int target);
    int best;
    best = 0;
    for (int code = 1; code < 64; code++)
      if (count_error(code, target) < count_error(best, target)) best = code;
    return best;
  endfunction

  // PROBES
  // Every release of the master is kept with its codes and, for a count,
  // the tuner's count and the edges that the testbench saw in the window.
  typedef struct {
    int ftrim_code;
    int qtrim_code;
    bit leg;
    int count;
    int stream_edges;
  } probe_t;

  probe_t probes [$];
  bit     recording = 1'b0;

  int a_rise, a_fall, b_rise, b_fall;
  bit in_window = 1'b0;

  always @(posedge dut.tuner.window) begin
    a_rise = 0; a_fall = 0; b_rise = 0; b_fall = 0;
    in_window = 1'b1;
  end
  always @(negedge dut.tuner.window) in_window = 1'b0;
  always @(posedge mclk_a) if (in_window) a_rise++;
  always @(negedge mclk_a) if (in_window) a_fall++;
  always @(posedge mclk_b) if (in_window) b_rise++;
  always @(negedge mclk_b) if (in_window) b_fall++;

  function automatic int limited(input int edges);
    return (edges > STREAM_LIMIT) ? STREAM_LIMIT : edges;
  endfunction

  always @(posedge master_en) if (recording) begin
    probe_t probe;
    #1;
    probe.ftrim_code = int'(ftrim);
    probe.qtrim_code = int'(qtrim);
    probe.leg = master_leg;
    probe.count = -1;
    probe.stream_edges = -1;
    probes.push_back(probe);
  end

  // The counts are static from the fall of master_en until the read, three cycles on
  always @(negedge master_en) if (recording && probes.size() > 0 && probes[$].leg) begin
    @(posedge clk);
    @(posedge clk);
    #1;
    probes[$].count = int'(dut.tuner.count_total);
    probes[$].stream_edges = limited(a_rise) + limited(a_fall) + limited(b_rise) + limited(b_fall);
  end

  // GLOBAL OUTPUT CHECKS
  // On every falling clock edge once the run has started
  bit watching = 1'b0;

  always @(negedge clk) if (watching) begin
    if ((^{bias_en, ldo_en, clamp, ready, master_en, master_leg, ftrim, qtrim, cal_busy}) === 1'bx)
      check(OUTPUTS, 1'b0, $sformatf("unknown output at %.2f ns", $realtime));
    if ((master_en || master_leg) && !cal_busy)
      check(OUTPUTS, 1'b0, $sformatf("master enabled outside a calibration at %.2f ns", $realtime));
    if (ready && cal_busy)
      check(OUTPUTS, 1'b0, $sformatf("ready high during a calibration at %.2f ns", $realtime));
    if (ready && !(bias_en && ldo_en && !clamp))
      check(OUTPUTS, 1'b0, $sformatf("ready without the sequence at %.2f ns", $realtime));
  end

  // POWER AND WAKE-UP
  task automatic wake_up();
    real released;
    @(posedge clk);
    #7.0 pd = 1'b0;
    released = $realtime;
    while (ready !== 1'b1 && $realtime - released < READY_AT + 200.0) #1;
    check(OUTPUTS, ready === 1'b1 && $realtime - released <= READY_AT + 1.0,
          $sformatf("ready %.1f ns after pd fell", $realtime - released));
  endtask

  // Sets the pins and clears the calibrated flag with loop_on, so the next
  // calibration starts from the pins
  task automatic from_pins(input int f_pin, input int q_pin);
    loop_on = 1'b0;
    ftrim_pin = 6'(f_pin);
    qtrim_pin = 6'(q_pin);
    #30;
    check(OUTPUTS, ftrim === 6'(f_pin) && qtrim === 6'(q_pin),
          $sformatf("codes %0d/%0d with loop_on low, pins %0d/%0d", ftrim, qtrim, f_pin, q_pin));
    cycles(2);
    loop_on = 1'b1;
    cycles(2);
  endtask

  // CALIBRATION
  real worst_cal_us = 0.0;

  // Raises cal and waits for ready. started is low when no calibration began.
  task automatic run_calibration(output bit started, output real cal_us, input bit timed = 1'b1);
    real raised;
    probes.delete();
    recording = 1'b1;
    @(posedge clk);
    #3.0 cal = 1'b1;
    raised = $realtime;
    cycles(4);
    started = cal_busy === 1'b1;
    if (started) begin
      while (!(ready === 1'b1 && cal_busy === 1'b0) && $realtime - raised < 2.0 * CAL_LIMIT_US * 1e3) #1;
      cal_us = ($realtime - raised) / 1e3;
      if (timed) begin
        if (cal_us > worst_cal_us) worst_cal_us = cal_us;
        check(CAL_TIME, cal_us <= CAL_LIMIT_US, $sformatf("calibration took %.2f us", cal_us));
      end
    end else begin
      cal_us = 0.0;
    end
    cal = 1'b0;
    recording = 1'b0;
    cycles(3);
  endtask

  // Splits the probes of one calibration into its three searches and the
  // counts that follow the second, a refinement or a second frequency search
  task automatic split_probes(output int first_count, output int frequency_count, output int second_count,
                              output int later_count);
    int index;
    index = 0;
    first_count = 0;
    frequency_count = 0;
    second_count = 0;
    later_count = 0;
    while (index < probes.size() && !probes[index].leg) begin first_count++; index++; end
    while (index < probes.size() && probes[index].leg) begin frequency_count++; index++; end
    while (index < probes.size() && !probes[index].leg) begin second_count++; index++; end
    while (index < probes.size() && probes[index].leg) begin later_count++; index++; end
    check(THRESHOLD, index == probes.size(),
          $sformatf("%0d probes out of the order threshold, frequency, threshold, counts",
                    probes.size() - index));
  endtask

  // Counts of the frequency probes from..to-1 against the edges that the master gave
  task automatic check_counts(input int from, input int to);
    for (int i = from; i < to; i++) begin
      // Below two edges of a stream in the drain the last edges can be lost.
      if (master.frequency(probes[i].ftrim_code) * DRAIN_NS * 1e-9 >= 2.0)
        check(COUNT, probes[i].count >= 0 && probes[i].count == probes[i].stream_edges,
              $sformatf("count %0d at ftrim %0d, the streams gave %0d edges in the window",
                        probes[i].count, probes[i].ftrim_code, probes[i].stream_edges));
      else
        check(COUNT, probes[i].count <= probes[i].stream_edges && probes[i].count >= probes[i].stream_edges - 8,
              $sformatf("count %0d of a slow master at ftrim %0d, the streams gave %0d edges in the window",
                        probes[i].count, probes[i].ftrim_code, probes[i].stream_edges));
      // the laws must hold the master's swing, or the expected codes mean nothing
      check(FREQUENCY, real'(probes[i].stream_edges) >= ideal_count(probes[i].ftrim_code) - COUNT_SLACK
                       && real'(probes[i].stream_edges) <= ideal_count(probes[i].ftrim_code) + COUNT_SLACK,
            $sformatf("the master gave %0d edges at ftrim %0d, its law %.1f",
                      probes[i].stream_edges, probes[i].ftrim_code, ideal_count(probes[i].ftrim_code)));
    end
  endtask

  // STEP SEARCH
  // From the result one code a count towards the target, at most STEP_COUNTS
  // counts, ending on the first count at or across the target or at a code
  // edge. The code kept is the nearest counted, a tie to the later.
  bit last_stepped;

  task automatic check_steps(input int from, input int searched_f, input int target, input int threshold,
                             input bit clipped_case);
    int steps, direction, best_code, best_distance, distance;
    bit down, ended;
    steps = probes.size() - from;
    check(FREQUENCY, steps >= 1 && steps <= STEP_COUNTS, $sformatf("%0d counts in the step search", steps));
    if (steps < 1) return;
    down = probes[from].count > target;
    direction = down ? -1 : 1;
    best_code = -1;
    best_distance = 1000;
    for (int k = 0; k < steps; k++) begin
      int i;
      i = from + k;
      check(FREQUENCY, probes[i].ftrim_code == searched_f + direction * k
                       && (probes[i].qtrim_code == clip_code(probes[i].ftrim_code + threshold - OFFSET_BELOW)
                           || clipped_case),
            $sformatf("step count %0d at %0d/%0d from %0d, second threshold %0d",
                      k, probes[i].ftrim_code, probes[i].qtrim_code, searched_f, threshold));
      distance = (probes[i].count > target) ? probes[i].count - target : target - probes[i].count;
      if (distance <= best_distance) begin
        best_distance = distance;
        best_code = probes[i].ftrim_code;
      end
      ended = distance == 0 || (probes[i].count > target) != down || k == STEP_COUNTS - 1
              || (down ? probes[i].ftrim_code == 0 : probes[i].ftrim_code == 63);
      check(FREQUENCY, ended == (k == steps - 1),
            $sformatf("step count %0d of %0d at %0d read %0d, target %0d", k, steps, probes[i].ftrim_code,
                      probes[i].count, target));
    end
    check(FREQUENCY, int'(ftrim) == best_code,
          $sformatf("ftrim %0d after a step search, nearest count at %0d", ftrim, best_code));
  endtask

  // Checks a completed calibration from start code start_f against the laws
  task automatic check_calibration(input int start_f, input bit clipped_case = 1'b0, input bit quiet = 1'b0);
    int first_count, frequency_count, second_count, later_count;
    int t1_first, t1_last, t2_first, t2_last, edge_outcome, first_f;
    int target, expected_f, final_f, final_q, probe_offset, searched_f, t1_read, t2_read;
    bit q_matches, readable, stepped;
    kind_t result_kind;

    result_kind = clipped_case ? CLIPPING : RESULT;
    last_stepped = 1'b0;
    split_probes(first_count, frequency_count, second_count, later_count);
    target = COUNT_TARGET + int'(signed'(fadj));

    // UPPER EDGE, THEN THE FIRST SEARCH
    // The search stays at the start code where the upper edge fires within
    // its short wait, and moves to mid-scale where it does not.
    check(THRESHOLD, first_count >= 2 && first_count <= 6,
          $sformatf("%0d probes in the first threshold search", first_count));
    edge_outcome = fires(start_f, OFFSET_HIGH, 1'b1);
    first_f = (first_count >= 2) ? probes[1].ftrim_code : start_f;
    if (first_count >= 1)
      check(THRESHOLD, probes[0].ftrim_code == start_f && probes[0].qtrim_code == clip_code(start_f + OFFSET_HIGH),
            $sformatf("first probe at %0d/%0d from start code %0d, not at the upper edge",
                      probes[0].ftrim_code, probes[0].qtrim_code, start_f));
    check(THRESHOLD, (edge_outcome != 0 && first_f == start_f) || (edge_outcome != 1 && first_f == MIDDLE_CODE),
          $sformatf("first search at ftrim %0d from start code %0d, upper edge %s", first_f, start_f,
                    (edge_outcome == 1) ? "fires" : (edge_outcome == 0) ? "silent" : "at the end of its wait"));
    threshold_range(first_f, OFFSET_LOW, OFFSET_HIGH, t1_first, t1_last);
    for (int i = 1; i < first_count; i++) begin
      probe_offset = probes[i].qtrim_code - probes[i].ftrim_code;
      check(THRESHOLD, probes[i].ftrim_code == first_f
                       && ((probe_offset >= OFFSET_LOW && probe_offset <= OFFSET_HIGH)
                           || probes[i].qtrim_code == 0 || probes[i].qtrim_code == 63),
            $sformatf("threshold probe %0d at %0d/%0d, search at %0d", i, probes[i].ftrim_code,
                      probes[i].qtrim_code, first_f));
    end

    // The frequency probes sit OFFSET_BELOW under the first threshold, so
    // their qtrim shows it unless clipped
    for (int i = first_count; i < first_count + frequency_count; i++) begin
      q_matches = 1'b0;
      for (int t1 = t1_first; t1 <= t1_last; t1++)
        if (probes[i].qtrim_code == clip_code(probes[i].ftrim_code + t1 - OFFSET_BELOW)) q_matches = 1'b1;
      check(THRESHOLD, q_matches,
            $sformatf("frequency probe at %0d/%0d, first threshold expected %0d to %0d",
                      probes[i].ftrim_code, probes[i].qtrim_code, t1_first, t1_last));
    end

    // FREQUENCY SEARCH
    check(FREQUENCY, frequency_count == 6 || frequency_count == 7,
          $sformatf("%0d probes in the frequency search", frequency_count));
    final_f = int'(ftrim);
    final_q = int'(qtrim);
    expected_f = nearest_code(target);
    check(clipped_case ? CLIPPING : FREQUENCY,
          count_error(final_f, target) <= count_error(expected_f, target) + COUNT_SLACK,
          $sformatf("ftrim %0d (ideal count %.1f), expected %0d (%.1f) for target %0d",
                    final_f, ideal_count(final_f), expected_f, ideal_count(expected_f), target));
    check_counts(first_count, first_count + frequency_count);

    // SECOND SEARCH
    // A probe at the first threshold, then one code a probe down or up
    check(THRESHOLD, second_count >= 1 && second_count <= OFFSET_HIGH - OFFSET_LOW + 1,
          $sformatf("%0d probes in the second threshold search", second_count));
    searched_f = (second_count > 0) ? probes[first_count + frequency_count].ftrim_code : final_f;
    for (int i = first_count + frequency_count; i < first_count + frequency_count + second_count; i++)
      check(THRESHOLD, probes[i].ftrim_code == searched_f,
            $sformatf("second threshold probe at ftrim %0d, first at %0d", probes[i].ftrim_code, searched_f));
    threshold_range(searched_f, OFFSET_LOW, OFFSET_HIGH, t2_first, t2_last);

    // COUNTS AFTER THE SECOND SEARCH
    // None when both thresholds agree. One code apart, up to three codes upwards
    // from the frequency search's result less one. Further apart, a step search
    // from the result towards the target. All OFFSET_BELOW under the second
    // threshold. Clipped codes hide the thresholds, and then the first count
    // tells a step search, which starts at the result.
    t1_read = (frequency_count > 0) ? probes[first_count].qtrim_code - probes[first_count].ftrim_code + OFFSET_BELOW
                                    : 99;
    t2_read = final_q - final_f - int'(signed'(qadj));
    readable = !clipped_case && final_q > 0 && final_q < 63;
    stepped = (later_count > 0)
              && (readable ? (t2_read > t1_read + 1 || t2_read < t1_read - 1)
                           : probes[first_count + frequency_count + second_count].ftrim_code == searched_f
                             && searched_f != 0);
    if (stepped) last_stepped = 1'b1;
    if (later_count == 0) begin
      check(FREQUENCY, final_f == searched_f,
            $sformatf("ftrim %0d with no counts after the second search, the frequency search gave %0d",
                      final_f, searched_f));
      if (!clipped_case && final_q > 0 && final_q < 63 && frequency_count > 0
          && probes[first_count].qtrim_code > 0 && probes[first_count].qtrim_code < 63)
        check(THRESHOLD, t2_read == t1_read,
              $sformatf("no counts after the second search, but the thresholds read %0d and %0d", t1_read, t2_read));
    end else if (stepped) begin
      check_steps(first_count + frequency_count + second_count, searched_f, target, t2_read, clipped_case);
      check(FREQUENCY, final_f >= searched_f - (STEP_COUNTS - 1) && final_f <= searched_f + (STEP_COUNTS - 1),
            $sformatf("ftrim %0d after a step search from %0d", final_f, searched_f));
      check_counts(first_count + frequency_count + second_count, probes.size());
    end else begin
      check(FREQUENCY, later_count <= 3, $sformatf("%0d probes in the refinement", later_count));
      for (int k = 0; k < later_count; k++) begin
        int i;
        i = first_count + frequency_count + second_count + k;
        check(FREQUENCY, probes[i].ftrim_code == clip_code(((searched_f > 0) ? searched_f - 1 : 0) + k)
                         && probes[i].qtrim_code == clip_code(probes[i].ftrim_code + t2_read - OFFSET_BELOW)
                         || clipped_case,
              $sformatf("refinement probe %0d at %0d/%0d after the search's %0d, second threshold %0d",
                        k, probes[i].ftrim_code, probes[i].qtrim_code, searched_f, t2_read));
      end
      check(FREQUENCY, final_f >= searched_f - 1 && final_f <= searched_f + 1,
            $sformatf("ftrim %0d after a refinement around %0d", final_f, searched_f));
      check_counts(first_count + frequency_count + second_count, probes.size());
      if (readable)
        check(THRESHOLD, t2_read == t1_read - 1 || t2_read == t1_read + 1,
              $sformatf("a refinement, but the thresholds read %0d and %0d", t1_read, t2_read));
    end

    // result codes
    q_matches = 1'b0;
    for (int t2 = t2_first; t2 <= t2_last; t2++)
      if (final_q == clip_code(final_f + t2 + int'(signed'(qadj)))) q_matches = 1'b1;
    check(result_kind, q_matches,
          $sformatf("qtrim %0d at ftrim %0d, threshold expected %0d to %0d, qadj %0d",
                    final_q, final_f, t2_first, t2_last, int'(signed'(qadj))));
    if (!quiet)
      $display("%s: %s: start %0d, threshold %0d..%0d at %0d, ftrim %0d (expected %0d), qtrim %0d, %0d+%0d+%0d+%0d probes",
               CORNER, context_name, start_f, t1_first, t1_last, first_f, final_f, expected_f, final_q,
               first_count, frequency_count, second_count, later_count);
  endtask

  // Calibrates from the pins and checks the result
  task automatic calibrate_from_pins(input int f_pin, input int q_pin, input bit clipped_case = 1'b0);
    bit  started;
    real cal_us;
    from_pins(f_pin, q_pin);
    run_calibration(started, cal_us);
    check(clipped_case ? CLIPPING : RESULT, started, "cal in the ready step started no calibration");
    if (started) check_calibration(f_pin, clipped_case);
  endtask

  // Codes on the outputs must not move for the given time
  task automatic hold_codes(input kind_t kind, input logic [5:0] f, input logic [5:0] q,
                            input int clock_cycles, input string when);
    bit moved;
    moved = 1'b0;
    repeat (clock_cycles) begin
      @(negedge clk);
      if (ftrim !== f || qtrim !== q) moved = 1'b1;
    end
    check(kind, !moved, $sformatf("codes moved from %0d/%0d %s", f, q, when));
  endtask

  // Every flop of the tuner must hold while no calibration runs and the
  // master's clocks toggle, so that it draws no clock-domain power
  task automatic expect_still(input int clock_cycles, input string when);
    logic [127:0] flops, first;
    bit moved;
    moved = 1'b0;
    for (int cycle = 0; cycle <= clock_cycles; cycle++) begin
      @(negedge clk);
      flops = {dut.tuner.state, dut.tuner.timer, dut.tuner.edge_probe, dut.tuner.second, dut.tuner.walk_down, dut.tuner.walk_up,
               dut.tuner.step_search, dut.tuner.step_down, dut.tuner.refine, dut.tuner.refine_step,
               dut.tuner.first_low, dut.tuner.low, dut.tuner.high,
               dut.tuner.search_f, dut.tuner.best_f, dut.tuner.best_distance, dut.tuner.leg_timer,
               dut.tuner.cal_sync, dut.tuner.cal_last, dut.tuner.level_sync, dut.tuner.level_seen,
               dut.tuner.window, dut.tuner.count_clear, dut.tuner.level_clear, dut.tuner.result_f,
               dut.tuner.result_q, dut.tuner.calibrated, cal_busy, master_en, master_leg,
               dut.tuner.count_a_rise, dut.tuner.count_a_fall, dut.tuner.count_b_rise,
               dut.tuner.count_b_fall, dut.tuner.a_rise.window_sync, dut.tuner.a_fall.window_sync,
               dut.tuner.b_rise.window_sync, dut.tuner.b_fall.window_sync};
      if (cycle == 0) first = flops;
      else if (flops !== first) moved = 1'b1;
    end
    check(STILL, !moved, $sformatf("a tuner flop moved %s", when));
  endtask

  // No calibration may start within the given cycles
  task automatic expect_no_calibration(input int clock_cycles, input string when);
    bit seen_busy;
    seen_busy = 1'b0;
    repeat (clock_cycles) begin
      @(negedge clk);
      if (cal_busy !== 1'b0 || master_en !== 1'b0) seen_busy = 1'b1;
    end
    check(CAL_IGNORED, !seen_busy, $sformatf("a calibration started on cal %s", when));
  endtask

  // RANDOM TUNER STATES
  // The search state is drawn at random between clock edges with pd low and
  // loop_on high. An unused state must return to IDLE at the next edge, and
  // a used one must end its calibration within the limit.
  function automatic int last_count(input logic [2:0] state, input bit edge_probe);
    case (state)
      3'd1, 3'd3, 3'd6: return 24;   // settle and release
      3'd2:             return edge_probe ? 9 : 99;   // wait for mlevel
      3'd4:             return 104;  // release, window and drain
      3'd5:             return 2;    // read
      default:          return -1;
    endcase
  endfunction

  task automatic random_states();
    int  seed;
    int  used_count;
    bit  used;
    logic [2:0] state;
    logic [6:0] timer;
    logic signed [4:0] low, high;
    real drawn;

    seed = 11;
    used_count = 0;
    for (int index = 0; index < RANDOM_STATES; index++) begin
      context_name = $sformatf("random tuner state %0d", index + 1);
      @(negedge clk);
      // upper bits only, since the low bits of successive draws are correlated
      state = 3'($random(seed) >>> 20);
      timer = 7'($random(seed) >>> 20);
      low   = 5'($random(seed) >>> 20);
      high  = 5'($random(seed) >>> 20);
      dut.tuner.state    = state;
      dut.tuner.timer    = timer;
      dut.tuner.low      = low;
      dut.tuner.high     = high;
      dut.tuner.search_f = 6'($random(seed) >>> 20);
      dut.tuner.second   = 1'($random(seed) >>> 20);
      dut.tuner.edge_probe = 1'($random(seed) >>> 20);
      dut.tuner.walk_down = 1'($random(seed) >>> 20);
      dut.tuner.walk_up  = 1'($random(seed) >>> 20);
      dut.tuner.step_search = 1'($random(seed) >>> 20);
      dut.tuner.refine   = 1'($random(seed) >>> 20);
      dut.tuner.refine_step = 2'($random(seed) >>> 20);
      dut.tuner.step_down = 1'($random(seed) >>> 20);
      used = state != 3'd0 && int'(timer) <= last_count(state, dut.tuner.edge_probe)
             && low <= high && low >= 5'(OFFSET_LOW) && high <= 5'(OFFSET_HIGH)
             && int'(dut.tuner.refine_step) < STEP_COUNTS;
      @(posedge clk);
      #1;
      if (!used) begin
        check(UNUSED_STATE, dut.tuner.state == 3'd0 && cal_busy === 1'b0 && master_en === 1'b0,
              $sformatf("state %0d, timer %0d, bounds %0d..%0d left state %0d, busy %b",
                        state, timer, low, high, dut.tuner.state, cal_busy));
      end else begin
        used_count++;
        drawn = $realtime;
        while (cal_busy !== 1'b0 && $realtime - drawn < RANDOM_LIMIT_US * 1e3) @(posedge clk);
        #1;
        check(UNUSED_STATE, cal_busy === 1'b0 && ready === 1'b1,
              $sformatf("state %0d, timer %0d did not end its calibration", state, timer));
      end
      cycles(2);
    end
    check(UNUSED_STATE, used_count < RANDOM_STATES, "every random state was a used one");
    $display("%s: %0d of %0d random tuner states were used ones", CORNER, used_count, RANDOM_STATES);
  endtask


  // STARTS FROM EVERY PIN CODE
  // Each corner's laws, fitted by the tune bench, from every ftrim pin with
  // qtrim at the corner's static offset, and from 0/0 and 63/63. A start
  // ends well when both codes lie within one step of the static start's.
  typedef struct {
    string corner;
    int    static_f, static_q;
    real   f_hz, f_code, f_slope, f_curve;
    real   threshold, threshold_slope, residual_step;
    real   leg, kick, start_ns, level, swing_max;
  } corner_laws_t;

`define CORNER_LAWS(P, F, Q) '{P::CORNER, F, Q, P::F_HZ, P::F_CODE, P::F_SLOPE, P::F_CURVE, \
    P::THRESHOLD, P::THRESHOLD_SLOPE, P::RESIDUAL_STEP, P::LEG, P::KICK, P::START_NS, P::LEVEL, P::SWING_MAX}

  // static codes of the trim search at each corner
  function automatic corner_laws_t corner_laws(input int index);
    corner_laws_t laws;
    case (index)
      0:       laws = `CORNER_LAWS(gmc_master_laws_tt, 38, 37);
      1:       laws = `CORNER_LAWS(gmc_master_laws_ss_cold, 53, 52);
      default: laws = `CORNER_LAWS(gmc_master_laws_ff_hot, 19, 18);
    endcase
    return laws;
  endfunction

  int    starts_off = 0;
  real   longest_us = 0.0;
  string longest_start = "none";

  function automatic void apply_laws(input corner_laws_t laws);
    master.f_hz            = laws.f_hz;
    master.f_code          = laws.f_code;
    master.f_slope         = laws.f_slope;
    master.f_curve         = laws.f_curve;
    master.threshold       = laws.threshold;
    master.threshold_slope = laws.threshold_slope;
    master.residual_step   = laws.residual_step;
    master.leg             = laws.leg;
    master.kick            = laws.kick;
    master.start_ns        = laws.start_ns;
    master.level           = laws.level;
    master.swing_max       = laws.swing_max;
  endfunction

  task automatic sweep_starts(input corner_laws_t laws);
    bit  started;
    real cal_us, corner_longest;
    int  start_f, start_q, static_result_f, static_result_q, ends_near, step_searches;
    string corner_longest_start;

    apply_laws(laws);
    fadj = '0;
    qadj = '0;
    corner_longest = 0.0;
    ends_near = 0;
    step_searches = 0;

    context_name = $sformatf("%s laws from the static start %0d/%0d", laws.corner, laws.static_f, laws.static_q);
    from_pins(laws.static_f, laws.static_q);
    run_calibration(started, cal_us, 1'b0);
    check(RESULT, started, "cal in the ready step started no calibration");
    if (started) check_calibration(laws.static_f);
    static_result_f = int'(ftrim);
    static_result_q = int'(qtrim);

    for (int index = 0; index < 66; index++) begin
      start_f = (index < 64) ? index : (index == 64) ? 0 : 63;
      start_q = (index < 64) ? clip_code(index + laws.static_q - laws.static_f) : start_f;
      context_name = $sformatf("%s laws from %0d/%0d", laws.corner, start_f, start_q);
      from_pins(start_f, start_q);
      run_calibration(started, cal_us, 1'b0);
      check(RESULT, started, "cal in the ready step started no calibration");
      if (!started) continue;
      check_calibration(start_f, 1'b0, 1'b1);
      if (last_stepped) step_searches++;
      if (cal_us > corner_longest) begin
        corner_longest = cal_us;
        corner_longest_start = $sformatf("%0d/%0d", start_f, start_q);
      end
      if (int'(ftrim) >= static_result_f - 1 && int'(ftrim) <= static_result_f + 1
          && int'(qtrim) >= static_result_q - 1 && int'(qtrim) <= static_result_q + 1) begin
        ends_near++;
      end else begin
        starts_off++;
        $display("%s: start %0d/%0d ended on %0d/%0d, the static start on %0d/%0d", laws.corner, start_f, start_q,
                 ftrim, qtrim, static_result_f, static_result_q);
      end
    end

    $display("%s: %0d of 66 starts within one step of %0d/%0d, %0d with a step search, longest %.2f us from %s",
             laws.corner, ends_near, static_result_f, static_result_q, step_searches, corner_longest, corner_longest_start);
    if (corner_longest > longest_us) begin
      longest_us = corner_longest;
      longest_start = $sformatf("%s from %s", laws.corner, corner_longest_start);
    end
    master.restore_laws();
  endtask

  // RUN
  initial begin
    bit         started;
    real        cal_us;
    logic [5:0] held_f, held_q;
    int         start_f;
    string      counts_read;

    pd = 1'b1;
    loop_on = 1'b0;
    cal = 1'b0;
    ftrim_pin = 6'd39;
    qtrim_pin = 6'd36;
    fadj = '0;
    qadj = '0;
    #100;
    watching = 1'b1;

    // CAL OUTSIDE THE READY STEP
    context_name = "cal outside the ready step";
    cal = 1'b1;
    expect_no_calibration(20, "with pd high");
    cal = 1'b0;
    loop_on = 1'b1;
    cycles(3);
    @(posedge clk);
    #7.0 pd = 1'b0;
    cycles(10);
    cal = 1'b1;
    expect_no_calibration(5, "in the bias step");
    cal = 1'b0;
    cycles(30);
    cal = 1'b1;
    expect_no_calibration(5, "in the regulator step");
    cal = 1'b0;
    wait (clamp === 1'b0);
    cycles(2);
    cal = 1'b1;
    // held high into the ready step, a level alone must not start one
    wait (ready === 1'b1);
    expect_no_calibration(100, "held high from the clamp release step into ready");
    cal = 1'b0;
    loop_on = 1'b0;
    cycles(3);
    cal = 1'b1;
    expect_no_calibration(100, "with loop_on low in the ready step");
    cal = 1'b0;
    cycles(3);

    // NOMINAL LAWS FROM SEVERAL START CODES
    for (int index = 0; index < 5; index++) begin
      start_f = (index == 0) ? 39 : (index == 1) ? 0 : (index == 2) ? 20 : (index == 3) ? 63 : 47;
      context_name = $sformatf("nominal laws from ftrim pin %0d", start_f);
      calibrate_from_pins(start_f, clip_code(start_f - 3));
    end

    // again from the last result, which is the start code once calibrated
    context_name = "nominal laws from the last result";
    start_f = int'(ftrim);
    run_calibration(started, cal_us);
    check(RESULT, started, "second cal started no calibration");
    if (started) check_calibration(start_f);

    // per-part trims at both ends
    fadj = 5'sd15;
    qadj = -4'sd8;
    context_name = "fadj +15, qadj -8";
    calibrate_from_pins(39, 36);
    fadj = -5'sd16;
    qadj = 4'sd7;
    context_name = "fadj -16, qadj +7";
    calibrate_from_pins(39, 36);
    fadj = -5'sd3;
    qadj = 4'sd2;
    context_name = "fadj -3, qadj +2, threshold slope steep";
    master.threshold_slope = 0.05;
    calibrate_from_pins(10, 7);
    master.restore_laws();
    fadj = '0;
    qadj = '0;

    // COUNT OF A 20 MHZ MASTER
    // Code 32 is the first frequency probe. 25.6 periods a window must read 102 or 103.
    counts_read = "";
    for (int index = 0; index < 6; index++) begin
      master.f_code = 32.0;
      master.start_ns = 20.0 + 3.7 * index;
      context_name = $sformatf("20 MHz at code 32, start %.1f ns", master.start_ns);
      from_pins(32, 29);
      run_calibration(started, cal_us);
      check(COUNT_20MHZ, started, "no calibration");
      if (started) begin
        int first_count, frequency_count, second_count, refine_count;
        split_probes(first_count, frequency_count, second_count, refine_count);
        check(COUNT_20MHZ, frequency_count > 0 && probes[first_count].ftrim_code == 32,
              "the first frequency probe is not at code 32");
        if (frequency_count > 0) begin
          check(COUNT_20MHZ, probes[first_count].count == 102 || probes[first_count].count == 103,
                $sformatf("a 20 MHz master read %0d", probes[first_count].count));
          counts_read = {counts_read, $sformatf(" %0d", probes[first_count].count)};
        end
        check_calibration(32);
      end
    end
    $display("%s: a 20 MHz master read%s", CORNER, counts_read);
    master.restore_laws();

    // LAWS PAST THE CODE RANGE
    context_name = "too slow at every code";
    master.f_hz = 9.0e6;
    qadj = 4'sd7;
    calibrate_from_pins(30, 28, 1'b1);
    check(CLIPPING, ftrim === 6'd63 && qtrim === 6'd63, $sformatf("codes %0d/%0d, not 63/63", ftrim, qtrim));
    master.restore_laws();

    // every probe fires, so the threshold stays at the lower edge
    context_name = "too fast and oscillating at every code";
    master.f_code = -10.0;
    master.f_hz = 25.0e6;
    master.threshold = -16.0;
    qadj = -4'sd2;
    calibrate_from_pins(30, 28, 1'b1);
    check(CLIPPING, ftrim === 6'd0 && qtrim === 6'd0, $sformatf("codes %0d/%0d, not 0/0", ftrim, qtrim));
    master.restore_laws();

    // No probe fires, so the threshold stays at the upper edge. A strong leg
    // holds the swing of the frequency probes 2 codes below it.
    context_name = "threshold above the window";
    master.threshold = 9.0;
    master.leg = 0.2;
    qadj = '0;
    calibrate_from_pins(39, 36, 1'b1);
    check(CLIPPING, int'(qtrim) - int'(ftrim) == OFFSET_HIGH,
          $sformatf("codes %0d/%0d, offset not %0d", ftrim, qtrim, OFFSET_HIGH));
    master.restore_laws();

    // CAL DURING A CALIBRATION
    context_name = "cal again during a calibration";
    from_pins(39, 36);
    probes.delete();
    recording = 1'b1;
    @(posedge clk);
    #3.0 cal = 1'b1;
    cycles(4);
    cal = 1'b0;
    cycles(300);
    cal = 1'b1;
    cycles(4);
    cal = 1'b0;
    while (cal_busy === 1'b1) @(posedge clk);
    recording = 1'b0;
    begin
      int edge_probes;
      edge_probes = 0;
      foreach (probes[i])
        if (!probes[i].leg && probes[i].qtrim_code == clip_code(probes[i].ftrim_code + OFFSET_HIGH)) edge_probes++;
      check(CAL_IGNORED, edge_probes == 1, $sformatf("%0d probes at the upper edge, a second cal restarted the search",
                                                     edge_probes));
    end
    check_calibration(39);
    cycles(3);

    // STILL WHILE IDLE
    context_name = "idle after a calibration";
    disturb = 1'b1;
    expect_still(200, "in the ready step with the master's inputs toggling");
    disturb = 1'b0;
    cycles(2);

    // CODES THROUGH POWER-DOWN
    // With the clock stopped, as the receiver may hold it
    context_name = "codes through a pd pulse";
    held_f = ftrim;
    held_q = qtrim;
    pd = 1'b1;
    #1;
    check(POWER_DOWN, ftrim === held_f && qtrim === held_q, "codes moved as pd rose");
    hold_codes(POWER_DOWN, held_f, held_q, 10, "with pd high");
    clock_on = 1'b0;
    #2000;
    check(POWER_DOWN, ftrim === held_f && qtrim === held_q, "codes moved with the clock stopped");
    clock_on = 1'b1;
    cycles(5);
    wake_up();
    check(POWER_DOWN, ftrim === held_f && qtrim === held_q && cal_busy === 1'b0,
          $sformatf("codes %0d/%0d after the wake-up, held %0d/%0d", ftrim, qtrim, held_f, held_q));
    hold_codes(POWER_DOWN, held_f, held_q, 50, "after the wake-up");

    // PD DURING A CALIBRATION
    // at three points: threshold search, frequency count, release
    for (int point = 0; point < 3; point++) begin
      int delay_cycles;
      delay_cycles = (point == 0) ? 150 : (point == 1) ? 900 : 0;
      context_name = $sformatf("pd during a calibration, point %0d", point);
      ftrim_pin = 6'd20;
      qtrim_pin = 6'd20;
      held_f = ftrim;
      held_q = qtrim;
      @(posedge clk);
      #3.0 cal = 1'b1;
      cycles(4);
      cal = 1'b0;
      if (point < 2) begin
        cycles(delay_cycles);
      end else begin
        // the release starts when ready has 25 cycles to go
        while (dut.tuner.state != 3'd6) @(posedge clk);
        cycles(5);
        held_f = ftrim;
        held_q = qtrim;
      end
      check(ABORT, cal_busy === 1'b1, "no calibration running before pd");
      #5.3 pd = 1'b1;
      #0.5;
      check(ABORT, cal_busy === 1'b0 && master_en === 1'b0 && master_leg === 1'b0 && ready === 1'b0,
            $sformatf("busy %b, master %b, leg %b, ready %b right after pd", cal_busy, master_en,
                      master_leg, ready));
      check(ABORT, ftrim === held_f && qtrim === held_q,
            $sformatf("codes %0d/%0d after pd, last result %0d/%0d", ftrim, qtrim, held_f, held_q));
      hold_codes(ABORT, held_f, held_q, 20, "with pd high after the abort");
      wake_up();
      check(ABORT, ftrim === held_f && qtrim === held_q && cal_busy === 1'b0,
            "codes or busy after the wake-up that followed the abort");
      cycles(10);
    end

    // LOOP_ON DURING A CALIBRATION
    // The codes go to the pins at once and stay there until a new calibration
    context_name = "loop_on during a calibration";
    ftrim_pin = 6'd25;
    qtrim_pin = 6'd21;
    @(posedge clk);
    #3.0 cal = 1'b1;
    cycles(4);
    cal = 1'b0;
    cycles(1200);
    check(ABORT, cal_busy === 1'b1, "no calibration running before loop_on fell");
    #4.1 loop_on = 1'b0;
    #0.5;
    check(ABORT, cal_busy === 1'b0 && master_en === 1'b0 && ftrim === 6'd25 && qtrim === 6'd21,
          $sformatf("busy %b, master %b, codes %0d/%0d right after loop_on fell", cal_busy, master_en,
                    ftrim, qtrim));
    check(ABORT, ready === 1'b1, "ready did not return when loop_on ended the calibration");
    cycles(20);
    loop_on = 1'b1;
    hold_codes(ABORT, 6'd25, 6'd21, 50, "after loop_on rose again without a calibration");

    random_states();

    for (int index = 0; index < 3; index++) sweep_starts(corner_laws(index));

    watching = 1'b0;
    for (int kind = 0; kind < KINDS; kind++) begin
      $display("%s: %s, %0d of %0d checks failed", CORNER, kind_name(kind_t'(kind)),
               kind_failures[kind], kind_checks[kind]);
      // a kind with no checks is a failure of its own
      if (kind_checks[kind] == 0) begin
        failures++;
        $display("FAIL %s: no checks of %s", CORNER, kind_name(kind_t'(kind)));
      end
    end
    $display("%s: longest calibration %.2f us", CORNER, worst_cal_us);
    $display("longest calibration from any start, %s", longest_start);
    $display("starts_off = %0d", starts_off);
    $display("cal_us = %.2f", longest_us);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("end of run");
    $finish(0);
  end

endmodule
