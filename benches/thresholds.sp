* thresholds: comparator trip points referred to 2*V_OC on a linear ramp
.include ../spice/sampler.sp
.include ../spice/ota.sp
.include ../spice/bias.sp
.include ../spice/ladder.sp
.include ../spice/comparator.sp
.param crossing=100u capacitance=22n ramp_top=1.30 ramp_time=2.5m strobe_period=3u

* supplies and reference
Vdd vdd 0 {vdd}
Vreference reference 0 0.6
Rreference reference vref 10k

* constant current into Cp from the release, one half-period long
Iramp 0 pzp PULSE(0 {capacitance*ramp_top/ramp_time} {crossing} 10n 10n {ramp_time} 1)
Cpiezo pzp 0 {capacitance}

* phases through kit inverters; vs is released with pzp, at vh = 0
Vsample sample_source 0 PWL(0 0 20u 0 20.01u {vdd})
Rsample sample_source sample_in 1k
Xsample_a sample_b sample_in vdd 0 sg13g2_inv_1
Xsample_b sample sample_b vdd 0 sg13g2_inv_1
Vreset reset_source 0 PWL(0 {vdd} {crossing} {vdd} {crossing+10n} 0)
Rreset reset_source reset_in 1k
Xreset_a reset_b reset_in vdd 0 sg13g2_inv_1
Xreset_b mid_rst reset_b vdd 0 sg13g2_inv_1

* comparator strobe, 0.3% steps at the low threshold
Vstrobe strobe_source 0 PULSE(0 {vdd} {crossing} 5n 5n {strobe_period/2} {strobe_period})
Rstrobe strobe_source strobe_in 1k
Xstrobe_a strobe_b strobe_in vdd 0 sg13g2_inv_1
Xstrobe_b strobe strobe_b vdd 0 sg13g2_inv_2

* sampler, buffer, ladder and comparators as in the arbiter
Xsampler pzp vh vs sample mid_rst vbuf vdd 0 sampler
Xbias vdd nbias pbias vdd 0 bias
Xbuffer vs vbuf vbuf vdd pbias nbias vdd 0 ota
Xladder vref tap_low tap_mid tap_high vdd 0 vdd 0 ladder
Xcompare_low vbuf tap_low strobe out_low vdd 0 comparator
Xcompare_mid vbuf tap_mid strobe out_mid vdd 0 comparator
Xcompare_high vbuf tap_high strobe out_high vdd 0 comparator
XCload vbuf 0 cap_cmim w=18.2u l=18.2u

.tran 1u {crossing+ramp_time} 0 3u
.meas tran input_low find v(pzp) when v(out_low)='vdd/2' rise=1
.meas tran input_mid find v(pzp) when v(out_mid)='vdd/2' rise=1
.meas tran input_high find v(pzp) when v(out_high)='vdd/2' rise=1
.meas tran low_error_pct param='100*(input_low/0.533-1)'
.meas tran mid_error_pct param='100*(input_mid/0.753-1)'
.meas tran high_error_pct param='100*(input_high/1.065-1)'

.control
set num_threads=1
save v(pzp) v(out_low) v(out_mid) v(out_high) v(vs) v(vbuf)
.endc
.end
