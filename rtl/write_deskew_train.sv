// Per-bit write deskew training (wclk)
//
// Once reads are trained, we set every bit's transmit delay to one code, write four known bursts
// to the DRAM, read each back and judge each bit on its own. The sweep runs over
// the bits' position against the DRAM's strobe, bit code less DQS code, from -63 to +63: first
// with the DQS transmit code at 63 and the bit codes rising from 0 to 63, then with the DQS code
// at 0 and the bit codes rising from 1. Each bit notes both edges of its write eye (a run of fails,
// then of passes, then of fails) and is set to the middle of its eye, with the DQS code the
// smallest that lets every bit reach its middle. A bit that misses an edge, or that reads could
// not train, gets its own time-out flag.
module write_deskew_train #(
  parameter int BITS = 8,
  parameter int TRIAL_GAP = 8,
  parameter int TRIAL_TAIL = 40,
  parameter int SETTLE = 4,
  parameter int STEP_LIMIT = 65535,
  parameter int EDGE_RUN = 4
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              clear,
  input  logic [BITS-1:0]   skip,
  output logic              busy,
  output logic [1:0]        failed,
  output logic [BITS-1:0]   timeout,

  output logic              set_codes,
  output logic [6*BITS-1:0] new_codes,
  output logic [5:0]        new_dqs,

  output logic              wr_req,
  output logic [15:0]       wdata,
  output logic              rd_req,
  input  logic [16*BITS-1:0] rdata,
  input  logic              rdata_valid,
  input  logic              rdata_first
);
  // A 64-bit stretch of PRBS7 that starts 1, 0 and ends 0, and the same with its first two bits
  // swapped. The first strobe edge of a burst follows the preamble, so the first two bits see the
  // narrowest eye, and they depend on the last bit of the burst before. Sent as A, ~A, ~C, C, the
  // first two bits meet every one of 10 and 01 after a 0 and after a 1.
  localparam logic [63:0] PATTERN_A = 64'h03fa_a677_4b1b_dad9;
  localparam logic [63:0] PATTERN_C = PATTERN_A ^ 64'h3;
  localparam logic [6:0] MIDDLE = 7'd63;
  localparam logic [6:0] POINT_LAST = 7'd126;

  typedef enum logic [1:0] {
    PHASE_IDLE,
    PHASE_SWEEP,
    PHASE_PLACE,
    PHASE_WRAP
  } phase_t;

  typedef enum logic [2:0] {
    TRIAL_SETTLE,
    TRIAL_WRITE,
    TRIAL_GAP_WAIT,
    TRIAL_COLLECT,
    TRIAL_JUDGE
  } trial_t;

  // a bit's progress through its eye
  typedef enum logic [1:0] {
    SEEK_FAIL,
    SEEK_PASS,
    IN_EYE,
    CLOSED
  } edge_t;

  phase_t      phase;
  trial_t      trial;
  logic [16:0] phase_cycles;
  logic [7:0]  trial_cycles;
  logic [1:0]  word_count;
  logic        seen_words;
  logic [1:0]  burst;
  logic [BITS-1:0] bit_pass;
  logic [1:0]  wrap_count;
  logic [6:0]  point;

  // per-bit sweep state
  edge_t       state [BITS];
  logic [2:0]  run [BITS];
  logic [6:0]  left [BITS];
  logic [6:0]  right [BITS];
  logic [BITS-1:0] closed;

  always_comb
    for (int k = 0; k < BITS; k++) closed[k] = state[k] == CLOSED;

  // trial words
  logic [63:0] pattern;
  logic [15:0] expected;
  assign pattern = (burst[1] ? PATTERN_C : PATTERN_A) ^ {64{burst[1] ^ burst[0]}};
  assign expected = pattern[{word_count, 4'b0} +: 16];

  logic [BITS-1:0] word_right;
  always_comb
    for (int k = 0; k < BITS; k++) word_right[k] = (rdata[16*k +: 16] == expected);

  // codes of the next sweep point
  logic [6:0] point_next;
  logic [5:0] code_next, dqs_next;
  always_comb begin
    point_next = point + 7'd1;
    code_next = (point_next > MIDDLE) ? 6'(point_next - MIDDLE) : point_next[5:0];
    dqs_next = (point_next > MIDDLE) ? 6'd0 : 6'd63;
  end

  // judged sweep point: each edge needs a run of equal results
  edge_t      state_next [BITS];
  logic [2:0] run_next [BITS];
  logic [BITS-1:0] opens, closes;

  always_comb
    for (int k = 0; k < BITS; k++) begin
      state_next[k] = state[k];
      run_next[k] = run[k];
      opens[k] = 1'b0;
      closes[k] = 1'b0;
      if (!skip[k] && state[k] != CLOSED) begin
        // a result that breaks the run starts it again
        if (bit_pass[k] == (state[k] == SEEK_PASS)) begin
          if (run[k] + 3'd1 == 3'(EDGE_RUN)) begin
            run_next[k] = '0;
            case (state[k])
              SEEK_FAIL: state_next[k] = SEEK_PASS;
              SEEK_PASS: begin
                state_next[k] = IN_EYE;
                opens[k] = 1'b1;
              end
              default: begin
                state_next[k] = CLOSED;
                closes[k] = 1'b1;
              end
            endcase
          end else begin
            run_next[k] = run[k] + 3'd1;
          end
        end else begin
          run_next[k] = '0;
        end
      end
    end

  logic [BITS-1:0] closed_next;
  always_comb
    for (int k = 0; k < BITS; k++) closed_next[k] = state_next[k] == CLOSED;

  // middle of each closed eye, and the DQS code that brings the earliest middle to code 0
  logic [6:0] middle [BITS];
  logic [6:0] smallest_middle;
  logic [5:0] dqs_code;
  logic [6*BITS-1:0] placed;
  logic       beyond;

  always_comb begin
    smallest_middle = POINT_LAST;
    for (int k = 0; k < BITS; k++) begin
      middle[k] = 7'((8'(left[k]) + 8'(right[k])) >> 1);
      if (closed[k] && middle[k] < smallest_middle) smallest_middle = middle[k];
    end
    dqs_code = (smallest_middle < MIDDLE) ? 6'(MIDDLE - smallest_middle) : 6'd0;

    // A middle past code 63 is clamped there; the bit keeps part of its eye.
    beyond = 1'b0;
    for (int k = 0; k < BITS; k++) begin
      logic [7:0] code;
      code = 8'(middle[k]) + 8'(dqs_code) - 8'(MIDDLE);
      if (!closed[k]) begin
        placed[6*k +: 6] = dqs_code;
      end else if (code > 8'd63) begin
        placed[6*k +: 6] = 6'd63;
        beyond = 1'b1;
      end else begin
        placed[6*k +: 6] = code[5:0];
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= PHASE_IDLE;
      trial <= TRIAL_SETTLE;
      phase_cycles <= '0;
      trial_cycles <= '0;
      word_count <= '0;
      seen_words <= 1'b0;
      burst <= '0;
      bit_pass <= '0;
      wrap_count <= '0;
      point <= '0;
      for (int k = 0; k < BITS; k++) begin
        state[k] <= SEEK_FAIL;
        run[k] <= '0;
        left[k] <= '0;
        right[k] <= '0;
      end
      busy <= 1'b0;
      failed <= '0;
      timeout <= '0;
      set_codes <= 1'b0;
      new_codes <= '0;
      new_dqs <= '0;
      wr_req <= 1'b0;
      wdata <= '0;
      rd_req <= 1'b0;
    end else begin
      set_codes <= 1'b0;
      wr_req <= 1'b0;
      rd_req <= 1'b0;
      phase_cycles <= phase_cycles + 17'd1;

      case (phase)
        PHASE_IDLE:
          if (start) begin
            phase <= PHASE_SWEEP;
            phase_cycles <= '0;
            busy <= 1'b1;
            failed <= '0;
            timeout <= '0;
            for (int k = 0; k < BITS; k++) begin
              state[k] <= SEEK_FAIL;
              run[k] <= '0;
            end
            point <= '0;
            set_codes <= 1'b1;
            new_codes <= '0;
            new_dqs <= 6'd63;
            trial <= TRIAL_SETTLE;
            trial_cycles <= '0;
          end else if (clear) begin
            failed <= '0;
            timeout <= '0;
          end

        // the cycle limit ends the sweep with the edges found so far
        PHASE_SWEEP:
          if (phase_cycles == 17'(STEP_LIMIT)) begin
            timeout <= ~closed;
            phase <= PHASE_PLACE;
          end else begin
            trial_cycles <= trial_cycles + 8'd1;
            case (trial)
              TRIAL_SETTLE:
                if (trial_cycles == 8'(SETTLE)) begin
                  trial <= TRIAL_WRITE;
                  trial_cycles <= '0;
                  word_count <= '0;
                  wr_req <= 1'b1;
                  wdata <= pattern[15:0];
                end

              TRIAL_WRITE: begin
                word_count <= word_count + 2'd1;
                wdata <= pattern[{word_count + 2'd1, 4'b0} +: 16];
                if (word_count == 2'd2) begin
                  trial <= TRIAL_GAP_WAIT;
                  trial_cycles <= '0;
                end
              end

              TRIAL_GAP_WAIT:
                if (trial_cycles == 8'(TRIAL_GAP)) begin
                  rd_req <= 1'b1;
                  trial <= TRIAL_COLLECT;
                  trial_cycles <= '0;
                  word_count <= '0;
                  seen_words <= 1'b0;
                  if (burst == 2'd0) bit_pass <= '1;
                end

              TRIAL_COLLECT: begin
                if (rdata_valid && (rdata_first || word_count != 2'd0)) begin
                  bit_pass <= bit_pass & word_right;
                  word_count <= word_count + 2'd1;
                  if (rdata_first) seen_words <= 1'b1;
                end
                // a point is judged once all four bursts have come back
                if (trial_cycles == 8'(TRIAL_TAIL)) begin
                  burst <= burst + 2'd1;
                  if (burst == 2'd3) trial <= TRIAL_JUDGE;
                  else trial <= TRIAL_SETTLE;
                  trial_cycles <= '0;
                  if (word_count != 2'd0 || !seen_words) bit_pass <= '0;
                end
              end

              default: begin
                trial <= TRIAL_SETTLE;
                trial_cycles <= '0;
                for (int k = 0; k < BITS; k++) begin
                  state[k] <= state_next[k];
                  run[k] <= run_next[k];
                  if (opens[k]) left[k] <= point + 7'd1 - 7'(EDGE_RUN);
                  if (closes[k]) right[k] <= point - 7'(EDGE_RUN);
                end

                if (&(closed_next | skip) || point == POINT_LAST) begin
                  timeout <= ~closed_next;
                  phase <= PHASE_PLACE;
                end else begin
                  point <= point_next;
                  set_codes <= 1'b1;
                  new_codes <= {BITS{code_next}};
                  new_dqs <= dqs_next;
                end
              end
            endcase
          end

        // every closed bit to the middle of its eye; with none, back to the untrained codes
        PHASE_PLACE: begin
          set_codes <= 1'b1;
          if (closed == '0) begin
            failed <= 2'b01;
            new_codes <= '0;
            new_dqs <= '0;
          end else begin
            failed <= {beyond, 1'b0};
            new_codes <= placed;
            new_dqs <= dqs_code;
          end
          phase <= PHASE_WRAP;
        end

        // busy drops once the last code load has reached the registers
        default: begin
          wrap_count <= wrap_count + 2'd1;
          if (wrap_count == 2'd3) begin
            wrap_count <= '0;
            busy <= 1'b0;
            phase <= PHASE_IDLE;
          end
        end
      endcase
    end

endmodule
