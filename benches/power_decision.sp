* power_decision: whole IP on transistors with the routed sequencer, 1 ms powered down, then one decision
.include ../spice/bukvos.sp
.include ../build/sequencer_cells.sp
.include harvester.sp
.param amplitude=0.870
.param enable_off=0.2m enable_on=1.2m start_time=1.35m crossing=1.95m
.param expected={(amplitude>0.533)+(amplitude>0.753)+(amplitude>1.065)}

* supplies and reference
Vdd vdd 0 {vdd}
Vloads vdd_loads 0 {vdd}
Vreference reference 0 0.6
Rreference reference vref 10k

* clock, reset, enable and start through 1 kOhm
* smooth 32.768 kHz clock, edges of about 200 ns and no breakpoints
Bclock clock_source 0 V={vdd}*0.5*(1+tanh(sin(2*3.14159265*32768*(time-10u))/0.02))
Rclock clock_source clk 1k
Vreset reset_source 0 PWL(0 0 60u 0 60.01u {vdd})
Rreset reset_source rst_n 1k
Venable enable_source 0 PWL(0 0 20u 0 20.01u {vdd} {enable_off} {vdd} {enable_off+10n} 0 {enable_on} 0 {enable_on+10n} {vdd})
Renable enable_source en 1k
Vstart start_source 0 PWL(0 0 {start_time} 0 {start_time+10n} {vdd})
Rstart start_source start 1k

* harvester with its rectifier
* The start falls in the negative half-period, 20 clocks before the upward crossing: ARM ends
* at once and RESET outlasts the 13-clock abort limit, so the decision is as short as it can be.
Xharvester pzp pzn rect_off ip_pos rectified vdd harvester amplitude={amplitude} crossing={crossing}

* the IP
Xdut vdd 0 pzp pzn vref vs_out clk rst_n en start ip_pos rect_off vcr0 vcr1 valid over bukvos
XCadc vs_out 0 cap_cmim w=18.2u l=18.2u

* next stages on their own supply, so that their leakage stays out of the figures
Xload_vcr0 vcr0_b vcr0 vdd_loads 0 sg13g2_inv_1
Xload_vcr1 vcr1_b vcr1 vdd_loads 0 sg13g2_inv_1
Xload_valid valid_b valid vdd_loads 0 sg13g2_inv_1
Xload_over over_b over vdd_loads 0 sg13g2_inv_1
Xload_rect rect_off_b rect_off vdd_loads 0 sg13g2_inv_1

* measured in .control, so that each measure runs once
.csparam stop_time={crossing+3m}
.csparam start_time={start_time}
.csparam down_from={enable_on-0.5m}
.csparam down_to={enable_on}
.csparam expected={expected}
.csparam half_supply={vdd/2}

.control
set num_threads=1
save v(valid) v(vcr0) v(vcr1) v(over) v(vs_out) vdd#branch vreference#branch
tran 10u $&stop_time 0 10u

* The reference source feeds the ladder, so its current counts with vdd's in both figures.
let down_a = 0
let down_ref_a = 0
meas tran down_a avg vdd#branch from=$&down_from to=$&down_to
meas tran down_ref_a avg vreference#branch from=$&down_from to=$&down_to
let down_na = -(down_a + down_ref_a) * 1e9

let valid_time = 0
meas tran valid_time when v(valid)=$&half_supply rise=1 from=$&start_time
let active_a = 0
let active_ref_a = 0
meas tran active_a avg vdd#branch from=$&start_time to=$&valid_time
meas tran active_ref_a avg vreference#branch from=$&start_time to=$&valid_time
let active_na = -(active_a + active_ref_a) * 1e9

let read_time = valid_time + 30.52e-6
meas tran vcr0_level find v(vcr0) at=$&read_time
meas tran vcr1_level find v(vcr1) at=$&read_time
meas tran over_level find v(over) at=$&read_time
meas tran vs_out_v find v(vs_out) at=$&read_time

let latency_cycles = (valid_time - start_time) * 200
let code = (vcr0_level gt half_supply) + 2 * (vcr1_level gt half_supply)
let code_error = code - expected
let over_flag = over_level gt half_supply
print down_na active_na latency_cycles code code_error over_flag vs_out_v
.endc
.end
