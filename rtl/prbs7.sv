// PRBS7 generator and checker, sixteen bits a word
//
// The generator runs x^7 + x^6 + 1 from 1111111 and advances one word a step. The checker
// predicts each received bit from the seven before it, using the first seven bits of every
// read burst as history only. Errors saturate at 255, and lock means the last two checked
// words were right. A word's error count is registered before it is added, so errors and
// lock follow the checked word by one clock.
module prbs7 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        gen_step,
  output logic [15:0] gen_word,
  input  logic        chk_valid,
  input  logic        chk_first,
  input  logic [15:0] chk_word,
  input  logic        clear,
  output logic [7:0]  errors,
  output logic        lock
);
  import dobbit_pkg::*;

  // The word on offer is held in a register, because it crosses to clk200 with only the
  // 2.5 ns of the worst take phase. gen_state is the state after that word.
  localparam logic [22:0] GEN_FIRST = prbs7_next16(7'h7f);

  logic [6:0] gen_state;
  logic [22:0] gen_next;

  assign gen_next = prbs7_next16(gen_state);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gen_state <= GEN_FIRST[22:16];
      gen_word <= GEN_FIRST[15:0];
    end else if (gen_step) begin
      gen_state <= gen_next[22:16];
      gen_word <= gen_next[15:0];
    end

  // checker
  // Every bit is predicted from the stream of the last history and this word at once, and the
  // errors are added in a tree, so no chain runs through the sixteen bits of a word.
  logic [6:0] history;
  logic history_full, full_before;
  logic [5:0] good_run;
  logic [6:0] history_next;
  logic [22:0] stream;
  logic [15:0] wrong;
  logic [4:0] word_errors;
  logic counted;
  logic [4:0] counted_errors;

  function automatic logic [4:0] count16(input logic [15:0] bits);
    logic [1:0] pairs [8];
    logic [2:0] quads [4];
    logic [3:0] octets [2];
    for (int i = 0; i < 8; i++) pairs[i] = 2'(bits[2 * i]) + 2'(bits[2 * i + 1]);
    for (int i = 0; i < 4; i++) quads[i] = 3'(pairs[2 * i]) + 3'(pairs[2 * i + 1]);
    for (int i = 0; i < 2; i++) octets[i] = 4'(quads[2 * i]) + 4'(quads[2 * i + 1]);
    return 5'(octets[0]) + 5'(octets[1]);
  endfunction

  always_comb begin
    full_before = history_full & ~chk_first;

    // stream[0] is the oldest history bit, stream[7 + i] is bit i of the word
    for (int j = 0; j < 7; j++) stream[j] = history[6 - j];
    for (int i = 0; i < 16; i++) stream[7 + i] = chk_word[i];

    // the first seven bits of a burst only fill the history
    for (int i = 0; i < 16; i++)
      wrong[i] = (full_before || i >= 7) && ((stream[i] ^ stream[i + 1]) != stream[i + 7]);
    word_errors = count16(wrong);

    for (int j = 0; j < 7; j++) history_next[6 - j] = stream[16 + j];
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= '0;
      history_full <= 1'b0;
      counted <= 1'b0;
      counted_errors <= '0;
    end else begin
      if (chk_valid) begin
        history <= history_next;
        // every word carries at least seven bits, so the history is full after it
        history_full <= 1'b1;
      end

      // a clear drops the word checked with it, as it did before the count was registered
      counted <= chk_valid && !clear;
      counted_errors <= word_errors;
    end

  // count and lock
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      errors <= '0;
      good_run <= '0;
      lock <= 1'b0;
    end else begin
      if (clear)
        errors <= '0;
      else if (counted)
        errors <= (9'(errors) + 9'(counted_errors) > 9'd255) ? 8'd255 : errors + 8'(counted_errors);

      if (clear || (counted && counted_errors != 0)) begin
        good_run <= '0;
        lock <= 1'b0;
      end else if (counted) begin
        if (good_run >= 6'd16) lock <= 1'b1;
        else good_run <= good_run + 6'd16;
      end
    end

endmodule
