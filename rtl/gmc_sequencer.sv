// Wake-up sequencer that brings the filter out of power-down in a fixed order.

module gmc_sequencer (
  input  logic clk,
  input  logic pd,       // asynchronous, high in power-down
  output logic bias_en,
  output logic ldo_en,
  output logic clamp,
  output logic ready
);

  // Last count of each step, one less than its length in cycles
  localparam logic [5:0] BIAS_LAST      = 6'd15;
  localparam logic [5:0] REGULATOR_LAST = 6'd47;
  localparam logic [5:0] CLAMP_LAST     = 6'd11;

  // Steps form a thermometer code with one more bit set at each step
  localparam logic [3:0] STEP_OFF       = 4'b0000;
  localparam logic [3:0] STEP_BIAS      = 4'b0001;
  localparam logic [3:0] STEP_REGULATOR = 4'b0011;
  localparam logic [3:0] STEP_CLAMP     = 4'b0111;
  localparam logic [3:0] STEP_READY     = 4'b1111;

  logic [1:0] release_sync;
  logic       released;
  logic [3:0] step, step_next;
  logic [5:0] count, count_next;

  // RELEASE SYNCHRONISER
  // The second flop holds once set and only pd clears it. A random start in
  // 10 would otherwise run one step and then drop back to power-down.
  always_ff @(posedge clk or posedge pd)
    if (pd) release_sync <= 2'b00;
    else    release_sync <= {release_sync[1] | release_sync[0], 1'b1};

  assign released = release_sync[1];

  // NEXT STEP
  // Every unlisted step or count value falls back to STEP_OFF. The next state
  // equals the reset value while released is low, which keeps the state flops
  // safe when pd is removed close to a clock edge.
  always_comb begin
    step_next  = STEP_OFF;
    count_next = '0;

    if (released) begin
      case (step)
        STEP_OFF:
          if (count == '0) step_next = STEP_BIAS;

        STEP_BIAS:
          if (count == BIAS_LAST) begin
            step_next = STEP_REGULATOR;
          end else if (count < BIAS_LAST) begin
            step_next  = STEP_BIAS;
            count_next = count + 1'b1;
          end

        STEP_REGULATOR:
          if (count == REGULATOR_LAST) begin
            step_next = STEP_CLAMP;
          end else if (count < REGULATOR_LAST) begin
            step_next  = STEP_REGULATOR;
            count_next = count + 1'b1;
          end

        STEP_CLAMP:
          if (count == CLAMP_LAST) begin
            step_next = STEP_READY;
          end else if (count < CLAMP_LAST) begin
            step_next  = STEP_CLAMP;
            count_next = count + 1'b1;
          end

        STEP_READY:
          if (count == '0) step_next = STEP_READY;

        default: ;
      endcase
    end
  end

  // STATE
  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      step  <= STEP_OFF;
      count <= '0;
    end else begin
      step  <= step_next;
      count <= count_next;
    end

  // OUTPUT DECODE
  // Each output is the AND of the step flops up to its own bit, which gives a
  // legal output set from any flop state. Along the sequence one flop rises at
  // a time and power-down only clears flops, and neither can glitch an AND.
  assign bias_en = step[0];
  assign ldo_en  = &step[1:0];
  assign clamp   = ~&step[2:0];
  assign ready   = &step[3:0];

endmodule
