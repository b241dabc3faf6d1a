## Findings

Every row that signoff judged at a crossing was met, and no block stopped working. Two things are still open.

**The ladder bench fails at ss_cold_low.** The run has no figures because the measure of the high tap's settling
finds no falling crossing. The ladder itself works there. The run log gives the taps at 195 us as 0.09986, 0.23296,
0.28842, 0.36607 and 0.45483 V (zero, low, mid, high and overrange), within 0.2 mV of every other case, and 92 nA from
vref. The fault is in the bench's start. At ss and 0 C the DC operating point fails (a singular matrix at the
internal nodes of the disabled ladder's rhigh units, then gmin and source stepping both fail), and ngspice falls back
to a transient operating point that leaves the taps part-way to ground, with the high tap at 0.233 V. The bench
takes settling as the last fall through the final level plus 0.1 mV, which assumes that the taps start at vref. A
copy of the run's deck that writes out the tap voltages (run by hand in a scratch folder) shows the high tap at
only 0.334 V at the enable edge, after which it rises to 0.366 V, so there is no fall to find. The low and mid
measures in the same run caught unrelated events (12 us and 340 us). The ss_passives_bcs run has the same failed
operating point, but its high tap overshoots to 0.40 V before it settles, so its settle_us of 53 us is measured from
that start and should not be compared with the other cases. The ladder bench has no row, so CI never runs it.

**The droop row is not judged below 0.63 mV.** At ss_cold_low, ss_hot_low, ff_cold_high and ss_passives_bcs the
droop is 0.15 to 0.31 mV. signoff takes a figure between 10^-4 and 10^-1.5 of a one-sided limit in mV (here 0.002
to 0.63 mV against 20 mV) as one printed in the wrong unit, and reports the row as not measured. The bench does
print droop_mv in mV. signoff's own remedy is `as_printed = ["droop_mv"]` on the droop bench in signoff/bukvos.toml,
which this configuration takes as it is, so at those four cases the droop row stays unjudged rather than met. CI
holds the row to the fast corner alone, and with ff devices at 70 C the droop here is 1.3 to 1.4 mV, inside the
range that signoff judges.

The smallest margins that were judged are the port discharge at ss_hot_low (3.56 clocks against 4) and the lowest
electrode at ff_passives_wcs (-50 mV against -0.1 V). The ladder draws 108 nA from vref at 70 C and 123 nA with bcs
passives, above its 100 nA budget, which is not a row.
