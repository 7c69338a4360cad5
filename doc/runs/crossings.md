# Blocks at the corner crossings

Recorded from `make crossings` on 2026-12-24, schematic netlists, with the configuration
crossing/marnow_crossing.toml. Each block's shortest bench ran once at each crossing, with twice
the nominal line capacitance where the bench has a line (equalize and calcomp). The crossings
are ss at 1.62 V and 105 C with high resistance and capacitance (ss_hot, the slowest wire), ff
at 1.62 V and 105 C with high resistance and capacitance (ff_low_hot, a fast loop against a slow
line), and ss at 1.62 V and -40 C with low resistance and capacitance (ss_cold_fast_rc). The
equalize figures were taken from each run's own log, since the command prints a shortened line.

| Bench | Figure | ss_hot | ff_low_hot | ss_cold_fast_rc |
|---|---|---|---|---|
| detector | trip, ones and zeros race (mV, code 8) | 290.7, 290.7 | 275.5, 275.5 | 294.6, 294.6 |
| detector | crossing to CON (ns) | 0.645 | 0.412 | 0.683 |
| equalize | equalize start, transmit and receive (ns) | 1.79, 1.82 | 1.49, 1.51 | 1.44, 1.46 |
| equalize | sample pulse width (ns) | 1.71 | 1.42 | 1.23 |
| equalize | both-ends time constant (ns) | 0.547 | 0.458 | 0.226 |
| equalize | residual at the next edge (mV) | 0.77 | 0.11 | 0.02 |
| equalize | margin from receiver 0's decision to equalize (ns) | 1.04 | 0.95 | 0.65 |
| calcomp | trip | no trip in the 276 to 321 mV sweep | no trip in the sweep | no trip in the common-mode sweep |
| rx_offset | offset without mismatch (mV) | 0.03 | 0.01 | 0.04 |

The detector and the equalizers work at every crossing, but the loop delay is longer than at the
corners (0.41 to 0.69 ns against 0.33 to 0.69 ns), and at ss_hot the both-ends time constant is
0.55 ns, longer than the 0.4 ns the plan asks at ss_cold, although the residual stays under
1 mV. The comparator bench gives no trip at any crossing with 2x load: its near-end stimulus
settles the far end outside the sweep's window, or the trip moves out of it. This is listed in
signoff/pending (crossing_calcomp) and not yet traced.
