// Self-checking testbench of krisetdac_logic against its reference model.

`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD_NS = 50.0;
  localparam longint HALF_PERIOD_PS = 25000;
  localparam int REFERENCE = 19;
  localparam int NORMAL = -1;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [7:0]  code = 8'd0;
  logic        test_en = 1'b0;
  logic        test_step = 1'b0;
  logic [2:0]  ramp = 3'd0;
  logic [18:0] en, tst, model_en, model_tst;
  logic        tref, model_tref, ramping, model_ramping;

  int failures = 0;
  int reported = 0;
  int seed = 11;

  krisetdac_logic dut (
      .clk(clk), .rst_n(rst_n), .code(code), .test_en(test_en), .test_step(test_step), .ramp(ramp),
      .en(en), .tst(tst), .tref(tref), .ramping(ramping)
  );

  krisetdac_logic_model model (
      .clk(clk), .rst_n(rst_n), .code(code), .test_en(test_en), .test_step(test_step), .ramp(ramp),
      .en(model_en), .tst(model_tst), .tref(model_tref), .ramping(model_ramping)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  initial begin
    #20ms;
    $display("logic_tb: timed out");
    $fatal(1);
  end

  // failures
  task automatic fail(input string what);
    failures++;
    if (reported < 20) begin
      reported++;
      $display("%0.3f ns: %s (en %b tst %b tref %b ramping %b)", $realtime, what, en, tst, tref, ramping);
    end
  endtask

  function automatic int ones(input logic [19:0] bits);
    int count = 0;
    for (int k = 0; k < 20; k++) count += (bits[k] === 1'b1);
    return count;
  endfunction

  function automatic int units(input int source);
    return source < 15 ? 16 : 8 >> (source - 15);
  endfunction

  // the code on the load, from the enables
  function automatic int applied();
    int total = 0;
    for (int k = 0; k < 19; k++) total += (en[k] === 1'b1) ? units(k) : 0;
    return total;
  endfunction

  // every cycle: the model, one test output at most with every source off the load,
  // and no move of more than one code with ramp set
  // A drop to no code at all is left to the model, because test mode and reset make it.
  logic [2:0] ramp_at_edge = 3'd0;
  int         applied_before = 0;

  always @(posedge clk) ramp_at_edge <= ramp;

  always @(negedge clk) begin : every_cycle
    int now;
    now = applied();
    if (en !== model_en || tst !== model_tst || tref !== model_tref || ramping !== model_ramping)
      fail($sformatf("differs from the model (en %b tst %b tref %b ramping %b)", model_en, model_tst, model_tref,
                     model_ramping));
    if ((|tst || tref) && (en !== '0 || ones({tref, tst}) != 1))
      fail("test output not alone");
    if (ramp_at_edge != 3'd0 && now != 0 && (now > applied_before + 1 || now < applied_before - 1))
      fail($sformatf("moved from code %0d to %0d with ramp at %0d", applied_before, now, ramp_at_edge));
    applied_before = now;
  end

  // explicit checks
  // A code is checked by the units it puts on the load and by the thermometer
  // having no gap, which between them fix every enable.
  task automatic check_code(input logic [7:0] value);
    int total = 0;
    for (int k = 0; k < 19; k++) total += (en[k] === 1'b1) ? units(k) : 0;
    if (total != value) fail($sformatf("code %0d puts %0d units on the load", value, total));
    for (int k = 1; k < 15; k++)
      if (en[k] === 1'b1 && en[k - 1] !== 1'b1) fail($sformatf("code %0d: thermometer gap", value));
    if (^en === 1'bx) fail($sformatf("code %0d: unknown enable", value));
    if (tst !== '0 || tref !== 1'b0) fail($sformatf("code %0d: test output in normal mode", value));
    if (ramping !== 1'b0) fail($sformatf("code %0d: ramping with the code applied", value));
  endtask

  task automatic expect_step(input int step);
    if (step == NORMAL) begin
      if (tst !== '0 || tref !== 1'b0) fail("test output after test mode");
      check_code(code);
    end else if (step == REFERENCE) begin
      if (tref !== 1'b1 || tst !== '0 || en !== '0) fail("expected the reference step");
    end else begin
      if (tst[step] !== 1'b1 || ones({tref, tst}) != 1 || en !== '0)
        fail($sformatf("expected source %0d at the test pin", step));
    end
  endtask

  task automatic expect_dump(input string when);
    if (en !== '0 || tst !== '0 || tref !== 1'b0) fail($sformatf("not at the dump %s", when));
  endtask

  // ramps
  // Follows the applied code until it reaches the target or the edges run out,
  // checking each move: one code toward the target, the spacing of its ramp
  // setting after the first move, and ramping high until the last.
  task automatic follow(input logic [7:0] target, input int setting, input int edges, input string what);
    int spacing = 1 << (setting - 1);
    int last = applied();
    int since = 0;
    int moves = 0;
    for (int edge_count = 0; edge_count < edges && last != target; edge_count++) begin
      @(negedge clk);
      since++;
      if (applied() != last) begin
        if (applied() != last + (target > last ? 1 : -1))
          fail($sformatf("%s: moved from %0d to %0d toward %0d", what, last, applied(), target));
        if (moves > 0 && since != spacing)
          fail($sformatf("%s: moved after %0d edges, not %0d", what, since, spacing));
        last = applied();
        since = 0;
        moves++;
      end
      if (ramping !== (last != target)) fail($sformatf("%s: ramping %b at code %0d", what, ramping, last));
    end
  endtask

  task automatic ramp_to(input logic [7:0] target, input int setting, input string what);
    int distance = applied() > target ? applied() - target : target - applied();
    @(negedge clk) begin
      ramp = setting;
      code = target;
    end
    follow(target, setting, (distance + 1) << (setting - 1), what);
    if (applied() != target) fail($sformatf("%s: at code %0d, not %0d", what, applied(), target));
  endtask

  // sets a code with ramp at 0 and waits out any wait left by an earlier ramp
  task automatic jump_to(input logic [7:0] target);
    @(negedge clk) begin
      ramp = 3'd0;
      code = target;
    end
    clocks(70);
    check_code(target);
  endtask

  // stimulus
  task automatic clocks(input int count);
    repeat (count) @(negedge clk);
  endtask

  // Waits between min_ns and min_ns + span_ns, and steps off a clock edge by a
  // picosecond so that the pins never change on the edge that samples them.
  task automatic wait_async(input int min_ns, input int span_ns);
    longint now_ps = longint'($realtime * 1000.0);
    longint delay_ps = longint'(min_ns) * 1000 + ($unsigned($random(seed)) % (span_ns * 1000));
    if ((now_ps + delay_ps) % HALF_PERIOD_PS == 0) delay_ps++;
    #(delay_ps / 1000.0);
  endtask

  task automatic pulse_step_clocks(input int high_clocks);
    @(negedge clk) test_step = 1'b1;
    clocks(high_clocks);
    test_step = 1'b0;
    clocks(4);
  endtask

  task automatic pulse_step_async();
    wait_async(100, 300);
    test_step = 1'b1;
    wait_async(100, 300);
    test_step = 1'b0;
    clocks(4);
  endtask

  task automatic enter_test();
    @(negedge clk) test_en = 1'b1;
    clocks(4);
    expect_step(0);
  endtask

  task automatic leave_test();
    @(negedge clk) test_en = 1'b0;
    clocks(4);
    expect_step(NORMAL);
  endtask

  task automatic random_codes(input int count);
    repeat (count) @(negedge clk) code = $random(seed);
  endtask

  initial begin
    // power-up reset
    #1 rst_n = 1'b0;
    #6 expect_dump("in reset");
    clocks(3);
    expect_dump("in reset");
    #13 rst_n = 1'b1;
    clocks(2);
    expect_dump("before the reset synchroniser lets go");

    // every code on consecutive clocks
    for (int value = 0; value < 256; value++) begin
      code = value;
      @(negedge clk) check_code(value);
    end
    for (int value = 255; value >= 0; value -= 7) begin
      code = value;
      @(negedge clk) check_code(value);
    end
    random_codes(200);

    // reset asserted mid-sequence, released off the clock
    fork
      random_codes(20);
      begin
        wait_async(200, 100);
        rst_n = 1'b0;
        #1 expect_dump("just after the reset");
        wait_async(200, 50);
        expect_dump("in reset with the code moving");
        rst_n = 1'b1;
      end
    join
    @(negedge clk) code = 8'd200;
    clocks(4);
    check_code(200);

    // the walk with one-clock steps, then more steps at the reference step
    enter_test();
    for (int step = 1; step <= REFERENCE + 3; step++) begin
      pulse_step_clocks(1);
      expect_step(step < REFERENCE ? step : REFERENCE);
    end
    leave_test();

    // long steps, each advancing once
    enter_test();
    for (int step = 1; step <= 8; step++) begin
      pulse_step_clocks(2 + 9 * step);
      expect_step(step);
    end

    // test_en dropped mid-sequence, off the clock, with the code held
    code = 8'd93;
    wait_async(0, 50);
    test_en = 1'b0;
    clocks(4);
    expect_step(NORMAL);

    // steps while test_en is low are ignored
    pulse_step_clocks(1);
    pulse_step_clocks(6);
    expect_step(NORMAL);
    enter_test();

    // steps off the clock, three walks that end at the reference step
    for (int walk = 0; walk < 3; walk++) begin
      for (int step = 1; step <= REFERENCE + 2; step++) begin
        pulse_step_async();
        expect_step(step < REFERENCE ? step : REFERENCE);
      end
      wait_async(0, 50);
      test_en = 1'b0;
      clocks(4);
      expect_step(NORMAL);
      random_codes(5);
      wait_async(0, 50);
      test_en = 1'b1;
      clocks(4);
      expect_step(0);
    end

    // reset in test mode, with test_step held high through it
    for (int step = 1; step <= 5; step++) pulse_step_async();
    expect_step(5);
    @(negedge clk) test_step = 1'b1;
    wait_async(10, 20);
    rst_n = 1'b0;
    #1 expect_dump("just after the reset in test mode");
    clocks(3);
    wait_async(0, 50);
    rst_n = 1'b1;
    clocks(5);
    expect_step(0);
    test_step = 1'b0;
    pulse_step_clocks(1);
    expect_step(1);

    // test_en dropped at the reference step, and a walk after it
    for (int step = 2; step <= REFERENCE; step++) pulse_step_async();
    expect_step(REFERENCE);
    leave_test();
    enter_test();
    pulse_step_async();
    expect_step(1);
    leave_test();
    random_codes(20);

    // every ramp setting, up and down across the major carry
    jump_to(8'd116);
    for (int setting = 1; setting <= 7; setting++) begin
      ramp_to(8'd140 - 8'(setting), setting, $sformatf("ramp %0d up", setting));
      ramp_to(8'd116 + 8'(setting), setting, $sformatf("ramp %0d down", setting));
    end

    // full scale and back at the fastest setting
    jump_to(8'd0);
    ramp_to(8'd255, 1, "full scale up");
    ramp_to(8'd0, 1, "full scale down");

    // a target that turns the ramp around, then one at the level reached
    jump_to(8'd40);
    @(negedge clk) begin
      ramp = 3'd3;
      code = 8'd200;
    end
    clocks(41);
    code = 8'd10;
    follow(8'd10, 3, 60 * 4, "turned around");
    @(negedge clk) code = 8'd120;
    clocks(22);
    code = 8'(applied());
    clocks(6);
    if (ramping !== 1'b0) fail("still ramping with the target at the level reached");
    check_code(code);

    // a new rate mid-ramp, from the step after the one in progress
    jump_to(8'd60);
    @(negedge clk) begin
      ramp = 3'd5;
      code = 8'd180;
    end
    clocks(50);
    ramp = 3'd1;
    clocks(20);
    wait_async(0, 50);
    ramp = 3'd6;
    clocks(100);
    @(negedge clk) ramp = 3'd2;
    follow(8'd180, 2, 500, "after ramp 6 to 2");
    if (applied() != 180) fail("the ramp from 60 to 180 did not end");

    // ramp set to 0 mid-ramp jumps to the target at the next step
    @(negedge clk) begin
      ramp = 3'd4;
      code = 8'd20;
    end
    clocks(30);
    ramp = 3'd0;
    clocks(9);
    check_code(20);

    // test mode mid-ramp, then a soft-start from code 0
    @(negedge clk) begin
      ramp = 3'd4;
      code = 8'd220;
    end
    clocks(120);
    wait_async(0, 50);
    test_en = 1'b1;
    clocks(4);
    expect_step(0);
    pulse_step_async();
    expect_step(1);
    wait_async(0, 50);
    test_en = 1'b0;
    clocks(3);
    if (applied() > 1 || ramping !== 1'b1) fail($sformatf("left test mode at code %0d", applied()));
    follow(8'd220, 4, 222 * 8, "after test mode");
    if (applied() != 220) fail("the ramp after test mode did not end");

    // reset mid-ramp, then a soft-start from code 0
    @(negedge clk) begin
      ramp = 3'd2;
      code = 8'd40;
    end
    clocks(100);
    wait_async(0, 50);
    rst_n = 1'b0;
    #1 expect_dump("just after the reset mid-ramp");
    wait_async(100, 100);
    code = 8'd250;
    rst_n = 1'b1;
    clocks(4);
    if (applied() > 1 || ramping !== 1'b1) fail($sformatf("left the reset at code %0d", applied()));
    follow(8'd250, 2, 252 * 2, "after the reset");
    if (applied() != 250) fail("the ramp after the reset did not end");

    // random targets and settings, some of them mid-ramp
    for (int change = 0; change < 300; change++) begin
      @(negedge clk) begin
        code = $random(seed);
        if ($unsigned($random(seed)) % 3 == 0) ramp = $random(seed);
      end
      clocks($unsigned($random(seed)) % 60);
    end
    jump_to(8'd77);

    clocks(2);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
