// Control logic of the krisetdac setpoint DAC.
//
// In normal mode the code is registered on clk and decoded into one steering
// enable per source: the four MSBs become a 15-source thermometer code and the
// four LSBs drive the binary sources directly. With test_en high every enable
// is low and the test sequencer raises one tst at a time, s0 to s18, then tref
// for the reference step, moving on once for each rising edge of test_step.
// Every output comes from a flip-flop, and while the reset is held every
// source is steered to the dump.

`timescale 1ns / 1ps

module krisetdac_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  code,
    input  logic        test_en,
    input  logic        test_step,
    output logic [18:0] en,
    output logic [18:0] tst,
    output logic        tref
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

  // source enables
  function automatic logic [14:0] thermometer(input logic [3:0] msbs);
    logic [14:0] result;
    for (int k = 0; k < 15; k++) result[k] = (msbs > k);
    return result;
  endfunction

  wire [18:0] decoded = {code[0], code[1], code[2], code[3], thermometer(code[7:4])};

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) en <= '0;
    else        en <= testing ? '0 : decoded;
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
