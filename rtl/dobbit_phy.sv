// Dobbit DQ PHY logic
module dobbit_phy (
  input  logic        rst_n,
  input  logic        wclk,
  input  logic        clk200,
  input  logic        clk200_b,
  input  logic        ck0,
  input  logic        ck90,
  input  logic        ck180,
  input  logic        ck270,

  input  logic        wr_req,
  input  logic [15:0] wdata,
  input  logic        rd_req,
  output logic [15:0] rdata,
  output logic        rdata_valid,

  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [7:0]  reg_rdata,

  output logic [7:0]  d,
  output logic        oe,
  output logic        en,
  output logic        term,
  output logic        termdqs,
  output logic [3:0]  s,
  output logic [2:0]  r,
  output logic [5:0]  p,
  output logic [5:0]  n,
  output logic [6:0]  c,
  output logic [4:0]  v,
  output logic        gate,
  output logic        rxen,
  output logic        rd_cmd,
  output logic [7:0]  dqs_d,
  output logic        dqs_oe,

  input  logic        clk4,
  input  logic        clk4d,
  input  logic [3:0]  rq,
  input  logic [3:0]  fq,

  output logic        zq_en,
  output logic        zq_sel,
  output logic        zq_swap,
  output logic        zq_clk,
  output logic [5:0]  zp,
  output logic [5:0]  zn,
  input  logic        zq_q,
  input  logic        zq_qb,

  output logic        relring_en,
  input  logic        relring
);

  // control and status
  logic cal_start, train_start, prbs_mode, errors_clear;
  logic train_busy, train_done, train_timeout, zq_failed;
  logic [2:0] failed_step;
  logic prbs_lock;
  logic [7:0] prbs_errors, relring_count;
  logic [7:0] rdlat, gate_next;
  logic boost_en, apply;

  // calibration
  logic zq_start, zq_busy, zq_done, zq_timeout;
  logic [5:0] zq_pcode, zq_ncode;
  logic rel_start, rel_busy, rel_done;
  logic [2:0] rel_code;

  zq_cal u_zq_cal (
    .clk(wclk), .rst_n, .start(zq_start),
    .busy(zq_busy), .done(zq_done), .timeout(zq_timeout),
    .pcode(zq_pcode), .ncode(zq_ncode),
    .zq_en, .zq_sel, .zq_swap, .zq_clk, .zp, .zn, .zq_q, .zq_qb
  );

  // 512 wclk cycles give 117 to 188 ring edges over the corners, about 0.7% a count
  rel_cal #(.WINDOW_CYCLES(512)) u_rel_cal (
    .clk(wclk), .rst_n, .start(rel_start),
    .busy(rel_busy), .done(rel_done),
    .relring_en, .relring,
    .count(relring_count), .code(rel_code)
  );

  // training
  logic set_pcode, set_ncode, set_release, set_dly, set_vref, set_gate, set_rdlat;
  logic [5:0] new_pcode, new_ncode;
  logic [2:0] new_release;
  logic [6:0] new_dly;
  logic [4:0] new_vref;
  logic [7:0] new_gate, new_rdlat;
  logic train_wr_req, train_rd_req;
  logic [15:0] train_wdata;
  logic rdata_first;

  train u_train (
    .clk(wclk), .rst_n, .cal_start, .train_start,
    .busy(train_busy), .done(train_done), .timeout(train_timeout), .failed_step,
    .zq_start, .zq_busy, .zq_done, .zq_timeout, .zq_pcode, .zq_ncode, .zq_failed,
    .rel_start, .rel_busy, .rel_done, .rel_code,
    .set_pcode, .set_ncode, .new_pcode, .new_ncode, .set_release, .new_release,
    .set_dly, .new_dly, .set_vref, .new_vref, .set_gate, .new_gate, .set_rdlat, .new_rdlat,
    .wr_req(train_wr_req), .wdata(train_wdata), .rd_req(train_rd_req),
    .rdata, .rdata_valid, .rdata_first
  );

  regs u_regs (
    .rst_n, .wclk, .clk200,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .cal_start, .train_start, .prbs_mode, .errors_clear,
    .done(train_done), .zq_timeout(zq_failed), .train_timeout, .prbs_lock, .busy(train_busy),
    .failed_step, .relring_count, .errors(prbs_errors),
    .set_pcode, .new_pcode, .set_ncode, .new_ncode, .set_release, .new_release,
    .set_dly, .new_dly, .set_vref, .new_vref, .set_gate, .new_gate, .set_rdlat, .new_rdlat,
    .rdlat, .apply, .p, .n, .r, .s, .c, .v, .gate_next, .boost_en
  );

  // write requests: training has the port while it runs, PRBS mode replaces the data
  // tx_gear samples the sources of a word as they come and makes the same choice after them
  logic write_request, read_request, word_valid, pending;
  logic [15:0] prbs_word;
  logic [1:0] words_left;

  assign write_request = train_busy ? train_wr_req : wr_req;
  assign read_request = train_busy ? train_rd_req : rd_req;
  assign pending = words_left != 2'd0;
  assign word_valid = pending || write_request;

  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      words_left <= '0;
      rd_cmd <= 1'b0;
    end else begin
      if (words_left != 2'd0) words_left <= words_left - 2'd1;
      else if (write_request) words_left <= 2'd3;
      rd_cmd <= read_request;
    end

  prbs7 u_prbs7 (
    .clk(wclk), .rst_n,
    .gen_step(word_valid && prbs_mode && !train_busy), .gen_word(prbs_word),
    .chk_valid(rdata_valid && prbs_mode && !train_busy), .chk_first(rdata_first),
    .chk_word(rdata), .clear(errors_clear),
    .errors(prbs_errors), .lock(prbs_lock)
  );

  // transmit
  logic take, stage_valid, byte_valid, tx_busy;

  take_phase u_take_phase (.rst_n, .wclk, .clk200, .clk200_b, .take);

  tx_gear u_tx_gear (
    .rst_n, .clk200, .clk200_b,
    .request(wr_req), .port_word(wdata), .pending,
    .trainer(train_busy), .trainer_request(train_wr_req), .trainer_word(train_wdata),
    .prbs_mode, .prbs_word, .boost_en,
    .take, .stage_valid, .byte_valid, .busy(tx_busy),
    .d, .oe, .en
  );

  dqs_wr u_dqs_wr (
    .rst_n, .clk200, .clk200_b,
    .byte_next(stage_valid), .byte_now(byte_valid),
    .dqs_d, .dqs_oe
  );

  // receive
  logic base, rx_busy;

  gate u_gate (
    .rst_n, .clk200, .clk200_b, .ck0, .ck90, .ck180, .ck270,
    .take, .rd_cmd, .apply, .position(gate_next), .tx_busy,
    .gate, .rxen, .term, .base, .busy(rx_busy)
  );

  assign termdqs = term;

  rx_gear u_rx_gear (
    .rst_n, .clk4, .clk4d, .rq, .fq, .rxen,
    .wclk, .rd_cmd, .base, .offset(rdlat[7:3]), .slip(rdlat[2:0]),
    .rdata, .rdata_valid, .rdata_first
  );

  // Codes move on the edge after a take edge that took no word and no read command, with
  // nothing in flight before it. The decision comes from registers alone, and nothing can start
  // before the next take edge. With quiet, oe can't be on yet, so stage_valid stands for tx_busy.
  logic taken, quiet;

  always_ff @(posedge clk200 or negedge rst_n)
    if (!rst_n) begin
      taken <= 1'b0;
      quiet <= 1'b0;
    end else begin
      taken <= take;
      quiet <= ~tx_busy & ~rx_busy;
    end

  assign apply = taken & quiet & ~stage_valid & ~rx_busy;

endmodule
