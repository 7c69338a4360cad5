# Marnow

Marnow is a low-swing differential bus transceiver IP for SKY130. It carries four bits per clock
from an SRAM macro to an accelerator core over 2 mm of minimum-width met2, as four dual-rail lanes
at 100 MHz with a 300 mV differential swing. The swing is set by feedback-controlled swing
reduction instead of a second supply: while the clock is high, triode drivers push every pair
apart until a swing detector on lane 0 trips and the control generator cuts the drive of all
lanes. A start-up calibration trims the detector's threshold so that lane 0's far-end swing lands
on 300 mV whatever the load, corner and offsets. Lanes 1 to 3 carry a lighter copy of the
detector's load than lane 0 and swing more.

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

Every figure below is from transistor-level simulation with the drawn driver, detector, control
generator, receivers and calibration comparator as their extracted netlists (capacitance only) and
every other block as its schematic, from the sign-off run of 2026-12-26 on commit f0d6855, recorded
in [doc/runs/signoff.md](doc/runs/signoff.md) (`.ci/run` on a clean clone). signoff's table marks
these rows "on the schematic" because the benches also hold cells that are not drawn. What is not
met stands in `signoff/pending` with its best figure.

| Figure | Specification | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| PRBS words received, 64 words on all lanes, 100 MHz | 64 | 64 | 64 | 64 | met |
| PRBS words, receive clock 0.5 ns early and late | 64 | 64, 64 | | | met (tt) |
| Lane 0 far-end swing after calibration, 0.5x / 1x / 2x load | 240 to 360 mV | 339 / 297 / 302 | 325 / 306 / 211 | 391 / 324 / 306 | missed at ss_cold 2x, ff_hot 0.5x |
| Swing under 10 mismatch samples, nominal load | 240 to 360 mV | 275 to 378 | | | missed |
| Swing, receive clock 0.5 ns early and late | 240 to 360 mV | 307, 304 | | | met (tt) |
| Calibration cycles from reset | at most 40 | 25 | 25 | 25 | met |
| Calibrated code against the best of a sweep on settled taps, released one cycle after the clocks start (row of `signoff/marnow_conditions.toml`) | at most 1 LSB | 0 (10 against 10) | 1 (6 against 5) | 0 (15 against 15) | met |
| the same against the trim bench's own sweep, within the first 150 ns | at most 1 LSB | 0 | 0 | 0 | met |
| Victim swing change, even against odd neighbours | at most 20 % | 1.9 % | 1.2 % | 0.9 % | met |
| Receiver offset sigma, 30 mismatch samples | at most 15 mV | 10.2 | | | met |
| Power with the mid-supply source | at most 400 uW | 740 | | | missed |
| Comparator trip, ones and zeros searches | 290 to 310 mV | 306.0, 300.2 | 302.0, 302.5 | 309.4, 296.2 | met |
| Comparator trip move for 35 mV of common mode | at most 5 mV | 0.40 | 1.00 | 0.08 | met |
| Comparator offset sigma, 30 mismatch samples | at most 10 mV | 9.0 | | | met |
| Residual of the last bit at the next edge, worst load | at most 5 mV | 0.13 | 3.1 | 0.011 | met |
| Start-up with every latch in either state, words | 11 | 11, 11 | | | met |
| Detector race offset sigma, ones and zeros | at most 5 mV | 19.3, 21.8 | | | missed |
| Crossing to CON | 0.15 ns at tt, 0.25 ns | 0.47 | 1.25 | 0.57 | missed |
| PRBS words at 200 MHz (stretch) | 64 | 64 | 12 | 64 | stretch, missed at ss_cold |
| Energy per bit against a full-swing inverter (stretch) | under 30 % | 223 % | | | stretch, missed |

Rows of `signoff/marnow_conditions.toml`, at crossings of the specification's ranges and
conditions that the corner rows do not reach (same run):

| Figure | Specification | Condition | Result | Status |
|---|---|---|---|---|
| Calibrated code against the sweep's best, nominal load | at most 1 LSB | ss at 1.62 V and 105 C | code 0 against 0 (301 mV at code 0) | met |
| Calibrated code against the sweep's best after a power-up with the clocks running, rst_n 2 us after the supply | at most 1 LSB | tt | code 9 against 10 | met |
| the same | at most 1 LSB | ss_cold | code 4 against 5 | met |
| Lane 0 far-end swing after calibration, nominal load | 240 to 360 mV | ff at 1.98 V and -40 C | 342 mV (code 15; 341 mV at code 15 in the sweep, 467 mV at code 0) | met |
| Calibrated code against the sweep's best, nominal load | at most 1 LSB | ff at 1.98 V and -40 C | code 15 against 15 | met |
| Calibrated code against the sweep's best, half the line load | at most 1 LSB | ss_cold | code 15 against 11 (4 LSB): from code 9 up the zeros swing 320 to 325 mV whatever the code | missed |
| the same | at most 1 LSB | tt | code 15 against 13 (2 LSB): codes 11 to 15 lie within 3 mV, code 13 lowest | missed |
| the same | at most 1 LSB | ff_hot | code 15 against 13 (2 LSB): codes 11 to 15 lie within 4 mV, code 13 lowest | missed |
| Lane 0 far-end swing after calibration, every bit of 1 1 1 0 0 0 1 0 1 0 0 1, half the line load | 240 to 360 mV | tt | ones 337 to 340 mV, zeros 339 to 341 mV (code 15) | met |

The power row splits as detector 196, drivers 141, receivers 88, sample pulse 61, comparator 43,
transmit equalize pulse 68, clock buffers 78, mid-supply 30 and control 35 uW. Each drawn cell
also passes DRC, LVS and a row of its own on its extracted netlist (signoff/marnow_core.toml, same
run). The drawn comparator decides in a window of its own that lasts until the rising clock,
because extracted it needs up to 2.2 ns at ss_cold, longer than the receivers' sample pulse
(calcomp at ss_cold with the comparator's layout key and the sample pulse alone, a scratch
configuration of 2026-12-24, in doc/failures.rst); near its trip it needs longer still, which is
why the logic reads each decision a cycle after its sample, at a falling edge. The drawn
detector's race is slower than its schematic, and PMOS that level its two stages while it is off
keep the sixteen codes spread over 93 mV of far-end swing at tt, 69 to 70 mV at ss_cold and 89
mV at ff_hot once the detector's taps have settled (trim after a power-up and trim with the
sweep's codes 16 cycles after the release, same sign-off run). The trim bench's own sweeps at the
three corners hold code 0 within the first 150 ns after the clocks start, while the taps are
still settling, and read wider spans, 114, 89 and 117 mV at tt, ss_cold and ff_hot (same run).
The first stage's short raised the race offset, and the swing rows are open (doc/failures.rst).
The drivers' series resistors let the slow, hot end reach code 0's trip before the falling edge, and
3 um slope resistors in the detector hold the strong end within the swing limit
(doc/failures.rst).

## Using it

Marnow needs the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice 45 with XSPICE and its Verilator
code generator, Verilator, Magic and KLayout, GNU make, a C++ compiler and Python 3 with numpy and
pytest (`requirements.txt`). Its sign-off tool is `signoff`, which the project needs on the path
and does not ship. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the open list in `signoff/pending`.

On a fresh machine:

```
make link      # the main job: the whole link at tt, prints words_ok and the calibrated code
make check     # the tests: cosimulation library, drawn core, pytest, signoff run on every configuration,
               # the figures of signoff/marnow_conditions.toml, open items
```

`.ci/run` installs the packages and runs `make check`. Outside CI, `make layout` draws the core
into build/layout, `make crossings` runs each block's shortest bench at the corner crossings,
`make skew` runs the trim bench with the receive clock 0.5 ns early and late, and `make loads` at
half and twice the nominal line capacitance; their results are recorded in doc/runs/.

## Interface

| Port | Macro | Direction | Function |
|---|---|---|---|
| clk | transmit | in | system clock at the SRAM end; drive while high, equalize while low |
| rst_n | transmit | in | active-low reset, starts the calibration when released. Release it at least 2 us after the supply has reached its level: the detector's taps settle slowly after power-up (doc/runs/startup_ramp.md), and a calibration started sooner trims to a wrong code, which stays until the next reset. The clocks may run while rst_n is held low, for any length of time (row cal_code_error_power_up, signoff/marnow_conditions.toml). |
| d0 to d3 | transmit | in | data; must be held after the rising edge until the drivers' latches have closed, and may move from a quarter cycle after the rising edge (as the benches drive them) until the falling edge. Data that move right after the rising edge reach the word being driven and fail. |
| done | transmit | out | high once the calibration has finished, 25 cycles after rst_n is released |
| code0 to code3 | transmit | out | calibrated detector code |
| clk | receive | in | system clock at the accelerator end, within 0.5 ns of the transmit clock |
| q0 to q3 | receive | out | received data, set by the StrongARMs shortly after the falling edge and held for a cycle |
| vrefp, vrefn | receive | in | calibration reference, mid-supply plus and minus 150 mV |
| vmid | both | in | mid-supply, half the supply |
| vdd | transmit | in | supply of the calibration logic and the swap buffer |
| vck, vdr, vdt, vct, veq | transmit | in | supplies of the clock buffers, drivers, detector, control generator and equalize pulse |
| vck, vsp, vrx, vcm | receive | in | supplies of the clock buffers, sample and equalize pulses, receivers and comparator |

The supplies are split by group so that the power bench can weigh each; the link ties them to
one supply.

## How it works

**Cycle.** While the clock is low, low-threshold NMOS equalizers at both ends (in a deep n-well
with the p-well at mid-supply) short each pair and tie it to mid-supply. The equalize pulse starts
1.1 to 1.6 ns after the falling edge over the corners at the transmit end (equalize bench at each
corner, doc/architecture.rst), from one delay at each macro (a poly
resistor into a Schmitt trigger), late enough for both StrongARMs to have decided with 0.5 ns of
skew between the macros, and stops at the rising edge. CON rises with the clock, since the
detector's outputs are high while its races are off, and every lane's driver pushes its pair
apart through a poly resistor and a transmission gate on each rail. The resistor sets part of
the drive, so that its strength moves less over the corners than the triode devices' alone
(doc/architecture.rst). When lane 0's near-end differential crosses the detector's
threshold, CON falls and the lines float and settle. The receivers and the calibration
comparator sample at the falling edge of the receive clock.

**Swing detector.** Each of the four race inputs is coupled to its rail of lane 0 by 16 MIM unit
cells and tied, while eq is high, to one of two taps of a resistor divider 2.5/23 of the supply
apart. The ones race weighs the input on t (low tap) against the one on c (high tap), the zeros
race the reverse, so a race trips when the differential reaches the tap difference divided by
the inputs' share of the swing. The legs (1, 2, 4 and 8 unit cells on every input, switched to
ground while their code bit is low) add capacitance to the inputs, lower that share and raise
the threshold, so the swing falls as the code rises; nothing is kicked, so no charge reaches the
line. Each race is a two-stage amplifier with a PMOS cross-coupled load and added gate
capacitance in its second stage, and a second input pair on high-pass copies of t0 and c0 that
makes a steeper line trip earlier. Only the race of lane 0's latched bit runs, from the rising
edge until it trips; a latch then holds its output until the clock falls. While a race is off, a
small PMOS levels each of its two stages, so that it starts alike whether or not it ran in the
cycle before.

**Calibration.** After reset the logic selects the pattern on every lane and runs two four-bit
searches from code 8: first with lane 0 driving ones, then zeros with the reference swapped and
the decision inverted. The final code is the mean of the two, rounded up. The logic acts on the
falling edge of its clock. Each bit takes three cycles: the trial code is driven in all three,
and the logic reads the decision at the falling edge in the middle of the third, one cycle after
the trial code's second sample and half a cycle after that sample's window has closed. The decision
it reads is then the second sample's, or the first's when the second did not resolve in its
window, so a comparator slow to decide at ss_cold still reports the trial code. While rst_n is
low the code is 0, so that no leg node floats at power-up; the first falling edge after the
release arms the logic and the second sets code 8; `done` rises at the falling edge after the
25th rising edge after reset. The logic is `logic/sar.sv`,
cosimulated in ngspice through d_cosim and Verilator behind bridges and kit buffers.

**Calibration comparator.** Four equal 40 fF hold capacitors track lane 0's far end and the
reference through transmission gates while the receive clock is high. At the falling edge the
switches open and each signal capacitor is shorted to the opposite reference capacitor, so that
each side of a four-input StrongARM holds the mean of one signal and one reference sample. The
decision is then balanced near mid-supply, the line's common mode cancels, and receiver 0's
decision cannot disturb the reading. Once the StrongARM has decided, PMOS gated by its outputs
short the signal capacitors together and the reference capacitors together, so that what was
held goes back into the line at one mean when tracking starts again. At tt with half the load a
bit then swings alike after a one or a zero, within 4 mV (swing row with repeated bits, sign-off
run on f0d6855). At ss_cold with nominal load a bit after the same bit still swings 13 to 18 mV
more than one after the opposite bit (310 to 313 mV at code 6 against 295 to 297 mV on the
alternating sweep; trim at ss_cold with the sweep on settled taps, scratch configuration of
2026-12-26); this is not traced, and the searches, which repeat one polarity, see it while the
sweep does not. The StrongARM's tail stays on from the sample pulse to the next rising clock (a
NOR latch at the receive macro), so the far-end equalize may start while it decides. An SR latch holds dec for the logic, which reads it over the 2 mm ret wire at a falling
edge, two cycles after the first sample of a trial code and one after the second.

**Skew.** The link is specified for up to 0.5 ns of skew either way between the two macros'
clocks; the calibration runs at the same skew and absorbs it.

The detector, control generator, comparator and lane 0's driver and receiver are drawn by
`layout/draw.tcl` with the kit's device generators in Magic; `signoff/marnow_core.toml` judges
each drawn cell alone (DRC, LVS and a row on its extracted netlist). The revision's design notes
are in doc/architecture.rst, its review in doc/design_review.rst and the failures met on the way
in doc/failures.rst.

## Files

| Path | Content |
|---|---|
| circuits/ | one SPICE subcircuit per leaf cell, and the hierarchy files txmacro, rxmacro and link |
| logic/ | calibration logic and its cosimulation wrapper |
| benches/ | ngspice decks, one per bench, and their shared fixture and stimulus |
| layout/ | the drawing script of the core and the generator of its pictures in doc/layout/ |
| marnow/ | measurements that a deck's meas cannot make, run as the benches' post scripts |
| tests/ | pytest cases of the measurements; inputs that the project writes are in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the locked limits and the open list |
| crossing/ | the configuration of the corner-crossing runs, outside CI |
| doc/ | architecture revision, design review, design failures, recorded runs and layout pictures |

`benches/stimulus/prbs.spice` is generated by `python3 -m marnow.stimulus`, and the pictures in
doc/layout/ by `klayout -zz -r layout/png.py`.
