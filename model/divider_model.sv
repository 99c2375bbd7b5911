// Feedback divider: one fb edge every N oscillator edges, N loaded at the end of each period.
`timescale 1ps/1fs

module divider_model (
  input  logic lo,
  input  logic [4:0] p,
  input  logic ext,
  output logic fb = 0
);

  model_params #(.ALL_CODES(0)) params();

  int count = 0;
  int modulus = 0;                // loaded on the first oscillator edge

  function automatic int program_ratio(input logic [4:0] program_p, input logic program_ext);
    if (^{program_p, program_ext} === 1'bx) return 32;
    return program_ext ? 16 + program_p[3:0] : 32 + program_p;
  endfunction

  always @(posedge lo) begin
    if (modulus == 0) modulus = program_ratio(p, ext);
    count++;
    if (count >= modulus) begin
      count = 0;
      modulus = program_ratio(p, ext);
      fb <= #(params.div_delay_s * 1e12) 1'b1;
    end else if (count == modulus / 2) begin
      fb <= #(params.div_delay_s * 1e12) 1'b0;
    end
  end

endmodule
