// rel_cal against a ring model of set period. With +period_ps=N it runs one calibration and
// prints the count and code (the loop bench uses this); without it, it runs the self-test.
`timescale 1ns/1fs
module rel_cal_tb;

  parameter int WINDOW = 64;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic busy, done, relring_en;
  logic relring = 1'b0;
  logic [7:0] count;
  logic [2:0] code;

  rel_cal #(.WINDOW_CYCLES(WINDOW)) dut (.*);

  // a long window, for the count's saturation
  logic start_long = 1'b0;
  logic busy_long, done_long, relring_en_long;
  logic [7:0] count_long;
  logic [2:0] code_long;
  rel_cal #(.WINDOW_CYCLES(1024)) dut_long (
    .clk, .rst_n, .start(start_long), .busy(busy_long), .done(done_long),
    .relring_en(relring_en_long), .relring, .count(count_long), .code(code_long)
  );
  logic ring_en;
  assign ring_en = relring_en || relring_en_long;

  always #5 clk = !clk;

  // ring model: square wave of the given period while enabled, starting after a short delay
  // and at a phase that does not line up with wclk
  real period_ns = 40.0;
  real start_delay_ns = 3.3;
  logic ring_stuck = 1'b0;
  initial begin
    forever begin
      wait (ring_en);
      #(start_delay_ns);
      while (ring_en) begin
        if (!ring_stuck) relring = !relring;
        #(period_ns / 2.0);
      end
    end
  end

  int failures = 0;
  int cases = 0;

  task automatic calibrate(output logic [7:0] edges, output logic [2:0] picked);
    @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    @(posedge clk);
    if (!busy || done || !relring_en) begin
      $display("FAIL: busy %0b done %0b relring_en %0b after start", busy, done, relring_en);
      failures++;
    end
    wait (done);
    @(posedge clk);
    if (busy || relring_en) begin
      $display("FAIL: busy %0b relring_en %0b after done", busy, relring_en);
      failures++;
    end
    edges = count;
    picked = code;
  endtask

  task automatic check(input real period, input int want_count, input int want_code);
    logic [7:0] edges;
    logic [2:0] picked;
    period_ns = period;
    calibrate(edges, picked);
    cases++;
    if (int'(edges) != want_count || int'(picked) != want_code) begin
      $display("FAIL: period %0.3f ns: count %0d code %0d, expected %0d and %0d", period,
               edges, picked, want_count, want_code);
      failures++;
    end else begin
      $display("ok: period %0.3f ns: count %0d code %0d", period, edges, picked);
    end
  endtask

  real period_ps;
  real long_period [2] = '{80.0, 25.6};
  logic [7:0] long_count [2] = '{8'd128, 8'd255};
  logic [2:0] long_code [2] = '{3'd0, 3'd6};
  logic [7:0] edges;
  logic [2:0] picked;

  initial begin
    #23 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    if (busy || done || relring_en || code != 3'd1) begin
      $display("FAIL: state after reset");
      failures++;
    end

    if ($value$plusargs("period_ps=%f", period_ps)) begin
      period_ns = period_ps / 1000.0;
      calibrate(edges, picked);
      $display("relring_count = %0d", edges);
      $display("release_code = %0d", picked);
      $display("failures = %0d", failures);
      $finish;
    end

    // The window is 640 ns, so periods that divide it give exact counts. The expected codes
    // come from the table's breakpoints written out as counts of a 640 ns window: code k + 1
    // from 13, 18, 21, 23, 24, 25 and 26 edges (periods 47.7, 35.0, 30.9, 27.9, 26.4, 25.8 and
    // 25.0 ns).
    check(80.000000, 8, 0);
    check(53.333333, 12, 0);
    check(49.230769, 13, 1);
    check(37.647059, 17, 1);
    check(35.555556, 18, 2);
    check(32.000000, 20, 2);
    check(30.476190, 21, 3);
    check(29.090909, 22, 3);
    check(27.826087, 23, 4);
    check(26.666667, 24, 5);
    check(25.600000, 25, 6);
    check(24.615385, 26, 7);
    check(20.000000, 32, 7);
    // the same neighbours of two breakpoints, in the other order
    check(35.555556, 18, 2);
    check(37.647059, 17, 1);

    // a stopped ring gives no edges and the slowest code
    ring_stuck = 1'b1;
    check(40.0, 0, 0);
    ring_stuck = 1'b0;

    // a start during a run begins a new window
    period_ns = 40.0;
    @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    repeat (30) @(posedge clk);
    period_ns = 64.0;
    calibrate(edges, picked);
    cases++;
    if (edges != 8'd10 || picked != 3'd0) begin
      $display("FAIL: restart: count %0d code %0d", edges, picked);
      failures++;
    end

    // 1024 cycles: 128 edges at 80 ns, and 400 at 25.6 ns, which saturates count but not the code
    foreach (long_period[k]) begin
      period_ns = long_period[k];
      @(posedge clk);
      start_long <= 1'b1;
      @(posedge clk);
      start_long <= 1'b0;
      @(posedge clk);
      wait (done_long);
      @(posedge clk);
      cases++;
      if (count_long != long_count[k] || code_long != long_code[k]) begin
        $display("FAIL: long window, period %0.1f ns: count %0d code %0d", period_ns, count_long,
                 code_long);
        failures++;
      end else begin
        $display("ok: long window, period %0.1f ns: count %0d code %0d", period_ns, count_long,
                 code_long);
      end
    end

    // a reset in the middle of a run clears it
    @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    repeat (20) @(posedge clk);
    rst_n = 1'b0;
    #1;
    cases++;
    if (busy || done || relring_en || count != 8'd0 || code != 3'd1) begin
      $display("FAIL: reset during a run");
      failures++;
    end
    rst_n = 1'b1;

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
