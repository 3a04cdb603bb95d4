// deskew_train against a behavioural byte whose eyes are known, so every code has a known answer
`timescale 1ns / 1ps
module deskew_train_tb;
  localparam int BITS = 8;
  localparam real STROBE_STEP = 10.0;     // ps a strobe delay code
  localparam real DESKEW_STEP = 6.25;     // ps a deskew code
  localparam real EYE = 420.0;            // ps
  localparam real OFFSET = 400.0;         // strobe delay at which DQ0's eye opens, ps
  localparam int LATENCY = 6;

  logic clk = 1'b0, rst_n = 1'b0;
  always #5 clk = ~clk;

  int failures = 0;

  // the byte: bit k passes while its sampling point lies inside its eye
  real skew [BITS];
  logic [6:0] dly;
  logic [47:0] codes;

  function automatic real sample_point(input int k, input logic [6:0] strobe, input logic [47:0] deskew);
    return strobe * STROBE_STEP - OFFSET - skew[k] - deskew[6*k +: 6] * DESKEW_STEP;
  endfunction

  function automatic logic passes(input int k, input logic [6:0] strobe, input logic [47:0] deskew);
    real x;
    x = sample_point(k, strobe, deskew);
    return x > 0.0 && x < EYE;
  endfunction

  // the trainer, and a second one whose cycle limit ends the scan before any edge
  logic start, clear;
  logic busy [2], failed [2];
  logic [BITS-1:0] timeout [2];
  logic set_dly [2], set_deskew [2], wr_req [2], rd_req [2];
  logic [6:0] new_dly [2];
  logic [47:0] new_deskew [2];
  logic [15:0] wdata [2];
  logic [127:0] rdata;
  logic rdata_valid, rdata_first;
  int which;

  deskew_train #(.BITS(BITS)) dut (
    .clk, .rst_n, .start(start && which == 0), .clear,
    .busy(busy[0]), .failed(failed[0]), .timeout(timeout[0]),
    .dly_now(dly), .set_dly(set_dly[0]), .new_dly(new_dly[0]),
    .set_deskew(set_deskew[0]), .new_deskew(new_deskew[0]),
    .wr_req(wr_req[0]), .wdata(wdata[0]), .rd_req(rd_req[0]),
    .rdata, .rdata_valid, .rdata_first
  );

  deskew_train #(.BITS(BITS), .STEP_LIMIT(200)) dut_short (
    .clk, .rst_n, .start(start && which == 1), .clear,
    .busy(busy[1]), .failed(failed[1]), .timeout(timeout[1]),
    .dly_now(dly), .set_dly(set_dly[1]), .new_dly(new_dly[1]),
    .set_deskew(set_deskew[1]), .new_deskew(new_deskew[1]),
    .wr_req(wr_req[1]), .wdata(wdata[1]), .rd_req(rd_req[1]),
    .rdata, .rdata_valid, .rdata_first
  );

  // codes, written words and the read answer
  logic [15:0] written [4];
  int write_count, read_wait, read_count;

  always @(posedge clk) begin
    if (set_dly[which]) dly <= new_dly[which];
    if (set_deskew[which]) codes <= new_deskew[which];

    if (wr_req[which]) begin
      written[0] <= wdata[which];
      write_count <= 1;
    end else if (write_count > 0 && write_count < 4) begin
      written[write_count] <= wdata[which];
      write_count <= write_count + 1;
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
      for (int k = 0; k < BITS; k++)
        rdata[16*k +: 16] <= passes(k, dly, codes) ? written[4 - read_count] : ~written[4 - read_count];
      read_count <= read_count - 1;
    end
  end

  // expected results, worked out on the same eyes
  int edge_code [BITS];
  logic [5:0] expected_code [BITS];
  int expected_left, expected_last;

  task automatic expect_codes(input logic [BITS-1:0] beyond);
    int smallest;
    smallest = 63;
    for (int k = 0; k < BITS; k++) begin
      edge_code[k] = 0;
      while (edge_code[k] < 64 && sample_point(k, dly, {8{6'(edge_code[k])}}) > 0.0) edge_code[k]++;
      if (!beyond[k] && edge_code[k] < smallest) smallest = edge_code[k];
    end
    for (int k = 0; k < BITS; k++) expected_code[k] = beyond[k] ? 6'd0 : 6'(edge_code[k] - smallest);
  endtask

  task automatic expect_centre(input logic [47:0] aligned, input logic [BITS-1:0] beyond);
    logic all_pass;
    expected_left = -1;
    expected_last = -1;
    for (int strobe = 0; strobe < 128; strobe++) begin
      all_pass = 1'b1;
      for (int k = 0; k < BITS; k++)
        if (!beyond[k] && !passes(k, 7'(strobe), aligned)) all_pass = 1'b0;
      if (all_pass && expected_left < 0) expected_left = strobe;
      if (all_pass) expected_last = strobe;
    end
  endtask

  task automatic run(input int instance_index, input logic [6:0] strobe);
    which = instance_index;
    dly = strobe;
    codes = '0;
    write_count = 0;
    read_wait = 0;
    read_count = 0;
    @(negedge clk) clear = 1'b1;
    @(negedge clk) begin
      clear = 1'b0;
      start = 1'b1;
    end
    @(negedge clk) start = 1'b0;
    for (int n = 0; n < 200000 && busy[instance_index]; n++) @(posedge clk);
    if (busy[instance_index]) begin
      $display("FAIL trainer still busy after 200000 cycles");
      failures++;
    end
    repeat (4) @(posedge clk);
  endtask

  task automatic check_case(input string name, input logic [BITS-1:0] beyond, input logic [6:0] strobe);
    logic [47:0] aligned;
    logic ok;
    dly = strobe;
    expect_codes(beyond);
    for (int k = 0; k < BITS; k++) aligned[6*k +: 6] = expected_code[k];
    expect_centre(aligned, beyond);
    run(0, strobe);
    ok = timeout[0] == beyond && !failed[0] && codes == aligned
         && dly == 7'((expected_left + expected_last) / 2);
    $display("%s: %s, time-outs %02h (%02h expected), strobe %0d (%0d expected), codes %012h (%012h expected)",
             name, ok ? "pass" : "FAIL", timeout[0], beyond, dly, (expected_left + expected_last) / 2,
             codes, aligned);
    if (!ok) failures++;
  endtask

  initial begin
    start = 1'b0;
    clear = 1'b0;
    which = 0;
    dly = 7'd61;
    codes = '0;
    rdata = '0;
    rdata_valid = 1'b0;
    rdata_first = 1'b0;
    skew = '{10.0, -95.0, 60.0, -40.0, 100.0, -70.0, 25.0, -15.0};
    #23 rst_n = 1'b1;

    // the eyes of the byte model's skews, strobe centred on DQ0 first
    check_case("stated skews", 8'h00, 7'd62);

    // DQ5 so early that its left edge lies past code 63
    skew[5] = -400.0;
    check_case("DQ5 beyond the deskew range", 8'h20, 7'd62);

    // DQ4, the latest bit, so late that the strobe sits before its eye at every code; the
    // smallest edge must then come from DQ2
    skew[5] = -70.0;
    skew[4] = 350.0;
    check_case("DQ4 beyond the reach", 8'h10, 7'd62);

    // every scan cut by the cycle limit: all bits flagged, nothing to centre on, strobe kept
    skew[4] = 100.0;
    run(1, 7'd62);
    if (timeout[1] == 8'hFF && failed[1] && dly == 7'd62 && codes == '0) begin
      $display("cycle limit: pass, time-outs %02h, failed %0d, strobe %0d", timeout[1], failed[1], dly);
    end else begin
      $display("cycle limit: FAIL, time-outs %02h, failed %0d, strobe %0d, codes %012h", timeout[1], failed[1],
               dly, codes);
      failures++;
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
