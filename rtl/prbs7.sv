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
  logic [6:0] history;
  logic [2:0] seeded;
  logic [5:0] good_run;
  logic [6:0] history_next;
  logic [2:0] seeded_next;
  logic [4:0] word_errors;

  always_comb begin
    history_next = history;
    seeded_next = chk_first ? 3'd0 : seeded;
    word_errors = '0;
    for (int i = 0; i < 16; i++) begin
      if (seeded_next == 3'd7)
        word_errors = word_errors + 5'((history_next[6] ^ history_next[5]) != chk_word[i]);
      else
        seeded_next = seeded_next + 3'd1;
      history_next = {history_next[5:0], chk_word[i]};
    end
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
