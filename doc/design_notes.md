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

- **The buffer's dead zone cost an offset.** vs started each track phase at 0 V, below the buffer's input floor,
  where the loop is out of regulation and the input pair's tail no longer sits one Vsg above the input. A DC sweep of
  the loaded follower (schematic, one-off deck) puts that floor at 20 to 40 mV at tt and slow and near 50 mV at
  fast, where Vsg moves by 20 mV between 0 and 60 mV of input, and the top of the range at about 0.46 V at slow
  (0.1 mV of error at 0.44 V). The pair's 1 pF of gate capacitance then took charge from vs until the buffer came
  into range, and the held V_S was low by 1.9 mV (slow), 3.0 mV (typical) and 6.6 mV (fast), which moved the low
  threshold by +5.5% at fast. vs now resets to the ladder's tap 9 (V_REF/6, 0.1 V) through the same T switch, so
  the buffer is balanced when vs is released, and every threshold tap moves up by the same 9 units (taps 21, 26,
  33 and 41). V_S spans 0.1 to 0.43 V. The held V_S now sits 0.24 mV (tt), 0.15 mV (slow) and 0.30 mV (fast)
  below the zero tap plus 2·V_OC/4 at the transfer bench's offset, and the nominal threshold errors fell from
  +5.5/+4.3/+2.9% to +0.57/+0.77/+0.44% at fast (`signoff sim signoff/bukvos.toml transfer` and `thresholds`,
  each corner, schematic). The ADC that reads vs_out must subtract V_REF/6.
- **The boost capacitor leaked at fast with the sequencer's timing.** The sequencer closes the sampling switch at
  clock 6 of RESET, up to 2.3 ms before the release, so the boost capacitor holds for up to 4.8 ms. The transfer
  bench now closes the switch 2.3 ms before the release and prints the boost voltage 1 us before the peak. With
  0.45 um hv devices on the gate node it was 1.141 V at fast for 1.30 V (0.865 vdd, against 1.19 V at 0.26 V),
  because Mgate_off leaked 15 pA and Mcharge_top 5.5 pA at the peak (DC operating point at fast, 70 C, gate at
  2.44 V). At tt the boost fell only from 1.156 to 1.137 V over the range, which is the share of the gate's
  fixed capacitance. Both devices now have L = 1 um (1.3 and 1.1 pA), and the boost at the peak is at least
  1.200 V at fast (0.91 vdd). Slope and deviation moved by less than 0.01% at every corner.

- **The bootstrap started on a race.** When sample rose, Mkick (hv NMOS, 0.3/0.45) pulled pgate down to bottom
  while Mpgate_up (hv PMOS, 0.3/0.45, gate on the gate node, still low) held pgate at top. The current of that fight
  ran into bottom, which nothing holds once Mcharge_bottom lets go, so bottom crept up, Mkick lost its drive and the
  gate never rose. On the extracted core this took only 5 fF between gate and pgate at slow (Layout, below), and the
  skewed corner (slow NMOS, fast PMOS, 1.08 V, 0 C) is worse still, as both the start and the turn-off set an NMOS
  against a PMOS. benches/bootstrap.sp, run on the old circuit with 20 fF from gate and from top to pgate
  (schematic, slow), never lifted the gate above 0.10 V. A wider Mkick (1/0.45) against Mpgate_up as a weak keeper
  (0.3/3) did start, but then the turn-off hung (next item), so the keeper went altogether. pgate is now held in
  hold by Mpgate_hold, an hv PMOS (1/0.45) from vdd with its well on top. Mpgate_hold and Mkick (now 1/0.45) share
  their gate, sample_late, so they form an inverter whose pull-down goes to bottom: Mpgate_hold is off once Mkick
  is on, and pgate goes to bottom against nothing but leakage, whatever the coupling. In hold pgate sits at vdd,
  which is also top's level there, so Mtop_gate is off. In track pgate follows bottom, and at 2·V_OC = 1.30 V and
  vdd = 1.08 V it is 0.22 V above vdd, too little to turn Mpgate_hold on. Above vdd plus a threshold, out of
  range, Mpgate_hold would start to draw from bottom into vdd.
- **A weak keeper hung the turn-off.** With the margin copy's 20 fF, the falling gate and top dragged pgate to
  -0.4 V when sample fell. Mtop_gate then stayed on against Mgate_off, top sat at 0.63 V instead of vdd, and the
  0.3/3 keeper, with its gate only 0.6 V below top, could not lift pgate. A restart after a 100 ns hold then gave
  Vgs of 0.46 vdd at slow and 0.37 vdd at the skewed corner (bootstrap bench, schematic margin copy). Mpgate_hold
  pulls pgate to vdd as soon as sample_late falls, so the gate is at 0 V within 10 ns and top back at vdd at the skewed
  corner.
- **A slow edge of sample let the kick overlap Mgate_off.** With Mkick and Mpgate_hold on sample itself and the
  bench's phases coming straight from a source with a 10 ns edge (see the bench below), one mismatch sample of 30 at
  slow (sample 21) read 0.866 vdd at the peak after the start in RESET, while its restarts read 0.936 vdd. During
  the edge Mkick turned Mtop_gate on while sample_b, which follows sample through the block's inverter, still held
  Mgate_off on, and the two drained top before Mcharge_top let go. Mkick and Mpgate_hold now take sample_late, a
  second inverter after sample_b, so the kick starts only once Mgate_off and Mcharge_bottom are off. The same 30
  samples then read 0.9224 to 0.9236 vdd.
- **A failed operating point looked like a boost leak.** In `make crossings` trials of the bootstrap bench over 30
  samples, one sample at the skewed corner (sf_cold_low, sample 17) read 0.851 vdd at the peak after the start in
  RESET, and one at ss with bcs passives (ss_passives_bcs, sample 4) 0.836 vdd, with the boost falling by 13 mV/ms
  while pzp was grounded. In RESET top sits 20 to 60 mV below vdd, so Mpgate_hold's source at vdd is slightly above
  its well on top, and a trial with the well moved to vdd seemed to cure it. It did not: with the well on vdd,
  ss_passives_bcs still missed in one sample (12, at 0.852 vdd). That run alone of its 31 printed "Transient op
  started". The 54 rhigh units make the operating point near-singular ("singular matrix" on ladder nodes), gmin and
  source stepping both failed, and the transient operating point that ngspice fell back on left zero at 57 mV
  instead of 100 mV and vh at 11 mV. pzp and vh are tied to nothing but leakage and 22 nF, so that start carried
  through the run. The same deck with 0 V ammeters on the boosted nodes happened to converge, and its boost held at
  1.0157 V from 1 ms to 2 ms, with every device current on top and on the gate below 10 fA, so nothing leaks.
  benches/bootstrap.sp now sets a .nodeset on every ladder node at its share of V_REF, and the operating point
  converges by dynamic gmin stepping. With it, and the well still on vdd, ss_passives_bcs read 0.9101 to 0.9113 vdd
  and sf_cold_low 0.9210 to 0.9217 vdd over their 30 samples. Decks of the two first seeds on the well-on-top copy read 0.922 and 0.912 vdd,
  so those misses cannot be shown to be a leak either. The well stays on top: with it on vdd, Mpgate_hold's drain
  would forward-bias into vdd once pgate, which follows bottom in track, passes vdd by a diode drop in overrange.
  The crossings table (doc/crossings.md) holds the bootstrap bench at every case on this circuit.
- **An lv foot switch in the ladder stopped the transfer bench.** The well trial above, run while the ladder's foot
  switch was still an lv NMOS (2/0.13), stopped the transfer bench of signoff/sampler.toml at fast with "Timestep
  too small" at 100.005 us, on the first edge of sample, trouble node xladder.n8. Nothing moves in the ladder before
  it (n8 and zero hold to a nanovolt over the 60 us before the edge), so the report names a node that failed the
  Newton test, not one that was disturbed. With only that foot switch put back the stop recurs at the same time
  and node, and the same deck runs through with the foot switch replaced by a 400 Ohm resistor, with the rhigh
  units as plain 111 kOhm resistors, at maxord = 1, or with the phases driving the sampler without the kit
  inverters. It takes the sample edge and the lv PSP switch at the foot of the r3_cmc string (about 50 uV across
  it) together. The foot switch has been a thick-oxide NMOS (4/0.45) since it was changed for its off leakage
  (Comparator and ladder), and no bench has stopped this way since, so no setting was added. A bench that goes back
  to an lv switch at the ladder foot should expect this stop.
- **The margin coupling costs boost charge.** pgate swings from vdd in hold to bottom in track while the gate swings
  from 0 to top, so 20 fF from gate to pgate takes 2·vdd·20 fF from the boost capacitor, and 20 fF from top
  another vdd·20 fF. With one unit (497 fF) that alone holds Vgs near 0.87 vdd, and the schematic margin copy gave
  0.86 to 0.87 vdd at slow and at the skewed corner with the start already fixed. Two units gave 0.886 vdd on the
  extracted margin copy. The boost capacitor is now three units (1.5 pF), which gives 0.922 vdd at worst at the
  signoff corners (table below). It cannot grow further, as the gate at 1.30 V must stay below 2.62 V at fast: the transfer bench on the
  extracted core reads a boost of 1.272 V (0.964 vdd) just before the peak at fast, so the gate sits at 2.572 V
  there before any switch-off overshoot. The arbiter run at 1.30 V, one clock after an upward crossing (`signoff
  sim signoff/bukvos.toml arbiter --corner tt --at amplitude=1.30 --at start_offset=30.52e-6`, and the same at
  `--corner fast`, sampler extracted), reads a gate peak of 2.478 V at tt and 2.588 V at fast, against 2.426 and
  2.523 V with one unit, with the right code and latency. At 3.0 V (`--at amplitude=3.0`) the largest
  terminal-pair voltage was unchanged at 3.239 V at tt and 3.250 V at fast, run before sample_late was added.
- **Three units took longer than 100 ns to recharge.** With Mcharge_top at 1/1, top came back only to 1.058 V of
  1.08 V in the 100 ns hold at slow, and the restart after it read 0.915 vdd on the extracted margin copy. At 2/1
  it read 0.926 vdd at that step. Its leakage doubles to about 2.2 pA at the peak at fast, on three times the capacitance.
- **The boost leaks up at fast before the release.** While pzp is grounded in RESET, top sits below vdd and
  Mcharge_top, with only 0.1 V of Vsg, leaks into it. With two units on the margin copy at fast the boost rose
  from 1.222 to 1.262 V between the start and the release. The ratio at the peak is therefore above that of a
  restart at fast, where the charge sharing has just happened.
- **The kit's inverters leaked 2.5 nA while powered down** (fast, 70 C, R33). sample_b, sample_late and mid_rst_b
  now come from the block's own inverters on hv devices, as in the comparator and logic_power. The sample_b and
  sample_late inverters are PMOS 1/0.45 and NMOS 0.5/0.45, the mid_rst_b one 0.6/0.45 and 0.3/0.45, and every
  figure below is with them in place.

The bootstrap bench runs the sampler alone on its margin copy (Layout, below), with the buffer as its load as the
transfer bench has it, and the phases from PWL sources with 10 ns edges through 1 kOhm. It first had two kit
inverters after each source, as the transfer bench does, and ngspice stopped with "Timestep too small" on their
edges in 3 of the 30 mismatch samples at ss, 1.08 V and 70 C (crossings run ss_hot_low, samples 8, 20 and 26, at
100.005 us and 2.4 ms; trouble nodes in the ladder, zero and the sample source). A 1 us maximum step moved the
stops but did not end them, while trap or reltol 1e-3 ran through. The same three samples with the sources on the
ports ran to the end, and the sampler's own inputs now see the source's edge directly. Those runs still had the
ladder's lv foot switch, which took part in the same kind of stop in the transfer bench (above).

In the bench the switch closes in RESET with pzp grounded, 2.3 ms before the release, and opens at the peak. pzp then stays at 2·V_OC, and the switch
closes again after one clock (30.5 us) of hold, opens 40 us later and closes after 100 ns. The bench prints Vgs over
vdd 1 us before the peak and 20 us after each restart, for 2·V_OC of 0.26 and 1.30 V, and the worst of the six as
vgs_ratio. Each figure below is that worst, with the sampler as its extracted margin copy and every other block a
schematic.

| run | corner | vgs_ratio | worst case |
|---|---|---|---|
| `signoff sim signoff/bukvos.toml bootstrap --corner tt` | tt | 0.9258 | 1.30 V, restart after 100 ns |
| `signoff sim signoff/bukvos.toml bootstrap --corner slow` | slow | 0.9233 | 1.30 V, restart after 100 ns |
| `signoff sim signoff/bukvos.toml bootstrap --corner fast` | fast | 0.9222 | 1.30 V, restart after 100 ns |
| the same run at slow, bootstrap_mismatch | slow, 30 samples | 0.9224 to 0.9236 | sample 16 |
| `signoff sim crossings/bukvos_crossings.toml bootstrap --corner sf_cold_low` | sf, 1.08 V, 0 C | 0.9221 | 1.30 V, restart after 100 ns |
| the same run, 30 samples | sf, 1.08 V, 0 C | 0.851 to 0.9224 | sample 17, at the peak (open, above) |

The other crossings cases read 0.918 (ss_cold_low), 0.922 (ff_hot_low), 0.916 (ss_hot_low), 0.930 (ff_cold_high),
0.912 (ss_passives_bcs) and 0.934 (ff_passives_wcs), and at least 0.914 over 30 samples in each but
ss_passives_bcs, whose sample 4 reads 0.836.

With the new circuit the transfer and droop rows moved little (`signoff sim signoff/bukvos.toml transfer --corner
slow` and `--corner fast`, `droop --corner fast`, sampler extracted): slope error -0.304% at slow and -0.348% at
fast, deviation 0.0042% and 0.0008% of full scale, droop 1.59 mV at fast. The boost just before the peak at 1.30 V
is 1.048 V at slow (0.970 vdd) and 1.272 V at fast (0.964 vdd), against 1.200 V at fast before.

## Port switches

- **Equal port switches drive the low electrode below ground.** Cp's discharge current through the high electrode's
  switch returns through the low one. The pzp switch is now 200 um with a strong driver and the pzn switch 30 um with
  a weak one, so pzp stays within 42 mV of ground at typical while pzn discharges from 2.99 V in 4 clocks.

- **The release dumped the pzp switch's channel charge into both electrodes.** With a 1 ns gate fall, the 200 um
  switch's channel charge drove pzp and pzn together to -86 mV for a nanosecond at the upward crossing, through
  pzn's switch. The pzp gate is now driven through 10 kOhm of rppd (4 ns) and the pzn gate through 300 kOhm of
  rhigh (20 ns), so the dip is 3 mV and pzp's switch is still on first at RESET entry.
- **An aborted RESET left pzp free.** After an abort pzp swung to 2·V_OC with pzn grounded, and the next RESET
  discharged Cp through pzp's wide switch against pzn's narrow one, driving pzn to -0.68 V (arbiter, 0.87 V,
  start 10 clocks before an upward crossing). The sequencer now holds rst_p with gnd_n from an abort until the
  next RESET, so Cp stays shorted.

- **Grounding pzp first drives pzn below ground when pzp is high.** benches/port_switch.sp grounds a Cp flipped to
  the 3.2 V clamp. With pzn high (the state after the flip in a negative half-period, when RESET starts) pzn is
  below 0.1 V within 3.3 clocks at slow and no electrode goes below -50 mV at fast. With pzp high the wide switch
  empties pzp within nanoseconds while pzn's switch is still off, and Cp drags pzn to -2.3 V at fast (the same
  bench with the electrodes swapped, one run). The sequence never grounds Cp with pzp high: RESET starts only after
  ip_pos has been low for 3 clocks, after the flip, and an aborted RESET keeps rst_p with gnd_n until the next one.

- **The kit buffers drew most of the powered-down current.** The sg13g2_buf_8 and sg13g2_buf_1 that drove the two
  gates from vdd leaked 30.0 nA at fast with en low, three quarters of the IP's 40.8 nA (power bench, below). Each
  gate is now driven by two inverters of the block's own on hv devices, and the block draws 0.14 nA at fast. The pzp
  driver's output pair (32 um PMOS, 8 um NMOS) is about 1 kOhm at slow, a tenth of the 10 kOhm gate resistor, so the
  resistor still sets the release edge. The pzn pair is about 15 kOhm against 300 kOhm, so pzp's switch is still on
  first. `signoff sim signoff/bukvos.toml port_switch` reads 1.56, 3.31 and 1.00 clocks and -38, -29 and -50 mV (tt,
  slow, fast), on the schematic, within 0.1 mV and 0.001 clock of the kit drivers. A deck outside the project
  (schematic, Cp of 22 nF with pzn's switch held on, rst_p falling in 1 ns through 1 kOhm) gives a 10 to 90% gate_p
  fall of 5.9 ns against 5.6 ns at tt, and a release dip on both electrodes of 3.0, 4.3 and 2.4 mV (tt, slow, fast)
  against 3.2, 4.6 and 2.5 mV. In the whole IP (`signoff sim signoff/bukvos.toml arbiter --at amplitude=1.30 --at
  start_offset=2.6e-3`, schematic with the sampler extracted) the start after a flip reads 3.143, 3.150 and 3.128 V of
  stress and -38, -28 and -50 mV at the lowest electrode (tt, slow, fast), as before, and the decision at 0.87 V (tt,
  start one clock after an upward crossing) returns code 2 after 1.553 periods with pzn never below -3.1 mV.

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
  drew 12 uA. Each output then got a pull-up gated by its own buffer. The pull-ups went with the first output latch
  change below, as the StrongARM's PMOS pair already takes the winner to within 45 mV of vdd.
- **Kit-cell leakage.** sg13g2_dlygate4sd3_1 alone leaked 8.7 nA at fast and 70 C, and the kit's inv, nand and nor
  0.4 to 2.8 nA each. Longer thin-oxide NMOS leak more, not less (L = 0.5 um leaks ten times L = 0.13 um). The
  comparator's gates are now its own, on hv devices, for 0.45 nA idle.
- **Offset sigma of 1.03 mV** with a 16 um² pair and 0.5 to 1 um² latch devices. It is 0.68 mV with 24 um² and 2 um².
- **Ladder current at fast is 144 nA** against the 100 nA budget, as rhigh is 25% low at bcs and falls further at
  70 C. The budget is not a row. It stands as a note in the datasheet.
- **The ladder's foot switch leaked V_REF while powered down.** With the ladder disabled the string floats at V_REF,
  and the 2 um by 0.13 um thin-oxide foot switch carried about 1.4 nA of it to ground at fast. The switch is now a 4
  um by 0.45 um sg13_hv_nmos, which leaks 11 pA there. On, it drops 0.11, 0.11 and 0.14 mV at the foot (tt, slow,
  fast) against 0.03 to 0.05 mV, which narrows the tap spacing by 0.02%, and the taps and settling times moved by less
  than 0.1 mV and 0.1 us (`signoff sim signoff/bukvos.toml ladder`, schematic). The nominal thresholds at tt read
  +0.36, +0.53 and +0.31% (`thresholds --corner tt --samples 0`, sampler extracted) against +0.36, +0.56 and +0.34%
  before. V_REF's powered-down current fell from 3.8 to 2.4 nA at fast. Of the rest, 2.35 nA leaves the zero tap
  through the sampler's thin-oxide Mreset_zero (0.3 um by 0.5 um, off with 0.59 V across it), and about 24 pA each tap
  through the comparators' sampling switches. We found this with a 0 V source in each line in an operating point at
  fast (a deck outside the project, schematic with the sampler extracted).
- **A wrong-level output glitch.** In the thresholds bench the comparator's output rose to vdd for about 70 ns at the
  start of some evaluations with 13 mV of input against it, before falling to the right level. A bench that took the
  first edge read thresholds 5 to 8% low. The pull-ups, which could fight each other in a common-mode rise, were
  removed. The output latch also got 20 fF of cap_cmim on each node and skewed set gates (a high-threshold NAND and a
  low-threshold inverter), because its 1 to 2 fC of node charge was thought to let a long step flip it. Those two
  changes did not address the fault and are gone again (next two items).
- **Long steps skipped the StrongARM's regeneration.** ngspice's truncation test allows each charge an error of
  reltol times the larger of the charge and chgtol (10 fC by default), so it does not follow the few fC on the
  StrongARM's outputs and on the output latch. A step can then run through the whole regeneration, and the implicit
  integration can damp the growing difference instead of following it. We showed this on a deck of one comparator
  (outside the project, schematic) strobed four times: twice with 3 ms of idle between, then twice more with the
  input reversed, at a 100 us maximum step. Each corner ran inputs of 0.2 and 0.133 V at 13, 1 and 0.1 mV, with the
  output latch both as it was with its 20 fF and as it is now, which makes 36 runs for each reltol and setting. At
  reltol 1e-3 with the default chgtol only 12 of the 36 were right, and only one of them below 13 mV. At tt with 1 mV
  both StrongARM nodes sat at 0.24 V through the whole 15 us evaluation, and at slow with 1 mV held the output fell
  on the second strobe with its input unchanged. Two runs stopped with "Timestep too small" on a strobe edge after a
  long step (trouble node clk), like the stops met earlier in the thresholds bench. At reltol 1e-4 all 36 were right.
  With chgtol = 1e-16 all 36 were right at each reltol and none stopped, at 2.4 times the time points of the default,
  while 1e-15 at reltol 1e-3 still lost a 0.1 mV decision at slow. The output latch never changed between strobes or
  disagreed with the StrongARM in any run, with or without its 20 fF. This is a simulator setting. The comparator bench
  sets chgtol = 1e-16, and the arbiter runs that go at reltol 1e-3 set 1e-15, which kept every decision of 1 mV or
  more right; the arbiter's comparators see at least 22 mV at the strobe that sets the code (the amplitudes 12% off
  the middle threshold). The thresholds bench, at reltol 1e-4, also sets 1e-16: in the whole CI run
  before this setting, which ran it at the default, one of the 30 samples at tt (seed 27) had one trial of the high threshold,
  1.4 mV from the tap, stop with "Timestep too small" at 2.72 ms (trouble node pzp) before its strobe, so the
  search reported a decision fault and the run gave no figure. The same deck at 1e-16 ran every trial to its stop
  and agreed in each (both run again from that CI's run folder). The other benches at reltol 1e-4 keep the
  default. The comparator bench keeps the
  case as idle_wrong_decisions (four strobes 1 ms apart at reltol 1e-3 and a 100 us maximum step, with 1 mV of
  input). A copy of the bench cut down to that pass counts 5 wrong levels at tt with the default chgtol and none with
  the setting.
- **What chgtol = 1e-16 costs.** With the setting, the comparator bench (`signoff sim signoff/bukvos.toml
  comparator`) counts no glitches and no wrong decisions at tt, slow and fast. The thresholds bench at tt (31 runs)
  stopped in none, the output latch agreed with the StrongARM in every trial, and the nominal errors are +2.64, +2.21
  and +1.57% (low, mid, high) as before. Over the 30 samples the sigma is 0.90, 0.62 and 0.45%. The comparator has
  fewer devices now, so every later mismatch draw differs from the earlier 30. One arbiter run (tt, 0.870 V, start
  one clock after an upward crossing, reltol 1e-3) returned code 2 after 1.553 periods with vs_out at 213.55 mV, as
  at the default, and vcr, valid and over stayed below 1 mV until the code was loaded. Its boosted gate peaked at
  2.046 V, against 2.012 V at the default chgtol, so at this setting reltol 1e-3 no longer steps over the overshoot
  that reads 2.042 V at 1e-4 (whole-circuit runs). The cost is CPU time wherever steps are long. The arbiter run took
  653 s against 343 s at the default, the first thresholds sample 175 s against 92 s (124 s at 1e-15), and the 31
  thresholds runs 72 CPU-minutes. The comparator bench, whose steps are at most 5 ns outside its idle pass, grew by
  about 6%. The thresholds bench runs at reltol 1e-4, where the default chgtol was already right in every run above,
  so the cost there buys no accuracy that we could show. That cost is why the setting is not global: at 1e-16 in every bench a whole CI
  would take about 1.9 times as long on the arbiter and thresholds runs, well past 30 minutes.
- **Output latch sizing.** The latch is a NAND pair, set and cleared through plain hv inverters on the StrongARM
  nodes. It needs no skewed gates. The NMOS pair holds the two nodes together at most 0.27 V (slow, 0.36 V input,
  0.1 mV), 0.23 V at tt and 0.17 V at fast, over inputs of 0.1 to 0.4 V and 0.1 to 100 mV either way, while the
  inverters switch at 0.57, 0.62 and 0.66 V (slow, tt, fast). A common-mode rise therefore cannot set or clear the
  latch. The output drives the sequencer's gates on cmp_high (sg13g2_nand3_1, sg13g2_and2_1 and sg13g2_xor2_1, 11 fF
  by the kit's Liberty) and about 4 fF of wire. With that load it moves 131 ns after the strobe at slow, 77 ns at tt
  and 66 ns at fast with 13 mV of input, against 2 us, so minimum hv devices do. No capacitor is needed on either
  node. At fast and 70 C the load's gate tunnelling, drawn through the latch's PMOS while the output is high, is
  0.32 nA with the logic rail up and 0.70 nA with it at 0 V (powered down), against 0.02 nA for the latch's own hv
  devices. These figures come from decks outside the project (schematic, reltol 1e-4, chgtol 1e-16).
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
  kit flop diverging in Newton within a long step, are the likeliest kind of cause, but it is not shown here. A second trial
  (outside the project, power bench with a PULSE clock of 0.5 ns edges through 1 kOhm, a kit sg13g2_buf_4 at the
  synthesised netlist's clock input so that one cell rather than every flop sees the pin's edge, KLU, chgtol = 1e-15
  for the kit flops' 1 to 5 fC nodes, and a stop one clock after valid) stopped at 1.20 ms at tt after 12
  CPU-minutes and at 2.10 ms at fast after 30 CPU-minutes, again on a clock edge (trouble node clk, step 1.25e-17 s).
  Neither reached the decision, and at that rate a whole decision would cost more CPU time than the 30-minute CI
  holds. This is a failure still to mend (R15, R19), so the power rows have no figure.
- **The kit's flop stops ngspice on its own (third attempt at R19).** All decks below ran outside the project, on
  ngspice 45 with the kit's psp103.osdi, at tt and 27 C, on the schematic (kit cells and the project's blocks),
  through the header that `signoff sim signoff/bukvos.toml power --corner tt` writes.
  - A toy of three sg13g2_dfrbpq_1 (one toggling through an inverter and a buffer, two static) with a 32.768 kHz
    PULSE clock of 20 ns edges and an ideal 1.2 V supply stops with "Timestep too small", trouble node x1.net12
    (the slave latch's NMOS stack), over these settings: gear or trap; reltol 1e-3, 3e-4 or 1e-4; chgtol 1e-15;
    trtol 1, 40 or 1000; itl4 3, 40 or 1000; gmin 1e-10; rshunt 1e10 or 1e12; cshunt 1e-17 to 1e-15; vntol
    1e-5 or 1e-4; KLU; a 100 ns or 200 ns maximum step. The stops fall between 60 us and 21 ms. Two settings ran
    a 10 ms run to its end (trap at reltol 1e-3, and gear at reltol 1e-3 with trtol 40) and stopped at 14.6 and
    20.6 ms of a 30 ms run. With 1 ns clock edges both ran 30 ms, and trap or gear at reltol 1e-4 stopped at 3.8
    and 3.5 ms. Two kit inverters in a chain on the 20 ns clock ran
    30 ms at trap, reltol 1e-3, and at gear, reltol 1e-4.
  - Just before the stop, within one 0.4 ns step at 0.47 V of a rising clock, with clkneg still at 1.2 V and
    clkpos at 0 V, the toggling flop's slave latch, its master and the loop through Q all took their other states.
    No current in the circuit can do that: Newton found the latch's other solution. psp103.va has no $limit, and
    ngspice's OSDI load evaluates a device at the last iterate, with no predictor from the accepted history, so
    after a step cut a bistable cell can restart from a far iterate. That is the likeliest cause, but it is not
    shown here.
  - The sequencer alone (the synthesised netlist, ideal supply, PULSE inputs) stopped in 29 of 31 runs over the
    same kind of settings (also rshunt 1e14 and gmin 1e-15), between 60 us and 1.8 ms, always at a flop's output
    or inside a flop on a clock or input edge. Two ran their 3 ms: trap, reltol 1e-3, vntol 1e-5 or 1e-4, 20 ns
    edges. At the default settings with 1 ns edges it stopped at 0.90 and 1.78 ms.
  - The power bench reordered so that no supply starts from 0 V (en high from the operating point with rst_n low,
    one decision, then en low for the powered-down millisecond), with a PULSE clock of 20 ns or 1 ns edges, through
    1 kOhm or from ideal sources, at trap or gear, reltol 1e-3 or 1e-4, vntol 1e-5 or 1e-4, chgtol 1e-15 and
    trtol 40: of 16 runs, 15 stopped between 10 us and 0.53 ms (trouble nodes clk, vref and pzn) and one was
    stopped by hand at the same point; none reached valid. The furthest, 0.53 ms, is 0.23 ms into the decision.
  The decision deck is left as it was, since no variant finished. The kit flop, not the sequencer's logic or the
  bench, is where every stop starts, so the active current has no figure from a transient.
- **Slow clock edges droop vdd_logic.** With a 200 ns clock edge the 45 flops' clock inverters drew 41 uA through
  the header, and vdd_logic fell from 1.2 to 0.91 V. The RTL view now takes clk through a kit buffer, and the
  synthesised view needs a clock input cell and more decoupling before the power bench can be trusted.

- **The bench's slow clock edge reached every flop.** The synthesised netlist took clk straight to the 46 flops'
  clock pins and the two strobe gates, so the clock inverter inside every flop switched on the bench's 20 ns edge.
  A transistor run of one sg13g2_dfrbpq_1 with D low and reset released (tt, 27 C, a deck outside the project
  through the configuration's header) took 20 fJ a clock cycle beyond its leakage at a 31 ps edge, 40 fJ at 4.2 ns
  and 134 fJ at 20 ns. The Liberty gives 21.5 fJ and 37.7 fJ at the first two, the last one being its largest
  slew (2.5074 ns), so the runs agree with the tables where the tables reach. At 20 ns the flops' clock pins alone
  draw 168 nA, and OpenSTA, extrapolating the tables, put the whole sequencer at 340 nA against 150 nA. Synthesis
  now inserts one sg13g2_buf_1 at the clock input (Yosys clkbufmap), which drives the 46 flops and the strobe
  gates with a 0.53 ns slew. The bench takes that buffer's own current at the 20 ns edge from a transistor run
  of the buffer with the clock net's 0.153 pF on its output (8.6 nA, against 8.1 nA extrapolated by OpenSTA), and
  the sequencer draws 123.2 nA.
- **An ideal clock ignores set_input_transition.** OpenSTA gives an ideal clock the slew of set_clock_transition
  at every clock pin, so the flops' clock power did not move when the clock port got a 20 ns input transition.
  The bench propagates the clock, so the port's edge reaches the clock input cell and the flops see that cell's
  output slew. Note also that Liberty slews run from 20% to 80% of the swing, so the bench's 20 ns ramp is set as
  a 12 ns transition.
- **OpenSTA counts the flops' clock pins twice.** The kit's Liberty gives the CLK pin of sg13g2_dfrbpq_1 internal
  power for each state of D, RESET_B and Q and also a group with no condition, and OpenSTA adds that group at full
  weight to the one whose state holds. Summed from OpenSTA's own power trace of the bench's run, the groups with
  no condition add 41.8 nA of the 123.2 nA, nearly all of it on the flops' clock pins. We keep the kit's Liberty
  as it is, so the figure is high by about that much.
- **Icarus rejects the kit cells' timing blocks.** The kit's Verilog models hold edge-sensitive ifnone paths,
  which Icarus 13 refuses ("sorry: ifnone with an edge-sensitive path is not supported"). Their delays are all
  zero, so the bench compiles them with -gno-specify, and the delayed copies of the flops' inputs then follow
  the inputs themselves.
- **The powered-down current is measured with the sequencer never powered.** benches/power.sp holds the whole IP with
  the synthesised sequencer on the kit's cells and en low throughout, so vdd_logic stays within 46 mV of ground and no
  kit flop is ever bistable. The clock is a PULSE source with 20 ns edges through 1 kOhm, start pulses every 250 us,
  and the bench harvester swings at 1.30 V with one flip inside the window. The retention latches start by .ic at code
  3 with over and valid, and each comparator's output latch high, which is the worst state: a high output feeds the
  unpowered sequencer's thin-oxide inputs from vdd. The bench takes vdd's and V_REF's current together, averaged over
  the 32 clocks after 200 us of settling, and splits it with a 0 V source in each block's vdd in a copy of the top
  level (tests/test_power_bench.py keeps the copy equal to spice/bukvos.sp). It prints worst_state_held, which the
  project row powerdown_worst_state needs at fast, so a run that loses the state cannot pass as the worst case. A run
  takes about 2 CPU-minutes.
- **The power bench lost its worst state at tt.** Newton, gmin and source stepping all failed on the floating ladder
  string (as in the ladder bench), ngspice ran a transient operating point that does not hold .ic, and the three
  comparator outputs came out low, so the run no longer measured the state it was set up for. benches/power.sp sets
  rshunt = 1e13 like benches/ladder.sp. The operating point then converges at tt and fast, and the shunts add 0.09 nA
  at fast (9.51 nA without them, where the operating point converged anyway). The same run with every latch started
  low reads 7.03 nA at fast, so the worst state costs 2.6 nA, 1.8 of it in the comparators.
- **Powered-down current by block** (`signoff sim signoff/bukvos.toml power --corner fast` and `--corner tt`,
  schematic with the sampler extracted, worst state). The earlier circuits had the kit buffers in the port switch and
  the thin-oxide foot switch in the ladder. Their tt column comes from the same deck run by hand on the earlier cells.

  | block | fast, earlier | fast, now | tt, earlier | tt, now |
  |---|---|---|---|---|
  | port_switch | 30.00 nA | 0.14 nA | 0.78 nA | 0.004 nA |
  | V_REF (ladder) | 3.83 | 2.44 | 0.11 | 0.07 |
  | comparators (3) | 2.98 | 3.02 | 0.31 | 0.31 |
  | sampler | 2.51 | 2.51 | 0.16 | 0.16 |
  | logic_power | 0.92 | 0.95 | 0.12 | 0.12 |
  | bias | 0.33 | 0.33 | 0.04 | 0.04 |
  | buffer (ota) | 0.19 | 0.20 | 0.007 | 0.007 |
  | ladder on vdd | 0.01 | 0.01 | 0.001 | 0.001 |
  | total (down_na) | 40.77 | 9.60 | 1.52 | 0.71 |

  The fast column of the earlier circuits ran without rshunt, as its operating point converged. The limit is 50
  nA and the budget 25 nA. Most of what is left is the sampler's two kit inverters, the comparators'
  thin-oxide devices and their high outputs into the sequencer, and the sampler's Mreset_zero on the zero tap.
- **The decision deck still stops.** The old power bench, a decision with the synthesised sequencer on transistors, is
  kept as benches/power_decision.sp and runs outside CI with `make power-decision` (at tt, through
  crossings/power_decision.toml). With the hv port switch drivers and foot switch it stopped with "Timestep too small"
  at 25.1 us, 5 us after en rises, trouble node vref, as before.

## Stock flow and the routed sequencer

`make flow` takes rtl/sequencer.sv alone through the kit's stock OpenROAD flow (scripts/flow.sh, flow/config.mk),
with the slow and fast Liberty as its two corners and the ports at a fifth of the 30517.6 ns period. It places 247
cells (4131 um² of cells, 40% of a 101 um square core on a 112.5 um die) on vdd_logic in 87 s of wall time and 83 s
of CPU on one thread. Detailed routing takes about 30 s of that, global routing 11 s and the flow's own bookkeeping
about 30 s. The routed netlist now feeds both power benches, and nothing reads Yosys's own synthesis any more, so
scripts/synth.tcl is retired.

- **The stock grid is on VDD and VSS.** The platform's grid names its nets VDD and VSS, and the sequencer sits on
  the switched vdd_logic. flow/pdn.tcl is our own grid with Metal1 rails and TopMetal1 straps that carry the
  block's vdd_logic and vss pins. pdngen stopped with PDN-1032 ("Unable to find core domain") while the voltage
  domain was called core. It must be called CORE.
- **get_nets does not take a port.** flow/port_buffers.tcl, which sizes the flow's output buffers as the benches'
  RTL view has them (sg13g2_buf_2, sg13g2_buf_4 on rst_p and gnd_n), stopped global placement with STA-0100
  ("unsupported object type Port") on `get_nets -of_objects` of a port. It now looks the net up by the port's name.
- **The clock tree raised the active current.** With the platform's buffer list the tree was 13 sg13g2_buf_4, and
  with sg13g2_buf_1 and sg13g2_buf_2 the sequencer drew 143.3 nA against 150 nA. With sg13g2_buf_1 alone
  (CTS_BUF_LIST) it draws 137.4 nA, against 123.2 nA on the synthesised netlist. The tree's 13 buffers, its two
  dummy loads and its 284 fF of pins and wire take 20.6 nA of that by the Liberty, where the synthesised netlist's
  single sg13g2_buf_1 took 8.4 nA. The port buffers and the fanout buffers add 4.4 nA.
- **Two cells on the clock port.** CTS builds one tree for the 46 flops (clk_regs) and another for the two strobe
  gates, which it takes as macro sinks, so clk drives two root buffers. scripts/sequencer_power.py expected one cell
  on the port and stopped. It now runs every cell on the port in one transistor deck at the bench's 20 ns edge,
  each loaded by its own net's pins and routed wire (6.0 nA, against 5.2 nA extrapolated by OpenSTA).
- **report_net wants a name.** Given a net object, report_net stopped with STA-0232. It also prints a wire
  capacitance as "low-high" where the two transitions differ, which broke the sum of the clock net's load. The
  script passes the net's name and takes the larger value.
- **write_spice on Liberty black boxes.** Black boxes from the kit's Liberty have no VDD and VSS and list their
  pins in the Liberty's order, while the cell SPICE has the supplies last (sg13g2_dfrbpq_1 is Q CLK D RESET_B VDD
  VSS). OpenROAD also writes the module's ports in alphabetical order, and write_spice writes the top module as bare
  instance lines with no .SUBCKT. scripts/routed_spice.tcl therefore reads black boxes built from the .subckt lines
  of the kit's cell SPICE and the final netlist with supply pins that the flow writes (6_final_pg.v), wraps it in
  sequencer_core with the RTL's port order, flattens that, and clears the top attribute. With that, write_spice
  serves, and scripts/netlist_to_spice.py is retired with its tests.
- **What the routed view holds.** It keeps the fill cells, which are empty subcircuits in the kit's SPICE. The kit
  has no tap cells, and the flow placed no antenna diode, but one would come through as its two kit diodes. The
  view has no wire loads of its own: the powered-down bench never powers the sequencer, so its nets never switch.
  The decision deck outside CI (benches/power_decision.sp) lost the 1 fF on every net that the old converter added.
- **Routing at 45% utilisation.** Detailed routing took 48 s and four passes to clear 72 Metal2 spacing and short
  violations. At 35% it clears in 27 to 33 s.
- **Output buffers counted twice.** The routed netlist holds its 15 output buffers, and so does the RTL view in
  power_active, so the sum of ip_active_current and sequencer_active_current counts them twice, 3.0 nA by the
  Liberty.
- **Lighter comparator load.** Each comparator output now drives one sg13g2_buf_1 input buffer and its wire instead
  of three gates. Powered down at fast the comparators draw 1.66 nA, against 3.02 nA on the synthesised netlist,
  because less thin-oxide gate hangs on each high output.
- **The flow broke under a parallel make.** Once `make test` ran the unit tests beside the sign-off with `make -j 3`,
  the decision build test's `make decision` in a fresh copy inherited the job server, and the stock flow's own make
  ran its steps in parallel and stopped ("No rule to make target ... 2_1_floorplan.sdc"), on the CI of commit
  41de784. scripts/flow.sh now clears MAKEFLAGS and runs the flow with one job; `make -j 3 routed` in a fresh copy
  then built the routed netlist in 1 min 42 s.

## Logic bench

tests/logic/logic_tb.sv runs the sequencer RTL inside the real-number model (model_top) under Verilator, with
every block at its design value, since the bench has no process corner. `make logic-bench` builds it, and
scripts/logic_bench.py builds it afresh in its run folder, runs it and the Icarus reset test, and prints
`failures`. Each case prints one PASS or FAIL line, and its expected values come from the architecture: the code
and `over` from the code table, a latency of at most two periods from start to valid, rect_off low after the code
latch, and vs_out halfway through SHOW, less the zero tap (V_REF/6), within 1.5% and 2 mV of 2·V_OC/4. Without an
overrange the switch must also open within 1 us of the downward crossing. The whole bench simulates 0.40 s of
harvester in about half a CPU-second, and the Verilator build takes about 25 CPU-seconds.

| case | stimulus | checked beyond code, latency, rect_off and vs_out |
|---|---|---|
| four code bins | 0.435, 0.652, 0.870 and 1.30 V, start one clock after an upward crossing | |
| start phases | 0.870 V, start at 0.2, 0.4, 0.6 and 0.8 of the period | |
| aborted RESET | 0.870 V, RESET entered 5.3 clocks before the crossing | rect_off held from RESET to the latch, valid after the next TRACK |
| glitch | 0.870 V, ip_pos low for one clock 1/8 of a period into TRACK | valid after the downward crossing |
| slow buffer start | 0.435 V, start 14 clocks before a crossing, vs_out at vdd for 19 clocks after bias_en | no false overrange |
| start in SHOW | 3.0 V decision, then a start 10 clocks into SHOW at 0.652 V | code 1 with over clear |
| overrange | 3.0 V | code 3, over set, vs_out between the 1.42 V trip and 3 clocks later |
| rst_n low in TRACK | 0.652 V after an overrange, rst_n low for 100 us | vcr, valid and over cleared, nothing until the next start |
| en low in TRACK | 0.652 V after an overrange, en low for 1 ms | vcr 3 and over retained, valid low, outputs clamped, nothing until the next start |
| ip_pos stops | 0.870 V, I_p stops in RESET | rect_off high for 4096 clocks to within one, then IDLE with valid low |

- **The model's buffer started at vss.** Until its start delay had passed, the model held vs_out at 0 V, so a slow
  buffer could never trip comparator 3 in the model. The transistor buffer's output can sit near its rail while its
  bias comes up (design review R4), so the model's buffer now has a start level (the hook buffer_start_level), and
  the slow buffer case sets it to vdd for a 19-clock start, just inside the 20 clocks for which comparator 3 is
  ignored. A first cut of the case forced vs_out from the bench instead.
- **The row slow_buffer_start_code no longer reaches the warm-up.** Its start, 10 clocks before an upward crossing,
  enters RESET about 6.5 clocks before the crossing, so the sequencer aborts RESET and TRACK begins about 1.6
  periods after bias_en. The model gives 1.62 periods of latency at that start and 0.64 for a start 3 clocks
  earlier. The logic bench starts 14 clocks before the crossing, which enters RESET 10.4 clocks before it and
  begins TRACK 16 clocks after bias_en, and the row now starts there too (below, whole-circuit runs).
- **The RTL aborts RESET up to 9 clocks after entry.** Sweeping the start in the model, RESET returns to ARM when
  ip_pos rises up to 8.7 clocks after entry and is kept from 9.2 clocks on, against "less than 8 clocks" in the
  sequence table. ABORT_CLOCKS = 13 covers the synchroniser and debounce (about 4 clocks) with a clock to spare. The
  spare clock costs one period only where it applies, and the latency then stays below 1.64 periods. The abort
  case sits at 5.3 clocks, well inside both.
- **A late switch opening hid inside the vs_out tolerance.** The first bench checked vs_out alone. With the sample
  gate written `ip_pos | armed`, the switch opened about 4 clocks after the downward crossing, which costs 0.6% of
  2·V_OC, and every case passed. Every decision without an overrange now checks the opening against the crossing.
- **Interrupted decisions waited for valid.** The first rst_n and en cases ran through the same task as a whole
  decision and failed with no valid within three periods, which is what those cases expect. They now pulse start
  and check the outputs at fixed times.

Slips tried by hand on copies of rtl/sequencer.sv, with the failures that each bench counted (`make rtl-test` runs
reset_test and sequencer_tb, 59 checks). The first row is the planted fault overrange_without_warmup.

| slip | logic bench | make rtl-test |
|---|---|---|
| overrange trip without the warm-up | 1 (slow buffer start) | 0 |
| sample gate `ip_pos \| armed` | 13 | 2 |
| RESET aborted below a timer of 8 | 1 | 2 |
| rect_off dropped on an abort | 1 | 2 |
| over_seen cleared in IDLE only | 1 (start in SHOW) | 0 |
| watchdog one clock short | 1 | 0 |
| ip_low_held on one synchronised sample | 1 (glitch) | 1 |
| debounce of two clocks | 0 | 0 |
| SETTLE of one clock | 0 | 0 |

Neither bench sees the last two. A two-clock debounce still rejects a one-clock glitch, and the model's buffer and
comparators settle at once, so a shorter SETTLE changes nothing there.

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

- **The buffer bench's operating point failed at slow.** With the comparator loads on the moved taps (0.23 to 0.37 V)
  and the input at 0.2 V or above, Newton, gmin stepping and source stepping all failed at slow, and ngspice then
  took a transient operating point in which the loop break (1 GH) and the bias start-up had not settled: the bench
  printed 16 dB of loop gain and 7 nA of gate current. The comparators' idle tail nodes are set only by leakage.
  This is a solver fault, not a circuit one: the same operating point converges at 0.15 V, and the DC sweep and the
  transient of the same deck find the right state. benches/ota.sp now sets rshunt = 1e14, which conditions those
  nodes (74.9 dB and 80.8 degrees at slow, 0.1 mV of follower error as before), and its gate current figure
  includes the shunts' few fA, so it reads 0.013 pA where the kit's model has no gate current at all.
- **The ladder bench started from a transient operating point at ss and 0 C.** With the ladder disabled, the string
  floats at vref behind an off foot switch, and Newton, gmin and source stepping failed there (crossings run
  ss_cold_low). The start then left the high tap part-way down, and the settling measure, which looked for a fall
  through the final level, found nothing. benches/ladder.sp sets rshunt = 1e13 (1e14 still failed), about 4 pA in
  all against 92 nA, and takes settling as the last exit from a 0.1 mV band about each tap's final level.
- **The transfer bench spent its time on an idle switch.** With the switch closed 2.3 ms before the release, a 2 us
  maximum step cost 1150 points a level before anything moves. A 10 us maximum step moves the held values by at most
  12 uV (tt, extracted core, one run of each), the slope by 0.004%, and takes 40% of the time.
- **The thresholds search started from a stale guess.** Its first guess of V_S against 2·V_OC (gain 0.249,
  offset 96.4 mV) dated from before vs was reset to the zero tap, so the first trial of the low search fell 2.8 to
  3.7 mV of V_S above the tap, and the doubled step that followed cost about three more trials. With the transfer
  fit's gain 0.2492 and offset 99.7 mV, the nominal run at tt (a copy of the CI run folder of 360ee6f, run by
  hand; schematic with the sampler extracted) took 9 trials and 88 s against 13 and 131 s, and its errors moved by 0.01 to 0.02%, inside the 0.1%
  bracket.
- **signoff starts runs in the order of the specification's rows.** With the arbiter's [[bench]] entry moved to
  the top of signoff/bukvos.toml, the CI of commit 84d0c13 still ran transfer, droop and the 31 thresholds samples
  before the first arbiter run, which is the order in which the locked rows name the benches. The entry is back in
  its place. The arbiter's runs, the longest, therefore start last and set the tail of a CI run.

- **The decision command failed on a fresh clone.** `make decision` built only the compiled sequencer, while the
  configuration simulates the drawn sampler, so a fresh clone stopped with "layout of sampler: there is no file
  build/layout/sampler.gds" and exit 2. `decision`, `crossings` and `power-decision` now depend on `all`, which
  builds the drawn core, its margin copy and both views of the sequencer. tests/test_decision_build.py copies the
  tracked files to an empty folder, runs `make decision` there with the sign-off command replaced by a no-op, and
  fails when a file that scripts/decision_inputs.py lists for the arbiter bench is missing; a planted patch that
  drops `all` from the target is caught. Both README commands were then run in fresh clones with an empty HOME.
  `make decision` on commit 6297d0f printed its build steps and `arbiter tt amplitude=0.87 start_offset=3.052e-05:
  ... vs_out_v=0.31654, gate_max_v=2.0534, ... latency_cycles=1.5533, code=2, code_error=0, over_flag=0,
  electrode_min_v=-0.035197, ... stress_max_v=2.1532`, then every arbiter row met at that point, in 4 min 52 s
  (4 min 48 s of CPU). `bash .ci/run` on commit 9b494ab printed 83 passed unit tests, 59 passed RTL checks,
  `SIGNOFF OPEN bukvos` with every miss on signoff/pending, `SIGNOFF PASS sampler` and the pending list, and exited
  0 after 34 minutes.
- **signoff run wanted a schematic of the margin copy.** The first whole CI with the bootstrap rows (commit d897473)
  ended SIGNOFF FAIL on one item, "bootstrap_margin: schematic of sampler_margin: there is no file
  spice/sampler_margin.sp", although `signoff sim` had run the same bench at every corner. A small configuration
  with that row alone gave the same error in `signoff run`, which holds a cell without a layout to its schematic
  as well. The [[cell]] entry names the generated copy as its own schematic, and the same configuration then
  passed.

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

- **The supply-ramp run stopped at reltol 1e-3, and its operating point failed at fast.** benches/power_sequence.sp
  ramps vdd and V_REF over 100 us with the harvester at 1.30 V already swinging, starts a decision, and drops en in
  the middle of RESET. At power_active's reltol of 1e-3 it stopped with "Timestep too small" 21 us into the ramp
  (tt), and a 1 us maximum step at 1e-3 or the configuration's 1e-4 both ran through, the latter in 55 s, so the
  deck keeps 1e-4. At fast the operating point with vdd at exactly 0 V failed, fell back on a transient one and
  left pzn at 2.14 V against the rectifier's 2.99 V, which read as an electrode loaded during power-up (ratio 0.717)
  and a port switch gate at 0.18 V. Neither a .nodeset on the electrodes nor more gmin or source steps helped; a
  supply that starts at 1 mV converges at every corner, with the electrodes at the rectifier's level (ratio 1.0001)
  and the gates below 28 mV. This was a bench fault, not a circuit one (`signoff sim signoff/bukvos.toml
  power_sequence --corner C`, schematic blocks and the extracted sampler).
- **The slow buffer start no longer reached the warm-up.** The row slow_buffer_start_code started the decision 10
  clocks before an upward crossing. The logic bench's sweep on the model shows that RESET is then abandoned (ip_pos
  rises about 5 clocks after RESET is entered, against the 13 that the sequencer needs), so TRACK began 1.6
  periods after bias_en, long after the 20 clocks for which comparator 3 is ignored, and the run tested nothing of
  the warm-up. The arbiter at slow confirms it on transistors: code 0 after 1.622 periods from the old start. The
  start is now 14 clocks before the crossing (start_offset 4.572754 ms): at slow and 0.435 V the
  arbiter returned code 0 after 0.645 periods (`signoff sim signoff/bukvos.toml arbiter --corner slow --at
  amplitude=0.435 --at start_offset=4.572754e-3`, sampler extracted). A first row that vouched for the run held its
  latency below one period, but `signoff sim` judges every row of a bench against whatever point it runs, so `make
  decision` in a fresh clone (commit b2b6064) printed the right code and then failed on that row at 1.553 periods.
  The arbiter bench now prints release_to_valid_cycles, the time from the first release of pzp after RESET is
  entered to valid, which is 0.559 periods whenever RESET is kept (tt at 0.870 V and slow at 0.435 V from 14 clocks
  before the crossing) and 1.560 periods from the old start, where RESET is abandoned; at 3.0 V, where the
  overrange ends TRACK early, it reads 0.279. The row slow_buffer_start_reset_kept holds it below 0.75 periods.
- **Both README commands on fresh clones.** `.ci/run` on clean clones with an empty HOME: commit 41de784 failed one
  unit test (the flow under a parallel make, above under stock flow) after 23 minutes; 7a6623f passed in 22 minutes
  and 37a021a in 21 minutes (1253 s), each with SIGNOFF OPEN for bukvos (47 of 48 spec items, the miss
  active_current on signoff/pending) and SIGNOFF PASS for the sampler. `make decision` on a fresh clone of a116ebc
  with an empty HOME printed code 2, latency 1.553 periods and vs_out_v 0.31654 V and exited 0 after 5 min 21 s.

## Model

The model bench (`signoff sim signoff/bukvos.toml model --corner C`) takes the model's parameters from block runs
at the corner and holds the model's vs_out against a transistor run of the sampler, buffer and load at 0.4 to 1.2 V.
The attempts, in order:

| attempt | corner | error_pct | slope_error_pct (model) | what changed |
|---|---|---|---|---|
| 1 | tt | 0.048 | -0.431 | first run |
| 2 | tt | 0.0103 | -0.299 | release offset read 19 us after the release; values printed to ten digits in place of echo's six |
| 3 | tt | 0.0103 | -0.299 | comparator search shortened to 10 trials of 2.5 us |
| 3 | slow | 16.24 | -28.82 | |
| 4 | slow | 0.0150 | -0.280 | ladder and comparator decks shunted; a transient operating point fails the bench |
| 4 | fast | 0.0169 | -0.355 | |

The runs on commit 15a186b repeat the figures of attempts 3 and 4 at every corner.

- **The release offset was read before vs moved.** The first sampler deck took vs at the release instant (100 us)
  as the start of tracking. vs then falls 0.19 mV within 5 us as the T switch lets go, so the gain, read as the rise
  of vs over the rise of vh, was 0.24868 at 0.26 V and 0.24921 at 1.30 V, and the model's slope read -0.431% against
  the transistor transfer's -0.311%. The deck now reads vs 19 us after the release, just before the ramp, and the
  gain is 0.24933 to 0.24934 at the three levels. The transfer deck's own vs agrees: 0.09979 V 10 us after its
  release and a gain of 0.24934 to its peak at 1.30 V.
- **At slow the ladder's operating point fell back to a transient one.** Newton, gmin and source stepping all failed
  on the rhigh units' internal nodes (singular matrix at xladder.xr21), and ngspice's transient operating point left
  the taps at 24, 73, 111, 196 and 331 mV. The model's zero tap was therefore 76 mV low and its overrange tap
  at 0.331 V, so comparator 3 tripped at 1.0 and 1.2 V and the model held V_S early: error 16.2% (the run also
  printed slope -28.8%). The comparator deck's sixth trial fell back the same way and moved the mid and high trip
  offsets to -0.129 mV. The ladder deck now sets rshunt = 1e13 and the comparator deck 1e14, as the ladder's and
  the buffer's own benches do, and scripts/model_bench.py fails on "Transient op started", "Timestep too small" or
  any error in a deck's log. The slow taps then lie within 0.6 mV of their shares of V_REF, as at tt, and the
  offsets within 4 uV of zero.
- **The comparator search took 81 of 107 CPU-seconds.** It used the comparator bench's 13 trials of 10 us. The
  trip offsets are a few microvolts at every corner, so ten halvings of ±4 mV (8 uV) with the strobe at 1 us and
  the decision read at 2.5 us are enough, and the bench takes 47 to 56 CPU-seconds a corner.

With the divider drawn with two units of C_B (tests/cases/sampler_divider_two_units.patch, `make layout margin` in
a scratch copy), the sampler deck reads a gain of 0.3312 at tt and the model's slope error is +14.2%. It is not
+33% because the model's comparator 3 trips on the overrange tap at 1.17 and 1.30 V and holds V_S there, as the
sequencer would. error_pct reads 7.5% for the same reason at 1.2 V, where the transistor transfer has no sequencer.

## Layout

The sampler core is drawn by layout/sampler.tcl (`make layout`, from the kit's Magic generators) and signed off
on its own in signoff/sampler.toml. C_A sits at the centre of a 3 by 4 core. Counting units as (column, row) from
C_A, the C_B units are at (-1, 0), (0, -1) and (1, 1), the C_H units at (-1, 1), (0, 1), (1, 0) and (0, -2) and
the boost unit at (-1, -2), so C_A, C_B and C_H share one centroid. Three dummies fill the core and 18 more ring
it. vs runs on top plates and TopMetal1 only, and leaves between two ring dummies to the reset switch on the far
side from the boosted gate. doc/sampler_layout.png is made by `make layout-plot`.

- **A narrow device's poly contact broke M1.b.** With the kit's default gate_to_polycont, the generator put the
  gate contact of every W = 0.3 um device 0.168 um from its diffusion contacts, and its own via landings were
  below the Metal1 and Metal2 minimum areas. The script calls the generator without vias and with
  gate_to_polycont = 0.32 um below W = 0.35 um.
- **The first wiring missed every gate contact.** With only the lower poly contact, the generator centres the
  poly, so the channel sits (gate_to_polycont - 0.03)/2 above the cell's origin. LVS found each gate on a net of
  its own. The script now finds the pads with that offset.
- **Two rules at joins.** The vs strap into the corner of a C_B plate left a 0.5 um sliver of TopMetal1 (TM1.a),
  so it now runs 1.7 um past the corner. The first contact of a substrate tie strip landed 0.14 um from the kit
  inverter's own tap contact (Cnt.b), so the strip's contacts start clear of the cell.
- **The bootstrap did not start at slow on the first extracted layout.** The gate and pgate buses ran side by side
  and extraction put 6.2 fF between them. At slow (ss, 1.08 V, 0 C) the transfer bench of signoff/sampler.toml held
  vs at its reset level at every amplitude (slope error -99.99%). Once sample rose, Mkick and Mpgate_up fought over
  pgate, bottom crept up to 0.54 V through both of them and the gate never rose, while tt and fast were fine. In
  copies of that slow run folder (1.30 V only) in which only this capacitor was changed, 2 fF or less boosted and
  3 fF or more did not. A vss bus now lies between gate and pgate above and below the row, and pgate stays at the
  pmos end with its own Metal3 link in the well gap. Extraction gives 0.72 fF, and the same test on the new netlist
  boosts up to 4 fF and fails at 5 fF. The start-up margin on pgate at slow is therefore a few femtofarads, which
  the schematic's 1 fF estimate did not show.
- **The start no longer rests on that coupling.** Since Mpgate_hold lets go of pgate as Mkick takes it (Sampler,
  above), the gate to pgate coupling costs boost charge but cannot stop the start. Extraction now gives 0.50 fF
  from gate to pgate and 0.62 fF from top to pgate. The bootstrap rows run on a margin copy of the drawn core that
  `make margin` writes to build/margin/sampler_margin.sp. It takes the extraction that signoff itself simulates
  (`signoff extract signoff/sampler.toml sampler`: Magic, capacitance only, with the schematic's net names from
  the match), renames it sampler_margin, and adds 20 fF from gate and 20 fF from top to pgate
  (scripts/margin_copy.py, which fails if a net lost its name).
- **Boost units in the ring.** The two new boost units take the ring's lower left corner and the place above it,
  (-2, -3) and (-2, -2), beside the channel that already carries top on TopMetal1, so their top plates join it with
  short tabs. Their bottom plates are strapped across the channel between them on Metal5 and meet the first unit's
  bottom on Metal4 below the array. They touch only ring dummies and each other, so the core and its centroid are
  unchanged, and 19 dummies remain. The ring dummies keep their vss straps through (-2, -1).
- **Own inverters.** The PMOS of the sample_b and sample_late inverters share an n-well on vdd, with its own tap,
  left of the boosted well, which holds Mpgate_hold, Mtop_gate and Mcharge_top. The mid_rst_b inverter has a well
  of its own beside the thin-oxide reset pair. Each inverter output reaches the gate buses below the row through a Metal3
  link from a bus above it. The kit's cell library is no longer read. The drawn core grew from 22538 to
  24438 um² (signoff's area figure), zero DRC errors and an LVS match (`signoff run signoff/sampler.toml`).
- **vs carries more than its 10 fF budget in the extraction.** Magic gives vs 20.2 fF to vss and 5.9 fF to vh,
  and only 0.04 fF to mid_rst and reset_middle together, and nothing to gate, top, bottom or the sample lines. A
  lone unit extracted with the kit's Magic technology (outside signoff) shows 1.8 fF from the top plate's edge to
  its own bottom plate and 2.5 fF from that edge to the substrate, on top of the perimeter term of the kit's
  cap_cmim model. The first scales with C_A and C_B and leaves the ratio alone. The second puts about 10 fF from
  the four vs plates to ground. The lateral coupling of the C_A and C_B plates to the C_H plates beside them
  (about 4 fF to vh) raises the slope by about as much, so the extracted slope error is smaller than the
  schematic's (table below).
- **Magic exits 0 after a script error.** `make layout` removes the GDS first and fails when Magic has not
  written a new one.

| run | netlist | slope_error_pct | deviation_pct_fs | droop_mv |
|---|---|---|---|---|
| `signoff sim signoff/bukvos.toml transfer --corner tt`, `droop --corner fast`, before the sampler's layout key was set | schematic with wire loads | -0.447 (tt) | 0.00015 (tt) | 1.47 (fast) |
| the same two runs with the sampler's layout key | sampler extracted, other blocks schematic | -0.305 (tt) | 0.00029 (tt) | 1.59 (fast) |
| `signoff run signoff/sampler.toml` | sampler extracted, other blocks schematic | -0.305 (tt), -0.299 (slow), -0.338 (fast) | | |
| with three boost units, Mpgate_hold and the block's own inverters: `signoff run signoff/sampler.toml` for the slope, `signoff sim signoff/bukvos.toml transfer --corner slow` and `--corner fast`, `droop --corner fast` | sampler extracted, other blocks schematic | -0.312 (tt), -0.304 (slow), -0.348 (fast) | 0.0042 (slow), 0.0008 (fast) | 1.59 (fast) |
