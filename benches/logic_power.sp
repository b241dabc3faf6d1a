* logic_power: power-down current, vdd_logic ramp and code retention across an en low pulse
.include ../spice/logic_power.sp

V1 vdd 0 {vdd}
Vloads vdd_loads 0 {vdd}

* enable and reset with real edges
Ven en_source 0 pwl(0 0 20u 0 20.02u {vdd} 100u {vdd} 100.02u 0 1.1m 0 1.10002m {vdd})
Ren en_source en 1k
Vrst rst_source 0 pwl(0 0 5u 0 5.02u {vdd} 1.25m {vdd} 1.25002m 0)
Rrst rst_source rst_n 1k

* sequencer stand-in: its output buffers behind a supply ammeter
* Code 1 with over and valid is loaded, then the inputs fall to 0 and every other input rises,
* so the latches must keep the code while the unpowered buffers are told to drive high.
Vcode_on code_on_source 0 pwl(0 0 40u 0 40.02u {vdd} 80u {vdd} 80.02u 0)
Rcode_on code_on_source code_on 1k
Vload load_source 0 pwl(0 0 50u 0 50.02u {vdd} 60u {vdd} 60.02u 0 120u 0 120.02u {vdd} 1.05m {vdd} 1.05002m 0)
Rload load_source load_in 1k
Vothers others_source 0 pwl(0 0 85u 0 85.02u {vdd} 1.05m {vdd} 1.05002m 0)
Rothers others_source others_in 1k

Vsequencer vdd_logic vdd_sequencer 0
Xdrive_rect_off rect_off others_in vdd_sequencer 0 sg13g2_buf_2
Xdrive_rst_p rst_p others_in vdd_sequencer 0 sg13g2_buf_4
Xdrive_gnd_n gnd_n others_in vdd_sequencer 0 sg13g2_buf_4
Xdrive_mid_rst mid_rst others_in vdd_sequencer 0 sg13g2_buf_2
Xdrive_sample sample others_in vdd_sequencer 0 sg13g2_buf_2
Xdrive_bias_en bias_en others_in vdd_sequencer 0 sg13g2_buf_2
Xdrive_strobe_lm strobe_lm others_in vdd_sequencer 0 sg13g2_buf_2
Xdrive_strobe_h strobe_h others_in vdd_sequencer 0 sg13g2_buf_2
Xdrive_select_over select_over others_in vdd_sequencer 0 sg13g2_buf_2
Xdrive_code0 code0 code_on vdd_sequencer 0 sg13g2_buf_2
Xdrive_code1 code1 others_in vdd_sequencer 0 sg13g2_buf_2
Xdrive_over_d over_d code_on vdd_sequencer 0 sg13g2_buf_2
Xdrive_valid_d valid_d code_on vdd_sequencer 0 sg13g2_buf_2
Xdrive_load_code load_code load_in vdd_sequencer 0 sg13g2_buf_2
Xdrive_load_valid load_valid load_in vdd_sequencer 0 sg13g2_buf_2

Xdut en rst_n vdd_logic logic_rst_n rect_off rst_p gnd_n mid_rst sample bias_en
+ strobe_lm strobe_h select_over code0 code1 over_d valid_d load_code load_valid
+ vcr0 vcr1 over valid vdd 0 logic_power

* next stages on their own supply
Xload_vcr0 vcr0_b vcr0 vdd_loads 0 sg13g2_inv_1
Xload_vcr1 vcr1_b vcr1 vdd_loads 0 sg13g2_inv_1
Xload_over over_b over vdd_loads 0 sg13g2_inv_1
Xload_valid valid_b valid vdd_loads 0 sg13g2_inv_1
Xload_reset logic_rst_b logic_rst_n vdd_sequencer 0 sg13g2_inv_1

.control
set num_threads=1
save vdd en vdd_logic logic_rst_n rst_n vcr0 vcr1 over valid rst_p load_code v1#branch vsequencer#branch
tran 1u 1.3m

let down_a = 0
meas tran down_a avg v1#branch from=0.9m to=1.1m
let down_na = -down_a * 1e9
print down_na

meas tran vdd_v find v(vdd) at=1.2m
let half = 0.5 * vdd_v
let settled = 0.95 * vdd_v
let en_up = -1
let logic_up = -1
meas tran en_up when v(en)=$&half rise=2
meas tran logic_up when v(vdd_logic)=$&settled rise=1 from=1.1m
let ramp_us = (logic_up - en_up) * 1e6
print ramp_us

let active_a = 0
meas tran active_a avg v1#branch from=1.15m to=1.2m
let sequencer_a = 0
meas tran sequencer_a avg vsequencer#branch from=1.15m to=1.2m
let active_na = (-active_a - sequencer_a) * 1e9
print active_na

meas tran logic_v find v(vdd_logic) at=1.2m
let drop_mv = (vdd_v - logic_v) * 1000
print drop_mv

let off_output_v = 1
meas tran off_output_v max v(rst_p) from=0.2m to=1.1m
print off_output_v

let low = 0.1 * vdd_v
let high = 0.9 * vdd_v
let load_up = 0
let vcr0_up = -1
meas tran load_up when v(load_code)=$&half rise=1
meas tran vcr0_up when v(vcr0)=$&half rise=1
let write_ns = (vcr0_up - load_up) * 1e9
print write_ns

let edge_rise = -1e-9
meas tran edge_rise trig v(vcr0) val=$&low rise=1 targ v(vcr0) val=$&high rise=1
let edge_rise_ns = edge_rise * 1e9
print edge_rise_ns
let edge_fall = -1e-9
meas tran edge_fall trig v(valid) val=$&high fall=1 targ v(valid) val=$&low fall=1
let edge_fall_ns = edge_fall * 1e9
print edge_fall_ns

meas tran vcr0_v find v(vcr0) at=1.2m
meas tran vcr1_v find v(vcr1) at=1.2m
meas tran over_v find v(over) at=1.2m
meas tran valid_v find v(valid) at=1.2m
meas tran reset_released_v find v(logic_rst_n) at=1.2m
let retained = (vcr0_v gt 0.9 * vdd_v) * (vcr1_v lt 0.1 * vdd_v) * (over_v gt 0.9 * vdd_v) * (valid_v gt 0.9 * vdd_v)
print retained

meas tran cleared_v find v(valid) at=1.29m
let cleared = (cleared_v lt 0.1 * vdd_v) * (reset_released_v gt 0.9 * vdd_v)
print cleared

let off_reset_v = 1
meas tran off_reset_v max v(logic_rst_n) from=0.1001m to=1.1m
meas tran reset_low_v find v(logic_rst_n) at=1.29m
let reset_held = (off_reset_v lt 0.1 * vdd_v) * (reset_low_v lt 0.1 * vdd_v)
print reset_held
.endc
.end
