// Reference watchdog in the clk_cnt domain.
module ctrl_watchdog (
  input  logic clk_cnt,
  input  logic rst_n,
  input  logic beat,      // clk_ctl domain, toggles every second clk_ctl cycle
  input  logic lock,      // clk_ctl domain
  input  logic ack,       // clk_ctl domain copy of ref_lost
  output logic ref_lost
);

  localparam logic [2:0] STILL_LIMIT = 3'd4;

  logic       beat_sync;
  logic       beat_last;
  logic       armed;
  logic       ack_sync;
  logic       moved;
  logic [2:0] still;      // clk_cnt edges since beat last moved

  ctrl_sync #(.WIDTH(3)) sync (
    .clk  (clk_cnt),
    .rst_n(rst_n),
    .d    ({beat, lock, ack}),
    .q    ({beat_sync, armed, ack_sync})
  );

  assign moved = beat_sync != beat_last;

  // ref_lost stays set until the clk_ctl domain has seen it, so a short restart of the
  // reference can never leave lock set by a count that was frozen while it was stopped.
  always_ff @(posedge clk_cnt or negedge rst_n)
    if (!rst_n) begin
      beat_last <= 1'b0;
      still     <= '0;
      ref_lost  <= 1'b0;
    end else begin
      beat_last <= beat_sync;
      if (moved)
        still <= '0;
      else if (still != STILL_LIMIT)
        still <= still + 1'b1;
      ref_lost <= (armed && !moved && still >= STILL_LIMIT - 1'b1) || (ref_lost && !ack_sync);
    end

endmodule
