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

* device and its load
Xdut inp inn clk out vdd 0 comparator
XI_load out_load out vdd_bench 0 sg13g2_inv_1

.control
set num_threads=1
save v(vdd) v(clk) v(out) v(inn) v(xdut.op) v(xdut.on) i(v1)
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
.endc
.end
