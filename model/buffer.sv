`timescale 1us/1ps

// Unity-gain buffer: vs_out = offset + gain * vs once it has started, a delay after bias_en rises.
// During that delay its output sits at start_level, and while off it is clamped to vss.
module buffer (
    input  real  vs,
    input  logic bias_en,
    input  real  start_delay,
    input  real  start_level,
    input  logic solved,
    output real  vs_out
);

  import model_params::get;

  real gain, offset, start_us;
  real on_since;

  initial begin
    vs_out = 0.0;
    on_since = -1.0;
    gain = get("buffer_gain", 1.0);
    offset = get("buffer_offset", 0.0);
    start_us = get("buffer_start_us", 10.0);
  end

  // a negative start_delay leaves the extracted one
  always @(solved or vs or bias_en) begin
    automatic real now_us = $realtime;
    automatic real delay = (start_delay >= 0.0) ? start_delay : start_us;
    if (!bias_en) on_since = -1.0;
    else if (on_since < 0.0) on_since = now_us;
    if (!bias_en) vs_out = 0.0;
    else if (now_us - on_since < delay) vs_out = start_level;
    else vs_out = offset + gain * vs;
  end

endmodule
