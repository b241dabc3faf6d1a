`timescale 1us/1ps

// Self-checking bench of the whole IP in the real-number model, one line a case
module logic_tb;

  localparam real PERIOD_US = 5000.0;
  localparam real CLOCK_US = 1e6 / 32768.0;
  localparam real CROSSING_US = 300.0;
  localparam real VDD = 1.2;
  localparam real PI = 3.14159265358979;

  // vs rests at the ladder's zero tap, V_REF/6, so vs_out shows 2*V_OC/4 above it
  localparam real ZERO_V = 0.600 / 6.0;
  localparam real OVERRANGE_V = 1.42;

  // slope within 1.5% of 1/4, and 2 mV for the buffer's error and the float of vs
  localparam real SLOPE_TOLERANCE = 0.015;
  localparam real OFFSET_TOLERANCE_V = 0.002;

  localparam real WATCHDOG_CLOCKS = 4096.0;
  localparam real WARMUP_CLOCKS = 20.0;
  localparam real TIME_LIMIT_US = 2.0e6;

  // model hooks
  real amplitude = 0.87;
  real crossing = CROSSING_US;
  real stop_at = -1.0;
  real glitch_at = -1.0;
  real buffer_delay = -1.0;
  real buffer_start_level = 0.0;
  real en_low_at = 0.0;
  real en_high_at = 20.0;
  real rst_low_at = 0.0;
  real rst_high_at = 60.0;
  logic start = 1'b0;

  logic ip_pos, valid, over, rect_off, bias_en, sample;
  logic [1:0] vcr;
  real vs_out;

  model_top u_model (
      .amplitude, .crossing, .stop_at, .glitch_at, .buffer_delay, .buffer_start_level,
      .en_low_at, .en_high_at, .rst_low_at, .rst_high_at, .start,
      .clk(), .ip_pos, .vcr, .valid, .over, .rect_off, .vs_out, .vs(), .vh(), .pzp(), .pzn(),
      .bias_en, .sample, .harvested(), .missed(), .dumped(), .active_us());

  int passed = 0;
  int failed = 0;
  string problems = "";

  // edges since the last start
  real valid_rise_us = -1.0;
  real rect_rise_us = -1.0;
  real rect_fall_us = -1.0;
  real bias_rise_us = -1.0;
  real ip_fall_us = -1.0;
  real sample_fall_us = -1.0;

  always @(posedge valid) if (valid_rise_us < 0.0) valid_rise_us = $realtime;
  always @(posedge rect_off) if (rect_rise_us < 0.0) rect_rise_us = $realtime;
  always @(negedge rect_off) if (rect_fall_us < 0.0) rect_fall_us = $realtime;
  always @(posedge bias_en) if (bias_rise_us < 0.0) bias_rise_us = $realtime;
  always @(negedge ip_pos) ip_fall_us = $realtime;
  always @(negedge sample) sample_fall_us = $realtime;

  // case bookkeeping
  task automatic expect_that(bit condition, string seen);
    if (!condition) problems = (problems == "") ? seen : {problems, ", ", seen};
  endtask

  task automatic report(string name);
    if (problems == "") begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, problems);
    end
    problems = "";
  endtask

  function automatic real clocks(real time_us);
    return time_us / CLOCK_US;
  endfunction

  // first upward crossing of the harvester current at or after a time
  function automatic real upward_crossing(real after_us);
    return CROSSING_US + PERIOD_US * $ceil((after_us - CROSSING_US) / PERIOD_US);
  endfunction

  task automatic wait_until(real at_us);
    if (at_us > $realtime) #(at_us - $realtime);
  endtask

  // rising start held 4 clocks; valid must have fallen a clock later
  task automatic pulse_start(real start_us);
    wait_until(start_us);
    valid_rise_us = -1.0;
    rect_rise_us = -1.0;
    rect_fall_us = -1.0;
    bias_rise_us = -1.0;
    start = 1'b1;
    #(4.0 * CLOCK_US);
    start = 1'b0;
    #(CLOCK_US);
    expect_that(valid === 1'b0, "valid not cleared by the start");
  endtask

  // start, then valid or three periods; returns the latency in periods or -1
  task automatic decide(real start_us, output real latency);
    pulse_start(start_us);
    latency = -1.0;
    fork
      wait (valid_rise_us >= 0.0);
      #(3.0 * PERIOD_US);
    join_any
    disable fork;
    if (valid_rise_us >= 0.0) latency = (valid_rise_us - start_us) / PERIOD_US;
    else expect_that(0, "no valid within three periods");
  endtask

  // code, over, rect_off and latency one clock after valid; without an overrange the switch
  // opens at the downward crossing
  task automatic check_code(int code, bit over_expected, real latency);
    if (latency < 0.0) return;
    if (!over_expected)
      expect_that(ip_fall_us > rect_rise_us && sample_fall_us >= ip_fall_us && sample_fall_us < ip_fall_us + 1.0,
                  $sformatf("switch opened %.2f us from the downward crossing", sample_fall_us - ip_fall_us));
    #(CLOCK_US);
    expect_that(latency <= 2.0, $sformatf("latency %.3f periods", latency));
    expect_that(valid === 1'b1, $sformatf("valid %b", valid));
    expect_that(vcr === 2'(code), $sformatf("vcr %0d, expected %0d", vcr, code));
    expect_that(over === over_expected, $sformatf("over %b", over));
    expect_that(rect_rise_us >= 0.0, "rect_off never rose");
    expect_that(rect_off === 1'b0, "rect_off still high after the code latch");
  endtask

  // vs_out halfway through SHOW, against 2*V_OC/4 above the zero tap
  task automatic check_shown(real low_v, real high_v);
    real low_limit = ZERO_V + (1.0 - SLOPE_TOLERANCE) * low_v / 4.0 - OFFSET_TOLERANCE_V;
    real high_limit = ZERO_V + (1.0 + SLOPE_TOLERANCE) * high_v / 4.0 + OFFSET_TOLERANCE_V;
    if (valid_rise_us < 0.0) return;
    wait_until(valid_rise_us + 16.0 * CLOCK_US);
    expect_that(bias_en === 1'b1, "buffer off during SHOW");
    expect_that(vs_out >= low_limit && vs_out <= high_limit,
                $sformatf("vs_out %.4f V outside %.4f to %.4f V", vs_out, low_limit, high_limit));
  endtask

  // back to IDLE after SHOW
  task automatic finish_show;
    fork
      wait (bias_en === 1'b0);
      #(PERIOD_US);
    join_any
    disable fork;
    #(2.0 * CLOCK_US);
  endtask

  // new amplitude, settled for a period, start one clock after the next upward crossing
  task automatic decision_after_crossing(real amplitude_v, int code, bit over_expected, output real crossing_us);
    real latency;
    amplitude = amplitude_v;
    crossing_us = upward_crossing($realtime + PERIOD_US);
    decide(crossing_us + CLOCK_US, latency);
    check_code(code, over_expected, latency);
  endtask

  task automatic code_bin(real amplitude_v, int code);
    real crossing_us;
    decision_after_crossing(amplitude_v, code, 1'b0, crossing_us);
    check_shown(amplitude_v, amplitude_v);
    finish_show();
    report($sformatf("code %0d at %.3f V, start one clock after an upward crossing", code, amplitude_v));
  endtask

  task automatic start_phase(real phase);
    real latency;
    amplitude = 0.87;
    decide(upward_crossing($realtime + PERIOD_US) + phase * PERIOD_US, latency);
    check_code(2, 1'b0, latency);
    check_shown(0.87, 0.87);
    finish_show();
    report($sformatf("code 2 at 0.870 V, start at phase %.2f of the period", phase));
  endtask

  // ip_pos rises a few clocks into RESET, which returns to ARM with rect_off kept
  task automatic aborted_reset;
    real crossing_us, latency;
    amplitude = 0.87;
    crossing_us = upward_crossing($realtime + PERIOD_US);
    decide(crossing_us - 9.0 * CLOCK_US, latency);
    expect_that(rect_rise_us > 0.0 && rect_rise_us < crossing_us && crossing_us - rect_rise_us < 8.0 * CLOCK_US,
                $sformatf("RESET entered %.1f clocks before the crossing", clocks(crossing_us - rect_rise_us)));
    expect_that(rect_fall_us < 0.0 || rect_fall_us >= valid_rise_us - 1.0,
                $sformatf("rect_off fell %.1f clocks after the crossing", clocks(rect_fall_us - crossing_us)));
    expect_that(valid_rise_us > crossing_us + 1.5 * PERIOD_US,
                $sformatf("valid %.3f periods after the aborting crossing, not after the next TRACK",
                          (valid_rise_us - crossing_us) / PERIOD_US));
    check_code(2, 1'b0, latency);
    check_shown(0.87, 0.87);
    finish_show();
    report("aborted RESET at 0.870 V, ip_pos rising within 8 clocks of RESET");
  endtask

  // a start 10 clocks into SHOW after an overrange runs a clean decision
  task automatic restart_in_show;
    real crossing_us, latency;
    decision_after_crossing(3.0, 3, 1'b1, crossing_us);
    amplitude = 0.652;
    decide(valid_rise_us + 10.0 * CLOCK_US, latency);
    check_code(1, 1'b0, latency);
    check_shown(0.652, 0.652);
    finish_show();
    report("start in SHOW after an overrange, code 1 at 0.652 V with over clear");
  endtask

  task automatic overrange;
    real crossing_us, trip_us, highest_v;
    decision_after_crossing(3.0, 3, 1'b1, crossing_us);

    // 2*V_OC when the swing passes the overrange tap, and 3 clocks later
    trip_us = $acos(1.0 - 2.0 * OVERRANGE_V / 3.0) / (2.0 * PI / PERIOD_US);
    highest_v = 1.5 * (1.0 - $cos(2.0 * PI * (trip_us + 3.0 * CLOCK_US) / PERIOD_US));
    check_shown(OVERRANGE_V, highest_v);
    finish_show();
    report("overrange at 3.0 V, code 3 with over set and the switch open within 3 clocks of the trip");
  endtask

  // one clock of ip_pos low an eighth of a period into TRACK
  task automatic glitch_in_track;
    real crossing_us, latency, glitch_us;
    amplitude = 0.87;
    crossing_us = upward_crossing($realtime + PERIOD_US);
    glitch_us = crossing_us + 1.125 * PERIOD_US;
    glitch_at = glitch_us;
    fork
      decide(crossing_us + CLOCK_US, latency);
      begin
        wait_until(glitch_us - 1.0);
        expect_that(rect_off === 1'b1 && sample === 1'b1 && ip_pos === 1'b1, "glitch outside TRACK");
        wait_until(glitch_us + 0.5 * CLOCK_US);
        expect_that(ip_pos === 1'b0, "no glitch on ip_pos");
      end
    join
    glitch_at = -1.0;
    expect_that(valid_rise_us > crossing_us + 1.5 * PERIOD_US,
                $sformatf("valid %.1f clocks before the downward crossing",
                          clocks(crossing_us + 1.5 * PERIOD_US - valid_rise_us)));
    check_code(2, 1'b0, latency);
    check_shown(0.87, 0.87);
    finish_show();
    report("one-clock ip_pos glitch in TRACK at 0.870 V");
  endtask

  // The buffer's output sits at vdd through a 19-clock start, as a transistor buffer can while its
  // bias comes up. That is just inside the 20 clocks for which comparator 3 is ignored, and the start
  // puts TRACK inside them.
  task automatic slow_buffer_start;
    real crossing_us, latency;
    amplitude = 0.435;
    buffer_delay = 19.0 * CLOCK_US;
    buffer_start_level = VDD;
    crossing_us = upward_crossing($realtime + PERIOD_US);
    decide(crossing_us - 14.0 * CLOCK_US, latency);
    buffer_delay = -1.0;
    buffer_start_level = 0.0;
    expect_that(bias_rise_us > 0.0 && crossing_us - bias_rise_us < WARMUP_CLOCKS * CLOCK_US - 4.0 * CLOCK_US,
                $sformatf("upward crossing %.1f clocks after bias_en", clocks(crossing_us - bias_rise_us)));
    expect_that(valid_rise_us < crossing_us + 0.5 * PERIOD_US + 20.0 * CLOCK_US, "RESET was aborted");
    check_code(0, 1'b0, latency);
    check_shown(0.435, 0.435);
    finish_show();
    report("slow buffer start at 0.435 V with no false overrange from comparator 3");
  endtask

  // rst_n low in TRACK clears vcr, valid and over, and no decision follows until the next start
  task automatic reset_in_track;
    real crossing_us, reset_us;
    amplitude = 0.652;
    crossing_us = upward_crossing($realtime + PERIOD_US);
    reset_us = crossing_us + 1.25 * PERIOD_US;
    rst_low_at = reset_us;
    rst_high_at = reset_us + 100.0;
    pulse_start(crossing_us + CLOCK_US);

    wait_until(reset_us - 1.0);
    expect_that(rect_off === 1'b1 && vcr === 2'd3 && over === 1'b1, "not in a decision after an overrange");
    wait_until(reset_us + 1.0);
    expect_that(vcr === 2'd0 && valid === 1'b0 && over === 1'b0 && rect_off === 1'b0,
                $sformatf("rst_n low: vcr %0d, valid %b, over %b, rect_off %b", vcr, valid, over, rect_off));

    expect_quiet(reset_us, "rst_n", 2'd0, 1'b0);

    decision_after_crossing(3.0, 3, 1'b1, crossing_us);
    finish_show();
    report("rst_n low in TRACK at 0.652 V clears vcr, valid and over, and the next start decides");
  endtask

  // two periods with no start after rst_n or en fell at from_us: no valid, rect_off down since then,
  // and vcr and over as given
  task automatic expect_quiet(real from_us, string what, logic [1:0] code, logic over_expected);
    wait_until(from_us + 2.0 * PERIOD_US);
    expect_that(valid_rise_us < 0.0, $sformatf("valid after %s", what));
    expect_that(rect_fall_us >= from_us - 1.0 && rect_fall_us <= from_us + 1.0 && rect_off === 1'b0,
                $sformatf("rect_off fell %.1f us from %s, now %b", rect_fall_us - from_us, what, rect_off));
    expect_that(vcr === code && over === over_expected && valid === 1'b0, $sformatf("outputs moved after %s", what));
  endtask

  // en low in TRACK switches the sequencer off and keeps vcr, valid and over as they were
  task automatic enable_low_in_track;
    real crossing_us, off_us;
    amplitude = 0.652;
    crossing_us = upward_crossing($realtime + PERIOD_US);
    off_us = crossing_us + 1.25 * PERIOD_US;
    en_low_at = off_us;
    en_high_at = off_us + 1000.0;
    pulse_start(crossing_us + CLOCK_US);

    wait_until(off_us - 1.0);
    expect_that(rect_off === 1'b1 && vcr === 2'd3 && over === 1'b1 && valid === 1'b0,
                "not in a decision after an overrange");
    wait_until(off_us + 1.0);
    expect_that(rect_off === 1'b0 && bias_en === 1'b0, "outputs not clamped with en low");
    wait_until(off_us + 999.0);
    expect_that(vcr === 2'd3 && over === 1'b1 && valid === 1'b0,
                $sformatf("en low: vcr %0d, valid %b, over %b", vcr, valid, over));

    expect_quiet(off_us, "en", 2'd3, 1'b1);

    decision_after_crossing(0.435, 0, 1'b0, crossing_us);
    finish_show();
    report("en low in TRACK at 0.652 V keeps vcr, valid and over, and the next start decides");
  endtask

  // ip_pos stops low in RESET, and the watchdog ends the decision
  task automatic ip_pos_stops;
    real crossing_us, high_clocks;
    amplitude = 0.87;
    crossing_us = upward_crossing($realtime + PERIOD_US);
    stop_at = crossing_us + 0.75 * PERIOD_US;
    pulse_start(crossing_us + CLOCK_US);
    fork
      wait (rect_fall_us >= 0.0);
      #((WATCHDOG_CLOCKS + 200.0) * CLOCK_US + PERIOD_US);
    join_any
    disable fork;
    expect_that(rect_rise_us > 0.0 && rect_rise_us < stop_at, "RESET not entered before ip_pos stopped");
    high_clocks = clocks(rect_fall_us - rect_rise_us);
    expect_that(rect_fall_us > 0.0 && high_clocks > WATCHDOG_CLOCKS - 1.0 && high_clocks < WATCHDOG_CLOCKS + 1.0,
                $sformatf("rect_off high for %.1f clocks", high_clocks));
    #(100.0 * CLOCK_US);
    expect_that(rect_off === 1'b0 && bias_en === 1'b0 && valid === 1'b0 && valid_rise_us < 0.0,
                $sformatf("after the watchdog: rect_off %b, bias_en %b, valid %b", rect_off, bias_en, valid));
    report("ip_pos stops in RESET at 0.870 V, watchdog to IDLE after 4096 clocks");
  endtask

  initial begin
    #(TIME_LIMIT_US);
    $display("FAIL time limit: the bench ran past %.0f ms", TIME_LIMIT_US / 1000.0);
    $finish;
  end

  initial begin
    wait_until(rst_high_at + 10.0 * CLOCK_US);

    code_bin(0.435, 0);
    code_bin(0.652, 1);
    code_bin(0.870, 2);
    code_bin(1.30, 3);
    start_phase(0.2);
    start_phase(0.4);
    start_phase(0.6);
    start_phase(0.8);
    aborted_reset();
    glitch_in_track();
    slow_buffer_start();
    restart_in_show();
    overrange();
    reset_in_track();
    enable_low_in_track();
    ip_pos_stops();

    $display("logic_tb: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
