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
