// Read gearbox: strobe-side FIFO of nibble pairs, bit slip and 8:16 on wclk
//
// Each clk4d edge writes one deser4 load (rq0, fq0, rq1, ... fq3) into a 16-entry FIFO. The
// write pointer is a one-hot ring on clk4d, held at entry 0 while rxen is low, so a burst
// after a pause fills entries 0 to 7 and one that follows without a pause fills 8 to 15. The wclk side reads
// two entries a word at a trained offset after rd_cmd with no synchroniser, and odd offsets
// sample on the falling wclk edge half a period before rdata is registered.
module rx_gear (
  input  logic        rst_n,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic        clk4,
  /* verilator lint_on UNUSEDSIGNAL */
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
  logic [15:0] write_select;
  logic [7:0] fifo [16];
  logic pointer_rst_n;

  // Both clk4 and clk4d are stopped whenever these resets act, so they are released directly.
  assign pointer_rst_n = rst_n & rxen;

  // The ring moves on the edge that writes, so the select has a whole clk4d period.
  always_ff @(posedge clk4d or negedge pointer_rst_n)
    if (!pointer_rst_n) write_select <= 16'd1;
    else write_select <= {write_select[14:0], write_select[15]};

  // Each entry's clock is gated by its select, latched while clk4d is low, so rq and fq go
  // straight to plain flops: they settle only shortly before clk4d, too late for an enable mux.
  // The entries have no reset, and a read of an entry written since reset never sees that.
  logic [15:0] write_enable;

  always_latch
    if (!clk4d) write_enable = write_select;

  for (genvar i = 0; i < 16; i++) begin : g_entry
    logic entry_clock;
    logic [7:0] entry;

    assign entry_clock = clk4d & write_enable[i];

    always_ff @(posedge entry_clock)
      entry <= {fq[3], rq[3], fq[2], rq[2], fq[1], rq[1], fq[0], rq[0]};

    assign fifo[i] = entry;
  end

  // wclk side: schedule of the four words of a read
  localparam int SCHEDULE = 15;

  logic [SCHEDULE-1:0] commands;
  logic [3:0] start_cycle;
  logic start, start_early, in_burst;
  logic [1:0] word, next_word;
  logic burst_base, burst_base_fall;

  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) commands <= '0;
    else commands <= {commands[SCHEDULE-2:0], rd_cmd};

  // Word 0 is registered start_cycle wclk periods after the command edge. From two periods on,
  // the start is looked up a period early and registered, because the odd offsets leave it
  // half a period to the falling-edge sample.
  assign start_cycle = (offset == 5'd0) ? 4'd1 : 4'((offset + 5'd1) >> 1);
  assign start = (start_cycle == 4'd1) ? rd_cmd : start_early;

  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) start_early <= 1'b0;
    else start_early <= (start_cycle == 4'd2) ? rd_cmd : commands[start_cycle - 4'd3];
  assign next_word = start ? 2'd0 : word;

  // Entry windows of every word in both halves. Only the FIFO entries are in the 5 ns read
  // path, so the word is picked by next_word, whose start and counter come from wclk, and the
  // half and the falling-edge sample are chosen behind rdata's flops.
  logic [23:0] windows [2][4];

  for (genvar h = 0; h < 2; h++) begin : g_half
    for (genvar i = 0; i < 4; i++) begin : g_word
      localparam int FIRST = 8 * h + 2 * i;
      assign windows[h][i] = {fifo[(FIRST + 2) % 16], fifo[FIRST + 1], fifo[FIRST]};
    end
  end

  logic [23:0] window_low, window_high;

  always_comb begin
    window_low = windows[0][next_word];
    window_high = windows[1][next_word];
  end

  // Falling-edge sample for odd offsets. It is taken on every falling edge, because rdata reads
  // it only when start or in_burst, which hold across the half period before.
  logic [23:0] fall_sample;

  always_ff @(negedge wclk or negedge rst_n)
    if (!rst_n) begin
      fall_sample <= '0;
      burst_base_fall <= 1'b0;
    end else begin
      fall_sample <= (start ? base : burst_base_fall) ? window_high : window_low;
      if (start) burst_base_fall <= base;
    end

  // The word is loaded from both halves and from the falling-edge sample, and the registered
  // half and the offset's parity pick rdata behind the flops. Their clock is gated by the load
  // enable, latched while wclk is low as the FIFO entries' is, so they take no enable mux.
  logic load_enable, rdata_clock, rdata_high_half;
  logic [15:0] rdata_low, rdata_high, rdata_fall;

  always_latch
    if (!wclk) load_enable = start | in_burst;

  assign rdata_clock = wclk & load_enable;

  always_ff @(posedge rdata_clock or negedge rst_n)
    if (!rst_n) {rdata_high_half, rdata_low, rdata_high, rdata_fall} <= '0;
    else begin
      rdata_high_half <= start ? base : burst_base;
      rdata_low <= window_low[5'(slip) +: 16];
      rdata_high <= window_high[5'(slip) +: 16];
      rdata_fall <= fall_sample[5'(slip) +: 16];
    end

  assign rdata = offset[0] ? rdata_fall : (rdata_high_half ? rdata_high : rdata_low);

  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      rdata_valid <= 1'b0;
      rdata_first <= 1'b0;
      word <= '0;
      in_burst <= 1'b0;
      burst_base <= 1'b0;
    end else begin
      rdata_valid <= start | in_burst;
      rdata_first <= start;
      if (start || in_burst) begin
        word <= next_word + 2'd1;
        in_burst <= (next_word != 2'd3);
      end
      if (start) burst_base <= base;
    end

endmodule
