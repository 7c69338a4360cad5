# Blocks at the corner crossings

These runs predate the drivers' series resistors and the wider detector ties of 2026-12-25 and
were not run again; the trim bench at the first crossing (ss_hot) is now a row of
signoff/marnow_conditions.toml, in every sign-off run, with the trim and swing benches at ff,
1.98 V and -40 C.

Recorded from `make crossings` on 2026-12-24, after the detector's bias and divider change, the
longer sample pulse and the wider comparator switches, with schematic netlists and the
configuration crossing/marnow_crossing.toml. The detector's lines are from a rerun of its bench
alone (`signoff sim crossing/marnow_crossing.toml detector --corner C`) after the short that levels
its races' first stage while they are off and the taps 2.5/23 of the supply apart. The comparator's
and the equalize bench's lines are from reruns of their benches alone (`signoff sim
crossing/marnow_crossing.toml calcomp --corner C --at cline=2`, and the same for equalize) after
the comparator got a decision window of its own that lasts until the rising clock, which took
its load off the sample pulse. Each block's shortest bench ran once at each
crossing, with twice the nominal line capacitance where the bench has a line (equalize and
calcomp). The crossings are ss at 1.62 V and 105 C with high resistance and capacitance (ss_hot,
the slowest wire), ff at 1.62 V and 105 C with high resistance and capacitance (ff_low_hot, a
fast loop against a slow line), and ss at 1.62 V and -40 C with low resistance and capacitance
(ss_cold_fast_rc). The command prints a shortened line for the equalize bench, so its figures
were read from each run's own log.

| Bench | Figure | ss_hot | ff_low_hot | ss_cold_fast_rc |
|---|---|---|---|---|
| detector | trip, ones and zeros race (mV, code 8) | 275.8, 275.8 | 268.3, 268.3 | 301.1, 301.1 |
| detector | crossing to CON (ns) | 0.269 | 0.167 | 0.486 |
| equalize | equalize start, transmit and receive (ns) | 1.79, 2.47 | 1.49, 2.15 | 1.44, 1.88 |
| equalize | sample pulse width (ns) | 2.34 | 2.05 | 1.65 |
| equalize | both-ends time constant (ns) | 0.535 | 0.438 | 0.218 |
| equalize | residual at the next edge (mV) | 1.57 | 0.23 | 0.02 |
| equalize | margin from receiver 0's decision to equalize (ns) | 1.06 | 0.96 | 0.67 |
| calcomp | line gain at the first sample | 0.772 | 0.804 | 0.968 |
| calcomp | trip, ones and zeros search (mV) | 302.7, 302.7 | 300.3, 300.3 | 299.8, 299.8 |
| calcomp | trip move for 35 mV of common mode (mV) | 0.69 | 0.72 | 0.43 |
| calcomp | tail start after the switches open (ps) | 267 | 176 | 323 |
| rx_offset | offset without mismatch (mV) | 0.04 | 0.02 | 0.06 |

Every block works at every crossing. At ss_hot the both-ends time constant is 0.54 ns, longer than the 0.4 ns the
plan asks at ss_cold, although the residual stays under 2 mV.

The first run of this kind (before the changes) found no comparator trip at any crossing. At
ss_hot and ff_low_hot the far end reached only 77 and 80 % of the bench's near-end level, so the
whole sweep lay below the trip; the bench now scales its levels by the line's gain, which it
measures in a first short pass. At ss_cold_fast_rc the comparator did not decide within the
1.2 ns sample pulse, which is now 1.65 ns there. At ss_hot the 0.42 um sampling switches then left
the hold capacitors short of the line and the trip read 314.4 mV, until the switches were widened.
