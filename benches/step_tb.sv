// Phase step on the loop models alone, from lock at one code, logging DIV minus REF per reference edge.
`timescale 1ps/1fs

module step_tb;

  // SETTINGS
  string out_path, mode_name;
  int n = 32, code = 3;
  logic [1:0] trim = 2'b10;      // cp_prop trim in use
  real step_ps = 300, tstop_ns = 2000;
  logic mode;

  model_params #(.ALL_CODES(0)) params();

  // LOOP
  logic ref_clk = 0, fb, up, dn, lo;
  logic en = 0, en_vco = 0, en_pump = 0;
  logic [4:0] p;
  logic ext;
  real i_prop, i_int, q_prop, q_int, vp, vi, vp_settle, vp_tau, vi_slope, segment_start, error_s;
  int segment, comparisons;

  pfd_model pfd (.ref_clk(ref_clk), .div_clk(fb), .up(up), .dn(dn), .error_s(error_s), .comparisons(comparisons));

  charge_pump_model #(.INTEGRAL(0)) cp_prop (
    .up(up), .dn(dn), .en(en_pump), .trim(trim), .v_out(vp),
    .error_s(error_s), .comparisons(comparisons), .current(i_prop), .charge(q_prop));

  charge_pump_model #(.INTEGRAL(1)) cp_int (
    .up(up), .dn(dn), .en(en_pump), .trim(2'b10), .v_out(vi),
    .error_s(error_s), .comparisons(comparisons), .current(i_int), .charge(q_int));

  loop_filter_model filter (
    .i_prop(i_prop), .i_int(i_int), .q_prop(q_prop), .q_int(q_int), .preset(1'b0),
    .vp(vp), .vi(vi), .vp_settle(vp_settle), .vp_tau(vp_tau), .vi_slope(vi_slope),
    .segment_start(segment_start), .segment(segment));

  oscillator_model #(.ALL_CODES(0)) oscillator (
    .en(en), .en_vco(en_vco), .mode(mode), .band(code[2:0]),
    .vp(vp), .vi(vi), .vp_settle(vp_settle), .vp_tau(vp_tau), .vi_slope(vi_slope),
    .segment_start(segment_start), .segment(segment), .lo(lo));

  divider_model divider (.lo(lo), .p(p), .ext(ext), .fb(fb));

  // EDGE LOG
  real ref_edges[$], div_edges[$];
  always @(posedge ref_clk) ref_edges.push_back($realtime);
  always @(posedge fb) div_edges.push_back($realtime);

  // Pair every reference edge with the DIV edge within half a period of it.
  task automatic write_log;
    int fd, j = 0;
    real half = 0.5e12 / params.fref_hz, error;
    fd = $fopen(out_path, "w");
    if (fd == 0) $fatal(1, "step_tb: cannot write %s", out_path);
    $fdisplay(fd, "ref_edge_s div_minus_ref_s");
    foreach (ref_edges[k]) begin
      while (j < div_edges.size() && div_edges[j] < ref_edges[k] - half) j++;
      if (j == div_edges.size() || div_edges[j] > ref_edges[k] + half) begin
        if (ref_edges[k] < tstop_ns * 1e3 - half)
          $fatal(1, "step_tb: no DIV edge within half a period of the REF edge at %0.6f us", ref_edges[k] * 1e-6);
        break;
      end
      error = div_edges[j] - ref_edges[k];
      $fdisplay(fd, "%.12e %.6e", ref_edges[k] * 1e-12, error * 1e-12);
    end
    $fclose(fd);
  endtask

  // STATIC ERROR
  // Net charge of one comparison at the trim in use, as the PFD and pump models deliver it.
  function automatic real net_charge(input bit integral, input real error, input real v);
    real width = params.pfd_reset_s;
    return params.pump_lookup(integral, 0, v, trim) * ((error > 0 ? error : 0.0) + width)
           - params.pump_lookup(integral, 1, v, trim) * ((error < 0 ? -error : 0.0) + width)
           + params.excess_charge(integral, error, trim);
  endfunction

  function automatic real zero_charge_error(input real vi_at);
    real low = -0.25 / params.fref_hz, high = 0.25 / params.fref_hz, middle;
    if (net_charge(1, low, vi_at) > 0 || net_charge(1, high, vi_at) < 0)
      $fatal(1, "step_tb: cp_int nets charge of one sign over a whole period");
    for (int i = 0; i < 60; i++) begin
      middle = (low + high) / 2;
      if (net_charge(1, middle, vi_at) > 0) high = middle;
      else low = middle;
    end
    return (low + high) / 2;
  endfunction

  // vi for a frequency near the table, its end segments extended as the oscillator model extends them
  function automatic real tune_extended(input real frequency_hz, input real vi_start);
    real vi_at = vi_start, slope;
    for (int i = 0; i < 8; i++) begin
      slope = params.tune_slope(mode, code, vi_at);
      if (slope <= 0) $fatal(1, "step_tb: the tuning curve of %s code %0d does not rise with vi", mode_name, code);
      vi_at += (frequency_hz - params.tune_frequency(mode, code, vi_at)) / slope;
    end
    return vi_at;
  endfunction

  initial begin
    real vi_lock, vp_lock, error_lock, f_target, first_ref, period;
    int trim_code = 2;

    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "step_tb: +out=PATH is required");
    if (!$value$plusargs("mode=%s", mode_name)) mode_name = "high";
    if (mode_name == "high") mode = 1;
    else if (mode_name == "low") mode = 0;
    else $fatal(1, "step_tb: +mode must be high or low, not %s", mode_name);
    void'($value$plusargs("n=%d", n));
    void'($value$plusargs("code=%d", code));
    void'($value$plusargs("trim=%d", trim_code));
    void'($value$plusargs("step_ps=%f", step_ps));
    void'($value$plusargs("tstop_ns=%f", tstop_ns));
    if (n < 16 || n > 63) $fatal(1, "step_tb: +n=%0d is outside 16 to 63", n);
    if (code < 0 || code > 7) $fatal(1, "step_tb: +code=%0d is outside 0 to 7", code);
    if (trim_code < 0 || trim_code > 3) $fatal(1, "step_tb: +trim=%0d is outside 0 to 3", trim_code);
    trim = 2'(trim_code);
    {ext, p} = n < 32 ? {1'b1, 5'(n - 16)} : {1'b0, 5'(n - 32)};

    wait (params.ready);
    if (!params.has_code(mode, code)) $fatal(1, "step_tb: %s has no tuning curve for %s code %0d",
                                             params.path, mode_name, code);
    f_target = n * params.fref_hz;
    vi_lock = params.tune_inverse(mode, code, f_target);
    if (vi_lock < 0) $fatal(1, "step_tb: %s code %0d does not reach %0.6f GHz", mode_name, code, f_target * 1e-9);

    // In lock cp_int nets no charge, which sets the static phase error. cp_prop's net
    // charge at that error holds vp off vcm, and vi makes up the frequency.
    vp_lock = params.vcm_v;
    for (int pass = 0; pass < 4; pass++) begin
      error_lock = zero_charge_error(vi_lock);
      vp_lock = params.vcm_v + net_charge(0, error_lock, vp_lock) * params.fref_hz * params.r_ohm;
      vi_lock = tune_extended(f_target - params.kvp_hz_per_v[mode] * (vp_lock - params.vcm_v), vi_lock);
    end
    filter.set_state(vp_lock, vi_lock);

    // The step starts in lock, so the tank swings from time zero with lo low, and its
    // Nth rising edge comes N - 0.5 cycles later.
    period = 1e12 / params.fref_hz;
    first_ref = (n - 0.5) * 1e12 / f_target + params.div_delay_s * 1e12 - step_ps - error_lock * 1e12;
    if (first_ref < 0) $fatal(1, "step_tb: +step_ps=%0.1f is too large", step_ps);
    $display("step_tb: %s mode, N = %0d, code %0d, trim %0d, vi %0.6f V, vp %0.6f V, static error %0.2f ps, step %0.1f ps",
             mode_name, n, code, trim, vi_lock, vp_lock, error_lock * 1e12, step_ps);

    en = 1;
    en_vco = 1;
    en_pump = 1;
    force oscillator.built_mode = mode;
    force oscillator.built_up = 1;

    // Edges from absolute times, so the period does not gather rounding.
    for (int k = 0; ; k++) begin
      #(first_ref + k * period - $realtime);
      ref_clk = 1;
      #(first_ref + (k + 0.5) * period - $realtime);
      ref_clk = 0;
    end
  end

  initial begin
    #(tstop_ns * 1e3);
    write_log();
    $finish;
  end

endmodule
