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

- **The buffer's dead zone costs an offset.** vs starts each track phase at 0 V, below the buffer's 50 mV input
  floor, where the buffer output rests near 20 mV and its hv input pair's gate capacitance (about 1 pF) is no longer
  bootstrapped by the tail. vs lags vh/4 until the buffer comes into range, and the held V_S is low by a constant
  1.9 mV (slow), 3.0 mV (typical) and 6.6 mV (fast) in the transfer bench. The slope and linearity are not
  affected, but at fast the offset moves the low threshold by about +5% of 2·V_OC. Not fixed yet. The two cures
  are a buffer whose input works down to 0 V, or a vs reset level inside the buffer's range with the ladder taps
  moved by the same amount.

## Port switches

- **Equal port switches drive the low electrode below ground.** Cp's discharge current through the high electrode's
  switch returns through the low one. The pzp switch is now 200 um with a buf_8 driver and the pzn switch 30 um with
  a buf_1 driver, so pzp stays within 42 mV of ground at typical while pzn discharges from 2.99 V in 4 clocks.

- **The release dumped the pzp switch's channel charge into both electrodes.** With a 1 ns gate fall, the 200 um
  switch's channel charge drove pzp and pzn together to -86 mV for a nanosecond at the upward crossing, through
  pzn's switch. The pzp gate is now driven through 10 kOhm of rppd (4 ns) and the pzn gate through 300 kOhm of
  rhigh (20 ns), so the dip is 3 mV and pzp's switch is still on first at RESET entry.
- **An aborted RESET left pzp free.** After an abort pzp swung to 2·V_OC with pzn grounded, and the next RESET
  discharged Cp through pzp's wide switch against pzn's narrow one, driving pzn to -0.68 V (arbiter, 0.87 V,
  start 10 clocks before an upward crossing). The sequencer now holds rst_p with gnd_n from an abort until the
  next RESET, so Cp stays shorted.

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

## Comparator and ladder

- **Kickback offset.** The input pair's common source swings about 0.5 V during evaluation, and its gate charge
  landed on unequal source impedances: -1.3 mV offset with 10 kOhm on inp, -5.7 mV with 200 kOhm and 0.5 pF, and
  the tap jumping by 50 mV a clock. The inputs are now sampled on 200 fF hold caps with phases from a delayed clock.
- **Output buffer shoot-through.** The winning output rose through the next gate's threshold at microamp rates and
  drew 12 uA. Each output now has a pull-up gated by its own buffer.
- **Kit-cell leakage.** sg13g2_dlygate4sd3_1 alone leaked 8.7 nA at fast and 70 C, and the kit's inv, nand and nor
  0.4 to 2.8 nA each. Longer thin-oxide NMOS leak more, not less (L = 0.5 um leaks ten times L = 0.13 um). The
  comparator's gates are now its own, on hv devices, for 0.45 nA idle.
- **Offset sigma of 1.03 mV** with a 16 um² pair and 0.5 to 1 um² latch devices. It is 0.68 mV with 24 um² and 2 um².
- **Ladder current at fast is 144 nA** against the 100 nA budget, as rhigh is 25% low at bcs and falls further at
  70 C. The budget is not a row. It stands as a note in the datasheet.
- **A wrong-level output glitch.** In the thresholds bench the comparator's output rose to vdd for about 70 ns at
  the start of some evaluations with 13 mV of input against it, before falling to the right level. A bench that
  took the first edge read thresholds 5 to 8% low. The output latch's nodes held 1 to 2 fC, below ngspice's
  charge tolerance, so a long step could flip the latch unseen, and the latch was set from plain inverters that a
  common-mode rise of both StrongARM nodes could trip. The latch is now set and cleared only when one node is above
  about 0.6 V and the other below about 0.45 V (hv NAND and low-threshold hv inverter), with 20 fF on each latch
  node, and the pull-ups, which could fight each other in a common-mode rise, are gone. The comparator bench counts
  such glitches and finds none at any corner. The thresholds bench still reads each comparator through a kit
  flip-flop 5 us into the strobe, as the sequencer does.
- **Comparator evaluations stop ngspice.** In the thresholds bench ngspice stops with "Timestep too small" right after
  a strobe in about half of the runs (tt nominal at 4.606 ms, 0.45 us after a strobe, trouble node capture_mid).
  The comparator is not the cause. A trace of the device evaluations showed that a kit flip-flop capturing a slowly
  resolving output latch switches within a 1.3 to 7 ns step, and in the first Newton iteration the nodes of its
  master latch go to tens of volts and then to non-finite values, from which each smaller step restarts. PSP has no
  voltage limiting. The operating point also leaves each output latch balanced at mid-rail, so the first decision
  resolves slowly. A bench that clears the output latches with .ic and lets the flop's input move only at a source
  edge with a breakpoint ran 430 search trials at tt over 30 mismatch samples, and the nominal runs at slow and fast,
  without a stop. Bench fault. benches/thresholds.sp now clears the latches and has no kit flop at all: the bench
  reads the decision from the output latch itself (see Benches).

## Logic supply and sequencer

- **Kit latches broke the power-down budget.** Four sg13g2_dlhrq_1 leaked about 10.5 nA each at fast and 70 C, and
  the kit's nor2b, or2 and inverters another 8 nA, for 53 nA against 15 nA. Every always-on gate in logic_power is
  now the block's own on hv devices, for 0.72 nA.
- **Clamp gate leakage.** Fifteen thin-oxide clamps drew 13.7 nA of gate tunnelling current from their driver. The
  clamps are sg13_hv_nmos.
- **d_cosim time reversal.** ngspice stepped back by 8 ns after a digital event, and the Icarus shim stopped the run
  with "time reversal". The sequencer's time precision is now 100 ns, which the shim takes as its tick.
- **The synthesised sequencer does not simulate on transistors.** The 197-cell netlist on the kit's cell SPICE
  stops ngspice with "Timestep too small" within 40 us, with or without the analog blocks, with KLU or SPARSE,
  trap or gear, and any maximum step. In CI it stops 25 us in, 5 us after en rises, trouble node vref. A trial
  deck outside the project (power bench at fast with a 2 ns clock edge built from ten stacked PULSE slices, so that
  a breakpoint falls every 0.2 ns of each edge, trtol = 1 and KLU) ran through the powered-down millisecond and
  stopped at the upward crossing at 1.95 ms, trouble node clk, with the sequencer not yet started; the same deck with
  breakpoints every 2 ns through the ip_pos edges was still running when stopped. The thresholds bench's stops, a
  kit flop diverging in Newton within a long step, are the likeliest kind of cause, but it is not shown here. This
  is a failure still to mend (R15, R19), so the power rows have no figure.
- **Slow clock edges droop vdd_logic.** With a 200 ns clock edge the 45 flops' clock inverters drew 41 uA through
  the header, and vdd_logic fell from 1.2 to 0.91 V. The RTL view now takes clk through a kit buffer, and the
  synthesised view needs a clock input cell and more decoupling before the power bench can be trusted.

## Benches

- **A .meas param evaluated twice.** A deck with `.tran` in the netlist and `run` in `.control` ran the analysis
  twice in batch mode, and the second pass could not substitute a parameter into a `.meas param` line. Decks now
  either run `.tran` from the netlist with no `run`, or run `tran` from `.control` with the stop time passed in by
  `.csparam`.

- **Thresholds read off a ramp were strobes, not decisions.** The first thresholds bench ramped pzp and strobed the
  comparators every clock. The strobe that first read high set the figure, so six of fifteen finished samples gave
  the mid threshold to four digits alike (-6.11 or -6.16%) whatever the mismatch draw, and half the samples stopped
  in the kit capture flop (above). benches/thresholds.sp now searches each trip point on held levels: one sampled
  V_S a trial, held for four clocks after the peak, one strobe, the decision read from the StrongARM's split and the
  output latch, which must agree. The first level is where V_S meets the tap, the step then doubles outwards until
  the decision changes, and the bracket is halved to 0.1% of the trip point; each trial corrects the gain and offset
  guess from the V_S it held. Cp is driven by its open-circuit voltage, so the swing from release to peak is the
  level under test whatever the step. A first version also read each latch through a kit flop behind a gating
  source; that flop only repeated the latch's level, so it was dropped. Dropping it changed the mismatch draw of
  every later device, so the 30 samples below are not those of the CI of a33de4a (sigma 0.78, 0.55 and 0.46% there),
  while the nominal figures are unchanged to five digits. At tt (`signoff sim signoff/bukvos.toml thresholds
  --corner tt`, 31 runs, schematic) a run takes 11 to 20 trials for the three trip points and about 1.3 CPU-minutes,
  against 5 to 15 minutes a ramp run, and no run stops. Nominal errors are +2.64, +2.21 and +1.57% (low, mid, high);
  over 30 samples the sigma is 0.91, 0.54 and 0.40%. Read from the same runs' trial lines (the mean of the two
  bracket ends), the held V_S sits 3.6, 3.8 and 4.2 mV below 2·V_OC/4 at the nominal trip points, with a sigma of
  0.82 mV over the samples, and each comparator trips 0.66 to 0.94 mV (sigma) from its tap; together they predict
  0.94, 0.56 and 0.47%. Every nominal error is positive because of that V_S offset (the buffer's dead zone of R16,
  the slope and the tap drop).

## Whole-circuit runs

These come from arbiter runs at tt with 0.87 V unless a note says otherwise (schematic, sequencer RTL under
d_cosim), each started one clock after an upward crossing.

- **A clock without breakpoints stopped the arbiter.** The bench clock was a tanh of a sine with 200 ns edges, chosen
  so that ngspice would not restart its integration at every edge. In the idle sequence ngspice grew its step to
  3.5 to 5 us between edges, and one step landed in the middle of an edge with clk at 0.57 V, the RTL view's kit
  clock buffer in shoot-through and vdd_logic 70 mV down within the step. From there it stopped with "Timestep too
  small" (0.346 ms; with xtrtol = 7, 6.6 ms, and 2.3 ms at 0.435 V). Without that clock buffer the same clock ran
  to the end, but only because ngspice then stepped over the clock edges altogether, one point every 10 us, so the
  sequencer saw a clock sampled at the solver's steps. This was a bench fault. The clock is now a PULSE source with
  20 ns edges through 1 kOhm, which puts a breakpoint on each edge, and no arbiter run has stopped since.
- **The RTL view's clock buffer cost four times the CPU time.** With the PULSE clock the idle sequence took 38 points
  an edge with the kit buffer against 21 without, at twice the cost a point, and a whole decision took 21
  CPU-minutes (right code). No figure of the arbiter depends on that buffer, as the RTL view's flops have no analog
  clock pins, so benches/sequencer_rtl.sp now loads clk with 5 fF and no clock cell. The synthesised view keeps its
  own clock cells for the power bench.
- **XSPICE lowers trtol to 1.** ngspice does so whenever an XSPICE device is present, which makes the truncation test
  about as tight as Newton's own tolerance on nodes with a large charge. With the PULSE clock both settings finish
  with the same code, latency (1.553 periods) and held V_S (213.54 mV). The run took 15 minutes at trtol = 1 and 10
  at xtrtol = 7, and the boosted gate's 30 ps overshoot at switch-off read 2.052 and 2.042 V. The arbiter deck sets
  xtrtol = 7, the analog default that every other bench runs with.
- **reltol 1e-3 steps over the gate's overshoot.** At reltol 1e-3 a decision took half the CPU time with the same
  code, latency and V_S, but the overshoot at switch-off read 2.012 V against 2.042 V at 1e-4, and the same setting
  with the kit clock buffer still in place stopped at 5.3 ms. Only the runs that hold gate_drive (1.30 V from the
  standard start) keep the configuration's 1e-4. Tightening reltol only around the switch-off does not work: a 1.30
  V run at 1e-3 (ngspice on copies of the CI run folders of commit 43542fb) that stopped 60 us before the switch-off
  and resumed after `option reltol` set to 1e-4, 1e-5 or 1e-6 took the same 18169 points and read the same 2.4495 V
  (2.4638 V at 1e-4 throughout), as ngspice reads reltol only when tran starts. At 1e-3 the runs after a flip and at
  3.0 V read the same stress (3.144 against 3.147 V, 3.239 against 3.238 V) and electrode voltage (-38 against -37
  mV) as at 1e-4. One run alone at tt takes 270 s after a flip and 190 s at 3.0 V at 1e-3, and 480 s for the
  standard 1.30 V run at 1e-4.
