* bias bench: start-up from a supply ramp and from enable, loaded by the buffer

.include ../spice/bias.sp
.include ../spice/ota.sp

* supply ramp, then enable low and high again
V_vdd vdd 0 pwl(0 0 10u {vdd})
V_bias vdd vdd_bias 0
V_enable enable_src 0 pwl(0 0 10u {vdd} 600u {vdd} 600.1u 0 800u 0 800.1u {vdd})
R_enable enable_src enable 10k

* buffer as the load on nbias and pbias
V_in in_src 0 0.2
R_in in_src inp 100k
X_bias enable nbias pbias vdd_bias 0 bias
X_ota inp out out enable pbias nbias vdd 0 ota
C_out out 0 0.55p

.control
set num_threads=1
save i(V_bias) nbias pbias
tran 0.1u 1400u 0 1u
let bias_current = i(V_bias)
meas tran final_ramp avg bias_current from=550u to=600u
meas tran final_enable avg bias_current from=1350u to=1400u
meas tran off_current avg bias_current from=700u to=790u
let bias_na = final_enable*1e9
let off_na = off_current*1e9

* last time outside the 5% band after each start
let ramp_window = (time ge 10u) * (time le 600u)
let enable_window = (time ge 800.1u) * (time le 1400u)
let ramp_outside = ramp_window * (abs(bias_current - final_ramp) gt 0.05*final_ramp)
let enable_outside = enable_window * (abs(bias_current - final_enable) gt 0.05*final_enable)
let ramp_us = (vecmax(ramp_outside*time) - 10u)*1e6
let enable_us = (vecmax(enable_outside*time) - 800.1u)*1e6
if ramp_us < 0
  let ramp_us = 0
end
if enable_us < 0
  let enable_us = 0
end
let startup_us = ramp_us
if enable_us > startup_us
  let startup_us = enable_us
end

* a bias that never started has no band to settle into
if final_ramp < 5n
  let startup_us = 1e4
end
if final_enable < 5n
  let startup_us = 1e4
end
print startup_us bias_na off_na ramp_us enable_us
.endc

.end
