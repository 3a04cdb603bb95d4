// Shared arithmetic of the read gate and the PRBS7 step
package dobbit_pkg;

  // A gate edge lies 12 + offset UI after the clk200 edge that takes the read command,
  // with offset = 8 coarse + 4 half + 3 phase. Every offset from 6 up can be reached, so
  // training counts positions as g = offset - 6.
  localparam int GATE_FIRST_OFFSET = 6;
  localparam int GATE_CLOSE_UI = 65;
  localparam logic [7:0] GATE_POSITION_RESET = 8'h00;

  function automatic logic [8:0] gate_offset(input logic [5:0] coarse, input logic half,
                                             input logic [1:0] phase);
    return 9'(coarse) * 9'd8 + (half ? 9'd4 : 9'd0) + 9'(phase) * 9'd3;
  endfunction

  // fields {coarse[5:0], half, phase[1:0]} of an offset of at least 6
  function automatic logic [8:0] gate_fields(input logic [8:0] offset);
    logic       half;
    logic [1:0] phase;
    case (offset[2:0])
      3'd0: begin half = 1'b0; phase = 2'd0; end
      3'd1: begin half = 1'b0; phase = 2'd3; end
      3'd2: begin half = 1'b1; phase = 2'd2; end
      3'd3: begin half = 1'b0; phase = 2'd1; end
      3'd4: begin half = 1'b1; phase = 2'd0; end
      3'd5: begin half = 1'b1; phase = 2'd3; end
      3'd6: begin half = 1'b0; phase = 2'd2; end
      default: begin half = 1'b1; phase = 2'd1; end
    endcase
    return {6'((offset - gate_offset(6'd0, half, phase)) >> 3), half, phase};
  endfunction

  // sixteen steps of x^7 + x^6 + 1, newest bit in state bit 0; returns {state, bits}
  function automatic logic [22:0] prbs7_next16(input logic [6:0] state);
    logic [6:0]  s;
    logic [15:0] bits;
    s = state;
    for (int i = 0; i < 16; i++) begin
      bits[i] = s[6] ^ s[5];
      s = {s[5:0], bits[i]};
    end
    return {s, bits};
  endfunction

endpackage
