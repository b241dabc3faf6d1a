# Bukvos datasheet

Bukvos samples 2·V_OC of a full-bridge-rectified piezoelectric harvester and picks the step-up ratio of the chip's
switched-capacitor converter. A decision takes at most two excitation periods at 200 Hz and draws on the core rail
only. This first cut is simulated as schematics with estimated wire loads. Nothing is drawn yet, so no figure here
comes from an extracted layout, and none comes from the model, which is not built yet.

## Operation

On a rising `start` the sequencer enables the bias, buffer and ladder and waits for the negative half-period of
the harvester current. It then raises `rect_off`, so the rectifier stops flipping Cp, and grounds both electrodes:
pzp through a 200 um switch with a fast gate, pzn through a 30 um switch with a slow one. Cp's discharge current
therefore returns through a switch that is already fully on, and pzp stayed within 38 mV of ground at tt, 29 mV at
slow and 50 mV at fast while pzn fell from the rectified level (arbiter runs in the CI of this commit, schematic). Five clocks in, vs is reset, and at clock 6 the sampling switch closes on the grounded
pzp, so the hold node vh is reset too.

At the upward zero crossing the raw `ip_pos` releases pzp and vs together, while vh is still at 0 V, and pzp swings
freely from 0 V to 2·V_OC over half a period. The bootstrapped switch tracks it with a constant gate drive of about
0.97·vdd and opens at the downward crossing, which is the peak. The divider holds V_S = 2·V_OC / 4, the buffer copies
it to `vs_out`, and after four clocks of settling one strobe of the three comparators gives the code. `valid` rises
with the code, the rectifier runs again, and `vs_out` stays driven for 32 more clocks.

If 2·V_OC passes 1.42 V during tracking, comparator 3 (on the overrange tap) trips, the switch opens within three
clocks, and the code is 3 with `over` set. A RESET whose exit comes less than 13 clocks after entry is abandoned,
and both electrodes stay grounded until the next negative half-period.

## Ports

| port | direction | range | meaning |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | core rail, the only supply |
| vss | ground | 0 V | |
| pzp, pzn | analog | -0.1 to 3.2 V | harvester electrodes, also wired to the rectifier |
| vref | analog in | 0.600 V | reference from the chip, 10 kOhm source in benches |
| vs_out | analog out | 0.05 to 0.36 V | buffered V_S, load up to 0.5 pF, held 32 clocks after valid |
| clk | in | 32.768 kHz | always running |
| rst_n | in | | asynchronous reset; vcr, valid and over go to 0 |
| en | in | | low switches the sequencer's supply off; vcr, valid and over are retained |
| start | in | | a rising edge requests one decision, also during the 32 clocks after valid |
| ip_pos | in | | high while I_p > 0, from the rectifier's zero-current detector |
| rect_off | out | | high while the rectifier must stay open and make no flip |
| vcr[1:0] | out | | 0, 1, 2, 3 for ratios 3, 2, 3/2, 1 |
| valid | out | | high once a code is latched, until the next start |
| over | out | | 2·V_OC passed 1.42 V during the last decision |

| 2·V_OC | comparators high, mid, low | vcr | ratio |
|---|---|---|---|
| below 0.533 V | 000 | 0 | 3 |
| 0.533 to 0.753 V | 001 | 1 | 2 |
| 0.753 to 1.065 V | 011 | 2 | 3/2 |
| above 1.065 V | 111 | 3 | 1 |

The thresholds are the geometric means of the ideal points 0.435, 0.652, 0.870 and 1.304 V for a 3.0 V storage rail.

## Characteristics

Every figure below is from a schematic simulation in ngspice with the kit's models, with estimated wire loads and
no extraction. "CI" means the `signoff run signoff/bukvos.toml` of this commit, whose rows are listed in the README.
A bench named alone means `signoff sim signoff/bukvos.toml BENCH --corner C`, run once at each corner while
designing. The buffer, bias and ladder runs predate the comparator's output latch change, which leaves its inputs
as they were. Corners: tt (1.20 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs), fast (ff, 1.32 V,
70 C, passives bcs).

| parameter | tt | slow | fast | limit | source |
|---|---|---|---|---|---|
| slope of V_S against 2·V_OC, error from 1/4 | -0.45% | -0.45% | -0.52% | ±1.5% | transfer, 9 levels from 0.26 to 1.30 V |
| largest deviation from the best-fit line | 0.003% FS | 0.001% FS | 0.031% FS | 0.5% FS | transfer |
| offset of held V_S (buffer dead zone, see design notes) | -3.0 mV | -1.9 mV | -6.6 mV | | transfer |
| hold droop over 1 ms, referred to 2·V_OC, pzp at -0.1 V | | | 1.96 mV | 20 mV | droop |
| buffer phase margin, 3 comparators and 0.5 pF | 73.7° | 81.4° | 63.9° | 45° | ota |
| buffer supply current | 85 nA | 61 nA | 137 nA | 250 nA budget | ota |
| buffer error at 0.1 / 0.36 V | 0.07 / 0.02 mV | 0.14 / 0.10 mV | -0.05 / -0.15 mV | 1 mV | ota |
| buffer settling to 0.1%, 0.1 to 0.36 V step | 35 us | 47 us | 33 us | 122 us (4 clocks) | ota |
| bias current | 35.5 nA | 25.1 nA | 58.9 nA | 50 nA budget | bias |
| bias start-up from supply ramp or enable | 5.6 us | 8.7 us | 3.2 us | 500 us | bias |
| bias off current | 0.07 nA | 0.03 nA | 0.37 nA | 1 nA | bias |
| comparator decision at 1 mV overdrive | 0.12 us | 0.18 us | 0.13 us | 2 us at slow | comparator |
| comparator kickback on a tap one clock later | 0.032 mV | 0.034 mV | 0.015 mV | 0.5 mV | comparator |
| comparator supply at 32 kHz clocking | 13.5 nA | 10.1 nA | 29.4 nA | | comparator |
| comparator wrong-level output glitches | 0 | 0 | 0 | 0 | comparator |
| ladder taps (12, 17, 24, 32 units) | 0.13315, 0.18861, 0.26626, 0.35499 V | | | 0.1333, 0.1889, 0.2667, 0.3556 V | ladder |
| ladder current from vref | 97.8 nA | 73.6 nA | 143.9 nA | 100 nA budget | ladder |
| logic_power current with en low | 0.065 nA | 0.0076 nA | 0.72 nA | 15 nA budget | logic_power |
| vdd_logic ramp after en rises | 22 ns | 45 ns | 13 ns | | logic_power |

Offset sigma of the comparator was 0.68 mV over 10 mismatch samples at tt (`signoff sim signoff/bukvos.toml
comparator --corner tt --samples 10`, before the output latch change, with the same input pair), and of the buffer
0.66 mV over 100 seeds at tt in a deck outside the project. Neither has a row of its own.

Thresholds, referred to 2·V_OC (thresholds bench in the CI of commit d44dfdf, schematic, search on held levels to
0.1%):

| threshold | ideal | nominal tt | nominal slow | nominal fast | tt, mean ± 3 sigma of 30 samples | limit |
|---|---|---|---|---|---|---|
| low | 0.533 V | +2.64% | +1.75% | +5.53% | -0.04 to 5.41% | ±8% |
| mid | 0.753 V | +2.21% | +1.65% | +4.27% | 0.56 to 3.81% | ±8% |
| high | 1.065 V | +1.57% | +1.10% | +2.94% | 0.39 to 2.81% | ±8% |

Every nominal error is positive: at the nominal trip points V_S sits 3.6 to 4.2 mV below 2·V_OC/4 at tt, 2.3 to
3.0 mV at slow and 7.5 to 8.1 mV at fast, from the buffer's dead zone near 0 V, the slope and the tap drop (read
from the same runs' trial lines; design notes). Over the 30 samples at tt the held V_S offset has a sigma of 0.82 mV
and each comparator trips 0.66 to 0.94 mV (sigma) from its tap, which together predict 0.94, 0.56 and 0.47%
against the 0.91, 0.54 and 0.40% measured. The buffer's input gate current prints as 1e-7 pA, because the
kit's hv MOS model has no gate tunnelling. The whole-decision figures at each amplitude and corner are in the
README's table.

## Blocks

| block | file | first cut |
|---|---|---|
| sampler | spice/sampler.sp | hv NMOS switch 0.4/2 um, boost cap of one 500 fF unit, C_H 4, C_A 1, C_B 3 units with 4 dummies, vs reset by a T switch whose middle node follows vs_out |
| port_switch | spice/port_switch.sp | hv NMOS 200 um (pzp) and 30 um (pzn), kit buffers on vdd, gates through 10 kOhm and 300 kOhm |
| ota | spice/ota.sp | two-stage Miller, hv PMOS pair (90/3 um) on its own n-well tied to the tail, thin-oxide cascodes following the input |
| bias | spice/bias.sp | weak-inversion beta multiplier with an rhigh resistor, start-up capacitor, hv foot switch |
| ladder | spice/ladder.sp | 54 rhigh units of 2 by 160 um, 2 pF on each tap, transmission-gate mux for comparator 3 |
| comparator | spice/comparator.sp | PMOS-input StrongARM behind 200 fF sampled inputs, NAND output latch, hv gates |
| logic_power | spice/logic_power.sp | hv PMOS header, hv clamps on every sequencer output, hv retention latches cleared by rst_n only |
| sequencer | rtl/sequencer.sv | about 200 kit cells after synthesis, on vdd_logic |

## Changes from the 6 V design

The design this block serves is described in "A Piezoelectric Energy-Harvesting Interface Using Split-Phase
Flipping-Capacitor Rectifier and Capacitor Reuse Multiple-VCR SC DC-DC Achieving 9.3x Energy-Extraction
Improvement" (ISSCC, paper 27.3), whose MPPT arbiter resets Cp, samples the full-bridge 2·V_OC with a peak detector,
divides it capacitively and compares it against a reference with a 3-level ADC, on 1.8, 3.3 and 6 V devices.

- SG13G2 has no 6 V device, so 2·V_OC is capped at 1.30 V, which keeps the flipped port near 3.06 V, and every device
  on the electrodes is sg13_hv (3.3 V). All gates are driven from the core rail. Nothing uses the storage rail, so no
  level shifter can wake up in an unknown state.
- The peak detector and resistive divider are replaced by a bootstrapped sampling switch onto a capacitive divider.
  There is no diode drop at weak vibration and no DC path that leaks when hot. The switch opens at the current's zero
  crossing, which is the voltage peak, rather than holding the highest value through a diode.
- Cp is reset by grounding both electrodes with two hv switches, so a flipped Cp discharges through ground and neither
  electrode goes far below ground.
- The ratios are named as step-up ratios 3, 2, 3/2 and 1 of the storage rail over the port, and the thresholds
  assume the measured 2.2 to 2.35 ratio of the flipped rectifier's best voltage to 2·V_OC, at 2.3.
- The whole decision is bounded at two excitation periods, against the published arbiter's use of one extra cycle
  to settle V_S.

## Known limits of this cut

What is not built or not met stands in signoff/pending, which CI prints. In short: the drawn and extracted sampler
core, the real-number model, the logic bench and flow, the planted faults, an in-IP zero-current detector that works
while the rectifier is open, and the power figures, because the power run with the synthesised sequencer on
transistors stops, a fault still to mend.
