// zq calibration of the driver legs' trim codes. Each side is searched twice, the second time
// with the comparator inputs swapped: the replica code moves one step at a time until the majority
// of 4 decisions changes side, and the two crossings, kept in half codes, are averaged so that the
// comparator offset cancels. The pull-up is matched to the zq resistor first, then the pull-down
// to a copy of the calibrated pull-up. A code that reaches 0 or 63, or TIMEOUT_STEPS steps without
// a result, sets timeout and puts both codes back at their reset value.
module zq_cal #(parameter int STEP_CYCLES = 8, parameter int TIMEOUT_STEPS = 200) (
  input  logic clk, rst_n,
  input  logic start,
  output logic busy, done, timeout,     // done and timeout hold until the next start
  output logic [5:0] pcode, ncode,
  output logic zq_en, zq_sel, zq_swap, zq_clk,
  output logic [5:0] zp, zn,
  input  logic zq_q, zq_qb
);

  localparam int CYCLE_BITS = $clog2(STEP_CYCLES);
  localparam int STEP_BITS = $clog2(TIMEOUT_STEPS + 1);
  localparam logic [5:0] RESET_CODE = 6'd32;
  localparam logic [CYCLE_BITS-1:0] LAST_CYCLE = CYCLE_BITS'(STEP_CYCLES - 1);
  localparam logic [STEP_BITS-1:0] LAST_STEP = STEP_BITS'(TIMEOUT_STEPS - 1);

  // The last 8 cycles of a step hold 4 comparator clocks, high on every second cycle; the
  // cycles before them only let the replica settle.
  if (STEP_CYCLES < 8) begin : g_step_check
    $error("zq_cal: STEP_CYCLES must be at least 8");
  end

  logic [CYCLE_BITS-1:0] cycle;
  logic [STEP_BITS-1:0] steps;
  logic [2:0] above_count;
  logic missed;
  logic first, dir_up;
  logic [6:0] half_first;

  // comparator clock schedule
  function automatic logic clock_high(input logic [CYCLE_BITS-1:0] index);
    int offset;
    offset = int'(index) - (STEP_CYCLES - 8);
    return offset >= 0 && offset[0];
  endfunction

  logic [CYCLE_BITS-1:0] cycle_next;
  assign cycle_next = (cycle == LAST_CYCLE) ? '0 : cycle + 1'b1;

  // Decision of the current cycle, in the unswapped sense. It is taken on the edge that ends the
  // clock-high cycle without a synchroniser: the slicer decides within about 1 ns of zq_clk at
  // the slowest corner and then holds its outputs.
  logic sample_above, sample_valid;
  assign sample_above = zq_q ^ zq_swap;
  assign sample_valid = zq_q != zq_qb;

  // majority of the step
  logic step_end, step_valid, above, tie, need_up;
  logic [2:0] above_total;
  logic [5:0] code;
  assign step_end = busy && zq_clk && cycle == LAST_CYCLE;
  assign above_total = above_count + {2'b00, sample_above};
  assign step_valid = !missed && sample_valid;
  assign above = above_total >= 3'd3;
  assign tie = above_total == 3'd2;
  assign code = zq_sel ? zn : zp;
  // a node above vref means the pull-up is too strong or the pull-down too weak
  assign need_up = zq_sel ? above : !above;

  // crossing of this search in half codes, and the next code when it goes on
  logic crossed;
  logic [6:0] half_code;
  logic [5:0] code_step;
  logic at_end;
  always_comb begin
    crossed = 1'b0;
    half_code = {code, 1'b0};
    code_step = code;
    if (tie) begin
      crossed = 1'b1;
    end else if (!first && need_up != dir_up) begin
      crossed = 1'b1;
      half_code = dir_up ? {code, 1'b0} - 7'd1 : {code, 1'b0} + 7'd1;
    end else begin
      code_step = need_up ? code + 6'd1 : code - 6'd1;
    end
  end
  assign at_end = code_step == 6'd0 || code_step == 6'd63;

  // Average of the two crossings, rounded to the nearest code. A tie goes to the stronger
  // code on the pull-up and to the weaker one on the pull-down, so two ties do not add up.
  logic [7:0] half_sum;
  logic [5:0] pull_up_code, pull_down_code;
  assign half_sum = {1'b0, half_first} + {1'b0, half_code};
  assign pull_up_code = 6'((half_sum + 8'd2) >> 2);
  assign pull_down_code = 6'((half_sum + 8'd1) >> 2);

  logic finished;
  assign finished = step_valid && crossed && zq_sel && zq_swap;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0;
      done <= 1'b0;
      timeout <= 1'b0;
      pcode <= RESET_CODE;
      ncode <= RESET_CODE;
      zq_en <= 1'b0;
      zq_sel <= 1'b0;
      zq_swap <= 1'b0;
      zq_clk <= 1'b0;
      zp <= RESET_CODE;
      zn <= RESET_CODE;
      cycle <= '0;
      steps <= '0;
      above_count <= '0;
      missed <= 1'b0;
      first <= 1'b1;
      dir_up <= 1'b0;
      half_first <= '0;
    end else if (!busy) begin
      if (start) begin
        busy <= 1'b1;
        done <= 1'b0;
        timeout <= 1'b0;
        zq_en <= 1'b1;
        zq_sel <= 1'b0;
        zq_swap <= 1'b0;
        zp <= RESET_CODE;
        zn <= RESET_CODE;
        cycle <= '0;
        steps <= '0;
        above_count <= '0;
        missed <= 1'b0;
        first <= 1'b1;
      end
    end else begin
      cycle <= cycle_next;
      zq_clk <= clock_high(cycle_next);

      if (zq_clk && !step_end) begin
        above_count <= above_total;
        missed <= missed || !sample_valid;
      end

      if (step_end) begin
        above_count <= '0;
        missed <= 1'b0;
        steps <= steps + 1'b1;

        if (finished) begin
          busy <= 1'b0;
          done <= 1'b1;
          pcode <= zp;
          ncode <= pull_down_code;
          zq_en <= 1'b0;
          zq_sel <= 1'b0;
          zq_swap <= 1'b0;
          zq_clk <= 1'b0;
          zp <= RESET_CODE;
          zn <= RESET_CODE;
        end else if (steps == LAST_STEP || (step_valid && !crossed && at_end)) begin
          busy <= 1'b0;
          timeout <= 1'b1;
          pcode <= RESET_CODE;
          ncode <= RESET_CODE;
          zq_en <= 1'b0;
          zq_sel <= 1'b0;
          zq_swap <= 1'b0;
          zq_clk <= 1'b0;
          zp <= RESET_CODE;
          zn <= RESET_CODE;
        end else if (step_valid) begin
          if (crossed) begin
            // the swapped search starts where the first one crossed
            first <= 1'b1;
            if (!zq_swap) begin
              half_first <= half_code;
              zq_swap <= 1'b1;
            end else begin
              zq_sel <= 1'b1;
              zq_swap <= 1'b0;
              zp <= pull_up_code;
              zn <= RESET_CODE;
            end
          end else begin
            first <= 1'b0;
            dir_up <= need_up;
            if (zq_sel) zn <= code_step;
            else zp <= code_step;
          end
        end
      end
    end
  end

endmodule
