* bootstrap: boosted switch Vgs over vdd at the start in RESET, at the peak and after restarts with pzp high
.include ../spice/ota.sp
.include ../spice/bias.sp
.include ../spice/ladder.sp
.include ../spice/comparator.sp
.param amplitude=1.30 frequency=200 capacitance=22n
.param close=100u crossing=2.4m peak={crossing+0.5/frequency}
.param restart_clock={peak+30.5u} reopen={restart_clock+40u} restart_short={reopen+100n}
.param settle=20u

* supplies
Vdd vdd 0 {vdd}

* reference ladder, which also sets the vs reset level
Vreference reference 0 0.6
Rreference reference vref 10k
Xladder vref zero tap_low tap_mid tap_high vdd 0 vdd 0 ladder

* ladder start
* The operating point of the 54 rhigh units is near-singular. Without a guess, gmin and source stepping
* can fail in a mismatch sample, and the transient operating point that ngspice falls back on leaves
* pzp and vh, which only leakage ties to anything, in a state that then drains the boost over the ms.
.nodeset v(xladder.foot)=0 v(xladder.n1)=0.0111 v(xladder.n2)=0.0222 v(xladder.n3)=0.0333 v(xladder.n4)=0.0444
+ v(xladder.n5)=0.0556 v(xladder.n6)=0.0667 v(xladder.n7)=0.0778 v(xladder.n8)=0.0889 v(zero)=0.1000
+ v(xladder.n10)=0.1111 v(xladder.n11)=0.1222 v(xladder.n12)=0.1333 v(xladder.n13)=0.1444
+ v(xladder.n14)=0.1556 v(xladder.n15)=0.1667 v(xladder.n16)=0.1778 v(xladder.n17)=0.1889
+ v(xladder.n18)=0.2000 v(xladder.n19)=0.2111 v(xladder.n20)=0.2222 v(tap_low)=0.2333 v(xladder.n22)=0.2444
+ v(xladder.n23)=0.2556 v(xladder.n24)=0.2667 v(xladder.n25)=0.2778 v(tap_mid)=0.2889 v(xladder.n27)=0.3000
+ v(xladder.n28)=0.3111 v(xladder.n29)=0.3222 v(xladder.n30)=0.3333 v(xladder.n31)=0.3444
+ v(xladder.n32)=0.3556 v(xladder.tap_high)=0.3667 v(tap_high)=0.3667 v(xladder.n34)=0.3778 v(xladder.n35)=0.3889 v(xladder.n36)=0.4000
+ v(xladder.n37)=0.4111 v(xladder.n38)=0.4222 v(xladder.n39)=0.4333 v(xladder.n40)=0.4444
+ v(xladder.tap_over)=0.4556 v(xladder.n42)=0.4667 v(xladder.n43)=0.4778 v(xladder.n44)=0.4889
+ v(xladder.n45)=0.5000 v(xladder.n46)=0.5111 v(xladder.n47)=0.5222 v(xladder.n48)=0.5333
+ v(xladder.n49)=0.5444 v(xladder.n50)=0.5556 v(xladder.n51)=0.5667 v(xladder.n52)=0.5778
+ v(xladder.n53)=0.5889 v(vref)=0.6

* harvester released at an upward zero crossing, pzn grounded
* The current stops at the peak, where it is zero anyway, so pzp stays at 2*V_OC for the restarts.
Bpiezo 0 pzp I=(time > crossing && time < peak) ?
+ amplitude*3.14159265*frequency*capacitance*sin(6.28318531*frequency*(time-crossing)) : 0
Cpiezo pzp 0 {capacitance}

* phases from sources with 10 ns edges through 1 kOhm
* The switch closes 2.3 ms before the release with pzp grounded, as in RESET, and opens at the peak.
* It then closes again with pzp at 2*V_OC after one clock and after 100 ns of hold. A turn-off that
* leaves Mtop_gate on drains top, which the restart after 100 ns shows.
* Kit inverters between source and sampler, as in the transfer bench, stopped ngspice on their edges in
* 3 of 30 mismatch samples at ss, 1.08 V, 70 C ("Timestep too small"), so the sources drive the ports.
Vsample sample_source 0 PWL(0 0 {close} 0 {close+10n} {vdd} {peak} {vdd} {peak+10n} 0
+ {restart_clock} 0 {restart_clock+10n} {vdd} {reopen} {vdd} {reopen+10n} 0
+ {restart_short} 0 {restart_short+10n} {vdd})
Rsample sample_source sample 1k
Vreset reset_source 0 PWL(0 {vdd} {crossing} {vdd} {crossing+10n} 0)
Rreset reset_source mid_rst 1k

* sampler margin copy, loaded by the buffer and its comparators
Xsampler pzp vh vs sample mid_rst zero vbuf vdd 0 sampler_margin
Xbias vdd nbias pbias vdd 0 bias
Xbuffer vs vbuf vbuf vdd pbias nbias vdd 0 ota
Xcompare_low vbuf tap_low 0 out_low vdd 0 comparator
Xcompare_mid vbuf tap_mid 0 out_mid vdd 0 comparator
Xcompare_high vbuf tap_high 0 out_high vdd 0 comparator
XCload vbuf 0 cap_cmim w=18.2u l=18.2u

.csparam stop={restart_short+settle+10u}
.csparam time_peak={peak-1u}
.csparam time_clock={restart_clock+settle}
.csparam time_short={restart_short+settle}
.csparam supply={vdd}

.control
set num_threads=1
save v(pzp) v(sample) v(xsampler.gate) v(xsampler.top) v(xsampler.bottom) v(xsampler.pgate)
set worst = 10
foreach level 0.26 1.30
  alterparam amplitude=$level
  reset
  tran 1u $&stop 0 10u
  let drive = v(xsampler.gate) - v(pzp)
  let gate_top = -1
  let drive_peak = -1
  let drive_clock = -1
  let drive_short = -1
  meas tran drive_peak find drive at=$&time_peak
  meas tran drive_clock find drive at=$&time_clock
  meas tran drive_short find drive at=$&time_short
  meas tran gate_top max v(xsampler.gate)
  let ratio_peak = drive_peak / supply
  let ratio_clock = drive_clock / supply
  let ratio_short = drive_short / supply
  echo "level $level: Vgs/vdd $&ratio_peak at the peak, $&ratio_clock after the one-clock restart, $&ratio_short after the 100 ns restart; gate at most $&gate_top V"
  let lowest = min(ratio_peak, min(ratio_clock, ratio_short))
  if lowest lt $worst
    set worst = "$&lowest"
  end
end

* worst boosted Vgs over vdd, at both peaks and after every restart
let vgs_ratio = $worst
print vgs_ratio
.endc
.end
