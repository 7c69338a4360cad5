# Start-up bench with the supply ramped from zero

One run at tt on 2026-12-25, on the design of the commit that put series resistors in the driver.
The deck is the start-up bench's own (benches/startup.sp, state = 0), written by
`signoff sim` with the drawn cells extracted and then edited by hand in its run folder: the supply,
the bench cells' supply, the mid-supply source and both reference sources ramp from zero to
their levels in 20 ns from time zero, the start-up bench's initial conditions are removed, rst_n
is held low until 2.0 us and the record runs to 2.196 us. It took 11 minutes of one core.

| Time after the start of the ramp | Detector tap difference at the rising edge, against its settled 184.4 mV |
|---|---|
| 385 ns | within 5 % |
| 735 ns | within 2 % |
| 1.05 us | within 1 % |
| 1.32 us | within 0.5 % |
| 1.9 us | within 0.02 % |

Released at 2.0 us, 1.98 us after the supply reached its level, the calibration ended at code 11
after 16 cycles, and lane 0's far-end swing in the three cycles after it was 318, 299 and 305 mV.
The same link started from its operating point calibrates to code 12 at tt (swing bench, 1x
load, the same design). The README's interface table asks for 2 us between the supply reaching
its level and the release of rst_n.
