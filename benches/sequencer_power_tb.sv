// One decision at 2*V_OC = 0.870 V for the sequencer's power analysis, as benches/power_active.sp runs it
`timescale 1ns/1ps

module sequencer_power_tb;
  localparam real CLOCK_PERIOD = 1.0e9 / 32768.0;
  localparam real HARVEST_PERIOD = 1.0e9 / 200.0;
  localparam real CLOCK_DELAY = 10.0e3;
  localparam real RESET_RELEASE = 60.0e3;
  localparam real CROSSING = 300.0e3;
  localparam real START_TIME = CROSSING + 30.52e3;
  localparam real LIMIT_TIME = START_TIME + 2.0 * HARVEST_PERIOD;
  // output latch delay after the strobe at tt, 13 mV of input (design notes, comparator)
  localparam real COMPARATOR_DELAY = 77.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic ip_pos = 1'b0;
  logic cmp_low = 1'b0;
  logic cmp_mid = 1'b0;
  logic cmp_high = 1'b0;

  wire rect_off, rst_p, gnd_n, mid_rst, sample, bias_en, strobe_lm, strobe_h, select_over;
  wire code0, code1, over_d, valid_d, load_code, load_valid;

  sequencer dut (
    .clk(clk), .rst_n(rst_n), .start(start), .ip_pos(ip_pos),
    .cmp_low(cmp_low), .cmp_mid(cmp_mid), .cmp_high(cmp_high),
    .rect_off(rect_off), .rst_p(rst_p), .gnd_n(gnd_n), .mid_rst(mid_rst), .sample(sample),
    .bias_en(bias_en), .strobe_lm(strobe_lm), .strobe_h(strobe_h), .select_over(select_over),
    .code0(code0), .code1(code1), .over_d(over_d), .valid_d(valid_d),
    .load_code(load_code), .load_valid(load_valid)
  );

  // bench clock, first rising edge at 10 us
  initial begin
    #(CLOCK_DELAY);
    forever begin
      clk = 1'b1;
      #(CLOCK_PERIOD / 2.0);
      clk = 1'b0;
      #(CLOCK_PERIOD / 2.0);
    end
  end

  initial begin
    #(RESET_RELEASE) rst_n = 1'b1;
  end

  // zero-current detector of the harvester, high first from the upward crossing
  initial begin
    #(CROSSING);
    forever begin
      ip_pos = 1'b1;
      #(HARVEST_PERIOD / 2.0);
      ip_pos = 1'b0;
      #(HARVEST_PERIOD / 2.0);
    end
  end

  // At 0.870 V the overrange and high comparators stay low, and low and mid trip at the
  // decision strobe. Their output latches hold from then on.
  always @(posedge strobe_lm) begin
    #(COMPARATOR_DELAY);
    cmp_low = 1'b1;
    cmp_mid = 1'b1;
  end

  // dump from the start edge to valid, the window that power_active averages over
  initial begin
    #(START_TIME);
    start = 1'b1;
    $dumpfile("sequencer_power.vcd");
    $dumpvars(0, dut);
  end

  initial begin
    @(posedge valid_d);
    $display("valid_time_us = %.3f", $realtime / 1.0e3);
    $display("latency_cycles = %.4f", ($realtime - START_TIME) / HARVEST_PERIOD);
    $display("code = %0d", {code1, code0});
    $display("over = %0d", over_d);
    $finish;
  end

  initial begin
    #(LIMIT_TIME);
    $display("FAIL no valid within two periods of the start");
    $fatal(1);
  end
endmodule
