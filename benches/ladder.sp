* ladder bench
.include ../spice/ladder.sp
.include ../spice/comparator.sp

.param period=30.52u

* supplies
V1 vdd 0 {vdd}
Vbench vdd_bench 0 {vdd}

* reference, 10 kOhm source
Vreference reference_source 0 DC 0.6
Rreference reference_source vref 10k

* controls through kit inverters
Venable enable_source 0 PULSE({vdd} 0 10u 2n 2n 1 2)
XI_enable enable enable_source vdd_bench 0 sg13g2_inv_1
Vselect select_source 0 PULSE({vdd} 0 200u 2n 2n 1 2)
XI_select select_over select_source vdd_bench 0 sg13g2_inv_1
Vclock clock_source 0 PULSE({vdd} 0 310u 2n 2n {period/2} {period})
XI_clock clk clock_source vdd_bench 0 sg13g2_inv_1

* buffer stand-in
Vbuffer buffer_source 0 DC 0.35
Rbuffer buffer_source vbuf 10k

* device and its loads
Xdut vref zero low mid high enable select_over vdd 0 ladder
Xcomparator_low vbuf low clk out_low vdd 0 comparator
Xcomparator_mid vbuf mid clk out_mid vdd 0 comparator
Xcomparator_high vbuf high clk out_high vdd 0 comparator

* operating point
* With the ladder disabled its string floats at vref behind an off foot switch, and at ss and 0 C
* Newton, gmin and source stepping fail there; ngspice then starts from a transient operating
* point with the taps part-way down. A 1e13 Ohm shunt on every node (1e14 is not enough) conditions
* the matrix and draws 60 fA a node, 4 pA in all against 92 nA.
.options rshunt=1e13

.control
set num_threads=1
save v(zero) v(low) v(mid) v(high) v(enable) v(vdd) v(xdut.foot) i(vreference)
tran 10n 432u 0 100n

* taps settled with the comparators sampling, then the overrange tap
meas tran tap_zero find v(zero) at=195u
meas tran tap_low find v(low) at=195u
meas tran tap_mid find v(mid) at=195u
meas tran tap_high find v(high) at=195u
meas tran tap_over find v(high) at=300u
meas tran reference_a avg i(vreference) from=150u to=195u
meas tran foot find v(xdut.foot) at=195u

* settling from the enable edge: the last time each tap leaves a 0.1 mV band about its final level
let half = v(vdd)[0]/2
meas tran enable_rise when v(enable)=$&half rise=1
let error_low = abs(v(low) - tap_low)
let error_mid = abs(v(mid) - tap_mid)
let error_high = abs(v(high) - tap_high)
let low_time = enable_rise
let mid_time = enable_rise
let high_time = enable_rise
meas tran low_time when error_low=0.1e-3 fall=last from=$&enable_rise to=195u
meas tran mid_time when error_mid=0.1e-3 fall=last from=$&enable_rise to=195u
meas tran high_time when error_high=0.1e-3 fall=last from=$&enable_rise to=195u
let settle = max(max(low_time, mid_time), high_time)

* shift left by four comparator clocks, one clock after the last
meas tran low_clocked find v(low) at=431.9u
meas tran mid_clocked find v(mid) at=431.9u
meas tran over_clocked find v(high) at=431.9u
let low_shift = abs(low_clocked - tap_low)
let mid_shift = abs(mid_clocked - tap_mid)
let over_shift = abs(over_clocked - tap_over)

let tap_zero_v = tap_zero
let tap_low_v = tap_low
let tap_mid_v = tap_mid
let tap_high_v = tap_high
let tap_over_v = tap_over
let current_na = -reference_a*1e9
let enable_drop_mv = foot*1e3
let settle_us = (settle - enable_rise)*1e6
let clocked_shift_mv = max(max(low_shift, mid_shift), over_shift)*1e3
print tap_zero_v tap_low_v tap_mid_v tap_high_v tap_over_v current_na enable_drop_mv settle_us clocked_shift_mv
.endc
.end
