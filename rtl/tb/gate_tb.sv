// Gate test: sixteen positions, the close on its own position, rxen and term between reads
`timescale 1ps / 1ps
module gate_tb;
  import dobbit_pkg::*;

  localparam int CK_PERIOD = 2500;
  localparam int UI = 625;

  logic rst_n;
  logic ck0 = 1'b0, ck90 = 1'b0, ck180 = 1'b0, ck270 = 1'b0;
  logic clk200 = 1'b0, clk200_b = 1'b1, wclk = 1'b0;
  logic take = 1'b0, rd_cmd = 1'b0, tx_busy = 1'b0;
  logic [7:0] position = '0;
  wire gate_out, rxen, term, base, busy;

  // position moves only between reads here, so it may load on every edge
  gate dut (.rst_n, .clk200, .clk200_b, .ck0, .ck90, .ck180, .ck270, .take, .rd_cmd,
            .apply(1'b1), .position, .tx_busy, .gate(gate_out), .rxen, .term, .base, .busy);

  always #(CK_PERIOD / 2) ck0 = ~ck0;
  initial begin
    #(CK_PERIOD / 4) forever #(CK_PERIOD / 2) ck90 = ~ck90;
  end
  initial begin
    #(CK_PERIOD / 2) forever #(CK_PERIOD / 2) ck180 = ~ck180;
  end
  initial begin
    #(3 * CK_PERIOD / 4) forever #(CK_PERIOD / 2) ck270 = ~ck270;
  end
  always @(posedge ck0) begin
    clk200 <= ~clk200;
    clk200_b <= clk200;
  end

  // wclk rises 2.5 ns after a clk200 edge; take marks the clk200 edge mid-way between wclk edges
  initial begin
    #(CK_PERIOD + 2500) forever #5000 wclk = ~wclk;
  end
  always @(posedge clk200) take <= ~take;

  // event times
  time t_take, t_open, t_close, t_rxen_fall, t_term_fall;
  int rxen_falls, term_falls, failures;

  always @(posedge clk200) if (take && rd_cmd) t_take = $time;
  always @(posedge gate_out) t_open = $time;
  always @(negedge gate_out) t_close = $time;
  always @(negedge rxen) begin
    t_rxen_fall = $time;
    rxen_falls++;
  end
  always @(negedge term) begin
    t_term_fall = $time;
    term_falls++;
  end

  task automatic read_command();
    @(posedge wclk);
    rd_cmd <= 1'b1;
    @(posedge wclk);
    rd_cmd <= 1'b0;
  endtask

  task automatic expect_equal(input string what, input longint got, input longint want);
    if (got != want) begin
      $display("FAIL %s: %0d, expected %0d", what, got, want);
      failures++;
    end
  endtask

  initial begin
    failures = 0;
    rxen_falls = 0;
    term_falls = 0;
    #1000 rst_n = 1'b0;
    #6000 rst_n = 1'b1;
    repeat (4) @(posedge wclk);

    // positions: every g must open (18 + g) UI after the take edge and close 65 UI later
    for (int g = 0; g < 16; g++) begin
      position = 8'(gate_fields(9'(g + GATE_FIRST_OFFSET)));
      repeat (2) @(posedge wclk);
      read_command();
      repeat (25) @(posedge wclk);
      expect_equal($sformatf("open of position %0d (ps after take)", g), t_open - t_take, (18 + g) * UI);
      expect_equal($sformatf("close of position %0d (ps after open)", g), t_close - t_open, 65 * UI);
      expect_equal($sformatf("rxen drop of position %0d (UI after close, at least 16)", g),
                   (t_rxen_fall - t_close >= 16 * UI) && (t_rxen_fall - t_close <= 23 * UI), 1);
      expect_equal($sformatf("term drop of position %0d (UI after close, at least 2)", g),
                   (t_term_fall - t_close >= 2 * UI) && (t_term_fall - t_close <= 9 * UI), 1);
    end

    // two reads five wclk cycles apart: one rxen and one term pulse across both
    position = 8'(gate_fields(9'(20 + GATE_FIRST_OFFSET)));
    repeat (2) @(posedge wclk);
    rxen_falls = 0;
    term_falls = 0;
    read_command();
    repeat (3) @(posedge wclk);
    read_command();
    repeat (30) @(posedge wclk);
    expect_equal("rxen drops for reads 5 wclk apart", rxen_falls, 1);
    expect_equal("term drops for reads 5 wclk apart", term_falls, 1);
    expect_equal("second read of a pair starts at entry 8", base, 1);

    // reads ten wclk cycles apart: rxen drops between them
    rxen_falls = 0;
    read_command();
    repeat (8) @(posedge wclk);
    read_command();
    repeat (30) @(posedge wclk);
    expect_equal("rxen drops for reads 10 wclk apart", rxen_falls, 2);
    expect_equal("read after a pause starts at entry 0", base, 0);

    // term stays low while a write is in flight
    tx_busy = 1'b1;
    term_falls = 0;
    read_command();
    repeat (30) @(posedge wclk);
    expect_equal("term during a write", term_falls, 0);
    tx_busy = 1'b0;

    expect_equal("busy when idle", busy, 0);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
