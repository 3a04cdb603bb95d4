// Whole-logic test on an ideal behavioural link: training, then a write and a read
`timescale 1ps / 1ps
module phy_tb;
  localparam int CK_PERIOD = 2500;
  localparam int UI = 625;
  localparam int HALF_UI = 312;

  // link figures
  parameter int WCLK_DELAY = 1300;     // first wclk edge
  parameter int READ_DELAY = 30000;    // wclk edge that sees rd_cmd to the first read bit
  parameter int INSERTION = 400;       // strobe and matched data path at code 0
  parameter int STEP = 10;             // delay line step, with a 2 ps backward step every 8 codes
  parameter int GATE_DELAY = 150;      // gate input to rxstrobe output
  parameter real EYE_OPEN = 0.22;      // eye at the slicer, fraction of a UI after the edge
  parameter real EYE_CLOSE = 0.78;
  parameter int VREF_LOW = 9;          // Vref codes that pass
  parameter int VREF_HIGH = 22;
  parameter int ZP_CROSS = 30;         // zq comparator crossings
  parameter int ZN_CROSS = 27;

  logic rst_n;
  logic ck0 = 1'b0, ck90 = 1'b0, ck180 = 1'b0, ck270 = 1'b0;
  logic clk200 = 1'b0, clk200_b = 1'b1, wclk = 1'b0;
  logic wr_req = 1'b0, rd_req = 1'b0, reg_we = 1'b0;
  logic [15:0] wdata = '0;
  logic [3:0] reg_addr = 4'd1;
  logic [7:0] reg_wdata = '0;
  logic clk4 = 1'b0, clk4d = 1'b0;
  logic [3:0] rq = '0, fq = '0;
  logic zq_q, zq_qb, relring = 1'b0;

  wire [15:0] rdata;
  wire rdata_valid;
  wire [7:0] reg_rdata, d, dqs_d;
  wire oe, en, term, termdqs, gate, rxen, rd_cmd, dqs_oe;
  wire [3:0] s;
  wire [2:0] r;
  wire [5:0] p, n, zp, zn;
  wire [6:0] c;
  wire [4:0] v;
  wire zq_en, zq_sel, zq_swap, zq_clk, relring_en;

  dobbit_phy dut (.*);

  // With a short step limit the strobe delay sweep (128 trials of about 60 cycles) runs out.
`ifdef STEP_TIMEOUT
  defparam dut.u_train.STEP_LIMIT = 3000;
  localparam logic [7:0] EXPECTED_STATUS = 8'h85;
`else
  localparam logic [7:0] EXPECTED_STATUS = 8'h01;
`endif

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
  initial begin
    #(WCLK_DELAY) forever #5000 wclk = ~wclk;
  end
  always #22500 relring = ~relring;

  // zq comparator
  always_comb begin
    zq_q = (zq_sel ? (zn < 6'(ZN_CROSS)) : (zp > 6'(ZP_CROSS))) ^ zq_swap;
    zq_qb = ~zq_q;
  end

  // bench DRAM: keeps the last write burst. A strobe byte leaves the serialiser about a clk200
  // period after it is launched, so the DQS driver must be on half a period after the launch.
  logic [63:0] memory = '0, incoming = '0;
  logic [7:0] launched_d = '0, launched_strobe = '0;
  int incoming_bytes = 0;

  always @(posedge clk200) begin
    #100;
    launched_d = d;
    launched_strobe = dqs_d;
  end

  always @(negedge clk200) begin
    #100;
    if (dqs_oe && launched_strobe == 8'h55) begin
      incoming[8 * incoming_bytes +: 8] = launched_d;
      incoming_bytes++;
      if (incoming_bytes == 8) begin
        memory = incoming;
        incoming_bytes = 0;
      end
    end else begin
      incoming_bytes = 0;
    end
  end

  // bench DRAM: read bursts with a 2 UI preamble and a 1 UI postamble
  logic strobe_level = 1'b0, strobe_driven = 1'b0;
  logic [63:0] read_bits = '0;
  longint read_start = 0;

  task automatic send_read(input longint start, input logic [63:0] bits);
    #(start - 2 * UI - $time);
    read_bits = bits;
    read_start = start;
    strobe_driven = 1'b1;
    strobe_level = 1'b0;
    for (int k = 0; k < 64; k++) begin
      #(start + k * UI - $time);
      strobe_level = ~k[0];
    end
    #(start + 64 * UI - $time) strobe_level = 1'b0;
    #(start + 65 * UI - $time) strobe_driven = 1'b0;
  endtask

  always @(posedge wclk)
    if (rd_cmd)
      fork
        send_read($time + READ_DELAY, memory);
      join_none

  // rxstrobe: a terminated strobe at Vref toggles at random while the gate is open
  logic noise = 1'b0, gate_late, dqs_o;
  always #217 noise = $urandom_range(1);
  assign #(GATE_DELAY) gate_late = gate;
  assign dqs_o = gate_late & (strobe_driven ? strobe_level : noise);

  // delay line and its fixed half-UI copy
  logic outa = 1'b0, outb = 1'b0, outb_b = 1'b0;
  function automatic int delay_ps(input int code);
    return INSERTION + code * STEP - ((code % 8 == 7) ? STEP + 2 : 0);
  endfunction
  always @(dqs_o) outa <= #(delay_ps(int'(c))) dqs_o;
  always @(outa) begin
    outb <= #(HALF_UI) outa;
    outb_b <= #(HALF_UI) ~outa;
  end

  // slicers on the matched data path
  function automatic logic slice(input longint t);
    real x;
    int k;
    x = real'(t - INSERTION - read_start) / real'(UI);
    k = $floor(x);
    if (k < 0 || k > 63 || x - k < EYE_OPEN || x - k > EYE_CLOSE || v < 5'(VREF_LOW) || v > 5'(VREF_HIGH))
      return 1'($urandom_range(1));
    return read_bits[k];
  endfunction

  logic rise_decision = 1'b0, fall_decision = 1'b0;
  always @(posedge outa) rise_decision = slice($time);
  always @(negedge outa) fall_decision = slice($time);

  // rxdiv and the two deserialisers
  logic div_a = 1'b0, div_b = 1'b0;
  logic [2:0] rise_shift = '0, fall_shift = '0;

  always @(negedge rxen) begin
    div_a = 1'b0;
    div_b = 1'b0;
    clk4 <= #50 1'b0;
  end
  always @(posedge outb_b) begin
    if (rxen) begin
      if (clk4) fq <= #50 {fall_decision, fall_shift[0], fall_shift[1], fall_shift[2]};
      fall_shift = {fall_shift[1:0], fall_decision};
      {div_a, div_b} = {~div_b, div_a};
      clk4 <= #50 (~div_a & div_b);
    end
  end
  always @(posedge outb) begin
    if (clk4) rq <= #50 {rise_decision, rise_shift[0], rise_shift[1], rise_shift[2]};
    rise_shift = {rise_shift[1:0], rise_decision};
  end
  always @(clk4) clk4d <= #2000 clk4;

  // host side
  task automatic write_reg(input int address, input int value);
    @(posedge wclk);
    reg_addr <= 4'(address);
    reg_wdata <= 8'(value);
    reg_we <= 1'b1;
    @(posedge wclk);
    reg_we <= 1'b0;
    reg_addr <= 4'd1;
  endtask

  task automatic read_reg(input int address, output int value);
    reg_addr = 4'(address);
    #1 value = int'(reg_rdata);
  endtask

  int failures = 0;
  int cycles, status;
  int values [10];
  logic [63:0] data;
  logic [15:0] words [4];
  int word_count = 0;

  always @(posedge wclk) if (rdata_valid && word_count < 4) words[word_count++] = rdata;

  initial begin
    #1000 rst_n = 1'b0;
    #20000 rst_n = 1'b1;
    repeat (30) @(posedge wclk);

    write_reg(0, 8'h0a);
    repeat (4) @(posedge wclk);
    begin
      cycles = 0;
      read_reg(1, status);
      while ((status & 8'h11) != 8'h01 && cycles < 300000) begin
        @(posedge wclk);
        cycles++;
        read_reg(1, status);
      end
      $display("training took %0d wclk cycles", cycles);
    end
    for (int a = 0; a < 10; a++) read_reg(a, values[a]);
    $display("status = %02h pcode = %0d ncode = %0d release = %0d dly = %0d vref = %0d gate = %02h rdlat = %02h",
             values[1], values[2], values[3], r, values[5], values[6], values[7], values[8]);
    if (values[1] != int'(EXPECTED_STATUS)) begin
      $display("FAIL training status %02h, expected %02h", values[1], EXPECTED_STATUS);
      failures++;
    end
`ifndef STEP_TIMEOUT

    // a write and a read through the trained link
    repeat (10) @(posedge wclk);
    begin
      data = {$urandom, $urandom};
      for (int k = 0; k < 4; k++) begin
        wr_req <= (k == 0);
        wdata <= data[16 * k +: 16];
        @(posedge wclk);
      end
      wr_req <= 1'b0;
      repeat (10) @(posedge wclk);
      word_count = 0;
      rd_req <= 1'b1;
      @(posedge wclk);
      rd_req <= 1'b0;
      repeat (40) @(posedge wclk);
      for (int k = 0; k < 4; k++)
        if (words[k] !== data[16 * k +: 16]) begin
          $display("FAIL word %0d: %h, expected %h", k, words[k], data[16 * k +: 16]);
          failures++;
        end
    end

`endif
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
