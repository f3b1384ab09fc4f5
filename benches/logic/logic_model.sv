// Reference model of krisetdac_logic, clock by clock, for the logic testbench.

`timescale 1ns / 1ps

module krisetdac_logic_model (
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

  localparam int REFERENCE = 19;
  localparam int LONG_AGO = 1000;

  // pins as the core sees them, two edges late
  logic enable_seen[2];
  logic step_seen[2];

  int   edges;
  int   step;
  logic step_was_high;

  // applied code, the edges since it last moved and the spacing chosen then
  int level;
  int since;
  int spacing;

  function automatic logic [18:0] enables(input logic [7:0] value);
    logic [18:0] result = '0;
    for (int k = 0; k < value / 16; k++) result[k] = 1'b1;
    // binary sources of 8, 4, 2 and 1 units
    for (int k = 15; k < 19; k++) result[k] = ((value % 16) & (1 << (18 - k))) != 0;
    return result;
  endfunction

  always @(posedge clk or negedge rst_n) begin : behaviour
    logic testing, stepping;
    if (!rst_n) begin
      enable_seen   = '{1'b0, 1'b0};
      step_seen     = '{1'b0, 1'b0};
      edges         = 0;
      step          = 0;
      step_was_high = 1'b1;
      level         = 0;
      since         = LONG_AGO;
      spacing       = 1;
      en            = '0;
      tst           = '0;
      tref          = 1'b0;
      ramping       = 1'b0;
    end else begin
      testing  = enable_seen[1];
      stepping = step_seen[1];

      // The outputs and the step move only from the third edge after release,
      // once the reset synchroniser has let go.
      if (edges >= 2) begin
        // The level moves once the spacing chosen at its last move has passed,
        // by one code, or all the way with ramp at 0.
        if (since < LONG_AGO) since = since + 1;
        if (testing) begin
          level = 0;
          since = LONG_AGO;
        end else if (since >= spacing && level != code) begin
          if (ramp == 0)         level = code;
          else if (code > level) level = level + 1;
          else                   level = level - 1;
          since   = 0;
          spacing = ramp == 0 ? 1 : 2 ** (ramp - 1);
        end
        ramping = level != code;

        if (testing) begin
          en   = '0;
          tst  = '0;
          tref = 1'b0;
          if (step == REFERENCE) tref = 1'b1;
          else                   tst[step] = 1'b1;
        end else begin
          en   = enables(level);
          tst  = '0;
          tref = 1'b0;
        end

        if (!testing)                                         step = 0;
        else if (stepping && !step_was_high && step < REFERENCE) step = step + 1;
        step_was_high = stepping;
      end

      enable_seen[1] = enable_seen[0];
      enable_seen[0] = test_en;
      step_seen[1]   = step_seen[0];
      step_seen[0]   = test_step;
      if (edges < 2) edges = edges + 1;
    end
  end

endmodule
