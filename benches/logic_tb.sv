// Self-checking logic testbench: runs one case of register writes and stimuli on spectrumpair_model.
`timescale 1ps/1fs

module logic_tb;

  localparam real READ_TIMEOUT_PS = 1e6;
  localparam real STOP_PS = 200e6;
  localparam int RATIO_CYCLES = 16;

  model_params params();

  // DUT
  logic ref_in = 0, rst_n = 1, write = 0;
  logic [3:0] addr = 0;
  logic [7:0] wdata = 0, rdata;
  logic clk_ctl, lo, lock, lol;

  spectrumpair_model dut (
    .ref_in(ref_in), .rst_n(rst_n), .addr(addr), .wdata(wdata), .write(write), .rdata(rdata),
    .clk_ctl(clk_ctl), .lo(lo), .lock(lock), .lol(lol));

  // REFERENCE
  // Edges stay on one grid; a stop drops rising edges, a skew moves the next one.
  bit ref_running = 1;
  real ref_skew_ps = 0;

  initial begin
    real period, skew;
    wait (params.ready);
    period = 1e12 / params.fref_hz;
    for (int k = 1; ; k++) begin
      skew = ref_skew_ps;
      #(k * period + skew - $realtime);
      if (skew != 0) ref_skew_ps = 0;
      if (ref_running) ref_in = 1;
      #((k + 0.5) * period - $realtime);
      ref_in = 0;
    end
  end

  // OBSERVATION
  real mark_time = 0, lock_rise = -1;
  int cnt_edges = 0;

  always @(posedge dut.clk_cnt) cnt_edges++;
  always @(posedge lock) if (lock_rise < 0) lock_rise = $realtime;

  int lo_edges = 0;
  always @(posedge lo) lo_edges++;

  // count of the last CHECK window, -1 before the first
  int check_count = -1;
  always @(posedge clk_ctl)
    if (dut.ctrl.state == 3'd5 && dut.ctrl.window_end) check_count = dut.ctrl.count;

  // MODE SWITCH WITH THE CORE RUNNING
  // The controller turns the core off for every mode write, so a switch forces what the
  // write would drive with the core left on: the mode, its trim and the divider program.
  logic switch_mode = 0, switch_ext = 0;
  logic [1:0] switch_trim = 0;
  logic [4:0] switch_p = 0;

  task automatic switch_tank(input int high, input int n);
    switch_mode = high[0];
    switch_trim = high ? dut.ctrl.TRIM_HIGH : dut.ctrl.TRIM_LOW;
    switch_ext = n < 32;
    switch_p = n < 32 ? 5'(n - 16) : 5'(n - 32);
    force dut.ctrl.mode = switch_mode;
    force dut.ctrl.trim = switch_trim;
    force dut.ctrl.ext = switch_ext;
    force dut.ctrl.p = switch_p;
  endtask

  // REGISTER PORT
  task automatic write_register(input int address, input int value);
    @(negedge clk_ctl);
    addr = address;
    wdata = value;
    write = 1;
    @(posedge clk_ctl);
    #1;
    write = 0;
  endtask

  // A stopped reference stops clk_ctl, so a read gives up after 1 us and returns x.
  task automatic read_register(input int address, output logic [7:0] value);
    value = 'x;
    fork
      begin
        @(negedge clk_ctl);
        addr = address;
        @(posedge clk_ctl);
        @(negedge clk_ctl);
        value = rdata;
      end
      #(READ_TIMEOUT_PS);
    join_any
    disable fork;
  endtask

  // CHECKS
  int misses = 0;
  bit expect_assertion [0:2];     // mode, ratio, window

  task automatic check(input int line, input string what, input int expected, input logic [7:0] actual);
    if (actual === 8'(expected)) begin
      $display("result %0d pass %s = %0d", line, what, expected);
    end else begin
      misses++;
      $display("result %0d fail %s: expected %0d, got %0d (t = %0.3f us)", line, what, expected, actual,
               $realtime * 1e-6);
    end
  endtask

  task automatic expect_value(input int line, input string what, input int expected, input int tolerance);
    logic [7:0] value;
    if (what == "lock") check(line, what, expected, {7'd0, lock});
    else if (what == "lol") check(line, what, expected, {7'd0, lol});
    else if (what == "state" || what == "cal_done" || what == "cal_fail") begin
      read_register(2, value);
      if (value !== 'x) value = what == "state" ? value[6:4] : (what == "cal_done" ? value[2] : value[3]);
      check(line, what, expected, value);
    end
    else if (what == "reason") begin
      read_register(3, value);
      if (value !== 'x) value = value[5:3];
      check(line, what, expected, value);
    end
    else if (what == "band_in") begin
      read_register(3, value);
      if (value !== 'x && expected[value[2:0]]) begin
        $display("result %0d pass band %0d, one of mask %0d", line, value[2:0], expected);
      end else begin
        misses++;
        $display("result %0d fail band: expected one of mask %0d, got %0d (t = %0.3f us)", line, expected,
                 value[2:0], $realtime * 1e-6);
      end
    end
    else if (what == "ndiv") begin
      read_register(1, value);
      if (value !== 'x) value = value[5:0];
      check(line, what, expected, value);
    end
    else if (what == "cnt_edges") check(line, what, expected, cnt_edges > 255 ? 8'd255 : 8'(cnt_edges));
    else if (what == "check_count") begin
      if (check_count == expected) begin
        $display("result %0d pass check_count = %0d", line, expected);
      end else begin
        misses++;
        $display("result %0d fail check_count: expected %0d, got %0d (t = %0.3f us)", line, expected, check_count,
                 $realtime * 1e-6);
      end
    end
    else if (what == "built_mode")   // 0 low, 1 high, 2 silent
      check(line, what, expected, dut.oscillator.built_up !== 1'b1 ? 8'd2 : {7'd0, dut.oscillator.built_mode});
    else if (what == "lo_ratio") expect_ratio(line, expected, tolerance * 1e-4);
    else if (what == "lock_within_ns") begin
      if (lock_rise >= mark_time && lock_rise - mark_time <= expected * 1e3) begin
        $display("result %0d pass lock %0.4f us after the mark", line, (lock_rise - mark_time) * 1e-6);
      end else begin
        misses++;
        if (lock_rise >= mark_time)
          $display("result %0d fail lock %0.4f us after the mark, limit %0.4f us", line,
                   (lock_rise - mark_time) * 1e-6, expected * 1e-3);
        else
          $display("result %0d fail no lock since the mark", line);
      end
    end
    else $fatal(1, "logic_tb: line %0d: unknown expectation %s", line, what);
  endtask

  // LO edges per reference edge over RATIO_CYCLES reference cycles, within a fraction of N.
  task automatic expect_ratio(input int line, input int expected, input real tolerance);
    int first;
    real ratio = -1;
    fork
      begin
        @(posedge ref_in);
        first = lo_edges;
        repeat (RATIO_CYCLES) @(posedge ref_in);
        ratio = real'(lo_edges - first) / RATIO_CYCLES;
      end
      #(READ_TIMEOUT_PS);
    join_any
    disable fork;
    if (ratio >= 0 && ratio <= expected * (1 + tolerance) && ratio >= expected * (1 - tolerance)) begin
      $display("result %0d pass lo_ratio %0.3f, N = %0d within %0.2f%%", line, ratio, expected, 100 * tolerance);
    end else begin
      misses++;
      $display("result %0d fail lo_ratio: expected %0d within %0.2f%%, got %0.3f (t = %0.3f us)", line, expected,
               100 * tolerance, ratio, $realtime * 1e-6);
    end
  endtask

  // Wait for a condition or the timeout; the expectations that follow judge the result.
  task automatic wait_until(input int line, input string what, input int value, input int timeout_ns);
    logic [7:0] status;
    real deadline = $realtime + timeout_ns * 1e3;
    if (what == "lock" || what == "lol") begin
      while ((what == "lock" ? lock : lol) !== 1'(value) && $realtime < deadline) begin
        fork
          @(lock or lol);
          #(deadline - $realtime);
        join_any
        disable fork;
      end
    end else if (what == "state") begin
      do read_register(2, status);
      while ((status === 'x || status[6:4] != value) && $realtime < deadline);
    end else begin
      $fatal(1, "logic_tb: line %0d: unknown condition %s", line, what);
    end
  endtask

  // A write with the reference stopped would wait forever, so every case has a time limit.
  initial begin
    #(STOP_PS);
    $fatal(1, "logic_tb: case runs past %0.0f us", STOP_PS * 1e-6);
  end

  // CASE
  initial begin
    string ops_path, verb, what, name;
    int fd, line, a, b, items, fired;
    logic [7:0] status, band_register;

    if (!$value$plusargs("ops=%s", ops_path)) $fatal(1, "logic_tb: +ops=PATH is required");
    fd = $fopen(ops_path, "r");
    if (fd == 0) $fatal(1, "logic_tb: cannot open %s", ops_path);
    expect_assertion = '{0, 0, 0};

    // Power-on reset as a pulse, so the asynchronous resets see a falling edge.
    #1;
    rst_n = 0;
    wait (params.ready);
    #(20e12 / params.fref_hz);
    rst_n = 1;
    repeat (4) @(posedge clk_ctl);

    forever begin
      items = $fscanf(fd, "%d %s %s %d %d\n", line, verb, what, a, b);
      if (items <= 0) break;
      if (items != 5) $fatal(1, "logic_tb: %s: garbled operation after line %0d", ops_path, line);
      if (verb == "write") write_register(a, b);
      else if (verb == "run") #(a * 1e3);
      else if (verb == "until") wait_until(line, what, a, b);
      else if (verb == "expect") expect_value(line, what, a, b);
      else if (verb == "mark") begin
        mark_time = $realtime;
        lock_rise = -1;
        cnt_edges = 0;
      end
      else if (verb == "ref" && what == "stop") ref_running = 0;
      else if (verb == "ref" && what == "start") ref_running = 1;
      else if (verb == "ref" && what == "skew") ref_skew_ps = a;
      else if (verb == "tank" && what == "silent") force dut.oscillator.built_up = 0;
      else if (verb == "tank" && what == "mode") force dut.oscillator.built_mode = a;
      else if (verb == "tank" && what == "switch") switch_tank(a, b);
      else if (verb == "tank" && what == "release") begin
        release dut.oscillator.built_up;
        release dut.oscillator.built_mode;
        release dut.ctrl.mode;
        release dut.ctrl.trim;
        release dut.ctrl.ext;
        release dut.ctrl.p;
      end
      else if (verb == "assertion" && what == "mode") expect_assertion[0] = 1;
      else if (verb == "assertion" && what == "ratio") expect_assertion[1] = 1;
      else if (verb == "assertion" && what == "window") expect_assertion[2] = 1;
      else $fatal(1, "logic_tb: line %0d: unknown operation %s %s", line, verb, what);
    end
    $fclose(fd);

    // ASSERTIONS
    // Every assertion that fires is a miss, unless the case asks for it; one that is asked for
    // and does not fire is a miss too.
    foreach (expect_assertion[k]) begin
      fired = k == 0 ? dut.mode_failures : (k == 1 ? dut.ratio_failures : dut.window_failures);
      name = k == 0 ? "mode" : (k == 1 ? "ratio" : "window");
      if (expect_assertion[k] && fired == 0) begin
        misses++;
        $display("result 0 fail assertion %s was expected to fire and did not", name);
      end else if (!expect_assertion[k] && fired != 0) begin
        misses += fired;
        $display("result 0 fail assertion %s fired %0d times", name, fired);
      end else if (fired != 0) begin
        $display("result 0 pass assertion %s fired as expected", name);
      end
    end
    // SUMMARY
    // Read after the assertions are judged, so the reads add nothing to a case's verdict.
    read_register(2, status);
    read_register(3, band_register);
    if (lock_rise >= mark_time) $display("lock_us = %0.4f", (lock_rise - mark_time) * 1e-6);
    $display("band = %0d", band_register[2:0]);
    $display("fail_reason = %0d", band_register[5:3]);
    $display("state = %0d", status[6:4]);
    $display("assertion_failures = %0d", dut.assertion_failures);
    $display("misses = %0d", misses);
    $display("sim_us = %0.3f", $realtime * 1e-6);
    $display("done");
    $finish;
  end

endmodule
