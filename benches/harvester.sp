* harvester and full-bridge rectifier, bench model
* Cp flips at each current zero crossing to the rectified level 2.3 * 2*V_OC,
* clipped by the 3.2 V port clamp, and the bridge opens while rect_off is high.
.subckt harvester pzp pzn rect_off ip_pos rectified vdd amplitude=0.87 crossing=1m
.param frequency=200 capacitance=22n
.param peak_current={amplitude*3.14159265*frequency*capacitance}
.param rectified_level={min(2.3*amplitude, 3.2)}

* piezo element
Ipiezo pzn pzp SIN(0 {peak_current} {frequency} 0 0 {-360*frequency*crossing})
Cpiezo pzp pzn {capacitance}

* current sign, unit amplitude
Bphase phase 0 V=sin(2*3.14159265*{frequency}*(time-{crossing}))
Rphase phase 0 1meg

* bridge with flipping, 200 ohm per side
Vrectified rectified 0 {rectified_level}
Bbridge_p 0 pzp I=0.5*(1-tanh((v(rect_off)-0.5*v(vdd))/0.02))*(rectified_level*0.5*(1+tanh(v(phase)/0.002))-v(pzp))/200
Bbridge_n 0 pzn I=0.5*(1-tanh((v(rect_off)-0.5*v(vdd))/0.02))*(rectified_level*0.5*(1-tanh(v(phase)/0.002))-v(pzn))/200

* port clamps
Bclamp_p 0 pzp I=-max(v(pzp)-3.2, 0)/20
Bclamp_n 0 pzn I=-max(v(pzn)-3.2, 0)/20

* zero-current detector, 20 ns edges through 1 kOhm
Vdetector detector 0 PULSE(0 {vdd} {crossing} 20n 20n {0.5/frequency-20n} {1/frequency})
Rdetector detector ip_pos 1k
.ends harvester
