// Divide-by-2 cell for clk_ctl and clk_cnt; rst_n low holds the output low.
`timescale 1ps/1fs

module div2_model (
  input  logic clk,
  input  logic rst_n,
  output logic out = 0
);

  always @(posedge clk or negedge rst_n)
    if (rst_n !== 1'b1) out <= 0;
    else out <= ~out;

endmodule
