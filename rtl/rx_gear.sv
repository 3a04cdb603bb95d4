// Read gearbox: strobe-side FIFO of nibble pairs, bit slip and 8:16 on wclk
//
// Each clk4d edge writes one deser4 load (rq0, fq0, rq1, ... fq3) into a 16-entry FIFO. The
// write pointer counts clk4 and is held at zero while rxen is low, so a burst after a pause
// fills entries 0 to 7 and one that follows without a pause fills 8 to 15. The wclk side reads
// two entries a word at a trained offset after rd_cmd with no synchroniser, and odd offsets
// sample on the falling wclk edge half a period before rdata is registered.
module rx_gear (
  input  logic        rst_n,
  input  logic        clk4,
  input  logic        clk4d,
  input  logic [3:0]  rq,
  input  logic [3:0]  fq,
  input  logic        rxen,
  input  logic        wclk,
  input  logic        rd_cmd,
  input  logic        base,
  input  logic [4:0]  offset,
  input  logic [2:0]  slip,
  output logic [15:0] rdata,
  output logic        rdata_valid,
  output logic        rdata_first
);
  // strobe side
  logic [3:0] write_pointer;
  logic [15:0] write_select;
  logic [7:0] fifo [16];
  logic pointer_rst_n;

  // Both clk4 and clk4d are stopped whenever these resets act, so they are released directly.
  assign pointer_rst_n = rst_n & rxen;

  // The entry is decoded on clk4 and held one-hot, because clk4d follows clk4 by only about
  // 1.3 ns and a decode of the pointer behind it would not fit at the slow corner.
  always_ff @(posedge clk4 or negedge pointer_rst_n)
    if (!pointer_rst_n) begin
      write_pointer <= '0;
      write_select <= '0;
    end else begin
      write_pointer <= write_pointer + 4'd1;
      write_select <= 16'd1 << write_pointer;
    end

  always_ff @(posedge clk4d or negedge rst_n)
    if (!rst_n) begin
      for (int i = 0; i < 16; i++) fifo[i] <= '0;
    end else begin
      for (int i = 0; i < 16; i++)
        if (write_select[i]) fifo[i] <= {fq[3], rq[3], fq[2], rq[2], fq[1], rq[1], fq[0], rq[0]};
    end

  // wclk side: schedule of the four words of a read
  localparam int SCHEDULE = 15;

  logic [SCHEDULE-1:0] commands;
  logic [3:0] start_cycle;
  logic start, in_burst;
  logic [1:0] word, next_word;
  logic burst_base, burst_base_fall;

  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) commands <= '0;
    else commands <= {commands[SCHEDULE-2:0], rd_cmd};

  // word 0 is registered start_cycle wclk periods after the command edge
  assign start_cycle = (offset == 5'd0) ? 4'd1 : 4'((offset + 5'd1) >> 1);
  assign start = (start_cycle == 4'd1) ? rd_cmd : commands[start_cycle - 4'd2];
  assign next_word = start ? 2'd0 : word;

  // entry window of a word
  function automatic logic [23:0] window(input logic base_bit, input logic [1:0] index);
    logic [3:0] first;
    first = {base_bit, 3'b000} + {1'b0, index, 1'b0};
    return {fifo[first + 4'd2], fifo[first + 4'd1], fifo[first]};
  endfunction

  // falling-edge sample for odd offsets
  logic [23:0] fall_sample;

  always_ff @(negedge wclk or negedge rst_n)
    if (!rst_n) begin
      fall_sample <= '0;
      burst_base_fall <= 1'b0;
    end else if (start || in_burst) begin
      fall_sample <= window(start ? base : burst_base_fall, next_word);
      if (start) burst_base_fall <= base;
    end

  logic [23:0] sample;

  always_comb begin
    if (offset[0]) sample = fall_sample;
    else sample = window(start ? base : burst_base, next_word);
  end

  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      rdata <= '0;
      rdata_valid <= 1'b0;
      rdata_first <= 1'b0;
      word <= '0;
      in_burst <= 1'b0;
      burst_base <= 1'b0;
    end else begin
      rdata_valid <= start | in_burst;
      rdata_first <= start;
      if (start || in_burst) begin
        rdata <= sample[5'(slip) +: 16];
        word <= next_word + 2'd1;
        in_burst <= (next_word != 2'd3);
      end
      if (start) burst_base <= base;
    end

endmodule
