* arbiter: one whole decision of the IP on transistors, sequencer RTL under d_cosim
.include ../spice/bukvos.sp
.include sequencer_rtl.sp
.include harvester.sp
.param amplitude=0.870 crossing=0.3m start_offset=30.52u
.param expected={(amplitude>0.533)+(amplitude>0.753)+(amplitude>1.065)}
.param start_time={crossing+start_offset}

* supplies and reference
Vdd vdd 0 {vdd}
Vreference reference 0 0.6
Rreference reference vref 10k

* clock, reset, enable and start through 1 kOhm
* 32.768 kHz clock with 20 ns edges
* A smooth clock source without breakpoints let ngspice take a long step into the middle of an
* edge, after which it stopped with "Timestep too small". PULSE puts a breakpoint at every edge.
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

* the IP and its loads
Xdut vdd 0 pzp pzn vref vs_out clk rst_n en start ip_pos rect_off vcr0 vcr1 valid over bukvos
XCadc vs_out 0 cap_cmim w=18.2u l=18.2u
Xload_vcr0 vcr0_b vcr0 vdd 0 sg13g2_inv_1
Xload_vcr1 vcr1_b vcr1 vdd 0 sg13g2_inv_1
Xload_valid valid_b valid vdd 0 sg13g2_inv_1
Xload_over over_b over vdd 0 sg13g2_inv_1
Xload_rect rect_off_b rect_off vdd 0 sg13g2_inv_1

* ngspice lowers trtol to 1 when XSPICE devices are present, which makes the truncation test as
* tight as Newton's own tolerance on large nodes. The digital events have 100 ns resolution, so we
* keep the analog default of 7, which gives the same code, latency and held V_S in two thirds of
* the CPU time.
.options xtrtol=7

* measured in .control, so that each measure runs once
.csparam limit_time={start_time+2/200+40u}
.csparam start_time={start_time}
.csparam expected={expected}
.csparam half_supply={vdd/2}
.csparam amplitude={amplitude}
.csparam start_offset={start_offset}

.control
set num_threads=1

* Only gate_drive needs reltol 1e-4: it holds the boosted gate's 30 ps overshoot at switch-off, which
* reads 15 to 30 mV low at 1e-3. It is held at 1.30 V from the standard start. Every other run
* holds the code, latency, held V_S, electrode voltage or device stress, which are the same at
* ngspice's default 1e-3 in half the CPU time. ngspice reads reltol only when tran starts, so one
* run cannot change it half way.
* At 1e-3 the default charge tolerance (10 fC) is above the charge on a StrongARM node, and long
* steps can leave it balanced or split it the wrong way, so those runs take chgtol = 1e-15, which
* kept every decision right down to 1 mV of overdrive in the comparator's own tests.
if (amplitude lt 1.29) or (amplitude gt 1.31) or (start_offset gt 100u)
  option reltol=1e-3 chgtol=1e-15
end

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
shell rm -f stress.raw
write stress.raw

meas tran valid_time when v(valid)=$&half_supply rise=1 from=$&start_time
let read_time = valid_time + 30.52e-6
meas tran vcr0_level find v(vcr0) at=$&read_time
meas tran vcr1_level find v(vcr1) at=$&read_time
meas tran over_level find v(over) at=$&read_time
meas tran vs_out_v find v(vs_out) at=$&read_time
meas tran gate_max_v max v(xdut.xsampler.gate)
meas tran pzp_min_v min v(pzp)
meas tran pzn_min_v min v(pzn)

let latency_cycles = (valid_time - start_time) * 200

* from the first release of pzp after RESET is entered to valid: half a period and the decision's
* few clocks, or one period more when RESET was abandoned
meas tran reset_entry when v(xdut.gnd_n)=$&half_supply rise=1 from=$&start_time
meas tran first_release when v(ip_pos)=$&half_supply rise=1 from=$&reset_entry
let release_to_valid_cycles = (valid_time - first_release) * 200
let code = (vcr0_level gt half_supply) + 2 * (vcr1_level gt half_supply)
let code_error = code - expected
let over_flag = over_level gt half_supply
let electrode_min_v = pzp_min_v
if pzn_min_v lt pzp_min_v
  let electrode_min_v = pzn_min_v
end
print latency_cycles release_to_valid_cycles code code_error over_flag electrode_min_v
.endc
.end
