// Tuner that sets both trim codes from the master oscillator's threshold and frequency.

module gmc_tuner (
  input  logic       clk,
  input  logic       pd,          // asynchronous, aborts a calibration
  input  logic       loop_on,     // low clears the calibrated flag, codes from the pins
  input  logic       cal,
  input  logic       enabled,     // sequencer in its ready step
  input  logic [5:0] ftrim_pin, qtrim_pin,
  input  logic [4:0] fadj,        // signed, counts of the target
  input  logic [3:0] qadj,        // signed, offset codes
  input  logic       mclk_a, mclk_b, mlevel,
  output logic       master_en, master_leg,
  output logic [5:0] ftrim, qtrim,
  output logic       cal_busy
);

  // Cycles of the 50 MHz clock in each phase of a probe
  localparam int SETTLE_CYCLES  = 25;    // 0.5 us, master off, rails settle
  localparam int WATCH_CYCLES   = 100;   // 2.0 us wait for mlevel
  localparam int EDGE_CYCLES    = 22;    // wait at the upper edge: clamps open by 0.23 us, then growth and sync
  localparam int START_CYCLES   = 25;    // 0.5 us from release to the window
  localparam int WINDOW_CYCLES  = 64;    // 1.28 us count window
  localparam int DRAIN_CYCLES   = 16;    // window closure reaches every counter above 6.25 MHz
  localparam int READ_CYCLES    = 3;     // master stopped before the read
  localparam int RELEASE_CYCLES = 25;    // 0.5 us at the new codes before ready

  // Swing hold during a count
  localparam int LEG_OFF_CYCLES    = 8;
  localparam int OFFSET_BELOW      = 2;  // frequency probes sit this far below the threshold
  localparam int STEP_COUNTS       = 3;  // counts of a step search, the first at the result

  localparam int COUNT_TARGET = 102;     // four edges a period, 25.6 periods of 20 MHz
  localparam int OFFSET_LOW   = -12;
  localparam int OFFSET_HIGH  = 6;
  localparam int MIDDLE_CODE  = 32;      // every corner's master oscillates here
  localparam int COUNT_BITS   = 5;

  localparam int WINDOW_OPEN  = START_CYCLES;
  localparam int WINDOW_CLOSE = START_CYCLES + WINDOW_CYCLES;
  localparam int RUN_CYCLES   = WINDOW_CLOSE + DRAIN_CYCLES;

  // States, 3'd7 unused
  localparam logic [2:0] IDLE             = 3'd0;
  localparam logic [2:0] THRESHOLD_SETTLE = 3'd1;
  localparam logic [2:0] THRESHOLD_WATCH  = 3'd2;
  localparam logic [2:0] FREQUENCY_SETTLE = 3'd3;
  localparam logic [2:0] FREQUENCY_RUN    = 3'd4;
  localparam logic [2:0] FREQUENCY_READ   = 3'd5;
  localparam logic [2:0] RELEASE          = 3'd6;

  logic abort;
  assign abort = pd | ~loop_on;

  // CAL REQUEST
  // A rising edge of cal starts one calibration. A level would start another
  // after each one while cal stayed high, each with ready low for 35 us.
  logic [1:0] cal_sync;
  logic       cal_last, start;

  always_ff @(posedge clk) begin
    cal_sync <= {cal_sync[0], cal};
    cal_last <= cal_sync[1];
  end

  // MLEVEL CATCH
  // Pulses of mlevel can be a few ns short, so each rising edge sets a flop
  // that the clock domain clears, and the flop passes a two-flop synchroniser.
  logic       level_clear, level_seen;
  logic [1:0] level_sync;
  logic       seen;

  always_ff @(posedge mlevel or posedge level_clear)
    if (level_clear) level_seen <= 1'b0;
    else             level_seen <= 1'b1;

  always_ff @(posedge clk) level_sync <= {level_sync[0], level_seen};

  assign seen = level_sync[1];

  // EDGE COUNTERS
  // One counter and one window synchroniser for each edge stream. The counts
  // are read after the window has closed and the master has stopped.
  logic                  window, count_clear;
  logic [COUNT_BITS-1:0] count_a_rise, count_a_fall, count_b_rise, count_b_fall;
  logic [COUNT_BITS+1:0] count_total;

  gmc_edge_counter #(.FALLING(1'b0), .WIDTH(COUNT_BITS)) a_rise (
    .stream(mclk_a), .clear(count_clear), .window(window), .count(count_a_rise));
  gmc_edge_counter #(.FALLING(1'b1), .WIDTH(COUNT_BITS)) a_fall (
    .stream(mclk_a), .clear(count_clear), .window(window), .count(count_a_fall));
  gmc_edge_counter #(.FALLING(1'b0), .WIDTH(COUNT_BITS)) b_rise (
    .stream(mclk_b), .clear(count_clear), .window(window), .count(count_b_rise));
  gmc_edge_counter #(.FALLING(1'b1), .WIDTH(COUNT_BITS)) b_fall (
    .stream(mclk_b), .clear(count_clear), .window(window), .count(count_b_fall));

  assign count_total = (COUNT_BITS + 2)'(count_a_rise) + (COUNT_BITS + 2)'(count_a_fall)
                     + (COUNT_BITS + 2)'(count_b_rise) + (COUNT_BITS + 2)'(count_b_fall);

  // STATE
  // Kept in its own encoding, since a recoded state machine would lose the
  // return of its unused states to IDLE
  (* fsm_encoding = "none" *) logic [2:0] state;
  logic [2:0]  state_next;
  logic [6:0]  timer, timer_next;
  logic        edge_probe, edge_probe_next;  // first probe, at the upper edge
  logic        second, second_next;          // second threshold search
  logic        walk_down, walk_down_next;    // second search stepping down
  logic        walk_up, walk_up_next;
  logic        step_search, step_search_next;  // counts stepped at the second threshold
  logic        step_down, step_down_next;
  logic        refine, refine_next;          // counts again at the second threshold
  logic [1:0]  refine_step, refine_step_next;
  logic signed [4:0] first_low, first_low_next;
  logic signed [4:0] low, low_next, high, high_next;
  logic [5:0]  search_f, search_f_next;
  logic [5:0]  trial;                         // lowest set bit of search_f
  logic [5:0]  best_f, best_f_next;
  logic [6:0]  best_distance, best_distance_next;
  logic [2:0]  leg_timer, leg_timer_next;
  logic        leg_next, level_clear_next;
  logic        calibrated;
  logic [5:0]  result_f, result_q;

  // CODES
  // The pins stand in for the result until the first calibration. The search
  // codes reach the outputs only while a calibration runs.
  logic [5:0]        codes_f, codes_q, search_q;
  logic signed [5:0] pair_sum, offset;
  logic signed [4:0] middle;
  logic [6:0]        watch_last;
  logic signed [7:0] q_sum;
  logic              bounds_lost;

  assign codes_f = calibrated ? result_f : ftrim_pin;
  assign codes_q = calibrated ? result_q : qtrim_pin;

  assign pair_sum    = 6'(low) + 6'(high);
  assign middle      = 5'(pair_sum >>> 1);
  assign bounds_lost = low > high || low < 5'(OFFSET_LOW) || high > 5'(OFFSET_HIGH)
                     || refine_step > 2'(STEP_COUNTS - 1);

  assign watch_last = edge_probe ? 7'(EDGE_CYCLES - 1) : 7'(WATCH_CYCLES - 1);

  always_comb
    case (state)
      THRESHOLD_SETTLE, THRESHOLD_WATCH:
        offset = edge_probe ? 6'(OFFSET_HIGH) : 6'(middle);
      FREQUENCY_SETTLE, FREQUENCY_RUN, FREQUENCY_READ:
        offset = 6'(low) - 6'(OFFSET_BELOW);
      default:
        offset = 6'(low) + 6'(signed'(qadj));
    endcase

  assign q_sum    = signed'({2'b00, search_f}) + 8'(offset);
  assign search_q = (q_sum < 0) ? 6'd0 : (q_sum > 63) ? 6'd63 : q_sum[5:0];

  assign ftrim = cal_busy ? search_f : codes_f;
  assign qtrim = cal_busy ? search_q : codes_q;

  // COUNT AGAINST TARGET
  logic [6:0] target, distance;
  logic [7:0] difference;
  logic       over;

  assign target     = 7'(COUNT_TARGET) + 7'(signed'(fadj));
  assign difference = {1'b0, count_total} - {1'b0, target};
  assign over       = !difference[7] && difference != '0;
  assign distance   = difference[7] ? 7'(-difference) : difference[6:0];

  assign trial = search_f & (~search_f + 1'b1);

  assign start = cal_sync[1] & ~cal_last & enabled & (state == IDLE);

  // NEXT STATE
  // Every unused state, timer value or search register falls back to IDLE,
  // which ends the calibration and leaves the last result on the outputs.
  always_comb begin
    logic signed [4:0] low_after, high_after;
    logic signed [5:0] moved;
    logic [5:0]        kept;

    state_next         = IDLE;
    timer_next         = '0;
    edge_probe_next    = edge_probe;
    second_next        = second;
    walk_down_next     = walk_down;
    walk_up_next       = walk_up;
    step_search_next   = step_search;
    step_down_next     = step_down;
    refine_next        = refine;
    refine_step_next   = refine_step;
    first_low_next     = first_low;
    low_next           = low;
    high_next          = high;
    search_f_next      = search_f;
    best_f_next        = best_f;
    best_distance_next = best_distance;
    low_after          = low;
    high_after         = high;
    moved              = '0;
    kept               = search_f;

    // Search bounds outside the offset window would take the filter past its
    // stable edge, so they count as an unused state, and so does a step count
    // past its bound.
    case (bounds_lost ? IDLE : state)
      // The search registers hold their start values before busy rises, so the
      // outputs switch from the codes to the first probe without a glitch.
      IDLE: begin
        if (start) state_next = THRESHOLD_SETTLE;
        edge_probe_next  = 1'b1;
        second_next      = 1'b0;
        walk_down_next   = 1'b0;
        walk_up_next     = 1'b0;
        step_search_next = 1'b0;
        refine_next      = 1'b0;
        refine_step_next = 2'd0;
        low_next         = 5'(OFFSET_LOW);
        high_next        = 5'(OFFSET_HIGH);
        search_f_next    = codes_f;
      end

      THRESHOLD_SETTLE:
        if (timer == 7'(SETTLE_CYCLES - 1)) begin
          state_next = THRESHOLD_WATCH;
        end else if (timer < 7'(SETTLE_CYCLES - 1)) begin
          state_next = THRESHOLD_SETTLE;
          timer_next = timer + 1'b1;
        end

      // A start code where the master cannot oscillate, or oscillates only
      // slowly, misses the upper edge within its short wait, and the search
      // moves to MIDDLE_CODE.
      THRESHOLD_WATCH:
        if (edge_probe && (seen || timer == watch_last)) begin
          state_next      = THRESHOLD_SETTLE;
          edge_probe_next = 1'b0;
          if (!seen) search_f_next = 6'(MIDDLE_CODE);
        end else if (seen || timer == watch_last) begin
          if (seen) high_after = middle;
          else      low_after  = middle + 1'b1;
          low_next  = low_after;
          high_next = high_after;
          moved     = 6'(low_after) - 6'(first_low);
          if (low_after != high_after) begin
            state_next = THRESHOLD_SETTLE;
          end else if (second && seen && !walk_up && low_after != 5'(OFFSET_LOW)) begin
            // The second search steps down while the master fires and up while
            // it does not, one code a probe, so it can reach the whole window.
            state_next     = THRESHOLD_SETTLE;
            walk_down_next = 1'b1;
            low_next       = low_after - 1'b1;
          end else if (second && !seen && !walk_down && low_after != 5'(OFFSET_HIGH)) begin
            state_next   = THRESHOLD_SETTLE;
            walk_up_next = 1'b1;
            high_next    = high_after + 1'b1;
          end else if (second && (moved > 1 || moved < -1)) begin
            // The counts ran far from the new threshold. The offset moves Q,
            // not Gm/C, so the count moves little, and steps from the result
            // towards the target find the new nearest code.
            state_next         = FREQUENCY_SETTLE;
            second_next        = 1'b0;
            step_search_next   = 1'b1;
            refine_step_next   = 2'd0;
            best_distance_next = '1;
          end else if (second && moved != '0) begin
            // The threshold moved with ftrim, so the counts sat at the wrong
            // distance from it. Above it the swing grows past the leg's hold
            // and the count reads fast. Count the result and its neighbours
            // again, OFFSET_BELOW under the new threshold.
            state_next         = FREQUENCY_SETTLE;
            second_next        = 1'b0;
            refine_next        = 1'b1;
            refine_step_next   = 2'd0;
            best_distance_next = '1;
            search_f_next      = (search_f == 6'd0) ? 6'd0 : search_f - 1'b1;
          end else if (second) begin
            state_next = RELEASE;
          end else begin
            state_next     = FREQUENCY_SETTLE;
            search_f_next  = 6'(MIDDLE_CODE);
            first_low_next = low_after;
          end
        end else if (timer < watch_last) begin
          state_next = THRESHOLD_WATCH;
          timer_next = timer + 1'b1;
        end

      FREQUENCY_SETTLE:
        if (timer == 7'(SETTLE_CYCLES - 1)) begin
          state_next = FREQUENCY_RUN;
        end else if (timer < 7'(SETTLE_CYCLES - 1)) begin
          state_next = FREQUENCY_SETTLE;
          timer_next = timer + 1'b1;
        end

      FREQUENCY_RUN:
        if (timer == 7'(RUN_CYCLES - 1)) begin
          state_next = FREQUENCY_READ;
        end else if (timer < 7'(RUN_CYCLES - 1)) begin
          state_next = FREQUENCY_RUN;
          timer_next = timer + 1'b1;
        end

      // Successive approximation keeps the bit on trial while the count is at
      // or below the target. The code nearest the target is kept on the way,
      // and when every bit is dropped code 0 gets a probe of its own. A tie
      // goes to the later probe, which gives code 0 or 63 when every count
      // saturates or stays at zero.
      // The refinement counts three codes upwards and keeps the nearest, a tie
      // again to the later probe, then releases at the threshold it found.
      // The step search goes the same way, one code a count, from the result
      // towards the target until the count reaches or crosses it, for at most
      // STEP_COUNTS counts.
      FREQUENCY_READ:
        if (timer == 7'(READ_CYCLES - 1)) begin
          if ((search_f == 6'(MIDDLE_CODE) && !refine && !step_search) || distance <= best_distance) begin
            best_f_next        = search_f;
            best_distance_next = distance;
          end
          kept = over ? search_f & ~trial : search_f;

          if (refine) begin
            if (refine_step == 2'd2 || search_f == 6'd63) begin
              state_next    = RELEASE;
              search_f_next = best_f_next;
            end else begin
              state_next       = FREQUENCY_SETTLE;
              refine_step_next = refine_step + 1'b1;
              search_f_next    = search_f + 1'b1;
            end
          end else if (step_search) begin
            if (refine_step == 2'd0) step_down_next = over;
            if (distance == '0 || over != step_down_next || refine_step == 2'(STEP_COUNTS - 1)
                || (step_down_next ? search_f == 6'd0 : search_f == 6'd63)) begin
              state_next    = RELEASE;
              search_f_next = best_f_next;
            end else begin
              state_next       = FREQUENCY_SETTLE;
              refine_step_next = refine_step + 1'b1;
              search_f_next    = step_down_next ? search_f - 1'b1 : search_f + 1'b1;
            end
          end else if (trial > 6'd1) begin
            state_next    = FREQUENCY_SETTLE;
            search_f_next = kept | (trial >> 1);
          end else if (search_f != 6'd0 && kept == 6'd0) begin
            state_next    = FREQUENCY_SETTLE;
            search_f_next = 6'd0;
          end else begin
            // The second threshold search starts with a probe at the first
            // threshold, or one below it at the upper edge.
            state_next    = THRESHOLD_SETTLE;
            second_next   = 1'b1;
            search_f_next = best_f_next;
            low_next      = (low < 5'(OFFSET_HIGH)) ? low : low - 1'b1;
            high_next     = (low < 5'(OFFSET_HIGH)) ? low + 1'b1 : low;
          end
        end else if (timer < 7'(READ_CYCLES - 1)) begin
          state_next = FREQUENCY_READ;
          timer_next = timer + 1'b1;
        end

      RELEASE:
        if (timer < 7'(RELEASE_CYCLES - 1)) begin
          state_next = RELEASE;
          timer_next = timer + 1'b1;
        end

      default: ;
    endcase
  end

  // SWING HOLD
  // During a count the leg is on until mlevel is seen, then off for
  // LEG_OFF_CYCLES with the catch flop held clear.
  always_comb begin
    leg_next         = 1'b0;
    level_clear_next = 1'b1;
    leg_timer_next   = '0;
    if (state_next == THRESHOLD_WATCH) begin
      level_clear_next = 1'b0;
    end else if (state_next == FREQUENCY_RUN) begin
      if (state != FREQUENCY_RUN || (master_leg && !seen)) begin
        leg_next         = 1'b1;
        level_clear_next = 1'b0;
      end else if (!master_leg && leg_timer != 3'(LEG_OFF_CYCLES - 1)) begin
        leg_timer_next = leg_timer + 1'b1;
      end else if (!master_leg) begin
        leg_next         = 1'b1;
        level_clear_next = 1'b0;
      end
    end
  end

  // STATE FLOPS
  // abort clears the control flops at once. The next state equals their
  // clear value while idle, so the release of abort near a clock edge is safe.
  always_ff @(posedge clk or posedge abort)
    if (abort) begin
      state       <= IDLE;
      timer       <= '0;
      cal_busy    <= 1'b0;
      master_en   <= 1'b0;
      master_leg  <= 1'b0;
      window      <= 1'b0;
      count_clear <= 1'b1;
      level_clear <= 1'b1;
      leg_timer   <= '0;
    end else begin
      state       <= state_next;
      timer       <= timer_next;
      cal_busy    <= state_next != IDLE;
      master_en   <= state_next == THRESHOLD_WATCH || state_next == FREQUENCY_RUN;
      master_leg  <= leg_next;
      window      <= state_next == FREQUENCY_RUN
                     && timer_next >= 7'(WINDOW_OPEN) && timer_next < 7'(WINDOW_CLOSE);
      count_clear <= !(state_next == FREQUENCY_RUN || state_next == FREQUENCY_READ);
      level_clear <= level_clear_next;
      leg_timer   <= leg_timer_next;
    end

  // Search registers take their start values while idle and need no clear
  always_ff @(posedge clk) begin
    edge_probe    <= edge_probe_next;
    second        <= second_next;
    walk_down     <= walk_down_next;
    walk_up       <= walk_up_next;
    step_search   <= step_search_next;
    step_down     <= step_down_next;
    refine        <= refine_next;
    refine_step   <= refine_step_next;
    first_low     <= first_low_next;
    low           <= low_next;
    high          <= high_next;
    search_f      <= search_f_next;
    best_f        <= best_f_next;
    best_distance <= best_distance_next;
  end

  // RESULT
  // Stored as the release starts, so pd during the release keeps it.
  always_ff @(posedge clk)
    if (state == RELEASE && timer == '0) begin
      result_f <= search_f;
      result_q <= search_q;
    end

  always_ff @(posedge clk or negedge loop_on)
    if (!loop_on)                              calibrated <= 1'b0;
    else if (state == RELEASE && timer == '0) calibrated <= 1'b1;

endmodule


// Saturating counter of one edge stream of a master clock.

module gmc_edge_counter #(
  parameter bit FALLING = 1'b0,
  parameter int WIDTH   = 5
) (
  input  logic             stream,
  input  logic             clear,    // asynchronous, released as the master starts
  input  logic             window,   // from the clock domain
  output logic [WIDTH-1:0] count
);

  logic [1:0] window_sync;

  if (FALLING) begin : falling
    always_ff @(negedge stream or posedge clear)
      if (clear) begin
        window_sync <= '0;
        count       <= '0;
      end else begin
        window_sync <= {window_sync[0], window};
        if (window_sync[1] && count != '1) count <= count + 1'b1;
      end
  end else begin : rising
    always_ff @(posedge stream or posedge clear)
      if (clear) begin
        window_sync <= '0;
        count       <= '0;
      end else begin
        window_sync <= {window_sync[0], window};
        if (window_sync[1] && count != '1) count <= count + 1'b1;
      end
  end

endmodule
