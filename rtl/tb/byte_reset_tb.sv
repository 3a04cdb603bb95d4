// Reset test: counts output bits of dobbit_byte that are unknown or floating after reset
`timescale 1ps / 1ps
module byte_reset_tb;
  localparam int CK_PERIOD = 2500;

  logic rst_n;
  logic ck0 = 1'b0, ck90 = 1'b0, ck180 = 1'b0, ck270 = 1'b0;
  logic clk200 = 1'b0, clk200_b = 1'b1, wclk = 1'b0;
  logic clk4 = 1'b0, clk4d = 1'b0;
  logic strobe_running = 1'b1;
  logic wr_req = 1'b0, rd_req = 1'b0, reg_we = 1'b0;
  logic [127:0] wdata = '0;
  logic [5:0] reg_addr = 6'd0;
  logic [7:0] reg_wdata = 8'h00;
  logic [31:0] rq = {8{4'b1010}}, fq = {8{4'b0101}};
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

  // four phases, clk200 from ck0, wclk from clk200, strobe clocks at 200 MHz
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
  always @(posedge clk200) wclk <= ~wclk;
  initial begin
    #1300 forever begin
      #2500 if (strobe_running) clk4 = ~clk4;
    end
  end
  always @(clk4) clk4d <= #700 clk4;
  always #22500 relring = ~relring;

  // bits ever unknown at a check
  localparam int WIDTH = 640;
  logic [WIDTH-1:0] unknown;
  int count;

  function automatic logic [WIDTH-1:0] outputs();
    return WIDTH'({rdata, rdata_valid, reg_rdata, d, oe, en, term, termdqs, s, r, p, n, c, v, deskew,
                   write_deskew, dqs_write_delay, gate, rxen, rd_cmd, dqs_d, dqs_oe, zq_en, zq_sel, zq_swap,
                   zq_clk, zp, zn, relring_en});
  endfunction

  task automatic check();
    logic [WIDTH-1:0] now;
    now = outputs();
    for (int i = 0; i < WIDTH; i++)
      if (now[i] === 1'bx || now[i] === 1'bz) unknown[i] = 1'b1;
  endtask

  task automatic scenario(input logic strobe);
    strobe_running = strobe;
    unknown = '0;
    // rst_n is unknown at power-up, then asserted
    #1000 rst_n = 1'b0;
    #20000;
    for (int a = 0; a < 64; a++) begin
      reg_addr = 6'(a);
      #10 check();
    end
    #1234 rst_n = 1'b1;
    repeat (400) begin
      @(negedge wclk);
      reg_addr = reg_addr + 6'd1;
      #10 check();
    end
    count = 0;
    for (int i = 0; i < WIDTH; i++) count += unknown[i];
  endtask

  int total;

  initial begin
    // strobe clocks stopped from power-up first, so nothing is left over from a running strobe
    scenario(1'b0);
    $display("byte_reset_unknowns_strobe_stopped = %0d", count);
    total = count;
    scenario(1'b1);
    $display("byte_reset_unknowns_clocks_running = %0d", count);
    total += count;
    $display("byte_reset_unknowns = %0d", total);
    $finish;
  end

endmodule
