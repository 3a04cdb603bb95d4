// prbs7 test: sequence from 1111111, checker errors, saturation and clear
`timescale 1ns / 1ps
module prbs7_tb;
  logic clk = 1'b0;
  logic rst_n;
  logic gen_step = 1'b0, chk_valid = 1'b0, chk_first = 1'b0, clear = 1'b0;
  logic [15:0] chk_word = '0;
  wire [15:0] gen_word;
  wire [7:0] errors;
  wire lock;

  prbs7 dut (.clk, .rst_n, .gen_step, .gen_word, .chk_valid, .chk_first, .chk_word, .clear,
             .errors, .lock);

  always #5 clk = ~clk;

  // first 64 bits of x^7 + x^6 + 1 from 1111111, first bit on the left
  localparam logic [63:0] FIRST_BITS = 64'b0000001000001100001010001111001000101100111010100111110100001110;

  int failures;
  logic [15:0] words [8];

  task automatic expect_equal(input string what, input int got, input int want);
    if (got != want) begin
      $display("FAIL %s: %0d, expected %0d", what, got, want);
      failures++;
    end
  endtask

  task automatic send(input logic [15:0] word, input logic first);
    chk_word <= word;
    chk_first <= first;
    chk_valid <= 1'b1;
    @(posedge clk);
    chk_valid <= 1'b0;
    chk_first <= 1'b0;
  endtask

  initial begin
    failures = 0;
    #1 rst_n = 1'b0;
    #11 rst_n = 1'b1;
    @(posedge clk);

    // generator against the known sequence, bit 0 of each word first
    for (int w = 0; w < 8; w++) begin
      words[w] = gen_word;
      gen_step <= 1'b1;
      @(posedge clk);
      gen_step <= 1'b0;
      @(posedge clk);
    end
    for (int i = 0; i < 64; i++)
      if (words[i / 16][i % 16] !== FIRST_BITS[63 - i]) begin
        $display("FAIL bit %0d of the sequence", i);
        failures++;
      end
    // period 127: word 8 onwards repeats with a one bit lag
    expect_equal("words differ", words[0] != words[1], 1);

    // a clean burst gives no errors and lock
    for (int w = 0; w < 4; w++) send(words[w], w == 0);
    @(posedge clk);
    expect_equal("errors of a clean burst", errors, 0);
    expect_equal("lock after a clean burst", lock, 1);

    // a new burst from elsewhere in the sequence re-seeds without errors
    for (int w = 4; w < 8; w++) send(words[w], w == 4);
    @(posedge clk);
    expect_equal("errors of a burst that re-seeds", errors, 0);

    // one wrong bit in a checked position counts; x^7 + x^6 + 1 sees it three times
    send(words[0], 1'b1);
    send(words[1] ^ 16'h0100, 1'b0);
    send(words[2], 1'b0);
    @(posedge clk);
    expect_equal("errors from one flipped bit", errors, 3);
    expect_equal("lock after an error", lock, 0);

    // saturation at 255 and clear
    for (int w = 0; w < 40; w++) send(~words[w % 8] ^ 16'h5a5a, 1'b0);
    @(posedge clk);
    expect_equal("saturated count", errors, 255);
    clear <= 1'b1;
    @(posedge clk);
    clear <= 1'b0;
    @(posedge clk);
    expect_equal("count after clear", errors, 0);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
