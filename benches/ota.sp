* ota bench: buffer loop opened for AC at its own operating point

.include ../spice/bias.sp
.include ../spice/ota.sp
.include ../spice/comparator.sp

* supplies
V_vdd vdd 0 {vdd}
V_ota vdd vdd_ota 0
V_enable enable_src 0 {vdd}
R_enable enable_src enable 10k

* input from the divider array
V_in in_src 0 0.26
R_in in_src inp 100k
C_in inp 0 1.8p

* ladder taps and an idle clock
V_tap_low tap_low_src 0 0.2333
R_tap_low tap_low_src tap_low 1meg
V_tap_mid tap_mid_src 0 0.2889
R_tap_mid tap_mid_src tap_mid 1meg
V_tap_high tap_high_src 0 0.3667
R_tap_high tap_high_src tap_high 1meg
V_clk clk_src 0 0
R_clk clk_src clk 10k

* loop break, ideal and bench only
L_break out inn 1G
C_break inn ac_in 1
V_ac ac_in 0 dc 0 ac 1

* blocks
X_bias enable nbias pbias vdd 0 bias
X_ota inp inn out enable pbias nbias vdd_ota 0 ota

* load: three comparators and the vs_out pin
X_cmp_low out tap_low clk cmp_low vdd 0 comparator
X_cmp_mid out tap_mid clk cmp_mid vdd 0 comparator
X_cmp_high out tap_high clk cmp_high vdd 0 comparator
C_pin out 0 0.5p

* closed-loop copy for the step response
V_step step_src 0 pwl(0 0.1 20u 0.1 20.1u 0.425 170u 0.425 170.1u 0.1)
R_step step_src step_in 100k
X_ota_step step_in step_out step_out enable pbias nbias vdd 0 ota
X_step_low step_out tap_low clk step_low vdd 0 comparator
X_step_mid step_out tap_mid clk step_mid vdd 0 comparator
X_step_high step_out tap_high clk step_high vdd 0 comparator
C_step_pin step_out 0 0.5p

* operating point
* The comparators' idle tail nodes are set only by leakage, and at slow with the loads near the
* top of the input range Newton, gmin and source stepping all fail, after which ngspice quietly
* takes a transient operating point with the bias not started. A 1e14 Ohm shunt on every node
* conditions the matrix. The gate current read from V_in includes the shunts' few fA.
.options rshunt=1e14

.control
set num_threads=1
save out inn inp i(V_ota) i(V_in) step_out

* operating point at 0.26 V
op
let supply_na = i(V_ota)*1e9
let gate_op_pa = abs(i(V_in))*1e12
print supply_na
set gate_op = $&gate_op_pa

* loop gain
ac dec 40 1 100meg
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let dc_gain_db = loop_db[0]
let unity_gain_hz = 0
let phase_at_unity = -180
meas ac unity_gain_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_deg at=unity_gain_hz
let phase_margin_deg = 180 + phase_at_unity
print dc_gain_db unity_gain_hz phase_margin_deg

* closed-loop error at the range ends
dc V_in 0.1 0.425 0.325
let error_mv = (v(out) - v(inp))*1e3
let error_low_mv = error_mv[0]
let error_high_mv = error_mv[1]
let gate_dc_pa = abs(i(V_in))*1e12
let gate_current_pa = $gate_op
if gate_dc_pa[0] > gate_current_pa
  let gate_current_pa = gate_dc_pa[0]
end
if gate_dc_pa[1] > gate_current_pa
  let gate_current_pa = gate_dc_pa[1]
end
print error_low_mv error_high_mv gate_current_pa

* 0.1% settling of a full-range step, both directions
tran 0.1u 320u
let settle_up_end = 0
let settle_down_end = 0
meas tran final_high avg v(step_out) from=160u to=170u
meas tran final_low avg v(step_out) from=310u to=320u
let band = 0.325e-3
let error_up = abs(v(step_out) - final_high)
let error_down = abs(v(step_out) - final_low)
meas tran settle_up_end when error_up=band fall=last from=20u to=170u
meas tran settle_down_end when error_down=band fall=last from=170u to=320u
let settling_us = (settle_up_end - 20.1e-6)*1e6
if (settle_down_end - 170.1e-6)*1e6 > settling_us
  let settling_us = (settle_down_end - 170.1e-6)*1e6
end
print settling_us
.endc

.end
