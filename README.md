# Bukvos

Bukvos is the open-circuit-voltage sampler and MPPT arbiter for the piezoelectric harvester port of a battery-less
microcontroller on IHP SG13G2. On request it opens the rectifier, shorts the harvester capacitance Cp through
ground, and releases the positive electrode at an upward zero crossing of the harvester current. A bootstrapped
sg13_hv switch follows the free swing onto a cap_cmim hold and 1/4 divider array and opens at the peak, 2·V_OC. A
two-stage Miller buffer drives the held V_S to three StrongARM comparators against an rhigh ladder on V_REF, and a
SystemVerilog sequencer latches a step-up ratio code of 3, 2, 3/2 or 1 for the chip's switched-capacitor converter.
The main figure is sampled-value accuracy over 2·V_OC from 0.26 to 1.30 V.

The IP runs from the 1.08 to 1.32 V core rail alone, and every device that touches the electrodes is sg13_hv, so
no terminal pair sees more than 3.3 V while the flipped rectifier holds the port near 3.06 V.

## Block diagram

```
 bench: I_p || Cp between pzp and pzn, rectifier (open while rect_off), port clamp 3.2 V, V_REF 0.600 V
   pzp ──[port_switch: 200 um hv NMOS to vss, rst_p]   pzn ──[port_switch: 30 um hv NMOS to vss, gnd_n]
   pzp ──[sampler: bootstrapped hv switch]── vh ── C_H (4 units) ── vss
                                             vh ── C_A (1) ── vs ── C_B (3) ── vss     (vs reset to zero by a T switch)
   vs ──[ota: two-stage Miller buffer, hv PMOS pair with its n-well on its source]── vs_out
   vref ──[ladder: 54 rhigh units]── zero (tap 9, V_REF/6), taps 21, 26, 33 (41, the overrange tap, for comparator 3)
   vs_out, taps ──[comparator x3: PMOS-input StrongARM with sampled inputs]── cmp_low, cmp_mid, cmp_high
   clk, start, ip_pos, cmp ──[sequencer, on vdd_logic]── controls, code, load strobes, rect_off
   en ──[logic_power: hv PMOS header to vdd_logic, output clamps, hv retention latches on vdd]── vcr, valid, over
   [bias: beta multiplier with start-up] ── ota
```

## Results

The rows below come from the `.ci/run` of commit a856602 on a clean clone. Its `signoff run signoff/bukvos.toml`
simulated the sampler as its extracted layout and every other block as a schematic with estimated wire loads, and
`signoff run signoff/sampler.toml` judged the drawn core alone (zero DRC errors, LVS match, slope on the extracted
netlist at every corner, both planted sampler faults caught). Each cell is the worst over the row's runs at that
corner, read from that run's logs under build/signoff/. Rows marked pending stand in signoff/pending with their
reasons.

| row | limit | tt | slow | fast | netlist | status |
|---|---|---|---|---|---|---|
| slope error of V_S against 2·V_OC | ±1.5% | -0.309% | -0.304% | -0.344% | extracted | met |
| deviation from the best-fit line | 0.5% FS | 0.0003% | 0.005% | 0.0007% | extracted | met, stretch 0.25% met |
| hold droop over 1 ms, referred to input | 20 mV | | | 1.60 mV | extracted | met |
| thresholds (low, mid, high), mean ± 3 sigma over 30 samples | ±8% | -1.69 to 2.24, -1.24 to 2.26, -0.83 to 1.47% | | | sampler extracted | met |
| thresholds (low, mid, high), nominal (project rows) | ±8% | +0.36, +0.56, +0.34% | +0.27, +0.55, +0.35% | +0.36, +0.63, +0.32% | sampler extracted | met |
| code, one amplitude per bin (0.435, 0.652, 0.870, 1.30 V) | 0 | 0, 0, 0, 0 | | | sampler extracted | met |
| latency, one amplitude per bin | 2 periods | 1.553 at each | | | sampler extracted | met |
| code, 0.663 and 0.843 V | 0 | 0, 0 | 0, 0 | 0, 0 | sampler extracted | met |
| latency, 0.663 and 0.843 V | 2 periods | 1.553 | 1.553 | 1.553 | sampler extracted | met |
| boosted gate at 1.30 V | 2.62 V | 2.426 V | 2.311 V | 2.523 V | sampler extracted | met |
| device stress at 1.30 and 3.0 V | 3.3 V | 3.145, 3.239 V | 3.153, 3.229 V | 3.129, 3.250 V | sampler extracted | met |
| start in a negative half after a flip, 1.30 V: stress, lowest electrode (project rows) | 3.3 V, -0.1 V | 3.142 V, -38 mV | 3.145 V, -28 mV | 3.129 V, -50 mV | sampler extracted | met |
| port switch: RESET of a Cp flipped to 3.2 V, clocks to 0.1 V and lowest electrode (project rows) | 4 clocks, -0.1 V | 1.56, -38 mV | 3.31, -29 mV | 1.00, -50 mV | schematic | met |
| active current | 1000 nA | no figure | | | | pending: unmet after three attempts, the power run stops (R15, R19) |
| powered-down current | 50 nA | | | no figure | | pending, as above |
| buffer phase margin | 45° | 73.0° | 80.8° | 63.1° | schematic | met |
| bias start-up | 500 us | 5.6 us | 8.7 us | 3.2 us | schematic | met |
| buffer input gate current (project row) | 0.3 pA | | | 0.013 pA | schematic | met (the shunts' few fA; the hv model has no gate tunnelling) |
| logic_power current with en low (project row) | 15 nA | 0.065 nA | 0.0076 nA | 0.72 nA | schematic | met |
| code retained through en low, cleared by rst_n, reset held (project rows) | 1 | 1 | 1 | 1 | schematic | met |
| model against transistors | 1% | | | | | pending: model not built |
| logic bench, flow slack and violations | 0 | | | | | pending: not built |

Over the 30 samples at tt the thresholds' sigma is 0.66, 0.58 and 0.38% (low, mid, high), read from that CI's run
logs (sampler extracted), and every search trial of every run reached its strobe with the output latch agreeing with the StrongARM.

The power rows have no figure. The power run, with the synthesised sequencer on the kit's cells, stops with
"Timestep too small" 25 us in. Three attempts, recorded in doc/design_notes.md (logic supply and sequencer),
trace the stops to the kit's flip-flop on the kit's PSP model in ngspice 45: a toy of three kit flops stops the
same way at every setting tried. The rows stand in signoff/pending as unmet.

Every arbiter run gives the right code. The arbiter bench clock is a PULSE source with real 20 ns edges, so ngspice
meets each edge at a breakpoint (doc/design_notes.md, whole-circuit runs). An arbiter run ends one clock after valid
rises, and only the three runs that hold the boosted gate keep reltol 1e-4; the others run at 1e-3 with chgtol
1e-15, which keeps the StrongARM's decisions honest in long steps (design notes, comparator).

That CI took 40 minutes on 8 cores, with no other work on the machine. Its run folders' times (from the deck
written to the log's last line) add up to 272 minutes, 164 in the 19 arbiter runs and 86 in the 33 thresholds
runs, so 8 cores need 34 minutes for the runs alone. The longest are the slow arbiter runs. The CIs of 84d0c13 and
360ee6f, whose thresholds search started from an older first guess and took 15.2 trials a run against 13.6, took
35 and 40 minutes (254 and 275 minutes of runs) and printed the same figures in every other row. The CI time
stands in signoff/pending.

The datasheet (doc/datasheet.md) gives the blocks' own figures at each corner, and doc/design_review.rst maps each
finding of the reviews to its fix and the run that covers it. The plots are drawn by `scripts/plot_results.py`
(`make plots RUNS=...`), both from the CI run of commit 84d0c13 at tt, with the sampler extracted. The decision
plot is the arbiter run at 0.870 V: code 2 after 1.553 periods, with the run ending one clock after valid. vs_out
rests at the zero tap, 0.1 V, until the release. The band on vs_out during tracking is
comparator 3's kickback at each strobe.

![one decision](doc/decision_tt.png)

![transfer](doc/transfer_tt.png)

The drawn sampler core (layout/sampler.tcl, picture by `make layout-plot`):

![sampler layout](doc/sampler_layout.png)

## Running it

On a fresh machine of this project's kind (the kits, ngspice, Icarus, Yosys and `signoff` installed), from the
repository's root:

| command | what it does |
|---|---|
| `make decision` | builds the drawn sampler and the compiled and synthesised sequencer, then runs one whole decision of the IP on transistors at the typical corner: 2·V_OC = 0.870 V (`AMPLITUDE=` sets another), start one clock after an upward crossing |
| `bash .ci/run` | installs the Debian and Python packages it needs, builds everything from source, runs the unit tests, the RTL tests and `signoff run` on every configuration in signoff/, and prints signoff/pending |

`make decision` prints the build steps, then one line of the run's figures (`valid_time`, `code`, `code_error`,
`latency_cycles`, the held V_S on vs_out as `vs_out_v`, `gate_max_v`, `stress_max_v`, `electrode_min_v`) and the
arbiter rows that they meet, in about 4.5 minutes on one core (9 at 1.30 V, which runs at reltol 1e-4). At 0.870 V
it prints code 2, a latency of 1.553 periods and vs_out_v near 0.317 V. `make test` is what .ci/run calls. `make plots` redraws the PNG files in doc/ from the last sign-off run.

The project needs `signoff`, the sign-off command of this workplace. It runs the benches at the typical, slow and
fast corners with fixed-seed mismatch where a row asks for it, and holds each figure to the specification. Only
its last line `SIGNOFF PASS` is signed off. Until every row is met it ends `SIGNOFF OPEN`, and what stands open is
listed, with its reason, in signoff/pending, which CI prints.

The configuration is of kind `models`, and signoff does not check there that a corner is really simulated, that a
block is transistors or that a figure came from a simulation. Here the corners come from signoff's own model
headers (every deck uses `{vdd}` and no model or temperature of its own), every block in spice/ is made of the
kit's devices and standard cells at transistor level, and every figure is printed by ngspice or by a post script
that reads that run's ngspice output.

## Repository

| path | contents |
|---|---|
| spice/ | one block a file: sampler, port_switch, ota, bias, ladder, comparator, logic_power, and the top level bukvos |
| rtl/ | the sequencer |
| benches/ | ngspice decks, the bench harvester and rectifier, and the sequencer's d_cosim wrapper |
| scripts/ | the best-fit line, the stress scan, synthesis and netlist conversion, plots |
| tests/ | pytest tests of the scripts, Icarus benches of the sequencer (tests/rtl), test inputs (tests/cases) |
| signoff/ | the locked limits, the configuration and the open items |
| doc/ | datasheet, design review, design notes, plots |

Python packages: numpy and pytest (requirements.txt), matplotlib for plots only (requirements-plots.txt).
