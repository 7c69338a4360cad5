# Sign-off run of 2026-12-24

`.ci/run` on a clean clone of main (commit 53480d8) on this machine (8 cores, shared with no other
work), with an empty HOME. It built the cosimulation library and the drawn core, ran the 45
pytest cases and `signoff run` on both configurations. signoff/marnow.toml ended SIGNOFF OPEN
(everything that failed is in signoff/pending) and signoff/marnow_core.toml SIGNOFF PASS.

Time: 1001 s wall, 6555 s user and 60 s system CPU (110 CPU-minutes), from `/usr/bin/time` around
`.ci/run`. The spec check of signoff/marnow.toml took 901 s of it on 8 cores; by run folder, the
link bench's eight runs, the swing bench's 21 and the trim bench's three are about three quarters
of the CPU. On a machine with two cores the same work would take about an hour.

Every row of signoff/marnow.toml simulates the schematics; the drawn core is judged alone in
signoff/marnow_core.toml (below) and is not yet in these rows (signoff/pending, core_in_rows).

## signoff/marnow.toml

Copied from build/signoff/marnow/spec/table.md.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 64-word PRBS received error-free on every lane at 100 MHz, typical corner (transistors) | at least 64 | 64 | words | tt | 64 | 64 | met on the schematic |
| 64-word PRBS received error-free on every lane at 100 MHz, every corner, extracted core (transistors) | at least 64 | 64 | words | tt | 64 | 64 | met on the schematic |
| lane 0 far-end differential swing after calibration (transistors) | at least 240, at most 360 | 370.87 | mV | tt cline=0.5 | 241.15 | 370.87 | missed on the schematic |
| lane 0 far-end differential swing after calibration, fixed-seed mismatch, nominal load (transistors) | at least 240, at most 360 | 341.07 | mV | tt sample 4 | 310.19 | 341.07 | met on the schematic |
| cycles from reset release to the end of calibration (transistors) | at most 40 | 16 | cycles | tt | 16 | 16 | met on the schematic |
| distance of the calibrated code from the best code of a transistor sweep (transistors) | at most 1 | 1 | LSB | tt | 0 | 1 | met on the schematic |
| change of a victim lane's far-end swing between even- and odd-mode neighbours, as a share of the calibrated swing (transistors) | at most 20 | 6.1753 | % | tt | 3.8598 | 6.1753 | met on the schematic |
| receiver input offset, sigma over fixed-seed mismatch samples (transistors) | at most 15 | 5.5722 | mV | tt, sigma of 30 samples | 5.5722 | 5.5722 | met on the schematic |
| total power from the supply and the mid-supply source, random data, 100 MHz, after calibration (transistors) | at most 400 | 516.24 | uW | tt | 516.24 | 516.24 | missed on the schematic |
| magnitude of the difference between the model's and the transistors' calibrated swing, nominal load | at most 25 |  | mV |  |  |  | not measured |
| failed checks of the self-checking calibration-logic bench around the model (a bench that checks nothing counts one failure) | at most 0 |  | checks |  |  |  | not measured |
| outputs of the calibration logic that are unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| worst setup slack of the routed calibration logic over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed calibration logic over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| routing and DRC violations of the routed calibration logic | at most 0 |  | violations |  |  |  | not measured |
| 64-word PRBS received error-free on every lane at 200 MHz (transistors) | at least 64 | 64 | words | tt tclk_ns=5.0 | 64 | 64 | met on the schematic (stretch) |
| energy per bit as a share of a full-swing inverter driver on the same line, random data (transistors) | at most 30 | 152.37 | % | tt | 152.37 | 152.37 | missed on the schematic (stretch) |
| 64-word PRBS received error-free with the receive clock 0.5 ns early and 0.5 ns late (transistors) | at least 64 | 64 | words | tt skew_ns=-0.5 | 64 | 64 | met on the schematic |
| lane 0 far-end swing after calibration with the receive clock 0.5 ns early and 0.5 ns late (transistors) | at least 240, at most 360 | 314.68 | mV | tt skew_ns=0.5 | 311.45 | 314.68 | met on the schematic |
| ones race trip on the near-end differential, sigma over fixed-seed mismatch samples, code 8 (transistors) | at most 5 | 10.143 | mV | tt, sigma of 30 samples | 10.143 | 10.143 | missed on the schematic |
| zeros race trip on the near-end differential, sigma over fixed-seed mismatch samples, code 8 (transistors) | at most 5 | 10.364 | mV | tt, sigma of 30 samples | 10.364 | 10.364 | missed on the schematic |
| near-end differential crossing the detector's trip at 0.3 V/ns to CON falling to half the supply, worse race (transistors) | at most 0.15 | 0.44538 | ns | tt | 0.44538 | 0.44538 | missed on the schematic |
| near-end differential crossing the detector's trip at 0.3 V/ns to CON falling to half the supply, worse race, every corner (transistors) | at most 0.25 | 0.74092 | ns | ss_cold | 0.34851 | 0.74092 | missed on the schematic |
| largest differential left on lane 0 at either end 50 ps before the rising edge after a calibrated one and zero (transistors) | at most 5 | 0.92923 | mV | ss_cold cline=2.0 | 0.0018916 | 0.92923 | met on the schematic |
| lane 0 far-end differential at which the calibration comparator's decision changes, ones search, reference straight, line end floating (transistors) | at least 290, at most 310 | 301.56 | mV | ss_cold | 299.89 | 301.56 | met on the schematic |
| lane 0 far-end differential at which the calibration comparator's decision changes, zeros search, reference swapped, line end floating (transistors) | at least 290, at most 310 | 301.53 | mV | ss_cold | 299.84 | 301.53 | met on the schematic |
| magnitude of the comparator's trip move when lane 0's far-end common mode is driven 35 mV further below mid-supply (transistors) | at most 5 | 1.3394 | mV | ss_cold | 0.08175 | 1.3394 | met on the schematic |
| calibration comparator trip offset referred to the line differential, sigma over fixed-seed mismatch samples (transistors) | at most 10 | 9.6132 | mV | tt, sigma of 30 samples | 9.6132 | 9.6132 | met on the schematic |
| the eleven PRBS words after calibration received error-free, with the latches starting in either state (transistors) | at least 11 | 11 | words | tt state=0 | 11 | 11 | met on the schematic |

Values at each corner and load (build/signoff/marnow/spec/values.csv, the mismatch samples left
out):

```
row,where,value,unit,netlist
prbs_tt,tt,64.0,words,schematic
prbs,tt,64.0,words,schematic
prbs,ss_cold,64.0,words,schematic
prbs,ff_hot,64.0,words,schematic
swing,tt cline=0.5,370.869,mV,schematic
swing,tt cline=1.0,320.983,mV,schematic
swing,tt cline=2.0,289.982,mV,schematic
swing,ss_cold cline=0.5,325.781,mV,schematic
swing,ss_cold cline=1.0,288.886,mV,schematic
swing,ss_cold cline=2.0,241.145,mV,schematic
swing,ff_hot cline=0.5,352.254,mV,schematic
swing,ff_hot cline=1.0,301.577,mV,schematic
swing,ff_hot cline=2.0,305.866,mV,schematic
cal_cycles,tt,16.0,cycles,schematic
cal_cycles,ss_cold,16.0,cycles,schematic
cal_cycles,ff_hot,16.0,cycles,schematic
cal_code_error,tt,1.0,LSB,schematic
cal_code_error,ss_cold,0.0,LSB,schematic
cal_code_error,ff_hot,0.0,LSB,schematic
crosstalk,tt,6.17525,%,schematic
crosstalk,ss_cold,3.85981,%,schematic
crosstalk,ff_hot,5.85163,%,schematic
power,tt,516.238,uW,schematic
prbs_200mhz,tt tclk_ns=5.0,64.0,words,schematic
prbs_200mhz,ss_cold tclk_ns=5.0,64.0,words,schematic
prbs_200mhz,ff_hot tclk_ns=5.0,64.0,words,schematic
energy_ratio,tt,152.37,%,schematic
prbs_skew,tt skew_ns=-0.5,64.0,words,schematic
prbs_skew,tt skew_ns=0.5,64.0,words,schematic
swing_skew,tt skew_ns=-0.5,311.453,mV,schematic
swing_skew,tt skew_ns=0.5,314.684,mV,schematic
loop_delay_tt,tt,0.44538,ns,schematic
loop_delay,tt,0.44538,ns,schematic
loop_delay,ss_cold,0.740923,ns,schematic
loop_delay,ff_hot,0.348513,ns,schematic
residual,tt cline=0.5,0.00709837,mV,schematic
residual,tt cline=1.0,0.0163787,mV,schematic
residual,tt cline=2.0,0.0361843,mV,schematic
residual,ss_cold cline=0.5,0.202746,mV,schematic
residual,ss_cold cline=1.0,0.280718,mV,schematic
residual,ss_cold cline=2.0,0.929234,mV,schematic
residual,ff_hot cline=0.5,0.00218346,mV,schematic
residual,ff_hot cline=1.0,0.00189162,mV,schematic
residual,ff_hot cline=2.0,0.00197782,mV,schematic
comparator_trip,tt,299.887,mV,schematic
comparator_trip,ss_cold,301.56,mV,schematic
comparator_trip,ff_hot,300.176,mV,schematic
comparator_trip_zero,tt,299.84,mV,schematic
comparator_trip_zero,ss_cold,301.53,mV,schematic
comparator_trip_zero,ff_hot,300.112,mV,schematic
comparator_cm,tt,0.65425,mV,schematic
comparator_cm,ss_cold,1.33935,mV,schematic
comparator_cm,ff_hot,0.08175,mV,schematic
startup,tt state=0,11.0,words,schematic
startup,tt state=1,11.0,words,schematic
```

Power at tt by group, from the power bench's own output in the same run (uW): detector 106.4,
drivers 100.0, sample pulse generator and net 56.4, transmit equalize pulse and net 48.2,
receivers 55.4, transmit clock buffers 38.0, receive clock buffers 21.7, mid-supply and
reference sources 34.8, comparator and reference swap 31.9, control generator 23.5, logic 0.0;
total 516.2.

## signoff/marnow_core.toml

Copied from build/signoff/marnow_core/spec/table.md. DRC (KLayout and Magic), LVS and extraction
passed for all five cells, and the planted layout fault (tests/faults/receiver_drain_track.patch)
failed LVS as it should. Areas: control 91.6, driver 165.9, receiver 331.2, calcomp 1038.3,
detector 13344 um2.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CON falling after OUT or OUTB falls, eight transmission gates and 15 fF of wire on CON and CONB (extraction) | at most 0.3 | 0.24624 | ns | ss_cold | 0.10952 | 0.24624 | met |
| near-end split of 150 mV on the 2 mm bus after CON rises, worse of ones and zeros (extraction) | at most 1 | 0.56278 | ns | ss_cold | 0.08644 | 0.56278 | met |
| sample to q at 20 mV differential behind 300 ohm, worse of both decisions, flip-flop load (extraction) | at most 1.5 | 1.1284 | ns | ss_cold | 0.50935 | 1.1284 | met |
| ones race trip on the near-end differential, 30 mV/ns ramp through 300 ohm, code 8, scaled to a 1.8 V supply; 259 to 271 mV on the schematic (extraction) | at least 245, at most 375 | 297.09 | mV | ff_hot | 297.09 | 314.6 | met |
| line differential at which the comparator's decision changes against the 300 mV reference, inputs behind 500 ohm, reference behind 1 kohm; 298.6 to 301.5 mV on the schematic (extraction) | at least 280, at most 320 | 291.81 | mV | ff_hot | 291.81 | 296.56 | met |
