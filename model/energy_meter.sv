`timescale 1us/1ps

// Bench instrument: energy the rectifier would deliver (rectified level times |I_p|), the part of it
// missed while the rectifier is open, the energy on Cp each time a port switch grounds it, and the
// time with the IP's bias on
module energy_meter (
    input  logic solved,
    input  real  charge,
    input  real  level,
    input  real  stored,
    input  logic rect_off,
    input  logic grounding,
    input  logic bias_en,
    output real  harvested,
    output real  missed,
    output real  dumped,
    output real  active_us
);

  real last_charge, last_us;
  logic was_open, was_grounding, was_active;

  initial begin
    harvested = 0.0;
    missed = 0.0;
    dumped = 0.0;
    active_us = 0.0;
    last_charge = 0.0;
    last_us = 0.0;
    was_open = 1'b0;
    was_grounding = 1'b0;
    was_active = 1'b0;
  end

  always @(solved) begin
    automatic real delivered = level * (charge - last_charge);
    harvested = harvested + delivered;
    if (was_open) missed = missed + delivered;
    if (grounding && !was_grounding) dumped = dumped + stored;
    if (was_active) active_us = active_us + $realtime - last_us;
    last_charge = charge;
    last_us = $realtime;
    was_open = rect_off;
    was_grounding = grounding;
    was_active = bias_en;
  end

endmodule
