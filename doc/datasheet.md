# Bukvos datasheet

Bukvos samples 2·V_OC of a full-bridge-rectified piezoelectric harvester and picks the step-up ratio of the chip's
switched-capacitor converter. A decision takes at most two excitation periods at 200 Hz and draws on the core rail
only. The sampler core is drawn (doc/sampler_layout.png) and simulated as its extracted netlist. Every other block
is simulated as a schematic with estimated wire loads. Only the section on the model gives figures from the model.

## Operation

On a rising `start` the sequencer enables the bias, buffer and ladder and waits for the negative half-period of
the harvester current. It then raises `rect_off`, so the rectifier stops flipping Cp, and grounds both electrodes:
pzp through a 200 um switch with a fast gate, pzn through a 30 um switch with a slow one. Cp's discharge current
therefore returns through a switch that is already fully on, and pzp stayed within 38 mV of ground at tt, 29 mV at
slow and 50 mV at fast while pzn fell from the rectified level (arbiter runs in CI). Five clocks in, vs is reset to
the ladder's zero tap (V_REF/6, 0.1 V), and at clock 6 the sampling switch closes on the grounded pzp, so the hold
node vh is reset too.

At the upward zero crossing the raw `ip_pos` releases pzp and vs together, while vh is still at 0 V, and pzp swings
freely from 0 V to 2·V_OC over half a period. The bootstrapped switch tracks it with a gate drive of about 0.93·vdd
and opens at the downward crossing, which is the peak. The divider holds V_S = V_REF/6 + 2·V_OC/4, the buffer copies
it to `vs_out`, and after four clocks of settling one strobe of the three comparators gives the code. The reset
level keeps the buffer inside its input range from the first moment of tracking, and the threshold taps sit on the
same ladder, 9 units up, so V_REF/6 cancels in the decision. An ADC that reads `vs_out` must subtract V_REF/6. `valid` rises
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
| vs_out | analog out | 0.10 to 0.43 V | buffered V_S = V_REF/6 + 2·V_OC/4, load up to 0.5 pF, held 32 clocks after valid |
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

Figures come from ngspice with the kit's models. The sampler is its extracted layout (Magic, capacitance only) in
every bench that holds it, and every other block is a schematic with estimated wire loads. "CI" means the
`signoff run signoff/bukvos.toml` in the `.ci/run` of commit 9b494ab on a clean clone, whose rows the README lists.
A bench named alone means `signoff sim signoff/bukvos.toml BENCH --corner C`, run once at each corner while
designing. Corners: tt (1.20 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs), fast (ff, 1.32 V, 70 C, passives bcs).

| parameter | tt | slow | fast | limit | source |
|---|---|---|---|---|---|
| slope of V_S against 2·V_OC, error from 1/4 | -0.311% | -0.304% | -0.348% | ±1.5% | transfer in CI, extracted, 9 levels from 0.26 to 1.30 V |
| largest deviation from the best-fit line | 0.0002% FS | 0.004% FS | 0.0008% FS | 0.5% FS | transfer in CI, extracted |
| held V_S at 2·V_OC = 0, from the fit | 99.70 mV | 99.83 mV | 99.72 mV | zero tap, V_REF/6 | transfer in CI, extracted |
| boost voltage 1 us before the peak, lowest over the levels | 1.162 V | 1.048 V | 1.272 V | | transfer in CI, extracted, switch closed 2.3 ms before the release |
| hold droop over 1 ms, referred to 2·V_OC, pzp at -0.1 V | | | 1.59 mV | 20 mV | droop in CI, extracted |
| boosted Vgs over vdd, worst of starts at 0.26 and 1.30 V and restarts at 1.30 V after one clock and 100 ns | 0.926 | 0.923 | 0.922 | 0.9 | bootstrap in CI, margin copy of the extraction |
| the same, 30 mismatch samples | | 0.922 to 0.924 | | 0.9 | bootstrap in CI, margin copy of the extraction |
| boosted gate at 2·V_OC = 1.30 V, whole decision | 2.478 V | 2.362 V | 2.588 V | 2.62 V | arbiter in CI, extracted |
| active current but the sequencer's cells, one decision at 0.870 V | 223.6 nA | | | 850 nA | power_active in CI, extracted sampler |
| active current of the sequencer's cells, one decision at 0.870 V | 123.2 nA | | | 150 nA | sequencer_power in CI, kit typical Liberty and the clock input cell on transistors |
| powered-down current, worst retained state | 0.65 nA | | 7.92 nA | 50 nA at fast | power in CI |
| buffer phase margin, 3 comparators and 0.5 pF | 73.0° | 80.8° | 63.1° | 45° | ota in CI |
| buffer supply current | 85 nA | 61 nA | 137 nA | 250 nA budget | ota in CI |
| buffer error at 0.1 / 0.425 V | 0.07 / 0.01 mV | 0.14 / 0.10 mV | -0.05 / -0.16 mV | 1 mV | ota in CI |
| buffer settling to 0.1%, 0.1 to 0.425 V step | 38 us | 50 us | 35 us | 122 us (4 clocks) | ota in CI |
| bias current | 35.5 nA | 25.1 nA | 58.9 nA | 50 nA budget | bias in CI |
| bias start-up from supply ramp or enable | 5.6 us | 8.7 us | 3.2 us | 500 us | bias in CI |
| bias off current | 0.07 nA | 0.03 nA | 0.37 nA | 1 nA | bias in CI |
| port switch: pzn from the 3.2 V clamp to 0.1 V | 1.56 clocks | 3.31 clocks | 1.00 clocks | 4 clocks | port_switch in CI |
| port switch: lowest electrode voltage | -38 mV | -29 mV | -50 mV | -0.1 V | port_switch in CI |
| comparator decision at 1 mV overdrive | 0.080 us | 0.131 us | 0.070 us | 2 us at slow | comparator |
| comparator kickback on a tap one clock later | 0.032 mV | 0.034 mV | 0.015 mV | 0.5 mV | comparator |
| comparator supply at 32 kHz clocking | 12.2 nA | 8.8 nA | 28.0 nA | | comparator |
| comparator wrong decisions, glitches, idle wrong decisions | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0 | comparator |
| ladder taps (9, 21, 26, 33, 41 units) at tt | 0.09986, 0.23297, 0.28843, 0.36608, 0.45482 V | | | 0.1000, 0.2333, 0.2889, 0.3667, 0.4556 V | ladder, before the hv foot switch, which moved every tap by at most 0.08 mV |
| ladder current from vref | 97.8 nA | 73.6 nA | 143.9 nA | 100 nA budget | ladder |
| logic_power current with en low | 0.065 nA | 0.0076 nA | 0.72 nA | 15 nA budget | logic_power |

Offset sigma of the comparator was 0.68 mV over 10 mismatch samples at tt (`signoff sim signoff/bukvos.toml
comparator --corner tt --samples 10`, before the output latch change, with the same input pair), and of the buffer
0.66 mV over 100 seeds at tt in a deck outside the project. Neither has a row of its own.

## Accuracy budget

V_S is the hold node's voltage divided by C_A/(C_A + C_B) = 1/4, plus the zero tap. The extraction of the drawn core
(Magic, capacitance only) puts 20.2 fF from vs to vss and 5.9 fF from vs to vh. The first adds to C_B and the second
to C_A, so with 500 fF units the divider is (500 + 5.9)/(2000 + 5.9 + 20.2) = 0.24969 of vh. The table gives each
term's share of the slope error at tt, against the plan's budget.

| term | plan | drawn core | slope error |
|---|---|---|---|
| vs to vss, 20.2 fF | 10 fF in all | extracted | -1.00% |
| vs to vh, 5.9 fF | | extracted | +0.88% |
| both parasitics together | -0.5% | extracted | -0.12% |
| array mismatch | 0.1% | not simulated, common-centroid array | |
| charge injection, switch-off step and buffer input, by difference | 0.2% | transfer in CI, tt | -0.19% |
| harvester loading by about 2.4 pF on vh | 0.01% | | |
| total | within ±1.5% | transfer in CI, tt, extracted | -0.311% |

The lateral coupling to vh nearly cancels the plate edges' load on vss, so the drawn core's slope error is smaller
than the schematic's with its 10 fF estimate on vs (-0.447% at tt, design notes, layout).

## Threshold budget

Thresholds are referred to 2·V_OC (sampler extracted, search on held levels to 0.1%). Every column comes from the
CI of commit 9b494ab, whose thresholds bench runs at chgtol 1e-16; the sigma is read from the 30 run logs.

| threshold | ideal | nominal tt | nominal slow | nominal fast | tt, mean ± 3 sigma of 30 samples | sigma | limit |
|---|---|---|---|---|---|---|---|
| low | 0.533 V | +0.36% | +0.27% | +0.46% | -2.30 to 2.87% | 0.86% | ±8% |
| mid | 0.753 V | +0.54% | +0.52% | +0.64% | -1.05 to 2.14% | 0.53% | ±8% |
| high | 1.065 V | +0.32% | +0.33% | +0.30% | -0.73 to 1.47% | 0.37% | ±8% |

The systematic error at every corner is under +0.7%, against about +5.5% at fast before vs was reset to the zero
tap. It comes mostly from the slope, -0.30 to -0.35% on the extracted core, which makes V_S read low and every trip
point high by that much, and from the tap rounding and the held V_S's small offset below the zero tap (0.2 to 0.3 mV
on the transfer bench). Mismatch sets the spread: 3 sigma is 2.6% of 2·V_OC at the low threshold, where 1% is
1.33 mV at V_S, so the sigma there is about 1.1 mV at V_S. The buffer's offset (0.66 mV sigma in a deck outside the
project) and a comparator's (0.68 mV, 10 samples, before the output latch change), with the ladder's 0.11 mV, predict
0.95 mV, and a sigma taken from 30 samples is itself uncertain by about 13%. The earlier CI of a856602, whose
mismatch draws fell on the devices in another order, gave 0.66% at the low threshold. The worst mean ± 3 sigma,
2.87% at the low threshold, leaves 5.1% of the 8%.

## Current budget

Active, one decision at 0.870 V at tt (CI of 9b494ab):

| part | current | limit | source |
|---|---|---|---|
| every device but the sequencer's cells, from vdd | 127.0 nA | | power_active in CI, extracted sampler |
| the ladder, from V_REF | 96.6 nA | | power_active in CI |
| the sequencer's cells | 123.2 nA | | sequencer_power in CI |
| total | 346.8 nA | 1000 nA | |

Of the sequencer's 123.2 nA, 34.7 nA is leakage and 8.6 nA is the clock input cell. The bench's 20 ns clock edge
(a 12 ns slew from 20% to 80%) lies beyond the kit Liberty's largest input slew of 2.5 ns, so that cell's current
comes from a transistor run of the cell with the clock net's 0.153 pF on its output, against 8.1 nA that OpenSTA
extrapolates. About 42 nA is the flops' unconditioned clock power that OpenSTA adds on top of the
state-dependent groups, so the cells' own figure is nearer 81 nA. The blocks on their own, for reference:

| block | tt | fast | source |
|---|---|---|---|
| buffer | 85 nA | 137 nA | ota in CI |
| ladder (from vref) | 98 nA | 144 nA | ladder |
| bias | 35.5 nA | 58.9 nA | bias in CI |
| comparators, three at 32 kHz | 37 nA | 84 nA | comparator, three times one |

The ladder draws 144 nA at fast against the 100 nA planned, because rhigh is 25% low at bcs and falls further at
70 C.

Powered down (en low throughout, the sequencer's synthesised cells unpowered, the retention latches at code 3 with
over and valid and every comparator output high), fast, 70 C, CI of 9b494ab:

| block | current |
|---|---|
| comparators, outputs high into the unpowered sequencer | 3.02 nA |
| V_REF, mostly into the sampler's thin-oxide reset switch on the zero tap | 2.44 nA |
| logic_power | 0.95 nA |
| sampler | 0.83 nA |
| bias | 0.33 nA |
| buffer | 0.20 nA |
| port switch | 0.14 nA |
| total | 7.92 nA, against 50 nA and the plan's 25 nA |

Before the port switches' drivers, the ladder's foot switch and the sampler's phase inverters moved to hv devices,
the same run drew 40.8 nA, 30.0 nA of it in the port switch's kit buffers (design notes, logic supply and
sequencer).

## Model

The real-number model (model/README.md) takes every analog parameter from block runs at the corner and runs the
RTL sequencer unchanged. The model bench holds its vs_out against a transistor run of the sampler, buffer and load
(`signoff sim signoff/bukvos.toml model --corner C`, commit 15a186b, sampler extracted).

| parameter | tt | slow | fast | limit | source |
|---|---|---|---|---|---|
| model against transistors, largest error of vs_out at 0.4 to 1.2 V | 0.0103% | 0.0150% | 0.0169% | 1% | model bench |
| slope of the model's held V_S from 1/4, 0.26 to 1.30 V | -0.299% | -0.280% | -0.355% | ±1.5% | model bench, model |
| energy per decision, share of two periods' harvest at 0.26 / 1.30 V | 102.1 / 80.4% | | | | `make energy`, model at tt |
| longest decision over 3000 random start phases | 1.634 periods | | | 2 periods | `make model-phases`, model at tt |

The energy share splits into Cp's charge dumped at RESET (28.8%), the harvest missed while the rectifier is open
(50.7%) and the IP's own supply (22.7% at 0.26 V, 0.9% at 1.30 V). doc/model_records.md gives the definitions and
the rest of the records.

## Blocks

| block | file | first cut |
|---|---|---|
| sampler | spice/sampler.sp, layout/sampler.tcl | hv NMOS switch 0.4/2 um, boost capacitor of three 500 fF units whose top-gate device is held off by an inverter on a delayed sample (no race at the start), C_H 4, C_A 1, C_B 3 units common-centroid in a 5 by 6 array with 19 dummies, vs reset to the zero tap by a T switch whose middle node follows vs_out, phase inverters on hv devices; drawn, 24,438 um² |
| port_switch | spice/port_switch.sp | hv NMOS 200 um (pzp) and 30 um (pzn), driven by hv inverter pairs on vdd through 10 kOhm and 300 kOhm |
| ota | spice/ota.sp | two-stage Miller, hv PMOS pair (90/3 um) on its own n-well tied to the tail, thin-oxide cascodes following the input |
| bias | spice/bias.sp | weak-inversion beta multiplier with an rhigh resistor, start-up capacitor, hv foot switch |
| ladder | spice/ladder.sp | 54 rhigh units of 2 by 160 um, zero tap 9, threshold taps 21, 26, 33, overrange tap 41, 2 pF on each tap, hv foot switch, transmission-gate mux for comparator 3 |
| comparator | spice/comparator.sp | PMOS-input StrongARM behind 200 fF sampled inputs, NAND output latch set through hv inverters |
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

What is not built or not met stands in signoff/pending, which CI prints. In short: the logic bench and
flow, a planted logic fault, an in-IP zero-current detector that works while the rectifier is open, a
figure for the locked active-current row from one transistor run (the kit's flip-flop stops ngspice 45, so two
project rows stand in), and a whole CI within 30 minutes.
