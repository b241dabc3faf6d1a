* power_active: current of the IP through one decision, sequencer RTL under d_cosim behind its kit cells
.include ../spice/bukvos.sp
.include sequencer_rtl.sp
.include harvester.sp
.param amplitude=0.870 crossing=0.3m start_offset=30.52u
.param expected={(amplitude>0.533)+(amplitude>0.753)+(amplitude>1.065)}
.param start_time={crossing+start_offset}

* supplies and reference
Vdd vdd 0 {vdd}
Vloads vdd_loads 0 {vdd}
Vreference reference 0 0.6
Rreference reference vref 10k

* clock, reset, enable and start through 1 kOhm
* A PULSE clock puts a breakpoint on each 20 ns edge. A clock without breakpoints let ngspice step
* into the middle of an edge and stop with "Timestep too small".
Vclock clock_source 0 PULSE(0 {vdd} 10u 20n 20n {0.5/32768-20n} {1/32768})
Rclock clock_source clk 1k
Vreset reset_source 0 PWL(0 0 60u 0 60.01u {vdd})
Rreset reset_source rst_n 1k
Venable enable_source 0 PWL(0 0 20u 0 20.01u {vdd})
Renable enable_source en 1k
Vstart start_source 0 PWL(0 0 {start_time} 0 {start_time+10n} {vdd})
Rstart start_source start 1k

* harvester with its rectifier
Xharvester pzp pzn rect_off ip_pos rectified vdd harvester amplitude={amplitude} crossing={crossing}

* the IP
Xdut vdd 0 pzp pzn vref vs_out clk rst_n en start ip_pos rect_off vcr0 vcr1 valid over bukvos
XCadc vs_out 0 cap_cmim w=18.2u l=18.2u

* next stages on their own supply, so that their current stays out of the figure
Xload_vcr0 vcr0_b vcr0 vdd_loads 0 sg13g2_inv_1
Xload_vcr1 vcr1_b vcr1 vdd_loads 0 sg13g2_inv_1
Xload_valid valid_b valid vdd_loads 0 sg13g2_inv_1
Xload_over over_b over vdd_loads 0 sg13g2_inv_1
Xload_rect rect_off_b rect_off vdd_loads 0 sg13g2_inv_1

* ngspice lowers trtol to 1 whenever XSPICE devices are present. The digital events have 100 ns
* resolution, so we set the analog default of 7 back, as the arbiter bench does.
.options xtrtol=7

* measured in .control, so that each measure runs once
.csparam limit_time={start_time+2/200+40u}
.csparam start_time={start_time}
.csparam expected={expected}
.csparam half_supply={vdd/2}

.control
set num_threads=1

* The figure is a charge over 7.8 ms. At reltol 1e-3 it read 224.46 nA at tt against 224.50 nA at
* the configuration's 1e-4, in three quarters of the CPU time, with the same code and held V_S.
* At 1e-3 the default charge tolerance (10 fC) is above the charge on a StrongARM node, and a long
* step can leave it balanced or split it the wrong way, so chgtol comes down to 1e-15.
option reltol=1e-3 chgtol=1e-15

save v(valid) v(vcr0) v(vcr1) v(over) v(vs_out) vdd#branch vreference#branch

* run until one clock after valid, or two periods after the start
stop when v(valid) > $&half_supply
tran 10u $&limit_time 0 10u
let end_time = time[length(time)-1]
if end_time < limit_time
  let read_end = end_time + 35u
  delete all
  stop when time > $&read_end
  resume
end

* both rails and the reference, from start to valid
meas tran valid_time when v(valid)=$&half_supply rise=1 from=$&start_time
meas tran supply_a avg vdd#branch from=$&start_time to=$&valid_time
meas tran reference_a avg vreference#branch from=$&start_time to=$&valid_time
let ip_active_na = -(supply_a + reference_a) * 1e9
let reference_na = -reference_a * 1e9

let read_time = valid_time + 30.52e-6
meas tran vcr0_level find v(vcr0) at=$&read_time
meas tran vcr1_level find v(vcr1) at=$&read_time
meas tran over_level find v(over) at=$&read_time
meas tran vs_out_v find v(vs_out) at=$&read_time

let latency_cycles = (valid_time - start_time) * 200
let code = (vcr0_level gt half_supply) + 2 * (vcr1_level gt half_supply)
let code_error = code - expected
let over_flag = over_level gt half_supply
print ip_active_na reference_na latency_cycles code code_error over_flag vs_out_v
.endc
.end
