Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each finding below
was worked as a concrete case and fixed in the plan before any circuit was drawn. A second pass over the plan found
cases C1 to C6, taken along with the first transistor-level cut. The first cut itself was then reviewed by reading its
netlists and rerunning its benches, which gave R15 to R22. The landing that closed the corners and drew the sampler
was reviewed by reading its netlists, layout script, benches and pending list and by running its sampler
configuration, the README's decision command on a fresh clone and the kit's flip-flop alone, which gave R23 to R27,
and the fixes for R23 to R25 were reviewed again before design work, which gave R28 to R33. The last column names
the run or test that covers each finding, or says that it is not built yet. Figures come from the schematic unless
the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Typical corner, 1.30 V, start one clock after an upward crossing. The port stands at 2.99 V when RESET begins,
       and a switch closed at once boosts its gate to about 4.2 V.
     - Serious
     - The sampling switch closes only at clock 6 of RESET, after the port switches have taken pzp to ground.
     - ``arbiter`` rows ``gate_drive`` (1.30 V) and ``device_stress`` (1.30 and 3.0 V), every corner.
   * - R2
     - Start inside a negative half-period after a flip. Grounding only the far electrode pushes the sampled one
       towards -3 V.
     - Serious
     - Two electrode pins, each grounded by its own hv switch, so Cp is shorted through ground.
     - Own rows ``reset_after_flip_stress`` and ``reset_after_flip_electrode``: an ``arbiter`` run starting 2.6 ms
       after an upward crossing, printing ``stress_max_v`` and ``electrode_min_v``, every corner.
   * - R3
     - Fast corner, 3.3 V storage rail, negative half-period. A reset gate driven from the storage rail sees 3.306 V
       gate to source.
     - Serious
     - The port switches are gated from vdd through kit cells. Nothing uses the storage rail.
     - ``device_stress`` at fast.
   * - R4
     - Slow corner, start 10 clocks before an upward crossing. TRACK starts 12 clocks after bias_en, the buffer output
       still sits near its rail, and comparator 3 reports overrange at any amplitude.
     - Serious
     - Comparator 3 is ignored until 20 clocks after bias_en.
     - Own rows ``slow_buffer_start_code`` and ``slow_buffer_start_reset_kept``: an ``arbiter`` run at slow,
       0.435 V, start 14 clocks before an upward crossing, so that TRACK begins inside the warm-up (a start 10 clocks
       before it aborts RESET, design notes, logic bench); the second row fails if RESET is abandoned. The logic bench's
       slow buffer case starts at the same point with the model's buffer output at vdd for 19 clocks.
   * - R5
     - Fast corner, 70 C, en low. A 100-cell sequencer leaks 31 to 36 nA at -40 C and more at 70 C, against 50 nA
       for the whole IP.
     - Serious
     - The sequencer sits behind an hv PMOS header switched by en. Its outputs are clamped low and vcr, valid and
       over stay in kit latches on vdd.
     - ``power`` row ``powerdown_current`` at fast, not measured yet because the synthesised sequencer does not
       simulate on transistors. Own row ``logic_power_down`` holds the header, clamps and retention latches to
       15 nA, every corner.
   * - R6
     - Fast corner, 70 C, start just after an upward crossing. vs floats 5.1 ms and 2.5 pA moves V_S by 6.4 to
       7.1 mV, above the low threshold's 10.7 mV with the random term.
     - Serious
     - mid_rst is released with the positive electrode at the upward crossing, while vh is 0 V. vs leakage is
       budgeted at 0.7 pA, and vs is reset through a T switch whose middle node follows the buffer output.
     - ``thresholds`` releases vs at vh = 0 as the sequencer does. Own rows ``threshold_low_nominal``,
       ``threshold_mid_nominal`` and ``threshold_high_nominal`` hold the error at every corner.
   * - R7
     - Fast corner, cap bcs. A 10 um² input pair with its n-well on a rail puts 22 to 28 fF on vs, a slope error of
       1.5 to 1.9%.
     - Serious
     - The input pair's n-well is tied to its common source, and vs carries at most 10 fF.
     - ``transfer`` row ``slope`` at every corner (schematic now, extracted core once drawn).
   * - R8
     - Typical corner. The low threshold summed to 10.3 of 10.7 mV before kickback and the reference's source drop.
     - Minor
     - Offset sigma budgets of 1.0 mV (buffer) and 1.2 mV (comparator), kickback 0.5 mV.
     - ``thresholds`` row ``threshold_low``, 30 mismatch samples.
   * - R9
     - Overrange at 10 V: a 1.9 V input plus 1.32 V boost is 3.2 V, not 3.0 V.
     - Minor
     - The plan states 3.2 V for 2·V_OC up to 10 V.
     - ``device_stress`` at 3.0 V. The logic bench's overrange case at 3.0 V checks code 3, over and the switch
       opening within 3 clocks of the trip.
   * - R10
     - A one-clock low glitch of ip_pos 0.5 ms into TRACK at 0.870 V gave code 0.
     - Minor
     - State changes need 3 clocks of a stable synchronised ip_pos. The raw gates still set the sampling instants.
     - Icarus bench ``tests/rtl/sequencer_tb.sv``, glitch case, and the logic bench's glitch case on the model.
   * - R11
     - A storage-rail level shifter could power up with the reset switch on and short the harvester.
     - Minor
     - Removed with R3.
     - ``power_sequence`` ramps vdd and V_REF over 100 us with the harvester at 1.30 V swinging, whole IP with the
       sequencer's RTL under d_cosim. Own row ``powerup_electrodes``: the higher electrode stays at the bench
       rectifier's level (ratio 1.0001 at every corner).
   * - R12
     - With clk gated by en low, IDLE was never entered and rect_off could stay high.
     - Minor
     - en low removes the sequencer's supply and the clamps hold every output low.
     - ``logic_power`` bench (outputs clamped low while en is low), the logic bench's case of en falling in TRACK on
       the model, and ``power_sequence``, which drops en in the middle of RESET at 1.30 V on the whole IP: own rows
       ``en_drop_controls`` (every control below 1.5 uV from 10 us after), ``en_drop_released`` (the rectifier
       reaches its level again), ``en_drop_outputs`` and ``en_drop_current`` (5.3 nA at fast, 1.8 ms after en
       falls), at every corner.
   * - R13
     - vs_out switched off as valid rose.
     - Minor
     - SHOW keeps bias and buffer on for 32 clocks.
     - ``arbiter`` prints ``vs_out_v``, read one clock after valid rises.
   * - R14
     - Raising the divider's ground plate to cure a leaky input pair pushes V_S towards the PMOS pair's ceiling.
     - Minor
     - Measure the gate current first, then change only the pair's oxide, with its well on its source.
     - ``ota`` bench prints ``gate_current_pa``. Own row ``ota_gate_current`` holds it to 0.3 pA at fast and 70 C.
   * - C1
     - 0.87 V. While the rectifier is open, no current reaches its zero-current detector, so ip_pos cannot report
       the crossings that end RESET and TRACK. The bench drives a perfect ip_pos.
     - Serious
     - An in-IP detector that works with the rectifier open (current sign across the port switch in RESET, slope of
       pzp in TRACK) is needed.
     - Not built yet. Listed in ``signoff/pending`` as ``zero_current_detector``.
   * - C2
     - Code 2 latched, en low, then en high. The sequencer's flops wake unknown, and pulsing rst_n would clear the
       retained code.
     - Serious
     - logic_power derives the sequencer's reset from en and vdd_logic, released through a two-flop synchroniser.
       Only rst_n clears the retention latches.
     - Own rows ``logic_power_retained``, ``logic_power_cleared`` and ``logic_power_reset_held`` on the
       ``logic_power`` bench, every corner. The logic bench's case of en low in TRACK keeps vcr, valid and over
       through en and decides again at the next start (model with the RTL).
   * - C3
     - The real crossing falls 3 clocks after RESET entry. The debounced exit comes at clock 8 and is accepted, but
       mid_rst never turned on and vs was never reset.
     - Serious
     - Abort unless the debounced exit comes at least 13 clocks after entry. gnd_n stays on after an abort.
     - Icarus bench ``tests/rtl/sequencer_tb.sv``, abort case.
   * - C4
     - Negative half-period, pzn at 3.06 V. Equal port switches turned on together drive pzp to about -0.3 V, and an
       open bridge device then sees 3.36 V.
     - Serious
     - pzp's switch is 200 um wide with a fast driver, pzn's 30 um with a slow one, so pzp stays within 50 mV of
       ground while Cp discharges through pzn's saturated switch. After an aborted RESET both electrodes stay
       grounded until the next RESET, so pzp is never the high electrode there.
     - ``arbiter`` prints ``electrode_min_v``. ``stress_max_v`` includes the bench bridge's terminal pairs.
   * - C5
     - The droop bench kept pzp high. In use, pzp is the low electrode at -0.1 V during DECIDE and SHOW, where the
       switch's subthreshold leakage is ten times higher.
     - Serious
     - The switch is 0.4 um wide and 2 um long (2 pA from vh at Vgs = +0.1 V, fast, 70 C).
     - ``droop`` bench takes pzp to -0.1 V from 0.35 ms after the hold to the end of the 1 ms.
   * - C6
     - valid rises and the user raises start 10 clocks later, during SHOW. Only IDLE answered start, so the request
       was lost and the old code read as new.
     - Minor
     - A rising start in SHOW clears valid and goes straight to ARM, which ends the vs_out hold early.
     - Icarus bench ``tests/rtl/sequencer_tb.sv``, start-in-SHOW case.
   * - R15
     - Arbiter, tt, 0.870 V, start one clock after an upward crossing. ngspice stops with "Timestep too small" at
       0.346 ms on a clock edge, with every sequencer output idle.
     - Serious
     - The bench clock was a smooth source without breakpoints, and one long step landed in the middle of an edge. It
       is now a PULSE source with 20 ns edges. The RTL view lost its kit clock buffer, which cost four times the CPU
       time, and the arbiter runs at xtrtol = 7 (design notes, whole-circuit runs). The thresholds runs stopped in
       the bench's kit capture flop (Newton divergence in its master latch within a long step); the bench now clears
       the output latches at the operating point and lets the flop's input move only at a source edge.
     - Every ``arbiter`` and ``thresholds`` row prints its figure in CI at every corner. The ``power`` bench still
       stops (R19).
   * - R16
     - Fast corner, 70 C. vs is reset to 0 V, below the buffer's input floor near 50 mV, so V_S is low by 6.6 mV and
       the low threshold errs by +6.8%.
     - Serious
     - vs resets to the ladder's tap 9 (V_REF/6, 0.1 V), inside the buffer's range at every corner, and every
       threshold tap moves up by the same 9 units. The held V_S now sits 0.15 to 0.30 mV below the tap plus
       2·V_OC/4, and the nominal threshold errors are +0.27 to +0.63% at every corner (CI of a856602,
       sampler extracted; design notes).
     - ``thresholds`` rows over 30 samples and the nominal rows at every corner; ``transfer`` prints the offset.
   * - R17
     - The comparator's output latch is set through skewed gates and carries 20 fF of cap_cmim on each node because a
       long step at the default charge tolerance flipped it.
     - Serious
     - Simulator setting. At ngspice's default chgtol (10 fC) a long step ran through the StrongARM's regeneration,
       so at reltol 1e-3 decisions of 1 mV or less went wrong or stayed unresolved and two runs stopped on a strobe
       edge. The output latch itself never flipped, with or without its 20 fF. The comparator and thresholds benches set
       chgtol = 1e-16 (one thresholds trial at the default stopped before its strobe) and
       the arbiter runs at reltol 1e-3 set 1e-15. The other benches keep the default, because 1e-16 everywhere
       costs about 1.9 times the CPU time of an arbiter run. The output
       latch is a NAND pair set through plain hv inverters with no added capacitance, because the StrongARM's common
       mode stays below 0.28 V against inverter thresholds of 0.57 V or more, and it is sized for the sequencer's
       gates on cmp_high (design notes, comparator).
     - ``comparator`` bench ``glitches`` and ``idle_wrong_decisions`` (strobes 1 ms apart at reltol 1e-3 and a
       100 us step): 0 at tt, slow and fast. ``thresholds`` ``decision_faults`` in every run. Every ``arbiter`` run in CI, at 1e-15 where it runs at reltol 1e-3.
   * - R18
     - CI took an hour. Each arbiter run simulated 11 ms after the start whatever the decision took.
     - Minor
     - Each arbiter run ends one clock after valid (or two periods after the start) and starts 0.7 ms earlier.
       Only the three runs that hold gate_drive keep reltol 1e-4; the rest run at 1e-3, which gives the same code,
       latency, stress and electrode voltage. The thresholds bench searches held levels with one strobe a trial,
       about 2 minutes a run.
     - The time of a whole ``.ci/run``: 26 minutes on 8 cores for commit a33de4a, and 35 minutes for 84d0c13, which
       adds the drawn core, the extracted sampler in every bench, chgtol 1e-15 in the arbiter runs at reltol 1e-3
       and chgtol 1e-16 in the thresholds runs. Its runs add up to 254 minutes, 32 minutes of 8 cores. The CIs of
       360ee6f and a856602 (a better first guess in the thresholds search) took 40 minutes each. Over the aim; it
       stands in signoff/pending.
   * - R19
     - The synthesised sequencer on the kit's transistor cells stops within 40 us, so the power rows have no figure.
     - Serious
     - Not made. Two trial benches outside the project (staircase clock edges; then 0.5 ns PULSE edges, a clock
       input buffer, KLU and chgtol 1e-15) reached 1.95 ms at fast, and 1.20 ms at tt and 2.10 ms at fast after 12
       and 30 CPU-minutes, each stopping on a clock edge (design notes, logic supply and sequencer). A third
       attempt reordered the bench so that no supply starts from 0 V and swept integration, tolerances and edges
       over 16 runs; none passed 0.53 ms. A toy of three kit sg13g2_dfrbpq_1 flops stops the same way at every
       setting tried, with the slave latch taking its other state inside one step, so the stops start in the kit
       flop on psp103.osdi in ngspice 45, not in the sequencer's logic. Unmet after three attempts.
     - Taken over by R23: ``powerdown_current`` at fast, and ``active_current`` pending as a tool item with the
       two rows that stand in for it.
   * - R20
     - The ladder draws 144 nA at fast against 100 nA planned, and the comparator offset budget is not measured over
       samples.
     - Minor
     - The datasheet gives the threshold budget from the CI of 9b494ab (systematic error at each corner, and the
       spread of the samples against the buffer's and comparator's own offsets) and the current budget block by
       block, with the ladder's 144 nA at fast.
     - ``thresholds`` rows; datasheet, threshold and current budgets, each naming its run.
   * - R21
     - The sequencer closes the sampling switch at clock 6 of RESET and opens it at the peak, so the boost capacitor
       holds for up to 4.8 ms, against 2.6 ms in the transfer and droop benches.
     - Serious
     - The transfer bench closes the switch 2.3 ms before the release. With 0.45 um devices on the gate node the
       boost fell to 1.141 V at fast for 1.30 V (0.865 vdd), as Mgate_off and Mcharge_top leaked 15 and 5.5 pA at
       the peak. Both now have L = 1 um, and the boost at the peak is at least 1.200 V at fast on the schematic.
       Slope and deviation moved by less than 0.01%.
     - ``transfer`` prints boost_min_v and gate_drive_min_v at every corner, on the extracted core.
   * - R22
     - Thresholds, tt, 30 samples. Half of the runs stopped, and the mid threshold of six of the rest read the same
       strobe whatever the mismatch draw.
     - Serious
     - ``thresholds`` searches each trip point on held levels: one sampled V_S a trial, one strobe four clocks after
       the peak, the decision read from the StrongARM and the output latch, which must agree, and the
       bracket halved to 0.1%. Over 30 samples at tt the sigma is 0.91, 0.54 and 0.40% (low, mid, high), against
       0.94, 0.56 and 0.47% predicted from the held V_S offset and each comparator's trip-to-tap offset read from
       the same runs (schematic; design notes, benches).
     - ``thresholds`` rows over 30 samples at tt and the nominal rows at every corner.
   * - R23
     - Three sg13g2_dfrbpq_1 alone, 32.768 kHz clock, tt, the configuration's options: "Timestep too small" at
       0.132 ms, and the power bench with the synthesised sequencer stops 25 us in. No ngspice option fixes it.
     - Serious
     - The powered-down figure comes from the whole IP with the synthesised sequencer on transistors and en low
       throughout, so no kit flop is ever powered. The active figure comes in two parts: ``power_active``, every
       device but the sequencer's cells on transistors with the sequencer's RTL under d_cosim, one decision at
       0.870 V; and ``sequencer_power``, the sequencer's cells from the kit's typical Liberty with the activity of
       one decision simulated in Icarus, through OpenSTA's report_power. The old decision deck is kept as
       ``make power-decision`` outside CI, and still stops at 25.1 us (design notes, logic supply and sequencer).
     - Own rows ``ip_active_current`` (850 nA) and ``sequencer_active_current`` (150 nA) at tt; the locked
       ``active_current`` stays in signoff/pending with a 'tool:' reason that gives their sum.
   * - R24
     - Slow corner (ss, 1.08 V, 0 C), transfer bench on the extracted core with 5 fF between gate and pgate. Mkick
       and Mpgate_up fight over pgate, bottom creeps to 0.54 V, the gate never rises and the slope error reads
       -99.99%. The drawn core had 0.72 fF there.
     - Serious
     - Mpgate_up is gone. pgate is pulled up by Mpgate_hold (hv PMOS from vdd) and down by Mkick, both gated by
       sample_late, a copy of sample taken after sample_b, so the two act as one inverter on pgate and nothing fights
       the kick, and the kick starts only once Mgate_off and Mcharge_bottom are off. The boost capacitor is three
       units (1.5 pF), which pays for the charge that the coupling to pgate takes, and Mcharge_top (2/1 um)
       recharges it within 100 ns at slow. The two new units sit in the dummy ring, so the core's centroid is
       unchanged. DRC clean and LVS matched (design notes, sampler and layout).
     - Own rows ``bootstrap_margin`` at every corner and ``bootstrap_mismatch`` over 30 samples at slow, both on the
       margin copy of R31, and the sampler's own ``signoff run signoff/sampler.toml``.
   * - R25
     - ``git clone``, then ``make decision``: no build/layout/sampler.gds, every arbiter row unmeasured, exit 2.
     - Serious
     - ``make decision``, ``make crossings`` and ``make power-decision`` depend on ``all``, which builds the drawn
       sampler, the compiled and the synthesised sequencer. scripts/decision_inputs.py lists the build files that a
       bench of a configuration reads (the configuration's layout and netlist keys, the deck's includes and its
       d_cosim paths).
     - ``tests/test_decision_build.py``: in a copy of the tracked files, ``make decision`` with the sign-off command
       replaced by a no-op must build every file the arbiter bench reads, and a planted patch that drops the layout
       from the target must leave build/layout/sampler.gds missing. Both README commands were run in a fresh
       clone with an empty HOME (design notes, benches).
   * - R26
     - Extraction gives vs 20.2 fF to vss and 5.9 fF to vh against the plan's 10 fF.
     - Minor
     - The datasheet's accuracy budget takes the extracted figures. The coupling to vh adds to C_A and offsets most
       of the loss to vss, so the net term is -0.12% of slope.
     - ``transfer`` rows on the extracted core; datasheet, accuracy budget.
   * - R27
     - CI took 35 to 40 minutes on 8 cores against 30, before the model, logic and flow benches.
     - Minor
     - No run that a locked row reads was shortened. The CI of 9b494ab took 34 minutes on 8 cores and that of
       ccbc03f 35 minutes. The unit and RTL tests now run beside the sign-off, and the project rows with the longest
       runs (power_active, the arbiter runs after a flip) are listed first. The CI of 37a021a, with the model, logic,
       flow and power_sequence benches and three faults in the main configuration, took 21 minutes (1253 s, 138
       CPU-minutes), and that of 7a6623f 22 minutes.
     - The whole ``.ci/run`` of 37a021a on a clean clone with an empty HOME.
   * - R28
     - Kit typical Liberty, 46 sg13g2_dfrbpq_1 at 32.768 kHz: about 40 nA of clock and 20 nA of leakage against the
       sequencer's 60 nA budget, more at the bench's 20 ns clock edge, which lies beyond the tables.
     - Serious
     - The 1000 nA is split as 850 nA for everything but the sequencer's cells and 150 nA for the cells. The bench
       sets the clock's and inputs' edges (20 ns, a 12 ns slew from 20% to 80%), propagates the clock, and fails
       when the clock or any flop pin is left unannotated. At 20 ns the flops' own clock inverters drew 168 nA, so
       synthesis now puts one sg13g2_buf_1 at the clock input, whose current at the 20 ns edge comes from a
       transistor run of that cell (8.6 nA, against 8.1 nA extrapolated by OpenSTA). OpenSTA adds the flops' clock
       power groups with no condition on top of the state-dependent ones, so the figure is high by about 42 nA.
     - ``sequencer_active_current`` at tt, and ``tests/test_sequencer_power.py`` on the report parser.
   * - R29
     - Fast, 70 C, en low after an overrange decision: three comparator output latches high drive the unpowered
       sequencer's thin-oxide inputs, about 2 nA that the RTL view does not show.
     - Serious
     - ``power`` runs the synthesised sequencer on transistors with en low throughout, and starts the retention
       latches at code 3 with over and valid and every comparator output high by .ic. The worst state costs 2.6 nA
       at fast against every latch low.
     - ``powerdown_current`` at fast, and own row ``powerdown_worst_state``, which fails a run that lost the state.
   * - R30
     - Slow NMOS with fast PMOS, 1.08 V, 0 C: the start (Mkick against Mpgate_up) and the turn-off (Mgate_off
       against Mtop_gate) both set an NMOS against a PMOS, and no signoff corner is skewed.
     - Serious
     - The start no longer has a race (R24). At turn-off Mpgate_hold pulls pgate to vdd as sample_late falls, so
       Mtop_gate is off within 10 ns at the skewed corner and the gate falls to 0 V. The crossings configuration has
       the skewed case sf_cold_low.
     - ``make crossings``, bootstrap bench at sf_cold_low: 0.9216 to 0.9224 of vdd over 30 samples, and at least
       0.911 at every other crossing (doc/crossings.md).
   * - R31
     - The race failed only in the extraction (1 fF estimated, 6.2 fF drawn), so a schematic with 20 fF added but
       without the extraction's loads could pass where the part fails.
     - Minor
     - ``make margin`` takes signoff's own extraction of the drawn core (capacitance only, with the schematic's net
       names), renames it sampler_margin and adds 20 fF from gate and 20 fF from top to pgate
       (scripts/margin_copy.py, which fails when a net lost its name). The bootstrap rows run on that copy, and the
       mismatch samples too.
     - ``bootstrap_margin`` and ``bootstrap_mismatch``; ``tests/test_margin_copy.py`` on the copy's generator.
   * - R32
     - A one-clock low glitch of ip_pos 2 ms into TRACK at 1.30 V reopens and recloses the switch with pzp near
       1.18 V, a restart with the input high that no bench had run.
     - Serious
     - benches/bootstrap.sp holds pzp at 2·V_OC = 1.30 V after the peak and recloses the switch after one clock
       (30.5 us) and after a 100 ns hold. The restart after 100 ns is the worst case of every run, because the
       boost capacitor has the least time to recharge.
     - ``bootstrap_margin`` at every corner and ``bootstrap_mismatch`` at slow.
   * - R33
     - Whole IP powered down, fast, 70 C: 40 nA against 25 nA planned, 30 of it in the port switch's kit
       sg13g2_buf_8 and sg13g2_buf_1 on vdd.
     - Serious
     - The port switches' drivers are inverters on hv devices, the ladder's foot switch an hv NMOS, and the sampler's
       two kit inverters the block's own on hv devices. Each block's rows still hold (port_switch, thresholds and
       arbiter in CI). The whole IP then draws 7.92 nA at fast, against 40.8 nA before, in the CI of 9b494ab.
     - ``powerdown_current`` at fast.
