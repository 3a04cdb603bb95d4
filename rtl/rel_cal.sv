// Release code from the speed of relring. A start pulse enables the ring, lets it and the
// synchroniser settle for SETTLE_CYCLES, then counts rising edges of the synchronised ring output
// over WINDOW_CYCLES wclk cycles. The count is compared with the table below, which holds the
// relring periods at which the release code steps, and the code is loaded when the window ends.
module rel_cal #(parameter int WINDOW_CYCLES = 64) (
  input  logic clk, rst_n,
  input  logic start,
  output logic busy, done,
  output logic relring_en,
  input  logic relring,
  output logic [7:0] count,
  output logic [2:0] code
);

  localparam int WCLK_PS = 10000;
  localparam int SETTLE_CYCLES = 8;
  localparam int CYCLE_BITS = $clog2(WINDOW_CYCLES + SETTLE_CYCLES + 1);
  localparam logic [CYCLE_BITS-1:0] WINDOW_START = CYCLE_BITS'(SETTLE_CYCLES);
  localparam logic [CYCLE_BITS-1:0] LAST_CYCLE = CYCLE_BITS'(SETTLE_CYCLES + WINDOW_CYCLES - 1);
  localparam int EDGE_BITS = $clog2(WINDOW_CYCLES + 1);
  localparam logic [2:0] RESET_CODE = 3'd1;

  // Code k + 1 is taken when the relring period is at most period_ps(k). In the loop bench the
  // boost width at each code grows about linearly with the relring period, and each breakpoint
  // is the period at which codes k and k + 1 lie evenly about 0.85 UI. benches/fit_release.py
  // fits them from loop runs at the typical, slow, fast and slow-with-low-poly corners, on the
  // extracted monitor and latch.
  function automatic int period_ps(input logic [2:0] index);
    case (index)
      3'd0: return 47700;
      3'd1: return 35000;
      3'd2: return 30900;
      3'd3: return 27900;
      3'd4: return 26400;
      3'd5: return 25800;
      default: return 25000;
    endcase
  endfunction

  // count at which code k + 1 starts, rounded to the nearest edge
  function automatic int threshold(input logic [2:0] index);
    return (WINDOW_CYCLES * WCLK_PS + period_ps(index) / 2) / period_ps(index);
  endfunction

  function automatic logic [2:0] code_of(input logic [EDGE_BITS-1:0] edges);
    logic [2:0] result;
    result = 3'd0;
    for (int k = 0; k < 7; k++) begin
      if (int'(edges) >= threshold(3'(k))) result = 3'(k + 1);
    end
    return result;
  endfunction

  // The ring output is at least two wclk periods long in each phase at the fastest corner, so a
  // two-flop synchroniser and an edge flop see every rising edge.
  logic [2:0] sync;
  logic rise;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync <= '0;
    else sync <= {sync[1:0], relring};
  end
  assign rise = sync[1] && !sync[2];

  // The code is taken from the full edge count, so a long window that saturates count still
  // reaches the fast codes.
  logic [CYCLE_BITS-1:0] cycle;
  logic [EDGE_BITS-1:0] edges, edges_next;
  assign edges_next = (cycle >= WINDOW_START && rise) ? edges + 1'b1 : edges;
  assign count = (int'(edges) > 255) ? 8'hff : 8'(edges);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0;
      done <= 1'b0;
      cycle <= '0;
      edges <= '0;
      code <= RESET_CODE;
    end else if (start) begin
      busy <= 1'b1;
      done <= 1'b0;
      cycle <= '0;
      edges <= '0;
    end else if (busy) begin
      cycle <= cycle + 1'b1;
      edges <= edges_next;
      if (cycle == LAST_CYCLE) begin
        busy <= 1'b0;
        done <= 1'b1;
        code <= code_of(edges_next);
      end
    end
  end

  assign relring_en = busy;

endmodule
