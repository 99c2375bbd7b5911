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

  real scale;

  // cp_prop current over its current at 2'b10 (cp_current, tt_27c_1v80)
  function automatic real trim_scale(input logic [1:0] code);
    case (code)
      2'b00:   trim_scale = 0.490;
      2'b01:   trim_scale = 0.639;
      2'b10:   trim_scale = 1.0;
      default: trim_scale = 1.132;
    endcase
  endfunction

  always @(up, dn, en, trim, v_out, params.ready) begin
    if (!params.ready || en !== 1'b1 || ^{up, dn} === 1'bx) begin
      current = 0;
    end else begin
      scale = INTEGRAL ? 1.0 : trim_scale(trim);
      current = scale * ((up ? params.pump_lookup(INTEGRAL, 0, v_out) : 0.0)
                         - (dn ? params.pump_lookup(INTEGRAL, 1, v_out) : 0.0));
    end
  end

  // The measured charge that the tables miss arrives as one packet at the end of each comparison.
  always @(comparisons) begin
    if (params.ready && en === 1'b1)
      charge += (INTEGRAL ? 1.0 : trim_scale(trim)) * params.excess_charge(INTEGRAL, error_s);
  end

endmodule
