`timescale 1us/1ps

// Bench full-bridge rectifier with flipping, as the arbiter bench models it: while closed it holds
// the electrode that I_p drives at the rectified level 2.3 * 2*V_OC (at most the clamp) and the
// other at ground, 200 Ohm a side, so Cp flips at each crossing. The port clamps shed the rest.
module rectifier #(
    parameter real FLIP_RATIO = 2.3,
    parameter real SIDE_R = 200.0,
    parameter real CLAMP_V = 3.2,
    parameter real CLAMP_R = 20.0
) (
    input  real  amplitude,
    input  logic rect_off,
    input  logic current_positive,
    output real  level,
    output real  p_g,
    output real  p_i,
    output real  n_g,
    output real  n_i,
    output real  clamp_level,
    output real  clamp_g
);

  real side_g;

  always_comb begin
    level = FLIP_RATIO * amplitude;
    if (level > CLAMP_V) level = CLAMP_V;
    side_g = rect_off ? 0.0 : 1.0 / SIDE_R;
    p_g = side_g;
    n_g = side_g;
    p_i = current_positive ? side_g * level : 0.0;
    n_i = current_positive ? 0.0 : side_g * level;
    clamp_level = CLAMP_V;
    clamp_g = 1.0 / CLAMP_R;
  end

endmodule
