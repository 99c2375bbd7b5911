// spectrumpair with the controller RTL around real-number block models, with the invariants as assertions.
`timescale 1ps/1fs

module spectrumpair_model (
  input  logic ref_in,            // 150 MHz reference
  input  logic rst_n,             // power-on reset, active low
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic write,
  output logic [7:0] rdata,
  output logic clk_ctl,
  output logic lo,
  output logic lock,
  output logic lol
);

  // CONTROLLER
  logic clk_cnt, out_of_window;
  logic [2:0] band;
  logic mode, ext, en, en_vco, en_pump, preset;
  logic [4:0] p;
  logic [1:0] trim;

  spectrumpair_ctrl ctrl (
    .clk_ctl(clk_ctl), .clk_cnt(clk_cnt), .rst_n(rst_n),
    .addr(addr), .wdata(wdata), .write(write), .rdata(rdata),
    .out_of_window(out_of_window),
    .band(band), .mode(mode), .p(p), .ext(ext), .trim(trim),
    .en(en), .en_vco(en_vco), .en_pump(en_pump), .preset(preset),
    .lock(lock), .lol(lol));

  // CLOCKS
  logic fb;

  div2_model ctl_divider (.clk(ref_in), .rst_n(rst_n), .out(clk_ctl));
  div2_model cnt_divider (.clk(fb), .rst_n(rst_n), .out(clk_cnt));

  // LOOP
  logic up, dn;
  real i_prop, i_int, q_prop, q_int, vp, vi, vp_settle, vp_tau, vi_slope, segment_start, error_s;
  int segment, comparisons;
  wire pumps_on = en === 1'b1 && en_pump === 1'b1;

  pfd_model pfd (.ref_clk(ref_in), .div_clk(fb), .up(up), .dn(dn), .error_s(error_s), .comparisons(comparisons));

  phase_window_model window (.up(up), .dn(dn), .clk_ctl(clk_ctl), .out_of_window(out_of_window));

  charge_pump_model #(.INTEGRAL(0)) cp_prop (
    .up(up), .dn(dn), .en(pumps_on), .trim(trim), .v_out(vp),
    .error_s(error_s), .comparisons(comparisons), .current(i_prop), .charge(q_prop));

  charge_pump_model #(.INTEGRAL(1)) cp_int (
    .up(up), .dn(dn), .en(pumps_on), .trim(2'b10), .v_out(vi),
    .error_s(error_s), .comparisons(comparisons), .current(i_int), .charge(q_int));

  loop_filter_model filter (
    .i_prop(i_prop), .i_int(i_int), .q_prop(q_prop), .q_int(q_int), .preset(preset),
    .vp(vp), .vi(vi), .vp_settle(vp_settle), .vp_tau(vp_tau), .vi_slope(vi_slope),
    .segment_start(segment_start), .segment(segment));

  oscillator_model oscillator (
    .en(en), .en_vco(en_vco), .mode(mode), .band(band),
    .vp(vp), .vi(vi), .vp_settle(vp_settle), .vp_tau(vp_tau), .vi_slope(vi_slope),
    .segment_start(segment_start), .segment(segment), .lo(lo));

  divider_model divider (.lo(lo), .p(p), .ext(ext), .fb(fb));

  // ASSERTIONS
  int assertion_failures = 0;
  int mode_failures = 0;          // a mode other than the selected one has built up
  int ratio_failures = 0;         // in lock, oscillator edges are not N per reference edge
  int window_failures = 0;        // lock stays high after a phase error outside the window

  function automatic int divide_ratio();
    return ext ? 16 + p[3:0] : 32 + p;
  endfunction

  // Only the selected mode builds up. A mode write gives the tank its start-up time to change over.
  real mode_changed = 0;          // ps
  bit mode_ok, mode_fault = 0;
  always @(mode) mode_changed = $realtime;

  always @(posedge lo) begin
    mode_ok = oscillator.built_mode === mode
              || $realtime - mode_changed <= 1.5e12 * oscillator.params.startup_s[mode];
    assert (mode_ok || mode_fault) else begin
      mode_failures++;
      assertion_failures++;
      $display("ASSERTION mode: the %s mode has built up while the %s mode is selected (t = %0.3f us)",
               oscillator.params.mode_name(oscillator.built_mode), oscillator.params.mode_name(mode),
               $realtime * 1e-6);
    end
    mode_fault = !mode_ok;
  end

  // In lock the oscillator gives N edges per reference edge. The count runs from the first
  // reference edge in lock, and one edge either way is phase wander, not a slip. A miscount
  // is allowed three clk_ctl periods for lock to fall, as a phase error is. After a phase
  // error outside the window the reference itself may be off, so the count stops until lock
  // rises again and the window assertion takes over.
  int lo_count = 0, ref_count = 0;
  bit counting = 0, ratio_ok, ratio_fault = 0;
  real lock_rose = 0, miscount_since = -1;

  always @(posedge lock) lock_rose = $realtime;
  always @(posedge lo) if (counting) lo_count++;

  always @(posedge ref_in) begin
    if (lock !== 1'b1 || (window.violations > 0 && window.last_violation >= lock_rose)) begin
      counting = 0;
      ratio_fault = 0;
      miscount_since = -1;
    end else if (!counting) begin
      counting = 1;
      lo_count = 0;
      ref_count = 0;
    end else begin
      ref_count++;
      if (lo_count - ref_count * divide_ratio() > 1 || ref_count * divide_ratio() - lo_count > 1) begin
        if (miscount_since < 0) miscount_since = $realtime;
        ratio_ok = $realtime - miscount_since <= 6e12 / oscillator.params.fref_hz;
        assert (ratio_ok || ratio_fault) else begin
          ratio_failures++;
          assertion_failures++;
          $display("ASSERTION ratio: %0d oscillator edges in %0d reference cycles of lock, N = %0d (t = %0.3f us)",
                   lo_count, ref_count, divide_ratio(), $realtime * 1e-6);
        end
        ratio_fault |= !ratio_ok;
      end
    end
  end

  // Lock falls within three clk_ctl periods of a phase error outside the window, or within
  // eight when the reference has stopped and only the clk_cnt watchdog can see it.
  real last_ref = 0;
  bit window_fault = 0;

  always @(posedge ref_in) last_ref = $realtime;

  task automatic check_window;
    real since, allowed;
    real period_ps = 2e12 / oscillator.params.fref_hz;
    bit window_ok;
    if (lock === 1'b1 && window.violations > 0 && window.last_violation >= lock_rose) begin
      since = $realtime - window.last_violation;
      allowed = (last_ref > window.last_violation ? 3 : 8) * period_ps;
      window_ok = since <= allowed;
      assert (window_ok || window_fault) else begin
        window_failures++;
        assertion_failures++;
        $display("ASSERTION window: lock still high %0.1f ns after a phase error outside the window (t = %0.3f us)",
                 since * 1e-3, $realtime * 1e-6);
      end
      window_fault |= !window_ok;
    end else if (lock !== 1'b1) begin
      window_fault = 0;
    end
  endtask

  always @(posedge ref_in) check_window();
  always @(posedge clk_cnt) check_window();

endmodule
