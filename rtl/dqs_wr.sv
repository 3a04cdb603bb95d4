// Write strobe pattern, in the bit order of d
module dqs_wr (
  input  logic       rst_n,
  input  logic       clk200,
  input  logic       start,
  input  logic       byte_next,
  input  logic       byte_now,
  output logic [7:0] dqs_d,
  output logic       dqs_oe
);
  // one period low before the first byte (preamble) and one after the last (postamble)
  always_ff @(posedge clk200 or negedge rst_n)
    if (!rst_n) begin
      dqs_d <= '0;
      dqs_oe <= 1'b0;
    end else begin
      dqs_d <= byte_next ? 8'b0101_0101 : 8'h00;
      dqs_oe <= start | byte_next | byte_now;
    end

endmodule
