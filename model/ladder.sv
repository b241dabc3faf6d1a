`timescale 1us/1ps

// rhigh ladder on V_REF: the zero tap and three thresholds, with the overrange tap muxed onto the
// high output. Disabled, the string floats up to vref.
module ladder #(
    parameter real VREF = 0.600
) (
    input  logic enable,
    input  logic select_over,
    output real  zero,
    output real  low,
    output real  mid,
    output real  high
);

  import model_params::get;

  real tap_zero, tap_low, tap_mid, tap_high, tap_over;

  initial begin
    tap_zero = get("ladder_zero", VREF * 9.0 / 54.0);
    tap_low = get("ladder_low", VREF * 21.0 / 54.0);
    tap_mid = get("ladder_mid", VREF * 26.0 / 54.0);
    tap_high = get("ladder_high", VREF * 33.0 / 54.0);
    tap_over = get("ladder_over", VREF * 41.0 / 54.0);
  end

  always_comb begin
    zero = enable ? tap_zero : VREF;
    low = enable ? tap_low : VREF;
    mid = enable ? tap_mid : VREF;
    high = enable ? (select_over ? tap_over : tap_high) : VREF;
  end

endmodule
