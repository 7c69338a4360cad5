# Sign-off run of 2026-12-25

`.ci/run` on a clean clone of main (commit 20d81b8) on this machine (8 cores, with no other work
of this project beside it), with an empty HOME. It built the cosimulation library and the drawn
core, ran the 45 pytest cases and `signoff run` on the three configurations. signoff/marnow.toml
ended SIGNOFF OPEN (everything that failed is in signoff/pending), signoff/marnow_core.toml and
signoff/marnow_ss_hot.toml SIGNOFF PASS.

Time: 1391 s wall, 7593 s user and 83 s system CPU (128 CPU-minutes), from `/usr/bin/time -v`
around `.ci/run`. By the run folders' file times the simulations took 125 CPU-minutes: the link
bench's eight runs 44.5, the swing bench's 21 runs 30.1, the trim bench's three 19.3 and the new
trim run at ss_hot 4.7, xtalk 4.3, startup 4.1, detector 3.5, power 3.1, calcomp_offset 2.9,
calcomp 2.8, energy 2.5 and rx_offset 2.4, and the drawn cells' own rows under 1. This is over the
100 CPU-minutes of finding R13 (signoff/pending, ci_cpu_time). On a machine with two cores it
would take a little over an hour, inside CI's two hours.

Every row of signoff/marnow.toml and signoff/marnow_ss_hot.toml simulates the drawn driver,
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
| lane 0 far-end differential swing after calibration (transistors) | at least 240, at most 360 | 393.2 | mV | ff_hot cline=0.5 | 210.09 | 393.2 | missed on the schematic |
| lane 0 far-end differential swing after calibration, fixed-seed mismatch, nominal load (transistors) | at least 240, at most 360 | 365.77 | mV | tt sample 9 | 317 | 365.77 | missed on the schematic |
| cycles from reset release to the end of calibration (transistors) | at most 40 | 16 | cycles | tt | 16 | 16 | met on the schematic |
| distance of the calibrated code from the best code of a transistor sweep (transistors) | at most 1 | 1 | LSB | tt | 0 | 1 | met on the schematic |
| change of a victim lane's far-end swing between even- and odd-mode neighbours, as a share of the calibrated swing (transistors) | at most 20 | 11.16 | % | tt | 5.7744 | 11.16 | met on the schematic |
| receiver input offset, sigma over fixed-seed mismatch samples (transistors) | at most 15 | 10.176 | mV | tt, sigma of 30 samples | 10.176 | 10.176 | met on the schematic |
| total power from the supply and the mid-supply source, random data, 100 MHz, after calibration (transistors) | at most 400 | 752.15 | uW | tt | 752.15 | 752.15 | missed on the schematic |
| magnitude of the difference between the model's and the transistors' calibrated swing, nominal load | at most 25 |  | mV |  |  |  | not measured |
| failed checks of the self-checking calibration-logic bench around the model (a bench that checks nothing counts one failure) | at most 0 |  | checks |  |  |  | not measured |
| outputs of the calibration logic that are unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| worst setup slack of the routed calibration logic over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed calibration logic over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| routing and DRC violations of the routed calibration logic | at most 0 |  | violations |  |  |  | not measured |
| 64-word PRBS received error-free on every lane at 200 MHz (transistors) | at least 64 | 11 | words | ss_cold tclk_ns=5.0 | 11 | 64 | missed on the schematic (stretch) |
| energy per bit as a share of a full-swing inverter driver on the same line, random data (transistors) | at most 30 | 225.98 | % | tt | 225.98 | 225.98 | missed on the schematic (stretch) |
| 64-word PRBS received error-free with the receive clock 0.5 ns early and 0.5 ns late (transistors) | at least 64 | 64 | words | tt skew_ns=-0.5 | 64 | 64 | met on the schematic |
| lane 0 far-end swing after calibration with the receive clock 0.5 ns early and 0.5 ns late (transistors) | at least 240, at most 360 | 311.19 | mV | tt skew_ns=0.5 | 310.3 | 311.19 | met on the schematic |
| ones race trip on the near-end differential, sigma over fixed-seed mismatch samples, code 8 (transistors) | at most 5 | 19.653 | mV | tt, sigma of 30 samples | 19.653 | 19.653 | missed on the schematic |
| zeros race trip on the near-end differential, sigma over fixed-seed mismatch samples, code 8 (transistors) | at most 5 | 25.336 | mV | tt, sigma of 30 samples | 25.336 | 25.336 | missed on the schematic |
| near-end differential crossing the detector's trip at 0.3 V/ns to CON falling to half the supply, worse race (transistors) | at most 0.15 | 0.46802 | ns | tt | 0.46802 | 0.46802 | missed on the schematic |
| near-end differential crossing the detector's trip at 0.3 V/ns to CON falling to half the supply, worse race, every corner (transistors) | at most 0.25 | 1.2126 | ns | ss_cold | 0.46802 | 1.2126 | missed on the schematic |
| largest differential left on lane 0 at either end 50 ps before the rising edge after a calibrated one and zero (transistors) | at most 5 | 3.0366 | mV | ss_cold cline=2.0 | 0.0007351 | 3.0366 | met on the schematic |
| lane 0 far-end differential at which the calibration comparator's decision changes, ones search, reference straight, line end floating (transistors) | at least 290, at most 310 | 306.26 | mV | ff_hot | 299.18 | 306.26 | met on the schematic |
| lane 0 far-end differential at which the calibration comparator's decision changes, zeros search, reference swapped, line end floating (transistors) | at least 290, at most 310 | 306.5 | mV | ss_cold | 302.31 | 306.5 | met on the schematic |
| magnitude of the comparator's trip move when lane 0's far-end common mode is driven 35 mV further below mid-supply (transistors) | at most 5 | 0.99375 | mV | ss_cold | 0.28755 | 0.99375 | met on the schematic |
| calibration comparator trip offset referred to the line differential, sigma over fixed-seed mismatch samples (transistors) | at most 10 | 9.1333 | mV | tt, sigma of 30 samples | 9.1333 | 9.1333 | met on the schematic |
| the eleven PRBS words after calibration received error-free, with the latches starting in either state (transistors) | at least 11 | 11 | words | tt state=0 | 11 | 11 | met on the schematic |

Values at each corner and load (build/signoff/marnow/spec/values.csv, the mismatch samples left
out):

```
row,where,value,unit,netlist
prbs_tt,tt,64.0,words,schematic
prbs,tt,64.0,words,schematic
prbs,ss_cold,64.0,words,schematic
prbs,ff_hot,64.0,words,schematic
swing,tt cline=0.5,337.607,mV,schematic
swing,tt cline=1.0,319.332,mV,schematic
swing,tt cline=2.0,305.653,mV,schematic
swing,ss_cold cline=0.5,316.369,mV,schematic
swing,ss_cold cline=1.0,302.56,mV,schematic
swing,ss_cold cline=2.0,210.093,mV,schematic
swing,ff_hot cline=0.5,393.204,mV,schematic
swing,ff_hot cline=1.0,332.943,mV,schematic
swing,ff_hot cline=2.0,311.437,mV,schematic
cal_cycles,tt,16.0,cycles,schematic
cal_cycles,ss_cold,16.0,cycles,schematic
cal_cycles,ff_hot,16.0,cycles,schematic
cal_code_error,tt,1.0,LSB,schematic
cal_code_error,ss_cold,0.0,LSB,schematic
cal_code_error,ff_hot,0.0,LSB,schematic
crosstalk,tt,11.16,%,schematic
crosstalk,ss_cold,5.77444,%,schematic
crosstalk,ff_hot,6.52037,%,schematic
power,tt,752.15,uW,schematic
prbs_200mhz,tt tclk_ns=5.0,64.0,words,schematic
prbs_200mhz,ss_cold tclk_ns=5.0,11.0,words,schematic
prbs_200mhz,ff_hot tclk_ns=5.0,64.0,words,schematic
energy_ratio,tt,225.984,%,schematic
prbs_skew,tt skew_ns=-0.5,64.0,words,schematic
prbs_skew,tt skew_ns=0.5,64.0,words,schematic
swing_skew,tt skew_ns=-0.5,310.297,mV,schematic
swing_skew,tt skew_ns=0.5,311.189,mV,schematic
loop_delay_tt,tt,0.468023,ns,schematic
loop_delay,tt,0.468023,ns,schematic
loop_delay,ss_cold,1.21262,ns,schematic
loop_delay,ff_hot,0.590068,ns,schematic
residual,tt cline=0.5,0.0383308,mV,schematic
residual,tt cline=1.0,0.0446232,mV,schematic
residual,tt cline=2.0,0.0899645,mV,schematic
residual,ss_cold cline=0.5,0.738189,mV,schematic
residual,ss_cold cline=1.0,1.06017,mV,schematic
residual,ss_cold cline=2.0,3.03663,mV,schematic
residual,ff_hot cline=0.5,0.0007351,mV,schematic
residual,ff_hot cline=1.0,0.000853683,mV,schematic
residual,ff_hot cline=2.0,0.00209133,mV,schematic
comparator_trip,tt,303.123,mV,schematic
comparator_trip,ss_cold,299.178,mV,schematic
comparator_trip,ff_hot,306.265,mV,schematic
comparator_trip_zero,tt,303.585,mV,schematic
comparator_trip_zero,ss_cold,306.501,mV,schematic
comparator_trip_zero,ff_hot,302.312,mV,schematic
comparator_cm,tt,0.35515,mV,schematic
comparator_cm,ss_cold,0.99375,mV,schematic
comparator_cm,ff_hot,0.28755,mV,schematic
startup,tt state=0,11.0,words,schematic
startup,tt state=1,11.0,words,schematic
```

Power at tt by group, from the power bench's own output in the same run (uW): detector 193.3,
drivers 140.8, receivers 87.8, sample pulse generator and net 61.3, comparator, its window and
reference swap 59.9, transmit equalize pulse and net 68.2, transmit clock buffers 51.9, receive
clock buffers 26.3, mid-supply and reference sources 28.3, control generator 34.4, logic 0.0;
total 752.2.

Trim bench (sweep of all sixteen codes beside a calibrating link, 1x load): far-end swing from
416 mV at code 0 to 285 mV at code 15 at tt, 354 to 263 mV at ss_cold and 471 to 331 mV at
ff_hot; calibrated code 12, 8 and 15 against the sweep's best 13, 8 and 15.

## signoff/marnow_ss_hot.toml

Copied from build/signoff/marnow_ss_hot/spec/table.md.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| distance of the calibrated code from the best code of a transistor sweep, slow devices at 1.62 V and 105 C, nominal load (transistors) | at most 1 | 1 | LSB | ss_hot | 1 | 1 | met on the schematic |

The trim bench's own output at ss_hot, as `make check` prints it: best code 3, calibrated code 4,
16 cycles, step 10.3 mV, 325.9 mV at code 0 and 230.8 mV at code 15.

## signoff/marnow_core.toml

Copied from build/signoff/marnow_core/spec/table.md. DRC (KLayout and Magic), LVS and extraction
passed for all five cells, and the planted layout fault (tests/faults/receiver_drain_track.patch)
failed LVS as it should. Areas: control 91.6, driver 331.1, receiver 331.2, calcomp 1150,
detector 13833 um2.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CON falling after OUT or OUTB falls, eight transmission gates and 15 fF of wire on CON and CONB (extraction) | at most 0.3 | 0.24624 | ns | ss_cold | 0.10952 | 0.24624 | met |
| near-end split of 150 mV on the 2 mm bus after CON rises, worse of ones and zeros (extraction) | at most 1 | 0.43033 | ns | ss_cold | 0.076151 | 0.43033 | met |
| sample to q at 20 mV differential behind 300 ohm, worse of both decisions, flip-flop load (extraction) | at most 1.5 | 1.1284 | ns | ss_cold | 0.50935 | 1.1284 | met |
| ones race trip on the near-end differential, 30 mV/ns ramp through 300 ohm, code 8, scaled to a 1.8 V supply; 270 to 297 mV on the schematic (extraction) | at least 245, at most 375 | 355.08 | mV | ss_cold | 334.58 | 355.08 | met |
| line differential at which the comparator's decision changes against the 300 mV reference, inputs behind 500 ohm, reference behind 1 kohm; 298.6 to 301.5 mV on the schematic (extraction) | at least 280, at most 320 | 311.85 | mV | ff_hot | 299.4 | 311.85 | met |
