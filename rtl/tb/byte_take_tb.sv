// Byte lane write with each bit's own wclk arrival: every bit must leave with its strobe
`timescale 1ps / 1ps
module byte_take_tb;
  localparam int CK_PERIOD = 2500;
  localparam int BITS = 8;
  localparam int ARRIVAL_STEP = 57;    // bit k sees wclk k x 57 ps late, 0 to 399 ps
  localparam int LAUNCH = 50;          // controller clock to q

  logic rst_n = 1'b0;
  logic ck0 = 1'b0, ck90 = 1'b0, ck180 = 1'b0, ck270 = 1'b0;
  logic clk200 = 1'b0, clk200_b = 1'b1, wclk = 1'b0;
  logic clk4 = 1'b0, clk4d = 1'b0;
  logic wr_req = 1'b0, rd_req = 1'b0, reg_we = 1'b0;
  logic [127:0] wdata = '0;
  logic [5:0] reg_addr = 6'd1;
  logic [7:0] reg_wdata = 8'h00;
  logic [31:0] rq = '0, fq = '0;
  logic zq_q = 1'b1, zq_qb = 1'b0, relring = 1'b0;

  wire [127:0] rdata;
  wire rdata_valid;
  wire [7:0] reg_rdata, dqs_d, oe, en;
  wire [63:0] d;
  wire [47:0] deskew, write_deskew;
  wire [5:0] dqs_write_delay;
  wire term, termdqs, gate, rxen, rd_cmd, dqs_oe;
  wire [3:0] s;
  wire [2:0] r;
  wire [5:0] p, n, zp, zn;
  wire [6:0] c;
  wire [4:0] v;
  wire zq_en, zq_sel, zq_swap, zq_clk, relring_en;

  dobbit_byte dut (.*);

  // clocks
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

  // wclk restarts for every case at its own phase to clk200_b
  logic wclk_running = 1'b0;

  task automatic run_wclk(input int first_rise);
    wclk = 1'b0;
    #(first_rise);
    while (wclk_running) begin
      wclk = ~wclk;
      #5000;
    end
    wclk = 1'b0;
  endtask

  // each bit's wclk arrival
  logic [BITS-1:0] wclk_bit;
  for (genvar k = 0; k < BITS; k++) begin : g_arrival
    assign #(ARRIVAL_STEP * k) wclk_bit[k] = wclk;
  end

`ifdef GEAR_SEARCH
  // The build with a phase search in every gear: gear k's search flop takes wclk at bit k's
  // arrival. Icarus can't force a port of one instance alone, so the sample is written in.
  for (genvar k = 0; k < BITS; k++) begin : g_search
    always @(posedge clk200_b) begin
      logic seen;
      seen = wclk_bit[k];
      #1 if (rst_n) dut.g_tx[k].u_tx_gear.wclk_at_fall = seen;
    end
  end
`endif

  // controller: wr_req on wclk, each bit's word on its own arrival
  int cycle = 0, burst_cycle = -10;
  logic [63:0] data [BITS];

  always @(posedge wclk) begin
    cycle++;
    #(LAUNCH) wr_req = (cycle == burst_cycle);
  end

  for (genvar k = 0; k < BITS; k++) begin : g_words
    always @(posedge wclk_bit[k]) begin
      int word;
      #(LAUNCH);
      word = cycle - burst_cycle;
      wdata[16 * k +: 16] = (word >= 0 && word < 4) ? data[k][16 * word +: 16] : 16'h0000;
    end
  end

  // the search edges must fall inside the spread of arrivals
  int search_edges = 0, unanimous_edges = 0;
  always @(posedge clk200_b)
    if (rst_n && wclk_running) begin
      search_edges++;
      if (wclk_bit == '0 || wclk_bit == '1) unanimous_edges++;
    end

  // bytes that leave with a strobe byte
  logic [63:0] written [BITS];
  int strobe_bytes = 0;

  always @(posedge clk200) begin
    #100;
    if (rst_n && dqs_d == 8'h55) begin
      if (strobe_bytes < 8)
        for (int k = 0; k < BITS; k++) written[k][8 * strobe_bytes +: 8] = d[8 * k +: 8];
      strobe_bytes++;
    end
  end

  int failures = 0;
  int seed = 7;

  task automatic write_case(input int offset);
    // a clk200_b rise offset ps after wclk's rise at bit 0
    wclk_running = 1'b0;
    rst_n = 1'b0;
    #12000;
    @(posedge clk200_b);
    wclk_running = 1'b1;
    fork
      run_wclk(10000 - offset);
    join_none
    for (int k = 0; k < BITS; k++) data[k] = {$random(seed), $random(seed)};
    search_edges = 0;
    unanimous_edges = 0;
    strobe_bytes = 0;
    #21234 rst_n = 1'b1;

    repeat (12) @(posedge wclk);
    burst_cycle = cycle + 1;
    repeat (16) @(posedge wclk);

    if (search_edges == 0 || unanimous_edges != 0) begin
      $display("FAIL offset %0d ps: %0d of %0d search edges outside the spread", offset, unanimous_edges,
               search_edges);
      failures++;
    end
    if (strobe_bytes != 8) begin
      $display("FAIL offset %0d ps: %0d strobe bytes, expected 8", offset, strobe_bytes);
      failures++;
    end
    for (int k = 0; k < BITS; k++)
      if (written[k] !== data[k]) begin
        $display("FAIL offset %0d ps: DQ%0d wrote %h with the strobe, expected %h", offset, k, written[k],
                 data[k]);
        failures++;
      end
  endtask

  initial begin
    write_case(100);
    write_case(200);
    write_case(300);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
