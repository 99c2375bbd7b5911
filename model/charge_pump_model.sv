// Charge pump with separate up and down currents interpolated over the output voltage.
`timescale 1ps/1fs

module charge_pump_model #(
  parameter bit INTEGRAL = 0      // 0 = cp_prop with trim, 1 = cp_int
) (
  input  logic up,
  input  logic dn,
  input  logic en,
  input  logic [1:0] trim,
  input  real  v_out,
  input  real  error_s,           // from pfd_model, for each comparison
  input  int   comparisons,
  output real  current = 0,       // into the filter node, A
  output real  charge = 0         // excess charge delivered so far, C
);

  model_params #(.ALL_CODES(0)) params();

  always @(up, dn, en, trim, v_out, params.ready) begin
    if (!params.ready || en !== 1'b1 || ^{up, dn} === 1'bx || ^trim === 1'bx)
      current = 0;
    else
      current = (up ? params.pump_lookup(INTEGRAL, 0, v_out, trim) : 0.0)
                - (dn ? params.pump_lookup(INTEGRAL, 1, v_out, trim) : 0.0);
  end

  // The charge that the tables miss arrives as one packet at the end of each comparison.
  always @(comparisons) begin
    if (params.ready && en === 1'b1)
      charge += params.excess_charge(INTEGRAL, error_s, trim);
  end

endmodule
