// Write phase search: the clk200 rising edge mid-way between wclk edges
//
// We sample wclk on the rising edge of clk200_b to find the rising clk200 edge mid-way between
// wclk edges (take), and freeze that choice shortly after reset so the write latency never
// moves. A lane has one search, and its take feeds every write gearbox, the strobe pattern and
// the read gate, so no two bits can lock a clk200 period apart.
module take_phase (
  input  logic rst_n,
  input  logic wclk,
  input  logic clk200,
  input  logic clk200_b,
  output logic take
);
  localparam int LOCK_CYCLES = 15;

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

endmodule
