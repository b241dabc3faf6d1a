* port_switch: RESET grounding Cp flipped to the port clamp in the negative half-period
.include ../spice/port_switch.sp
.param capacitance=22n frequency=200 clock=30.52u edge=2n
.param amplitude=1.30 high_level=3.2 start=10u

* supplies
Vdd vdd 0 {vdd}

* harvester after the flip, pzn at the clamp
* I_p flows into pzn at the peak for the top amplitude.
Ipiezo pzp pzn {amplitude*3.14159265*frequency*capacitance}
Cpiezo pzn pzp {capacitance}

* rst_p and gnd_n from the sequencer's clamps, through 1 kOhm
Vreset reset_source 0 PULSE(0 {vdd} {start} {edge} {edge} 1 2)
Rreset_p reset_source rst_p 1k
Rground_n reset_source gnd_n 1k

Xswitch pzp pzn rst_p gnd_n vdd 0 port_switch

.ic v(pzn)={high_level} v(pzp)=0

.csparam start={start}
.csparam clock={clock}
.csparam stop={start+6*clock}

.control
set num_threads=1
save v(pzp) v(pzn)
tran 1n $&stop 0 100n

* time from RESET until pzn is below 0.1 V, in clocks, and the lowest electrode voltage
let cleared = 1
meas tran cleared when v(pzn)=0.1 fall=last
let discharge_clocks = (cleared - start)/clock
let lowest_pzp = vecmin(v(pzp))
let lowest_pzn = vecmin(v(pzn))
compose lowest values $&lowest_pzp $&lowest_pzn
let electrode_min_v = vecmin(lowest)
print discharge_clocks electrode_min_v
.endc
.end
