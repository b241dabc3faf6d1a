`timescale 1us/1ps

// Decisions of the model at one amplitude, for the model bench and the records. Each decision
// prints one line: its start, code, latency, the held V_S and vs_out a fixed time after the
// switch opens, and the energies over the two periods from its start.
module model_run;

  localparam real PERIOD_US = 5000.0;
  localparam real CLOCK_US = 1e6 / 32768.0;

  real amplitude, crossing, stop_at, glitch_at, buffer_delay, buffer_start_level;
  real en_low_at, en_high_at, rst_low_at, rst_high_at;
  real first_start, hold_after, spread;
  int decisions, seed;
  logic start;

  logic valid, over, sample;
  logic [1:0] vcr;
  real vs_out, vs, harvested, missed, dumped, active_us;
  real held_vs, held_vs_out;

  model_top u_model (
      .amplitude, .crossing, .stop_at, .glitch_at, .buffer_delay, .buffer_start_level,
      .en_low_at, .en_high_at, .rst_low_at, .rst_high_at, .start,
      .clk(), .ip_pos(), .vcr, .valid, .over, .rect_off(), .vs_out, .vs, .vh(), .pzp(), .pzn(),
      .bias_en(), .sample, .harvested, .missed, .dumped, .active_us);

  // held values a fixed time after each switch-off
  initial forever begin
    @(negedge sample);
    #(hold_after);
    held_vs = vs;
    held_vs_out = vs_out;
  end

  // uniform in [0, 1) from a fixed-seed generator of our own, the same on every simulator
  int unsigned state;
  function automatic real uniform();
    state = state * 32'd1664525 + 32'd1013904223;
    return real'(state) / 4294967296.0;
  endfunction

  initial begin
    real start_us, valid_us, latency, harvested_0, missed_0, dumped_0, active_0;
    int code;

    // bench defaults: the arbiter bench's enable and reset, start one clock after an upward crossing
    amplitude = 0.87;
    crossing = 300.0;
    stop_at = -1.0;
    glitch_at = -1.0;
    buffer_delay = -1.0;
    buffer_start_level = 0.0;
    en_low_at = 0.0;
    en_high_at = 20.0;
    rst_low_at = 0.0;
    rst_high_at = 60.0;
    first_start = -1.0;
    hold_after = 150.0;
    spread = 0.0;
    decisions = 1;
    seed = 1;
    start = 1'b0;
    held_vs = -1.0;
    held_vs_out = -1.0;

    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("crossing=%f", crossing));
    void'($value$plusargs("stop=%f", stop_at));
    void'($value$plusargs("glitch=%f", glitch_at));
    void'($value$plusargs("buffer_delay=%f", buffer_delay));
    void'($value$plusargs("buffer_start_level=%f", buffer_start_level));
    void'($value$plusargs("en_low=%f", en_low_at));
    void'($value$plusargs("en_high=%f", en_high_at));
    void'($value$plusargs("rst_low=%f", rst_low_at));
    void'($value$plusargs("rst_high=%f", rst_high_at));
    void'($value$plusargs("start=%f", first_start));
    void'($value$plusargs("hold_after=%f", hold_after));
    void'($value$plusargs("spread=%f", spread));
    void'($value$plusargs("decisions=%d", decisions));
    void'($value$plusargs("seed=%d", seed));
    state = seed;
    if (first_start < 0.0) first_start = crossing + CLOCK_US;

    start_us = first_start;
    for (int decision = 0; decision < decisions; decision++) begin
      #(start_us - $realtime);
      held_vs = -1.0;
      held_vs_out = -1.0;
      harvested_0 = harvested;
      missed_0 = missed;
      dumped_0 = dumped;
      active_0 = active_us;
      start = 1'b1;
      #(4.0 * CLOCK_US);
      start = 1'b0;

      // valid, or three periods without it
      valid_us = -1.0;
      fork
        begin
          @(posedge valid);
          valid_us = $realtime;
        end
        #(3.0 * PERIOD_US - 4.0 * CLOCK_US);
      join_any
      disable fork;

      code = -1;
      latency = -1.0;
      if (valid_us >= 0.0) begin
        #(CLOCK_US);
        code = int'(vcr);
        latency = (valid_us - start_us) / PERIOD_US;
      end

      // energies over the two periods from the start
      if ($realtime < start_us + 2.0 * PERIOD_US) #(start_us + 2.0 * PERIOD_US - $realtime);
      $display("decision %0d: start_us=%.3f code=%0d over=%0d latency_cycles=%.5f held_vs=%.7f held_vs_out=%.7f harvested_j=%.6e missed_j=%.6e dumped_j=%.6e active_us=%.3f",
               decision, start_us, code, over, latency, held_vs, held_vs_out,
               harvested - harvested_0, missed - missed_0, dumped - dumped_0, active_us - active_0);

      // the next start once the sequencer is back in IDLE, at a random phase
      wait (u_model.bias_en == 1'b0);
      start_us = $realtime + CLOCK_US + spread * uniform();
    end
    $finish;
  end

endmodule
