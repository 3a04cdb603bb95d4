// Calibration and read training sequencer (wclk)
//
// Calibration runs zq_cal and rel_cal and loads their codes, and training goes on to the read
// gate, a strobe delay sweep, a Vref sweep, a second strobe sweep and the read offset. Each
// point of a sweep is judged by writing a known 64-bit burst, reading it back and comparing
// all 64 bits, with the burst inverted on every other trial. An eye edge needs a run of equal
// results, so small backward steps of the delay line cannot end an eye early. Every step has
// a cycle limit.
module train #(
  parameter int TRIAL_GAP = 8,
  parameter int TRIAL_TAIL = 40,
  parameter int SETTLE = 4,
  parameter int STEP_LIMIT = 65535,
  parameter int CAL_LIMIT = 262143,
  parameter int GATE_LAST = 240,
  parameter int DLY_RUN = 4,
  parameter int VREF_RUN = 2
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cal_start,
  input  logic        train_start,
  output logic        busy,
  output logic        done,
  output logic        timeout,
  output logic [2:0]  failed_step,

  output logic        zq_start,
  input  logic        zq_busy,
  input  logic        zq_done,
  input  logic        zq_timeout,
  input  logic [5:0]  zq_pcode,
  input  logic [5:0]  zq_ncode,
  output logic        zq_failed,
  output logic        rel_start,
  input  logic        rel_busy,
  input  logic        rel_done,
  input  logic [2:0]  rel_code,

  output logic        set_pcode,
  output logic        set_ncode,
  output logic [5:0]  new_pcode,
  output logic [5:0]  new_ncode,
  output logic        set_release,
  output logic [2:0]  new_release,
  output logic        set_dly,
  output logic [6:0]  new_dly,
  output logic        set_vref,
  output logic [4:0]  new_vref,
  output logic        set_gate,
  output logic [7:0]  new_gate,
  output logic        set_rdlat,
  output logic [7:0]  new_rdlat,

  output logic        wr_req,
  output logic [15:0] wdata,
  output logic        rd_req,
  input  logic [15:0] rdata,
  input  logic        rdata_valid,
  input  logic        rdata_first
);
  import dobbit_pkg::*;

  localparam logic [63:0] PATTERN = 64'h385f_2b9a_278a_1820;
  localparam logic [4:0] VREF_MID = 5'd16;
  localparam logic [4:0] LATE_OFFSET = 5'd31;

  typedef enum logic [2:0] {
    STEP_NONE = 3'd0,
    STEP_ZQ = 3'd1,
    STEP_RELEASE = 3'd2,
    STEP_GATE = 3'd3,
    STEP_DLY = 3'd4,
    STEP_VREF = 3'd5,
    STEP_RECENTRE = 3'd6,
    STEP_RDLAT = 3'd7
  } step_t;

  typedef enum logic [2:0] {
    TRIAL_SETTLE,
    TRIAL_WRITE,
    TRIAL_GAP_WAIT,
    TRIAL_COLLECT,
    TRIAL_JUDGE
  } trial_t;

  step_t      step;
  trial_t     trial;
  logic       full;
  logic       step_begin;
  logic [17:0] step_cycles;
  logic [7:0] trial_cycles;
  logic [1:0] word_count;
  logic       invert;
  logic       trial_pass;
  logic       saw_done, saw_timeout;
  logic [1:0] wrap_up;

  // sweep state
  logic [7:0] point;
  logic [1:0] preset;
  logic       found;
  logic [7:0] left, last_pass;
  logic [2:0] run;

  // trial words
  logic [15:0] expected;
  assign expected = PATTERN[{word_count, 4'b0} +: 16] ^ {16{invert}};

  // judged point and the sweep's end
  logic [7:0] point_limit;
  logic [2:0] edge_run;

  always_comb begin
    case (step)
      STEP_GATE: point_limit = 8'(GATE_LAST);
      STEP_VREF: point_limit = 8'd31;
      STEP_RDLAT: point_limit = 8'd255;
      default: point_limit = 8'd127;
    endcase
    edge_run = (step == STEP_VREF) ? 3'(VREF_RUN) : 3'(DLY_RUN);
  end

  // strobe delay while the gate is swept, about half a UI at every corner first
  function automatic logic [6:0] dly_preset(input logic [1:0] index);
    case (index)
      2'd0: return 7'd32;
      2'd1: return 7'd16;
      default: return 7'd48;
    endcase
  endfunction

  // training positions stay below coarse 32
  function automatic logic [7:0] gate_code(input logic [7:0] g);
    return 8'(gate_fields(9'(g) + 9'(GATE_FIRST_OFFSET)));
  endfunction

  // Code loads are requested by the sequencer and carried out one cycle later.
  typedef enum logic [2:0] {
    LOAD_NONE,
    LOAD_CAL,
    LOAD_RELEASE,
    LOAD_SWEEP_START,
    LOAD_GATE,
    LOAD_DLY,
    LOAD_VREF,
    LOAD_RDLAT
  } load_t;

  load_t      load;
  logic [7:0] load_value;

  assign new_pcode = zq_pcode;
  assign new_ncode = zq_ncode;
  assign new_release = rel_code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      set_pcode <= 1'b0;
      set_ncode <= 1'b0;
      set_release <= 1'b0;
      set_dly <= 1'b0;
      set_vref <= 1'b0;
      set_gate <= 1'b0;
      set_rdlat <= 1'b0;
      new_dly <= '0;
      new_vref <= '0;
      new_gate <= '0;
      new_rdlat <= '0;
    end else begin
      set_pcode <= (load == LOAD_CAL);
      set_ncode <= (load == LOAD_CAL);
      set_release <= (load == LOAD_RELEASE);
      set_dly <= (load == LOAD_SWEEP_START) || (load == LOAD_DLY);
      set_vref <= (load == LOAD_SWEEP_START) || (load == LOAD_VREF);
      set_gate <= (load == LOAD_SWEEP_START) || (load == LOAD_GATE);
      set_rdlat <= (load == LOAD_SWEEP_START) || (load == LOAD_RDLAT);
      case (load)
        LOAD_SWEEP_START: begin
          new_dly <= dly_preset(preset);
          new_vref <= VREF_MID;
          new_gate <= gate_code(load_value);
          new_rdlat <= {LATE_OFFSET, 3'd0};
        end
        LOAD_GATE: new_gate <= gate_code(load_value);
        LOAD_DLY: new_dly <= load_value[6:0];
        LOAD_VREF: new_vref <= load_value[4:0];
        LOAD_RDLAT: new_rdlat <= load_value;
        default: ;
      endcase
    end

  // load kind of a sweep point
  load_t point_load;

  always_comb begin
    case (step)
      STEP_GATE: point_load = LOAD_GATE;
      STEP_VREF: point_load = LOAD_VREF;
      STEP_RDLAT: point_load = LOAD_RDLAT;
      default: point_load = LOAD_DLY;
    endcase
  end

  // words seen in this trial
  logic seen_words;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) seen_words <= 1'b0;
    else if (trial == TRIAL_GAP_WAIT) seen_words <= 1'b0;
    else if (trial == TRIAL_COLLECT && rdata_valid && rdata_first) seen_words <= 1'b1;

  // outcome of a judged point
  logic       outcome_fail, outcome_finish, outcome_restart, outcome_found;
  logic [7:0] outcome_choice, outcome_left;
  logic [2:0] outcome_run;

  always_comb begin
    logic at_end;
    at_end = (point == point_limit);
    outcome_fail = 1'b0;
    outcome_finish = 1'b0;
    outcome_restart = 1'b0;
    outcome_found = found;
    outcome_choice = point;
    outcome_left = point;
    outcome_run = run;

    case (step)
      // The gate window is the first run of passes. We open one position before its last
      // pass, which keeps us inside the preamble however early the window starts.
      STEP_GATE: begin
        if (trial_pass) begin
          outcome_found = 1'b1;
          if (at_end) begin
            outcome_finish = 1'b1;
            outcome_choice = (found && point > left) ? point - 8'd1 : point;
          end
        end else if (found) begin
          outcome_finish = 1'b1;
          outcome_choice = (last_pass > left) ? last_pass - 8'd1 : last_pass;
        end else if (at_end) begin
          if (preset == 2'd2) outcome_fail = 1'b1;
          else outcome_restart = 1'b1;
        end
      end

      STEP_RDLAT: begin
        // one more half period than the first offset that reads right
        if (trial_pass) begin
          outcome_finish = 1'b1;
          outcome_choice = {(point[7:3] == 5'd31) ? 5'd31 : point[7:3] + 5'd1, point[2:0]};
        end else if (at_end) begin
          outcome_fail = 1'b1;
        end
      end

      default: begin
        // eye edges: a run of passes opens the eye, a run of fails closes it
        if (!found) begin
          if (trial_pass) begin
            if (run + 3'd1 == edge_run) begin
              outcome_found = 1'b1;
              outcome_left = point + 8'd1 - 8'(edge_run);
              outcome_run = '0;
            end else begin
              outcome_run = run + 3'd1;
            end
          end else begin
            outcome_run = '0;
          end
          if (at_end) outcome_fail = 1'b1;
        end else begin
          if (!trial_pass) begin
            if (run + 3'd1 == edge_run) begin
              outcome_finish = 1'b1;
              outcome_choice = 8'((9'(left) + 9'(point) - 9'(edge_run)) >> 1);
            end else begin
              outcome_run = run + 3'd1;
            end
          end else begin
            outcome_run = '0;
          end
          // an eye still open at the last code ends there
          if (at_end && !outcome_finish) begin
            outcome_finish = 1'b1;
            outcome_choice = 8'((9'(left) + 9'(point) - (trial_pass ? 9'd0 : 9'(run) + 9'd1)) >> 1);
          end
        end
      end
    endcase
  end

  // sequencer
  logic [17:0] step_limit;
  assign step_limit = 18'((step == STEP_ZQ || step == STEP_RELEASE) ? CAL_LIMIT : STEP_LIMIT);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step <= STEP_NONE;
      trial <= TRIAL_SETTLE;
      full <= 1'b0;
      step_begin <= 1'b0;
      step_cycles <= '0;
      trial_cycles <= '0;
      word_count <= '0;
      invert <= 1'b0;
      trial_pass <= 1'b0;
      saw_done <= 1'b0;
      saw_timeout <= 1'b0;
      point <= '0;
      preset <= '0;
      found <= 1'b0;
      left <= '0;
      last_pass <= '0;
      run <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      timeout <= 1'b0;
      failed_step <= STEP_NONE;
      zq_failed <= 1'b0;
      wrap_up <= '0;
      zq_start <= 1'b0;
      rel_start <= 1'b0;
      load <= LOAD_NONE;
      load_value <= '0;
      wr_req <= 1'b0;
      wdata <= '0;
      rd_req <= 1'b0;
    end else begin
      zq_start <= 1'b0;
      rel_start <= 1'b0;
      load <= LOAD_NONE;
      wr_req <= 1'b0;
      rd_req <= 1'b0;
      step_begin <= 1'b0;

      if (step == STEP_NONE) begin
        // busy and done move only once the last code load has reached the registers
        if (wrap_up != 2'd0) begin
          wrap_up <= wrap_up - 2'd1;
          if (wrap_up == 2'd1) begin
            busy <= 1'b0;
            done <= 1'b1;
          end
        end else if (cal_start || train_start) begin
          step <= STEP_ZQ;
          step_begin <= 1'b1;
          full <= train_start;
          busy <= 1'b1;
          done <= 1'b0;
          timeout <= 1'b0;
          failed_step <= STEP_NONE;
          zq_failed <= 1'b0;
        end
      end else if (!step_begin && step_cycles == step_limit) begin
        timeout <= 1'b1;
        failed_step <= step;
        step <= STEP_NONE;
        wrap_up <= 2'd3;
      end else begin
        step_cycles <= step_begin ? '0 : step_cycles + 18'd1;

        if (step == STEP_ZQ || step == STEP_RELEASE) begin
          // calibration
          if (step_begin) begin
            zq_start <= (step == STEP_ZQ);
            rel_start <= (step == STEP_RELEASE);
            saw_done <= 1'b0;
            saw_timeout <= 1'b0;
          end else begin
            // done and timeout of the last run may still be up for a cycle after start
            if (step_cycles >= 18'd3) begin
              if (step == STEP_ZQ) begin
                if (zq_done) saw_done <= 1'b1;
                if (zq_timeout) saw_timeout <= 1'b1;
              end else if (rel_done) begin
                saw_done <= 1'b1;
              end
            end
            if (step_cycles > 18'd3 && (saw_done || saw_timeout)
                && !((step == STEP_ZQ) ? zq_busy : rel_busy)) begin
              step_begin <= 1'b1;
              if (step == STEP_ZQ) begin
                // a missing resistor leaves the codes where they were
                zq_failed <= saw_timeout;
                if (!saw_timeout) load <= LOAD_CAL;
                step <= STEP_RELEASE;
              end else begin
                load <= LOAD_RELEASE;
                if (full) step <= STEP_GATE;
                else begin
                  step <= STEP_NONE;
                  wrap_up <= 2'd3;
                end
                preset <= '0;
              end
            end
          end
        end else if (step_begin) begin
          // first point of a sweep
          point <= (step == STEP_RDLAT) ? {5'd1, 3'd0} : 8'd0;
          load_value <= (step == STEP_RDLAT) ? {5'd1, 3'd0} : 8'd0;
          if (step == STEP_GATE) load <= LOAD_SWEEP_START;
          else load <= point_load;
          found <= 1'b0;
          run <= '0;
          trial <= TRIAL_SETTLE;
          trial_cycles <= '0;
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
                trial_pass <= 1'b1;
              end

            TRIAL_COLLECT: begin
              if (rdata_valid && (rdata_first || word_count != 2'd0)) begin
                if (rdata != expected) trial_pass <= 1'b0;
                word_count <= word_count + 2'd1;
              end
              // the tail lets every read land before the next write
              if (trial_cycles == 8'(TRIAL_TAIL)) begin
                trial <= TRIAL_JUDGE;
                if (word_count != 2'd0 || !seen_words) trial_pass <= 1'b0;
              end
            end

            default: begin
              // judge the point, then the next point or the step's end
              invert <= ~invert;
              trial <= TRIAL_SETTLE;
              trial_cycles <= '0;

              if (outcome_fail) begin
                failed_step <= step;
                step <= STEP_NONE;
                wrap_up <= 2'd3;
              end else if (outcome_finish) begin
                case (step)
                  STEP_GATE: begin load <= LOAD_GATE; step <= STEP_DLY; end
                  STEP_DLY: begin load <= LOAD_DLY; step <= STEP_VREF; end
                  STEP_VREF: begin load <= LOAD_VREF; step <= STEP_RECENTRE; end
                  STEP_RECENTRE: begin load <= LOAD_DLY; step <= STEP_RDLAT; end
                  default: begin load <= LOAD_RDLAT; step <= STEP_NONE; wrap_up <= 2'd3; end
                endcase
                load_value <= outcome_choice;
                step_begin <= (step != STEP_RDLAT);
              end else if (outcome_restart) begin
                preset <= preset + 2'd1;
                point <= '0;
                load_value <= '0;
                load <= LOAD_SWEEP_START;
              end else begin
                point <= point + 8'd1;
                load_value <= point + 8'd1;
                load <= point_load;
              end

              found <= outcome_found;
              run <= outcome_run;
              if (trial_pass && !found) left <= outcome_left;
              if (trial_pass) last_pass <= point;
            end
          endcase
        end
      end
    end

endmodule
