// Reset test of krisetdac_logic: no output bit may be unknown or floating once the reset is asserted.

`timescale 1ns / 1ps

module logic_reset_tb;

  localparam real PERIOD_NS = 50.0;

  logic        clk = 1'b0;
  logic        clock_on = 1'b0;
  logic        rst_n = 1'bx;
  logic [7:0]  code = 8'bx;
  logic        test_en = 1'bx;
  logic        test_step = 1'bx;
  logic [2:0]  ramp = 3'bx;
  logic [18:0] en, tst;
  logic        tref, ramping;

  int unknowns = 0;
  int reported = 0;

  krisetdac_logic dut (
      .clk(clk), .rst_n(rst_n), .code(code), .test_en(test_en), .test_step(test_step), .ramp(ramp),
      .en(en), .tst(tst), .tref(tref), .ramping(ramping)
  );

  always #(PERIOD_NS / 2) if (clock_on) clk = ~clk;

  initial begin
    #1ms;
    $display("logic_reset_tb: timed out");
    $fatal(1);
  end

  // every output bit, one at a time
  task automatic check(input string when);
    logic [39:0] outputs = {ramping, tref, tst, en};
    for (int k = 0; k < 40; k++)
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
        unknowns++;
        if (reported < 20) begin
          reported++;
          $display("%0.3f ns: output bit %0d is %b %s", $realtime, k, outputs[k], when);
        end
      end
  endtask

  task automatic check_clocks(input int count, input string when);
    repeat (count) @(negedge clk) check(when);
  endtask

  initial begin
    // power-up with the clock stopped and every input unknown
    #1 rst_n = 1'b0;
    #4 check("after the reset, clock stopped");

    // clock running, inputs still unknown
    clock_on = 1'b1;
    check_clocks(6, "in reset, inputs unknown");

    // release straight into test mode, known inputs set just before it
    @(negedge clk);
    code = 8'd37;
    test_en = 1'b1;
    test_step = 1'b0;
    #7 rst_n = 1'b1;
    check_clocks(10, "after the release in test mode");
    repeat (3) begin
      test_step = 1'b1;
      check_clocks(3, "stepping");
      test_step = 1'b0;
      check_clocks(3, "stepping");
    end

    // ramp was unknown through test mode, which holds the level and its wait at 0
    // test_step left unknown in normal mode never reaches the outputs
    ramp = 3'd1;
    test_en = 1'b0;
    check_clocks(4, "in normal mode");
    test_step = 1'bx;
    check_clocks(10, "in normal mode, test_step unknown");

    // a reset with the inputs going unknown, released into normal mode
    #11 rst_n = 1'b0;
    code = 8'bx;
    test_en = 1'bx;
    ramp = 3'bx;
    #1 check("just after the reset in normal mode");
    check_clocks(6, "in reset, inputs unknown");
    @(negedge clk);
    code = 8'd200;
    test_en = 1'b0;
    test_step = 1'b0;
    ramp = 3'd7;
    #13 rst_n = 1'b1;
    check_clocks(10, "after the release in normal mode");

    // the climb from code 0 with ramp moved mid-ramp
    ramp = 3'd1;
    check_clocks(300, "climbing after the release");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
