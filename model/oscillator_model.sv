// Dual-mode LC oscillator: tuning table per mode and code, Kvp on vp, start-up delay after enable.
`timescale 1ps/1fs

module oscillator_model #(
  parameter bit ALL_CODES = 1
) (
  input  logic en,
  input  logic en_vco,
  input  logic mode,              // 1 = high mode
  input  logic [2:0] band,
  input  real  vp,                // filter segment, see loop_filter_model
  input  real  vi,
  input  real  vp_settle,
  input  real  vp_tau,
  input  real  vi_slope,
  input  real  segment_start,
  input  int   segment,
  output logic lo = 0
);

  model_params #(.ALL_CODES(ALL_CODES)) params();

  // TANK STATE
  // A testbench that drives the tank outside its selection forces these two.
  logic built_up = 0;             // the tank swings
  logic built_mode = 0;           // mode that has built up
  real frequency_hz = 0;          // at the last update, for observation
  int edges = 0;                  // rising edges of lo

  wire powered = en === 1'b1 && en_vco === 1'b1;

  // BUILD-UP
  // The selected mode builds up startup_s after enable, and takes over from the
  // other one startup_s after a mode change.
  initial begin
    wait (params.ready);
    forever begin
      if (!powered) built_up = 0;
      if (powered && (!built_up || built_mode !== mode) && mode !== 1'bx) begin
        fork
          #(params.startup_s[mode] * 1e12) begin
            built_mode = mode;
            built_up = 1;
          end
          @(powered or mode);
        join_any
        disable fork;
      end else begin
        @(powered or mode);
      end
    end
  end

  // PHASE INTEGRATION
  // Within one filter segment the frequency is
  //   f(d) = f0 + kvi vi_slope d + kvp (vp_settle - vcm) + kvp (vp_a - vp_settle) exp(-d / tau)
  // with d the time since the anchor, so the phase has a closed form and edges are found by Newton steps.
  real f0, kvi, kvp, slope, vp_a, settle, tau, anchor;
  real phase;                     // cycles since the last edge of lo

  task automatic take_segment;
    real vi_a;
    int m = built_mode;
    anchor = $realtime * 1e-12;
    tau = vp_tau;
    settle = vp_settle;
    vp_a = vp_settle + (vp - vp_settle) * $exp(-(anchor - segment_start) / tau);
    vi_a = vi + vi_slope * (anchor - segment_start);
    kvp = params.kvp_hz_per_v[m];
    kvi = params.tune_slope(m, band, vi_a);
    f0 = params.tune_frequency(m, band, vi_a);
    slope = vi_slope;
  endtask

  function automatic real frequency_after(input real d);
    return f0 + kvi * slope * d + kvp * (settle - params.vcm_v) + kvp * (vp_a - settle) * $exp(-d / tau);
  endfunction

  function automatic real phase_after(input real d);
    return (f0 + kvp * (settle - params.vcm_v)) * d + 0.5 * kvi * slope * d * d
           + kvp * (vp_a - settle) * tau * (1.0 - $exp(-d / tau));
  endfunction

  function automatic real time_to_edge(input real cycles);
    real d, f, step;
    f = frequency_after(0);
    if (f < 1e6) f = 1e6;
    d = cycles / f;
    for (int i = 0; i < 8; i++) begin
      f = frequency_after(d);
      if (f < 1e6) f = 1e6;
      step = (phase_after(d) - cycles) / f;
      d = d - step;
      if (d < 0) d = 0;
      if (step < 1e-19 && step > -1e-19) break;
    end
    return d;
  endfunction

  // Move the anchor to now within the same segment.
  task automatic advance_anchor;
    real d = $realtime * 1e-12 - anchor;
    f0 += kvi * slope * d;
    vp_a = settle + (vp_a - settle) * $exp(-d / tau);
    anchor += d;
  endtask

  initial begin
    real d, elapsed;
    bit changed;
    wait (params.ready);
    changed = 1;
    forever begin
      if (built_up !== 1'b1) begin
        lo = 0;
        frequency_hz = 0;
        @(posedge built_up);
        phase = 0;
        changed = 1;
        continue;
      end

      // Let every port of the filter settle before reading the segment.
      if (changed) begin
        #0;
        take_segment();
      end
      frequency_hz = frequency_after(0);
      d = time_to_edge(0.5 - phase);
      changed = 0;
      fork
        #(d * 1e12);
        begin
          @(segment or band or built_mode or built_up);
          changed = 1;
        end
      join_any
      disable fork;

      // Either the edge is due or the segment changed: carry the phase to now.
      // Delays round to 1 fs, so an edge closer than 1.5 fs is taken now. The phase keeps
      // the small remainder either way, so rounding does not gather.
      elapsed = $realtime * 1e-12 - anchor;
      phase += phase_after(elapsed);
      if (phase > 0.5 - 1.5e-15 * frequency_after(elapsed)) begin
        phase -= 0.5;
        lo = ~lo;
        if (lo) edges++;
      end
      if (!changed) advance_anchor();
    end
  end

endmodule
