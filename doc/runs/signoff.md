# Sign-off run of 2026-12-26

`.ci/run` on a clean clone of main (commit f0d6855) on this machine (8 cores), with an empty HOME.
It built the cosimulation library and the drawn core, ran the 45 pytest cases and `signoff run` on
the three configurations. signoff/marnow.toml and signoff/marnow_conditions.toml ended SIGNOFF
OPEN (everything that failed is in signoff/pending), signoff/marnow_core.toml SIGNOFF PASS.

Time: 6038 s (1:40:38) wall, 30069 s user and 144 s system CPU (504 CPU-minutes), from
`/usr/bin/time -v` around `.ci/run`. No other simulation ran beside it. signoff/marnow.toml's
rows took 2371 s of wall time and signoff/marnow_conditions.toml's 3462 s. From the run folders'
file times, the two trim runs from power-up took 58 and 56 minutes and the three trim runs with
the sweep on settled taps 13 to 14 minutes each. On a machine with two cores the whole run would
take some four hours, over CI's time (signoff/pending, ci_cpu_time).

Every row of signoff/marnow.toml and signoff/marnow_conditions.toml simulates the drawn driver,
detector, control generator, receivers and calibration comparator as their extracted netlists
(capacitance only) and the other blocks as schematics, with the calibration logic cosimulated.
signoff marks the rows "on the schematic" because the benches hold undrawn cells as well. The
planted fault reference_hold_cap (tests/faults/reference_hold_cap.patch) failed row
comparator_trip, as it should.

## signoff/marnow.toml

Copied from build/signoff/marnow/spec/table.md.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 64-word PRBS received error-free on every lane at 100 MHz, typical corner (transistors) | at least 64 | 64 | words | tt | 64 | 64 | met on the schematic |
| 64-word PRBS received error-free on every lane at 100 MHz, every corner, extracted core (transistors) | at least 64 | 64 | words | tt | 64 | 64 | met on the schematic |
| lane 0 far-end differential swing after calibration (transistors) | at least 240, at most 360 | 391.24 | mV | ff_hot cline=0.5 | 211.32 | 391.24 | missed on the schematic |
| lane 0 far-end differential swing after calibration, fixed-seed mismatch, nominal load (transistors) | at least 240, at most 360 | 378.16 | mV | tt sample 6 | 275.35 | 378.16 | missed on the schematic |
| cycles from reset release to the end of calibration (transistors) | at most 40 | 25 | cycles | tt | 25 | 25 | met on the schematic |
| distance of the calibrated code from the best code of a transistor sweep (transistors) | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| change of a victim lane's far-end swing between even- and odd-mode neighbours, as a share of the calibrated swing (transistors) | at most 20 | 1.918 | % | tt | 0.87664 | 1.918 | met on the schematic |
| receiver input offset, sigma over fixed-seed mismatch samples (transistors) | at most 15 | 10.176 | mV | tt, sigma of 30 samples | 10.176 | 10.176 | met on the schematic |
| total power from the supply and the mid-supply source, random data, 100 MHz, after calibration (transistors) | at most 400 | 739.77 | uW | tt | 739.77 | 739.77 | missed on the schematic |
| magnitude of the difference between the model's and the transistors' calibrated swing, nominal load | at most 25 |  | mV |  |  |  | not measured |
| failed checks of the self-checking calibration-logic bench around the model (a bench that checks nothing counts one failure) | at most 0 |  | checks |  |  |  | not measured |
| outputs of the calibration logic that are unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| worst setup slack of the routed calibration logic over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed calibration logic over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| routing and DRC violations of the routed calibration logic | at most 0 |  | violations |  |  |  | not measured |
| 64-word PRBS received error-free on every lane at 200 MHz (transistors) | at least 64 | 12 | words | ss_cold tclk_ns=5.0 | 12 | 64 | missed on the schematic (stretch) |
| energy per bit as a share of a full-swing inverter driver on the same line, random data (transistors) | at most 30 | 222.75 | % | tt | 222.75 | 222.75 | missed on the schematic (stretch) |
| 64-word PRBS received error-free with the receive clock 0.5 ns early and 0.5 ns late (transistors) | at least 64 | 64 | words | tt skew_ns=-0.5 | 64 | 64 | met on the schematic |
| lane 0 far-end swing after calibration with the receive clock 0.5 ns early and 0.5 ns late (transistors) | at least 240, at most 360 | 306.81 | mV | tt skew_ns=-0.5 | 303.48 | 306.81 | met on the schematic |
| ones race trip on the near-end differential, sigma over fixed-seed mismatch samples, code 8 (transistors) | at most 5 | 19.256 | mV | tt, sigma of 30 samples | 19.256 | 19.256 | missed on the schematic |
| zeros race trip on the near-end differential, sigma over fixed-seed mismatch samples, code 8 (transistors) | at most 5 | 21.785 | mV | tt, sigma of 30 samples | 21.785 | 21.785 | missed on the schematic |
| near-end differential crossing the detector's trip at 0.3 V/ns to CON falling to half the supply, worse race (transistors) | at most 0.15 | 0.47099 | ns | tt | 0.47099 | 0.47099 | missed on the schematic |
| near-end differential crossing the detector's trip at 0.3 V/ns to CON falling to half the supply, worse race, every corner (transistors) | at most 0.25 | 1.25 | ns | ss_cold | 0.47099 | 1.25 | missed on the schematic |
| largest differential left on lane 0 at either end 50 ps before the rising edge after a calibrated one and zero (transistors) | at most 5 | 3.0787 | mV | ss_cold cline=2.0 | 0.0086435 | 3.0787 | met on the schematic |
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
swing,tt cline=0.5,339.429,mV,schematic
swing,tt cline=1.0,296.747,mV,schematic
swing,tt cline=2.0,301.892,mV,schematic
swing,ss_cold cline=0.5,325.049,mV,schematic
swing,ss_cold cline=1.0,305.673,mV,schematic
swing,ss_cold cline=2.0,211.317,mV,schematic
swing,ff_hot cline=0.5,391.239,mV,schematic
swing,ff_hot cline=1.0,323.873,mV,schematic
swing,ff_hot cline=2.0,306.327,mV,schematic
swing_mismatch,tt sample 1,318.312,mV,schematic
swing_mismatch,tt sample 2,281.735,mV,schematic
swing_mismatch,tt sample 3,275.349,mV,schematic
swing_mismatch,tt sample 4,279.226,mV,schematic
swing_mismatch,tt sample 5,323.456,mV,schematic
swing_mismatch,tt sample 6,378.164,mV,schematic
swing_mismatch,tt sample 7,353.806,mV,schematic
swing_mismatch,tt sample 8,292.981,mV,schematic
swing_mismatch,tt sample 9,289.703,mV,schematic
swing_mismatch,tt sample 10,326.491,mV,schematic
cal_cycles,tt,25.0,cycles,schematic
cal_cycles,ss_cold,25.0,cycles,schematic
cal_cycles,ff_hot,25.0,cycles,schematic
cal_code_error,tt,0.0,LSB,schematic
cal_code_error,ss_cold,0.0,LSB,schematic
cal_code_error,ff_hot,0.0,LSB,schematic
crosstalk,tt,1.91801,%,schematic
crosstalk,ss_cold,1.17216,%,schematic
crosstalk,ff_hot,0.876642,%,schematic
rx_offset_sigma,"tt, sigma of 30 samples",10.17614253836113,mV,schematic
power,tt,739.768,uW,schematic
prbs_200mhz,tt tclk_ns=5.0,64.0,words,schematic
prbs_200mhz,ss_cold tclk_ns=5.0,12.0,words,schematic
prbs_200mhz,ff_hot tclk_ns=5.0,64.0,words,schematic
energy_ratio,tt,222.753,%,schematic
prbs_skew,tt skew_ns=-0.5,64.0,words,schematic
prbs_skew,tt skew_ns=0.5,64.0,words,schematic
swing_skew,tt skew_ns=-0.5,306.814,mV,schematic
swing_skew,tt skew_ns=0.5,303.477,mV,schematic
race_offset_one,"tt, sigma of 30 samples",19.25600638167905,mV,schematic
race_offset_zero,"tt, sigma of 30 samples",21.785355228083684,mV,schematic
loop_delay_tt,tt,0.470995,ns,schematic
loop_delay,tt,0.470995,ns,schematic
loop_delay,ss_cold,1.24996,ns,schematic
loop_delay,ff_hot,0.574279,ns,schematic
residual,tt cline=0.5,0.080059,mV,schematic
residual,tt cline=1.0,0.0843432,mV,schematic
residual,tt cline=2.0,0.134991,mV,schematic
residual,ss_cold cline=0.5,0.94604,mV,schematic
residual,ss_cold cline=1.0,1.20526,mV,schematic
residual,ss_cold cline=2.0,3.07874,mV,schematic
residual,ff_hot cline=0.5,0.00951853,mV,schematic
residual,ff_hot cline=1.0,0.00864348,mV,schematic
residual,ff_hot cline=2.0,0.0114882,mV,schematic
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
ff_hot; calibrated code 10, 6 and 15 against the sweep's best 10, 6 and 15, after 25 cycles. The
sweep holds code 0 two to three cycles after the clocks start, before the detector's taps have
settled, so these spans are wider than the settled ones (the runs with sweep_delay 16 below).
Swing bench at 1x load: calibrated code 10, 4 and 15 at tt, ss_cold and ff_hot.

## signoff/marnow_conditions.toml

Copied from build/signoff/marnow_conditions/spec/table.md.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| distance of the calibrated code from the best code of a transistor sweep, slow devices at 1.62 V and 105 C, nominal load (transistors) | at most 1 | 0 | LSB | ss_hot | 0 | 0 | met on the schematic |
| distance of the calibrated code from the best code of a transistor sweep after a power-up from zero with the clocks running and rst_n released 2 us after the supply, nominal load (transistors) | at most 1 | 1 | LSB | tt power_up=1 | 1 | 1 | met on the schematic |
| distance of the calibrated code from the best code of a transistor sweep on settled detector taps, the sweep's codes starting 16 cycles after the release and the calibration released one cycle after the clocks start, nominal load (transistors) | at most 1 | 1 | LSB | ss_cold sweep_delay=16 | 0 | 1 | met on the schematic |
| lane 0 far-end swing after calibration, fast devices at 1.98 V and -40 C, nominal load (transistors) | at least 240, at most 360 | 342.05 | mV | ff_cold | 342.05 | 342.05 | met on the schematic |
| distance of the calibrated code from the best code of a transistor sweep, fast devices at 1.98 V and -40 C, nominal load (transistors) | at most 1 | 0 | LSB | ff_cold | 0 | 0 | met on the schematic |
| distance of the calibrated code from the best code of a transistor sweep at half the nominal line capacitance (transistors) | at most 1 | 4 | LSB | ss_cold cline=0.5 | 4 | 4 | missed on the schematic |
| distance of the calibrated code from the best code of a transistor sweep at half the nominal line capacitance (transistors) | at most 1 | 2 | LSB | tt cline=0.5 | 2 | 2 | missed on the schematic |
| lane 0 far-end swing after calibration, every bit of a pattern that holds each polarity for one to three cycles, the one farthest from 300 mV, half the nominal line capacitance (transistors) | at least 240, at most 360 | 341.4 | mV | tt cline=0.5 repeat=1 | 341.4 | 341.4 | met on the schematic |

The trim bench's own output in each run, as `make check` prints it:

| Run | Best code | Calibrated code | Cycles | Step, mV | Code 0, mV | Code 15, mV |
|---|---|---|---|---|---|---|
| ss_hot | 0 | 0 | 25 | 15.6 | 301.5 | 229.7 |
| tt_power_up_1 | 10 | 9 | 25 | 8.3 | 369.9 | 277.0 |
| ss_cold_power_up_1 | 5 | 4 | 25 | 6.9 | 327.4 | 258.5 |
| tt_sweep_delay_16 | 10 | 10 | 25 | 8.2 | 370.3 | 277.1 |
| ss_cold_sweep_delay_16 | 5 | 6 | 25 | 7.3 | 328.1 | 258.5 |
| ff_hot_sweep_delay_16 | 15 | 15 | 25 | 5.0 | 411.4 | 322.4 |
| ff_cold | 15 | 15 | 25 | 11.5 | 466.5 | 340.5 |
| ss_cold_cline_0.5 | 11 | 15 | 25 | 2.4 | 361.5 | 324.8 |
| tt_cline_0.5 | 13 | 15 | 25 | 2.1 | 405.7 | 339.1 |
| ff_hot_cline_0.5 | 13 | 15 | 25 | 3.1 | 458.2 | 390.6 |

In the two runs from power-up the sweep starts after the release, 2 us after the supply, and in
the three runs with sweep_delay 16 the sweep's codes start 16 cycles after the release; in both
the detector's taps have settled, and the sixteen codes span 93 mV at tt, 69 to 70 mV at ss_cold
and 89 mV at ff_hot. With sweep_delay 16 the calibrating link is released one cycle after the
clocks start.

Swing bench at ff_cold: calibrated code 15, ones 342.0 mV, zeros 335.8 mV. Swing bench at tt with
half the load and repeated bits (1 1 1 0 0 0 1 0 1 0 0 1): calibrated code 15, ones 337.5 to 339.7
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
| line differential at which the comparator's decision changes against the 300 mV reference, inputs behind 500 ohm, reference behind 1 kohm; 299.0 to 301.6 mV on the schematic (extraction) | at least 280, at most 320 | 316.84 | mV | ff_hot | 304.37 | 316.84 | met |
