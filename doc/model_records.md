# Model records

These records are too long for CI, so they run on the real-number model (model/README.md) and not on transistors.
Every figure here comes from the model. Its parameters are those of the model bench at tt, taken from block
simulations with the sampler extracted and every other block schematic, in the run that `make energy` makes first
(`signoff sim signoff/bukvos.toml model --corner tt -j 1 --out build/model/bench_tt`, error_pct 0.0103%, model
slope error -0.299%). The parameters are nominal, so nothing below includes mismatch or noise.

All three records were made on commit 15a186b:

| command | what it writes |
|---|---|
| `make energy` | build/energy/energy.csv, and doc/energy.png drawn by scripts/plot_energy.py |
| `make model-linearity` | the fit below, on standard output |
| `make model-phases` | the counts below, on standard output |

## Energy per decision

A decision costs the harvester energy in three ways, each given as a share of the energy that the rectifier would
deliver over the two periods from the start:

- the charge dumped from Cp at RESET: ½·Cp·v² at the moment the port switches ground Cp, which the bench rectifier
  has just flipped to 2.3·2·V_OC;
- the harvest missed while rect_off holds the rectifier open, taken as the rectified level times the charge that
  I_p moves in that time;
- the IP's own supply energy, the active current times the time with bias_en high (8.67 ms for a start one clock
  after an upward crossing, through the 32 clocks of SHOW). The current is that of the CI of commit 9b494ab at tt
  (README, results): 127.0 nA from vdd and 96.6 nA from V_REF (power_active) and 123.2 nA of the sequencer's cells
  (sequencer_power), so 358.2 nW at 1.20 V and 0.600 V.

Each decision starts one clock after an upward crossing, as the arbiter bench does.

| 2·V_OC | code | harvest over two periods | dumped at RESET | missed while open | own supply | total |
|---|---|---|---|---|---|---|
| 0.26 V | 0 | 13.7 nJ | 28.8% | 50.7% | 22.7% | 102.1% |
| 0.42 V | 0 | 35.7 nJ | 28.8% | 50.7% | 8.7% | 88.1% |
| 0.66 V | 1 | 88.2 nJ | 28.8% | 50.7% | 3.5% | 83.0% |
| 0.86 V | 2 | 149.7 nJ | 28.8% | 50.7% | 2.1% | 81.5% |
| 1.06 V | 2 | 227.4 nJ | 28.8% | 50.7% | 1.4% | 80.8% |
| 1.30 V | 3 | 342.1 nJ | 28.8% | 50.7% | 0.9% | 80.4% |

The table in build/energy/energy.csv has every 40 mV from 0.26 to 1.30 V.

![energy per decision](energy.png)

The dumped and missed shares do not depend on the amplitude, because both scale with (2·V_OC)² as the harvest
does. The dumped share is ½·Cp·(2.3·A)² against 4·(2.3·A)·Cp·A, which is 2.3/8. The rectifier stays open from
three clocks after a downward crossing until the code latches twelve clocks after the next one, about one period of
the two. The supply share falls as 1/(2·V_OC)², and at 0.26 V a decision costs slightly more than the two periods
harvest.

## Linearity

`make model-linearity` runs one decision at every 10 mV from 0.26 to 1.30 V (105 points) and fits the held V_S,
150 us after the switch opens, as scripts/transfer_fit.py does.

| figure | model, tt | limit |
|---|---|---|
| slope error from 1/4 | -0.2990% | ±1.5% |
| largest deviation from the line | 0.00022% FS | 0.5% FS (stretch 0.25%) |
| V_S at 2·V_OC = 0, from the fit | 99.706 mV | |

The transfer bench on transistors gives -0.311% and 0.0002% FS at tt on nine points (CI of commit 9b494ab).

## Decisions at random phases

`make model-phases` runs 500 decisions at each of 0.435, 0.652, 0.870 and 1.30 V (one per bin) and 0.663 and
0.843 V (12% either side of the middle threshold), each started at a uniform random phase (seed 1) once the
previous one has ended. The code is held against the ideal thresholds 0.533, 0.753 and 1.065 V.

| figure | result |
|---|---|
| decisions | 3000 |
| wrong codes | 0 |
| latency, shortest | 0.635 periods |
| latency, mean | 1.138 periods |
| latency, longest | 1.634 periods, against 2 |

| latency (periods) | 0.6 | 0.7 | 0.8 | 0.9 | 1.0 | 1.1 | 1.2 | 1.3 | 1.4 | 1.5 | 1.6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| decisions | 204 | 294 | 294 | 306 | 294 | 312 | 258 | 288 | 312 | 306 | 132 |

The slowest starts come about 12 clocks before an upward crossing. RESET then begins in the last clocks of the
negative half-period, ip_pos rises less than 13 clocks after its entry, and the sequencer abandons it and waits for
the next negative half-period, so the decision takes 1.634 periods against 1.553 for the arbiter bench's start one
clock after an upward crossing.
