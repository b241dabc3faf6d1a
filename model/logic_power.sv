`timescale 1us/1ps

// Sequencer supply switch, output clamps and retention latches. With en low the sequencer has no
// supply: it is held in reset and every output it drives is clamped low, while vcr, valid and over
// stay in latches on vdd that only rst_n clears.
module logic_power (
    input  logic en,
    input  logic rst_n,
    output logic logic_rst_n,
    input  logic [8:0] core_controls,
    output logic [8:0] controls,
    input  logic code0,
    input  logic code1,
    input  logic over_d,
    input  logic valid_d,
    input  logic load_code,
    input  logic load_valid,
    output logic vcr0,
    output logic vcr1,
    output logic over,
    output logic valid
);

  logic clamp_on;

  assign clamp_on = ~en;
  assign logic_rst_n = rst_n & ~clamp_on;
  assign controls = clamp_on ? '0 : core_controls;

  // retention latches, transparent while their load strobe is high
  always_latch
    if (!rst_n) {vcr0, vcr1, over} = 3'b000;
    else if (load_code && !clamp_on) {vcr0, vcr1, over} = {code0, code1, over_d};

  always_latch
    if (!rst_n) valid = 1'b0;
    else if (load_valid && !clamp_on) valid = valid_d;

endmodule
