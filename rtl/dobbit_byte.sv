// Dobbit byte lane logic: eight DQ bits on one DQS
//
// Every DQ bit has the single bit's write and read gearboxes, and calibration, the read gate,
// the strobe delay and Vref are shared. Training runs the single bit's sequence with DQ0 as the
// judged bit, then the read deskew gives each bit the code that centres its eye on the shared
// strobe, and the write deskew centres each bit's write eye on the DRAM's strobe. Registers 0 to 9
// are those of the single bit, and the deskew codes, their flags and the per-bit PRBS error counts
// lie above them.
module dobbit_byte (
  input  logic               rst_n,
  input  logic               wclk,
  input  logic               clk200,
  input  logic               clk200_b,
  input  logic               ck0,
  input  logic               ck90,
  input  logic               ck180,
  input  logic               ck270,

  input  logic               wr_req,
  input  logic [127:0]       wdata,
  input  logic               rd_req,
  output logic [127:0]       rdata,
  output logic               rdata_valid,

  input  logic [5:0]         reg_addr,
  input  logic [7:0]         reg_wdata,
  input  logic               reg_we,
  output logic [7:0]         reg_rdata,

  output logic [63:0]        d,
  output logic [7:0]         oe,
  output logic [7:0]         en,
  output logic               term,
  output logic               termdqs,
  output logic [3:0]         s,
  output logic [2:0]         r,
  output logic [5:0]         p,
  output logic [5:0]         n,
  output logic [6:0]         c,
  output logic [4:0]         v,
  output logic [47:0]        deskew,
  output logic [47:0]        write_deskew,
  output logic [5:0]         dqs_write_delay,
  output logic               gate,
  output logic               rxen,
  output logic               rd_cmd,
  output logic [7:0]         dqs_d,
  output logic               dqs_oe,

  input  logic               clk4,
  input  logic               clk4d,
  input  logic [31:0]        rq,
  input  logic [31:0]        fq,

  output logic               zq_en,
  output logic               zq_sel,
  output logic               zq_swap,
  output logic               zq_clk,
  output logic [5:0]         zp,
  output logic [5:0]         zn,
  input  logic               zq_q,
  input  logic               zq_qb,

  output logic               relring_en,
  input  logic               relring
);
  localparam int BITS = 8;

  // control and status
  logic cal_start, train_start, prbs_mode, errors_clear;
  logic train_busy, train_done, train_timeout, zq_failed;
  logic [2:0] failed_step;
  logic [7:0] relring_count;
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

  rel_cal #(.WINDOW_CYCLES(512)) u_rel_cal (
    .clk(wclk), .rst_n, .start(rel_start),
    .busy(rel_busy), .done(rel_done),
    .relring_en, .relring,
    .count(relring_count), .code(rel_code)
  );

  // training of the shared codes, judged on DQ0
  logic set_pcode, set_ncode, set_release, train_set_dly, set_vref, set_gate, set_rdlat;
  logic [5:0] new_pcode, new_ncode;
  logic [2:0] new_release;
  logic [6:0] train_new_dly;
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
    .set_dly(train_set_dly), .new_dly(train_new_dly), .set_vref, .new_vref, .set_gate, .new_gate,
    .set_rdlat, .new_rdlat,
    .wr_req(train_wr_req), .wdata(train_wdata), .rd_req(train_rd_req),
    .rdata(rdata[15:0]), .rdata_valid, .rdata_first
  );

  // A full training goes on to the deskew once the shared steps have all succeeded.
  logic deskew_pending, train_busy_last, deskew_start;
  logic deskew_busy, deskew_failed;
  logic [BITS-1:0] deskew_timeout;
  logic deskew_set_dly, set_deskew;
  logic [6:0] deskew_new_dly;
  logic [6*BITS-1:0] new_deskew;
  logic deskew_wr_req, deskew_rd_req;
  logic [15:0] deskew_wdata;

  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      deskew_pending <= 1'b0;
      train_busy_last <= 1'b0;
    end else begin
      train_busy_last <= train_busy;
      if (train_start) deskew_pending <= 1'b1;
      else if (cal_start || (train_busy_last && !train_busy)) deskew_pending <= 1'b0;
    end

  assign deskew_start = deskew_pending && train_busy_last && !train_busy
                        && failed_step == 3'd0 && !train_timeout;

  deskew_train #(.BITS(BITS)) u_deskew_train (
    .clk(wclk), .rst_n, .start(deskew_start), .clear(cal_start | train_start),
    .busy(deskew_busy), .failed(deskew_failed), .timeout(deskew_timeout),
    .dly_now(c), .set_dly(deskew_set_dly), .new_dly(deskew_new_dly),
    .set_deskew, .new_deskew,
    .wr_req(deskew_wr_req), .wdata(deskew_wdata), .rd_req(deskew_rd_req),
    .rdata, .rdata_valid, .rdata_first
  );

  // The write deskew follows once the read deskew has found a common eye.
  logic write_pending, deskew_busy_last, write_start;
  logic write_busy;
  logic [1:0] write_failed;
  logic [BITS-1:0] write_timeout;
  logic set_write;
  logic [6*BITS-1:0] new_write;
  logic [5:0] new_dqs;
  logic write_wr_req, write_rd_req;
  logic [15:0] write_wdata;

  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      write_pending <= 1'b0;
      deskew_busy_last <= 1'b0;
    end else begin
      deskew_busy_last <= deskew_busy;
      if (train_start) write_pending <= 1'b1;
      else if (cal_start || (train_busy_last && !train_busy && !deskew_start)
               || (deskew_busy_last && !deskew_busy)) write_pending <= 1'b0;
    end

  assign write_start = write_pending && deskew_busy_last && !deskew_busy && !deskew_failed;

  write_deskew_train #(.BITS(BITS)) u_write_deskew_train (
    .clk(wclk), .rst_n, .start(write_start), .clear(cal_start | train_start), .skip(deskew_timeout),
    .busy(write_busy), .failed(write_failed), .timeout(write_timeout),
    .set_codes(set_write), .new_codes(new_write), .new_dqs,
    .wr_req(write_wr_req), .wdata(write_wdata), .rd_req(write_rd_req),
    .rdata, .rdata_valid, .rdata_first
  );

  // STATUS shows done only after both deskews, and a bit's time-out as a training time-out
  logic busy, done, timeout_seen, trainer_busy;
  assign trainer_busy = train_busy | deskew_busy | write_busy;
  assign busy = trainer_busy | deskew_pending | write_pending;
  assign done = train_done & ~deskew_pending & ~deskew_busy & ~write_pending & ~write_busy;
  assign timeout_seen = train_timeout | (|deskew_timeout) | (|write_timeout);

  // per-bit PRBS checkers; the generator of DQ0 feeds every bit
  logic [BITS-1:0] prbs_locks;
  logic [8*BITS-1:0] bit_errors;
  logic [15:0] prbs_word;
  logic [7:0] prbs_errors;
  logic prbs_lock;
  logic word_valid;

  // every bit sends DQ0's generator word, so the other generators stay still
  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] generator_words [BITS];
  /* verilator lint_on UNUSEDSIGNAL */

  logic [BITS-1:0] gen_steps;
  assign gen_steps = {{(BITS - 1){1'b0}}, word_valid && prbs_mode && !trainer_busy};

  for (genvar bit_index = 0; bit_index < BITS; bit_index++) begin : g_prbs
    prbs7 u_prbs7 (
      .clk(wclk), .rst_n,
      .gen_step(gen_steps[bit_index]), .gen_word(generator_words[bit_index]),
      .chk_valid(rdata_valid && prbs_mode && !trainer_busy), .chk_first(rdata_first),
      .chk_word(rdata[16*bit_index +: 16]), .clear(errors_clear),
      .errors(bit_errors[8*bit_index +: 8]), .lock(prbs_locks[bit_index])
    );
  end

  assign prbs_word = generator_words[0];
  assign prbs_lock = &prbs_locks;

  // ERRCNT holds the sum of the bits' counts, saturating as each count does
  always_comb begin
    logic [10:0] sum;
    sum = '0;
    for (int k = 0; k < BITS; k++) sum = sum + 11'(bit_errors[8*k +: 8]);
    prbs_errors = (sum > 11'd255) ? 8'd255 : sum[7:0];
  end

  // A new training starts from code 0 on both deskews, as after reset. The single bit's steps
  // judge DQ0 alone and would otherwise centre the strobe on DQ0's old read code.
  logic restart;
  assign restart = train_start & ~busy;

  // registers
  logic set_dly;
  logic [6:0] new_dly;
  logic [7:0] bit_rdata, byte_rdata;
  logic byte_register;

  assign set_dly = train_set_dly | deskew_set_dly;
  assign new_dly = deskew_set_dly ? deskew_new_dly : train_new_dly;
  assign byte_register = reg_addr[5] || reg_addr[4] || (reg_addr[3:0] >= 4'd10 && reg_addr[3:0] <= 4'd14);

  regs u_regs (
    .rst_n, .wclk, .clk200,
    .reg_addr(reg_addr[3:0]), .reg_wdata, .reg_we(reg_we & ~reg_addr[5] & ~reg_addr[4]), .reg_rdata(bit_rdata),
    .cal_start, .train_start, .prbs_mode, .errors_clear,
    .done, .zq_timeout(zq_failed), .train_timeout(timeout_seen), .prbs_lock, .busy,
    .failed_step, .relring_count, .errors(prbs_errors),
    .set_pcode, .new_pcode, .set_ncode, .new_ncode, .set_release, .new_release,
    .set_dly, .new_dly, .set_vref, .new_vref, .set_gate, .new_gate, .set_rdlat, .new_rdlat,
    .rdlat, .apply, .p, .n, .r, .s, .c, .v, .gate_next, .boost_en
  );

  deskew_regs u_deskew_regs (
    .rst_n, .wclk, .clk200,
    .reg_addr, .reg_wdata(reg_wdata[5:0]), .reg_we, .reg_rdata(byte_rdata),
    .set_deskew(set_deskew | restart), .new_deskew(restart ? '0 : new_deskew),
    .timeout(deskew_timeout), .failed(deskew_failed),
    .errors(bit_errors),
    .set_write(set_write | restart), .new_write(restart ? '0 : new_write), .new_dqs(restart ? '0 : new_dqs),
    .write_timeout, .write_failed,
    .apply, .deskew, .write_deskew, .dqs_write_delay
  );

  assign reg_rdata = byte_register ? byte_rdata : bit_rdata;

  // write requests: training has the port while it runs, PRBS mode replaces the data
  // the gears sample the sources of a word as they come and make the same choice after them
  logic write_request, read_request, trainer_request, pending;
  logic [15:0] trainer_word;
  logic [1:0] words_left;

  assign trainer_word = write_busy ? write_wdata : (deskew_busy ? deskew_wdata : train_wdata);
  assign trainer_request = train_wr_req | deskew_wr_req | write_wr_req;
  assign write_request = trainer_busy ? trainer_request : wr_req;
  assign read_request = trainer_busy ? (train_rd_req | deskew_rd_req | write_rd_req) : rd_req;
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

  // transmit: one phase search for the lane, so every gear, the strobe and the gate take the
  // same edge, and the gears run in lockstep
  logic take, stage_valid, byte_valid, tx_busy;

  take_phase u_take_phase (.rst_n, .wclk, .clk200, .clk200_b, .take);

  /* verilator lint_off UNUSEDSIGNAL */
  logic [BITS-1:0] stages_valid, bytes_valid, txs_busy;
  /* verilator lint_on UNUSEDSIGNAL */

  for (genvar bit_index = 0; bit_index < BITS; bit_index++) begin : g_tx
    tx_gear u_tx_gear (
      .rst_n, .clk200, .clk200_b,
      .request(wr_req), .port_word(wdata[16*bit_index +: 16]), .pending,
      .trainer(trainer_busy), .trainer_request, .trainer_word,
      .prbs_mode, .prbs_word, .boost_en, .take,
      .stage_valid(stages_valid[bit_index]), .byte_valid(bytes_valid[bit_index]), .busy(txs_busy[bit_index]),
      .d(d[8*bit_index +: 8]), .oe(oe[bit_index]), .en(en[bit_index])
    );
  end

  assign stage_valid = stages_valid[0];
  assign byte_valid = bytes_valid[0];
  assign tx_busy = txs_busy[0];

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

  /* verilator lint_off UNUSEDSIGNAL */
  logic [BITS-1:0] valids, firsts;
  /* verilator lint_on UNUSEDSIGNAL */

  for (genvar bit_index = 0; bit_index < BITS; bit_index++) begin : g_rx
    rx_gear u_rx_gear (
      .rst_n, .clk4, .clk4d, .rq(rq[4*bit_index +: 4]), .fq(fq[4*bit_index +: 4]), .rxen,
      .wclk, .rd_cmd, .base, .offset(rdlat[7:3]), .slip(rdlat[2:0]),
      .rdata(rdata[16*bit_index +: 16]), .rdata_valid(valids[bit_index]), .rdata_first(firsts[bit_index])
    );
  end

  assign rdata_valid = valids[0];
  assign rdata_first = firsts[0];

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
