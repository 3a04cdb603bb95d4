// write_deskew_train against a behavioural byte whose write eyes are known, so every code has a known answer
`timescale 1ns / 1ps
module write_deskew_train_tb;
  localparam int BITS = 8;
  localparam real STEP = 6.25;            // ps a transmit code
  localparam real EYE_EARLY = -110.0;     // ps, the eye's edges against the DRAM's strobe
  localparam real EYE_LATE = 170.0;
  localparam int LATENCY = 6;

  logic clk = 1'b0, rst_n = 1'b0;
  always #5 clk = ~clk;

  int failures = 0;

  // the byte: bit k is written right while its arrival lies inside the eye
  real skew [BITS];
  logic [47:0] codes;
  logic [5:0] dqs;

  function automatic real arrival(input int k, input int code, input int strobe);
    return skew[k] + code * STEP - strobe * STEP;
  endfunction

  function automatic logic passes(input int k, input int code, input int strobe);
    real x;
    x = arrival(k, code, strobe);
    return x > EYE_EARLY && x < EYE_LATE;
  endfunction

  // the trainer, and a second one whose cycle limit ends the sweep before any edge
  logic start, clear;
  logic [BITS-1:0] skip;
  logic busy [2];
  logic [1:0] failed [2];
  logic [BITS-1:0] timeout [2];
  logic set_codes [2], wr_req [2], rd_req [2];
  logic [47:0] new_codes [2];
  logic [5:0] new_dqs [2];
  logic [15:0] wdata [2];
  logic [127:0] rdata;
  logic rdata_valid, rdata_first;
  int which;

  write_deskew_train #(.BITS(BITS)) dut (
    .clk, .rst_n, .start(start && which == 0), .clear, .skip,
    .busy(busy[0]), .failed(failed[0]), .timeout(timeout[0]),
    .set_codes(set_codes[0]), .new_codes(new_codes[0]), .new_dqs(new_dqs[0]),
    .wr_req(wr_req[0]), .wdata(wdata[0]), .rd_req(rd_req[0]),
    .rdata, .rdata_valid, .rdata_first
  );

  write_deskew_train #(.BITS(BITS), .STEP_LIMIT(200)) dut_short (
    .clk, .rst_n, .start(start && which == 1), .clear, .skip,
    .busy(busy[1]), .failed(failed[1]), .timeout(timeout[1]),
    .set_codes(set_codes[1]), .new_codes(new_codes[1]), .new_dqs(new_dqs[1]),
    .wr_req(wr_req[1]), .wdata(wdata[1]), .rd_req(rd_req[1]),
    .rdata, .rdata_valid, .rdata_first
  );

  // codes, written words and the read answer; a skipped bit always reads back wrong
  logic [15:0] written [BITS][4];
  int write_count, read_wait, read_count;

  always @(posedge clk) begin
    if (set_codes[which]) begin
      codes <= new_codes[which];
      dqs <= new_dqs[which];
    end

    if (wr_req[which] || (write_count > 0 && write_count < 4)) begin
      for (int k = 0; k < BITS; k++)
        written[k][wr_req[which] ? 0 : write_count] <= passes(k, codes[6*k +: 6], dqs) && !skip[k]
                                                        ? wdata[which] : ~wdata[which];
      write_count <= wr_req[which] ? 1 : write_count + 1;
    end

    rdata_valid <= 1'b0;
    rdata_first <= 1'b0;
    if (rd_req[which]) read_wait <= LATENCY;
    else if (read_wait > 1) read_wait <= read_wait - 1;
    else if (read_wait == 1) begin
      read_wait <= 0;
      read_count <= 4;
    end
    if (read_count > 0) begin
      rdata_valid <= 1'b1;
      rdata_first <= read_count == 4;
      for (int k = 0; k < BITS; k++) rdata[16*k +: 16] <= written[k][4 - read_count];
      read_count <= read_count - 1;
    end
  end

  // expected results, worked out on the same eyes: point p is code p, DQS 63 up to 63, then
  // code p - 63, DQS 0
  logic [BITS-1:0] expected_timeout;
  logic [47:0] expected_codes;
  logic [5:0] expected_dqs;

  task automatic expect_codes();
    int first [BITS], last [BITS], middle [BITS];
    int smallest, code;
    logic ok;
    smallest = 126;
    for (int k = 0; k < BITS; k++) begin
      first[k] = -1;
      last[k] = -1;
      for (int p = 0; p <= 126; p++)
        if (passes(k, p > 63 ? p - 63 : p, p > 63 ? 0 : 63)) begin
          if (first[k] < 0) first[k] = p;
          last[k] = p;
        end
      // the sweep needs four fails before the eye and four after it
      ok = !skip[k] && first[k] >= 4 && last[k] >= 0 && last[k] <= 122;
      expected_timeout[k] = !ok;
      middle[k] = (first[k] + last[k]) / 2;
      if (ok && middle[k] < smallest) smallest = middle[k];
    end
    expected_dqs = smallest < 63 ? 6'(63 - smallest) : 6'd0;
    for (int k = 0; k < BITS; k++) begin
      code = middle[k] + expected_dqs - 63;
      expected_codes[6*k +: 6] = expected_timeout[k] ? expected_dqs : 6'(code);
    end
  endtask

  task automatic run(input int instance_index);
    which = instance_index;
    codes = '0;
    dqs = '0;
    write_count = 0;
    read_wait = 0;
    read_count = 0;
    @(negedge clk) clear = 1'b1;
    @(negedge clk) begin
      clear = 1'b0;
      start = 1'b1;
    end
    @(negedge clk) start = 1'b0;
    for (int n = 0; n < 400000 && busy[instance_index]; n++) @(posedge clk);
    if (busy[instance_index]) begin
      $display("FAIL trainer still busy after 400000 cycles");
      failures++;
    end
    repeat (4) @(posedge clk);
  endtask

  task automatic check_case(input string name);
    logic ok;
    expect_codes();
    run(0);
    ok = timeout[0] == expected_timeout && failed[0] == 2'b00 && codes == expected_codes && dqs == expected_dqs;

    // every trained bit within a code of the eye's middle, whatever the sweep's arithmetic
    for (int k = 0; k < BITS; k++)
      if (!expected_timeout[k] && (arrival(k, codes[6*k +: 6], dqs) - (EYE_EARLY + EYE_LATE) / 2.0 > STEP
                                   || arrival(k, codes[6*k +: 6], dqs) - (EYE_EARLY + EYE_LATE) / 2.0 < -STEP)) begin
        $display("DQ%0d arrives at %.2f ps, the eye's middle is %.2f ps", k, arrival(k, codes[6*k +: 6], dqs),
                 (EYE_EARLY + EYE_LATE) / 2.0);
        ok = 1'b0;
      end
    $display("%s: %s, time-outs %02h (%02h expected), DQS %0d (%0d expected), codes %012h (%012h expected)",
             name, ok ? "pass" : "FAIL", timeout[0], expected_timeout, dqs, expected_dqs, codes, expected_codes);
    if (!ok) failures++;
  endtask

  initial begin
    start = 1'b0;
    clear = 1'b0;
    skip = '0;
    which = 0;
    codes = '0;
    dqs = '0;
    rdata = '0;
    rdata_valid = 1'b0;
    rdata_first = 1'b0;
    skew = '{10.0, -95.0, 60.0, -40.0, 100.0, -70.0, 25.0, -15.0};
    #23 rst_n = 1'b1;

    check_case("stated skews");

    // the early bit must move later than the late one, in both orders
    skew[1] = 95.0;
    skew[4] = -100.0;
    check_case("DQ1 and DQ4 swapped");
    skew[1] = -95.0;
    skew[4] = 100.0;

    // DQ5 so late that it is written right at the first point: its early edge lies beyond -63
    skew[5] = 300.0;
    check_case("DQ5 beyond the early end");

    // DQ2 so early that it is still written right at the last point
    skew[5] = -70.0;
    skew[2] = -260.0;
    check_case("DQ2 beyond the late end");

    // a bit that reads could not train is left out and keeps its untrained timing
    skew[2] = 60.0;
    skip = 8'h08;
    check_case("DQ3 left out by the read deskew");
    skip = '0;

    // every sweep cut by the cycle limit: all bits flagged, codes back to 0
    run(1);
    if (timeout[1] == 8'hFF && failed[1] == 2'b01 && codes == '0 && dqs == '0) begin
      $display("cycle limit: pass, time-outs %02h, failed %0d", timeout[1], failed[1]);
    end else begin
      $display("cycle limit: FAIL, time-outs %02h, failed %0d, DQS %0d, codes %012h", timeout[1], failed[1], dqs, codes);
      failures++;
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
