`timescale 1us/1ps

// Bootstrapped switch, hold capacitor and 1/4 divider. While the switch is on, vh follows pzp and
// vs moves by the divider's gain times vh's move; at switch-off both step by an amount that
// depends on the held level; in hold both droop at a constant rate. mid_rst holds vs at the zero
// tap, and vs leaves it with a fixed offset when released.
module sampler (
    input  real  pzp,
    input  real  zero,
    input  logic sample,
    input  logic mid_rst,
    input  logic solved,
    output real  vh,
    output real  vs
);

  import model_params::get;

  localparam int LEVELS = 3;

  real gain, offset, droop_vh, droop_vs;
  real level[LEVELS], step_vh[LEVELS], step_vs[LEVELS];
  real last_us;
  logic was_sampling, was_reset;

  initial begin
    vh = 0.0;
    vs = 0.0;
    last_us = 0.0;
    was_sampling = 1'b0;
    was_reset = 1'b0;
    gain = get("sampler_gain", 0.25);
    offset = get("sampler_offset", 0.0);
    droop_vh = get("sampler_droop_vh", 0.0);
    droop_vs = get("sampler_droop_vs", 0.0);
    level[0] = get("sampler_level_0", 0.26);
    level[1] = get("sampler_level_1", 0.78);
    level[2] = get("sampler_level_2", 1.30);
    step_vh[0] = get("sampler_step_vh_0", 0.0);
    step_vh[1] = get("sampler_step_vh_1", 0.0);
    step_vh[2] = get("sampler_step_vh_2", 0.0);
    step_vs[0] = get("sampler_step_vs_0", 0.0);
    step_vs[1] = get("sampler_step_vs_1", 0.0);
    step_vs[2] = get("sampler_step_vs_2", 0.0);
  end

  // piecewise linear in the held level, extended linearly past both ends
  function automatic real at_level(real steps[LEVELS], real held);
    int segment = (held < level[1]) ? 0 : 1;
    return steps[segment] + (steps[segment + 1] - steps[segment]) * (held - level[segment])
           / (level[segment + 1] - level[segment]);
  endfunction

  always @(solved) begin
    automatic real now_us = $realtime;
    automatic real dt = (now_us - last_us) * 1e-6;
    automatic real previous = vh;

    // hold node
    if (sample) vh = pzp;
    else if (was_sampling) vh = pzp + at_level(step_vh, pzp);
    else vh = vh - droop_vh * dt;

    // divider output
    if (mid_rst) vs = zero;
    else if (was_reset) vs = zero + offset;
    else if (sample) vs = vs + gain * (vh - previous);
    else if (was_sampling) vs = vs + gain * (pzp - previous) + at_level(step_vs, pzp);
    else vs = vs - droop_vs * dt;

    was_sampling = sample;
    was_reset = mid_rst;
    last_us = now_us;
  end

endmodule
