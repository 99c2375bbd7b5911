// Phase-error window: flags an UP-only or DN-only pulse longer than its side's edge until clk_ctl samples it.
`timescale 1ps/1fs

module phase_window_model (
  input  logic up,
  input  logic dn,
  input  logic clk_ctl,
  output logic out_of_window = 0
);

  model_params #(.ALL_CODES(0)) params();

  int violations = 0;             // every detection, for the assertions and testbenches
  real last_violation = -1.0;     // ps
  real difference_rose = 0;       // ps
  real limit = 0;                 // ps, the edge of the side in progress
  wire difference = up ^ dn;

  // UP alone means DIV after REF, the late side
  function automatic real side_limit(input logic up_alone);
    return (up_alone ? params.window_late_s : params.window_early_s) * 1e12;
  endfunction

  always @(posedge difference) begin
    difference_rose = $realtime;
    limit = side_limit(up);
    fork
      #(limit) begin
        out_of_window = 1;
        violations++;
        last_violation = $realtime;
      end
      @(negedge difference);
    join_any
    disable fork;
  end

  // The controller samples the flag on this same edge, so it is cleared after the edge.
  // A flag raised at the edge itself is kept for the next one, and so is a pulse that is
  // still high (a dead tank leaves UP high for good).
  always @(posedge clk_ctl) begin
    if (difference && $realtime - difference_rose > limit) begin
      out_of_window = 1;
      violations++;
      last_violation = $realtime;
    end else if (out_of_window && last_violation < $realtime) begin
      out_of_window <= 0;
    end
  end

endmodule
