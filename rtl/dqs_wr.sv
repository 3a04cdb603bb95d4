// Write strobe pattern, in the bit order of d
module dqs_wr (
  input  logic       rst_n,
  input  logic       clk200,
  input  logic       clk200_b,
  input  logic       start,
  input  logic       byte_next,
  input  logic       byte_now,
  output logic [7:0] dqs_d,
  output logic       dqs_oe
);
  // One period low before the first byte (preamble) and one after the last (postamble). The
  // pattern leaves on the fall of clk200_b, at the clk200 rise, as d does.
  always_ff @(negedge clk200_b or negedge rst_n)
    if (!rst_n) dqs_d <= '0;
    else dqs_d <= byte_next ? 8'b0101_0101 : 8'h00;

  always_ff @(posedge clk200 or negedge rst_n)
    if (!rst_n) dqs_oe <= 1'b0;
    else dqs_oe <= start | byte_next | byte_now;

endmodule
