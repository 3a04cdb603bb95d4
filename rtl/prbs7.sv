// PRBS7 generator and checker, sixteen bits a word
//
// The generator runs x^7 + x^6 + 1 from 1111111 and advances one word a step. The checker
// predicts each received bit from the seven before it, using the first seven bits of every
// read burst as history only. Errors saturate at 255, and lock means the last two checked
// words were right.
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

  logic [6:0] gen_state;
  logic [22:0] gen_next;

  assign gen_next = prbs7_next16(gen_state);
  assign gen_word = gen_next[15:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) gen_state <= 7'h7f;
    else if (gen_step) gen_state <= gen_next[22:16];

  // checker
  // Every bit is predicted from the stream of the last history and this word at once, and the
  // errors are added in a tree, so no chain runs through the sixteen bits of a word.
  logic [6:0] history;
  logic [2:0] seeded;
  logic [5:0] good_run;
  logic [6:0] history_next;
  logic [2:0] seeded_next;
  logic [2:0] seeded_start;
  logic [22:0] stream;
  logic [15:0] wrong;
  logic [4:0] word_errors;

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
    seeded_start = chk_first ? 3'd0 : seeded;

    // stream[0] is the oldest history bit, stream[7 + i] is bit i of the word
    for (int j = 0; j < 7; j++) stream[j] = history[6 - j];
    for (int i = 0; i < 16; i++) stream[7 + i] = chk_word[i];

    // the first 7 - seeded_start bits only fill the history
    for (int i = 0; i < 16; i++)
      wrong[i] = (5'(i) + 5'(seeded_start) >= 5'd7) && ((stream[i] ^ stream[i + 1]) != stream[i + 7]);
    word_errors = count16(wrong);

    // every word carries at least seven bits, so the history is full after it
    seeded_next = 3'd7;
    for (int j = 0; j < 7; j++) history_next[6 - j] = stream[16 + j];
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= '0;
      seeded <= '0;
      errors <= '0;
      good_run <= '0;
      lock <= 1'b0;
    end else begin
      if (chk_valid) begin
        history <= history_next;
        seeded <= seeded_next;
      end

      if (clear)
        errors <= '0;
      else if (chk_valid)
        errors <= (9'(errors) + 9'(word_errors) > 9'd255) ? 8'd255 : errors + 8'(word_errors);

      if (clear || (chk_valid && word_errors != 0)) begin
        good_run <= '0;
        lock <= 1'b0;
      end else if (chk_valid && seeded_next == 3'd7) begin
        if (good_run >= 6'd16) lock <= 1'b1;
        else good_run <= good_run + 6'd16;
      end
    end

endmodule
