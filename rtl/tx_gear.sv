// Write gearbox: wclk words to clk200 bytes, with the driver and boost enables
//
// We sample wclk on the falling clk200 edge to find the rising clk200 edge mid-way between
// wclk edges (take), and freeze that choice shortly after reset so the write latency never
// moves. A word is taken on a take edge and sent as two bytes on the next two edges, low byte
// first. Between bursts d repeats the last bit, so din never moves, and oe and en are low.
module tx_gear (
  input  logic        rst_n,
  input  logic        wclk,
  input  logic        clk200,
  input  logic        clk200_b,
  input  logic        word_valid,
  input  logic [15:0] word,
  input  logic        boost_en,
  output logic        take,
  output logic        stage_valid,
  output logic        byte_valid,
  output logic        busy,
  output logic [7:0]  d,
  output logic        oe,
  output logic        en
);
  localparam int LOCK_CYCLES = 15;

  // wclk phase
  logic wclk_at_fall, wclk_seen, locked, safe;
  logic [3:0] lock_count;

  always_ff @(posedge clk200_b or negedge rst_n)
    if (!rst_n) wclk_at_fall <= 1'b0;
    else wclk_at_fall <= wclk;

  // wclk high just before a rising edge means that edge is safe; the same holds two edges on
  always_ff @(posedge clk200 or negedge rst_n)
    if (!rst_n) begin
      wclk_seen <= 1'b0;
      safe <= 1'b0;
      lock_count <= '0;
      locked <= 1'b0;
    end else begin
      wclk_seen <= wclk_at_fall;
      safe <= locked ? ~safe : wclk_seen;
      if (!locked) begin
        lock_count <= lock_count + 4'd1;
        locked <= (lock_count == 4'(LOCK_CYCLES));
      end
    end

  assign take = safe & locked;

  // word stage and bytes
  logic [15:0] stage;
  logic byte_valid_d;

  always_ff @(posedge clk200 or negedge rst_n)
    if (!rst_n) begin
      stage <= '0;
      stage_valid <= 1'b0;
      byte_valid <= 1'b0;
      byte_valid_d <= 1'b0;
      d <= '0;
    end else begin
      if (take) begin
        stage <= word;
        stage_valid <= word_valid;
      end
      byte_valid <= stage_valid;
      byte_valid_d <= byte_valid;
      if (stage_valid) d <= take ? stage[15:8] : stage[7:0];
      else d <= {8{d[7]}};
    end

  // The driver turns on half a period after the first byte and off one and a half periods
  // after the last, so it covers the serialiser latency of about one period.
  always_ff @(posedge clk200_b or negedge rst_n)
    if (!rst_n) begin
      oe <= 1'b0;
      en <= 1'b0;
    end else begin
      oe <= byte_valid | byte_valid_d;
      en <= (byte_valid | byte_valid_d) & boost_en;
    end

  assign busy = stage_valid | byte_valid | byte_valid_d | oe;

endmodule
