# Crossed corners

Before the corners count as closed, each block's shortest bench runs once at corners that cross the
specification's ranges, outside CI: slow and cold, fast and hot at the low supply, and the passives against the
transistors. `make crossings` runs every bench at every case through `signoff sim` with
crossings/bukvos_crossings.toml, which takes the blocks, benches and rows of signoff/bukvos.toml and adds the cases
as its corners. Every row on a bench here is judged at each case by `signoff sim`, including rows that the locked
configuration holds to one corner.

This is a schematic run, with the sampler as its extracted layout in the droop bench and as its margin copy
(the extraction with 20 fF more from gate and top to pgate) in the bootstrap bench, made on commit 3526d9a-dirty
on 2026-12-22. The table is written by scripts/crossings.py from the lines that each run printed.

| case | MOS | vdd (V) | temp (C) | res, cap, hbt | vstore (V) |
|---|---|---|---|---|---|
| ss_cold_low | ss | 1.08 | 0 | typical | 3.0 |
| ff_hot_low | ff | 1.08 | 70 | typical | 3.0 |
| ss_hot_low | ss | 1.08 | 70 | typical | 3.0 |
| ff_cold_high | ff | 1.32 | 0 | typical | 3.0 |
| sf_cold_low | sf | 1.08 | 0 | typical | 3.0 |
| ss_passives_bcs | ss | 1.08 | 0 | bcs | 3.0 |
| ff_passives_wcs | ff | 1.32 | 70 | wcs | 3.0 |

## Results

Of 56 runs, 56 gave their figures and 0 failed. Of the runs with figures, 0
missed a row or left one unjudged. Figures are as the bench prints them (the unit is in the name), and the CPU
time is that of the whole `signoff sim` call, 37 minutes for every run together.

| block | bench | case | figures | limits | result | CPU s |
|---|---|---|---|---|---|---|
| sampler | droop | ss_cold_low | droop_mv 0.1473, pzp_lowest -0.1017 | droop at most 20 mV | droop met | 6 |
| sampler | droop | ff_hot_low | droop_mv 1.43, pzp_lowest -0.1017 | droop at most 20 mV | droop met | 5 |
| sampler | droop | ss_hot_low | droop_mv 0.3157, pzp_lowest -0.1017 | droop at most 20 mV | droop met | 6 |
| sampler | droop | ff_cold_high | droop_mv 0.1668, pzp_lowest -0.1017 | droop at most 20 mV | droop met | 6 |
| sampler | droop | sf_cold_low | droop_mv 0.1531, pzp_lowest -0.1017 | droop at most 20 mV | droop met | 10 |
| sampler | droop | ss_passives_bcs | droop_mv 0.1548, pzp_lowest -0.1017 | droop at most 20 mV | droop met | 10 |
| sampler | droop | ff_passives_wcs | droop_mv 1.317, pzp_lowest -0.1017 | droop at most 20 mV | droop met | 12 |
| sampler | bootstrap | ss_cold_low | vgs_ratio 0.918, gate_top 1.29..2.321 | bootstrap_margin at least 0.9, bootstrap_mismatch at least 0.9 | bootstrap_margin met, bootstrap_mismatch met | 211 |
| sampler | bootstrap | ff_hot_low | vgs_ratio 0.9215, gate_top 1.294..2.318 | bootstrap_margin at least 0.9, bootstrap_mismatch at least 0.9 | bootstrap_margin met, bootstrap_mismatch met | 176 |
| sampler | bootstrap | ss_hot_low | vgs_ratio 0.9159, gate_top 1.293..2.322 | bootstrap_margin at least 0.9, bootstrap_mismatch at least 0.9 | bootstrap_margin met, bootstrap_mismatch met | 171 |
| sampler | bootstrap | ff_cold_high | vgs_ratio 0.93, gate_top 1.51..2.535 | bootstrap_margin at least 0.9, bootstrap_mismatch at least 0.9 | bootstrap_margin met, bootstrap_mismatch met | 177 |
| sampler | bootstrap | sf_cold_low | vgs_ratio 0.9221, gate_top 1.286..2.314 | bootstrap_margin at least 0.9, bootstrap_mismatch at least 0.9 | bootstrap_margin met, bootstrap_mismatch met | 183 |
| sampler | bootstrap | ss_passives_bcs | vgs_ratio 0.9118, gate_top 1.284..2.314 | bootstrap_margin at least 0.9, bootstrap_mismatch at least 0.9 | bootstrap_margin met, bootstrap_mismatch met | 192 |
| sampler | bootstrap | ff_passives_wcs | vgs_ratio 0.9341, gate_top 1.528..2.553 | bootstrap_margin at least 0.9, bootstrap_mismatch at least 0.9 | bootstrap_margin met, bootstrap_mismatch met | 156 |
| port_switch | port_switch | ss_cold_low | discharge_clocks 3.313, electrode_min_v -0.02857 | port_discharge at most 4 clocks, port_electrode at least -0.1 V | port_discharge met, port_electrode met | 2 |
| port_switch | port_switch | ff_hot_low | discharge_clocks 1.889, electrode_min_v -0.03836 | port_discharge at most 4 clocks, port_electrode at least -0.1 V | port_discharge met, port_electrode met | 2 |
| port_switch | port_switch | ss_hot_low | discharge_clocks 3.56, electrode_min_v -0.03134 | port_discharge at most 4 clocks, port_electrode at least -0.1 V | port_discharge met, port_electrode met | 2 |
| port_switch | port_switch | ff_cold_high | discharge_clocks 0.8431, electrode_min_v -0.04516 | port_discharge at most 4 clocks, port_electrode at least -0.1 V | port_discharge met, port_electrode met | 2 |
| port_switch | port_switch | sf_cold_low | discharge_clocks 2.728, electrode_min_v -0.03011 | port_discharge at most 4 clocks, port_electrode at least -0.1 V | port_discharge met, port_electrode met | 2 |
| port_switch | port_switch | ss_passives_bcs | discharge_clocks 3.312, electrode_min_v -0.02857 | port_discharge at most 4 clocks, port_electrode at least -0.1 V | port_discharge met, port_electrode met | 2 |
| port_switch | port_switch | ff_passives_wcs | discharge_clocks 1.005, electrode_min_v -0.04982 | port_discharge at most 4 clocks, port_electrode at least -0.1 V | port_discharge met, port_electrode met | 2 |
| ota | ota | ss_cold_low | phase_margin_deg 75.32, unity_gain_hz 4.189e+04, dc_gain_db 75.42, supply_na 76.56, gate_current_pa 0.01275, settling_us 38.04 | ota_gate_current at most 0.3 pA, ota_phase_margin at least 45 deg | ota_gate_current met, ota_phase_margin met | 13 |
| ota | ota | ff_hot_low | phase_margin_deg 69.36, unity_gain_hz 3.808e+04, dc_gain_db 70.63, supply_na 99.91, gate_current_pa 0.01275, settling_us 37.32 | ota_gate_current at most 0.3 pA, ota_phase_margin at least 45 deg | ota_gate_current met, ota_phase_margin met | 10 |
| ota | ota | ss_hot_low | phase_margin_deg 70.53, unity_gain_hz 4.056e+04, dc_gain_db 73.25, supply_na 105.8, gate_current_pa 0.01275, settling_us 35.88 | ota_gate_current at most 0.3 pA, ota_phase_margin at least 45 deg | ota_gate_current met, ota_phase_margin met | 10 |
| ota | ota | ff_cold_high | phase_margin_deg 73.93, unity_gain_hz 3.881e+04, dc_gain_db 75.06, supply_na 71.22, gate_current_pa 0.01275, settling_us 40.45 | ota_gate_current at most 0.3 pA, ota_phase_margin at least 45 deg | ota_gate_current met, ota_phase_margin met | 11 |
| ota | ota | sf_cold_low | phase_margin_deg 74.17, unity_gain_hz 4.102e+04, dc_gain_db 75.42, supply_na 73.24, gate_current_pa 0.01275, settling_us 38.67 | ota_gate_current at most 0.3 pA, ota_phase_margin at least 45 deg | ota_gate_current met, ota_phase_margin met | 11 |
| ota | ota | ss_passives_bcs | phase_margin_deg 68.66, unity_gain_hz 5.596e+04, dc_gain_db 76.07, supply_na 102.1, gate_current_pa 0.01275, settling_us 27.55 | ota_gate_current at most 0.3 pA, ota_phase_margin at least 45 deg | ota_gate_current met, ota_phase_margin met | 12 |
| ota | ota | ff_passives_wcs | phase_margin_deg 75.47, unity_gain_hz 3.092e+04, dc_gain_db 69.18, supply_na 83.46, gate_current_pa 0.01275, settling_us 46.57 | ota_gate_current at most 0.3 pA, ota_phase_margin at least 45 deg | ota_gate_current met, ota_phase_margin met | 10 |
| bias | bias | ss_cold_low | startup_us 6.637, bias_na 31.45, off_na 0.03232 | bias_startup at most 500 us | bias_startup met | 2 |
| bias | bias | ff_hot_low | startup_us 4.337, bias_na 43, off_na 0.2549 | bias_startup at most 500 us | bias_startup met | 2 |
| bias | bias | ss_hot_low | startup_us 5.002, bias_na 43.16, off_na 0.06438 | bias_startup at most 500 us | bias_startup met | 2 |
| bias | bias | ff_cold_high | startup_us 5.995, bias_na 31.36, off_na 0.1552 | bias_startup at most 500 us | bias_startup met | 2 |
| bias | bias | sf_cold_low | startup_us 6.857, bias_na 31.45, off_na 0.05063 | bias_startup at most 500 us | bias_startup met | 2 |
| bias | bias | ss_passives_bcs | startup_us 5.471, bias_na 41.97, off_na 0.03178 | bias_startup at most 500 us | bias_startup met | 2 |
| bias | bias | ff_passives_wcs | startup_us 5.856, bias_na 36.17, off_na 0.3687 | bias_startup at most 500 us | bias_startup met | 3 |
| comparator | comparator | ss_cold_low | offset_mv 0.001221, decision_us 0.1293, wrong_decisions 0, low_tap_wrong_decisions 0, glitches 0, supply_na 8.664 |  | no row | 105 |
| comparator | comparator | ff_hot_low | offset_mv 0.006104, decision_us 0.09085, wrong_decisions 0, low_tap_wrong_decisions 0, glitches 0, supply_na 19.75 |  | no row | 101 |
| comparator | comparator | ss_hot_low | offset_mv 0.003662, decision_us 0.1337, wrong_decisions 0, low_tap_wrong_decisions 0, glitches 0, supply_na 9.74 |  | no row | 102 |
| comparator | comparator | ff_cold_high | offset_mv 0.01831, decision_us 0.05659, wrong_decisions 0, low_tap_wrong_decisions 0, glitches 0, supply_na 17.72 |  | no row | 101 |
| comparator | comparator | sf_cold_low | offset_mv 0.001221, decision_us 0.1045, wrong_decisions 0, low_tap_wrong_decisions 0, glitches 0, supply_na 9.868 |  | no row | 100 |
| comparator | comparator | ss_passives_bcs | offset_mv 0.001221, decision_us 0.1272, wrong_decisions 0, low_tap_wrong_decisions 0, glitches 0, supply_na 8.41 |  | no row | 107 |
| comparator | comparator | ff_passives_wcs | offset_mv 0.02564, decision_us 0.07224, wrong_decisions 0, low_tap_wrong_decisions 0, glitches 0, supply_na 29.03 |  | no row | 103 |
| ladder | ladder | ss_cold_low | tap_low_v 0.2331, tap_mid_v 0.2885, tap_high_v 0.3662, current_na 91.95, settle_us 97 |  | no row | 7 |
| ladder | ladder | ff_hot_low | tap_low_v 0.233, tap_mid_v 0.2884, tap_high_v 0.366, current_na 108, settle_us 82.44 |  | no row | 7 |
| ladder | ladder | ss_hot_low | tap_low_v 0.233, tap_mid_v 0.2885, tap_high_v 0.3661, current_na 108, settle_us 82.53 |  | no row | 7 |
| ladder | ladder | ff_cold_high | tap_low_v 0.233, tap_mid_v 0.2885, tap_high_v 0.3661, current_na 91.95, settle_us 96.9 |  | no row | 8 |
| ladder | ladder | sf_cold_low | tap_low_v 0.233, tap_mid_v 0.2885, tap_high_v 0.3661, current_na 91.95, settle_us 96.99 |  | no row | 7 |
| ladder | ladder | ss_passives_bcs | tap_low_v 0.233, tap_mid_v 0.2884, tap_high_v 0.366, current_na 122.5, settle_us 66.51 |  | no row | 7 |
| ladder | ladder | ff_passives_wcs | tap_low_v 0.2331, tap_mid_v 0.2885, tap_high_v 0.3662, current_na 86.47, settle_us 111.8 |  | no row | 7 |
| logic_power | logic_power | ss_cold_low | down_na 0.007582, retained 1, cleared 1, reset_held 1, ramp_us 0.042 | logic_power_down at most 15 nA, logic_power_retained at least 1, logic_power_cleared at least 1, logic_power_reset_held at least 1 | logic_power_down met, logic_power_retained met, logic_power_cleared met, logic_power_reset_held met | 5 |
| logic_power | logic_power | ff_hot_low | down_na 0.2872, retained 1, cleared 1, reset_held 1, ramp_us 0.022 | logic_power_down at most 15 nA, logic_power_retained at least 1, logic_power_cleared at least 1, logic_power_reset_held at least 1 | logic_power_down met, logic_power_retained met, logic_power_cleared met, logic_power_reset_held met | 5 |
| logic_power | logic_power | ss_hot_low | down_na 0.01591, retained 1, cleared 1, reset_held 1, ramp_us 0.038 | logic_power_down at most 15 nA, logic_power_retained at least 1, logic_power_cleared at least 1, logic_power_reset_held at least 1 | logic_power_down met, logic_power_retained met, logic_power_cleared met, logic_power_reset_held met | 5 |
| logic_power | logic_power | ff_cold_high | down_na 0.3867, retained 1, cleared 1, reset_held 1, ramp_us 0.013 | logic_power_down at most 15 nA, logic_power_retained at least 1, logic_power_cleared at least 1, logic_power_reset_held at least 1 | logic_power_down met, logic_power_retained met, logic_power_cleared met, logic_power_reset_held met | 5 |
| logic_power | logic_power | sf_cold_low | down_na 0.01681, retained 1, cleared 1, reset_held 1, ramp_us 0.028 | logic_power_down at most 15 nA, logic_power_retained at least 1, logic_power_cleared at least 1, logic_power_reset_held at least 1 | logic_power_down met, logic_power_retained met, logic_power_cleared met, logic_power_reset_held met | 5 |
| logic_power | logic_power | ss_passives_bcs | down_na 0.007609, retained 1, cleared 1, reset_held 1, ramp_us 0.039 | logic_power_down at most 15 nA, logic_power_retained at least 1, logic_power_cleared at least 1, logic_power_reset_held at least 1 | logic_power_down met, logic_power_retained met, logic_power_cleared met, logic_power_reset_held met | 5 |
| logic_power | logic_power | ff_passives_wcs | down_na 0.7184, retained 1, cleared 1, reset_held 1, ramp_us 0.015 | logic_power_down at most 15 nA, logic_power_retained at least 1, logic_power_cleared at least 1, logic_power_reset_held at least 1 | logic_power_down met, logic_power_retained met, logic_power_cleared met, logic_power_reset_held met | 5 |

## Findings

Every row that signoff judged at a crossing was met, every run gave its figures, and no block stopped working.
The runs started on a clean tree at commit 9b494ab. The table was written when later commits had changed
documents only, and again with these notes.

The bootstrap bench runs its nominal case and 30 mismatch samples at each case, because the configuration holds
bootstrap_mismatch over samples. The lowest boosted Vgs over vdd of any sample is 0.911 at ss with bcs passives
(0.9108 to 0.9121 over the 30), then 0.915 at ss_hot_low and 0.917 at ss_cold_low. The skewed case, slow NMOS with
fast PMOS at 1.08 V and 0 C, reads 0.9216 to 0.9224, no worse than ss, since the start no longer sets Mkick
against a PMOS and Mpgate_hold pulls pgate to vdd at the turn-off.

The ladder bench now starts from a converged operating point at every case, so its settling times compare across
cases: 66 us with bcs passives (the lowest resistance) to 112 us with wcs passives at ff and 70 C. The droop bench
carries `as_printed = ["droop_mv"]`, so its row is judged at every case, including the four where the droop is
0.15 to 0.31 mV.

The smallest margins are the port discharge at ss_hot_low (3.56 clocks against 4, with the hv gate drivers as with
the kit buffers before) and the lowest electrode at ff_passives_wcs (-50 mV against -0.1 V). The ladder draws 108 nA from vref at 70 C and 123 nA with bcs passives,
above its 100 nA budget, which is not a row. The comparator and ladder benches have no row of their own; their
figures are printed for the threshold budget.
