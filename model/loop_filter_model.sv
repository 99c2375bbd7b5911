// Loop filter: R to vcm with C2 on vp, C_I on vi, preset switch from vi to vcm.
`timescale 1ps/1fs

module loop_filter_model (
  input  real  i_prop,
  input  real  i_int,
  input  real  q_prop,            // excess charge of each pump so far, C
  input  real  q_int,
  input  logic preset,
  output real  vp = 0,            // vp at segment_start
  output real  vi = 0,            // vi at segment_start
  output real  vp_settle = 0,     // value vp tends to within the segment
  output real  vp_tau = 1,        // s
  output real  vi_slope = 0,      // V/s
  output real  segment_start = 0, // s
  output int   segment = 0
);

  localparam real SUPPLY_V = 1.8;
  localparam real REFRESH_S = 100e-12;

  model_params #(.ALL_CODES(0)) params();

  event restart;
  real q_prop_taken = 0, q_int_taken = 0;

  // VALUES WITHIN THE SEGMENT
  function automatic real vp_at(input real t);
    return vp_settle + (vp - vp_settle) * $exp(-(t - segment_start) / vp_tau);
  endfunction

  function automatic real vi_at(input real t);
    return vi + vi_slope * (t - segment_start);
  endfunction

  // Snap to a rail within 1 uV, so a rail crossing cannot schedule a zero delay.
  function automatic real clamp(input real v);
    return v < 1e-6 ? 0.0 : (v > SUPPLY_V - 1e-6 ? SUPPLY_V : v);
  endfunction

  // NEW SEGMENT
  task automatic begin_segment(input real vp_now, input real vi_now);
    real now = $realtime * 1e-12;
    vp_tau = params.r_ohm * params.c2_f;
    vp_settle = params.vcm_v + i_prop * params.r_ohm;
    vi_slope = preset === 1'b1 ? 0.0 : i_int / params.cint_f;
    vp = clamp(vp_now + (q_prop - q_prop_taken) / params.c2_f);
    vi = preset === 1'b1 ? params.vcm_v : clamp(vi_now + (q_int - q_int_taken) / params.cint_f);
    q_prop_taken = q_prop;
    q_int_taken = q_int;

    // Rails: the pumps have no headroom left, so the node stops there.
    if ((vi >= SUPPLY_V && vi_slope > 0) || (vi <= 0.0 && vi_slope < 0)) vi_slope = 0;
    if ((vp >= SUPPLY_V && vp_settle > SUPPLY_V) || (vp <= 0.0 && vp_settle < 0.0)) vp_settle = vp;

    segment_start = now;
    segment++;
  endtask

  // Time to the next rail crossing or pump refresh, s; 0 when nothing is due.
  function automatic real next_event();
    real due = 0, t;
    if (i_prop != 0.0 || i_int != 0.0) due = REFRESH_S;
    if (vi_slope > 0) begin
      t = (SUPPLY_V - vi) / vi_slope;
      if (due == 0 || t < due) due = t;
    end else if (vi_slope < 0) begin
      t = -vi / vi_slope;
      if (due == 0 || t < due) due = t;
    end
    if (vp_settle > SUPPLY_V && vp < SUPPLY_V) begin
      t = vp_tau * $ln((vp - vp_settle) / (SUPPLY_V - vp_settle));
      if (due == 0 || t < due) due = t;
    end else if (vp_settle < 0.0 && vp > 0.0) begin
      t = vp_tau * $ln((vp - vp_settle) / (0.0 - vp_settle));
      if (due == 0 || t < due) due = t;
    end
    return due > 0 && due < 1e-15 ? 1e-15 : due;
  endfunction

  // Testbench start from a given state, as a .ic would. It may run before or after the
  // start at vcm below, so that start gives way to it.
  bit state_set = 0;

  task set_state(input real vp_start, input real vi_start);
    wait (params.ready);
    state_set = 1;
    begin_segment(vp_start, vi_start);
    -> restart;
  endtask

  initial begin
    real due, now;
    wait (params.ready);
    if (!state_set) begin_segment(params.vcm_v, params.vcm_v);
    forever begin
      due = next_event();
      if (due > 0) begin
        fork
          #(due * 1e12);
          @(i_prop or i_int or q_prop or q_int or preset or restart);
        join_any
        disable fork;
      end else begin
        @(i_prop or i_int or q_prop or q_int or preset or restart);
      end
      now = $realtime * 1e-12;
      begin_segment(vp_at(now), vi_at(now));
    end
  end

endmodule
