# Sign-off run of 2026-12-24

`.ci/run` on a clean clone of main (commit 2500a29) on this machine (8 cores, with no other work
of this project beside it), with an empty HOME. It built the cosimulation library and the drawn
core, ran the 45 pytest cases and `signoff run` on both configurations. signoff/marnow.toml ended
SIGNOFF OPEN (everything that failed is in signoff/pending) and signoff/marnow_core.toml SIGNOFF
PASS.

Time: 1205 s wall, 7970 s user and 73 s system CPU (134 CPU-minutes), from `/usr/bin/time`
around `.ci/run`. The spec check of signoff/marnow.toml took 1108 s of it. By the run folders'
file times, the link bench's eight runs took 51 minutes, the swing bench's 21 runs 35 and the
trim bench's three 20. This is the first run with ngspice's KLU solver. The run before on commit
cd411a7, the same design with the default solver, took 2077 s wall and 232 CPU-minutes, but the
machine was slower then: its detector bench, which neither change touches, took 3.9 minutes
against 2.8 here. Both are over the 100 CPU-minutes of finding R13 (signoff/pending,
ci_cpu_time). On a machine with two cores this run's 134 CPU-minutes would take a little over an
hour, inside CI's two hours. Against the run on cd411a7 the solver moved no figure by more than 0.05 mV or
0.05 percentage points, and the 200 MHz stretch row at ss_cold by one word (52 to 53).

Every row of signoff/marnow.toml simulates the drawn driver, detector, control generator,
receivers and calibration comparator as their extracted netlists (capacitance only) and the
other blocks as schematics. signoff marks the rows "on the schematic" because the benches hold
undrawn cells as well. The planted fault reference_hold_cap (tests/faults/reference_hold_cap.patch,
one hold capacitor of the comparator drawn 4.6 um long in its schematic and layout) failed row
comparator_trip, as it should.

## signoff/marnow.toml

Copied from build/signoff/marnow/spec/table.md.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 64-word PRBS received error-free on every lane at 100 MHz, typical corner (transistors) | at least 64 | 64 | words | tt | 64 | 64 | met on the schematic |
| 64-word PRBS received error-free on every lane at 100 MHz, every corner, extracted core (transistors) | at least 64 | 64 | words | tt | 64 | 64 | met on the schematic |
| lane 0 far-end differential swing after calibration (transistors) | at least 240, at most 360 | 178.29 | mV | ss_cold cline=2.0 | 178.29 | 368.08 | missed on the schematic |
| lane 0 far-end differential swing after calibration, fixed-seed mismatch, nominal load (transistors) | at least 240, at most 360 | 371.14 | mV | tt sample 5 | 288.04 | 371.14 | missed on the schematic |
| cycles from reset release to the end of calibration (transistors) | at most 40 | 16 | cycles | tt | 16 | 16 | met on the schematic |
| distance of the calibrated code from the best code of a transistor sweep (transistors) | at most 1 | 1 | LSB | tt | 0 | 1 | met on the schematic |
| change of a victim lane's far-end swing between even- and odd-mode neighbours, as a share of the calibrated swing (transistors) | at most 20 | 10.735 | % | tt | 2.2604 | 10.735 | met on the schematic |
| receiver input offset, sigma over fixed-seed mismatch samples (transistors) | at most 15 | 10.176 | mV | tt, sigma of 30 samples | 10.176 | 10.176 | met on the schematic |
| total power from the supply and the mid-supply source, random data, 100 MHz, after calibration (transistors) | at most 400 | 729.94 | uW | tt | 729.94 | 729.94 | missed on the schematic |
| magnitude of the difference between the model's and the transistors' calibrated swing, nominal load | at most 25 |  | mV |  |  |  | not measured |
| failed checks of the self-checking calibration-logic bench around the model (a bench that checks nothing counts one failure) | at most 0 |  | checks |  |  |  | not measured |
| outputs of the calibration logic that are unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| worst setup slack of the routed calibration logic over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed calibration logic over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| routing and DRC violations of the routed calibration logic | at most 0 |  | violations |  |  |  | not measured |
| 64-word PRBS received error-free on every lane at 200 MHz (transistors) | at least 64 | 53 | words | ss_cold tclk_ns=5.0 | 53 | 64 | missed on the schematic (stretch) |
| energy per bit as a share of a full-swing inverter driver on the same line, random data (transistors) | at most 30 | 219.85 | % | tt | 219.85 | 219.85 | missed on the schematic (stretch) |
| 64-word PRBS received error-free with the receive clock 0.5 ns early and 0.5 ns late (transistors) | at least 64 | 64 | words | tt skew_ns=-0.5 | 64 | 64 | met on the schematic |
| lane 0 far-end swing after calibration with the receive clock 0.5 ns early and 0.5 ns late (transistors) | at least 240, at most 360 | 312.31 | mV | tt skew_ns=-0.5 | 310.77 | 312.31 | met on the schematic |
| ones race trip on the near-end differential, sigma over fixed-seed mismatch samples, code 8 (transistors) | at most 5 | 16.991 | mV | tt, sigma of 30 samples | 16.991 | 16.991 | missed on the schematic |
| zeros race trip on the near-end differential, sigma over fixed-seed mismatch samples, code 8 (transistors) | at most 5 | 22.528 | mV | tt, sigma of 30 samples | 22.528 | 22.528 | missed on the schematic |
| near-end differential crossing the detector's trip at 0.3 V/ns to CON falling to half the supply, worse race (transistors) | at most 0.15 | 0.44818 | ns | tt | 0.44818 | 0.44818 | missed on the schematic |
| near-end differential crossing the detector's trip at 0.3 V/ns to CON falling to half the supply, worse race, every corner (transistors) | at most 0.25 | 1.2234 | ns | ss_cold | 0.44818 | 1.2234 | missed on the schematic |
| largest differential left on lane 0 at either end 50 ps before the rising edge after a calibrated one and zero (transistors) | at most 5 | 3.0046 | mV | ss_cold cline=2.0 | 0.0023021 | 3.0046 | met on the schematic |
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
swing,tt cline=0.5,319.326,mV,schematic
swing,tt cline=1.0,320.396,mV,schematic
swing,tt cline=2.0,298.998,mV,schematic
swing,ss_cold cline=0.5,305.119,mV,schematic
swing,ss_cold cline=1.0,291.85,mV,schematic
swing,ss_cold cline=2.0,178.286,mV,schematic
swing,ff_hot cline=0.5,368.085,mV,schematic
swing,ff_hot cline=1.0,306.257,mV,schematic
swing,ff_hot cline=2.0,309.349,mV,schematic
cal_cycles,tt,16.0,cycles,schematic
cal_cycles,ss_cold,16.0,cycles,schematic
cal_cycles,ff_hot,16.0,cycles,schematic
cal_code_error,tt,1.0,LSB,schematic
cal_code_error,ss_cold,1.0,LSB,schematic
cal_code_error,ff_hot,0.0,LSB,schematic
crosstalk,tt,10.735,%,schematic
crosstalk,ss_cold,2.26036,%,schematic
crosstalk,ff_hot,6.55042,%,schematic
rx_offset_sigma,"tt, sigma of 30 samples",10.17614253836113,mV,schematic
power,tt,729.936,uW,schematic
prbs_200mhz,tt tclk_ns=5.0,64.0,words,schematic
prbs_200mhz,ss_cold tclk_ns=5.0,53.0,words,schematic
prbs_200mhz,ff_hot tclk_ns=5.0,64.0,words,schematic
energy_ratio,tt,219.847,%,schematic
prbs_skew,tt skew_ns=-0.5,64.0,words,schematic
prbs_skew,tt skew_ns=0.5,64.0,words,schematic
swing_skew,tt skew_ns=-0.5,312.31,mV,schematic
swing_skew,tt skew_ns=0.5,310.774,mV,schematic
race_offset_one,"tt, sigma of 30 samples",16.991299065738882,mV,schematic
race_offset_zero,"tt, sigma of 30 samples",22.528000257891073,mV,schematic
loop_delay_tt,tt,0.448178,ns,schematic
loop_delay,tt,0.448178,ns,schematic
loop_delay,ss_cold,1.22341,ns,schematic
loop_delay,ff_hot,0.508385,ns,schematic
residual,tt cline=0.5,0.0380856,mV,schematic
residual,tt cline=1.0,0.0580414,mV,schematic
residual,tt cline=2.0,0.111633,mV,schematic
residual,ss_cold cline=0.5,0.578347,mV,schematic
residual,ss_cold cline=1.0,0.872252,mV,schematic
residual,ss_cold cline=2.0,3.00462,mV,schematic
residual,ff_hot cline=0.5,0.00230207,mV,schematic
residual,ff_hot cline=1.0,0.0032755,mV,schematic
residual,ff_hot cline=2.0,0.00818425,mV,schematic
comparator_trip,tt,303.123,mV,schematic
comparator_trip,ss_cold,299.178,mV,schematic
comparator_trip,ff_hot,306.265,mV,schematic
comparator_trip_zero,tt,303.585,mV,schematic
comparator_trip_zero,ss_cold,306.501,mV,schematic
comparator_trip_zero,ff_hot,302.312,mV,schematic
comparator_cm,tt,0.35515,mV,schematic
comparator_cm,ss_cold,0.99375,mV,schematic
comparator_cm,ff_hot,0.28755,mV,schematic
comparator_offset_sigma,"tt, sigma of 30 samples",9.133276587633098,mV,schematic
startup,tt state=0,11.0,words,schematic
startup,tt state=1,11.0,words,schematic
```

Power at tt by group, from the power bench's own output in the same run (uW): detector 186.5,
drivers 131.0, receivers 88.6, sample pulse generator and net 61.4, comparator, its window and
reference swap 59.8, transmit equalize pulse and net 54.8, transmit clock buffers 51.8, receive
clock buffers 26.3, mid-supply and reference sources 38.2, control generator 31.6, logic 0.0;
total 729.9.

Trim bench (sweep of all sixteen codes beside a calibrating link, 1x load): far-end swing from
403 mV at code 0 to 285 mV at code 15 at tt, 301 to 257 mV at ss_cold and 442 to 305 mV at
ff_hot; calibrated code 12, 8 and 15 against the sweep's best 13, 9 and 15.

## signoff/marnow_core.toml

Copied from build/signoff/marnow_core/spec/table.md. DRC (KLayout and Magic), LVS and extraction
passed for all five cells, and the planted layout fault (tests/faults/receiver_drain_track.patch)
failed LVS as it should. Areas: control 91.6, driver 165.9, receiver 331.2, calcomp 1150,
detector 13833 um2.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CON falling after OUT or OUTB falls, eight transmission gates and 15 fF of wire on CON and CONB (extraction) | at most 0.3 | 0.24624 | ns | ss_cold | 0.10952 | 0.24624 | met |
| near-end split of 150 mV on the 2 mm bus after CON rises, worse of ones and zeros (extraction) | at most 1 | 0.56278 | ns | ss_cold | 0.08644 | 0.56278 | met |
| sample to q at 20 mV differential behind 300 ohm, worse of both decisions, flip-flop load (extraction) | at most 1.5 | 1.1284 | ns | ss_cold | 0.50935 | 1.1284 | met |
| ones race trip on the near-end differential, 30 mV/ns ramp through 300 ohm, code 8, scaled to a 1.8 V supply; 270 to 297 mV on the schematic (extraction) | at least 245, at most 375 | 339.05 | mV | ss_cold | 307.82 | 339.05 | met |
| line differential at which the comparator's decision changes against the 300 mV reference, inputs behind 500 ohm, reference behind 1 kohm; 298.6 to 301.5 mV on the schematic (extraction) | at least 280, at most 320 | 311.85 | mV | ff_hot | 299.4 | 311.85 | met |
