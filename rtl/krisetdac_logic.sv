// Control logic of the krisetdac setpoint DAC.
//
// The applied code (level) follows the target on code, at the next clock edge
// with ramp at 0 or one code every 2^(k-1) edges with ramp at k, and ramping is
// high until it gets there. The level is decoded into one steering enable per
// source: the four MSBs become a 15-source thermometer code and the four LSBs
// drive the binary sources. With test_en high every enable is low, the level is
// cleared, and the test sequencer raises one tst at a time, s0 to s18, then tref
// for the reference step. Every output comes from a flip-flop.

`timescale 1ns / 1ps

module krisetdac_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  code,
    input  logic        test_en,
    input  logic        test_step,
    input  logic [2:0]  ramp,
    output logic [18:0] en,
    output logic [18:0] tst,
    output logic        tref,
    output logic        ramping
);

  localparam int SOURCES = 19;
  localparam logic [4:0] REFERENCE_STEP = 5'd19;

  // reset synchroniser
  logic [1:0] reset_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  wire run_n = reset_sync[1];

  // tester pin synchronisers
  // These are cleared by rst_n itself rather than run_n, so that a test_en held
  // high through the reset is already synchronised when the outputs leave it.
  logic [1:0] enable_sync;
  logic [1:0] step_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable_sync <= 2'b00;
      step_sync   <= 2'b00;
    end else begin
      enable_sync <= {enable_sync[0], test_en};
      step_sync   <= {step_sync[0], test_step};
    end
  end

  wire testing = enable_sync[1];
  wire stepped = step_sync[1];

  // step index
  // The previous step level resets high, so that a test_step already high when
  // the reset is released is not taken for a rising edge. Steps beyond the
  // reference step leave the index there.
  logic       stepped_before;
  logic [4:0] index;

  wire step_rise = stepped && !stepped_before;

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      stepped_before <= 1'b1;
      index          <= '0;
    end else begin
      stepped_before <= stepped;
      if (!testing)                                   index <= '0;
      else if (step_rise && index != REFERENCE_STEP)  index <= index + 5'd1;
    end
  end

  // ramp timing
  // The wait counts the edges left before the next step may be taken. It is
  // loaded from ramp when a step is taken, so a new rate applies from the
  // step after the one in progress, and it rests at zero so that a new target
  // moves the level at the very next edge.
  logic [7:0] level;
  logic [5:0] wait_edges;

  wire       due             = wait_edges == '0;
  wire [5:0] wait_after_step = ramp == 3'd0 ? 6'd0 : 6'((7'd1 << (ramp - 3'd1)) - 7'd1);

  logic [7:0] next_level;

  always_comb begin
    if (testing)             next_level = '0;
    else if (!due)           next_level = level;
    else if (ramp == 3'd0)   next_level = code;
    else if (code > level)   next_level = level + 8'd1;
    else if (code < level)   next_level = level - 8'd1;
    else                     next_level = level;
  end

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      level      <= '0;
      wait_edges <= '0;
    end else begin
      level <= next_level;
      if (testing)              wait_edges <= '0;
      else if (!due)            wait_edges <= wait_edges - 6'd1;
      else if (code != level)   wait_edges <= wait_after_step;
    end
  end

  // source enables and ramping
  function automatic logic [14:0] thermometer(input logic [3:0] msbs);
    logic [14:0] result;
    for (int k = 0; k < 15; k++) result[k] = (msbs > k);
    return result;
  endfunction

  wire [18:0] decoded = {next_level[0], next_level[1], next_level[2], next_level[3], thermometer(next_level[7:4])};

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      en      <= '0;
      ramping <= 1'b0;
    end else begin
      en      <= testing ? '0 : decoded;
      ramping <= next_level != code;
    end
  end

  // test outputs
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      tst  <= '0;
      tref <= 1'b0;
    end else begin
      tst  <= (testing && index < SOURCES) ? 19'(1) << index : '0;
      tref <= testing && index == REFERENCE_STEP;
    end
  end

endmodule
