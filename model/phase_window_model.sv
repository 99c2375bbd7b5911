// Phase-error window: flags an UP xor DN pulse wider than window_s until clk_ctl samples it.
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
  wire difference = up ^ dn;

  always @(posedge difference) begin
    difference_rose = $realtime;
    fork
      #(params.window_s * 1e12) begin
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
    if (difference && $realtime - difference_rose > params.window_s * 1e12) begin
      out_of_window = 1;
      violations++;
      last_violation = $realtime;
    end else if (out_of_window && last_violation < $realtime) begin
      out_of_window <= 0;
    end
  end

endmodule
