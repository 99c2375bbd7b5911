// Example host logic that brings spectrumpair_model up to 4.80 GHz and checks lock and the output count.
`timescale 1ps/1fs

module spectrumpair_host;

  localparam real REF_PERIOD_PS = 1e12 / 150e6;
  localparam int  N = 32;

  logic ref_in = 0, rst_n = 1, write = 0;
  logic [3:0] addr = 0;
  logic [7:0] wdata = 0, rdata;
  logic clk_ctl, lo, lock, lol;

  spectrumpair_model synthesizer (
    .ref_in(ref_in), .rst_n(rst_n), .addr(addr), .wdata(wdata), .write(write), .rdata(rdata),
    .clk_ctl(clk_ctl), .lo(lo), .lock(lock), .lol(lol));

  always #(REF_PERIOD_PS / 2) ref_in = !ref_in;

  // REGISTER PORT
  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(negedge clk_ctl);
    {addr, wdata, write} = {address, value, 1'b1};
    @(negedge clk_ctl);
    write = 0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] value);
    @(negedge clk_ctl);
    addr = address;
    repeat (2) @(negedge clk_ctl);
    value = rdata;
  endtask

  // LO EDGES PER REFERENCE CYCLE
  int lo_edges = 0;
  always @(posedge lo) lo_edges++;

  initial begin
    logic [7:0] status, band;
    real enabled;
    int start_edges, cycles;

    // a falling edge, so that every asynchronous reset acts
    #1 rst_n = 0;
    #(20 * REF_PERIOD_PS) rst_n = 1;
    repeat (4) @(posedge clk_ctl);
    write_register(4'd1, 8'(N));
    write_register(4'd0, 8'b011);         // enable, high mode
    enabled = $realtime;

    fork
      @(posedge lock);
      #(30e6) $fatal(1, "spectrumpair_host: no lock within 30 us");
    join_any
    disable fork;
    read_register(4'd2, status);
    read_register(4'd3, band);
    $display("lock after %0.2f us, state %0d, band %0d, lol %0d", ($realtime - enabled) * 1e-6,
             status[6:4], band[2:0], status[1]);

    // In lock the LO gives exactly N edges a reference cycle.
    @(posedge ref_in);
    start_edges = lo_edges;
    cycles = 100;
    repeat (cycles) @(posedge ref_in);
    $display("LO edges in %0d reference cycles: %0d (N = %0d)", cycles, lo_edges - start_edges, N);
    if (lo_edges - start_edges != cycles * N || !lock || synthesizer.assertion_failures != 0)
      $fatal(1, "spectrumpair_host: count, lock or assertions wrong");
    $finish;
  end

endmodule
