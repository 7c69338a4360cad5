Architecture revision
=====================

This revision replaces four parts of the first link's plan: the swing detector, the drivers'
line path, the front end of the calibration comparator, and the equalize and sample pulses.
Everything else (partition, bus, receivers, calibration sequence, benches) stays as planned. Figures marked
"scratch" come from single-corner ngspice decks outside the project; the others name the bench.

Swing detector
--------------

The detector compares lane 0's near-end differential against a threshold and, once it is
crossed, lets the control generator cut the drive of all lanes (CON = CLK.OUT.OUTB).

**Threshold from a tap difference.** Each of the four race inputs (x1 and x2 on t0, y1 and y2 on
c0) is coupled to its rail by 16 MIM unit cells (2 x 2 um, about 148 fF) and tied to a tap of a
resistor divider while eq is high, that is while the line sits at mid-supply. The divider gives
vh and vl, 2.5/23 of the supply apart (196 mV at 1.8 V). The ties are transmission gates (6 um,
the PMOS of low threshold), because at ss_cold the high tap leaves a lone NMOS no overdrive,
and wide enough to settle the inputs to their taps within the late equalize at ss devices,
1.62 V and 105 C, so that a race does not remember the last bit.
The ones race weighs x1 (tied to vl) against y1 (tied to vh), and the zeros race y2 (vl) against x2 (vh). When the drive starts, each
input moves by a = Cc / Ctotal of its rail's swing, so a race trips when the differential reaches
(vh - vl) / a. No plate is kicked, so no charge reaches the line and no twin is needed. The ties close
while the line is still equalizing, so they carry the inputs' charge back and forth each cycle;
the two inputs on each tap move in opposite directions, so the taps see little net charge.

**Legs.** The 4-bit leg array on every input (1, 2, 4 and 8 unit cells, each switched to ground
by an NMOS while its code bit is low) adds capacitance to the input node and so lowers a. The
threshold is (vh - vl)(Cc + Cp + n Cu) / Cc, linear in the number n of legs switched in, and one
unit moves it by (vh - vl) Cu / Cc, about 11 mV at 1.8 V. Cc and the legs are whole copies of
one unit cell, so the MIM edge term cancels, and the step scales with the supply only (10 mV at
1.62 V, 12 mV at 1.98 V). The swing falls as the code rises. The code passes a latch
transparent while the clock is low, so a code that changes during a drive waits a cycle.

**Races.** Each race is a two-stage amplifier with an output that swings to one rail: a
low-threshold NMOS pair (4/0.5 um) with PMOS diode loads, a second pair with a PMOS
cross-coupled load (two thirds of the diode, so it gains without latching) and added gate
capacitance on its outputs, and mirrors of the second stage's diodes that pull o up once the
race trips. A keeper holds the trip until the clock falls. Only the race of lane 0's latched bit
(taken from driver 0's latch, after the mux) is enabled, from the rising edge until it trips, so
the race current flows for about 1.2 ns a cycle at tt. The tails are mirrors of a bias branch (a
poly resistor into an NMOS diode, about 6 uA); while a race is off a trickle of about 0.6 uA keeps
its stages biased, and a small PMOS shorts each stage's outputs, so that it starts level
whatever it decided last, after any run of the other bit, and whether or not it ran in the last
cycle.

**Slope inputs.** The race's delay makes the overshoot follow the slew, which follows the load.
Each race's first stage therefore has a second pair on high-pass copies of t0 and c0 (8 unit
cells into a 3 um poly resistor, about 4.5 kohm, to the divider's middle tap, about 0.45 ns with
the pairs' gates), which adds a term in proportion to the near end's slope and trips a steep line
earlier. With 2 um resistors, in scratch runs, it cut the far-end swing spread between 0.5x and
2x load at code 8 from 140 to 97 mV at tt, 94 to 56 mV at ss_cold and 170 to 107 mV at ff_hot.
The 3 um resistors brought the calibrated swing at ff, 1.98 V and -40 C from 365 to 348 mV
(swing, scratch configuration with that corner).

**Budget.** The divider and the bias branch draw about 8 uA together; the races draw only
while they run. Lanes 1 to 3 carry a copy of the detector's schematic input network (the four
inputs with their legs and ties, and the slope inputs), tied to their own rails. The copy has
none of the drawn detector's wiring on t0 and c0, so lanes 1 to 3 see less load than lane 0 and
swing more than lane 0 after calibration.

Driver
------

Each rail is driven from a rail inverter through a poly resistor (res_high_po, 0.35 x 2 um) and
a transmission gate. The rail inverters are wide (PMOS 11.6 um, NMOS 1.68 um, each drawn as four
devices), so the resistor sets about 40 % of the path's resistance at tt and the gate most of
the rest. Poly moves less over the corners than the triode devices, so the drive at ff_hot is
about 2.0 times that at ss devices, 1.62 V and 105 C, where the triode devices alone gave 2.3
times (DC, line 150 mV off mid-supply). The weak end is the slow, hot, low-supply one, where the
drive must reach code 0's trip well before the falling edge so that each code still moves the
far-end swing by about a step. A plainly stronger driver does not serve, because a steeper near
end trips the detector on its fast first rise at the fast corners, where the codes then stop
moving the swing.

Control generator
-----------------

A NAND3 with the clock's NMOS nearest the output drives conb, and an inverter drives con. The
NAND is skewed to its pull-ups because conb rising is the edge that cuts the drive. CON rises
with the clock (OUT and OUTB are high while the races are off), so the drive starts about 0.3 ns
after the transmit clock's edge at tt.

Calibration comparator
----------------------

The comparator gets a sampling front end: four equal MIM hold capacitors track lane 0's far end
and the reference pair through four equal switches while the receive clock is high, the switches
open at the falling edge, and the StrongARM fires on the capacitors shortly after. Signal and
reference then reach the decision through the same impedance, and receiver 0's decision cannot
disturb the reading. Lanes 1 to 3 carry a switch and a capacitor as far-end load, sized as an estimate of the drawn
comparator's load.

**Decision window.** The comparator does not share the receivers' sample pulse. A NOR latch at the
receive macro, set by the sample pulse and cleared by the rising clock, keeps its tail on for the
rest of the low half. Once the switches are open the comparator needs nothing of the line, so the
far-end equalize may start under it. Drawn and extracted, it decides in up to 2.2 ns at ss_cold,
and the sample pulse lasts 1.95 ns there (it starts about 0.2 ns after the falling edge and ends
with the delay at 2.2 ns). The window ends 5 ns after the falling edge at 100 MHz. The decision
passes to an SR latch that holds dec through the precharge. The logic acts on the falling edge of
the transmit clock and reads dec at the third falling edge after the one that set a trial code,
in the middle of the code's third cycle of drive, one cycle after its second sample and half a
cycle after that sample's window has closed, so the decision it reads is the second sample's, or
the first's when the second did not resolve in its window. Near its trip the comparator uses nearly the whole window at ss_cold (it decided 4.8 ns
after the falling edge with about 1 mV between its held sides; trim at ss_cold, scratch
configuration of 2026-12-26), so its decision can reach the logic after the following rising
edge, while the third sample, taken at the read, cannot reach it before. The precharge now
follows the rising clock, when the switches already track again, so its kick reaches the line
through the closed switches instead of the hold capacitors alone.

**Hold reset.** After the share each side holds the mean of one signal and one reference sample:
after a held one the two signal capacitors sit within about 10 mV of each other, after a held zero
about 320 mV apart at the ones' reference. When the switches close again at the rising edge, less
than 0.3 ns before the far-end equalize ends, that difference goes back into lane 0 and moves the
next bit's far-end swing by 16 to 19 mV at tt and half the load. Four small low-threshold PMOS,
gated by oa and ob, short hp to hn and hrp to hrn once the latch has decided, so that all four
capacitors return to the line at one mean whatever was held. oa and ob fall together only to about
1.4 V before they part, well above the held nodes, so none of them conducts during the decision.
Each held node carries two of their terminals and each of oa and ob two gates, so that the share
keeps its weights.

Equalize and sample pulses
--------------------------

At the transmit macro a delay, a poly resistor charging the input gates of a Schmitt trigger, sets the
start of the equalize pulse, about 1.3 ns after the falling edge at tt and 1.1 to 1.6 ns over the
corners (equalize bench). At the receive macro a delay of twice the resistance ends the
StrongARMs' sample pulse and starts the far-end equalize pulse, 1.6 ns after the falling edge at
ff_hot and 2.2 ns at ss_cold, so that the comparator decides at every corner crossing.
The rising clock ends both equalize pulses within 0.1 ns. The equalizers sit in a deep n-well
with the p-well tied to mid-supply, which removes the body effect that left 100 mV of the last
bit at ss_cold; their both-ends time constant at ss_cold and 2x load is 0.37 ns.

Cycle at 100 MHz, tt
--------------------

.. list-table::
   :header-rows: 1

   * - Time from the rising edge
     - Event
   * - 0 to 0.1 ns
     - eq falls, ties open, CON rises, the race of lane 0's bit is enabled
   * - about 1.0 to 2.5 ns
     - the race trips, CON falls, the lines float
   * - 5.0 ns
     - falling edge: the comparator's switches open, receivers and comparator fire; in a trial
       code's third cycle the logic reads dec and sets the next code, which the detector's code
       latches pass at once
   * - about 6.3 ns
     - eq rises at the near end, the ties close
   * - about 6.8 ns
     - eq rises at the far end and the sample pulse ends; the comparator's window stays open
   * - after the decision
     - the comparator's hold capacitors are shorted to one mean
   * - 10.0 ns
     - rising edge: the comparator's window closes and it precharges
