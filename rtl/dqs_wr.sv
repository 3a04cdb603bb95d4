// Write strobe pattern, in the bit order of d, and the DQS driver enable
module dqs_wr (
  input  logic       rst_n,
  input  logic       clk200,
  input  logic       clk200_b,
  input  logic       byte_next,
  input  logic       byte_now,
  output logic [7:0] dqs_d,
  output logic       dqs_oe
);
  // The pattern leaves on the fall of clk200_b, at the clk200 rise, as d does.
  always_ff @(negedge clk200_b or negedge rst_n)
    if (!rst_n) dqs_d <= '0;
    else dqs_d <= byte_next ? 8'b0101_0101 : 8'h00;

  // The enable moves as tx_gear's oe does: on half a period after the first strobe byte leaves
  // and off one and a half periods after the last. The serialiser takes about one period, so
  // the strobe is driven low for about 4 UI before its first edge (preamble) and after its
  // last (postamble). drive has a flop of its own so the half period to clk200_b holds no logic.
  logic drive;

  always_ff @(posedge clk200 or negedge rst_n)
    if (!rst_n) drive <= 1'b0;
    else drive <= byte_next | byte_now;

  always_ff @(posedge clk200_b or negedge rst_n)
    if (!rst_n) dqs_oe <= 1'b0;
    else dqs_oe <= drive;

endmodule
