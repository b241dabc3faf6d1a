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
                                             vh ── C_A (1) ── vs ── C_B (3) ── vss     (vs reset by a T switch)
   vs ──[ota: two-stage Miller buffer, hv PMOS pair with its n-well on its source]── vs_out
   vref ──[ladder: 54 rhigh units]── taps 12, 17, 24 (32, the overrange tap, for comparator 3)
   vs_out, taps ──[comparator x3: PMOS-input StrongARM with sampled inputs]── cmp_low, cmp_mid, cmp_high
   clk, start, ip_pos, cmp ──[sequencer, on vdd_logic]── controls, code, load strobes, rect_off
   en ──[logic_power: hv PMOS header to vdd_logic, output clamps, hv retention latches on vdd]── vcr, valid, over
   [bias: beta multiplier with start-up] ── ota
```

## Results

RESULTS_TABLE

## Running it

On a fresh machine of this project's kind (the kits, ngspice, Icarus, Yosys and `signoff` installed), from the
repository's root:

| command | what it does |
|---|---|
| `make decision` | builds the sequencer for d_cosim and runs one whole decision of the IP on transistors at the typical corner, printing the code, the latency and the held V_S on vs_out (`vs_out_v`) for each amplitude and start phase that the arbiter rows name |
| `bash .ci/run` | installs the Python packages, builds everything from source, runs the unit tests, the RTL tests and `signoff run` on every configuration in signoff/, and prints signoff/pending |

`make test` is what .ci/run calls. `make plots` redraws the PNG files in doc/ from the last sign-off run.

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
