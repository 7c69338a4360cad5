# Sign-off run of 2026-12-25 (third)

`.ci/run` on a clean clone of main (commit 0c59c45) on this machine (8 cores), with an empty HOME.
It built the cosimulation library and the drawn core, ran the 45 pytest cases and `signoff run` on
the three configurations. signoff/marnow.toml and signoff/marnow_conditions.toml ended SIGNOFF
OPEN (everything that failed is in signoff/pending), signoff/marnow_core.toml SIGNOFF PASS.

Time: 4902 s (1:21:42) wall, 22865 s user and 124 s system CPU (383 CPU-minutes), from
`/usr/bin/time -v` around `.ci/run`. No other simulation ran beside it. signoff/marnow.toml's
rows took 1969 s of wall time and signoff/marnow_conditions.toml's 2798 s, most of it the two
trim runs from power-up. On a machine with two cores the whole run would take some three hours,
over CI's time (signoff/pending, ci_cpu_time).

Every row of signoff/marnow.toml and signoff/marnow_conditions.toml simulates the drawn driver,
detector, control generator, receivers and calibration comparator as their extracted netlists
(capacitance only) and the other blocks as schematics. signoff marks the rows "on the schematic"
because the benches hold undrawn cells as well. The planted fault reference_hold_cap
(tests/faults/reference_hold_cap.patch) failed row comparator_trip, as it should.

## signoff/marnow.toml

Copied from build/signoff/marnow/spec/table.md.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 64-word PRBS received error-free on every lane at 100 MHz, typical corner (transistors) | at least 64 | 64 | words | tt | 64 | 64 | met on the schematic |
| 64-word PRBS received error-free on every lane at 100 MHz, every corner, extracted core (transistors) | at least 64 | 64 | words | tt | 64 | 64 | met on the schematic |
| lane 0 far-end differential swing after calibration (transistors) | at least 240, at most 360 | 391.24 | mV | ff_hot cline=0.5 | 211.14 | 391.24 | missed on the schematic |
| lane 0 far-end differential swing after calibration, fixed-seed mismatch, nominal load (transistors) | at least 240, at most 360 | 378.32 | mV | tt sample 6 | 275.38 | 378.32 | missed on the schematic |
| cycles from reset release to the end of calibration (transistors) | at most 40 | 25 | cycles | tt | 25 | 25 | met on the schematic |
| distance of the calibrated code from the best code of a transistor sweep (transistors) | at most 1 | 1 | LSB | ss_cold | 0 | 1 | met on the schematic |
| change of a victim lane's far-end swing between even- and odd-mode neighbours, as a share of the calibrated swing (transistors) | at most 20 | 4.4651 | % | ss_cold | 0.88682 | 4.4651 | met on the schematic |
| receiver input offset, sigma over fixed-seed mismatch samples (transistors) | at most 15 | 10.176 | mV | tt, sigma of 30 samples | 10.176 | 10.176 | met on the schematic |
| total power from the supply and the mid-supply source, random data, 100 MHz, after calibration (transistors) | at most 400 | 739.78 | uW | tt | 739.78 | 739.78 | missed on the schematic |
| magnitude of the difference between the model's and the transistors' calibrated swing, nominal load | at most 25 |  | mV |  |  |  | not measured |
| failed checks of the self-checking calibration-logic bench around the model (a bench that checks nothing counts one failure) | at most 0 |  | checks |  |  |  | not measured |
| outputs of the calibration logic that are unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| worst setup slack of the routed calibration logic over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed calibration logic over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| routing and DRC violations of the routed calibration logic | at most 0 |  | violations |  |  |  | not measured |
| 64-word PRBS received error-free on every lane at 200 MHz (transistors) | at least 64 | 12 | words | ss_cold tclk_ns=5.0 | 12 | 64 | missed on the schematic (stretch) |
| energy per bit as a share of a full-swing inverter driver on the same line, random data (transistors) | at most 30 | 222.74 | % | tt | 222.74 | 222.74 | missed on the schematic (stretch) |
| 64-word PRBS received error-free with the receive clock 0.5 ns early and 0.5 ns late (transistors) | at least 64 | 64 | words | tt skew_ns=-0.5 | 64 | 64 | met on the schematic |
| lane 0 far-end swing after calibration with the receive clock 0.5 ns early and 0.5 ns late (transistors) | at least 240, at most 360 | 306.94 | mV | tt skew_ns=-0.5 | 303.54 | 306.94 | met on the schematic |
| ones race trip on the near-end differential, sigma over fixed-seed mismatch samples, code 8 (transistors) | at most 5 | 19.256 | mV | tt, sigma of 30 samples | 19.256 | 19.256 | missed on the schematic |
| zeros race trip on the near-end differential, sigma over fixed-seed mismatch samples, code 8 (transistors) | at most 5 | 21.785 | mV | tt, sigma of 30 samples | 21.785 | 21.785 | missed on the schematic |
| near-end differential crossing the detector's trip at 0.3 V/ns to CON falling to half the supply, worse race (transistors) | at most 0.15 | 0.47099 | ns | tt | 0.47099 | 0.47099 | missed on the schematic |
| near-end differential crossing the detector's trip at 0.3 V/ns to CON falling to half the supply, worse race, every corner (transistors) | at most 0.25 | 1.25 | ns | ss_cold | 0.47099 | 1.25 | missed on the schematic |
| largest differential left on lane 0 at either end 50 ps before the rising edge after a calibrated one and zero (transistors) | at most 5 | 3.0838 | mV | ss_cold cline=2.0 | 0.0088399 | 3.0838 | met on the schematic |
| lane 0 far-end differential at which the calibration comparator's decision changes, ones search, reference straight, line end floating (transistors) | at least 290, at most 310 | 309.35 | mV | ff_hot | 302 | 309.35 | met on the schematic |
| lane 0 far-end differential at which the calibration comparator's decision changes, zeros search, reference swapped, line end floating (transistors) | at least 290, at most 310 | 296.19 | mV | ff_hot | 296.19 | 302.5 | met on the schematic |
| magnitude of the comparator's trip move when lane 0's far-end common mode is driven 35 mV further below mid-supply (transistors) | at most 5 | 1.0045 | mV | ss_cold | 0.07925 | 1.0045 | met on the schematic |
| calibration comparator trip offset referred to the line differential, sigma over fixed-seed mismatch samples (transistors) | at most 10 | 9.0376 | mV | tt, sigma of 30 samples | 9.0376 | 9.0376 | met on the schematic |
| the eleven PRBS words after calibration received error-free, with the latches starting in either state (transistors) | at least 11 | 11 | words | tt state=0 | 11 | 11 | met on the schematic |

Every value, from build/signoff/marnow/spec/values.csv:

```
row,where,value,unit,netlist
prbs_tt,tt,64.0,words,schematic
prbs,tt,64.0,words,schematic
prbs,ss_cold,64.0,words,schematic
prbs,ff_hot,64.0,words,schematic
swing,tt cline=0.5,339.445,mV,schematic
swing,tt cline=1.0,296.819,mV,schematic
swing,tt cline=2.0,301.967,mV,schematic
swing,ss_cold cline=0.5,325.105,mV,schematic
swing,ss_cold cline=1.0,289.119,mV,schematic
swing,ss_cold cline=2.0,211.136,mV,schematic
swing,ff_hot cline=0.5,391.237,mV,schematic
swing,ff_hot cline=1.0,323.824,mV,schematic
swing,ff_hot cline=2.0,306.393,mV,schematic
swing_mismatch,tt sample 1,318.376,mV,schematic
swing_mismatch,tt sample 2,281.9,mV,schematic
swing_mismatch,tt sample 3,275.375,mV,schematic
swing_mismatch,tt sample 4,279.293,mV,schematic
swing_mismatch,tt sample 5,323.601,mV,schematic
swing_mismatch,tt sample 6,378.32,mV,schematic
swing_mismatch,tt sample 7,353.924,mV,schematic
swing_mismatch,tt sample 8,293.175,mV,schematic
swing_mismatch,tt sample 9,289.988,mV,schematic
swing_mismatch,tt sample 10,326.542,mV,schematic
cal_cycles,tt,25.0,cycles,schematic
cal_cycles,ss_cold,25.0,cycles,schematic
cal_cycles,ff_hot,25.0,cycles,schematic
cal_code_error,tt,0.0,LSB,schematic
cal_code_error,ss_cold,1.0,LSB,schematic
cal_code_error,ff_hot,0.0,LSB,schematic
crosstalk,tt,2.2853,%,schematic
crosstalk,ss_cold,4.4651,%,schematic
crosstalk,ff_hot,0.886821,%,schematic
rx_offset_sigma,"tt, sigma of 30 samples",10.17614253836113,mV,schematic
power,tt,739.779,uW,schematic
prbs_200mhz,tt tclk_ns=5.0,64.0,words,schematic
prbs_200mhz,ss_cold tclk_ns=5.0,12.0,words,schematic
prbs_200mhz,ff_hot tclk_ns=5.0,64.0,words,schematic
energy_ratio,tt,222.736,%,schematic
prbs_skew,tt skew_ns=-0.5,64.0,words,schematic
prbs_skew,tt skew_ns=0.5,64.0,words,schematic
swing_skew,tt skew_ns=-0.5,306.936,mV,schematic
swing_skew,tt skew_ns=0.5,303.536,mV,schematic
race_offset_one,"tt, sigma of 30 samples",19.25600638167905,mV,schematic
race_offset_zero,"tt, sigma of 30 samples",21.785355228083684,mV,schematic
loop_delay_tt,tt,0.470995,ns,schematic
loop_delay,tt,0.470995,ns,schematic
loop_delay,ss_cold,1.24996,ns,schematic
loop_delay,ff_hot,0.574279,ns,schematic
residual,tt cline=0.5,0.0800289,mV,schematic
residual,tt cline=1.0,0.0843473,mV,schematic
residual,tt cline=2.0,0.135021,mV,schematic
residual,ss_cold cline=0.5,0.946557,mV,schematic
residual,ss_cold cline=1.0,1.15622,mV,schematic
residual,ss_cold cline=2.0,3.08377,mV,schematic
residual,ff_hot cline=0.5,0.00951648,mV,schematic
residual,ff_hot cline=1.0,0.00883986,mV,schematic
residual,ff_hot cline=2.0,0.0114885,mV,schematic
comparator_trip,tt,305.958,mV,schematic
comparator_trip,ss_cold,301.995,mV,schematic
comparator_trip,ff_hot,309.352,mV,schematic
comparator_trip_zero,tt,300.241,mV,schematic
comparator_trip_zero,ss_cold,302.495,mV,schematic
comparator_trip_zero,ff_hot,296.186,mV,schematic
comparator_cm,tt,0.39625,mV,schematic
comparator_cm,ss_cold,1.00445,mV,schematic
comparator_cm,ff_hot,0.07925,mV,schematic
comparator_offset_sigma,"tt, sigma of 30 samples",9.037623015639461,mV,schematic
startup,tt state=0,11.0,words,schematic
startup,tt state=1,11.0,words,schematic
```

Power at tt by group, from the power bench's own output in the same run (uW): detector 195.9,
drivers 141.0, receivers 87.8, rx_pulses 61.3, midsupply 29.6, comparator 43.2, tx_clock 51.9,
tx_equalize 68.3, rx_clock 26.3, control 34.5, logic -0.1, other -0.0, power 739.8.

Trim bench (sweep of all sixteen codes beside a calibrating link, 1x load): far-end swing from
391 mV at code 0 to 277 mV at code 15 at tt, 347 to 259 mV at ss_cold and 440 to 323 mV at
ff_hot; calibrated code 10, 7 and 15 against the sweep's best 10, 6 and 15, after 25 cycles. The
sweep holds code 0 two to three cycles after the clocks start, before the detector's taps have
settled, so these spans are wider than the settled ones (the power-up runs below).

## signoff/marnow_conditions.toml

Copied from build/signoff/marnow_conditions/spec/table.md.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| distance of the calibrated code from the best code of a transistor sweep, slow devices at 1.62 V and 105 C, nominal load (transistors) | at most 1 | 0 | LSB | ss_hot | 0 | 0 | met on the schematic |
| distance of the calibrated code from the best code of a transistor sweep after a power-up from zero with the clocks running and rst_n released 2 us after the supply, nominal load (transistors) | at most 1 | 1 | LSB | tt power_up=1 | 1 | 1 | met on the schematic |
| lane 0 far-end swing after calibration, fast devices at 1.98 V and -40 C, nominal load (transistors) | at least 240, at most 360 | 341.93 | mV | ff_cold | 341.93 | 341.93 | met on the schematic |
| distance of the calibrated code from the best code of a transistor sweep, fast devices at 1.98 V and -40 C, nominal load (transistors) | at most 1 | 0 | LSB | ff_cold | 0 | 0 | met on the schematic |
| distance of the calibrated code from the best code of a transistor sweep at half the nominal line capacitance (transistors) | at most 1 | 4 | LSB | ss_cold cline=0.5 | 4 | 4 | missed on the schematic |
| distance of the calibrated code from the best code of a transistor sweep at half the nominal line capacitance (transistors) | at most 1 | 2 | LSB | tt cline=0.5 | 2 | 2 | missed on the schematic |
| lane 0 far-end swing after calibration, every bit of a pattern that holds each polarity for one to three cycles, the one farthest from 300 mV, half the nominal line capacitance (transistors) | at least 240, at most 360 | 341.41 | mV | tt cline=0.5 repeat=1 | 341.41 | 341.41 | met on the schematic |

The trim bench's own output in each run, as `make check` prints it:

| Run | Best code | Calibrated code | Cycles | Step, mV | Code 0, mV | Code 15, mV |
|---|---|---|---|---|---|---|
| ss_hot | 0 | 0 | 25 | 15.5 | 301.5 | 229.7 |
| tt_power_up_1 | 10 | 9 | 25 | 8.5 | 370.0 | 277.0 |
| ss_cold_power_up_1 | 5 | 4 | 25 | 6.9 | 327.4 | 258.5 |
| ff_cold | 15 | 15 | 25 | 11.5 | 466.6 | 340.5 |
| ss_cold_cline_0.5 | 11 | 15 | 25 | 2.4 | 361.5 | 324.8 |
| tt_cline_0.5 | 13 | 15 | 25 | 2.2 | 405.7 | 339.1 |
| ff_hot_cline_0.5 | 13 | 15 | 25 | 3.2 | 458.2 | 390.6 |

In the two runs from power-up the sweep starts after the release, 2 us after the supply, so the
detector's taps have settled: the sixteen codes span 93 mV at tt and 69 mV at ss_cold.

Swing bench at ff_cold: calibrated code 15, ones 341.9 mV, zeros 335.8 mV. Swing bench at tt with
half the load and repeated bits (1 1 1 0 0 0 1 0 1 0 0 1): calibrated code 15, ones 337.5 to 339.8
mV, zeros 339.5 to 341.4 mV.

## signoff/marnow_core.toml

Copied from build/signoff/marnow_core/spec/table.md. DRC (KLayout and Magic), LVS and extraction
passed for all five cells, and the planted layout fault (tests/faults/receiver_drain_track.patch)
failed LVS as it should. Areas: control 91.6, driver 331.1, receiver 331.2, calcomp 1214,
detector 13833 um2.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CON falling after OUT or OUTB falls, eight transmission gates and 15 fF of wire on CON and CONB (extraction) | at most 0.3 | 0.24624 | ns | ss_cold | 0.10952 | 0.24624 | met |
| near-end split of 150 mV on the 2 mm bus after CON rises, worse of ones and zeros (extraction) | at most 1 | 0.43033 | ns | ss_cold | 0.076151 | 0.43033 | met |
| sample to q at 20 mV differential behind 300 ohm, worse of both decisions, flip-flop load (extraction) | at most 1.5 | 1.1284 | ns | ss_cold | 0.50935 | 1.1284 | met |
| ones race trip on the near-end differential, 30 mV/ns ramp through 300 ohm, code 8, scaled to a 1.8 V supply; 297 to 303 mV on the schematic (extraction) | at least 245, at most 375 | 351.12 | mV | ss_cold | 332.02 | 351.12 | met |
| line differential at which the comparator's decision changes against the 300 mV reference, inputs behind 500 ohm, reference behind 1 kohm; 298.6 to 301.5 mV on the schematic (extraction) | at least 280, at most 320 | 316.84 | mV | ff_hot | 304.37 | 316.84 | met |

The comparator row's text above gives the schematic trip of before the hold reset, 298.6 to
301.5 mV; the schematic now gives 299.0 to 301.6 mV (calcomp_cell with --schematic at the three
corners, after the run), and the row's text says so since.
