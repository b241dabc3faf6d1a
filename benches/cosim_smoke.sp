* Sequencer cosimulation smoke test
.include sequencer_rtl.sp

V1 vdd 0 {vdd}

* clock, reset, start and the current sign through real edges
Vclk clk_source 0 pulse(0 {vdd} 15.26u 20n 20n 15.24u 30.5176u)
Rclk clk_source clk 1k
Vrst rst_source 0 pwl(0 0 100u 0 100.02u {vdd})
Rrst rst_source rst_n 1k
Vip ip_source 0 pulse(0 {vdd} 1m 100n 100n 2.5m 5m)
Rip ip_source ip_pos 1k
Vstart start_source 0 pwl(0 0 1.0305m 0 1.03052m {vdd} 1.2m {vdd} 1.20002m 0)
Rstart start_source start 1k

* comparator levels for code 2
Vlow low_source 0 {vdd}
Rlow low_source cmp_low 1k
Vmid mid_source 0 {vdd}
Rmid mid_source cmp_mid 1k
Vhigh high_source 0 0
Rhigh high_source cmp_high 1k

Xsequencer clk rst_n start ip_pos cmp_low cmp_mid cmp_high
+ rect_off rst_p gnd_n mid_rst sample bias_en strobe_lm strobe_h select_over
+ code0 code1 over_d valid_d load_code load_valid vdd 0 sequencer_core

* next-stage loads
Xload_rect_off rect_off 0 cparasitic c=20f
Xload_rst_p rst_p 0 cparasitic c=50f
Xload_gnd_n gnd_n 0 cparasitic c=50f
Xload_mid_rst mid_rst 0 cparasitic c=10f
Xload_sample sample 0 cparasitic c=10f
Xload_bias_en bias_en 0 cparasitic c=10f
Xload_strobe_lm strobe_lm 0 cparasitic c=20f
Xload_strobe_h strobe_h 0 cparasitic c=10f
Xload_select_over select_over 0 cparasitic c=10f
Xload_code0 code0 0 cparasitic c=5f
Xload_code1 code1 0 cparasitic c=5f
Xload_over_d over_d 0 cparasitic c=5f
Xload_valid_d valid_d 0 cparasitic c=5f
Xload_load_code load_code 0 cparasitic c=5f
Xload_load_valid load_valid 0 cparasitic c=5f

.control
set num_threads=1
save vdd valid_d code0 code1 over_d rst_p gnd_n sample
tran 1u 12m

let valid_s = -1
meas tran valid_s when v(valid_d)=0.6 rise=1
let valid_ms = valid_s * 1000
print valid_ms

meas tran vdd_v find v(vdd) at=11.9m
meas tran code0_v find v(code0) at=11.9m
meas tran code1_v find v(code1) at=11.9m
let code = floor(code0_v / vdd_v + 0.5) + 2 * floor(code1_v / vdd_v + 0.5)
print code
.endc
.end
