// The 100 ns precision lets d_cosim absorb ngspice stepping back a few ns after a digital event.
`timescale 1us/100ns

// Runs one 2*V_OC decision per rising start: wait for a negative half-period, reset the
// harvester and the divider, track the positive half-period, then let the three comparators
// decide and latch the code. State changes follow a synchronised and debounced ip_pos, while
// the sampling instants come from the raw ip_pos through gates behind registered windows.
// A watchdog returns to IDLE when ip_pos stops in any state, and rst_n clears everything.
module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic ip_pos,
    input  logic cmp_low,
    input  logic cmp_mid,
    input  logic cmp_high,
    output logic rect_off,
    output logic rst_p,
    output logic gnd_n,
    output logic mid_rst,
    output logic sample,
    output logic bias_en,
    output logic strobe_lm,
    output logic strobe_h,
    output logic select_over,
    output logic code0,
    output logic code1,
    output logic over_d,
    output logic valid_d,
    output logic load_code,
    output logic load_valid
);

  typedef enum logic [2:0] {
    IDLE   = 3'd0,
    ARM    = 3'd1,
    RESET  = 3'd2,
    TRACK  = 3'd3,
    SETTLE = 3'd4,
    DECIDE = 3'd5,
    SHOW   = 3'd6
  } state_t;

  // clock counts, as timer values
  localparam logic [11:0] ABORT_CLOCKS = 12'd13;
  localparam logic [11:0] MID_CLOCK = 12'd5;
  localparam logic [11:0] TRACK_CLOCK = 12'd6;
  localparam logic [11:0] SETTLE_LAST = 12'd3;
  localparam logic [11:0] SHOW_LAST = 12'd31;
  localparam logic [11:0] WATCHDOG_LAST = 12'd4095;
  localparam logic [4:0] WARMUP_CLOCKS = 5'd20;

  state_t state, next_state;
  logic [11:0] timer, next_timer;
  logic [4:0] warmup;

  logic [1:0] reset_sync;
  logic reset_n;

  logic ip_meta, ip_sync, ip_hold1, ip_hold2;
  logic ip_high_held, ip_low_held;
  logic start_meta, start_sync, start_prev, start_rise;

  logic reset_window, mid_window, track_window;
  logic hold_p;
  logic strobe_lm_enable, strobe_h_enable;
  logic armed, over_seen;
  logic warm, overrange_trip, timeout, restart;
  logic [1:0] code;

  // reset release synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // input synchronisers and debounce
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      {ip_meta, ip_sync, ip_hold1, ip_hold2} <= 4'b0000;
      {start_meta, start_sync, start_prev} <= 3'b000;
    end else begin
      {ip_meta, ip_sync, ip_hold1, ip_hold2} <= {ip_pos, ip_meta, ip_sync, ip_hold1};
      {start_meta, start_sync, start_prev} <= {start, start_meta, start_sync};
    end

  assign ip_high_held = ip_sync & ip_hold1 & ip_hold2;
  assign ip_low_held = ~(ip_sync | ip_hold1 | ip_hold2);
  assign start_rise = start_sync & ~start_prev;

  // comparator high is read at the edge that ends its strobe
  assign warm = (warmup == WARMUP_CLOCKS);
  assign overrange_trip = (state == TRACK) && strobe_h_enable && select_over && cmp_high && warm;
  assign timeout = (timer == WATCHDOG_LAST);
  assign restart = start_rise && (state == IDLE || state == SHOW);

  // next state
  always_comb begin
    next_state = state;
    case (state)
      IDLE:   if (start_rise) next_state = ARM;
      ARM:    if (ip_low_held) next_state = RESET;
      RESET:  if (ip_high_held) begin
                if (timer < ABORT_CLOCKS) next_state = ARM;
                else next_state = TRACK;
              end
      TRACK:  if (overrange_trip || ip_low_held) next_state = SETTLE;
      SETTLE: if (timer == SETTLE_LAST) next_state = DECIDE;
      DECIDE: next_state = SHOW;
      SHOW:   if (start_rise) next_state = ARM;
              else if (timer == SHOW_LAST) next_state = IDLE;
      default: next_state = IDLE;
    endcase
    if (timeout && state != IDLE && state != SHOW) next_state = IDLE;

    // the watchdog bounds every state that counts, so the timer never wraps
    if (next_state != state || next_state == IDLE) next_timer = '0;
    else next_timer = timer + 1'b1;
  end

  // state, timers and registered windows
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      timer <= '0;
      warmup <= '0;
      rect_off <= 1'b0;
      gnd_n <= 1'b0;
      reset_window <= 1'b0;
      hold_p <= 1'b0;
      mid_window <= 1'b0;
      track_window <= 1'b0;
      bias_en <= 1'b0;
      select_over <= 1'b0;
      strobe_lm_enable <= 1'b0;
      strobe_h_enable <= 1'b0;
      armed <= 1'b0;
      over_seen <= 1'b0;
    end else begin
      state <= next_state;
      timer <= next_timer;

      // the buffer starts with bias_en, so comparator high waits for it
      if (!bias_en) warmup <= '0;
      else if (!warm) warmup <= warmup + 1'b1;

      // rect_off and gnd_n survive an aborted RESET and fall with the code latch
      if (next_state == RESET) begin
        rect_off <= 1'b1;
        gnd_n <= 1'b1;
      end else if (next_state == IDLE || next_state == SHOW) begin
        rect_off <= 1'b0;
        gnd_n <= 1'b0;
      end

      reset_window <= (next_state == RESET);

      // After an abort pzp stays grounded with pzn until the next RESET, so Cp stays
      // discharged. Released, pzp would swing to 2*V_OC and then discharge through its
      // wide switch against pzn's narrow one, driving pzn below ground.
      if (state == RESET && next_state == ARM) hold_p <= 1'b1;
      else if (next_state != ARM) hold_p <= 1'b0;
      mid_window <= (next_state == RESET) && (next_timer >= MID_CLOCK);
      track_window <= ((next_state == RESET) && (next_timer >= TRACK_CLOCK))
                      || ((next_state == TRACK) && !overrange_trip);
      bias_en <= (next_state != IDLE);
      select_over <= (next_state == TRACK);
      strobe_h_enable <= (next_state == TRACK) || (next_state == DECIDE);
      strobe_lm_enable <= (next_state == DECIDE);

      if (next_state == RESET) armed <= 1'b0;
      else if (state == TRACK && ip_sync) armed <= 1'b1;

      if (next_state == RESET) over_seen <= 1'b0;
      else if (overrange_trip) over_seen <= 1'b1;
    end

  // code latch and retention strobes
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code <= 2'd0;
      over_d <= 1'b0;
      valid_d <= 1'b0;
      load_code <= 1'b0;
      load_valid <= 1'b0;
    end else begin
      load_code <= 1'b0;
      load_valid <= 1'b0;
      if (restart) begin
        valid_d <= 1'b0;
        load_valid <= 1'b1;
      end else if (state == DECIDE && next_state == SHOW) begin
        code <= over_seen ? 2'd3 : {1'b0, cmp_low} + {1'b0, cmp_mid} + {1'b0, cmp_high};
        over_d <= over_seen;
        valid_d <= 1'b1;
        load_code <= 1'b1;
        load_valid <= 1'b1;
      end
    end

  assign code0 = code[0];
  assign code1 = code[1];

  // raw gates on the asynchronous ip_pos, so the sampling instants do not wait for a clock
  assign rst_p = (reset_window & ~ip_pos) | hold_p;
  assign mid_rst = mid_window & ~ip_pos;
  assign sample = track_window & (ip_pos | ~armed);

  // comparators evaluate in the second half of each enabled clock
  assign strobe_lm = strobe_lm_enable & ~clk;
  assign strobe_h = strobe_h_enable & ~clk;

endmodule
