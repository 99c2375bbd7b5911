// Cold start of spectrumpair_model from reset to lock through its register port.
`timescale 1ps/1fs

module cold_start_tb;

  string out_path, mode_name;
  int n = 32;
  logic mode_bit;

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
  initial begin
    real period;
    wait (params.ready);
    period = 1e12 / params.fref_hz;
    for (int k = 1; ; k++) begin
      #(k * period - $realtime);
      ref_in = 1;
      #((k + 0.5) * period - $realtime);
      ref_in = 0;
    end
  end

  // REGISTER PORT
  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(negedge clk_ctl);
    addr = address;
    wdata = value;
    write = 1;
    @(posedge clk_ctl);
    #1;
    write = 0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] value);
    @(negedge clk_ctl);
    addr = address;
    @(posedge clk_ctl);
    @(negedge clk_ctl);
    value = rdata;
  endtask

  initial begin
    int fd;
    real enabled, locked;
    logic [7:0] status, band_register;

    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "cold_start_tb: +out=PATH is required");
    if (!$value$plusargs("mode=%s", mode_name)) mode_name = "high";
    if (mode_name == "high") mode_bit = 1;
    else if (mode_name == "low") mode_bit = 0;
    else $fatal(1, "cold_start_tb: +mode must be high or low, not %s", mode_name);
    void'($value$plusargs("n=%d", n));
    if (n < 16 || n > 63) $fatal(1, "cold_start_tb: +n=%0d is outside 16 to 63", n);

    // Power-on reset as a pulse, so the asynchronous resets see a falling edge.
    #1;
    rst_n = 0;
    wait (params.ready);
    #(20e12 / params.fref_hz);
    rst_n = 1;
    repeat (4) @(posedge clk_ctl);

    write_register(4'd1, 8'(n));
    write_register(4'd0, {6'd0, mode_bit, 1'b1});
    enabled = $realtime;

    fork
      @(posedge lock);
      #(30e6);
    join_any
    disable fork;
    locked = $realtime;

    read_register(4'd2, status);
    read_register(4'd3, band_register);
    fd = $fopen(out_path, "w");
    if (fd == 0) $fatal(1, "cold_start_tb: cannot write %s", out_path);
    if (lock === 1'b1) $fdisplay(fd, "lock_us = %0.4f", (locked - enabled) * 1e-6);
    $fdisplay(fd, "band = %0d", band_register[2:0]);
    $fdisplay(fd, "state = %0d", status[6:4]);
    $fdisplay(fd, "fail_reason = %0d", band_register[5:3]);
    $fdisplay(fd, "assertion_failures = %0d", dut.assertion_failures);
    $fclose(fd);

    if (lock !== 1'b1) $fatal(1, "cold_start_tb: no lock within 30 us (state %0d, fail reason %0d)",
                             status[6:4], band_register[5:3]);
    if (dut.assertion_failures != 0) $fatal(1, "cold_start_tb: %0d assertion failures", dut.assertion_failures);
    $display("cold_start_tb: %s mode, N = %0d, lock after %0.3f us at code %0d",
             mode_name, n, (locked - enabled) * 1e-6, band_register[2:0]);
    $finish;
  end

endmodule
