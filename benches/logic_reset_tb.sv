// Reset test: every controller output must be known once reset has acted, with undefined inputs.
`timescale 1ns / 1ps

module logic_reset_tb;

  localparam real CTL_HALF = 6.667;   // clk_ctl 75 MHz
  localparam real CNT_HALF = 6.493;   // clk_cnt about 77 MHz, free running
  localparam int  OUTPUT_BITS = 26;

  logic       clk_ctl = 1'b0;
  logic       clk_cnt = 1'b0;
  logic       rst_n;
  logic [3:0] addr;
  logic [7:0] wdata;
  logic       write;
  logic       out_of_window;
  logic [7:0] rdata;
  logic [2:0] band;
  logic       mode;
  logic [4:0] p;
  logic       ext;
  logic [1:0] trim;
  logic       en;
  logic       en_vco;
  logic       en_pump;
  logic       preset;
  logic       lock;
  logic       lol;

  spectrumpair_ctrl dut (.*);

  always #(CTL_HALF) clk_ctl = !clk_ctl;
  always #(CNT_HALF) clk_cnt = !clk_cnt;

  // OUTPUT CHECK
  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  string                  names [OUTPUT_BITS];

  assign outputs = {rdata, band, mode, p, ext, trim, en, en_vco, en_pump, preset, lock, lol};

  initial begin
    for (int i = 0; i < 8; i++) names[25 - i] = $sformatf("rdata[%0d]", 7 - i);
    for (int i = 0; i < 3; i++) names[17 - i] = $sformatf("band[%0d]", 2 - i);
    names[14] = "mode";
    for (int i = 0; i < 5; i++) names[13 - i] = $sformatf("p[%0d]", 4 - i);
    names[8] = "ext";
    names[7] = "trim[1]";
    names[6] = "trim[0]";
    names[5] = "en";
    names[4] = "en_vco";
    names[3] = "en_pump";
    names[2] = "preset";
    names[1] = "lock";
    names[0] = "lol";
  end

  task automatic check_outputs(input string when);
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        if (!unknown[i])
          $display("unknown output %s %s", names[i], when);
        unknown[i] = 1'b1;
      end
  endtask

  // SEQUENCE
  // rst_n starts unknown and then falls, so that every asynchronous reset sees an edge. The
  // first check comes before any clock edge, because a flop without reset that is clocked
  // during reset can load a known value through a case default from an unknown address.
  initial begin
    rst_n         = 1'bx;
    addr          = 'x;
    wdata         = 'x;
    write         = 1'bx;
    out_of_window = 1'bx;

    #1 rst_n = 1'b0;
    #1;
    check_outputs("before the first clock edge");
    #100;
    check_outputs("during reset");

    @(negedge clk_ctl);
    rst_n         = 1'b1;
    addr          = 4'd0;
    wdata         = 8'd0;
    write         = 1'b0;
    out_of_window = 1'b0;
    @(negedge clk_ctl);
    check_outputs("one cycle after reset");

    repeat (20) @(negedge clk_ctl);
    check_outputs("20 cycles after reset");

    // the read port is registered, so step the address through every register
    for (int a = 0; a < 16; a++) begin
      addr = 4'(a);
      @(negedge clk_ctl);
      check_outputs($sformatf("reading address %0d", a));
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    if (unknown != '0)
      $fatal(1, "outputs left unknown after reset");
    $finish;
  end

endmodule
