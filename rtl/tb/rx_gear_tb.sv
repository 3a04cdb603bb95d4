// rx_gear test: bursts through the FIFO to rdata, last nibble included
`timescale 1ps / 1ps
module rx_gear_tb;
  logic rst_n;
  logic wclk = 1'b0, clk4 = 1'b0, clk4d = 1'b0;
  logic rxen;
  logic rd_cmd = 1'b0, base = 1'b0;
  logic [3:0] rq = '0, fq = '0;
  logic [4:0] offset = 5'd8;
  logic [2:0] slip = '0;
  wire [15:0] rdata;
  wire rdata_valid, rdata_first;

  rx_gear dut (.rst_n, .clk4, .clk4d, .rq, .fq, .rxen, .wclk, .rd_cmd, .base, .offset, .slip,
               .rdata, .rdata_valid, .rdata_first);

  always #5000 wclk = ~wclk;

  int failures;
  logic [63:0] burst;
  logic [15:0] words [4];
  int word_count;

  always @(posedge wclk) begin
    if (rdata_valid) begin
      if (rdata_first) word_count = 0;
      if (word_count < 4) words[word_count] = rdata;
      word_count++;
    end
  end

  // one deser4 load every 5 ns: eight loads per burst, clk4 stops after the last
  task automatic strobe_burst(input logic [63:0] bits);
    for (int m = 0; m < 8; m++) begin
      clk4 = 1'b1;
      #300;
      for (int k = 0; k < 4; k++) begin
        rq[k] = bits[8 * m + 2 * k];
        fq[k] = bits[8 * m + 2 * k + 1];
      end
      #400 clk4d = 1'b1;
      #925 clk4 = 1'b0;
      #700 clk4d = 1'b0;
      #2675;
    end
  endtask

  // rd_cmd at a wclk edge, the burst's first load arrive_ps later
  task automatic read(input logic [63:0] bits, input int arrive_ps, input logic keep_rxen);
    @(posedge wclk);
    rd_cmd <= 1'b1;
    @(posedge wclk);
    rd_cmd <= 1'b0;
    #(arrive_ps - 10000 - 3000) rxen = 1'b1;
    #3000 strobe_burst(bits);
    #10000 if (!keep_rxen) rxen = 1'b0;
  endtask

  task automatic check(input string what, input logic [63:0] bits, input int count);
    for (int k = 0; k < count; k++)
      if (words[k] !== bits[16 * k +: 16]) begin
        $display("FAIL %s word %0d: %h, expected %h", what, k, words[k], bits[16 * k +: 16]);
        failures++;
      end
  endtask

  initial begin
    failures = 0;
    #1000 rst_n = 1'b0;
    rxen = 1'b0;
    #11000 rst_n = 1'b1;
    repeat (3) @(posedge wclk);

    // even and odd offsets, burst 20 ns after the command: the last load is written at
    // 55.7 ns, word 3 is sampled at 5 h + 30 ns
    for (int h = 6; h <= 9; h++) begin
      offset = 5'(h);
      burst = {$urandom, $urandom};
      read(burst, 20000, 1'b0);
      repeat (20) @(posedge wclk);
      check($sformatf("offset %0d", h), burst, 4);
    end

    // an offset too early for the data reads stale entries
    offset = 5'd3;
    burst = ~burst;
    read(burst, 20000, 1'b0);
    repeat (20) @(posedge wclk);
    if (words[0] === burst[15:0]) begin
      $display("FAIL offset 3 read data that was not yet written");
      failures++;
    end

    // two bursts with rxen high between: the second fills entries 8 to 15
    offset = 5'd8;
    burst = {$urandom, $urandom};
    read(burst, 20000, 1'b1);
    repeat (20) @(posedge wclk);
    check("first of a pair", burst, 4);
    base = 1'b1;
    burst = {$urandom, $urandom};
    read(burst, 20000, 1'b0);
    repeat (20) @(posedge wclk);
    check("second of a pair", burst, 4);
    base = 1'b0;

    // after rxen has dropped the pointer starts again at entry 0
    burst = {$urandom, $urandom};
    read(burst, 20000, 1'b0);
    repeat (20) @(posedge wclk);
    check("after a pause", burst, 4);

    // slip 3: words start three bits into the stream
    slip = 3'd3;
    burst = {$urandom, $urandom};
    read(burst, 20000, 1'b0);
    repeat (20) @(posedge wclk);
    check("slip 3", burst >> 3, 3);
    slip = 3'd0;

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
