* comparator bench
.include ../spice/comparator.sp

.param period=30.52u delay=5u overdrive=1m swing=100m

* supplies
V1 vdd 0 {vdd}
Vbench vdd_bench 0 {vdd}

* clock
Vclock clock_source 0 PULSE({vdd} 0 {delay} 2n 2n {period/2} {period})
XI_clock clk clock_source vdd_bench 0 sg13g2_inv_1

* buffer side, with the vs_out pin load
Vbase inp_base 0 DC 0.2
Vpattern inp_source inp_base PWL(0 0
+ {delay+0.75*period} 0 {delay+0.75*period+1u} {-overdrive}
+ {delay+1.75*period} {-overdrive} {delay+1.75*period+1u} {overdrive}
+ {delay+2.75*period} {overdrive} {delay+2.75*period+1u} {-overdrive}
+ {delay+3.75*period} {-overdrive} {delay+3.75*period+1u} {overdrive}
+ {delay+4.75*period} {overdrive} {delay+4.75*period+1u} {swing}
+ {delay+5.75*period} {swing} {delay+5.75*period+1u} {-swing})
Rsource inp_source inp 10k
Cload inp 0 0.5p

* tap side
Vtap tap_source 0 DC 0.2
Rtap tap_source inn 1Meg
XC_tap inn 0 cap_cmim w=36.5u l=36.5u

* low tap case: inputs as in the thresholds bench, buffer 15 to 10 mV below the tap, then 1 mV either side
Vlow_tap low_tap_source 0 DC 0.133
Rlow_tap low_tap_source low_inn 1Meg
XC_low_tap low_inn 0 cap_cmim w=36.5u l=36.5u
Vlow_buffer low_inp_source 0 PWL(0 0.118
+ {delay+0.75*period} 0.118 {delay+0.75*period+1u} 0.121
+ {delay+1.75*period} 0.121 {delay+1.75*period+1u} 0.123
+ {delay+2.75*period} 0.123 {delay+2.75*period+1u} 0.132
+ {delay+3.75*period} 0.132 {delay+3.75*period+1u} 0.134
+ {delay+4.75*period} 0.134 {delay+4.75*period+1u} 0.120
+ {delay+5.75*period} 0.120 {delay+5.75*period+1u} 0.134)
Rlow_buffer low_inp_source low_inp 10k
Clow_buffer low_inp 0 0.5p

* devices and their loads
* Each output drives the sequencer's gates on cmp_high, the most loaded of the three, and its wiring.
Xdut inp inn clk out vdd 0 comparator
XC_wire_out out 0 cparasitic c=4f
XI_load_nand out_nand out vdd_bench vdd_bench vdd_bench 0 sg13g2_nand3_1
XI_load_and out_and out vdd_bench vdd_bench 0 sg13g2_and2_1
XI_load_xor out_xor out 0 vdd_bench 0 sg13g2_xor2_1
Xlow low_inp low_inn clk low_out vdd_bench 0 comparator
XC_wire_low_out low_out 0 cparasitic c=4f
XI_low_load_nand low_nand low_out vdd_bench vdd_bench vdd_bench 0 sg13g2_nand3_1
XI_low_load_and low_and low_out vdd_bench vdd_bench 0 sg13g2_and2_1
XI_low_load_xor low_xor low_out 0 vdd_bench 0 sg13g2_xor2_1

.csparam supply={vdd}

* ngspice's default charge tolerance (10 fC) is above the charge on a StrongARM node, and at
* reltol 1e-3 long steps let it stay balanced or split the wrong way; the idle pass runs there.
.options chgtol=1e-16

.control
set num_threads=1
save v(vdd) v(clk) v(out) v(inn) v(xdut.op) v(xdut.on) v(low_out) i(v1)
let period = 30.52e-6
let delay = 5e-6

* trip point by bisection on the first decision
let low = -0.01
let high = 0.01
let step = 0
while step lt 13
  let middle = (low + high)/2
  let base = 0.2 + middle
  alter vbase dc = base
  tran 1n 10u 0 2n
  let last = length(time) - 1
  let difference = v(xdut.on)[last] - v(xdut.op)[last]
  set difference = "$&difference"
  setplot const
  if $difference gt 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let trip = (low + high)/2
let base = 0.2 + trip
set trip = "$&trip"
alter vbase dc = base

* alternating 1 mV decisions around the trip point, then 100 mV either way
let stop = delay + 7*period + 1e-6
tran 1n $&stop 0 5n
let half = v(vdd)[0]/2
let edge3 = delay + 2*period - 1e-6
let edge4 = delay + 3*period - 1e-6
let rise_s = 1
let fall_s = 1
meas tran rise_s trig v(clk) val=$&half td=$&edge3 rise=1 targ v(out) val=$&half td=$&edge3 rise=1
meas tran fall_s trig v(clk) val=$&half td=$&edge4 rise=1 targ v(out) val=$&half td=$&edge4 fall=1

let wrong = 0
let cycle = 2
while cycle le 7
  let sample = delay + (cycle - 0.5)*period - 0.1e-6
  let expected = (cycle eq 3) + (cycle eq 5) + (cycle eq 6)
  let out_level = -1
  meas tran out_level find v(out) at=$&sample
  let decided = out_level gt half
  if decided ne expected
    let wrong = wrong + 1
  end
  let cycle = cycle + 1
end

let kick = 0
let cycle = 2
while cycle le 7
  let sample = delay + cycle*period - 0.1e-6
  let inn_later = 1
  meas tran inn_later find v(inn) at=$&sample
  let deviation = abs(inn_later - 0.2)
  if deviation gt kick
    let kick = deviation
  end
  let cycle = cycle + 1
end

let from = delay + period - 1e-6
let to = from + 4*period
meas tran supply_a avg i(v1) from=$&from to=$&to
let idle_from = delay + 6.5*period + 1e-6
let idle_to = delay + 7*period - 1e-6
meas tran idle_a avg i(v1) from=$&idle_from to=$&idle_to
meas tran inn_peak max v(inn) from=$&edge3 to=$&edge4
meas tran inn_dip min v(inn) from=$&edge3 to=$&edge4

let decision_us = max(rise_s, fall_s)*1e6
let offset_mv = $trip*1e3
let kickback_mv = kick*1e3
let kick_peak_mv = max(abs(inn_peak - 0.2), abs(inn_dip - 0.2))*1e3
let supply_na = -supply_a*1e9
let idle_na = -idle_a*1e9
let wrong_decisions = wrong
print decision_us offset_mv kickback_mv kick_peak_mv supply_na idle_na wrong_decisions

* Glitches: every crossing of vdd/2 by either output beyond those that its decided levels
* need, counted in pairs from the end of the first evaluation. The second run repeats the
* steps at reltol 1e-3, as most arbiter runs use.
set glitch_total = 0
set low_wrong_total = 0
foreach pass 0 1
  if $pass eq 1
    option reltol=1e-3
    tran 1n $&stop 0 5n
  end
  let half = v(vdd)[0]/2
  let glitch_from = delay + 0.5*period - 0.1e-6
  let decided_crossings = 0
  let low_wrong = 0
  let previous = -1
  let previous_low = -1
  let cycle = 0
  while cycle le 6
    let sample = glitch_from + cycle*period
    let out_level = -1
    let low_level = -1
    meas tran out_level find v(out) at=$&sample
    meas tran low_level find v(low_out) at=$&sample
    let decided = out_level gt half
    let low_decided = low_level gt half
    let low_expected = (cycle eq 4) + (cycle eq 6)
    if low_decided ne low_expected
      let low_wrong = low_wrong + 1
    end
    if cycle gt 0
      let decided_crossings = decided_crossings + (decided ne previous) + (low_decided ne previous_low)
    end
    let previous = decided
    let previous_low = low_decided
    let cycle = cycle + 1
  end
  let above = v(out) gt half
  let low_above = v(low_out) gt half
  let last = length(time) - 1
  let before = last - 1
  let window = time[1,$&last] gt glitch_from
  let steps = (abs(above[1,$&last] - above[0,$&before]) + abs(low_above[1,$&last] - low_above[0,$&before]))*window
  let crossings = floor(mean(steps)*length(steps) + 0.5)
  let glitch_total = $glitch_total + (crossings - decided_crossings)/2
  let low_wrong_total = $low_wrong_total + low_wrong
  set glitch_total = "$&glitch_total"
  set low_wrong_total = "$&low_wrong_total"
end
let glitches = $glitch_total
let low_tap_wrong_decisions = $low_wrong_total
print low_tap_wrong_decisions glitches

* decisions across long steps
* Strobes 1 ms apart at reltol 1e-3 and a 100 us maximum step, as in an idle arbiter run, with 1 mV of
* input. At ngspice's default chgtol such steps left the StrongARM's split unresolved or wrong.
setplot const
let idle_period = 1e-3
let clock_high = period/2
let switch_time = delay + 1.5*idle_period
let switch_end = switch_time + 1e-6
let idle_stop = delay + 3*idle_period + period
alter @vclock[pulse] = [ $&supply 0 $&delay 2e-9 2e-9 $&clock_high $&idle_period ]
alter @vpattern[pwl] = [ 0 1e-3 $&switch_time 1e-3 $&switch_end -1e-3 ]
alter @vlow_buffer[pwl] = [ 0 0.134 $&idle_stop 0.134 ]
tran 1n $&idle_stop 0 100u
let idle_half = supply/2
let idle_wrong = 0
let strobe = 0
while strobe le 3
  let decided_at = delay + strobe*idle_period + period/2 - 0.1e-6
  let held_at = delay + (strobe + 1)*idle_period - 0.1e-6
  let expected = strobe lt 2
  let out_decided = -1
  let low_decided = -1
  meas tran out_decided find v(out) at=$&decided_at
  meas tran low_decided find v(low_out) at=$&decided_at
  let idle_wrong = idle_wrong + ((out_decided gt idle_half) ne expected) + (low_decided lt idle_half)
  if strobe lt 3
    let out_held = -1
    let low_held = -1
    meas tran out_held find v(out) at=$&held_at
    meas tran low_held find v(low_out) at=$&held_at
    let idle_wrong = idle_wrong + ((out_held gt idle_half) ne expected) + (low_held lt idle_half)
  end
  let strobe = strobe + 1
end
let idle_wrong_decisions = idle_wrong
print idle_wrong_decisions
.endc
.end
