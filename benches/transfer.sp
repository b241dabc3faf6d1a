* transfer: held V_S against 2*V_OC, nine amplitudes
.include ../spice/sampler.sp
.include ../spice/ota.sp
.include ../spice/bias.sp
.include ../spice/comparator.sp
.param amplitude=1.30 crossing=100u frequency=200 capacitance=22n

* supplies
Vdd vdd 0 {vdd}
Vthreshold threshold 0 0.2

* harvester released at an upward zero crossing, pzn grounded
Ipiezo 0 pzp SIN(0 {amplitude*3.14159265*frequency*capacitance} {frequency} {crossing} 0 0)
Cpiezo pzp 0 {capacitance}

* phases through kit inverters
Vsample sample_source 0 PWL(0 0 20u 0 20.01u {vdd} {crossing+0.5/frequency} {vdd} {crossing+0.5/frequency+10n} 0)
Rsample sample_source sample_in 1k
Xsample_a sample_b sample_in vdd 0 sg13g2_inv_1
Xsample_b sample sample_b vdd 0 sg13g2_inv_1
Vreset reset_source 0 PWL(0 {vdd} {crossing} {vdd} {crossing+10n} 0)
Rreset reset_source reset_in 1k
Xreset_a reset_b reset_in vdd 0 sg13g2_inv_1
Xreset_b mid_rst reset_b vdd 0 sg13g2_inv_1

* sampler, loaded by the buffer and its comparators
Xsampler pzp vh vs sample mid_rst vbuf vdd 0 sampler
Xbias vdd nbias pbias vdd 0 bias
Xbuffer vs vbuf vbuf vdd pbias nbias vdd 0 ota
Xcompare_low vbuf threshold 0 out_low vdd 0 comparator
Xcompare_mid vbuf threshold 0 out_mid vdd 0 comparator
Xcompare_high vbuf threshold 0 out_high vdd 0 comparator
XCload vbuf 0 cap_cmim w=18.2u l=18.2u

.control
set num_threads=1
shell rm -f transfer_points.txt
save v(vs) v(vh) v(pzp)
foreach level 0.26 0.39 0.52 0.65 0.78 0.91 1.04 1.17 1.30
  alterparam amplitude=$level
  reset
  tran 1u 2.8m 0 2u
  let vs_held = -1
  meas tran vs_held find v(vs) at=2.75m
  echo "$level $&vs_held" >> transfer_points.txt
end
.endc
.end
