// Read gate, rxdiv enable and read termination
//
// Each edge of the gate has its own position: a clk200 count toggles a flop, a clk200_b flop
// can delay it by half a period, and a fixed chain ck0, ck270, ck180, ck90 (three quarters of
// a 400 MHz period a hop) retimes it, with the phase picking the tap. ck0 samples both toggle
// copies and the half is chosen behind it, so the hop from clk200 holds no logic. The gate is the XOR of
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
  input  logic       apply,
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

  // Position fields, loaded on apply with the codes. The close edge lies GATE_CLOSE_UI after
  // the open edge, so its half and phase, the hop count behind them and the coarse step of 7 to
  // 9 follow from the open half and phase alone, and they are read from a table of eight.
  function automatic logic [14:0] close_of(input logic [2:0] fine);
    logic [8:0] close_step;
    logic [4:0] close_hop;
    close_step = gate_fields(gate_offset(6'd0, fine[2], fine[1:0]) + 9'(GATE_CLOSE_UI));

    // launch flop to close tap, in UI: 4 for the first hop, 4 more with half, 3 a hop
    close_hop = 5'd4 + (close_step[2] ? 5'd4 : 5'd0) + 5'(close_step[1:0]) * 5'd3;

    return {close_step, 3'd2 + 3'((close_hop + 5'd7) >> 3), 3'((close_hop + 5'd2 + 5'd7) >> 3)};
  endfunction

  localparam logic [119:0] CLOSE_TABLE = {close_of(3'd7), close_of(3'd6), close_of(3'd5),
                                          close_of(3'd4), close_of(3'd3), close_of(3'd2),
                                          close_of(3'd1), close_of(3'd0)};

  // taps {ck90, ck180, ck270, ck0 of the clk200_b copy, ck0 of the clk200 copy}
  function automatic logic [4:0] tap_select(input logic half, input logic [1:0] phase);
    return (phase == 2'd0) ? (half ? 5'b00010 : 5'b00001) : 5'(5'b00010 << phase);
  endfunction

  function automatic logic [35:0] position_fields(input logic [7:0] sample);
    logic [14:0] close;
    logic [5:0] coarse;
    close = CLOSE_TABLE[15 * sample[2:0] +: 15];
    coarse = {1'b0, sample[7:3]};
    return {coarse,
            coarse + close[14:9],
            (coarse == 6'd0) ? 6'd0 : coarse - 6'd1,
            sample[2],
            close[8],
            tap_select(sample[2], sample[1:0]),
            tap_select(close[8], close[7:6]),
            close[5:0]};
  endfunction

  localparam logic [35:0] FIELDS_RESET = position_fields(GATE_POSITION_RESET);

  logic [35:0] fields;
  logic [5:0] open_coarse, close_coarse, term_coarse;
  logic       open_half, close_half;
  logic [4:0] open_select, close_select;
  logic [2:0] rxen_hold, term_hold;

  always_ff @(posedge clk200 or negedge rst_n)
    if (!rst_n) fields <= FIELDS_RESET;
    else if (apply) fields <= position_fields(position);

  assign {open_coarse, close_coarse, term_coarse, open_half, close_half, open_select, close_select,
          rxen_hold, term_hold} = fields;

  // Command history, one bit a clk200 period. rd_cmd is sampled on every edge and counts only
  // from a take edge's sample, so it reaches a flop with no logic in front.
  logic [HISTORY-1:0] history;
  logic [HISTORY-1:1] history_older;
  logic taken, read_sample;
  logic open_event, close_event, term_event;

  always_ff @(posedge clk200 or negedge rst_n)
    if (!rst_n) begin
      taken <= 1'b0;
      read_sample <= 1'b0;
      history_older <= '0;
    end else begin
      taken <= take;
      read_sample <= rd_cmd;
      history_older <= history[HISTORY-2:0];
    end

  assign history = {history_older, taken & read_sample};

  // Events are looked up a period early from the history one place back, so only a register
  // stands between the 42-way select and the logic below. The close position is never 0.
  logic open_early, close_early, term_early;

  always_ff @(posedge clk200 or negedge rst_n)
    if (!rst_n) begin
      open_early <= 1'b0;
      close_early <= 1'b0;
      term_early <= 1'b0;
    end else begin
      open_early <= (open_coarse == 6'd0) ? 1'b0 : history[open_coarse - 6'd1];
      close_early <= history[close_coarse - 6'd1];
      term_early <= (term_coarse == 6'd0) ? 1'b0 : history[term_coarse - 6'd1];
    end

  assign open_event = (open_coarse == 6'd0) ? history[0] : open_early;
  assign close_event = close_early;
  assign term_event = (term_coarse == 6'd0) ? history[0] : term_early;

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
  logic [4:0] open_tap, close_tap;
  logic open_ck0, open_ck0_b, open_ck270, open_ck180, open_ck90;
  logic close_ck0, close_ck0_b, close_ck270, close_ck180, close_ck90;

  always_ff @(posedge ck0 or negedge rst_n)
    if (!rst_n) begin
      open_ck0 <= 1'b0;
      open_ck0_b <= 1'b0;
      close_ck0 <= 1'b0;
      close_ck0_b <= 1'b0;
    end else begin
      open_ck0 <= open_toggle;
      open_ck0_b <= open_toggle_b;
      close_ck0 <= close_toggle;
      close_ck0_b <= close_toggle_b;
    end

  always_ff @(posedge ck270 or negedge rst_n)
    if (!rst_n) begin
      open_ck270 <= 1'b0;
      close_ck270 <= 1'b0;
    end else begin
      open_ck270 <= open_half ? open_ck0_b : open_ck0;
      close_ck270 <= close_half ? close_ck0_b : close_ck0;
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

  assign open_tap = {open_ck90, open_ck180, open_ck270, open_ck0_b, open_ck0};
  assign close_tap = {close_ck90, close_ck180, close_ck270, close_ck0_b, close_ck0};
  assign gate = (|(open_tap & open_select)) ^ (|(close_tap & close_select));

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
        rxen_wait <= rxen_hold;
      end else if (rxen_wait != 3'd0) begin
        rxen_wait <= rxen_wait - 3'd1;
        if (rxen_wait == 3'd1) rxen <= 1'b0;
      end

      if (term_event) begin
        term_on <= 1'b1;
        term_wait <= '0;
      end else if (close_event && terms_after == 2'd0) begin
        term_wait <= term_hold;
      end else if (term_wait != 3'd0) begin
        term_wait <= term_wait - 3'd1;
        if (term_wait == 3'd1) term_on <= 1'b0;
      end
    end

  assign term = term_on & ~tx_busy;
  assign busy = (history != '0) | (gates_open != 2'd0) | rxen | term_on;

endmodule
