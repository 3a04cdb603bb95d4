// zq_cal against a behavioural replica and comparator
`timescale 1ns/1ps
module zq_cal_tb;

  localparam int STEP_CYCLES = 8;
  localparam int TIMEOUT_STEPS = 200;
  localparam real VDD = 1.8;
  localparam real VREF = 0.9;

  // leg conductance against code, crossing 200 ohm near 30.3 on the pull-up
  localparam real UP_BASE = 1.0 / 300.0;
  localparam real UP_UNIT = (1.0 / 200.0 - 1.0 / 300.0) / 30.3;
  localparam real DOWN_BASE = 1.0 / 330.0;
  localparam real DOWN_UNIT = (1.0 / 200.0 - 1.0 / 330.0) / 27.3;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic busy, done, timeout;
  logic [5:0] pcode, ncode, zp, zn;
  logic zq_en, zq_sel, zq_swap, zq_clk;
  logic zq_q = 1'b0;
  logic zq_qb = 1'b1;

  zq_cal #(.STEP_CYCLES(STEP_CYCLES), .TIMEOUT_STEPS(TIMEOUT_STEPS)) dut (.*);

  always #5 clk = !clk;

  // comparator settings of the case
  real offset = 0.0;
  bit resistor = 1'b1;
  bit decides = 1'b1;
  int clocks = 0;

  function automatic real pull_up_ohm(input logic [5:0] code);
    return 1.0 / (UP_BASE + UP_UNIT * code);
  endfunction

  function automatic real pull_down_ohm(input logic [5:0] code);
    return 1.0 / (DOWN_BASE + DOWN_UNIT * code);
  endfunction

  // slicer: q high when inp exceeds inn by more than its offset
  always @(posedge zq_clk) begin
    real node, inp, inn;
    clocks++;
    if (!zq_en) node = 0.0;
    else if (zq_sel) node = VDD * pull_down_ohm(zn) / (pull_up_ohm(zp) + pull_down_ohm(zn));
    else if (!resistor) node = VDD;
    else node = VDD * 200.0 / (200.0 + pull_up_ohm(zp));
    inp = zq_swap ? VREF : node;
    inn = zq_swap ? node : VREF;
    #0.3;
    if (decides) begin
      zq_q = inp - inn > offset;
      zq_qb = !(inp - inn > offset);
    end else begin
      zq_q = 1'b0;
      zq_qb = 1'b0;
    end
  end

  // The crossings of the model, in codes. With no offset both searches of a side cross
  // between the same two codes, and the tie goes to the stronger pull-up and the weaker
  // pull-down. With an offset either code around the crossing is right.
  real up_cross = (1.0 / 200.0 - UP_BASE) / UP_UNIT;
  real down_cross = 0.0;

  function automatic int below(input real crossing);
    return int'($floor(crossing));
  endfunction

  function automatic bit around(input logic [5:0] code, input real crossing);
    return int'(code) == below(crossing) || int'(code) == below(crossing) + 1;
  endfunction

  int failures = 0;

  task automatic check(input string name, input bit ok);
    if (!ok) begin
      failures++;
      $display("zq_cal_tb: FAIL %s", name);
    end
  endtask

  // one calibration, bounded by the time-out plus a margin
  task automatic calibrate(input string name, input bit expect_done, input bit exact = 1'b0);
    int cycles;
    cycles = 0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    while (!done && !timeout && cycles < (TIMEOUT_STEPS + 10) * STEP_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    down_cross = (1.0 / pull_up_ohm(pcode) - DOWN_BASE) / DOWN_UNIT;
    $display("zq_cal_tb: %s: done %0d timeout %0d pcode %0d ncode %0d (pull-down crossing %.2f) after %0d cycles",
             name, done, timeout, pcode, ncode, down_cross, cycles);
    check({name, ": ends"}, done || timeout);
    check({name, ": not busy"}, !busy);
    check({name, ": replica off"}, !zq_en && !zq_sel && !zq_clk);
    if (expect_done) begin
      check({name, ": done"}, done && !timeout);
      check({name, ": pull-up code around its crossing"}, around(pcode, up_cross));
      check({name, ": pull-down code around its crossing"}, around(ncode, down_cross));
      if (exact) begin
        check({name, ": pull-up tie to the stronger code"}, int'(pcode) == below(up_cross) + 1);
        check({name, ": pull-down tie to the weaker code"}, int'(ncode) == below(down_cross));
      end
    end else begin
      check({name, ": timeout"}, timeout && !done);
      check({name, ": codes at reset"}, pcode == 6'd32 && ncode == 6'd32);
    end
  endtask

  initial begin
    $display("zq_cal_tb: pull-up crossing at code %.2f", up_cross);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    check("reset codes", pcode == 6'd32 && ncode == 6'd32 && !busy && !done && !timeout);

    offset = 0.0;
    calibrate("normal", 1'b1, 1'b1);
    offset = 0.036;
    calibrate("offset +36 mV", 1'b1);
    offset = -0.036;
    calibrate("offset -36 mV", 1'b1);

    // missing resistor: the pull-up code runs down to 0
    offset = 0.0;
    resistor = 1'b0;
    calibrate("missing resistor", 1'b0);
    resistor = 1'b1;

    // no decision: q and qb stay equal, the step repeats until the time-out
    clocks = 0;
    decides = 1'b0;
    calibrate("no decision", 1'b0);
    check("no decision: steps until the time-out", clocks == 4 * TIMEOUT_STEPS);
    decides = 1'b1;

    calibrate("after a time-out", 1'b1, 1'b1);

    if (failures == 0) $display("zq_cal_tb: PASS");
    else $fatal(1, "zq_cal_tb: %0d failures", failures);
    $finish;
  end

endmodule
