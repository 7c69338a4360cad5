# Sign-off run of 2026-12-23

Copied from build/signoff/marnow/spec/table.md, which `signoff run signoff/marnow.toml` wrote on 2026-12-23. Every netlist is the schematic (no layout is drawn yet). The run ended SIGNOFF FAIL only because signoff/pending did not exist yet; the same rows are open in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 64-word PRBS received error-free on every lane at 100 MHz, typical corner (transistors) | at least 64 | 64 | words | tt | 64 | 64 | met on the schematic |
| 64-word PRBS received error-free on every lane at 100 MHz, every corner, extracted core (transistors) | at least 64 | 64 | words | tt | 64 | 64 | met on the schematic |
| lane 0 far-end differential swing after calibration (transistors) | at least 240, at most 360 | 134.66 | mV | ss_cold cline=2.0 | 134.66 | 458.34 | missed on the schematic |
| lane 0 far-end differential swing after calibration, fixed-seed mismatch, nominal load (transistors) | at least 240, at most 360 | 441.4 | mV | tt sample 4 | 379.07 | 441.4 | missed on the schematic |
| cycles from reset release to the end of calibration (transistors) | at most 40 | 16 | cycles | tt | 16 | 16 | met on the schematic |
| distance of the calibrated code from the best code of a transistor sweep (transistors) | at most 1 | 6 | LSB | ss_cold | 4 | 6 | missed on the schematic |
| change of a victim lane's far-end swing between even- and odd-mode neighbours, as a share of the calibrated swing (transistors) | at most 20 | 2.5739 | % | ss_cold | 0.14733 | 2.5739 | met on the schematic |
| receiver input offset, sigma over fixed-seed mismatch samples (transistors) | at most 15 | 3.4362 | mV | tt, sigma of 30 samples | 3.4362 | 3.4362 | met on the schematic |
| total power from the supply and the mid-supply source, random data, 100 MHz, after calibration (transistors) | at most 400 | 714.61 | uW | tt | 714.61 | 714.61 | missed on the schematic |
| magnitude of the difference between the model's and the transistors' calibrated swing, nominal load | at most 25 |  | mV |  |  |  | not measured |
| failed checks of the self-checking calibration-logic bench around the model (a bench that checks nothing counts one failure) | at most 0 |  | checks |  |  |  | not measured |
| outputs of the calibration logic that are unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| worst setup slack of the routed calibration logic over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed calibration logic over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| routing and DRC violations of the routed calibration logic | at most 0 |  | violations |  |  |  | not measured |
| 64-word PRBS received error-free on every lane at 200 MHz (transistors) | at least 64 | 9 | words | ss_cold tclk_ns=5.0 | 9 | 64 | missed on the schematic (stretch) |
| energy per bit as a share of a full-swing inverter driver on the same line, random data (transistors) | at most 30 | 196.73 | % | tt | 196.73 | 196.73 | missed on the schematic (stretch) |
| 64-word PRBS received error-free with the receive clock 0.5 ns early and 0.5 ns late (transistors) | at least 64 | 64 | words | tt skew_ns=-0.5 | 64 | 64 | met on the schematic |
| lane 0 far-end swing after calibration with the receive clock 0.5 ns early and 0.5 ns late (transistors) | at least 240, at most 360 | 380.6 | mV | tt skew_ns=0.5 | 379.26 | 380.6 | missed on the schematic |

Values at each corner and load (build/signoff/marnow/spec/values.csv, the mismatch samples left out):

```
row,where,value,unit,netlist
prbs_tt,tt,64.0,words,schematic
prbs,tt,64.0,words,schematic
prbs,ss_cold,64.0,words,schematic
prbs,ff_hot,64.0,words,schematic
swing,tt cline=0.5,458.343,mV,schematic
swing,tt cline=1.0,399.829,mV,schematic
swing,tt cline=2.0,340.74,mV,schematic
swing,ss_cold cline=0.5,430.234,mV,schematic
swing,ss_cold cline=1.0,326.858,mV,schematic
swing,ss_cold cline=2.0,134.664,mV,schematic
swing,ff_hot cline=0.5,409.961,mV,schematic
swing,ff_hot cline=1.0,368.928,mV,schematic
swing,ff_hot cline=2.0,350.963,mV,schematic
cal_cycles,tt,16.0,cycles,schematic
cal_cycles,ss_cold,16.0,cycles,schematic
cal_cycles,ff_hot,16.0,cycles,schematic
cal_code_error,tt,5.0,LSB,schematic
cal_code_error,ss_cold,6.0,LSB,schematic
cal_code_error,ff_hot,4.0,LSB,schematic
crosstalk,tt,0.147328,%,schematic
crosstalk,ss_cold,2.57388,%,schematic
crosstalk,ff_hot,0.281492,%,schematic
power,tt,714.607,uW,schematic
prbs_200mhz,tt tclk_ns=5.0,64.0,words,schematic
prbs_200mhz,ss_cold tclk_ns=5.0,9.0,words,schematic
prbs_200mhz,ff_hot tclk_ns=5.0,64.0,words,schematic
energy_ratio,tt,196.733,%,schematic
prbs_skew,tt skew_ns=-0.5,64.0,words,schematic
prbs_skew,tt skew_ns=0.5,64.0,words,schematic
swing_skew,tt skew_ns=-0.5,379.261,mV,schematic
swing_skew,tt skew_ns=0.5,380.601,mV,schematic
```
