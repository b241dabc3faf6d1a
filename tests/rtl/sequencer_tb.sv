`timescale 1ns/1ps

// Self-checking sequencer bench on a 200 Hz ip_pos
module sequencer_tb;

  localparam real CLOCK_NS = 1.0e9 / 32768.0;
  localparam real PERIOD_NS = 5.0e6;
  localparam real EVALUATE_NS = 2000.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic ip_wave = 1'b0;
  logic ip_glitch = 1'b0;
  wire ip_pos = ip_wave & ~ip_glitch;
  logic cmp_low = 1'b0, cmp_mid = 1'b0, cmp_high = 1'b0;
  logic rect_off, rst_p, gnd_n, mid_rst, sample, bias_en, strobe_lm, strobe_h, select_over;
  logic code0, code1, over_d, valid_d, load_code, load_valid;

  // comparator inputs: 1 when V_S stands above that tap
  logic above_low = 1'b0, above_mid = 1'b0, above_high = 1'b0, above_over = 1'b0;

  localparam logic [2:0] IDLE = 3'd0, ARM = 3'd1, TRACK = 3'd3;

  logic ip_running = 1'b0;
  logic glitch_pending = 1'b0;
  longint cycle = 0;

  int passed = 0;
  int failed = 0;

  sequencer dut (.*);

  always #(CLOCK_NS / 2.0) clk = ~clk;
  always @(posedge clk) cycle <= cycle + 1;

  // harvester current sign, 200 Hz, while running
  initial forever begin
    wait (ip_running);
    ip_wave = 1'b1;
    #(PERIOD_NS / 2.0);
    if (!ip_running) continue;
    ip_wave = 1'b0;
    #(PERIOD_NS / 2.0);
  end

  // StrongARM with an SR latch: decides during the strobe and holds
  always @(posedge strobe_lm) begin
    #(EVALUATE_NS);
    cmp_low = above_low;
    cmp_mid = above_mid;
  end

  always @(posedge strobe_h) begin
    #(EVALUATE_NS);
    cmp_high = select_over ? above_over : above_high;
  end

  task automatic check(string name, logic condition);
    if (condition) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s at %0t ns", name, $time);
    end
  endtask

  task automatic pulse_start;
    start = 1'b1;
    repeat (4) @(posedge clk);
    start = 1'b0;
  endtask

  task automatic start_after_upward_crossing;
    @(posedge ip_pos);
    @(posedge clk);
    #(CLOCK_NS / 4.0);
    fork
      pulse_start();
    join_none
  endtask

  // waits for valid_d, returns the latency in excitation periods or -1 on timeout
  task automatic wait_valid(real started_ns, output real periods);
    periods = -1.0;
    fork
      begin
        @(posedge valid_d);
        periods = ($realtime - started_ns) / PERIOD_NS;
      end
      #(4.0 * PERIOD_NS);
    join_any
    disable fork;
  endtask

  task automatic decision(string name, logic low, logic mid, logic high, logic [1:0] expected);
    real started_ns, periods;
    above_low = low;
    above_mid = mid;
    above_high = high;
    above_over = 1'b0;
    start_after_upward_crossing();
    started_ns = $realtime;
    @(posedge load_valid);
    #1;
    check({name, ": start clears valid through load_valid"},
          !valid_d && !load_code && $realtime - started_ns < 4.0 * CLOCK_NS);
    wait_valid(started_ns, periods);
    #1;
    check({name, ": valid within two periods"}, periods > 0.0 && periods <= 2.0);
    check({name, ": code"}, {code1, code0} == expected && !over_d);
    check({name, ": code and valid loaded together"}, load_code && load_valid);
    check({name, ": rect_off and gnd_n released, bias held"}, !rect_off && !gnd_n && bias_en);
    repeat (40) @(posedge clk);
    #1;
    check({name, ": idle after SHOW"}, !bias_en && valid_d && dut.state == IDLE);
  endtask

  // RESET order in clocks after gnd_n rises
  longint gnd_n_cycle = -1, rst_p_cycle = -1, rect_off_cycle = -1;
  longint mid_rst_cycle = -1, sample_cycle = -1;
  always @(posedge gnd_n) begin #1; gnd_n_cycle = cycle; end
  always @(posedge rst_p) begin #1; rst_p_cycle = cycle; end
  always @(posedge rect_off) begin #1; rect_off_cycle = cycle; end
  always @(posedge mid_rst) begin #1; mid_rst_cycle = cycle; end
  always @(posedge sample) begin #1; if (!dut.armed) sample_cycle = cycle; end

  // sampling instant against the raw downward crossing in TRACK
  real hold_error_ns = -1.0;
  real crossing_ns;
  always @(negedge ip_pos) if (dut.state == TRACK) begin
    crossing_ns = $realtime;
    @(negedge sample);
    hold_error_ns = $realtime - crossing_ns;
  end

  task automatic reset_order;
    real started_ns, periods;
    above_low = 1'b1;
    above_mid = 1'b0;
    above_high = 1'b0;
    gnd_n_cycle = -1;
    start_after_upward_crossing();
    started_ns = $realtime;
    wait_valid(started_ns, periods);
    check("RESET order: rect_off, rst_p and gnd_n at clock 0",
          gnd_n_cycle >= 0 && rst_p_cycle == gnd_n_cycle && rect_off_cycle == gnd_n_cycle);
    check("RESET order: mid_rst at clock 5", mid_rst_cycle - gnd_n_cycle == 5);
    check("RESET order: sample at clock 6", sample_cycle - gnd_n_cycle == 6);
    check("RESET order: latency", periods > 0.0 && periods <= 2.0);
    check("sample opens at the downward crossing", hold_error_ns >= 0.0 && hold_error_ns < 1.0);
    repeat (40) @(posedge clk);
  endtask

  // start in a negative half-period, 8 clocks before the upward crossing
  task automatic abort;
    real started_ns, periods;
    logic rect_off_dropped = 1'b0;
    logic aborted = 1'b0;
    logic pzp_released = 1'b0;
    above_low = 1'b1;
    above_mid = 1'b1;
    above_high = 1'b0;
    @(negedge ip_pos);
    #(PERIOD_NS / 2.0 - 8.0 * CLOCK_NS);
    started_ns = $realtime;
    fork
      pulse_start();
    join_none
    fork
      begin
        @(posedge rect_off);
        forever begin
          @(negedge rect_off or posedge clk);
          if (!rect_off && !valid_d) rect_off_dropped = 1'b1;
          if (dut.state == ARM && rect_off) aborted = 1'b1;
          if (dut.state == ARM && rect_off && !rst_p) pzp_released = 1'b1;
        end
      end
      wait_valid(started_ns, periods);
    join_any
    disable fork;
    #1;
    check("abort: RESET shorter than 13 clocks returns to ARM", aborted);
    check("abort: rect_off and gnd_n held through the abort", !rect_off_dropped);
    check("abort: pzp held to ground until the next RESET", !pzp_released);
    check("abort: code after one more period", {code1, code0} == 2'd2 && periods > 1.5);
    repeat (40) @(posedge clk);
  endtask

  task automatic overrange;
    real started_ns, periods, tripped_ns, opened_ns;
    above_low = 1'b1;
    above_mid = 1'b0;
    above_high = 1'b0;
    above_over = 1'b0;
    start_after_upward_crossing();
    started_ns = $realtime;
    wait (dut.state == TRACK);
    #(1.0e6);
    above_over = 1'b1;
    tripped_ns = $realtime;
    @(negedge sample);
    opened_ns = $realtime;
    check("overrange: switch opens within 3 clocks", opened_ns - tripped_ns <= 3.0 * CLOCK_NS);
    wait_valid(started_ns, periods);
    #1;
    check("overrange: code 3 and over set", {code1, code0} == 2'd3 && over_d && valid_d);
    above_over = 1'b0;
    repeat (40) @(posedge clk);
  endtask

  // one-clock low glitch 0.5 ms into TRACK
  task automatic glitch;
    real started_ns, periods;
    above_low = 1'b1;
    above_mid = 1'b1;
    above_high = 1'b0;
    start_after_upward_crossing();
    started_ns = $realtime;
    wait (dut.state == TRACK);
    #(0.5e6);
    ip_glitch = 1'b1;
    #(CLOCK_NS);
    ip_glitch = 1'b0;
    repeat (6) @(posedge clk);
    #1;
    check("glitch: TRACK survives a one-clock low ip_pos", dut.state == TRACK);
    wait_valid(started_ns, periods);
    #1;
    check("glitch: code", {code1, code0} == 2'd2 && periods <= 2.0);
    repeat (40) @(posedge clk);
  endtask

  task automatic start_during_show;
    real started_ns, periods;
    above_low = 1'b1;
    above_mid = 1'b1;
    above_high = 1'b1;
    start_after_upward_crossing();
    started_ns = $realtime;
    wait_valid(started_ns, periods);
    check("show restart: first code", {code1, code0} == 2'd3);
    above_high = 1'b0;
    repeat (10) @(posedge clk);
    #(CLOCK_NS / 4.0);
    fork
      pulse_start();
    join_none
    started_ns = $realtime;
    @(posedge load_valid);
    #1;
    check("show restart: load_valid with valid_d low", !valid_d && !load_code);
    check("show restart: straight to ARM with bias held", dut.state == ARM && bias_en);
    wait_valid(started_ns, periods);
    #1;
    check("show restart: second code", {code1, code0} == 2'd2 && periods <= 2.5);
    repeat (40) @(posedge clk);
  endtask

  // ip_pos stops low inside RESET
  task automatic watchdog;
    longint started_cycle;
    logic early = 1'b0;
    above_low = 1'b0;
    above_mid = 1'b0;
    above_high = 1'b0;
    start_after_upward_crossing();
    started_cycle = cycle;
    @(negedge ip_pos);
    ip_running = 1'b0;
    fork
      begin
        @(negedge rect_off);
        if (cycle - started_cycle < 4090) early = 1'b1;
      end
      repeat (4200) @(posedge clk);
    join_any
    disable fork;
    #1;
    check("watchdog: not before 4096 clocks", !early);
    check("watchdog: IDLE with every output low",
          dut.state == IDLE && !rect_off && !gnd_n && !rst_p && !mid_rst && !sample
          && !bias_en && !strobe_lm && !strobe_h && !select_over);
    ip_running = 1'b1;
  endtask

  initial begin
    #(3.3 * CLOCK_NS) rst_n = 1'b1;
    ip_running = 1'b1;
    repeat (10) @(posedge clk);

    reset_order();
    decision("code 0", 1'b0, 1'b0, 1'b0, 2'd0);
    decision("code 1", 1'b1, 1'b0, 1'b0, 2'd1);
    decision("code 2", 1'b1, 1'b1, 1'b0, 2'd2);
    decision("code 3", 1'b1, 1'b1, 1'b1, 2'd3);
    decision("bubble", 1'b0, 1'b1, 1'b0, 2'd1);
    abort();
    overrange();
    glitch();
    start_during_show();
    watchdog();

    $display("sequencer_tb: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
