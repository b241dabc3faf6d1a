* thresholds: comparator trip points referred to 2*V_OC on a ramp of pzp
.include ../spice/sampler.sp
.include ../spice/ota.sp
.include ../spice/bias.sp
.include ../spice/ladder.sp
.include ../spice/comparator.sp
.param crossing=100u capacitance=22n clock=30.52u window=0.09 step=0.003
.param fast_slope={1.30/2.5m}

* supplies and reference
Vdd vdd 0 {vdd}
Vreference reference 0 0.6
Rreference reference vref 10k

* pzp ramp from the release: a constant current into Cp, slowed to one 0.3% step a clock
* within 9% of each threshold
.param window_time={2*window*clock/step}
.param start_low={crossing+0.533*(1-window)/fast_slope}
.param start_mid={start_low+window_time+(0.753*(1-window)-0.533*(1+window))/fast_slope}
.param start_high={start_mid+window_time+(1.065*(1-window)-0.753*(1+window))/fast_slope}
.param current_fast={capacitance*fast_slope}
.param current_low={capacitance*step*0.533/clock}
.param current_mid={capacitance*step*0.753/clock}
.param current_high={capacitance*step*1.065/clock}
Iramp 0 pzp PWL(0 0 {crossing} 0 {crossing+10n} {current_fast}
+ {start_low} {current_fast} {start_low+10n} {current_low} {start_low+window_time} {current_low}
+ {start_low+window_time+10n} {current_fast} {start_mid} {current_fast} {start_mid+10n} {current_mid}
+ {start_mid+window_time} {current_mid} {start_mid+window_time+10n} {current_fast}
+ {start_high} {current_fast} {start_high+10n} {current_high} {start_high+window_time} {current_high}
+ {start_high+window_time+10n} 0)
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

* comparator strobes, one a clock within each comparator's own window
* Three strobes at the start leave the latch's mid-rail state from the operating point. A
* trip outside its window reads as an error beyond 9%, so it still fails the row.
.param strobes={ceil(2*window/step)}
Vstart_low start_low 0 PULSE(0 {vdd} 20u 5n 5n {clock/2} {clock} 3)
Vwindow_low strobe_low_source start_low PULSE(0 {vdd} {start_low+clock/2} 5n 5n {clock/2} {clock} {strobes})
Vstart_mid start_mid 0 PULSE(0 {vdd} 20u 5n 5n {clock/2} {clock} 3)
Vwindow_mid strobe_mid_source start_mid PULSE(0 {vdd} {start_mid+clock/2} 5n 5n {clock/2} {clock} {strobes})
Vstart_high start_high 0 PULSE(0 {vdd} 20u 5n 5n {clock/2} {clock} 3)
Vwindow_high strobe_high_source start_high PULSE(0 {vdd} {start_high+clock/2} 5n 5n {clock/2} {clock} {strobes})
Rstrobe_low strobe_low_source strobe_low_in 1k
Xstrobe_low_a strobe_low_b strobe_low_in vdd 0 sg13g2_inv_1
Xstrobe_low_b strobe_low strobe_low_b vdd 0 sg13g2_inv_2
Rstrobe_mid strobe_mid_source strobe_mid_in 1k
Xstrobe_mid_a strobe_mid_b strobe_mid_in vdd 0 sg13g2_inv_1
Xstrobe_mid_b strobe_mid strobe_mid_b vdd 0 sg13g2_inv_2
Rstrobe_high strobe_high_source strobe_high_in 1k
Xstrobe_high_a strobe_high_b strobe_high_in vdd 0 sg13g2_inv_1
Xstrobe_high_b strobe_high strobe_high_b vdd 0 sg13g2_inv_2

* capture registers, read 5 us into each strobe as the sequencer reads its comparators
Vcapture_low capture_low_source 0 PULSE(0 {vdd} {start_low+clock/2+5u} 5n 5n {clock/2} {clock} {strobes})
Vcapture_mid capture_mid_source 0 PULSE(0 {vdd} {start_mid+clock/2+5u} 5n 5n {clock/2} {clock} {strobes})
Vcapture_high capture_high_source 0 PULSE(0 {vdd} {start_high+clock/2+5u} 5n 5n {clock/2} {clock} {strobes})
Rcapture_low capture_low_source capture_low 1k
Rcapture_mid capture_mid_source capture_mid 1k
Rcapture_high capture_high_source capture_high 1k
Xregister_low decided_low capture_low out_low vdd vdd 0 sg13g2_dfrbpq_1
Xregister_mid decided_mid capture_mid out_mid vdd vdd 0 sg13g2_dfrbpq_1
Xregister_high decided_high capture_high out_high vdd vdd 0 sg13g2_dfrbpq_1

* sampler, buffer, ladder and comparators as in the arbiter
Xsampler pzp vh vs sample mid_rst vbuf vdd 0 sampler
Xbias vdd nbias pbias vdd 0 bias
Xbuffer vs vbuf vbuf vdd pbias nbias vdd 0 ota
Xladder vref tap_low tap_mid tap_high vdd 0 vdd 0 ladder
Xcompare_low vbuf tap_low strobe_low out_low vdd 0 comparator
Xcompare_mid vbuf tap_mid strobe_mid out_mid vdd 0 comparator
Xcompare_high vbuf tap_high strobe_high out_high vdd 0 comparator
XCload vbuf 0 cap_cmim w=18.2u l=18.2u

.tran 1u {start_high+window_time} 0 10u
* reltol 1e-3 halves the steps of the configured 1e-4, and moves the trip points by far less
* than one 0.3% strobe step
.options reltol=1e-3
.meas tran input_low find v(pzp) when v(decided_low)='vdd/2' rise=1 from={crossing}
.meas tran input_mid find v(pzp) when v(decided_mid)='vdd/2' rise=1 from={crossing}
.meas tran input_high find v(pzp) when v(decided_high)='vdd/2' rise=1 from={crossing}
.meas tran low_error_pct param='100*(input_low/0.533-1)'
.meas tran mid_error_pct param='100*(input_mid/0.753-1)'
.meas tran high_error_pct param='100*(input_high/1.065-1)'

.control
set num_threads=1
save v(pzp) v(decided_low) v(decided_mid) v(decided_high) v(vs) v(vbuf)
.endc
.end
