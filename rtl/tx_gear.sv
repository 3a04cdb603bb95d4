// Write gearbox: wclk words to clk200 bytes, with the driver and boost enables
//
// A word is taken on a take edge (take_phase) and sent as two bytes on the next two edges, low
// byte first. Between bursts d repeats the last bit, so din never moves, and oe and en are low.
// The word and its request are sampled raw on every clk200 edge and chosen only on the edge
// after a take edge, because the take phase leaves them too little time for any logic.
module tx_gear (
  input  logic        rst_n,
  input  logic        clk200,
  input  logic        clk200_b,
  input  logic        request,
  input  logic [15:0] port_word,
  input  logic        pending,
  input  logic        trainer,
  input  logic        trainer_request,
  input  logic [15:0] trainer_word,
  input  logic        prbs_mode,
  input  logic [15:0] prbs_word,
  input  logic        boost_en,
  input  logic        take,
  output logic        stage_valid,
  output logic        byte_valid,
  output logic        busy,
  output logic [7:0]  d,
  output logic        oe,
  output logic        en
);
  // word samples
  logic taken, sampled_request, sampled_pending, sampled_trainer, sampled_trainer_request;
  logic sampled_prbs_mode;
  logic [15:0] sampled_port_word, sampled_trainer_word, sampled_prbs_word;

  always_ff @(posedge clk200 or negedge rst_n)
    if (!rst_n) begin
      taken <= 1'b0;
      sampled_request <= 1'b0;
      sampled_pending <= 1'b0;
      sampled_trainer <= 1'b0;
      sampled_trainer_request <= 1'b0;
      sampled_prbs_mode <= 1'b0;
      sampled_port_word <= '0;
      sampled_trainer_word <= '0;
      sampled_prbs_word <= '0;
    end else begin
      taken <= take;
      sampled_request <= request;
      sampled_pending <= pending;
      sampled_trainer <= trainer;
      sampled_trainer_request <= trainer_request;
      sampled_prbs_mode <= prbs_mode;
      sampled_port_word <= port_word;
      sampled_trainer_word <= trainer_word;
      sampled_prbs_word <= prbs_word;
    end

  // training has the port while it runs, PRBS mode replaces the data
  logic taken_valid;
  logic [15:0] taken_word;

  assign taken_valid = sampled_pending | (sampled_trainer ? sampled_trainer_request : sampled_request);
  assign taken_word = sampled_trainer ? sampled_trainer_word
                                      : (sampled_prbs_mode ? sampled_prbs_word : sampled_port_word);

  // word stage: the take edge's sample until the next take edge
  logic [15:0] stage, held_stage;
  logic held_valid;

  assign stage_valid = taken ? taken_valid : held_valid;
  assign stage = taken ? taken_word : held_stage;

  // bytes
  logic byte_valid_d, drive, drive_d;

  always_ff @(posedge clk200 or negedge rst_n)
    if (!rst_n) begin
      held_stage <= '0;
      held_valid <= 1'b0;
      byte_valid <= 1'b0;
      byte_valid_d <= 1'b0;
      drive <= 1'b0;
      drive_d <= 1'b0;
    end else begin
      held_stage <= stage;
      held_valid <= stage_valid;
      byte_valid <= stage_valid;
      byte_valid_d <= byte_valid;
      drive <= stage_valid | byte_valid;
      drive_d <= drive;
    end

  // The bytes leave on the fall of clk200_b, which ckdiv makes at the clk200 rise. Its short
  // tree keeps the launch inside the window that ser2 was run with.
  always_ff @(negedge clk200_b or negedge rst_n)
    if (!rst_n) d <= '0;
    else if (stage_valid) d <= take ? stage[15:8] : stage[7:0];
    else d <= {8{d[7]}};

  // The driver turns on half a period after the first byte and off one and a half periods
  // after the last, so it covers the serialiser latency of about one period. drive equals
  // byte_valid | byte_valid_d but comes from a flop of its own, so the half period to clk200_b
  // holds one gate.
  always_ff @(posedge clk200_b or negedge rst_n)
    if (!rst_n) begin
      oe <= 1'b0;
      en <= 1'b0;
    end else begin
      oe <= drive;
      en <= drive & boost_en;
    end

  // busy covers oe, which falls half a period after drive, from clk200 flops alone, because it
  // turns the read termination off and term is timed against clk200
  assign busy = stage_valid | byte_valid | byte_valid_d | drive_d;

endmodule
