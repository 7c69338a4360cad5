# Marnow

Marnow is a low-swing differential bus transceiver IP for SKY130. It carries four bits per clock
from an SRAM macro to an accelerator core over 2 mm of minimum-width met2, as four dual-rail lanes
at 100 MHz with a 300 mV differential swing. The swing is set by feedback-controlled swing
reduction instead of a second supply: while the clock is high, triode drivers push every pair
apart until a swing detector on lane 0 trips and the control generator cuts the drive of all
lanes. A start-up calibration trims the detector's threshold so that the far-end swing lands on
300 mV whatever the load, corner and offsets.

```
        transmit macro (SRAM end)                    2 mm met2 bus              receive macro (accelerator end)
 d[3:0] -> latch+mux -> driver -TG- t/c ==== S T0 C0 S T1 C1 S T2 C2 S T3 C3 S ==== t/c -> StrongARM -> SR latch -> q[3:0]
                     equalizer -'  |                                                    `- equalizer
    swing detector <- t0/c0 (near end)                          calibration comparator <- t0/c0 (far end)
         |  code[3:0]                                                  |          refswap <- vrefp/vrefn
   control generator CON = CLK.OUT.OUTB -> all TGs                     |             ^
   calibration logic (SystemVerilog) <---------- ret (2 mm met2) ------'             |
                          swap -------------------- swp (2 mm met2) -----------------'
```

## Results

Every figure is from transistor-level simulation of the schematic (no layout is drawn yet) at the
typical corner (tt, 1.8 V, 27 C, nominal line), from the sign-off run recorded in
[doc/runs/signoff.md](doc/runs/signoff.md). That file also holds the slow and fast corners.
What is not met stands in `signoff/pending` with its best figure.

| Figure | Specification | tt, schematic | Status |
|---|---|---|---|
| PRBS words received, 64 words on all lanes, 100 MHz | 64 | 64 (also at ss_cold and ff_hot) | met |
| PRBS words, receive clock 0.5 ns early and late | 64 | 64 | met |
| PRBS words at 200 MHz (stretch) | 64 | 64 (9 at ss_cold) | stretch, missed at ss_cold |
| Lane 0 far-end swing after calibration, 0.5x / 1x / 2x load | 240 to 360 mV | 458 / 400 / 341 mV | missed, pending |
| Swing under 10 mismatch samples, nominal load | 240 to 360 mV | 379 to 441 mV | missed, pending |
| Calibration cycles from reset | at most 40 | 16 | met |
| Calibrated code against the sweep's best | at most 1 LSB | 5 LSB | missed, pending |
| Victim swing change, even against odd neighbours | at most 20 % | 0.15 % | met |
| Receiver offset sigma, 30 mismatch samples | at most 15 mV | 3.4 mV | met |
| Power with the mid-supply source | at most 400 uW | 715 uW | missed, pending |
| Energy per bit against a full-swing inverter (stretch) | under 30 % | 197 % | stretch, missed |

The calibrated swing is high because the calibration comparator, in the whole link, decides
near 370 mV instead of the 300 mV reference (see doc/failures.rst). The link itself carries
its data at every corner.

## Using it

Marnow needs the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice 45 with XSPICE and its Verilator
code generator, Verilator, GNU make, a C++ compiler and Python 3 with numpy and pytest
(`requirements.txt`). Its sign-off tool is `signoff`, which the project needs on the path and
does not ship. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the open list in `signoff/pending`.

On a fresh machine:

```
make link      # the main job: the whole link at tt, prints words_ok and the calibrated code
make check     # the tests: cosimulation library, pytest, signoff run on every configuration, open items
```

`.ci/run` installs the packages and runs `make check`. `make skew` runs the trim bench with the
receive clock 0.5 ns early and late, and `make loads` at half and twice the nominal line
capacitance; their results are recorded in doc/runs/.

## Interface

| Port | Macro | Direction | Function |
|---|---|---|---|
| clk | transmit | in | system clock at the SRAM end; drive while high, equalize while low |
| rst_n | transmit | in | active-low reset, starts the calibration when released |
| d0 to d3 | transmit | in | data; may move any time while the clock is high |
| done | transmit | out | high once the calibration has finished |
| code0 to code3 | transmit | out | calibrated detector code |
| clk | receive | in | system clock at the accelerator end, within 0.5 ns of the transmit clock |
| q0 to q3 | receive | out | received data, set by the StrongARMs shortly after the falling edge and held for a cycle |
| vrefp, vrefn | receive | in | calibration reference, mid-supply plus and minus 150 mV |
| vmid | both | in | mid-supply, half the supply |

## How it works

**Cycle.** While the clock is low, low-threshold NMOS equalizers at both ends short each pair
and tie it to mid-supply. The equalize pulse starts about 1.8 ns after the falling edge at tt,
late enough for both StrongARMs to have decided with 0.5 ns of skew between the macros, and stops
at the rising edge. After the rising edge the detector kicks its thresholds in, and about 0.1 ns
later its outputs let CON rise; every lane's driver then pushes its pair apart through
transmission gates. When the near-end differential of lane 0 crosses the detector's threshold,
CON falls and the lines float and settle. The receivers and the calibration comparator sample at
the falling edge of the receive clock.

**Swing detector.** Each of the detector's two races (ones and zeros) compares two nodes that
are coupled to t0 and c0 through 490 fF MIM capacitors and tied to them while the clock is low.
At the rising edge, MIM capacitors whose plates switch kick the two nodes of a race apart by a
charge that sets the threshold: a base kick raises it and the code legs (1, 2, 4 and 8 units of
2.65 fF, on both nodes of both races) lower it, so the swing falls as the code rises. Every kick
on a rail has a twin of the opposite sense, so no net charge reaches the line. A PMOS pair with a
diode and cross-coupled NMOS load decides, a NAND latch holds the trip, and the races' tails
switch off once either has tripped.

**Calibration.** After reset the logic selects the pattern on every lane and runs two four-bit
searches from code 8: first with lane 0 driving ones, then zeros with the reference swapped and
the decision inverted. The final code is the mean of the two, rounded up. Each bit takes two
cycles, and `done` rises at the 16th rising edge after reset. The logic is `logic/sar.sv`,
cosimulated in ngspice through d_cosim and Verilator behind bridges and kit buffers.

**Skew.** The link is specified for up to 0.5 ns of skew either way between the two macros'
clocks; the calibration runs at the same skew and absorbs it.

## Files

| Path | Content |
|---|---|
| circuits/ | one SPICE subcircuit per leaf cell, and the hierarchy files txmacro, rxmacro and link |
| logic/ | calibration logic and its cosimulation wrapper |
| benches/ | ngspice decks, one per bench, and their shared fixture and stimulus |
| marnow/ | measurements that a deck's meas cannot make, run as the benches' post scripts |
| tests/ | pytest cases of the measurements; inputs that the project writes are in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the open list |
| doc/ | design review, design failures and recorded runs |

`benches/stimulus/prbs.spice` is generated by `python3 -m marnow.stimulus`.
