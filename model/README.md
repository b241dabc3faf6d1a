# Bukvos real-number model

The model is Bukvos in SystemVerilog reals, run by Verilator 5.046 (`--binary --timing`). It holds the bench
harvester and rectifier, the IP's analog blocks as the equations below, and the RTL sequencer from rtl/sequencer.sv
unchanged, which the Makefile reads by path. Every analog parameter comes from a block simulation that the model
bench (scripts/model_bench.py) makes at the corner under test, so the model of one corner is the circuit of that
corner, sampler extracted. We use it for records too long for CI and for the logic's self-checking bench.

## How it runs

The harvester owns the two electrodes. Everything else that touches them (the bench rectifier, the port switches,
the port clamps) is a Norton equivalent to ground, and Cp is stepped by backward Euler between solves, with I_p's
charge over each interval taken exactly from its sine. The electrodes are solved every 1 us and again at every
instant that rect_off, rst_p, gnd_n, sample or mid_rst changes, so each switch acts at its own time and not on the
grid. The zero-current detector, the bench clock and the hook times also switch at their exact instants. The
sampler, buffer and energy meter follow each solve. A decision of 10 ms takes about 10 ms of CPU time.

For example, at 2·V_OC = 0.870 V with a start one clock after an upward crossing, the model returns code 2 after
1.553 periods with vs_out at 0.31658 V (tt parameters), as the transistor arbiter run does (1.553 periods, 0.317 V).

## Blocks

| file | block | equations |
|---|---|---|
| harvester.sv | piezo element | I_p = I_pk sin(2π·200 Hz·(t − crossing)), I_pk = 2·V_OC·π·200 Hz·22 nF, into Cp = 22 nF between pzp and pzn; ip_pos high while I_p > 0 |
| rectifier.sv | bench full bridge with flipping, port clamps | closed: the electrode that I_p drives held at min(2.3·2·V_OC, 3.2 V) and the other at 0 V, 200 Ohm a side; open while rect_off; each electrode clamped at 3.2 V through 20 Ohm |
| port_switch.sv | electrode grounding switches | on-resistance to vss while rst_p (pzp) or gnd_n (pzn) |
| sampler.sv | bootstrapped switch, hold and divider | switch on: vh = pzp and vs moves by gain·Δvh; switch-off: vh and vs step by an amount that is linear in the held level between three measured levels; hold: constant droop; mid_rst: vs = zero tap, released at zero tap + offset |
| buffer.sv | unity-gain buffer | vs_out = offset + gain·vs once the start delay after bias_en has passed, 0 V before and while off |
| ladder.sv | rhigh ladder | five measured taps while enabled (bias_en), the overrange tap on the high output while select_over; vref on every tap while off |
| comparator.sv | StrongARM with output latch | on each rising strobe, out = vs_out > tap + trip offset; held between strobes |
| logic_power.sv | header, clamps, retention | en low resets the sequencer and clamps its outputs; vcr, valid and over are latches on vdd, written by load_code and load_valid and cleared by rst_n alone |
| energy_meter.sv | bench instrument | harvest = rectified level × ∫\|I_p\| dt; missed harvest over rect_off; ½·Cp·v² at each grounding of Cp; time with bias_en high |
| model_top.sv | the IP with its bench | bench clock (32.768 kHz, first rising edge at 10 us), en and rst_n from the hook times, the blocks above and the sequencer |
| model_run.sv | decisions for the model bench and the records | one line of figures per decision |

The model leaves out what the comparison does not need: the sampling switch's on-resistance (about 5 us on vh,
which costs nothing at the peak), the sampler's 2.4 pF load on Cp (0.01%), the buffer's settling and its overshoot
during start-up (the transistor buffer reaches 0.31 V for a 0.2 V input at slow), comparator kickback and decision
time, and mismatch. The parameters are nominal.

## model_top

Hooks, set by the bench at time 0 (times in us, negative for never):

| hook | type | meaning |
|---|---|---|
| amplitude | real, V | 2·V_OC |
| crossing | real, us | time of an upward zero crossing of I_p, which sets the harvester's phase |
| stop_at | real, us | I_p stops; ip_pos then stays at its last level |
| glitch_at | real, us | ip_pos inverted for one clock period (30.52 us) from this time |
| buffer_delay | real, us | buffer start delay after bias_en; negative takes the extracted buffer_start_us |
| buffer_start_level | real, V | vs_out during the start delay (0 V by default; vdd for a buffer that starts high) |
| en_low_at, en_high_at | real, us | en low from the first time until the second |
| rst_low_at, rst_high_at | real, us | rst_n low from the first time until the second |
| start | logic | a rising edge requests a decision |
| +params=FILE | plusarg | parameter file ("name value" a line) from the model bench; without it every block takes its design value, and with it a missing name stops the run |

Ports:

| port | direction | type | meaning |
|---|---|---|---|
| amplitude, crossing, stop_at, glitch_at, buffer_delay, buffer_start_level | in | real | hooks above |
| en_low_at, en_high_at, rst_low_at, rst_high_at | in | real | hooks above |
| start | in | logic | decision request |
| clk | out | logic | the bench clock that the sequencer runs on |
| ip_pos | out | logic | the detector output that the sequencer sees, glitch included |
| vcr[1:0] | out | logic | ratio code from the retention latches |
| valid | out | logic | high once a code is latched, until the next start |
| over | out | logic | 2·V_OC passed the overrange tap during the last decision |
| rect_off | out | logic | rectifier held open |
| vs_out | out | real, V | buffered V_S |
| vs, vh | out | real, V | divider output and hold node |
| pzp, pzn | out | real, V | electrodes |
| bias_en, sample | out | logic | bias enable and sampling switch gate, after the clamps |
| harvested, missed, dumped | out | real, J | energy meter totals since time 0 |
| active_us | out | real, us | total time with bias_en high |

## Parameters

The model bench writes model_params.txt into its run folder, and `make energy` and the other records copy the tt
one to build/model/params_tt.txt.

| name | unit | from |
|---|---|---|
| port_switch_r_p, port_switch_r_n | Ohm | port switch deck: 50 mV on each electrode, gates at vdd |
| sampler_gain | V/V | sampler deck: vs against vh over a 500 us ramp from 0 V to the level, mean of three levels |
| sampler_offset | V | sampler deck: vs 19 us after the release, less the ladder deck's zero tap |
| sampler_level_N, sampler_step_vh_N, sampler_step_vs_N | V | sampler deck: held level and the step on vh and vs across the switch-off, at 0.26, 0.78 and 1.30 V |
| sampler_droop_vh, sampler_droop_vs | V/s | sampler deck: fall of vh and vs over 200 us of hold while pzp falls, largest of the three levels |
| buffer_gain, buffer_offset | V/V, V | buffer deck: line through a DC sweep of 0.10 to 0.45 V |
| buffer_start_us | us | buffer start deck: enable to the last entry of vs_out into 1 mV of its final level |
| ladder_zero, ladder_low, ladder_mid, ladder_high, ladder_over | V | ladder deck: operating point with the comparators on the taps |
| comparator_low_offset, comparator_mid_offset, comparator_high_offset | V | comparator deck: trip point less the tap, by bisection to 8 uV |

The sampler and transfer decks load the buffer with its three comparators, 0.5 pF and the 20 fF wire of vs_out.

## Model bench

`signoff sim signoff/bukvos.toml model --corner C` runs the seven decks above through the corner's header and
netlist (the sampler as its extraction), writes the parameters, runs the model at the nine transfer levels and at
0.4, 0.6, 0.8, 1.0 and 1.2 V, and runs the transistor transfer (sampler, buffer and its load, the harvester sine and
the transfer bench's switch timing) at those five levels. vs and vs_out are read 150 us after the switch opens in
both. It prints the parameters, then `error_pct` (largest |model − transistors| / transistors of vs_out over the five
levels), `slope_error_pct` and `deviation_pct_fs` (the model's held V_S, as scripts/transfer_fit.py fits it) and
`offset_mv`. A run takes about 50 CPU-seconds, most of it in the transistor transfer and the comparator search. It
fails when a deck stops, a measure is missing, an operating point falls back to a transient one, or the model does
not finish a decision.

model_run takes these plusargs, with the arbiter bench's defaults: `+amplitude`, `+crossing` (300), `+start` (one
clock after the crossing), `+stop`, `+glitch`, `+buffer_delay`, `+en_low` (0), `+en_high` (20), `+rst_low` (0),
`+rst_high` (60), `+hold_after` (150 us), `+decisions` (1), `+spread` (0 us) and `+seed` (1). After the first
decision each start waits for bias_en to fall, one clock, and a uniform draw from a fixed-seed generator over
`+spread`.
