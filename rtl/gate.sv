// Read gate, rxdiv enable and read termination
//
// Each edge of the gate has its own position: a clk200 count toggles a flop, a clk200_b flop
// can delay it by half a period, and a fixed chain ck0, ck270, ck180, ck90 (three quarters of
// a 400 MHz period a hop) retimes it, with the phase picking the tap. The gate is the XOR of
// the open and close chains, so it opens at the trained position and closes 65 UI later. rxen
// and term rise before the gate opens and drop after the last gate closes, and a gate that
// opens in the meantime cancels the drop.
module gate (
  input  logic       rst_n,
  input  logic       clk200,
  input  logic       clk200_b,
  input  logic       ck0,
  input  logic       ck90,
  input  logic       ck180,
  input  logic       ck270,
  input  logic       take,
  input  logic       rd_cmd,
  input  logic [7:0] position,
  input  logic       tx_busy,
  output logic       gate,
  output logic       rxen,
  output logic       term,
  output logic       base,
  output logic       busy
);
  import dobbit_pkg::*;

  localparam int HISTORY = 42;

  // close position from the open position
  logic [5:0] open_coarse, close_coarse;
  logic       open_half, close_half;
  logic [1:0] open_phase, close_phase;
  logic [8:0] close_fields;
  logic [4:0] close_hop;

  assign open_coarse = {1'b0, position[7:3]};
  assign open_half = position[2];
  assign open_phase = position[1:0];
  assign close_fields = gate_fields(gate_offset(open_coarse, open_half, open_phase) + 9'(GATE_CLOSE_UI));
  assign close_coarse = close_fields[8:3];
  assign close_half = close_fields[2];
  assign close_phase = close_fields[1:0];

  // launch flop to close tap, in UI: 4 for the first hop, 4 more with half, 3 a hop
  assign close_hop = 5'd4 + (close_half ? 5'd4 : 5'd0) + 5'(close_phase) * 5'd3;

  // command history, one bit a clk200 period
  logic [HISTORY-1:0] history;
  logic open_event, close_event, term_event;

  always_ff @(posedge clk200 or negedge rst_n)
    if (!rst_n) history <= '0;
    else history <= {history[HISTORY-2:0], take & rd_cmd};

  assign open_event = history[open_coarse];
  assign close_event = history[close_coarse];
  assign term_event = history[(open_coarse == 6'd0) ? 6'd0 : open_coarse - 6'd1];

  // launch toggles
  logic open_toggle, close_toggle, open_toggle_b, close_toggle_b;

  always_ff @(posedge clk200 or negedge rst_n)
    if (!rst_n) begin
      open_toggle <= 1'b0;
      close_toggle <= 1'b0;
    end else begin
      open_toggle <= open_toggle ^ open_event;
      close_toggle <= close_toggle ^ close_event;
    end

  always_ff @(posedge clk200_b or negedge rst_n)
    if (!rst_n) begin
      open_toggle_b <= 1'b0;
      close_toggle_b <= 1'b0;
    end else begin
      open_toggle_b <= open_toggle;
      close_toggle_b <= close_toggle;
    end

  // retiming chains
  logic [3:0] open_tap, close_tap;
  logic open_ck0, open_ck270, open_ck180, open_ck90;
  logic close_ck0, close_ck270, close_ck180, close_ck90;

  always_ff @(posedge ck0 or negedge rst_n)
    if (!rst_n) begin
      open_ck0 <= 1'b0;
      close_ck0 <= 1'b0;
    end else begin
      open_ck0 <= open_half ? open_toggle_b : open_toggle;
      close_ck0 <= close_half ? close_toggle_b : close_toggle;
    end

  always_ff @(posedge ck270 or negedge rst_n)
    if (!rst_n) begin
      open_ck270 <= 1'b0;
      close_ck270 <= 1'b0;
    end else begin
      open_ck270 <= open_ck0;
      close_ck270 <= close_ck0;
    end

  always_ff @(posedge ck180 or negedge rst_n)
    if (!rst_n) begin
      open_ck180 <= 1'b0;
      close_ck180 <= 1'b0;
    end else begin
      open_ck180 <= open_ck270;
      close_ck180 <= close_ck270;
    end

  always_ff @(posedge ck90 or negedge rst_n)
    if (!rst_n) begin
      open_ck90 <= 1'b0;
      close_ck90 <= 1'b0;
    end else begin
      open_ck90 <= open_ck180;
      close_ck90 <= close_ck180;
    end

  assign open_tap = {open_ck90, open_ck180, open_ck270, open_ck0};
  assign close_tap = {close_ck90, close_ck180, close_ck270, close_ck0};
  assign gate = open_tap[open_phase] ^ close_tap[close_phase];

  // rxen and term
  logic [1:0] gates_open, terms_open;
  logic [2:0] rxen_wait, term_wait;
  logic [1:0] gates_after, terms_after;
  logic term_on;

  assign gates_after = gates_open + 2'(open_event) - 2'(close_event);
  assign terms_after = terms_open + 2'(term_event) - 2'(close_event);

  always_ff @(posedge clk200 or negedge rst_n)
    if (!rst_n) begin
      gates_open <= '0;
      terms_open <= '0;
      rxen <= 1'b0;
      term_on <= 1'b0;
      rxen_wait <= '0;
      term_wait <= '0;
      base <= 1'b0;
    end else begin
      gates_open <= gates_after;
      terms_open <= terms_after;

      if (open_event) begin
        rxen <= 1'b1;
        rxen_wait <= '0;
        base <= rxen ? ~base : 1'b0;
      end else if (close_event && gates_after == 2'd0) begin
        rxen_wait <= 3'd2 + 3'((close_hop + 5'd7) >> 3);
      end else if (rxen_wait != 3'd0) begin
        rxen_wait <= rxen_wait - 3'd1;
        if (rxen_wait == 3'd1) rxen <= 1'b0;
      end

      if (term_event) begin
        term_on <= 1'b1;
        term_wait <= '0;
      end else if (close_event && terms_after == 2'd0) begin
        term_wait <= 3'((close_hop + 5'd2 + 5'd7) >> 3);
      end else if (term_wait != 3'd0) begin
        term_wait <= term_wait - 3'd1;
        if (term_wait == 3'd1) term_on <= 1'b0;
      end
    end

  assign term = term_on & ~tx_busy;
  assign busy = (history != '0) | (gates_open != 2'd0) | rxen | term_on;

endmodule
