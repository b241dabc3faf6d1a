# Design notes

Failures met while designing the first transistor-level cut, each with its cause and fix. Figures are from schematic
runs at the corner named.

## Sampler

- **Narrow hv switches leak more per micrometre.** A 0.3 um by 2 um sg13_hv_nmos leaked 1.4 pA at Vgs = +0.1 V
  (fast, 70 C), about as much as a 1 um wide one would suggest, while 10 um by 0.45 um leaked 340 pA. The short
  channel, not the width, sets the leakage. The sampling switch is 0.4 um by 2 um, so its leakage from vh with pzp
  at -0.1 V stays near 2 pA against the 12 pA budget.
- **A bench that starts in track never boosts.** With sample high from the first operating point, the boost
  capacitor had no charge and the gate stayed at 0.3 V. Every bench now starts with at least 20 us of hold before
  the first track phase, as the sequencer gives in RESET.

## Port switches

- **Equal port switches drive the low electrode below ground.** Cp's discharge current through the high electrode's
  switch returns through the low one. The pzp switch is now 200 um with a buf_8 driver and the pzn switch 30 um with
  a buf_1 driver, so pzp stays within 42 mV of ground at typical while pzn discharges from 2.99 V in 4 clocks.

## Buffer and bias

- **Thin-oxide input pair leaked.** A 40 um² thin-oxide PMOS pair drew 4 pA of gate current at typical and 4.8 pA at
  fast, against 0.3 pA. The pair is now sg13_hv_pmos (W/L 90/3) with its n-well on the tail, which keeps Vsg at
  0.54 V at slow and 0 C, so the 0.36 V input still fits at 1.08 V.
- **The hv pair loaded vs.** Its gate-to-drain capacitance added 9 fF. Thin-oxide PMOS cascodes whose gate follows
  the input now hold the pair's drains at the input's level.
- **The buffer latched with its output at vdd.** With the cascode gates tied to inn, the operating point found a
  state with the cascodes cut off. The cascode gate now comes from an hv diode off the tail with a small NMOS sink.
- **33 fF effective input capacitance at 0.1 V.** The level-shift sink's current moved with its drain voltage and
  moved the tail. The sink is now 1/16 of a bias unit with L = 16 um, and the cascodes are W/L 10, giving 3 to 5 fF.
- **5 to 8 mV error at fast.** The thin-oxide NMOS load sat at Vgs near 0.1 V at 70 C and the output-side device
  was nearly in triode. The load is now W/L 1/80 and the output stage runs at the same current density.
- **2 nA lost from the first stage at fast.** A thin-oxide off clamp leaked with its gate at 0 V and showed as
  offset. Every off clamp and enable inverter in the buffer is thick oxide.
- **Bias off current of 16.7 nA at fast.** The K = 8 NMOS leaked with nbias at 0 V. An hv NMOS foot switch under the
  resistor brings it to 0.37 nA.
- **45 degrees of phase margin at fast** with Rz = 0.95 MOhm and Cc = 0.49 pF. Rz is now 3.5 MOhm (rhigh) and Cc
  0.86 pF, giving 64 degrees.

## Benches

- **A .meas param evaluated twice.** A deck with `.tran` in the netlist and `run` in `.control` ran the analysis
  twice in batch mode, and the second pass could not substitute a parameter into a `.meas param` line. Decks now
  either run `.tran` from the netlist with no `run`, or run `tran` from `.control` with the stop time passed in by
  `.csparam`.
