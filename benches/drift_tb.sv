// Cold start on one fitted parameter file, then the loop carried over to another with the band code kept.
`timescale 1ps/1fs

module drift_tb;

  localparam real LOCK_LIMIT_PS = 30e6;
  localparam real HOLD_PS = 20e6;         // after the switch
  localparam real SAMPLE_PS = 10e3;

  model_params params();

  // DUT
  logic ref_in = 0, rst_n = 1, write = 0;
  logic [3:0] addr = 0;
  logic [7:0] wdata = 0, rdata;
  logic clk_ctl, lo, lock, lol;

  spectrumpair_model dut (
    .ref_in(ref_in), .rst_n(rst_n), .addr(addr), .wdata(wdata), .write(write), .rdata(rdata),
    .clk_ctl(clk_ctl), .lo(lo), .lock(lock), .lol(lol));

  initial begin
    wait (params.ready);
    forever #(0.5e12 / params.fref_hz) ref_in = !ref_in;
  end

  // REGISTER PORT
  task automatic write_register(input int address, input int value);
    @(negedge clk_ctl);
    {addr, wdata, write} = {4'(address), 8'(value), 1'b1};
    @(posedge clk_ctl);
    #1;
    write = 0;
  endtask

  task automatic read_register(input int address, output logic [7:0] value);
    @(negedge clk_ctl);
    addr = address;
    @(posedge clk_ctl);
    @(negedge clk_ctl);
    value = rdata;
  endtask

  // PARAMETER SWITCH
  // Every block model holds its own copy of the file, so each one reads the new file.
  // The oscillator and the filter take the new values at their next segment, which the
  // pumps start every reference cycle in lock.
  task automatic load_everywhere(input string path);
    params.path = path;
    params.parse_file();
    params.sort_tables();
    dut.oscillator.params.path = path;
    dut.oscillator.params.parse_file();
    dut.oscillator.params.sort_tables();
    dut.filter.params.path = path;
    dut.filter.params.parse_file();
    dut.filter.params.sort_tables();
    dut.cp_prop.params.path = path;
    dut.cp_prop.params.parse_file();
    dut.cp_prop.params.sort_tables();
    dut.cp_int.params.path = path;
    dut.cp_int.params.parse_file();
    dut.cp_int.params.sort_tables();
    dut.pfd.params.path = path;
    dut.pfd.params.parse_file();
    dut.pfd.params.sort_tables();
    dut.window.params.path = path;
    dut.window.params.parse_file();
    dut.window.params.sort_tables();
    dut.divider.params.path = path;
    dut.divider.params.parse_file();
    dut.divider.params.sort_tables();
  endtask

  // OBSERVATION AFTER THE SWITCH
  localparam real VI_LOW = 0.5, VI_HIGH = 1.3;   // cp_int's working range
  bit watching = 0;
  real vi_low = 10, vi_high = -10, unlocked_ps = 0, switched = 0, range_left_ps = -1;

  initial forever begin
    #(SAMPLE_PS);
    if (watching) begin
      if (dut.vi < vi_low) vi_low = dut.vi;
      if (dut.vi > vi_high) vi_high = dut.vi;
      if (lock !== 1'b1) unlocked_ps += SAMPLE_PS;
      if (range_left_ps < 0 && (dut.vi < VI_LOW || dut.vi > VI_HIGH)) range_left_ps = $realtime - switched;
    end
  end

  // RUN
  initial begin
    string after;
    int n, high, steps, interval_ns;
    real enabled, locked_at;
    logic [7:0] status, band_register;
    logic [2:0] band_before;
    real vi_before;

    if (!$value$plusargs("after=%s", after)) $fatal(1, "drift_tb: +after=PATH is required");
    if (!$value$plusargs("ndiv=%d", n)) $fatal(1, "drift_tb: +ndiv=N is required");
    if (!$value$plusargs("high=%d", high)) $fatal(1, "drift_tb: +high=0|1 is required");
    if (!$value$plusargs("steps=%d", steps)) steps = 1;
    if (!$value$plusargs("interval_ns=%d", interval_ns)) interval_ns = 0;
    if (steps > 1 && (interval_ns <= 0 || after.len() < 5 || after.substr(after.len() - 4, after.len() - 1) != ".txt"))
      $fatal(1, "drift_tb: +steps needs +interval_ns and an +after file ending in .txt");

    // Power-on reset as a pulse, so the asynchronous resets see a falling edge.
    #1;
    rst_n = 0;
    wait (params.ready);
    #(20e12 / params.fref_hz);
    rst_n = 1;
    repeat (4) @(posedge clk_ctl);

    // COLD START
    write_register(1, n);
    write_register(0, high ? 3 : 1);
    enabled = $realtime;
    fork
      @(posedge lock);
      #(LOCK_LIMIT_PS);
    join_any
    disable fork;
    read_register(2, status);
    read_register(3, band_register);
    if (lock !== 1'b1) begin
      $display("cold start: no lock within %0.0f us, state %0d, fail reason %0d", LOCK_LIMIT_PS * 1e-6,
               status[6:4], band_register[5:3]);
      $display("cold_lock = 0");
      $display("done");
      $finish;
    end
    locked_at = $realtime;
    repeat (400) @(posedge ref_in);
    band_before = band_register[2:0];
    vi_before = dut.vi;
    $display("cold_lock = 1");
    $display("cold_lock_us = %0.4f", (locked_at - enabled) * 1e-6);
    $display("band_before = %0d", band_before);
    $display("vi_before_v = %0.5f", vi_before);
    $display("lock_before = %0d", lock);

    // SWITCH
    // With +steps=K the loop passes through K files, after_01.txt to after_K.txt beside the
    // named one, one every +interval_ns, so that it sees a ramp rather than a step.
    watching = 1;
    switched = $realtime;
    if (steps <= 1) begin
      load_everywhere(after);
    end else begin
      for (int k = 1; k <= steps; k++) begin
        load_everywhere($sformatf("%s_%02d.txt", after.substr(0, after.len() - 5), k));
        #(interval_ns * 1e3);
      end
    end
    #(HOLD_PS);
    watching = 0;

    read_register(2, status);
    read_register(3, band_register);
    $display("band_after = %0d", band_register[2:0]);
    $display("vi_after_v = %0.5f", dut.vi);
    $display("vi_low_v = %0.5f", vi_low);
    $display("vi_high_v = %0.5f", vi_high);
    $display("lock_after = %0d", lock);
    $display("lol = %0d", status[1]);
    $display("unlocked_ns = %0.1f", unlocked_ps * 1e-3);
    $display("range_left_ns = %0.1f", range_left_ps * 1e-3);
    $display("state = %0d", status[6:4]);
    $display("assertion_failures = %0d", dut.assertion_failures);
    $display("done");
    $finish;
  end

endmodule
