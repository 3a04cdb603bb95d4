// Byte-lane registers above the single bit's map: read and write deskew codes, their flags, per-bit errors
module deskew_regs (
  input  logic              rst_n,
  input  logic              wclk,
  input  logic              clk200,
  input  logic [5:0]        reg_addr,
  input  logic [5:0]        reg_wdata,
  input  logic              reg_we,
  output logic [7:0]        reg_rdata,

  input  logic              set_deskew,
  input  logic [47:0]       new_deskew,
  input  logic [7:0]        timeout,
  input  logic              failed,
  input  logic [63:0]       errors,

  input  logic              set_write,
  input  logic [47:0]       new_write,
  input  logic [5:0]        new_dqs,
  input  logic [7:0]        write_timeout,
  input  logic [1:0]        write_failed,

  input  logic              apply,
  output logic [47:0]       deskew,
  output logic [47:0]       write_deskew,
  output logic [5:0]        dqs_write_delay
);
  localparam logic [5:0] DESKEW_TIMEOUT = 6'd10;
  localparam logic [5:0] DESKEW_FAILED = 6'd11;
  localparam logic [5:0] WDESKEW_TIMEOUT = 6'd12;
  localparam logic [5:0] WDESKEW_FAILED = 6'd13;
  localparam logic [5:0] WDQS = 6'd14;
  localparam logic [2:0] DESKEW_CODES = 3'b010;
  localparam logic [2:0] ERRCNT_BITS = 3'b011;
  localparam logic [2:0] WDESKEW_CODES = 3'b100;

  // register targets (wclk)
  logic [5:0] code [8];
  logic [5:0] write_code [8];
  logic [5:0] dqs_code;

  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      for (int k = 0; k < 8; k++) code[k] <= '0;
    end else if (set_deskew) begin
      for (int k = 0; k < 8; k++) code[k] <= new_deskew[6*k +: 6];
    end else if (reg_we && reg_addr[5:3] == DESKEW_CODES) begin
      code[reg_addr[2:0]] <= reg_wdata;
    end

  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      for (int k = 0; k < 8; k++) write_code[k] <= '0;
      dqs_code <= '0;
    end else if (set_write) begin
      for (int k = 0; k < 8; k++) write_code[k] <= new_write[6*k +: 6];
      dqs_code <= new_dqs;
    end else if (reg_we && reg_addr[5:3] == WDESKEW_CODES) begin
      write_code[reg_addr[2:0]] <= reg_wdata;
    end else if (reg_we && reg_addr == WDQS) begin
      dqs_code <= reg_wdata;
    end

  // read back
  always_comb begin
    reg_rdata = 8'h00;
    if (reg_addr == DESKEW_TIMEOUT) reg_rdata = 8'(timeout);
    else if (reg_addr == DESKEW_FAILED) reg_rdata = {7'b0, failed};
    else if (reg_addr == WDESKEW_TIMEOUT) reg_rdata = 8'(write_timeout);
    else if (reg_addr == WDESKEW_FAILED) reg_rdata = {6'b0, write_failed};
    else if (reg_addr == WDQS) reg_rdata = {2'b0, dqs_code};
    else if (reg_addr[5:3] == DESKEW_CODES) reg_rdata = {2'b0, code[reg_addr[2:0]]};
    else if (reg_addr[5:3] == ERRCNT_BITS) reg_rdata = errors[{reg_addr[2:0], 3'b000} +: 8];
    else if (reg_addr[5:3] == WDESKEW_CODES) reg_rdata = {2'b0, write_code[reg_addr[2:0]]};
  end

  // Samples on every clk200 edge: apply comes on the edge after a take edge, as in regs, so
  // the copies below are the take edge's sample.
  logic [47:0] code_sample, write_sample;
  logic [5:0] dqs_sample;

  always_ff @(posedge clk200 or negedge rst_n)
    if (!rst_n) begin
      code_sample <= '0;
      write_sample <= '0;
      dqs_sample <= '0;
    end else begin
      for (int k = 0; k < 8; k++) begin
        code_sample[6*k +: 6] <= code[k];
        write_sample[6*k +: 6] <= write_code[k];
      end
      dqs_sample <= dqs_code;
    end

  // shadow copies (clk200), taken with the single bit's codes
  always_ff @(posedge clk200 or negedge rst_n)
    if (!rst_n) deskew <= '0;
    else if (apply)
      deskew <= code_sample;

  always_ff @(posedge clk200 or negedge rst_n)
    if (!rst_n) begin
      write_deskew <= '0;
      dqs_write_delay <= '0;
    end else if (apply) begin
      write_deskew <= write_sample;
      dqs_write_delay <= dqs_sample;
    end

endmodule
