# Crossed corners

Before the corners count as closed, each block's shortest bench runs once at corners that cross the
specification's ranges, outside CI: slow and cold, fast and hot at the low supply, and the passives against the
transistors. `make crossings` runs every bench at every case through `signoff sim` with
crossings/bukvos_crossings.toml, which takes the blocks, benches and rows of signoff/bukvos.toml and adds the cases
as its corners. Every row on a bench here is judged at each case by `signoff sim`, including rows that the locked
configuration holds to one corner.

This is a schematic run, with the sampler as its extracted layout in the droop bench, made on commit 4034696
on 2026-12-21. The table is written by scripts/crossings.py from the lines that each run printed.

| case | MOS | vdd (V) | temp (C) | res, cap, hbt | vstore (V) |
|---|---|---|---|---|---|
| ss_cold_low | ss | 1.08 | 0 | typical | 3.0 |
| ff_hot_low | ff | 1.08 | 70 | typical | 3.0 |
| ss_hot_low | ss | 1.08 | 70 | typical | 3.0 |
| ff_cold_high | ff | 1.32 | 0 | typical | 3.0 |
| ss_passives_bcs | ss | 1.08 | 0 | bcs | 3.0 |
| ff_passives_wcs | ff | 1.32 | 70 | wcs | 3.0 |

## Results

Of 42 runs, 42 gave their figures and 0 failed. Of the runs with figures, 0
missed a row or left one unjudged. Figures are as the bench prints them (the unit is in the name), and the CPU
time is that of the whole `signoff sim` call, 49 minutes for every run together.

| block | bench | case | figures | limits | result | CPU s |
|---|---|---|---|---|---|---|
| sampler | droop | ss_cold_low | droop_mv 0.1526, pzp_lowest -0.1017 | droop at most 20 mV | droop met | 13 |
| sampler | droop | ff_hot_low | droop_mv 1.43, pzp_lowest -0.1017 | droop at most 20 mV | droop met | 14 |
| sampler | droop | ss_hot_low | droop_mv 0.3139, pzp_lowest -0.1017 | droop at most 20 mV | droop met | 13 |
| sampler | droop | ff_cold_high | droop_mv 0.1633, pzp_lowest -0.1017 | droop at most 20 mV | droop met | 12 |
| sampler | droop | ss_passives_bcs | droop_mv 0.1541, pzp_lowest -0.1017 | droop at most 20 mV | droop met | 12 |
| sampler | droop | ff_passives_wcs | droop_mv 1.317, pzp_lowest -0.1017 | droop at most 20 mV | droop met | 12 |
| port_switch | port_switch | ss_cold_low | discharge_clocks 3.312, electrode_min_v -0.02856 | port_discharge at most 4 clocks, port_electrode at least -0.1 V | port_discharge met, port_electrode met | 2 |
| port_switch | port_switch | ff_hot_low | discharge_clocks 1.889, electrode_min_v -0.03836 | port_discharge at most 4 clocks, port_electrode at least -0.1 V | port_discharge met, port_electrode met | 2 |
| port_switch | port_switch | ss_hot_low | discharge_clocks 3.56, electrode_min_v -0.03134 | port_discharge at most 4 clocks, port_electrode at least -0.1 V | port_discharge met, port_electrode met | 2 |
| port_switch | port_switch | ff_cold_high | discharge_clocks 0.843, electrode_min_v -0.04517 | port_discharge at most 4 clocks, port_electrode at least -0.1 V | port_discharge met, port_electrode met | 2 |
| port_switch | port_switch | ss_passives_bcs | discharge_clocks 3.312, electrode_min_v -0.02857 | port_discharge at most 4 clocks, port_electrode at least -0.1 V | port_discharge met, port_electrode met | 2 |
| port_switch | port_switch | ff_passives_wcs | discharge_clocks 1.005, electrode_min_v -0.04982 | port_discharge at most 4 clocks, port_electrode at least -0.1 V | port_discharge met, port_electrode met | 2 |
| ota | ota | ss_cold_low | phase_margin_deg 75.32, unity_gain_hz 4.189e+04, dc_gain_db 75.42, supply_na 76.56, gate_current_pa 0.01275, settling_us 38.04 | ota_gate_current at most 0.3 pA, ota_phase_margin at least 45 deg | ota_gate_current met, ota_phase_margin met | 43 |
| ota | ota | ff_hot_low | phase_margin_deg 69.36, unity_gain_hz 3.808e+04, dc_gain_db 70.63, supply_na 99.91, gate_current_pa 0.01275, settling_us 37.32 | ota_gate_current at most 0.3 pA, ota_phase_margin at least 45 deg | ota_gate_current met, ota_phase_margin met | 31 |
| ota | ota | ss_hot_low | phase_margin_deg 70.53, unity_gain_hz 4.056e+04, dc_gain_db 73.25, supply_na 105.8, gate_current_pa 0.01275, settling_us 35.88 | ota_gate_current at most 0.3 pA, ota_phase_margin at least 45 deg | ota_gate_current met, ota_phase_margin met | 30 |
| ota | ota | ff_cold_high | phase_margin_deg 73.93, unity_gain_hz 3.881e+04, dc_gain_db 75.06, supply_na 71.22, gate_current_pa 0.01275, settling_us 40.45 | ota_gate_current at most 0.3 pA, ota_phase_margin at least 45 deg | ota_gate_current met, ota_phase_margin met | 28 |
| ota | ota | ss_passives_bcs | phase_margin_deg 68.66, unity_gain_hz 5.596e+04, dc_gain_db 76.07, supply_na 102.1, gate_current_pa 0.01275, settling_us 27.55 | ota_gate_current at most 0.3 pA, ota_phase_margin at least 45 deg | ota_gate_current met, ota_phase_margin met | 36 |
| ota | ota | ff_passives_wcs | phase_margin_deg 75.47, unity_gain_hz 3.092e+04, dc_gain_db 69.18, supply_na 83.46, gate_current_pa 0.01275, settling_us 46.57 | ota_gate_current at most 0.3 pA, ota_phase_margin at least 45 deg | ota_gate_current met, ota_phase_margin met | 22 |
| bias | bias | ss_cold_low | startup_us 6.637, bias_na 31.45, off_na 0.03232 | bias_startup at most 500 us | bias_startup met | 3 |
| bias | bias | ff_hot_low | startup_us 4.337, bias_na 43, off_na 0.2549 | bias_startup at most 500 us | bias_startup met | 3 |
| bias | bias | ss_hot_low | startup_us 5.002, bias_na 43.16, off_na 0.06438 | bias_startup at most 500 us | bias_startup met | 3 |
| bias | bias | ff_cold_high | startup_us 5.995, bias_na 31.36, off_na 0.1552 | bias_startup at most 500 us | bias_startup met | 3 |
| bias | bias | ss_passives_bcs | startup_us 5.471, bias_na 41.97, off_na 0.03178 | bias_startup at most 500 us | bias_startup met | 3 |
| bias | bias | ff_passives_wcs | startup_us 5.856, bias_na 36.17, off_na 0.3687 | bias_startup at most 500 us | bias_startup met | 4 |
| comparator | comparator | ss_cold_low | offset_mv 0.001221, decision_us 0.1293, wrong_decisions 0, low_tap_wrong_decisions 0, glitches 0, supply_na 8.664 |  | no row | 372 |
| comparator | comparator | ff_hot_low | offset_mv 0.006104, decision_us 0.09085, wrong_decisions 0, low_tap_wrong_decisions 0, glitches 0, supply_na 19.75 |  | no row | 358 |
| comparator | comparator | ss_hot_low | offset_mv 0.003662, decision_us 0.1337, wrong_decisions 0, low_tap_wrong_decisions 0, glitches 0, supply_na 9.74 |  | no row | 379 |
| comparator | comparator | ff_cold_high | offset_mv 0.01831, decision_us 0.05659, wrong_decisions 0, low_tap_wrong_decisions 0, glitches 0, supply_na 17.72 |  | no row | 374 |
| comparator | comparator | ss_passives_bcs | offset_mv 0.001221, decision_us 0.1272, wrong_decisions 0, low_tap_wrong_decisions 0, glitches 0, supply_na 8.41 |  | no row | 461 |
| comparator | comparator | ff_passives_wcs | offset_mv 0.02564, decision_us 0.07224, wrong_decisions 0, low_tap_wrong_decisions 0, glitches 0, supply_na 29.03 |  | no row | 460 |
| ladder | ladder | ss_cold_low | tap_low_v 0.233, tap_mid_v 0.2885, tap_high_v 0.3661, current_na 91.97, settle_us 96.96 |  | no row | 25 |
| ladder | ladder | ff_hot_low | tap_low_v 0.2329, tap_mid_v 0.2884, tap_high_v 0.366, current_na 108.1, settle_us 82.29 |  | no row | 27 |
| ladder | ladder | ss_hot_low | tap_low_v 0.2329, tap_mid_v 0.2884, tap_high_v 0.366, current_na 108, settle_us 82.49 |  | no row | 24 |
| ladder | ladder | ff_cold_high | tap_low_v 0.233, tap_mid_v 0.2885, tap_high_v 0.3661, current_na 91.96, settle_us 96.89 |  | no row | 24 |
| ladder | ladder | ss_passives_bcs | tap_low_v 0.2329, tap_mid_v 0.2883, tap_high_v 0.3659, current_na 122.5, settle_us 66.49 |  | no row | 22 |
| ladder | ladder | ff_passives_wcs | tap_low_v 0.2331, tap_mid_v 0.2885, tap_high_v 0.3662, current_na 86.47, settle_us 111.5 |  | no row | 24 |
| logic_power | logic_power | ss_cold_low | down_na 0.007582, retained 1, cleared 1, reset_held 1, ramp_us 0.042 | logic_power_down at most 15 nA, logic_power_retained at least 1, logic_power_cleared at least 1, logic_power_reset_held at least 1 | logic_power_down met, logic_power_retained met, logic_power_cleared met, logic_power_reset_held met | 13 |
| logic_power | logic_power | ff_hot_low | down_na 0.2872, retained 1, cleared 1, reset_held 1, ramp_us 0.022 | logic_power_down at most 15 nA, logic_power_retained at least 1, logic_power_cleared at least 1, logic_power_reset_held at least 1 | logic_power_down met, logic_power_retained met, logic_power_cleared met, logic_power_reset_held met | 12 |
| logic_power | logic_power | ss_hot_low | down_na 0.01591, retained 1, cleared 1, reset_held 1, ramp_us 0.038 | logic_power_down at most 15 nA, logic_power_retained at least 1, logic_power_cleared at least 1, logic_power_reset_held at least 1 | logic_power_down met, logic_power_retained met, logic_power_cleared met, logic_power_reset_held met | 13 |
| logic_power | logic_power | ff_cold_high | down_na 0.3867, retained 1, cleared 1, reset_held 1, ramp_us 0.013 | logic_power_down at most 15 nA, logic_power_retained at least 1, logic_power_cleared at least 1, logic_power_reset_held at least 1 | logic_power_down met, logic_power_retained met, logic_power_cleared met, logic_power_reset_held met | 15 |
| logic_power | logic_power | ss_passives_bcs | down_na 0.007609, retained 1, cleared 1, reset_held 1, ramp_us 0.039 | logic_power_down at most 15 nA, logic_power_retained at least 1, logic_power_cleared at least 1, logic_power_reset_held at least 1 | logic_power_down met, logic_power_retained met, logic_power_cleared met, logic_power_reset_held met | 15 |
| logic_power | logic_power | ff_passives_wcs | down_na 0.7184, retained 1, cleared 1, reset_held 1, ramp_us 0.015 | logic_power_down at most 15 nA, logic_power_retained at least 1, logic_power_cleared at least 1, logic_power_reset_held at least 1 | logic_power_down met, logic_power_retained met, logic_power_cleared met, logic_power_reset_held met | 16 |

## Findings

Every row that signoff judged at a crossing was met, every run gave its figures, and no block stopped working.

The ladder bench now starts from a converged operating point at every case, so its settling times compare across
cases: 66 us with bcs passives (the lowest resistance) to 112 us with wcs passives at ff and 70 C. The droop bench
carries `as_printed = ["droop_mv"]`, so its row is judged at every case, including the four where the droop is
0.15 to 0.31 mV.

The smallest margins are the port discharge at ss_hot_low (3.56 clocks against 4) and the lowest electrode at
ff_passives_wcs (-50 mV against -0.1 V). The ladder draws 108 nA from vref at 70 C and 123 nA with bcs passives,
above its 100 nA budget, which is not a row. The comparator and ladder benches have no row of their own; their
figures are printed for the threshold budget.
