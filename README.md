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

The rows below come from the `.ci/run` of commit 9b494ab on a clean clone with an empty HOME. Its `signoff run
signoff/bukvos.toml` simulated the sampler as its extracted layout (the bootstrap rows as the margin copy of that
extraction, below) and every other block as a schematic with estimated wire loads, and `signoff run
signoff/sampler.toml` judged the drawn core alone (zero DRC errors, LVS match, slope on the extracted netlist at
every corner, both planted sampler faults caught, SIGNOFF PASS). Each cell is the worst over the row's runs at that
corner, read from that run's values.csv and logs under build/signoff/. Rows marked pending stand in signoff/pending
with their reasons. The two model rows come from `signoff sim signoff/bukvos.toml model --corner C -j 1` at each
corner on commit 15a186b, which no CI run has repeated yet.

| row | limit | tt | slow | fast | netlist | status |
|---|---|---|---|---|---|---|
| slope error of V_S against 2·V_OC | ±1.5% | -0.311% | -0.304% | -0.348% | extracted | met |
| deviation from the best-fit line | 0.5% FS | 0.0002% | 0.004% | 0.0008% | extracted | met, stretch 0.25% met |
| hold droop over 1 ms, referred to input | 20 mV | | | 1.59 mV | extracted | met |
| thresholds (low, mid, high), mean ± 3 sigma over 30 samples | ±8% | -2.30 to 2.87, -1.05 to 2.14, -0.73 to 1.47% | | | sampler extracted | met |
| thresholds (low, mid, high), nominal (project rows) | ±8% | +0.36, +0.54, +0.32% | +0.27, +0.52, +0.33% | +0.46, +0.64, +0.30% | sampler extracted | met |
| code, one amplitude per bin (0.435, 0.652, 0.870, 1.30 V) | 0 | 0, 0, 0, 0 | | | sampler extracted | met |
| latency, one amplitude per bin | 2 periods | 1.553 at each | | | sampler extracted | met |
| code, 0.663 and 0.843 V | 0 | 0, 0 | 0, 0 | 0, 0 | sampler extracted | met |
| latency, 0.663 and 0.843 V | 2 periods | 1.553 | 1.553 | 1.553 | sampler extracted | met |
| boosted gate at 1.30 V | 2.62 V | 2.478 V | 2.362 V | 2.588 V | sampler extracted | met |
| device stress at 1.30 and 3.0 V | 3.3 V | 3.146, 3.239 V | 3.154, 3.229 V | 3.130, 3.250 V | sampler extracted | met |
| start in a negative half after a flip, 1.30 V: stress, lowest electrode (project rows) | 3.3 V, -0.1 V | 3.143 V, -38 mV | 3.150 V, -28 mV | 3.128 V, -50 mV | sampler extracted | met |
| port switch: RESET of a Cp flipped to 3.2 V, clocks to 0.1 V and lowest electrode (project rows) | 4 clocks, -0.1 V | 1.56, -38 mV | 3.31, -29 mV | 1.00, -50 mV | schematic | met |
| boosted Vgs over vdd, starts and restarts (project row) | at least 0.9 | 0.926 | 0.923 | 0.922 | margin copy of the extraction | met |
| boosted Vgs over vdd, 30 mismatch samples (project row) | at least 0.9 | | 0.922 to 0.924 | | margin copy of the extraction | met |
| active current | 1000 nA | no figure | | | | pending, tool: the kit's flip-flop stops ngspice; the two rows below stand in, 346.8 nA together |
| active current but the sequencer's cells (project row) | 850 nA | 223.6 nA | | | sampler extracted | met |
| active current of the sequencer's cells (project row) | 150 nA | 123.2 nA | | | kit typical Liberty, clock input cell on transistors | met |
| powered-down current, worst retained state | 50 nA | | | 7.92 nA | sampler extracted | met |
| buffer phase margin | 45° | 73.0° | 80.8° | 63.1° | schematic | met |
| bias start-up | 500 us | 5.6 us | 8.7 us | 3.2 us | schematic | met |
| buffer input gate current (project row) | 0.3 pA | | | 0.013 pA | schematic | met (the shunts' few fA; the hv model has no gate tunnelling) |
| logic_power current with en low (project row) | 15 nA | 0.065 nA | 0.0076 nA | 0.72 nA | schematic | met |
| code retained through en low, cleared by rst_n, reset held (project rows) | 1 | 1 | 1 | 1 | schematic | met |
| model against transistors, buffered V_S at 0.4 to 1.2 V | 1% | 0.0103% | 0.0150% | 0.0169% | model from block runs (sampler extracted) against transistors | met |
| slope of the model's held V_S (project row) | ±1.5% | -0.299% | -0.280% | -0.355% | model from block runs | met |
| logic bench failures (project row logic_bench) | 0 | 0 | | | model at design values, Icarus reset test | met in `signoff sim` at tt, not yet in a CI run |
| stock flow on the sequencer: setup and hold slack at slow and fast with a 5% derate, route and antenna violations | 0 ns, 0 ns, 0 | | | | routed | not in that CI, met in the single runs below |

Over the 30 samples at tt the thresholds' sigma is 0.86, 0.53 and 0.37% (low, mid, high), read from that CI's run
logs (sampler extracted), and every search trial of every run reached its strobe with the output latch agreeing
with the StrongARM.

The kit's flip-flop (sg13g2_dfrbpq_1 on psp103.osdi) does not run through a decision in ngspice 45, so the active
current comes in two parts whose limits add up to the specification's 1000 nA. `power_active` runs one whole
decision at 0.870 V with the sequencer's RTL under d_cosim behind its kit output cells and takes vdd's and V_REF's
current from start to valid (127.0 nA from vdd, 96.6 nA from V_REF). `sequencer_power` simulates the same decision
in Icarus on the sequencer's netlist, reads its VCD into OpenSTA's report_power with the kit's typical Liberty, and
takes the current of the cells on the clock port at the bench's 20 ns edge from a transistor run of those cells.
OpenSTA counts the flops' unconditioned clock power on top of the state-dependent groups, so that figure is about
42 nA high (design notes, logic supply and sequencer). The powered-down run holds the whole IP with the sequencer's
cells on transistors and en low throughout, so no kit flop is ever powered, and starts the retention and comparator
latches at code 3 with over and valid set. At fast the 7.92 nA splits as V_REF 2.44, comparators 3.02, logic_power
0.95, sampler 0.83, bias 0.33, buffer 0.20 and port switch 0.14 nA.

The CI above ran on the synthesised netlist. The sequencer now goes through the kit's stock OpenROAD flow (`make
flow`), and both power benches read its routed netlist. Single runs of the three benches that this changes
(`signoff sim ... -j 1`, not a CI) gave:

| bench | figure | synthesised netlist (CI of 9b494ab) | routed netlist |
|---|---|---|---|
| flow | worst setup slack, slow and fast, 5% derate | | 9154.7 ns (slow) |
| flow | worst hold slack, slow and fast, 5% derate | | 0.132 ns (fast) |
| flow | route and antenna violations | | 0 |
| sequencer_power | active current of the sequencer's cells | 123.2 nA | 137.4 nA |
| power | powered-down current at fast | 7.92 nA | 6.56 nA |

The sequencer's current rose with its clock tree (20.6 nA against the one clock buffer's 8.4 nA) and port
buffers. The powered-down current fell because each comparator output now drives one input buffer rather than
three gates (comparators 1.66 nA against 3.02 nA). The design notes (stock flow and the routed sequencer) give the
details.

Every arbiter run gives the right code. The arbiter bench clock is a PULSE source with real 20 ns edges, so ngspice
meets each edge at a breakpoint (doc/design_notes.md, whole-circuit runs). An arbiter run ends one clock after valid
rises, and only the three runs that hold the boosted gate keep reltol 1e-4; the others run at 1e-3 with chgtol
1e-15, which keeps the StrongARM's decisions honest in long steps (design notes, comparator).

The bootstrap rows run on a margin copy of the drawn core that `make margin` writes: signoff's own extraction of
the core with 20 fF added from gate and from top to pgate, the node that holds the top-gate device off. The bench
starts the switch in RESET at 0.26 and 1.30 V and restarts it with pzp at 1.30 V after one clock and after 100 ns,
the worst case at every corner.

That CI took 34 minutes on 8 cores and 236 CPU-minutes, with `make crossings` running at nice 19 beside it. The CI
of commit ccbc03f, which changed documents only, printed the same figure in every row and took 35 minutes and 247
CPU-minutes with nothing else on the machine. The CI time stands in signoff/pending.

The datasheet (doc/datasheet.md) gives the blocks' own figures at each corner, and doc/design_review.rst maps each
finding of the reviews to its fix and the run that covers it. The plots are drawn by `scripts/plot_results.py`
(`make plots RUNS=...`), both from the CI run of commit 9b494ab at tt, with the sampler extracted. The decision
plot is the arbiter run at 0.870 V: code 2 after 1.553 periods, with the run ending one clock after valid. vs_out
rests at the zero tap, 0.1 V, until the release. The band on vs_out during tracking is
comparator 3's kickback at each strobe.

![one decision](doc/decision_tt.png)

![transfer](doc/transfer_tt.png)

The drawn sampler core (layout/sampler.tcl, picture by `make layout-plot`):

![sampler layout](doc/sampler_layout.png)

## Running it

On a fresh machine of this project's kind (the kits, ngspice, Icarus, Verilator, Yosys, OpenROAD with its flow
scripts in $FLOW_HOME and `signoff` installed), from the repository's root:

| command | what it does |
|---|---|
| `make decision` | builds the drawn sampler, the compiled sequencer and the routed one, then runs one whole decision of the IP on transistors at the typical corner: 2·V_OC = 0.870 V (`AMPLITUDE=` sets another), start one clock after an upward crossing |
| `make flow` | runs the kit's stock OpenROAD flow on the sequencer into build/flow, in about 90 s on one core |
| `make model` | builds the real-number model under Verilator into build/model/ (model/README.md); `all` builds it too |
| `make energy`, `make model-linearity`, `make model-phases` | the records run on the model with parameters from the model bench at tt (doc/model_records.md) |
| `bash .ci/run` | installs the Debian and Python packages it needs, builds everything from source, runs the unit tests, the RTL tests and `signoff run` on every configuration in signoff/, and prints signoff/pending |

`make decision` prints the build steps, then one line of the run's figures (`valid_time`, `code`, `code_error`,
`latency_cycles`, the held V_S on vs_out as `vs_out_v`, `gate_max_v`, `stress_max_v`, `electrode_min_v`) and the
arbiter rows that they meet, in about 5 minutes on one core (4 min 52 s in a fresh clone of commit 6297d0f; 9 at
1.30 V, which runs at reltol 1e-4). At 0.870 V
it prints code 2, a latency of 1.553 periods and vs_out_v near 0.317 V. `make test` is what .ci/run calls. `make plots` redraws the PNG files in doc/ from the last sign-off run.

The project needs `signoff`, the sign-off command of this workplace. It runs the benches at the typical, slow and
fast corners with fixed-seed mismatch where a row asks for it, and holds each figure to the specification. Only
its last line `SIGNOFF PASS` is signed off. Until every row is met it ends `SIGNOFF OPEN`, and what stands open is
listed, with its reason, in signoff/pending, which CI prints.

The configuration is of kind `models`, and signoff does not check there that a corner is really simulated, that a
block is transistors or that a figure came from a simulation. Here the corners come from signoff's own model
headers (every deck uses `{vdd}` and no model or temperature of its own), every block in spice/ is made of the
kit's devices and standard cells at transistor level, and every figure is printed by ngspice or by a post script
that reads that run's ngspice output. The one exception is `sequencer_power`, a command with no corner, whose figure
is OpenSTA's report_power on the kit's typical Liberty plus one ngspice run of the clock input cells, both made
inside that command from an Icarus simulation that it also runs. The other is `flow`, also a command with no
corner, whose slacks are OpenSTA's on the routed sequencer at the kit's slow and fast Liberty with a 5% derate, and
whose violations are counted from the flow's own route and antenna reports. The model bench is a command too: it runs its own
ngspice decks through signoff's header and netlist for the corner (the sampler extracted), builds the model's
parameters from them, and prints the model's figures from Verilator runs of that model beside a transistor run in
the same folder. The command `logic`, with no corner, counts the failed cases of the Verilator bench around the
model (tests/logic/logic_tb.sv, every block at its design value) and of the Icarus reset test, and builds both
itself (design notes, logic bench).

## Repository

| path | contents |
|---|---|
| spice/ | one block a file: sampler, port_switch, ota, bias, ladder, comparator, logic_power, and the top level bukvos |
| rtl/ | the sequencer |
| flow/ | the sequencer's configuration, constraints, power grid and hooks for the stock OpenROAD flow |
| model/ | the real-number model of the IP with the bench harvester, under Verilator |
| benches/ | ngspice decks, the bench harvester and rectifier, the sequencer's d_cosim wrapper, and the Icarus bench of the sequencer's power run |
| scripts/ | the model bench and the model's records, the best-fit line, the stress scan, the flow script and its slack and violation report, the routed netlist's SPICE view, the sampler's margin copy, the sequencer's power analysis, the files a bench reads from build/, plots |
| tests/ | pytest tests of the scripts, Icarus benches of the sequencer (tests/rtl), the Verilator bench around the model (tests/logic), test inputs (tests/cases) |
| signoff/ | the locked limits, the configuration and the open items |
| doc/ | datasheet, design review, design notes, the model's records, plots |

Python packages: numpy and pytest (requirements.txt), matplotlib for plots only (requirements-plots.txt).
