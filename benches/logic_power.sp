* logic_power: power-down current, vdd_logic ramp and code retention across an en low pulse
.include ../spice/logic_power.sp

V1 vdd 0 {vdd}
Vloads vdd_loads 0 {vdd}

* enable and reset with real edges
Ven en_source 0 pwl(0 0 20u 0 20.02u {vdd} 100u {vdd} 100.02u 0 1.1m 0 1.10002m {vdd})
Ren en_source en 1k
Vrst rst_source 0 pwl(0 0 5u 0 5.02u {vdd} 1.25m {vdd} 1.25002m 0)
Rrst rst_source rst_n 1k

* sequencer stand-in: its output buffers on vdd_logic
* Code 1 with over and valid is loaded, then the inputs fall to 0 and every other input rises,
* so the latches must keep the code while the unpowered buffers are told to drive high.
Vcode_on code_on_source 0 pwl(0 0 40u 0 40.02u {vdd} 80u {vdd} 80.02u 0)
Rcode_on code_on_source code_on 1k
Vload load_source 0 pwl(0 0 50u 0 50.02u {vdd} 60u {vdd} 60.02u 0 120u 0 120.02u {vdd} 1.05m {vdd} 1.05002m 0)
Rload load_source load_in 1k
Vothers others_source 0 pwl(0 0 85u 0 85.02u {vdd} 1.05m {vdd} 1.05002m 0)
Rothers others_source others_in 1k

Xdrive_rect_off rect_off others_in vdd_logic 0 sg13g2_buf_2
Xdrive_rst_p rst_p others_in vdd_logic 0 sg13g2_buf_4
Xdrive_gnd_n gnd_n others_in vdd_logic 0 sg13g2_buf_4
Xdrive_mid_rst mid_rst others_in vdd_logic 0 sg13g2_buf_2
Xdrive_sample sample others_in vdd_logic 0 sg13g2_buf_2
Xdrive_bias_en bias_en others_in vdd_logic 0 sg13g2_buf_2
Xdrive_strobe_lm strobe_lm others_in vdd_logic 0 sg13g2_buf_2
Xdrive_strobe_h strobe_h others_in vdd_logic 0 sg13g2_buf_2
Xdrive_select_over select_over others_in vdd_logic 0 sg13g2_buf_2
Xdrive_code0 code0 code_on vdd_logic 0 sg13g2_buf_2
Xdrive_code1 code1 others_in vdd_logic 0 sg13g2_buf_2
Xdrive_over_d over_d code_on vdd_logic 0 sg13g2_buf_2
Xdrive_valid_d valid_d code_on vdd_logic 0 sg13g2_buf_2
Xdrive_load_code load_code load_in vdd_logic 0 sg13g2_buf_2
Xdrive_load_valid load_valid load_in vdd_logic 0 sg13g2_buf_2

Xdut en rst_n vdd_logic logic_rst_n rect_off rst_p gnd_n mid_rst sample bias_en
+ strobe_lm strobe_h select_over code0 code1 over_d valid_d load_code load_valid
+ vcr0 vcr1 over valid vdd 0 logic_power

* next stages on their own supply
Xload_vcr0 vcr0_b vcr0 vdd_loads 0 sg13g2_inv_1
Xload_vcr1 vcr1_b vcr1 vdd_loads 0 sg13g2_inv_1
Xload_over over_b over vdd_loads 0 sg13g2_inv_1
Xload_valid valid_b valid vdd_loads 0 sg13g2_inv_1
Xload_reset logic_rst_b logic_rst_n vdd_logic 0 sg13g2_inv_1

.control
set num_threads=1
* Keep the step at 20 ns or less. With longer steps ngspice flips a kit latch whose GATE
* is low when many buffers switch at once, which a finer step shows to be numerical.
save vdd en vdd_logic logic_rst_n rst_n vcr0 vcr1 over valid rst_p load_code v1#branch
tran 0.1u 1.3m 0 20n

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

meas tran logic_v find v(vdd_logic) at=1.2m
let drop_mv = (vdd_v - logic_v) * 1000
print drop_mv

let off_output_v = 1
meas tran off_output_v max v(rst_p) from=0.2m to=1.1m
print off_output_v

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
.endc
.end
