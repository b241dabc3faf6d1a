`timescale 1us/1ps

// Piezo element: I_p = I_pk sin(2 pi f (t - crossing)) in parallel with Cp, between pzp and pzn.
// Everything else on the electrodes enters as a Norton equivalent to ground. Cp is integrated by
// backward Euler over each interval between solves, with I_p's charge over the interval exact, so
// a 20 Ohm port switch on 22 nF stays stable at a 1 us step. The electrodes are solved on every tick
// and at every instant that a switch on the port or the sampler changes.
module harvester #(
    parameter real STEP_US = 1.0,
    parameter real FREQUENCY = 200.0,
    parameter real CP = 22e-9,
    parameter real CLOCK_US = 1e6 / 32768.0
) (
    input  real  amplitude,
    input  real  crossing,
    input  real  stop_at,
    input  real  glitch_at,
    input  real  load_p_g,
    input  real  load_p_i,
    input  real  load_n_g,
    input  real  load_n_i,
    input  real  clamp_level,
    input  real  clamp_g,
    input  logic [4:0] switches,
    output real  pzp,
    output real  pzn,
    output real  stored,
    output real  charge,
    output logic current_positive,
    output logic ip_pos,
    output logic solved
);

  localparam real PI = 3.14159265358979;
  localparam real OMEGA = 2.0 * PI * FREQUENCY;
  localparam real HALF_US = 0.5e6 / FREQUENCY;
  localparam real NEVER = 1e30;

  logic tick = 1'b0;
  real v_cp = 0.0;
  real last_us = 0.0;
  real held_p_g = 0.0, held_p_i = 0.0, held_n_g = 0.0, held_n_i = 0.0;
  bit clamp_p = 0, clamp_n = 0;

  initial begin
    pzp = 0.0;
    pzn = 0.0;
    stored = 0.0;
    charge = 0.0;
    solved = 1'b0;
    forever #(STEP_US) tick = ~tick;
  end

  function automatic real peak_current();
    return amplitude * PI * FREQUENCY * CP;
  endfunction

  // harvester time, frozen once I_p stops
  function automatic real active_us(real now_us);
    if (stop_at >= 0.0 && now_us > stop_at) return stop_at;
    return now_us;
  endfunction

  function automatic int half_period(real now_us);
    return int'($floor((active_us(now_us) - crossing) / HALF_US + 1e-6));
  endfunction

  // charge that I_p puts into pzp between two instants
  function automatic real source_charge(real from_us, real to_us);
    real a = (active_us(from_us) - crossing) * 1e-6;
    real b = (active_us(to_us) - crossing) * 1e-6;
    return peak_current() / OMEGA * ($cos(OMEGA * a) - $cos(OMEGA * b));
  endfunction

  function automatic real magnitude_charge(real from_us, real to_us);
    real q = source_charge(from_us, to_us);
    return q < 0.0 ? -q : q;
  endfunction

  // current sign and zero-current detector, with the glitch and stop hooks
  initial begin : detector
    real now_us, next_us, glitch_end;
    bit in_glitch;
    #0.001;
    forever begin
      now_us = $realtime;
      current_positive = (half_period(now_us) % 2 == 0);
      glitch_end = glitch_at + CLOCK_US;
      in_glitch = glitch_at >= 0.0 && now_us >= glitch_at - 1e-6 && now_us < glitch_end - 1e-6;
      ip_pos = current_positive ^ in_glitch;

      next_us = crossing + (half_period(now_us) + 1) * HALF_US;
      if (stop_at >= 0.0 && next_us > stop_at) next_us = NEVER;
      if (glitch_at >= 0.0 && glitch_at > now_us + 1e-6 && glitch_at < next_us) next_us = glitch_at;
      if (in_glitch && glitch_end < next_us) next_us = glitch_end;
      if (next_us > now_us + STEP_US) next_us = now_us + STEP_US;
      #(next_us - now_us);
    end
  end

  // electrode potentials for a given Cp voltage; the clamps add to whichever electrode is above them
  function automatic void potentials(real cp_voltage, bit use_clamp_p, bit use_clamp_n,
                                     output real p, output real n);
    real gp = held_p_g + (use_clamp_p ? clamp_g : 0.0);
    real ip = held_p_i + (use_clamp_p ? clamp_g * clamp_level : 0.0);
    real gn = held_n_g + (use_clamp_n ? clamp_g : 0.0);
    real in = held_n_i + (use_clamp_n ? clamp_g * clamp_level : 0.0);
    if (gp + gn > 0.0) n = (ip + in - gp * cp_voltage) / (gp + gn);
    else n = pzn;
    p = n + cp_voltage;
  endfunction

  // backward Euler step of Cp over dt with the loads held during it
  function automatic real step_cp(real dt, real q, bit use_clamp_p, bit use_clamp_n);
    real gp = held_p_g + (use_clamp_p ? clamp_g : 0.0);
    real ip = held_p_i + (use_clamp_p ? clamp_g * clamp_level : 0.0);
    real gn = held_n_g + (use_clamp_n ? clamp_g : 0.0);
    real in = held_n_i + (use_clamp_n ? clamp_g * clamp_level : 0.0);
    real series_g, source_i;
    if (gp + gn > 0.0) begin
      series_g = gp * gn / (gp + gn);
      source_i = (gn * ip - gp * in) / (gp + gn);
    end else begin
      series_g = 0.0;
      source_i = 0.0;
    end
    return (v_cp + q / CP + dt * source_i / CP) / (1.0 + dt * series_g / CP);
  endfunction

  function automatic void update(real now_us);
    real dt = (now_us - last_us) * 1e-6;
    real q = source_charge(last_us, now_us);
    real next_cp, p, n;

    // integrate the interval, then choose each clamp's segment again if the result left it
    next_cp = step_cp(dt, q, clamp_p, clamp_n);
    potentials(next_cp, clamp_p, clamp_n, p, n);
    if ((p > clamp_level) != clamp_p || (n > clamp_level) != clamp_n) begin
      clamp_p = p > clamp_level;
      clamp_n = n > clamp_level;
      next_cp = step_cp(dt, q, clamp_p, clamp_n);
    end
    v_cp = next_cp;
    charge = charge + magnitude_charge(last_us, now_us);
    last_us = now_us;

    // the loads that hold from this instant
    held_p_g = load_p_g;
    held_p_i = load_p_i;
    held_n_g = load_n_g;
    held_n_i = load_n_i;
    potentials(v_cp, clamp_p, clamp_n, p, n);
    pzp = p;
    pzn = n;
    stored = 0.5 * CP * v_cp * v_cp;
    solved = ~solved;
  endfunction

  always @(tick or switches or current_positive or load_p_g or load_p_i or load_n_g or load_n_i)
    update($realtime);

endmodule
