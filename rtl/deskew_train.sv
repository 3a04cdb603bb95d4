// Per-bit read deskew training (wclk)
//
// Once the strobe has been trained on DQ0, we sweep the deskew codes of all bits together from 0
// upward, and each bit notes the code at which the left edge of its eye passes the strobe (a run
// of passes, then a run of fails). Every bit is then set to its edge code less the smallest edge
// code, which lines up the left edges of all eyes, and the strobe delay is swept once more on all
// bits together and set to the middle of the common eye. A bit whose edge is not found within the
// code range or the step's cycle limit gets its own time-out flag and code 0.
module deskew_train #(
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
  output logic              busy,
  output logic              failed,
  output logic [BITS-1:0]   timeout,

  input  logic [6:0]        dly_now,
  output logic              set_dly,
  output logic [6:0]        new_dly,
  output logic              set_deskew,
  output logic [6*BITS-1:0] new_deskew,

  output logic              wr_req,
  output logic [15:0]       wdata,
  output logic              rd_req,
  input  logic [16*BITS-1:0] rdata,
  input  logic              rdata_valid,
  input  logic              rdata_first
);
  localparam logic [63:0] PATTERN = 64'h385f_2b9a_278a_1820;
  localparam logic [5:0] DESKEW_LAST = 6'd63;
  localparam logic [6:0] DLY_LAST = 7'd127;

  typedef enum logic [2:0] {
    PHASE_IDLE,
    PHASE_SCAN,
    PHASE_ALIGN,
    PHASE_RECENTRE,
    PHASE_WRAP
  } phase_t;

  typedef enum logic [2:0] {
    TRIAL_SETTLE,
    TRIAL_WRITE,
    TRIAL_GAP_WAIT,
    TRIAL_COLLECT,
    TRIAL_JUDGE
  } trial_t;

  phase_t      phase;
  trial_t      trial;
  logic [16:0] phase_cycles;
  logic [7:0]  trial_cycles;
  logic [1:0]  word_count;
  logic        invert, seen_words;
  logic [BITS-1:0] bit_pass;
  logic [1:0]  wrap_count;
  logic [6:0]  point;

  // per-bit scan state
  logic [BITS-1:0] found, closed;
  logic [2:0]  run [BITS];
  logic [5:0]  edge_code [BITS];

  // common eye of the re-centre sweep
  logic        eye_found;
  logic [2:0]  eye_run;
  logic [6:0]  eye_left;

  // trial words
  logic [15:0] expected;
  assign expected = PATTERN[{word_count, 4'b0} +: 16] ^ {16{invert}};

  logic [BITS-1:0] word_right;
  always_comb
    for (int k = 0; k < BITS; k++) word_right[k] = (rdata[16*k +: 16] == expected);

  // judged scan point: a run of passes opens a bit's eye, a run of fails is its left edge
  logic [BITS-1:0] found_next, closed_next;
  logic [2:0] run_next [BITS];

  always_comb
    for (int k = 0; k < BITS; k++) begin
      found_next[k] = found[k];
      closed_next[k] = closed[k];
      run_next[k] = run[k];
      if (!closed[k]) begin
        if (!found[k]) begin
          if (!bit_pass[k]) begin
            run_next[k] = '0;
          end else if (run[k] + 3'd1 == 3'(EDGE_RUN)) begin
            found_next[k] = 1'b1;
            run_next[k] = '0;
          end else begin
            run_next[k] = run[k] + 3'd1;
          end
        end else if (bit_pass[k]) begin
          run_next[k] = '0;
        end else if (run[k] + 3'd1 == 3'(EDGE_RUN)) begin
          closed_next[k] = 1'b1;
        end else begin
          run_next[k] = run[k] + 3'd1;
        end
      end
    end

  // timed-out bits are left out of the common eye
  logic common_pass;
  assign common_pass = &(bit_pass | timeout);

  // smallest edge code of the bits that closed
  logic [5:0] smallest_edge;
  always_comb begin
    smallest_edge = DESKEW_LAST;
    for (int k = 0; k < BITS; k++)
      if (closed[k] && edge_code[k] < smallest_edge) smallest_edge = edge_code[k];
  end

  // centre of the common eye when the sweep ends at this point
  logic       eye_closes;
  logic [6:0] eye_centre;
  always_comb begin
    logic [7:0] last_pass;
    eye_closes = !common_pass && (eye_run + 3'd1 == 3'(EDGE_RUN));
    if (common_pass) last_pass = {1'b0, point};
    else last_pass = {1'b0, point} - 8'(eye_run) - 8'd1;
    eye_centre = 7'((8'(eye_left) + last_pass) >> 1);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= PHASE_IDLE;
      trial <= TRIAL_SETTLE;
      phase_cycles <= '0;
      trial_cycles <= '0;
      word_count <= '0;
      invert <= 1'b0;
      seen_words <= 1'b0;
      bit_pass <= '0;
      wrap_count <= '0;
      point <= '0;
      found <= '0;
      closed <= '0;
      for (int k = 0; k < BITS; k++) begin
        run[k] <= '0;
        edge_code[k] <= '0;
      end
      eye_found <= 1'b0;
      eye_run <= '0;
      eye_left <= '0;
      busy <= 1'b0;
      failed <= 1'b0;
      timeout <= '0;
      set_dly <= 1'b0;
      new_dly <= '0;
      set_deskew <= 1'b0;
      new_deskew <= '0;
      wr_req <= 1'b0;
      wdata <= '0;
      rd_req <= 1'b0;
    end else begin
      set_dly <= 1'b0;
      set_deskew <= 1'b0;
      wr_req <= 1'b0;
      rd_req <= 1'b0;
      phase_cycles <= phase_cycles + 17'd1;

      case (phase)
        PHASE_IDLE:
          if (start) begin
            phase <= PHASE_SCAN;
            phase_cycles <= '0;
            busy <= 1'b1;
            failed <= 1'b0;
            timeout <= '0;
            found <= '0;
            closed <= '0;
            for (int k = 0; k < BITS; k++) run[k] <= '0;
            point <= '0;
            set_deskew <= 1'b1;
            new_deskew <= '0;
            trial <= TRIAL_SETTLE;
            trial_cycles <= '0;
          end else if (clear) begin
            failed <= 1'b0;
            timeout <= '0;
          end

        // the cycle limit ends a sweep with what it has found so far
        PHASE_SCAN, PHASE_RECENTRE:
          if (phase_cycles == 17'(STEP_LIMIT)) begin
            phase_cycles <= '0;
            if (phase == PHASE_SCAN) begin
              timeout <= ~closed;
              phase <= PHASE_ALIGN;
            end else begin
              failed <= 1'b1;
              set_dly <= 1'b1;
              new_dly <= dly_now;
              phase <= PHASE_WRAP;
            end
          end else begin
            trial_cycles <= trial_cycles + 8'd1;
            case (trial)
              TRIAL_SETTLE:
                if (trial_cycles == 8'(SETTLE)) begin
                  trial <= TRIAL_WRITE;
                  trial_cycles <= '0;
                  word_count <= '0;
                  wr_req <= 1'b1;
                  wdata <= PATTERN[15:0] ^ {16{invert}};
                end

              TRIAL_WRITE: begin
                word_count <= word_count + 2'd1;
                wdata <= PATTERN[{word_count + 2'd1, 4'b0} +: 16] ^ {16{invert}};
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
                  bit_pass <= '1;
                end

              TRIAL_COLLECT: begin
                if (rdata_valid && (rdata_first || word_count != 2'd0)) begin
                  bit_pass <= bit_pass & word_right;
                  word_count <= word_count + 2'd1;
                  if (rdata_first) seen_words <= 1'b1;
                end
                if (trial_cycles == 8'(TRIAL_TAIL)) begin
                  trial <= TRIAL_JUDGE;
                  if (word_count != 2'd0 || !seen_words) bit_pass <= '0;
                end
              end

              default: begin
                invert <= ~invert;
                trial <= TRIAL_SETTLE;
                trial_cycles <= '0;

                if (phase == PHASE_SCAN) begin
                  found <= found_next;
                  closed <= closed_next;
                  for (int k = 0; k < BITS; k++) begin
                    run[k] <= run_next[k];
                    if (closed_next[k] && !closed[k]) edge_code[k] <= 6'(point + 7'd1 - 7'(EDGE_RUN));
                  end

                  if (&closed_next || point[5:0] == DESKEW_LAST) begin
                    timeout <= ~closed_next;
                    phase <= PHASE_ALIGN;
                  end else begin
                    point <= point + 7'd1;
                    set_deskew <= 1'b1;
                    new_deskew <= {BITS{point[5:0] + 6'd1}};
                  end
                end else begin
                  // the common eye, as the strobe sweep of the logic's own training finds it
                  if (!eye_found) begin
                    if (common_pass) begin
                      if (eye_run + 3'd1 == 3'(EDGE_RUN)) begin
                        eye_found <= 1'b1;
                        eye_left <= point + 7'd1 - 7'(EDGE_RUN);
                        eye_run <= '0;
                      end else begin
                        eye_run <= eye_run + 3'd1;
                      end
                    end else begin
                      eye_run <= '0;
                    end
                  end else if (!common_pass && !eye_closes) begin
                    eye_run <= eye_run + 3'd1;
                  end else if (common_pass) begin
                    eye_run <= '0;
                  end

                  if (eye_found && (eye_closes || point == DLY_LAST)) begin
                    set_dly <= 1'b1;
                    new_dly <= eye_centre;
                    phase <= PHASE_WRAP;
                  end else if (point == DLY_LAST) begin
                    failed <= 1'b1;
                    set_dly <= 1'b1;
                    new_dly <= dly_now;
                    phase <= PHASE_WRAP;
                  end else begin
                    point <= point + 7'd1;
                    set_dly <= 1'b1;
                    new_dly <= point + 7'd1;
                  end
                end
              end
            endcase
          end

        // line the left edges up, then sweep the strobe on all bits that closed
        PHASE_ALIGN: begin
          set_deskew <= 1'b1;
          for (int k = 0; k < BITS; k++)
            new_deskew[6*k +: 6] <= closed[k] ? edge_code[k] - smallest_edge : 6'd0;
          if (closed == '0) begin
            failed <= 1'b1;
            phase <= PHASE_WRAP;
          end else begin
            phase <= PHASE_RECENTRE;
            phase_cycles <= '0;
            point <= '0;
            set_dly <= 1'b1;
            new_dly <= '0;
            eye_found <= 1'b0;
            eye_run <= '0;
            trial <= TRIAL_SETTLE;
            trial_cycles <= '0;
          end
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
