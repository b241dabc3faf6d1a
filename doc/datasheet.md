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

### Sequence

The state machine moves on the synchronised `ip_pos` once it has held a new level for 3 clocks, so each state
change below comes 4 to 5 clocks after the crossing that causes it. The sampling instants do not wait for the clock:
`rst_p`, `mid_rst` and `sample` are gated by the raw `ip_pos`.

| state | entered | drives | leaves |
|---|---|---|---|
| IDLE | reset, or 32 clocks after the code | everything off | `start` rises |
| ARM | `start` | bias, buffer, ladder | `ip_pos` low |
| RESET | negative half-period | `rect_off`, both electrodes grounded from clock 0, vs reset from clock 5, switch closed from clock 6 | `ip_pos` high, back to ARM if that came within 13 clocks |
| TRACK | positive half-period | pzp and vs released at the crossing, switch open at the next one; comparator 3 on the overrange tap | `ip_pos` low, or an overrange |
| SETTLE | hold | comparator 3 back on its 1.065 V tap | 4 clocks |
| DECIDE | | one strobe of the three comparators | next clock latches vcr, valid and over, drops `rect_off` |
| SHOW | code latched | bias and buffer on, `vs_out` driven | 32 clocks, or `start` |

One decision started just after an upward crossing, at 0.870 V of 2·V_OC (time in harvester periods of 5 ms, not to
scale within a state):

```
time (periods)  0        0.5                 1.0                 1.5   1.55
I_p             /‾‾‾‾‾‾‾‾\___________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________
start           _/‾\_________________________________________________________
state           I|ARM     |RESET              |TRACK              |S|D|SHOW..
rect_off        __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______
rst_p           __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________________________________
gnd_n           __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______
mid_rst         ___________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________________________________
sample          ____________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________
pzp             ______________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________
vs_out          0.1 V ........................ rises to V_REF/6 + 2·V_OC/4 ......
valid           _____________________________________________________/‾‾‾‾‾‾‾
```

pzp and vs are released together at the upward crossing, while the closed switch still holds vh at 0 V, and the
switch opens exactly at the downward crossing, the peak of pzp. `valid` rises 1.553 periods after `start` in this
case (arbiter in CI at 0.870 V), the slowest start; a start in the negative half-period saves up to half a period.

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

Figures come from ngspice with the kit's models, from the model, or from OpenSTA on the routed sequencer. The sampler
is its extracted layout (Magic, capacitance only) in every bench that holds it, and every other block is a schematic
with estimated wire loads. "CI" means the `signoff run signoff/bukvos.toml` in the `.ci/run` of commit 37a021a on a
clean clone. A bench named alone means `signoff sim signoff/bukvos.toml BENCH --corner C`, run once at each corner
while designing. Corners: tt (1.20 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs), fast (ff, 1.32 V, 70 C, passives
bcs).

### Every row at each corner

Each row of the specification and of the project, with its worst value at each corner of that CI, the least margin
to its limit over all of its runs, and the bench that gives it. A row judged at one corner only has one column
filled. Rows of mismatch samples (thresholds, bootstrap_mismatch) give the worse end of mean ± 3 sigma, or the worst
sample. The table is written by `python3 scripts/results_table.py build/signoff/bukvos/spec/values.csv --corners
--into doc/datasheet.md` after a sign-off run.

<!-- generated by scripts/results_table.py --corners from a signoff run's values.csv; do not edit by hand -->
| row | limit | tt | slow | fast | margin | source |
|---|---|---|---|---|---|---|
| slope | ±1.5 % | -0.3114 | -0.304 | -0.3476 | 1.152 % | transfer, sampler extracted |
| linearity | at most 0.5 % | 0.00021 | 0.00416 | 0.00083 | 0.4958 % | transfer, sampler extracted |
| linearity_stretch | at most 0.25 % | 0.00021 | 0.00416 | 0.00083 | 0.2458 % | transfer, sampler extracted, stretch |
| droop | at most 20 mV |  |  | 1.594 | 18.41 mV | droop, sampler extracted |
| threshold_low | ±8 % | 2.873 |  |  | 5.127 % | thresholds, sampler extracted |
| threshold_mid | ±8 % | 2.142 |  |  | 5.858 % | thresholds, sampler extracted |
| threshold_high | ±8 % | 1.472 |  |  | 6.528 % | thresholds, sampler extracted |
| arbiter_bins_code | 0 | 0 |  |  | 0 | arbiter, whole IP, sampler extracted, sequencer RTL under d_cosim |
| arbiter_bins_latency | at most 2 cycles | 1.553 |  |  | 0.4467 cycles | arbiter, whole IP, sampler extracted, sequencer RTL under d_cosim |
| arbiter_middle_code | 0 | 0 | 0 | 0 | 0 | arbiter, whole IP, sampler extracted, sequencer RTL under d_cosim |
| arbiter_middle_latency | at most 2 cycles | 1.553 | 1.553 | 1.553 | 0.4467 cycles | arbiter, whole IP, sampler extracted, sequencer RTL under d_cosim |
| gate_drive | at most 2.62 V | 2.478 | 2.362 | 2.588 | 0.03196 V | arbiter, whole IP, sampler extracted, sequencer RTL under d_cosim |
| device_stress | at most 3.3 V | 3.239 | 3.229 | 3.25 | 0.04957 V | arbiter, whole IP, sampler extracted, sequencer RTL under d_cosim |
| active_current | at most 1000 nA | | | | pending | power, whole IP with the routed sequencer on transistors |
| powerdown_current | at most 50 nA |  |  | 6.558 | 43.44 nA | power, whole IP with the routed sequencer on transistors |
| ota_phase_margin | at least 45 deg | 73.04 | 80.82 | 63.15 | 18.15 deg | ota, schematic |
| bias_startup | at most 500 us | 5.644 | 8.74 | 3.211 | 491.3 us | bias, schematic |
| model_match | at most 1 % | 0.0103 | 0.015 | 0.0169 | 0.9831 % | model bench, model with parameters from block runs (sampler extracted) |
| logic_bench | 0 | 0 |  |  | 0 | logic bench, model and the RTL in Verilator, Icarus reset test |
| flow_setup_slack | at least 0 ns | 9155 |  |  | 9155 ns | flow, routed sequencer, OpenSTA at slow and fast |
| flow_hold_slack | at least 0 ns | 0.1322 |  |  | 0.1322 ns | flow, routed sequencer, OpenSTA at slow and fast |
| flow_violations | 0 | 0 |  |  | 0 | flow, routed sequencer, OpenSTA at slow and fast |
| ip_active_current | at most 850 nA | 223.6 |  |  | 626.4 nA | power_active, whole IP, sequencer RTL under d_cosim |
| ip_active_code | 0 | 0 |  |  | 0 | power_active, whole IP, sequencer RTL under d_cosim |
| sequencer_active_current | at most 150 nA | 137.4 |  |  | 12.63 nA | sequencer_power, routed netlist, kit typical Liberty |
| reset_after_flip_stress | at most 3.3 V | 3.143 | 3.15 | 3.128 | 0.1498 V | arbiter, whole IP, sampler extracted, sequencer RTL under d_cosim |
| reset_after_flip_electrode | at least -0.1 V | -0.03791 | -0.02817 | -0.04973 | 0.05027 V | arbiter, whole IP, sampler extracted, sequencer RTL under d_cosim |
| slow_buffer_start_code | 0 |  | 0 |  | 0 | arbiter, whole IP, sampler extracted, sequencer RTL under d_cosim |
| slow_buffer_start_reset_kept | at most 0.75 cycles |  | 0.5594 |  | 0.1906 cycles | arbiter, whole IP, sampler extracted, sequencer RTL under d_cosim |
| bootstrap_margin | at least 0.9 | 0.9258 | 0.9233 | 0.9222 | 0.02219 | bootstrap, margin copy of the extracted sampler |
| bootstrap_mismatch | at least 0.9 |  | 0.9224 |  | 0.02238 | bootstrap, margin copy of the extracted sampler |
| port_discharge | at most 4 clocks | 1.559 | 3.313 | 1.004 | 0.6866 clocks | port_switch, schematic |
| port_electrode | at least -0.1 V | -0.03812 | -0.02856 | -0.04986 | 0.05014 V | port_switch, schematic |
| powerdown_worst_state | at least 1 |  |  | 1 | 0 | power, whole IP with the routed sequencer on transistors |
| threshold_low_nominal | ±8 % | 0.3592 | 0.2662 | 0.4592 | 7.541 % | thresholds, sampler extracted |
| threshold_mid_nominal | ±8 % | 0.5383 | 0.5184 | 0.6417 | 7.358 % | thresholds, sampler extracted |
| threshold_high_nominal | ±8 % | 0.3178 | 0.33 | 0.2999 | 7.67 % | thresholds, sampler extracted |
| ota_gate_current | at most 0.3 pA |  |  | 0.01275 | 0.2873 pA | ota, schematic |
| logic_power_down | at most 15 nA | 0.06549 | 0.007553 | 0.7184 | 14.28 nA | logic_power, schematic |
| logic_power_retained | at least 1 | 1 | 1 | 1 | 0 | logic_power, schematic |
| logic_power_cleared | at least 1 | 1 | 1 | 1 | 0 | logic_power, schematic |
| logic_power_reset_held | at least 1 | 1 | 1 | 1 | 0 | logic_power, schematic |
| model_slope | ±1.5 % | -0.299 | -0.28 | -0.3551 | 1.145 % | model bench, model with parameters from block runs (sampler extracted) |
| powerup_electrodes | at least 0.95 | 1 | 1 | 1 | 0.05009 | power_sequence, whole IP, sequencer RTL under d_cosim |
| en_drop_in_reset | at most 0.1 V | 0.00271 | 0.004101 | 0.002277 | 0.0959 V | power_sequence, whole IP, sequencer RTL under d_cosim |
| en_drop_controls | at most 0.05 V | 1.139e-06 | 3.233e-07 | 1.407e-06 | 0.05 V | power_sequence, whole IP, sequencer RTL under d_cosim |
| en_drop_outputs | at most 0.05 V | 2.944e-07 | 7.882e-08 | 1.471e-06 | 0.05 V | power_sequence, whole IP, sequencer RTL under d_cosim |
| en_drop_released | at least 0.95 | 1.001 | 1.001 | 1.001 | 0.05119 | power_sequence, whole IP, sequencer RTL under d_cosim |
| en_drop_current | at most 50 nA | 0.2876 | 0.03133 | 5.267 | 44.73 nA | power_sequence, whole IP, sequencer RTL under d_cosim |
<!-- end of the generated table -->

### Blocks at each corner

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
| active current of the sequencer's cells, one decision at 0.870 V | 137.4 nA | | | 150 nA | sequencer_power in CI, routed netlist, kit typical Liberty and the clock port's cells on transistors |
| powered-down current, worst retained state | 0.50 nA | | 6.56 nA | 50 nA at fast | power in CI, routed sequencer on transistors |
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
CI of commit 37a021a, which gave the same figures as those of 7a6623f and 9b494ab; the sigma is read from the 30 run logs.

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

Active, one decision at 0.870 V at tt (CI of 37a021a):

| part | current | limit | source |
|---|---|---|---|
| every device but the sequencer's cells, from vdd | 127.0 nA | | power_active in CI, extracted sampler |
| the ladder, from V_REF | 96.6 nA | | power_active in CI |
| the sequencer's cells, routed | 137.4 nA | | sequencer_power in CI |
| total | 361.0 nA | 1000 nA | |

Of the sequencer's 137.4 nA, 40.9 nA is leakage and 6.0 nA is the two cells on the clock port (the clock tree's
root and a strobe gate). The bench's 20 ns clock edge (a 12 ns slew from 20% to 80%) lies beyond the kit Liberty's
largest input slew of 2.5 ns, so those cells' current comes from a transistor run with their routed loads, against
5.2 nA that OpenSTA extrapolates. About 42 nA is the flops' unconditioned clock power that OpenSTA adds on top of the
state-dependent groups, so the cells' own figure is nearer 95 nA. The clock tree of 13 sg13g2_buf_1 costs about 21 nA,
against 8.4 nA for the one clock buffer of the earlier synthesised netlist, and the 15 output buffers (about 3 nA)
are counted in both parts. The blocks on their own, for reference:

| block | tt | fast | source |
|---|---|---|---|
| buffer | 85 nA | 137 nA | ota in CI |
| ladder (from vref) | 98 nA | 144 nA | ladder |
| bias | 35.5 nA | 58.9 nA | bias in CI |
| comparators, three at 32 kHz | 37 nA | 84 nA | comparator, three times one |

The ladder draws 144 nA at fast against the 100 nA planned, because rhigh is 25% low at bcs and falls further at
70 C.

Powered down (en low throughout, the routed sequencer's cells unpowered, the retention latches at code 3 with over
and valid and every comparator output high), fast, 70 C, CI of 37a021a:

| block | current |
|---|---|
| V_REF, mostly into the sampler's thin-oxide reset switch on the zero tap | 2.44 nA |
| comparators, outputs high into the unpowered sequencer's input buffers | 1.66 nA |
| logic_power | 0.95 nA |
| sampler | 0.83 nA |
| bias | 0.33 nA |
| buffer | 0.20 nA |
| port switch | 0.14 nA |
| ladder, from vdd | 0.01 nA |
| total | 6.56 nA, against 50 nA and the plan's 25 nA |

The same run at tt draws 0.50 nA. With the synthesised netlist before the flow each comparator output drove three
gates, and the comparators drew 3.02 nA (7.92 nA in all, CI of 9b494ab). Before the port switches' drivers, the
ladder's foot switch and the sampler's phase inverters moved to hv devices, the same run drew 40.8 nA, 30.0 nA of
it in the port switch's kit buffers (design notes, logic supply and sequencer).

## Model

The real-number model (model/README.md) takes every analog parameter from block runs at the corner and runs the
RTL sequencer unchanged. The model bench holds its vs_out against a transistor run of the sampler, buffer and load
(model bench in CI, sampler extracted; single runs on commit 15a186b gave the same figures).

| parameter | tt | slow | fast | limit | source |
|---|---|---|---|---|---|
| model against transistors, largest error of vs_out at 0.4 to 1.2 V | 0.0103% | 0.0150% | 0.0169% | 1% | model bench in CI |
| slope of the model's held V_S from 1/4, 0.26 to 1.30 V | -0.299% | -0.280% | -0.355% | ±1.5% | model bench in CI, model |
| energy per decision, share of two periods' harvest at 0.26 / 1.30 V | 102.1 / 80.4% | | | | `make energy`, model at tt |
| longest decision over 3000 random start phases | 1.634 periods | | | 2 periods | `make model-phases`, model at tt |

The energy share splits into Cp's charge dumped at RESET (28.8%), the harvest missed while the rectifier is open
(50.7%) and the IP's own supply (22.7% at 0.26 V, 0.9% at 1.30 V). doc/model_records.md gives the definitions and
the rest of the records.

The divider's gain reaches the model through the sampler's block run on the drawn core. With the divider drawn with
two units of C_B (the planted fault model_divider_two_units), that run reads a gain of 0.331 and the model's slope
error is +14.0 to +14.2% at the three corners (fault run in the CI of 37a021a), against ±1.5%. It is not +33%
because the model's comparator 3 then trips on the overrange tap at the top of the range and holds V_S early, as
the sequencer would.

## Logic and flow

The sequencer is rtl/sequencer.sv, the same file in every view: compiled by Icarus for the whole-IP benches under
d_cosim, compiled by Verilator inside the model, and taken by the kit's stock OpenROAD flow (scripts/flow.sh,
flow/) through synthesis, placement, clock tree and routing on vdd_logic. The flow's routed netlist, written to
SPICE by Yosys's write_spice, is what the powered-down bench simulates and what the sequencer's power analysis
reads.

The logic bench (tests/logic/logic_tb.sv around the model, and the Icarus reset test tests/rtl/reset_test.sv) runs
one amplitude in each code bin, starts at four phases, an aborted RESET, an overrange at 3.0 V, a one-clock ip_pos
glitch in TRACK, a start in SHOW, rst_n and en low in TRACK, a slowly starting buffer and ip_pos stopping, and
checks code, valid, over, rect_off, the latency and vs_out in each. The planted fault `overrange_without_warmup`
(comparator 3 believed before its 20-clock warm-up) fails the slow buffer case.

| figure | value | limit | source |
|---|---|---|---|
| logic bench failures | 0 of 16 cases and 10 reset checks | 0 | logic in CI |
| setup slack, worst of slow and fast with a 5% derate | 9154.7 ns (slow) | 0 ns | flow in CI, routed |
| hold slack, worst of slow and fast with a 5% derate | 0.132 ns (fast; 0.310 ns at slow) | 0 ns | flow in CI, routed |
| routing and antenna violations | 0 routing, 0 antenna | 0 | flow in CI, routed |
| cells, area | 247 cells, 4131 um² of cells in a 112.5 um square | | `make flow` |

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
| sequencer | rtl/sequencer.sv, flow/ | 247 kit cells placed and routed by the stock OpenROAD flow (4131 um² of cells in a 112.5 um square), on vdd_logic |

## Plots

Drawn by `make plots` (scripts/plot_results.py) from the CI's run folders at tt, by `make energy`
(scripts/plot_energy.py) from the model, and by `make layout-plot` (scripts/plot_layout.py) from the drawn core.

![transfer of the extracted core](transfer_tt.png)

![thresholds over mismatch](thresholds_tt.png)

![one whole decision](decision_tt.png)

![energy per decision against amplitude](energy.png)

![drawn sampler core](sampler_layout.png)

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

What is not built or not met stands in signoff/pending, which CI prints: an in-IP zero-current detector that works
while the rectifier is open (ip_pos comes from the bench), a figure for the locked active-current row from one
transistor run (the kit's flip-flop stops ngspice 45, so two project rows stand in).

Other limits that a user should know:

- At 0.26 V a decision costs more energy than the harvester delivers in the two periods it takes (102% at tt, from
  the model), mostly Cp's charge dumped at RESET and the harvest missed while the rectifier is open. The system
  should decide rarely at weak excitation.
- The model's parameters are nominal. It carries no mismatch or noise, and it leaves out the switch's on-resistance
  and the sampler's load on Cp.
- Neither the logic bench nor the Icarus RTL tests catch a debounce of two clocks in place of three, or a SETTLE of
  one clock in place of four; both were tried on copies of the RTL (design notes, logic bench).
- The sequence table's "less than 8 clocks" for an abandoned RESET is, in the RTL, an exit within 13 clocks of entry,
  which covers the synchroniser and debounce; ip_pos rising up to 8.7 clocks after entry abandons RESET in the
  model.
