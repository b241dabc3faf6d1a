`timescale 1us/1ps

// Electrode grounding switches, each an on-resistance to vss while its gate is high
module port_switch (
    input  logic rst_p,
    input  logic gnd_n,
    output real  p_g,
    output real  n_g
);

  import model_params::get;

  real on_p, on_n;

  initial begin
    on_p = get("port_switch_r_p", 25.0);
    on_n = get("port_switch_r_n", 600.0);
  end

  always_comb begin
    p_g = rst_p ? 1.0 / on_p : 0.0;
    n_g = gnd_n ? 1.0 / on_n : 0.0;
  end

endmodule
