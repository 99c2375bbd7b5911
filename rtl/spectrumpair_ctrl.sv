// Controller of the spectrumpair synthesizer: sequencer, band search, lock detection and registers.
module spectrumpair_ctrl #(
  parameter logic [1:0] TRIM_HIGH = 2'b01,  // cp_prop at 155 uA (tt), loop near 3.5 MHz
  parameter logic [1:0] TRIM_LOW  = 2'b10   // cp_prop at 243 uA (tt), loop near 3.5 MHz
) (
  input  logic       clk_ctl,
  input  logic       clk_cnt,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       write,
  output logic [7:0] rdata,
  input  logic       out_of_window,
  output logic [2:0] band,
  output logic       mode,
  output logic [4:0] p,
  output logic       ext,
  output logic [1:0] trim,
  output logic       en,
  output logic       en_vco,
  output logic       en_pump,
  output logic       preset,
  output logic       lock,
  output logic       lol
);

  // TIMES IN CLK_CTL CYCLES
  localparam logic [8:0] BIAS_CYCLES       = 9'd75;
  localparam logic [8:0] PRESET_CYCLES     = 9'd38;
  localparam logic [8:0] START_CYCLES      = 9'd23;
  localparam logic [8:0] SETTLE_CYCLES     = 9'd15;
  localparam logic [8:0] WINDOW_CYCLES     = 9'd128;
  localparam logic [8:0] COUNT_LATENCY     = 9'd2;     // synchroniser to count_now
  localparam logic [8:0] TRACK_WAIT_CYCLES = 9'd150;
  localparam logic [8:0] TRACK_LIMIT       = 9'd375;
  localparam logic [6:0] LOCK_CYCLES       = 7'd64;

  // COUNT LIMITS
  localparam logic [9:0] TARGET         = 10'd128;
  localparam logic [9:0] NO_COUNT_MAX   = 10'd31;
  localparam logic [9:0] WRONG_LOW_MAX  = 10'd90;   // 128 / sqrt(2)
  localparam logic [9:0] WRONG_HIGH_MIN = 10'd181;  // 128 * sqrt(2)

  // END-CODE TOLERANCE AND N BY MODE
  // An end code is kept only if cp_int can still pull it onto the channel within vi 0.5 to 1.3 V.
  // A count can read up to one low, so each tolerance is one count under the least reach of code 7
  // downward and code 0 upward in the fitted tuning curves at tt, ss and ff (scripts/check_reach.py).
  // The N limits are the channels that the mode's band reaches at any of those corners.
  localparam logic [9:0] TOLERANCE_HIGH = 10'd2;    // 3.1 counts of reach
  localparam logic [9:0] TOLERANCE_LOW  = 10'd1;    // 2.3 counts of reach
  localparam logic [5:0] N_HIGH_MIN     = 6'd28;
  localparam logic [5:0] N_HIGH_MAX     = 6'd35;
  localparam logic [5:0] N_LOW_MIN      = 6'd16;
  localparam logic [5:0] N_LOW_MAX      = 6'd17;

  typedef enum logic [2:0] {
    OFF      = 3'd0,
    BIAS     = 3'd1,
    PRESET   = 3'd2,
    START    = 3'd3,
    SEARCH   = 3'd4,
    CHECK    = 3'd5,
    TRACK    = 3'd6,
    CAL_FAIL = 3'd7
  } state_t;

  typedef enum logic [2:0] {
    REASON_NONE          = 3'd0,
    REASON_NO_OSC        = 3'd1,
    REASON_WRONG         = 3'd2,
    REASON_FAST          = 3'd3,
    REASON_SLOW          = 3'd4,
    REASON_NO_LOCK       = 3'd5,
    REASON_N_REFUSED     = 3'd6,
    REASON_N_UNREACHABLE = 3'd7
  } reason_t;

  // RESETS
  logic rst_ctl_n;
  logic rst_cnt_n;

  ctrl_reset_sync reset_ctl (.clk(clk_ctl), .rst_n(rst_n), .rst_sync_n(rst_ctl_n));
  ctrl_reset_sync reset_cnt (.clk(clk_cnt), .rst_n(rst_n), .rst_sync_n(rst_cnt_n));

  // REGISTER WRITES
  logic       enable;
  logic [5:0] n_value;
  logic       ctrl_write;
  logic       ndiv_write;
  logic       status_write;
  logic       n_valid;
  logic       restart_request;
  logic       restart;
  state_t     state;
  state_t     state_next;

  assign ctrl_write      = write && addr == 4'd0;
  assign ndiv_write      = write && addr == 4'd1;
  assign status_write    = write && addr == 4'd2;
  assign n_valid         = wdata >= 8'd16 && wdata <= 8'd63;
  assign restart_request = (ctrl_write && (wdata[2] || wdata[1] != mode)) || (ndiv_write && n_valid);
  assign restart         = restart_request && state >= PRESET;

  always_ff @(posedge clk_ctl or negedge rst_ctl_n)
    if (!rst_ctl_n) begin
      enable  <= 1'b0;
      mode    <= 1'b0;
      trim    <= TRIM_LOW;
      n_value <= 6'd32;
      p       <= 5'd0;
      ext     <= 1'b0;
    end else begin
      if (ctrl_write) begin
        enable <= wdata[0];
        mode   <= wdata[1];
        trim   <= wdata[1] ? TRIM_HIGH : TRIM_LOW;
      end
      if (ndiv_write && n_valid) begin
        n_value <= wdata[5:0];
        ext     <= !wdata[5];
        p       <= wdata[5] ? wdata[4:0] : {1'b0, wdata[3:0]};
      end
    end

  // EDGE COUNT FROM CLK_CNT
  // A silent tank stops clk_cnt, so the count is read through gray code with no handshake
  // and a stopped counter simply reads as zero edges.
  logic [9:0] count_gray;
  logic [9:0] count_gray_sync;
  logic [9:0] count_binary;
  logic [9:0] count_now;

  ctrl_edge_counter #(.WIDTH(10)) edge_counter (
    .clk_cnt(clk_cnt),
    .rst_n  (rst_cnt_n),
    .gray   (count_gray)
  );

  ctrl_sync #(.WIDTH(10)) count_sync (
    .clk  (clk_ctl),
    .rst_n(rst_ctl_n),
    .d    (count_gray),
    .q    (count_gray_sync)
  );

  always_comb
    for (int i = 0; i < 10; i++)
      count_binary[i] = ^(count_gray_sync >> i);

  // registered to keep the gray decode out of the search decision path
  always_ff @(posedge clk_ctl or negedge rst_ctl_n)
    if (!rst_ctl_n)
      count_now <= '0;
    else
      count_now <= count_binary;

  // COUNT RESULT
  logic [8:0] timer;
  logic [9:0] count_start;
  logic [9:0] count;
  logic [9:0] distance;
  logic       fast;
  logic [9:0] tolerance;
  logic       n_reachable;
  logic       counting;
  logic       window_start;
  logic       window_end;
  reason_t    check_reason;

  // count_now trails the counter by COUNT_LATENCY cycles, so both snapshots are taken that
  // much later to keep the full settling time and a window of exactly 128 cycles.
  assign counting     = state == SEARCH || state == CHECK;
  assign window_start = counting && timer == SETTLE_CYCLES + COUNT_LATENCY;
  assign window_end   = counting && timer == SETTLE_CYCLES + COUNT_LATENCY + WINDOW_CYCLES;
  assign count        = count_now - count_start;
  assign fast         = count > TARGET;
  assign distance     = fast ? count - TARGET : TARGET - count;
  assign tolerance    = mode ? TOLERANCE_HIGH : TOLERANCE_LOW;
  assign n_reachable  = mode ? n_value >= N_HIGH_MIN && n_value <= N_HIGH_MAX
                           : n_value >= N_LOW_MIN && n_value <= N_LOW_MAX;

  always_comb
    if (count <= NO_COUNT_MAX)
      check_reason = REASON_NO_OSC;
    else if (count <= WRONG_LOW_MAX || count >= WRONG_HIGH_MIN)
      check_reason = REASON_WRONG;
    else if (band == 3'd7 && count > TARGET + tolerance)
      check_reason = REASON_FAST;
    else if (band == 3'd0 && count < TARGET - tolerance)
      check_reason = REASON_SLOW;
    else
      check_reason = REASON_NONE;

  // LOCK DETECTION
  logic       window_flag;        // out_of_window as read by clk_ctl
  // ref_lost is an asynchronous clear and is also synchronised into clk_ctl, by design
  /* verilator lint_off SYNCASYNCNET */
  logic       ref_lost;
  /* verilator lint_on SYNCASYNCNET */
  logic       ref_lost_seen;
  logic       lock_next;
  logic       locked_once;
  logic [6:0] window_count;
  logic [6:0] window_count_next;
  logic       settled;

  assign settled = state == TRACK && state_next == TRACK && timer >= TRACK_WAIT_CYCLES;

  always_comb
    if (!settled || window_flag || ref_lost_seen)
      window_count_next = '0;
    else if (window_count == LOCK_CYCLES)
      window_count_next = window_count;
    else
      window_count_next = window_count + 1'b1;

  assign lock_next = window_count_next == LOCK_CYCLES;

  // SEQUENCER
  logic [1:0] step;
  logic [2:0] best_band;
  logic [9:0] best_distance;
  reason_t    reason;

  always_comb begin
    state_next = state;
    case (state)
      OFF:      state_next = BIAS;
      BIAS:     if (timer == BIAS_CYCLES - 1'b1) state_next = PRESET;
      PRESET:   if (timer == PRESET_CYCLES - 1'b1 && n_reachable) state_next = START;
                else if (timer == PRESET_CYCLES - 1'b1) state_next = CAL_FAIL;
      START:    if (timer == START_CYCLES - 1'b1) state_next = SEARCH;
      SEARCH:   if (window_end && step == 2'd3) state_next = CHECK;
      CHECK:    if (window_end && check_reason == REASON_NONE) state_next = TRACK;
                else if (window_end) state_next = CAL_FAIL;
      TRACK:    if (timer == TRACK_LIMIT - 1'b1 && !locked_once) state_next = CAL_FAIL;
      default:  state_next = state;
    endcase
    if (restart)
      state_next = PRESET;
    if (!enable)
      state_next = OFF;
  end

  always_ff @(posedge clk_ctl or negedge rst_ctl_n)
    if (!rst_ctl_n) begin
      state         <= OFF;
      timer         <= '0;
      step          <= '0;
      band          <= 3'd4;
      best_band     <= 3'd4;
      best_distance <= '0;
      count_start   <= '0;
      reason        <= REASON_NONE;
      locked_once   <= 1'b0;
      window_flag   <= 1'b0;
      window_count  <= '0;
    end else begin
      state <= state_next;

      if (state_next != state || restart || window_end)
        timer <= '0;
      else if (timer != '1)
        timer <= timer + 1'b1;

      // band search
      if (state == PRESET)
        band <= 3'd4;
      if (window_start)
        count_start <= count_now;
      if (state == SEARCH && window_end) begin
        step <= step + 1'b1;
        case (step)
          2'd0: band <= fast ? 3'd6 : 3'd2;
          2'd1: band <= fast ? band + 1'b1 : band - 1'b1;
          2'd2: begin
            best_band     <= band;
            best_distance <= distance;
            if (!fast)
              band <= band - 1'b1;
            else if (band != 3'd7)
              band <= band + 1'b1;
          end
          default: if (distance >= best_distance) band <= best_band;
        endcase
      end
      if (state != SEARCH)
        step <= '0;

      // fail reason
      if (state == PRESET && state_next == CAL_FAIL)
        reason <= REASON_N_UNREACHABLE;
      else if (state == CHECK && state_next == CAL_FAIL)
        reason <= check_reason;
      else if (state == TRACK && state_next == CAL_FAIL)
        reason <= REASON_NO_LOCK;
      else if (ndiv_write && !n_valid)
        reason <= REASON_N_REFUSED;
      else if (restart || (state == OFF && state_next == BIAS))
        reason <= REASON_NONE;

      // lock count
      window_flag  <= out_of_window;
      window_count <= window_count_next;
      locked_once  <= state == TRACK && (locked_once || lock);
    end

  // OUTPUT LEVELS
  always_ff @(posedge clk_ctl or negedge rst_ctl_n)
    if (!rst_ctl_n) begin
      en      <= 1'b0;
      en_vco  <= 1'b0;
      en_pump <= 1'b0;
      preset  <= 1'b1;
    end else begin
      en      <= state_next != OFF;
      en_vco  <= state_next == START || state_next == SEARCH || state_next == CHECK || state_next == TRACK;
      en_pump <= state_next == TRACK;
      preset  <= state_next != TRACK;
    end

  // REFERENCE WATCHDOG
  logic beat_phase;
  logic beat;

  always_ff @(posedge clk_ctl or negedge rst_ctl_n)
    if (!rst_ctl_n)
      {beat, beat_phase} <= 2'b00;
    else
      {beat, beat_phase} <= {beat, beat_phase} + 2'b01;

  ctrl_watchdog watchdog (
    .clk_cnt (clk_cnt),
    .rst_n   (rst_cnt_n),
    .beat    (beat),
    .lock    (lock),
    .ack     (ref_lost_seen),
    .ref_lost(ref_lost)
  );

  ctrl_sync #(.WIDTH(1)) lost_sync (
    .clk  (clk_ctl),
    .rst_n(rst_ctl_n),
    .d    (ref_lost),
    .q    (ref_lost_seen)
  );

  // LOCK AND LOSS OF LOCK
  // clk_ctl stops with the reference, so ref_lost clears lock asynchronously and drives lol
  // directly. ref_lost is released only after ref_lost_seen has cleared the window count and
  // set lol_flag, so the release meets a lock flop whose D input is already low and lol never drops.
  logic lock_clear_n;
  logic lol_flag;
  logic lol_next;

  assign lock_clear_n = rst_ctl_n && !ref_lost;
  assign lol_next     = (lol_flag && !(status_write && wdata[1])) || (lock && window_flag) || ref_lost_seen;
  assign lol          = lol_flag || ref_lost;

  always_ff @(posedge clk_ctl or negedge lock_clear_n)
    if (!lock_clear_n)
      lock <= 1'b0;
    else
      lock <= lock_next;

  always_ff @(posedge clk_ctl or negedge rst_ctl_n)
    if (!rst_ctl_n)
      lol_flag <= 1'b0;
    else
      lol_flag <= lol_next;

  // READ PORT
  logic [7:0] read_value;

  always_comb
    case (addr)
      4'd0:    read_value = {6'd0, mode, enable};
      4'd1:    read_value = {2'd0, n_value};
      4'd2:    read_value = {1'b0, state, state == CAL_FAIL, state == TRACK, lol_flag, lock};
      4'd3:    read_value = {2'd0, reason, band};
      default: read_value = 8'd0;
    endcase

  always_ff @(posedge clk_ctl or negedge rst_ctl_n)
    if (!rst_ctl_n)
      rdata <= 8'd0;
    else
      rdata <= read_value;

endmodule
