// Interface of the routed test netlist, in the order the benches instantiate it
module sequencer (
    input  logic clk,
    input  logic enable,
    output logic state,
    output logic rst_p
);
  always_ff @(posedge clk) if (enable) state <= ~state;
  assign rst_p = ~state;
endmodule
