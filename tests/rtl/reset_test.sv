`timescale 1ns/1ps

// Sequencer outputs must be known and low during and after reset
module reset_test;

  localparam real CLOCK_NS = 1.0e9 / 32768.0;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic start = 1'b0;
  logic ip_pos = 1'b0;
  logic cmp_low = 1'b0, cmp_mid = 1'b0, cmp_high = 1'b0;
  logic rect_off, rst_p, gnd_n, mid_rst, sample, bias_en, strobe_lm, strobe_h, select_over;
  logic code0, code1, over_d, valid_d, load_code, load_valid;
  logic [15:0] outputs;

  int passed = 0;
  int failed = 0;

  sequencer dut (.*);

  assign outputs = {rect_off, rst_p, gnd_n, mid_rst, sample, bias_en, strobe_lm, strobe_h,
                    select_over, code0, code1, over_d, valid_d, load_code, load_valid, 1'b0};

  always #(CLOCK_NS / 2.0) clk = ~clk;

  // ip_pos toggles through reset, so the raw gates see both levels
  always #(CLOCK_NS * 7.3) ip_pos = ~ip_pos;

  task automatic check(string name, logic condition);
    if (condition) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s at %0t ns, outputs %b", name, $time, outputs);
    end
  endtask

  task automatic check_window(string name, int clocks);
    logic known = 1'b1;
    logic low = 1'b1;
    repeat (clocks) begin
      @(negedge clk);
      if ($isunknown(outputs)) known = 1'b0;
      if (outputs !== '0) low = 1'b0;
      @(posedge clk);
      #1;
      if ($isunknown(outputs)) known = 1'b0;
      if (outputs !== '0) low = 1'b0;
    end
    check({name, " outputs known"}, known);
    check({name, " outputs low"}, low);
  endtask

  // rst_n leaves x at power-up, as a bridge or the supply ramp drives it
  initial begin
    #0.5 rst_n = 1'b0;
    #0.5;
    check("asynchronous reset before any clock", !$isunknown(outputs) && outputs === '0);

    check_window("in reset", 8);

    // release between edges, then run idle with start low
    #(CLOCK_NS * 0.3) rst_n = 1'b1;
    check_window("after release", 40);

    // reset again mid-decision
    start = 1'b1;
    repeat (30) @(posedge clk);
    #(CLOCK_NS * 0.2) rst_n = 1'b0;
    #1;
    check("reset clears a running decision", !$isunknown(outputs) && outputs === '0);
    start = 1'b0;
    check_window("second reset", 4);
    rst_n = 1'b1;
    check_window("after second release", 20);

    $display("reset_test: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
