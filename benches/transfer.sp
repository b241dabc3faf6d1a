* transfer: held V_S against 2*V_OC, nine amplitudes, with the sequencer's switch timing
.include ../spice/sampler.sp
.include ../spice/ota.sp
.include ../spice/bias.sp
.include ../spice/ladder.sp
.include ../spice/comparator.sp
.param amplitude=1.30 crossing=2.4m frequency=200 capacitance=22n
.param close=100u peak={crossing+0.5/frequency}

* supplies
Vdd vdd 0 {vdd}

* reference ladder, which also sets the vs reset level
Vreference reference 0 0.6
Rreference reference vref 10k
Xladder vref zero tap_low tap_mid tap_high vdd 0 vdd 0 ladder

* harvester released at an upward zero crossing, pzn grounded
Ipiezo 0 pzp SIN(0 {amplitude*3.14159265*frequency*capacitance} {frequency} {crossing} 0 0)
Cpiezo pzp 0 {capacitance}

* phases through kit inverters
* The switch closes 2.3 ms before the release, as it does when RESET starts just after a downward
* crossing, so the boost capacitor holds for most of a period before the peak.
Vsample sample_source 0 PWL(0 0 {close} 0 {close+10n} {vdd} {peak} {vdd} {peak+10n} 0)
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

.csparam stop={peak+0.2m}
.csparam held={peak+0.15m}
.csparam before_peak={peak-1u}

.control
set num_threads=1
shell rm -f transfer_points.txt
save v(vs) v(vh) v(pzp) v(xsampler.top) v(xsampler.bottom) v(xsampler.gate)
* A 10 us maximum step moves the held values by at most 12 uV against 2 us, in 40% of the time.
set boost_min = 10
set gate_drive_min = 10
foreach level 0.26 0.39 0.52 0.65 0.78 0.91 1.04 1.17 1.30
  alterparam amplitude=$level
  reset
  tran 1u $&stop 0 10u
  let vs_held = -1
  let boost = -1
  let gate_drive = -1
  meas tran vs_held find v(vs) at=$&held
  let boost_wave = v(xsampler.top) - v(xsampler.bottom)
  let drive_wave = v(xsampler.gate) - v(pzp)
  meas tran boost find boost_wave at=$&before_peak
  meas tran gate_drive find drive_wave at=$&before_peak
  echo "$level $&vs_held" >> transfer_points.txt
  echo "boost $level $&boost gate-source $&gate_drive"
  if boost lt $boost_min
    set boost_min = "$&boost"
  end
  if gate_drive lt $gate_drive_min
    set gate_drive_min = "$&gate_drive"
  end
end

* boost capacitor and switch drive just before the peak, lowest over the levels
let boost_min_v = $boost_min
let gate_drive_min_v = $gate_drive_min
print boost_min_v gate_drive_min_v
.endc
.end
