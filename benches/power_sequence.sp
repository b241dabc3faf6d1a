* power_sequence: supply ramp with the harvester swinging, then en falling in the middle of RESET
.include ../spice/bukvos.sp
.include sequencer_rtl.sp
.include harvester.sp
.param amplitude=1.30 crossing=0.5m start_offset=30.52u
.param ramp=100u enable_time=300u release_time=340u
.param start_time={crossing+start_offset}
* RESET runs through the negative half-period after the first downward crossing
.param drop_time={crossing+3.75m}
.param stop_time={crossing+5.6m}

* supplies and reference, ramped together with the harvester already swinging
* At fast the operating point with vdd at exactly 0 V failed and fell back on a transient one that left
* pzn 0.85 V below the rectifier's level. From 1 mV it converges.
Vdd vdd 0 PWL(0 1m {ramp} {vdd})
Vloads vdd_loads 0 PWL(0 0 {ramp} {vdd})
Vreference reference 0 PWL(0 0 {ramp} 0.6)
Rreference reference vref 10k

* clock once the rail is up, reset and enable through 1 kOhm
Vclock clock_source 0 PULSE(0 {vdd} {ramp+50u} 20n 20n {0.5/32768-20n} {1/32768})
Rclock clock_source clk 1k
Vreset reset_source 0 PWL(0 0 {release_time} 0 {release_time+10n} {vdd})
Rreset reset_source rst_n 1k
Venable enable_source 0 PWL(0 0 {enable_time} 0 {enable_time+10n} {vdd} {drop_time} {vdd} {drop_time+10n} 0)
Renable enable_source en 1k
Vstart start_source 0 PWL(0 0 {start_time} 0 {start_time+10n} {vdd})
Rstart start_source start 1k

* harvester with its rectifier
Xharvester pzp pzn rect_off ip_pos rectified vdd harvester amplitude={amplitude} crossing={crossing}

* the IP
Xdut vdd 0 pzp pzn vref vs_out clk rst_n en start ip_pos rect_off vcr0 vcr1 valid over bukvos
XCadc vs_out 0 cap_cmim w=18.2u l=18.2u

* next stages on their own supply
Xload_vcr0 vcr0_b vcr0 vdd_loads 0 sg13g2_inv_1
Xload_vcr1 vcr1_b vcr1 vdd_loads 0 sg13g2_inv_1
Xload_valid valid_b valid vdd_loads 0 sg13g2_inv_1
Xload_over over_b over vdd_loads 0 sg13g2_inv_1
Xload_rect rect_off_b rect_off vdd_loads 0 sg13g2_inv_1

* as in power_active: the digital events have 100 ns resolution
.options xtrtol=7

* the first crossing flips the bench rectifier, so the window ends before it
.csparam ramp_end={crossing-50u}
.csparam drop_time={drop_time}
.csparam settled={drop_time+10u}
.csparam stop_time={stop_time}
.csparam quiet_from={stop_time-0.5m}
.csparam rectified_level={min(2.3*amplitude, 3.2)}

.control
set num_threads=1

* At power_active's reltol of 1e-3 this run stopped with "Timestep too small" 21 us into the supply
* ramp. It runs through at the configuration's 1e-4, which costs about a minute. chgtol as in
* power_active, for the StrongARM nodes.
option chgtol=1e-15

save v(pzp) v(pzn) v(rect_off) v(valid) v(vcr0) v(vcr1) v(over) v(en)
+ v(xdut.xports.gate_p) v(xdut.xports.gate_n) v(xdut.rst_p) v(xdut.gnd_n) v(xdut.sample)
+ v(xdut.mid_rst) v(xdut.bias_en) v(xdut.vdd_logic) vdd#branch vreference#branch
tran 10u $&stop_time 0 10u

* supply ramp: the port switches stay off, so the rectifier keeps its level until the first start
let gate_wave = max(v(xdut.xports.gate_p), v(xdut.xports.gate_n))
meas tran ramp_gate_max_v max gate_wave from=0 to=$&ramp_end
let swing_wave = max(v(pzp), v(pzn))
meas tran ramp_electrode_min_v min swing_wave from=0 to=$&ramp_end
let ramp_electrode_ratio = ramp_electrode_min_v / rectified_level

* en low in RESET: every control low, the electrodes released to the rectifier
let control_wave = max(max(max(v(rect_off), v(xdut.rst_p)), max(v(xdut.gnd_n), v(xdut.sample))), max(v(xdut.mid_rst), v(xdut.bias_en)))
meas tran drop_control_max_v max control_wave from=$&settled to=$&stop_time
meas tran drop_gate_max_v max gate_wave from=$&settled to=$&stop_time
meas tran grounded_pzn_v find v(pzn) at=$&drop_time
meas tran drop_electrode_max_v max swing_wave from=$&settled to=$&stop_time
let drop_electrode_ratio = drop_electrode_max_v / rectified_level
let code_wave = max(max(v(valid), v(vcr0)), max(v(vcr1), v(over)))
meas tran drop_code_max_v max code_wave from=$&settled to=$&stop_time

* current from vdd and V_REF once the IP is off again
meas tran supply_a avg vdd#branch from=$&quiet_from to=$&stop_time
meas tran reference_a avg vreference#branch from=$&quiet_from to=$&stop_time
let drop_down_na = -(supply_a + reference_a) * 1e9
print ramp_gate_max_v ramp_electrode_ratio drop_control_max_v drop_gate_max_v grounded_pzn_v drop_electrode_max_v drop_electrode_ratio drop_code_max_v drop_down_na
.endc
.end
