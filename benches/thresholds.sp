* thresholds: comparator trip points referred to 2*V_OC, searched on held levels
.include ../spice/sampler.sp
.include ../spice/ota.sp
.include ../spice/bias.sp
.include ../spice/ladder.sp
.include ../spice/comparator.sp
.param capacitance=22n frequency=200 clock=30.52u edge=2n
.param release=100u peak={release+0.5/frequency} decide={peak+4*clock}
.param evaluate={decide+clock/4}

* trial timing for the search
.csparam release={release}
.csparam frequency={frequency}
.csparam clock={clock}
.csparam decide={decide}
.csparam evaluate={evaluate}
.csparam stop={decide+clock/2-0.5u}

* supplies and reference
Vdd vdd 0 {vdd}
Vreference reference 0 0.6
Rreference reference vref 10k

* harvester
* Cp is driven by its open-circuit voltage rather than by I_p, so the swing from the release
* to the peak is exactly the amplitude that the search sets, whatever the time step.
Vharvest open_circuit 0 SIN(0.2665 0.2665 {frequency} {release} 0 -90)
Cpiezo open_circuit pzp {capacitance}

* sampler phases
Vsample sample_source 0 PWL(0 0 20u 0 {20u+edge} {vdd} {peak} {vdd} {peak+edge} 0)
Rsample sample_source sample_in 1k
Xsample_a sample_b sample_in vdd 0 sg13g2_inv_1
Xsample_b sample sample_b vdd 0 sg13g2_inv_1
Vreset reset_source 0 PWL(0 {vdd} {release} {vdd} {release+edge} 0)
Rreset reset_source reset_in 1k
Xreset_a reset_b reset_in vdd 0 sg13g2_inv_1
Xreset_b mid_rst reset_b vdd 0 sg13g2_inv_1

* one decision 4 clocks after the peak
* The flat corners a clock before and a quarter clock into the strobe only place time points
* where the search reads the settled input and the StrongARM.
Vstrobe strobe_source 0 PWL(0 0 {decide-clock} 0 {decide} 0 {decide+edge} {vdd} {evaluate} {vdd}
+ {decide+clock/2} {vdd} {decide+clock/2+edge} 0)
Rstrobe_lm strobe_source strobe_lm_in 1k
Xstrobe_lm_a strobe_lm_b strobe_lm_in vdd 0 sg13g2_inv_1
Xstrobe_lm_b strobe_lm strobe_lm_b vdd 0 sg13g2_inv_2
Rstrobe_h strobe_source strobe_h_in 1k
Xstrobe_h_a strobe_h_b strobe_h_in vdd 0 sg13g2_inv_1
Xstrobe_h_b strobe_h strobe_h_b vdd 0 sg13g2_inv_2

* sampler, buffer, ladder and comparators as in the IP
Xsampler pzp vh vs sample mid_rst zero vbuf vdd 0 sampler
Xbias vdd nbias pbias vdd 0 bias
Xbuffer vs vbuf vbuf vdd pbias nbias vdd 0 ota
Xladder vref zero tap_low tap_mid tap_high vdd 0 vdd 0 ladder
Xcompare_low vbuf tap_low strobe_lm out_low vdd 0 comparator
Xcompare_mid vbuf tap_mid strobe_lm out_mid vdd 0 comparator
Xcompare_high vbuf tap_high strobe_h out_high vdd 0 comparator
XCload vbuf 0 cap_cmim w=18.2u l=18.2u

* top-level wire loads
XCwire_vs_out vbuf 0 cparasitic c=20f
XCwire_zero zero 0 cparasitic c=5f
XCwire_tap_low tap_low 0 cparasitic c=5f
XCwire_tap_mid tap_mid 0 cparasitic c=5f
XCwire_tap_high tap_high 0 cparasitic c=5f
XCwire_cmp_low out_low 0 cparasitic c=3f
XCwire_cmp_mid out_mid 0 cparasitic c=3f
XCwire_cmp_high out_high 0 cparasitic c=3f
XCwire_sample sample 0 cparasitic c=5f
XCwire_mid_rst mid_rst 0 cparasitic c=5f
XCwire_strobe_lm strobe_lm 0 cparasitic c=5f
XCwire_strobe_h strobe_h 0 cparasitic c=4f
XCwire_nbias nbias 0 cparasitic c=4f
XCwire_pbias pbias 0 cparasitic c=4f

* operating point
* Plain Newton from all-zero voltages diverges here (PSP has no voltage limiting) and meets a
* singular matrix at the buffer's zero node before gmin stepping takes over, so it is skipped.
.options noopiter

* charge tolerance
* At the default 10 fC, above the charge on a StrongARM node, one trial of one of 30 samples at tt
* (seed 27, high threshold, 1.4 mV from the tap) stopped with "Timestep too small" before its strobe, and
* the same deck at 1e-16 runs every trial to its stop.
.options chgtol=1e-16

* output latches cleared at the operating point
* Left alone, the operating point balances each output latch at mid-rail, and the decision
* then starts from a metastable state. In the IP the latch always holds an earlier decision.
.ic v(out_low)=0 v(xcompare_low.out_b)={vdd} v(out_mid)=0 v(xcompare_mid.out_b)={vdd}
+ v(out_high)=0 v(xcompare_high.out_b)={vdd}

.control
set num_threads=1
save v(vdd) v(vbuf) v(tap_low) v(tap_mid) v(tap_high) v(out_low) v(out_mid) v(out_high)
+ v(xcompare_low.op) v(xcompare_low.on)
+ v(xcompare_mid.op) v(xcompare_mid.on) v(xcompare_high.op) v(xcompare_high.on)

* first guess of V_S at the buffer against 2*V_OC, corrected by every trial: the transfer bench's fit at tt
* (slope -0.31%, V_S at zero 99.7 mV on the zero tap)
let gain = 0.2492
let offset = 0.0997

* search
* Each search first tries the level at which V_S meets the tap, then steps outwards,
* doubling the step, until the decision changes. It then halves the bracket until the bracket
* is at most 0.1% of the ideal trip wide. Both ends of the bracket are decisions.
compose ideal values 0.533 0.753 1.065
compose taps values 0.2332 0.2887 0.3664
compose errors values 0 0 0
compose widths values 0 0 0
compose complete values 0 0 0
let faults = 0
let trials = 0
let drift = 0
let index = 0
foreach name low mid high
  let resolution = 0.001*ideal[index]
  let spread = 2*resolution
  let bottom = -1
  let top = -1
  let level = (taps[index] - offset)/gain
  let count = 0
  let searching = 1
  while searching gt 0
    let amplitude = level/2
    alter @vharvest[sin] = [ $&amplitude $&amplitude $&frequency $&release 0 -90 ]
    tran 1n $&stop 0 100u
    set trial = $curplot

    * held input, StrongARM and output latch
    let half = v(vdd)[0]/2
    let last = length(time) - 1
    let settled = floor(mean(time lt decide - clock/2)*length(time) + 0.5) - 1
    let strobed = floor(mean(time lt decide + 1e-10)*length(time) + 0.5) - 1
    let evaluated = floor(mean(time lt evaluate + clock/8)*length(time) + 0.5) - 1
    let held = v(vbuf)[strobed]
    let moved = abs(held - v(vbuf)[settled])
    let tap = v(tap_$name)[strobed]
    let split = v(xcompare_{$name}.on)[evaluated] gt v(xcompare_{$name}.op)[evaluated]
    let latched = v(out_$name)[last] gt half
    let reached = time[last] gt stop - 1e-7
    let fault = (latched ne split) + (reached eq 0)
    echo "trial $name 2*V_OC $&level V_S $&held tap $&tap StrongARM $&split latch $&latched"
    set held = "$&held"
    set moved = "$&moved"
    set tap = "$&tap"
    set latched = "$&latched"
    set fault = "$&fault"
    setplot const
    destroy $trial

    let faults = faults + ($fault gt 0)
    let trials = trials + 1
    let count = count + 1
    if $moved gt drift
      let drift = $moved
    end
    let offset = $held - gain*level
    let taps[index] = $tap
    let center = (taps[index] - offset)/gain
    if $latched gt 0
      let top = level
    else
      let bottom = level
    end

    * next level
    if (bottom gt 0) and (top gt 0)
      if top - bottom le 1.001*resolution
        let searching = 0
        let complete[index] = 1
      else
        let level = (bottom + top)/2
      end
    else
      if top gt 0
        let level = top - spread
        if center lt level
          let level = center
        else
          let spread = 2*spread
        end
      else
        let level = bottom + spread
        if center gt level
          let level = center
        else
          let spread = 2*spread
        end
      end
    end
    if count ge 16
      let searching = 0
    end
  end
  let errors[index] = 100*((bottom + top)/2/ideal[index] - 1)
  let widths[index] = 100*(top - bottom)/ideal[index]
  let index = index + 1
end

* A figure is printed only from a complete search in which every output latch agreed with its
* StrongARM and every trial reached its stop.
let decision_faults = faults
let settle_uv = 1e6*drift
let resolution_pct = vecmax(widths)
print trials decision_faults settle_uv resolution_pct
if faults eq 0
  if complete[0] gt 0
    let low_error_pct = errors[0]
    print low_error_pct
  end
  if complete[1] gt 0
    let mid_error_pct = errors[1]
    print mid_error_pct
  end
  if complete[2] gt 0
    let high_error_pct = errors[2]
    print high_error_pct
  end
end
.endc
.end
