// Tri-state phase-frequency detector with the fitted reset overlap.
`timescale 1ps/1fs

module pfd_model (
  input  logic ref_clk,
  input  logic div_clk,
  output logic up = 0,
  output logic dn = 0,
  output real  error_s = 0,       // DIV minus REF of the last comparison
  output int   comparisons = 0
);

  model_params #(.ALL_CODES(0)) params();

  bit resetting = 0;
  real ref_time = 0, div_time = 0;

  // An edge that lands inside the reset pulse is lost, as in the TSPC cell.
  always @(posedge ref_clk) if (!resetting) begin
    if (!up) ref_time = $realtime;
    up = 1;
  end
  always @(posedge div_clk) if (!resetting) begin
    if (!dn) div_time = $realtime;
    dn = 1;
  end

  always @(posedge up or posedge dn) begin
    if (up && dn && !resetting) begin
      resetting = 1;
      #(params.pfd_reset_s * 1e12);
      up = 0;
      dn = 0;
      error_s = (div_time - ref_time) * 1e-12;
      comparisons++;
      resetting = 0;
    end
  end

endmodule
