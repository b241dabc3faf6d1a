## Findings

Every row that signoff judged at a crossing was met, every run gave its figures, and no block stopped working.

The ladder bench now starts from a converged operating point at every case, so its settling times compare across
cases: 66 us with bcs passives (the lowest resistance) to 112 us with wcs passives at ff and 70 C. The droop bench
carries `as_printed = ["droop_mv"]`, so its row is judged at every case, including the four where the droop is
0.15 to 0.31 mV.

The smallest margins are the port discharge at ss_hot_low (3.56 clocks against 4) and the lowest electrode at
ff_passives_wcs (-50 mV against -0.1 V). The ladder draws 108 nA from vref at 70 C and 123 nA with bcs passives,
above its 100 nA budget, which is not a row. The comparator and ladder benches have no row of their own; their
figures are printed for the threshold budget.
