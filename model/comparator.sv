`timescale 1us/1ps

// StrongARM comparator with its output latch: decides on each rising strobe whether inp is above
// inn plus its trip offset, and holds that until the next strobe.
module comparator #(
    parameter string NAME = "comparator"
) (
    input  real  inp,
    input  real  inn,
    input  logic strobe,
    output logic out
);

  import model_params::get;

  real offset;

  initial begin
    out = 1'b0;
    offset = get({NAME, "_offset"}, 0.0);
  end

  always @(posedge strobe) out <= (inp > inn + offset);

endmodule
