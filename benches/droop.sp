* droop: held V_S over 1 ms at 2*V_OC = 1.30 V, pzp pulled to -0.1 V by the rectifier
.include ../spice/sampler.sp
.include ../spice/ota.sp
.include ../spice/bias.sp
.include ../spice/ladder.sp
.include ../spice/comparator.sp
.param amplitude=1.30 crossing=100u frequency=200 capacitance=22n
.param hold={crossing+0.5/frequency}

* supplies
Vdd vdd 0 {vdd}

* reference ladder, which also sets the vs reset level
Vreference reference 0 0.6
Rreference reference vref 10k
Xladder vref zero tap_low tap_mid tap_high vdd 0 vdd 0 ladder

* harvester released at an upward zero crossing; it keeps swinging through the hold
Ipiezo 0 pzp SIN(0 {amplitude*3.14159265*frequency*capacitance} {frequency} {crossing} 0 0)
Cpiezo pzp 0 {capacitance}

* rectifier reconnecting 0.35 ms after the hold, pzp the low electrode one diode below ground
Vrectifier rectifier_on 0 PWL(0 0 {hold+0.35m} 0 {hold+0.35m+1u} 1)
Brectifier 0 pzp I=v(rectifier_on)*(-0.1-v(pzp))/100

* phases through kit inverters
Vsample sample_source 0 PWL(0 0 20u 0 20.01u {vdd} {hold} {vdd} {hold+10n} 0)
Rsample sample_source sample_in 1k
Xsample_a sample_b sample_in vdd 0 sg13g2_inv_1
Xsample_b sample sample_b vdd 0 sg13g2_inv_1
Vreset reset_source 0 PWL(0 {vdd} {crossing} {vdd} {crossing+10n} 0)
Rreset reset_source reset_in 1k
Xreset_a reset_b reset_in vdd 0 sg13g2_inv_1
Xreset_b mid_rst reset_b vdd 0 sg13g2_inv_1

* sampler, loaded by the buffer and its comparators
Xsampler pzp vh vs sample mid_rst zero vbuf vdd 0 sampler
Xbias vdd nbias pbias vdd 0 bias
Xbuffer vs vbuf vbuf vdd pbias nbias vdd 0 ota
Xcompare_low vbuf tap_low 0 out_low vdd 0 comparator
Xcompare_mid vbuf tap_mid 0 out_mid vdd 0 comparator
Xcompare_high vbuf tap_high 0 out_high vdd 0 comparator
XCload vbuf 0 cap_cmim w=18.2u l=18.2u

.tran 1u {hold+1.02m} 0 2u
.meas tran vs_start find v(vs) at={hold+10u}
.meas tran vs_end find v(vs) at={hold+1.01m}
.meas tran pzp_lowest min v(pzp) from={hold+0.5m} to={hold+1m}
.meas tran droop_mv param='1300*abs(vs_start-vs_end)/vs_start'

.control
set num_threads=1
save v(vs) v(vh) v(pzp)
.endc
.end
