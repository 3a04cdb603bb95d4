// Register block and the shadow copies of every analog code
//
// Registers are written on wclk and read combinationally from reg_addr, and calibration and
// training load the same code registers. The codes that reach the analog blocks are shadow
// copies loaded on apply with no write or read in flight, so a code never changes under oe or
// the gate (gate loads its position on apply too). The registers are sampled on every clk200
// edge, and apply comes on the edge after a take edge, so the copy is the take edge's sample.
module regs (
  input  logic       rst_n,
  input  logic       wclk,
  input  logic       clk200,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  output logic       cal_start,
  output logic       train_start,
  output logic       prbs_mode,
  output logic       errors_clear,

  input  logic       done,
  input  logic       zq_timeout,
  input  logic       train_timeout,
  input  logic       prbs_lock,
  input  logic       busy,
  input  logic [2:0] failed_step,
  input  logic [7:0] relring_count,
  input  logic [7:0] errors,

  input  logic       set_pcode,
  input  logic [5:0] new_pcode,
  input  logic       set_ncode,
  input  logic [5:0] new_ncode,
  input  logic       set_release,
  input  logic [2:0] new_release,
  input  logic       set_dly,
  input  logic [6:0] new_dly,
  input  logic       set_vref,
  input  logic [4:0] new_vref,
  input  logic       set_gate,
  input  logic [7:0] new_gate,
  input  logic       set_rdlat,
  input  logic [7:0] new_rdlat,

  output logic [7:0] rdlat,

  input  logic       apply,
  output logic [5:0] p,
  output logic [5:0] n,
  output logic [2:0] r,
  output logic [3:0] s,
  output logic [6:0] c,
  output logic [4:0] v,
  output logic [7:0] gate_next,
  output logic       boost_en
);
  localparam logic [5:0] PCODE_RESET = 6'd32;
  localparam logic [5:0] NCODE_RESET = 6'd32;
  localparam logic [2:0] PAIRS_RESET = 3'd4;
  localparam logic [2:0] RELEASE_RESET = 3'd3;
  localparam logic [6:0] DLY_RESET = 7'd32;
  localparam logic [4:0] VREF_RESET = 5'd16;
  localparam logic [7:0] GATE_RESET = dobbit_pkg::GATE_POSITION_RESET;
  localparam logic [7:0] RDLAT_RESET = {5'd31, 3'd0};

  // register targets (wclk)
  logic [5:0] pcode, ncode;
  logic [2:0] pairs, release_code;
  logic [6:0] dly;
  logic [4:0] vref;
  logic [7:0] gate_reg;
  logic       boost_reg;

  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      cal_start <= 1'b0;
      train_start <= 1'b0;
      prbs_mode <= 1'b0;
      boost_reg <= 1'b1;
      errors_clear <= 1'b0;
      pcode <= PCODE_RESET;
      ncode <= NCODE_RESET;
      pairs <= PAIRS_RESET;
      release_code <= RELEASE_RESET;
      dly <= DLY_RESET;
      vref <= VREF_RESET;
      gate_reg <= GATE_RESET;
      rdlat <= RDLAT_RESET;
    end else begin
      cal_start <= reg_we && reg_addr == 4'd0 && reg_wdata[0];
      train_start <= reg_we && reg_addr == 4'd0 && reg_wdata[1];
      errors_clear <= reg_we && reg_addr == 4'd9;

      if (reg_we) begin
        case (reg_addr)
          4'd0: begin
            prbs_mode <= reg_wdata[2];
            boost_reg <= reg_wdata[3];
          end
          4'd2: pcode <= reg_wdata[5:0];
          4'd3: ncode <= reg_wdata[5:0];
          4'd4: begin
            pairs <= (reg_wdata[2:0] > 3'd4) ? 3'd4 : reg_wdata[2:0];
            release_code <= reg_wdata[5:3];
          end
          4'd5: dly <= reg_wdata[6:0];
          4'd6: vref <= reg_wdata[4:0];
          4'd7: gate_reg <= reg_wdata;
          4'd8: rdlat <= reg_wdata;
          default: ;
        endcase
      end

      if (set_pcode) pcode <= new_pcode;
      if (set_ncode) ncode <= new_ncode;
      if (set_release) release_code <= new_release;
      if (set_dly) dly <= new_dly;
      if (set_vref) vref <= new_vref;
      if (set_gate) gate_reg <= new_gate;
      if (set_rdlat) rdlat <= new_rdlat;
    end

  // read back
  always_comb begin
    case (reg_addr)
      4'd0: reg_rdata = {4'b0, boost_reg, prbs_mode, 2'b0};
      4'd1: reg_rdata = {failed_step, busy, prbs_lock, train_timeout, zq_timeout, done};
      4'd2: reg_rdata = {2'b0, pcode};
      4'd3: reg_rdata = {2'b0, ncode};
      4'd4: reg_rdata = relring_count;
      4'd5: reg_rdata = {1'b0, dly};
      4'd6: reg_rdata = {3'b0, vref};
      4'd7: reg_rdata = gate_reg;
      4'd8: reg_rdata = rdlat;
      4'd9: reg_rdata = errors;
      default: reg_rdata = 8'h00;
    endcase
  end

  // samples (clk200)
  logic [5:0] pcode_sample, ncode_sample;
  logic [2:0] pairs_sample, release_sample;
  logic [6:0] dly_sample;
  logic [4:0] vref_sample;
  logic [7:0] gate_sample;
  logic       boost_sample;

  always_ff @(posedge clk200 or negedge rst_n)
    if (!rst_n) begin
      pcode_sample <= PCODE_RESET;
      ncode_sample <= NCODE_RESET;
      pairs_sample <= PAIRS_RESET;
      release_sample <= RELEASE_RESET;
      dly_sample <= DLY_RESET;
      vref_sample <= VREF_RESET;
      gate_sample <= GATE_RESET;
      boost_sample <= 1'b1;
    end else begin
      pcode_sample <= pcode;
      ncode_sample <= ncode;
      pairs_sample <= pairs;
      release_sample <= release_code;
      dly_sample <= dly;
      vref_sample <= vref;
      gate_sample <= gate_reg;
      boost_sample <= boost_reg;
    end

  // shadow copies (clk200)
  logic [2:0] pairs_applied;

  always_ff @(posedge clk200 or negedge rst_n)
    if (!rst_n) begin
      p <= PCODE_RESET;
      n <= NCODE_RESET;
      r <= RELEASE_RESET;
      pairs_applied <= PAIRS_RESET;
      c <= DLY_RESET;
      v <= VREF_RESET;
      boost_en <= 1'b1;
    end else if (apply) begin
      p <= pcode_sample;
      n <= ncode_sample;
      r <= release_sample;
      pairs_applied <= pairs_sample;
      c <= dly_sample;
      v <= vref_sample;
      boost_en <= boost_sample;
    end

  assign s = 4'((5'd1 << pairs_applied) - 5'd1);
  assign gate_next = gate_sample;

endmodule
