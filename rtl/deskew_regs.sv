// Byte-lane registers above the single bit's map: deskew codes, their flags, per-bit errors
module deskew_regs (
  input  logic              rst_n,
  input  logic              wclk,
  input  logic              clk200,
  input  logic [4:0]        reg_addr,
  input  logic [5:0]        reg_wdata,
  input  logic              reg_we,
  output logic [7:0]        reg_rdata,

  input  logic              set_deskew,
  input  logic [47:0]       new_deskew,
  input  logic [7:0]        timeout,
  input  logic              failed,
  input  logic [63:0]       errors,

  input  logic              apply,
  output logic [47:0]       deskew
);
  localparam logic [4:0] DESKEW_TIMEOUT = 5'd10;
  localparam logic [4:0] DESKEW_FAILED = 5'd11;
  localparam logic [1:0] DESKEW_CODES = 2'b10;
  localparam logic [1:0] ERRCNT_BITS = 2'b11;

  // register targets (wclk)
  logic [5:0] code [8];

  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      for (int k = 0; k < 8; k++) code[k] <= '0;
    end else if (set_deskew) begin
      for (int k = 0; k < 8; k++) code[k] <= new_deskew[6*k +: 6];
    end else if (reg_we && reg_addr[4:3] == DESKEW_CODES) begin
      code[reg_addr[2:0]] <= reg_wdata;
    end

  // read back
  always_comb begin
    reg_rdata = 8'h00;
    if (reg_addr == DESKEW_TIMEOUT) reg_rdata = 8'(timeout);
    else if (reg_addr == DESKEW_FAILED) reg_rdata = {7'b0, failed};
    else if (reg_addr[4:3] == DESKEW_CODES) reg_rdata = {2'b0, code[reg_addr[2:0]]};
    else if (reg_addr[4:3] == ERRCNT_BITS) reg_rdata = errors[{reg_addr[2:0], 3'b000} +: 8];
  end

  // shadow copies (clk200), taken with the single bit's codes
  always_ff @(posedge clk200 or negedge rst_n)
    if (!rst_n) deskew <= '0;
    else if (apply)
      for (int k = 0; k < 8; k++) deskew[6*k +: 6] <= code[k];

endmodule
