Design failures
===============

Each failure met while building the first whole link, with its cause and the fix. Runs named
"scratch" were single-corner ngspice decks at tt outside the project; the others are named
by their bench.

Detector threshold from an unbalanced input pair
------------------------------------------------
The first plan for the detector's threshold was a differential pair with extra width on one
side. At the near end the detector must trip near 0.4 to 0.5 V of differential, and a square-law
pair only reaches that with an overdrive of 0.8 V or more on the wider side. At ss_cold the
inputs sit at 0.81 V and a low-threshold device has about 0.3 V of overdrive, so no width ratio
gets there. Fix: the threshold is set by charge. Each race input is capacitively coupled to its
rail and, at the rising edge, MIM capacitors kick the two inputs of a race apart by a charge
that scales with the supply and with a capacitor ratio.

MOS gate capacitors as legs
---------------------------
The first legs were NMOS gate capacitors. A gate at mid-supply only inverts over the last
0.4 V of the plate's swing, so each unit kicked about a quarter of what its area promised and
the kick moved with the node voltage and the threshold corner (scratch, 2.7 mV a step instead
of 12). Fix: MIM units of 1 x 1 um.

Kicks pulled lane 0's common mode down
--------------------------------------
With all kicks going down, the charge that reached the line through the 400 fF couplings
pulled t0 and c0 down by about 0.2 V during the drive (scratch, far-end common mode 0.64 V
against 0.90 V). Fix: every kick on a rail has a twin of the opposite sense on the same rail,
so the net charge into the line is zero.

Code legs on one side of each race
----------------------------------
With the code legs on the t side only, the two races' comparators saw their common mode move
by plus and minus half the code kick, and their delays differed. At 0.5x load and code 15 the
ones swing was 434 mV and the zeros swing 339 mV (scratch). Fix: the code legs are split over
both inputs of each race in opposite senses, so the race's common mode no longer moves with the
code. Ones and zeros now agree within 3 mV at every code and load (scratch).

Drive starting before the kicks settled
---------------------------------------
The plate drivers were slower than the path from the clock to CON, so the drivers started while
the plates were still moving and the near end of lane 0 jumped by up to 0.19 V (scratch, code 15).
Fix: the race outputs are gated by a ready signal about 0.1 ns after the kick, so OUT and OUTB,
and with them CON, only rise once the kick has settled; the base plates are driven by wider
inverters.

Hold device fighting the race load
----------------------------------
Holding the tripped race node high with a PMOS fought the diode-connected load once the race's
tail was switched off, so the node sagged and CON toggled (scratch, control power doubled and
the swing rose by 57 mV). Fix: each race sets a NAND latch, cleared while the ready signal is
low, and the race tails switch off through a NAND of the clock and both latches.

Slow race comparator
--------------------
The first race had a 1 um tail and 0.5 um channels. Its output took about 1.5 ns from the
threshold crossing to a decision, so the swing overshot by hundreds of mV (scratch). Fix: a 3 um
tail, 6 um pairs at minimum length and a diode plus cross-coupled NMOS load; the delay from
crossing to CON falling is now about 0.4 ns at tt.

Driver pull-down stronger than pull-up
--------------------------------------
With PMOS 2.6 times the NMOS width the far-end common mode sat 25 to 40 mV below mid-supply
(scratch), and the calibration comparator read part of that as swing. Fix: PMOS widened to 2.3
against 0.42 um in the rail inverters and 1.0 against 0.42 um in the gates, which brings the
common mode within 5 mV at tt (scratch).

Calibration comparator read the common mode as swing
----------------------------------------------------
In the first whole link the calibration settled five codes away from the sweep's best code
(trim at tt, code 5 against 10): the four-input StrongARM decided near 360 mV instead of
300 mV, in both polarities. Two causes were found. The comparator's input sources float up
while it precharges, and the charge they push back through the gates raised lane 0's common
mode by 45 mV during the drive (scratch, 3 to 4 uA out of each input), which a pair with only
0.21 V of overdrive at ss_cold reads as swing. And the 0.45 pF hold capacitors on the reference
made the reference stiffer against kickback than the far end of the line is. Fixes: 3.7 kOhm of
poly source degeneration in each pair; the StrongARMs now evaluate for about 3.3 ns from the
falling edge (smpgen) and precharge while the far-end equalizers are on; the driver's pull-up
was widened again to balance the charge that the equalizers and the detector ties pull off the
line as they open; the reference hold capacitors are 0.13 pF.

Still open: in the whole link the comparator decides near 370 mV at tt (scratch probe of the
calibration, swing 362 mV read as below the reference and 381 mV as above). At the moment the
StrongARMs start, lane 0's far-end differential drops by about 9 % as the receiver and the
comparator draw their gate charge from a line whose far end offers only its last sections
within the decision time, and a further error of about 14 % has not been traced. The
calibrated swing is therefore some 70 to 100 mV high, and rows swing, swing_mismatch,
swing_skew and cal_code_error are open.

Race comparator starved at ss_cold
----------------------------------
At ss_cold the race inputs sit near 0.8 V with 1.62 V on the tail, and a standard PMOS pair
hardly conducted: the race never tripped, CON fell only with the clock and the swing no longer
followed the code (sign-off run, trim at ss_cold, 344 mV at code 0 and 342 mV at code 15).
Fix: low-threshold PMOS pairs, 6 x 0.35 um; the race then trips 0.5 ns after its inputs cross
at ss_cold (scratch).

ngspice control language
------------------------
``>`` in a ``let`` line of a control block is an output redirection, not a comparison, so the
benches' decoded code vanished into a file. The benches use ``gt``.

Simulation time
---------------
ngspice cuts the truncation-error tolerance to 1 whenever an XSPICE device is present, and the
print step of 20 ps also capped the time step, so a whole-link cycle took over 5 CPU seconds.
``xtrtol=7`` keeps the usual tolerance, and a 50 ps print step changed the swing by 0.5 mV
(scratch) at half the time.

With every drawn cell extracted in the rows the clean CI run took 232 CPU-minutes (sign-off run
on cd411a7). A time step of up to 250 ps in the link bench made one run faster and the next
slower (link, tt and 200 MHz, scratch). The KLU solver gave the same figures to the last digit
in 21 % less CPU (swing at tt, 1x load and both skews, 372 against 472 CPU-seconds), so the
configurations now use it. Over the whole run it moved no figure by more than 0.05 mV, and the
200 MHz stretch row at ss_cold by one word. The clean CI run then took 134 CPU-minutes (sign-off
run on 2500a29), still over the 100 CPU-minutes of finding R13 (signoff/pending, ci_cpu_time).
With the trim bench at ss, 1.62 V and 105 C added as a configuration of its own, the run on
20d81b8 took 128 CPU-minutes. The run on e022aa4 took 414 CPU-minutes, an upper bound since other
simulations ran beside it for half of it: the trim bench from power-up holds reset for 2 us of
the whole link and its sweep copy, about 55 minutes a run at tt and at ss_cold, and the
three-cycle bits added nine cycles to every bench that calibrates. The run on 0c59c45, with
nothing beside it and two more trim runs and a swing run at half the load, took 383 CPU-minutes
and 82 minutes on 8 cores. This is not mended.

Open: load dependence of the calibrated swing
---------------------------------------------
The detector's threshold is set by charge, but about 0.4 ns passes at tt from the threshold
crossing to CON falling, and the line keeps charging at the slew of the moment. At code 0 the
far-end swing is 547 mV at 0.5x load and 371 mV at 2x (scratch), so the sixteen codes, at about
17 mV a step, only just cover 0.5x to 2x at tt. The step is above the plan's 15 mV.

Open: power
-----------
The first whole link takes 669 uW at tt against 400 uW (sign-off run). The largest consumers
measured in scratch were the detector (about 180 uW, mostly the plate drivers that switch 90 fF
of base capacitance and the code legs each edge), the receive macro with four StrongARMs
(170 uW) and the drivers (80 uW).

Failures met in the revision of the detector, pulses and comparator
====================================================================

The runs named "scratch" below were single-corner ngspice decks outside the project, with lane
0's driver, the real bus and the detector and control generator in a closed loop; "trim" and
"detector" name the project's benches at the corner given.

Race with a latching PMOS load
------------------------------
The first race of the revised detector was an NMOS pair with a bare PMOS cross-coupled load.
The kicked-apart inputs drove it hard into one state, so it needed 70 to 120 mV of overdrive to
flip back and then took 0.3 to 0.6 ns to do so (scratch, tt, code 8; CON fell 0.7 ns after the
race inputs crossed). Fix: two stages, diode loads in the first and a cross-coupled pair at two
thirds of the diode in the second, so neither stage latches.

Race starved at ss_cold
-----------------------
With standard PMOS diode loads the first stage's common mode sat at 0.54 V at ss_cold, the
second pair hardly conducted, and the race never tripped at 1x and 2x load with code 0 (scratch,
ss_cold). With tails switched straight from the supply the race drew 130 to 450 uA across the
corners. Fix: low-threshold PMOS loads, which hold the first stage near 0.86 V at ss_cold, and
tails mirrored from a resistor bias branch.

Ties that could not pass the high tap
-------------------------------------
The race inputs tied to the high tap (1.16 V at tt) through a lone low-threshold NMOS drifted to
1.12 and 1.21 V, so the zeros search moved only 6 mV a code while the ones search moved 13 mV
(trim, tt: zeros 355 to 261 mV, ones 359 to 164 mV over the sixteen codes). Fix: transmission
gates for the ties, with eq and its complement.

Deck parameter named after an ngspice function
----------------------------------------------
A detector bench parameter named sgn zeroed the PWL source that used it, with no error, because
sgn is a function in ngspice's expressions; the race then never saw an input (detector, tt).
Fix: parameters pol and slew.

Loop delay and race offset
--------------------------
The delay from the near end crossing the detector's trip to CON falling is 0.32 ns at tt,
0.41 ns at ss_cold and 0.26 ns at ff_hot (detector bench, 0.3 V/ns ramp), against 0.15 and
0.25 ns. The race offset sigma is 29 and 9 mV for the ones and zeros races (detector, tt, 30
samples), against 5 mV. After the later changes (race currents halved for power, wider ties,
the race trickle) the sign-off run of 2026-12-24 gave 0.45, 0.74 and 0.35 ns and 10.1 and
10.4 mV. All four rows are open in signoff/pending. The attempts, each on the detector bench
at tt:

1. Input pair 8 x 1 um in place of 4 x 0.5 um, and the first stage kept running while eq is
   high so that its gates are settled when the ties open: sigma 21 and 20 mV, delay 0.45 ns.
2. As 1, with the couplings doubled to 32 unit cells, legs of 2, 4, 8 and 16 cells, 8 x 1 um
   slope pair and long-channel loads in both stages: sigma 11 and 8 mV, delay 0.86 ns.
3. As 2, with the first stage's current doubled and its loads at 4 x 0.5 um: sigma 16 and
   11 mV, delay 0.61 ns.

On the drawn detector with the four-unit bias branch the sigma is 5.9 and 7.8 mV and the delay
0.67, 1.39 and 0.43 ns at tt, ss_cold and ff_hot (detector, in the clean run of the fault check
on 2026-12-24): twice the current lowered the offset, and the wiring of the drawn race lengthened
the delay.

Larger devices for matching load the race's nodes and slow it, and a slower race makes the
swing follow the load more (scratch, tt: 0.5x to 2x spread at code 8 of 97 mV with the slope
pair and 140 mV without). The first design, with the smallest delay, is kept; its race offset
is taken up by the two-polarity calibration, which leaves each polarity within half the race
difference of the target.

Stronger driver against the detector's delay
--------------------------------------------
A driver with wider rail inverters and transmission gates behind a poly resistor was tried so
that its strength would move less over the corners. It made the near end steeper, and the trip
then came at a fixed time after the drive started whatever the code and load (scratch, tt: CON
fell 1.06 ns after the edge at 0.5x, 1x and 2x, far-end swing 493, 329 and 204 mV). The
original driver is kept.

Ties too weak at ss_cold
------------------------
Even as 3 um transmission gates with a standard PMOS, the ties left the race inputs 10 to 25 mV
from their taps at ss_cold, because the high tap (1.05 V) gives the NMOS almost no overdrive and
the cold standard PMOS little more; the ones race then tripped 40 mV early and the zeros race
late, and the calibrated swing was 249 mV for ones and 301 mV for zeros (swing, ss_cold, 1x).
Fix: a low-threshold PMOS (3 x 0.35 um) in each tie; the inputs now settle within 2 mV and the
two polarities within 6 mV.

Race with a floating tail
-------------------------
With its tail switch open, a race's tail nodes floated to a level that depended on how long it
had been idle, and the race tripped about 0.1 ns early on the first one after the calibration's
run of eight zeros (swing, ff_hot, 1x: 244 mV on that cycle, 300 mV two cycles later). Holding
the tails at ground cured that (296 mV on the first one, scratch copy of the same run) but let
the pairs conduct from the supply through the loads while the race was off, and the detector
took 1664 uW (power, tt, in a sign-off run). Pulling the tails to the supply instead turned the
pairs off but changed how the race starts, and the calibration ran out of codes (swing, ff_hot,
1x: 209 mV at code 0). Fix: a trickle of about 0.3 uA through each stage while the race is off;
the polarities then agree within 6 mV at ss_cold and ff_hot at 1x load.

Delay spread from a Schmitt trigger on a MIM capacitor
------------------------------------------------------
The first shared delay charged 100 fF of MIM through the poly resistor into a standard Schmitt
trigger; the equalize pulse started 2.17, 3.41 and 1.65 ns after the falling edge at tt, ss_cold
and ff_hot (scratch), because the trigger's trip point moved from 0.71 to 0.79 of the supply
towards ss_cold. Fix: no MIM; long-channel input gates whose PMOS gate charge offsets the
resistor's corner spread, and a wider NOR pull-up. It now spans 1.14 to 1.59 ns (equalize bench).

Schmitt trigger drawing current
-------------------------------
The Schmitt trigger's feedback PMOS drew 3 to 8 uW, since after the trip the input PMOS and the
feedback PMOS conduct from the supply to ground until the input nears the supply; an ungated
keeper held its output low for good (scratch, tt) and a stronger feedback stuck it at ss_cold.
Fix: a pull-down gated by both the output and the input, which acts only after the trip.

Equalizers in the substrate
---------------------------
With their sources at mid-supply and the body at ground, the equalizers' threshold rose so far
that the both-ends time constant at ss_cold and 2x load was 0.67 ns (scratch); three times the
width reached 0.37 ns but slowed eq's fall to 0.125 ns. Fix: the three devices sit in a deep
n-well with the p-well at mid-supply; 0.37 ns with the first widths.

Residual read on the clock edge
-------------------------------
Reading the residual and the common mode on the rising edge itself picked up the equalizers' own
turn-off charge (common mode 9 mV at tt, equalize bench); both are read 50 ps before the edge, as
the swing bench does.

Comparator reading the common mode behind hold capacitors
---------------------------------------------------------
A four-input StrongARM behind hold capacitors still moved its trip by +10.5 and -4.5 mV for 35 mV
of common mode either way (scratch, tt), because each pair sees 300 mV and its gain follows its
common mode. Fix: after the switches open, each signal capacitor is shorted to the opposite
reference capacitor, so each side of the StrongARM holds the mean of a signal and a reference.
With the share, a gate left in weak inversion on the high side still weighted it (4.5 mV for
35 mV); the tail is therefore held high while tracking, so all four gates are off during the
share, and 15 kohm of poly on the tail gate lets the share finish before the pair conducts (the
trip read 304.4 mV without it, calcomp, tt).

Comparator too slow for a short sample pulse
--------------------------------------------
With 20 fF hold capacitors and a sample pulse cut to about 0.8 ns, ss_cold never decided and
ff_hot read 310.7 mV (scratch); the forming channel pulled the floating gates from 0.81 to
0.68 V at ss_cold. Fix: 40 fF capacitors, a wider share switch, a shorter tail delay,
low-threshold latch PMOS and stronger isolation inverters.

Comparator latch offset
-----------------------
With 0.5 um latch NMOS the comparator's offset sigma was 10.3 mV (calcomp_offset, tt, 30
samples); removing mismatch one device group at a time showed the latch adding about as much as
the inputs. Fix: 1.5 um latch NMOS, 9.6 mV.

Comparator bench window
-----------------------
The comparator bench swept 290 to 320 mV, so a trip outside that window gave no figure at all;
a hold capacitor drawn 7 % small moved the trip below it (calcomp, tt, a copy of the project).
The sweep now covers 276 to 321 mV in 3 mV steps.

Power over the limit
--------------------
Power at tt after the revision, from the power bench fed group by group, was 539 uW with the
detector at 123 uW. Attempts, each a power run at tt: race currents halved and the copies on lanes
1 to 3 tied to their own rails (516 uW); receivers shrunk to half their widths, offset sigma 5.3
mV (435 uW); the divider and bias currents halved (477 uW, from a different calibrated code and
more comparator decisions on the random data, which toggle the 2 mm ret wire). With the race
trickle and the divider of twenty units the sign-off run of 2026-12-24 gave 516 uW (detector 106
uW). Most of what remains is the drivers, the equalize and sample pulse nets and the clock
buffers. With the drawn driver, detector, control generator and receivers in the rows, the wiring
they carry and the doubled race bias raise it to 704 uW (detector 188, drivers 135, receivers 89
uW; power, tt, in the clean run of the fault check on 2026-12-24). With the drawn comparator and
its window it is 730 uW (comparator 60 uW, below, "Comparator power in its own window"; power, tt,
sign-off run on 2500a29). The row is open.

Drawn cells
-----------
Notes from drawing the core with layout/draw.tcl, each found by signoff's DRC, LVS or the cell's
row on the extracted netlist (signoff run of signoff/marnow_core.toml):

- Port labels placed on vias were moved by Magic onto the via layers; ports now end in a track at
  the cell's edge or sit on the net's met3 riser.
- The driver had 96 met2 spacing errors from 0.2 um tracks between wider via pads; tracks are
  0.28 um.
- The first drawn receiver decided at -4.4 mV against +1.0 mV for the schematic: about 15 mV per
  fF of imbalance between the tail and xt or xc. The tail runs in met2 across the middle of the
  pair, the tracks are ordered ot, xt, xc, oc and the shorter tracks are lengthened to match.
- Two 0.35 um PMOS placed 1.0 um apart merged their diffusions and shorted a race node to the
  supply in the detector; the script now stops on such a spacing.
- The first extracted detector never tripped within the bench's ramp, from leg wires under other
  nets' plates and input buses beside other signals; the legs are routed in the column gaps with
  rail shields under each column.
- The first drawn comparator was 2.6 times slower than its schematic, from long latch wires in a
  tall gate channel; the latch and logic moved to a block of their own.
- The extracted comparator's trip sat 10 to 15 mV below the schematic's, from xa and xb
  coupling to ground and to the sample net; the tail tracks now run over xa and under xb to the
  latch.
- A mis-copied track index shorted two of the detector's logic nets, and an NMOS and a PMOS gate
  stub in one column of the comparator shorted trk to trkb; the script now stops when two nets
  meet on one track, and trk's track sits below trkb's.
- Tall via3 pads on closely spaced detector buses broke met3 spacing and the MIM-to-met3 rule;
  the pads are short. A met3 via under the comparator's capacitor row broke the same rule; that
  vdd connection drops to met1 inside the PMOS row.
- The planted hold-capacitor fault first drew refp's capacitor narrower in the layout. A
  narrower unit left a gap in the row of bottom plates that join the capacitors to vss, and a
  shorter one (3.3 or 3.7 um) no longer reached the met4 drop to its top plate, so LVS refused
  both before any row could run. 4.0 um long kept the wiring but moved the trip only to 290.8 mV
  at tt, inside its limits (calcomp, tt, a copy of the project). The fault now draws it 4.6 um
  long, in the schematic and the layout alike, and the trip reads 312.3 mV.
- The comparator's back block reached vdd only through its n-well, which LVS refuses; a met1
  strap now joins both rails.
- The redrawn receiver's tail coupled 0.19 fF more to xt than to xc, and oc 0.9 fF to its
  isolation inverter's output, for -5.9 mV of offset; two tail tracks and gate tracks that end at
  their own inverters bring it to -1.9 mV (receiver offset ramp, tt, by hand on the cell's
  extracted deck).

The drawn core in the link
--------------------------
The drawn cells passed their own rows, but in the whole link they moved the calibration. The runs
named "extracted trim" below are the trim bench at tt on a scratch configuration that gives only
the detector its layout key, rerun by hand on an edited copy of its extracted netlist where
stated.

With the extracted detector the sweep ran from 441 mV at code 0 to 376 mV at code 15 at tt, with
steps of about 4.5 mV, against 340 and 261 mV on the schematic. Removing the wiring capacitance of
the races' inner nodes from the netlist gave 362 and 306 mV; removing that of the race inputs and
legs gave 451 and 363 mV. The slower race, not the inputs' share of the swing, was most of it: a
later decision lets the line run on for longer at the slew of the moment. Attempts, each an
extracted trim at tt:

1. Tap difference cut to 3/40 and to 2/40 of the supply: 359 to 327 mV and 307 to 294 mV. The
   range shrank with the threshold, since a lower trip falls on the steep first part of the near
   end's rise, where the trip time hardly moves with the code.
2. Bias branch of four units in place of eight, which doubles the race currents: 381 to 320 mV at
   tt, 333 to 269 mV at ss_cold and 424 to 351 mV at ff_hot. Three units gave 361 to 304 mV at tt.
3. As 2 with the slope resistors doubled: 321 to 285 mV. On the schematic, switching each idle
   leg to its rail instead of leaving it floating widened the tt sweep only from 81 to 92 mV
   (trim, tt, scratch schematic).

With the four-unit bias branch and a divider of 23 units (taps 2/23 of the supply apart) the
sweep ran from 346 to 297 mV at tt, 302 to 257 mV at ss_cold and 380 to 325 mV at ff_hot, some
45 mV wide (trim, with the drawn driver, detector, control generator and receivers), and the
calibrated swing was 394, 331 and 279 mV at tt with 0.5x, 1x and 2x load, 334, 292 and 184 mV at
ss_cold and 401, 327 and 302 mV at ff_hot (swing). The cause of the narrow range was found next
(below, "Race that remembered its last decision"). With the first stage levelled while the race
is off and the taps 2.5/23 apart, the sweep runs from 410 to 287 mV at tt, 314 to 261 mV at
ss_cold and 452 to 314 mV at ff_hot (trim), and the calibrated swing is 332, 314 and 297 mV at
tt, 308, 309 and 184 mV at ss_cold and 383, 316 and 294 mV at ff_hot (swing). At ff_hot with 0.5x
load the calibration ends at code 15. At ss_cold with 2x load the near end never reaches the trip
before the falling edge, so the swing is set by how far the driver gets within the half cycle,
and the calibration goes to code 0. With the drawn comparator in the rows as well the calibrated
swing is 319, 320 and 299 mV at tt, 305, 292 and 178 mV at ss_cold and 368, 306 and 309 mV at
ff_hot (swing, sign-off run on 2500a29), and the row stays open at ss_cold with 2x load and at
ff_hot with 0.5x load.

Calibration against the sweep at tt
-----------------------------------
With the drawn detector the calibration at tt ends at code 7 while the sweep's best code is 13
(trim, tt). The far end of the calibrating link reached 291 and 295 mV at code 8, where the sweep
copy reached 314 and 317 mV (the same run with the calibrating lane's far end written out). The
comparator read both correctly. The calibration drives one polarity for eight cycles in a row,
while the sweep alternates ones and zeros.
A race trickle four times stronger left it as it was (calibrated code 8, best 15, extracted trim
with the trickle devices shortened to 1 um), and the cause is not traced. With steps of about 4 mV
such a difference is several codes. With the first stage levelled while the race is off (next
section) the calibration ends on the sweep's best code at tt and ff_hot; at ss_cold it ends at
code 8 against 10, because the zeros search read 313 mV at code 8 as below the reference (trim).
With the drawn comparator in the rows the sweep's best code at ss_cold moved to 9 (below,
"Comparator wiring on lane 0"), and the calibration ends one code from the sweep's best at tt and
ss_cold and on it at ff_hot (trim, sign-off run on 2500a29).

Race that remembered its last decision
--------------------------------------
With its tail off, the drawn race's first stage kept part of the imbalance of its last
decision on n1 and m1, whose wiring holds it longer than the schematic's devices alone. The next
race then started tipped one way, which made the trip depend on the bit before and pressed the
sixteen codes into some 45 mV of far-end swing. A 0.42 um PMOS that shorts n1 to m1 while the
race is off removed it: on a copy of the extracted netlist the tt sweep ran from 407 to 286 mV
in steps of up to 11 mV, and the calibration ended one code from the sweep's best (extracted trim
with the short added and the taps 2.5/23 apart). Shorting n2 to m2 as well changed little. The
detector now has the short in each race and its taps 2.5/23 of the supply apart. The short has a
cost that is not yet understood: the race offset sigma rose from 5.9 and 7.8 mV to 17.0 and
22.5 mV (detector, tt, 30 samples), and the swing over 10 mismatch samples spread from 324 to
348 mV to 282 to 378 mV (swing, tt), so row swing_mismatch is open.

Sample pulse and comparator at the crossings
--------------------------------------------
The comparator bench found no trip at the three crossings with twice the line load (crossing
runs of 2026-12-24). At ss_hot and ff_low_hot the bench's own stimulus was at fault: the far end
reached only 77 and 80 % of the near-end level within the drive, so the whole sweep lay below
the trip. The bench now measures the line's gain in a first short pass and scales its levels by
it (line_gain 0.98 at tt, 0.77 at ss_hot). At ss_cold_fast_rc the comparator did not decide
within the 1.2 ns sample pulse; the delay resistor in smpgen is now 64 um, for a pulse of 1.65 ns
there against a slowest decision of 1.46 ns. At ss_hot the hold capacitors then still fell short
of the line (284 against 317 mV), because the 0.42 um sampling switches could not recharge them
within the high phase; the switches are now 1.26 um PMOS and 0.84 um NMOS, and the trip there is
302.6 mV (calcomp, crossing configuration, cline=2).

The drawn comparator decided in 2.0 to 2.6 ns at ss_cold against 0.9 to 1.4 ns for its schematic,
from the wiring on its latch nodes (xa, xb, oa, ob and the tail, with the latch in a block of its
own). It was redrawn with the latch and the isolation inverters on the input pairs' drains. Its
own row holds at every corner (calcomp_cell, 299 to 312 mV), but it still decides in 1.84 to
2.19 ns at ss_cold against a 1.95 ns pulse and misses decisions near its trip (calcomp, ss_cold,
scratch configuration with the comparator's layout key). A pulse long enough for it would start
the far-end equalize too late for the residual row. The comparator does not need the line once
its switches are open, so it now decides in a window of its own, a NOR latch at the receive
macro set by the sample pulse and cleared by the rising clock. Drawn and extracted, it trips at
303.1 and 303.5 mV at tt, 299.2 and 306.5 mV at ss_cold and 306.2 and 302.3 mV at ff_hot (ones
and zeros), and its tail starts 128, 290 and 67 ps after the switches open (calcomp at each
corner, signoff/marnow.toml). It enters every row as its extracted netlist.

Comparator wiring on lane 0
---------------------------
The drawn comparator carries about 29 fF of wiring on each of its inputs and hold nodes (the
cross couplings between the rails counted twice), which lane 0's far end sees while the
comparator tracks. The dummies on lanes 1 to 3 stood in for the schematic alone. At ss_cold the
sweep's far-end swing at code 0 fell from 314 to 301 mV and its best code moved from 10 to 9
(trim, ss_cold, scratch configurations with the comparator as schematic and as extracted, both
with its decision window). The dummies on lanes 1 to 3 are now 6 x 6 um MIM in place of
4.65 x 4.65 um, so that every lane's far end carries the same load.

Comparator power in its own window
----------------------------------
The comparator group of the power bench rose from 33 to 60 uW at tt (power, sign-off runs on
e275819 and 2500a29). With the comparator as its
schematic and its decision window in place the group took 42.5 uW (power, tt, scratch
configuration), so the window and its latch cost about 10 uW, mostly while the tail and the
tracking switches overlap after the rising clock, and the drawn cell's wiring about 17 uW. The
comparator still runs on every cycle once calibration is done, since the receive macro has no
signal that says so.

Calibration at slow transistors, 1.62 V and 105 C
-------------------------------------------------
At ss devices, 1.62 V and 105 C with high resistance and capacitance (ss_hot) the trim had
almost no authority: the near end reached code 0's trip only at the falling edge, CON fell with
the clock at codes 0 and 1, and the sixteen codes moved the far-end swing by 1 to 3 mV a code
near the calibrated code (trim at ss_hot, scratch configuration with the drawn cells: 278 mV at
code 0, 219 mV at code 15, step 1.9 mV). The pull-down path was the weak one, two minimum NMOS
at 105 C: the rails drew 66 and 43 uA against 137 and 110 uA at ff_hot (DC, line 150 mV off
mid-supply). The trim bench at ss_hot is now a row of its own, in signoff/marnow_conditions.toml.

Measures that did not work, each a sweep-only copy of the trim bench's link at ss_hot, tt and
ff_hot with an edited extracted netlist (scratch):

- The line-path devices 1.2 and 1.5 times as wide lifted code 0 at ss_hot to 318 and 307 mV
  (worse polarity), but the fast end lost its top codes: at tt with half the load, 1.5 times gave
  389 to 418 mV at every code from 8 to 15, since a steeper near end reaches the trip on its fast
  first rise, where the trip time hardly moves with the code; 1.2 times left 355 mV at code 15.
- The control generator and the equalize pulse on a clock buffer of their own started the drive
  0.24 ns earlier at ss_hot. With the old driver code 0 rose to 298 and 312 mV there, but the
  codes still moved the swing by under 5 mV a code; with the driver below it gained nothing.

Once the codes moved the swing, the calibration still missed the sweep's best code, because the
swing depended on the bit before. Its causes, found on the same sweep copy with a repeating
pattern:

- At ss_hot the equalize starts late and the 3 um ties left each race input about 4 mV from its
  tap at the rising edge, with the sign of the last bit, so a one after a one swung 15 mV more
  than a one after a zero. The sweep alternates the bits while each search of the calibration
  drives one polarity, so a 10 mV step put the calibration two codes off.
- At tt the comparator's hold capacitors return to the line at the rising edge holding the mean
  of the last sample and the opposite reference, which after a zero is 300 mV apart and kicks
  lane 0's far end. A one after a zero swung 313 mV and a one after a one 298 mV; with the
  comparator taken off lane 0 they gave 306 and 301 mV. This is not mended (below).

Attempts, each the trim bench at ss_hot on the drawn cells (scratch configuration with the row's
corner):

1. Each rail's drive through a 2 um poly resistor, rail inverters four times as wide and
   transmission gates 1.5 times: the drive at ss_hot rose 25 % against 10 % at ff_hot, code 0
   gave 320 mV and the step 9.2 mV, but the calibration ended at code 4 against the sweep's
   best 2.
2. As 1 with gate PMOS of 2.2 um and NMOS of 0.5 um, which brought the far-end common mode back
   near mid-supply: code 5 against 3 at ss_hot, and code 11 against 13 at tt, which broke the
   locked row there. Not kept.
3. As 1 with the ties twice as wide (6 um, two devices each), in the detector and in the copies
   on lanes 1 to 3: code 4 against the sweep's best 3 (1 LSB), step 10.3 mV, 326 mV at code 0
   and 231 mV at code 15; code 12 against 13 at tt, 8 against 8 at ss_cold and 15 against 15
   at ff_hot. This is the design now.

The resistors make the driver's strength move less over the corners (DC at ss_hot 1.25 times
the old driver, at tt 1.12 times, at ff_hot 1.10 times), but the fast end still gains a little:
the calibrated swing at ff_hot with nominal load rose from 306 to 333 mV and at tt with half the
load from 319 to 338 mV, closer to the limit of 360 mV, and at ff_hot with half the load, already
open, from 368 to 393 mV (swing, sign-off runs on 2500a29 and 20d81b8). The same runs lifted
ss_cold with twice the load from 178 to 210 mV, still open, and dropped the 200 MHz stretch row at
ss_cold from 53 to 11 words, which is not traced. The far-end
common mode sits about 15 to 35 mV below mid-supply at ff_hot and tt (swing, cm_mv), where it
sat within 15 mV before (sweep copy), because the gates' PMOS gained less than the NMOS. The history term at tt is still there and
leaves one code of the calibration error at tt.

Interface statements that did not hold
--------------------------------------
Three statements of the README and the comments did not hold for the drawn link. No row of the
specification was missed, so only the documents changed.

- The interface table let d0 to d3 move at any time while the clock is high. The drivers' data
  latches close only once the rising edge has passed the transmit macro's two clock buffers and
  the driver's own clock inverter, so data that move right after the edge reach the word being
  driven, and such words were received wrong. The benches move their data a quarter cycle after
  the rising edge, so none of them saw it. The table now asks for data held until the latches
  have closed.
- The architecture notes and the dummies' comments said that lanes 1 to 3 see lane 0's load.
  Their copies hold the detector's schematic input network without the drawn detector's wiring
  on t0 and c0, so they see less load and swing more than lane 0 after calibration. No row bounds
  their swing, and every word is received.
- Nothing said how long after power-up rst_n may be released. The detector's taps settle for
  about a microsecond after the supply comes up, and a calibration started earlier trims against
  a moving threshold and keeps the wrong code until the next reset. The start-up bench begins
  from an operating point, so it never saw this. One run with the supply ramped from zero
  (doc/runs/startup_ramp.md) gives the 2 us that the table now states.

Calibration after a reset held with the clocks running
------------------------------------------------------
With the clocks running while rst_n was held low, as on a chip whose clock starts with its
supply, the calibration ended 2 codes from the sweep's best at tt and 5 to 6 at ss_cold. The
trim and swing benches released rst_n one cycle after the clocks started, and the start-up bench
began from an operating point, so none of them saw it. The trim bench now has a power-up mode
(``power_up = 1``: supply, mid-supply and reference ramp from zero in 20 ns, clocks from time
zero, rst_n released 2 us after the supply, and the sweep copy sweeping after the release), and
``cal_code_error_power_up`` in ``signoff/marnow_conditions.toml`` runs it at tt and ss_cold.

Three causes, each found on a copy of the trim deck with rst_n held 30 cycles and the sweep
delayed as long, on the extracted cells (scratch configuration of the row's corner), and on the
detector alone with its near end driven from sources (scratch):

- The tap difference at the rising edge is not the divider's. The ties' channel charge differs
  between the two taps, and the taps recover through some 240 kohm, so within about 150 ns of
  the clock starting the difference settles 6 % below its operating point at tt and ss_cold (196
  to 184 mV at tt), whatever the data; with no swing at all it settles alike. A bench that
  starts calibrating one cycle after the clocks calibrates during that drift, and a reset held
  longer calibrates after it. The sweep copy's last codes are swept settled in either case, so
  the best code did not move (13 at tt, 8 at ss_cold). This is not a fault of the circuit; the
  threshold that the codes span is the settled one. A capacitor of about 1 pF on each tap held
  the difference within 1 % of the divider's (detector alone), but moved the code range up, code
  15 from 285 to 328 mV at tt (trim), and was not kept.
- The race remembered whether it ran in the last cycle. Its second stage's outputs recover for
  tens of nanoseconds after the race turns off, so a race that ran in the cycle before tripped
  about 40 ps earlier than one that had idled (detector alone, schematic, a line step that crosses
  the trip at 375 mV/ns). Each search drives one polarity, so every decision it takes is on a
  one after a one, or a zero after a zero, while the sweep alternates: at tt, code 12 gave ones of
  298 mV in the search and 317 mV in the sweep. Fix: a 0.42 um PMOS shorts n2 to m2 while the race
  is off, as the first stage already had; the difference fell to 11 ps (detector alone) and the
  search's ones at code 12 to within 3 to 6 mV of the sweep's (trim at tt). An earlier attempt
  with this short had changed little (above, "Race that remembered its last decision"), before
  the first stage's short had gone in.
- At ss_cold the comparator decided too late for the logic. With the far end 30 to 40 mV above
  the reference, its StrongARM set the SR latch about 4.7 ns after the falling clock edge, and ret
  reached the logic after the rising edge at which it was read, so the logic took the previous cycle's
  decision: held 30 cycles, the search read code 4 (342 mV) as low and ended at code 3 against
  the sweep's best 8. A nor2_4 in place of the window latch's nor2_1 brought it to code 5. Fix:
  each bit now takes three cycles, the trial code is driven for two and the decision is read at
  the edge after the second, so a decision that comes after the first edge is still the trial
  code's. The calibration takes 25 cycles, within the 40 of the specification.

A fourth showed only after a power-up. While rst_n was low the code was 8, so leg 3 of every race
input was switched out for the whole start-up and its node floated from wherever the ramp left
it. When the search switched the leg in, the node's charge landed on the taps: at ss_cold vl
fell by 160 mV and the tap difference from 165 to 142 mV, the line swung 208 mV at code 4 against
342 mV held, and the calibration ended at code 2 (supply ramped from zero, rst_n released at 2.02 us,
on the whole link, scratch). Fix: the logic holds code 0 while rst_n is low, so every leg is
switched in and every leg node sits at ground until the search switches it out; the first edge
after reset sets code 8.

With the three fixes, held 30 cycles, the calibration ended at code 12 against the sweep's best
13 at tt and at 8 against 8 at ss_cold, and released one cycle after the clocks started at 12
against 13 and 8 against 8 (trim, scratch configurations, extracted cells with the new short
added to the detector's netlist). They widened the swing over the 10 mismatch samples at tt, an
open row, from 317 to 366 mV to 305 to 386 mV (swing, the same samples, drawn cells with the new
short and 2 um slope resistors); which of the three did it is not traced. With all of it drawn,
the power-up row ends at code 10 against the sweep's best 11 at tt and at 4 against 5 at ss_cold
(trim with power_up = 1, sign-off run on e022aa4).

The strong end after the series resistors
-----------------------------------------
The drivers' series resistors raised the drive at the fast end by about a tenth, and at fast
transistors, 1.98 V and -40 C (ff_cold: resistors and capacitors low, nominal load) the
calibration ran to code 15 with 365 mV of far-end swing for ones and 352 mV for zeros, against
at most 360 mV; code 15 gave 366 mV in the sweep and code 0 489 mV (swing and trim, scratch
configuration with that corner, on the design with the three fixes above). At ss_cold with half
the line load the near end reaches the top codes' thresholds on its fast first rise, so from code
9 up the zeros swung 329 to 333 mV whatever the code, and the calibration ended at code 15
against the sweep's best 13. ``signoff/marnow_conditions.toml`` now holds both as rows
(``swing_ff_cold``, ``cal_code_error_ff_cold``, ``cal_code_error_half_load``).

Attempts, each on the extracted cells with the change written into the detector's netlist and
the copies on lanes 1 to 3 (swing at ff_cold, trim at ss_cold with half the load, scratch):

1. Slope resistors 3 um long instead of 2, a larger slope term: ff_cold 348 mV for ones and 337
   mV for zeros, met; tt best code 11 and calibrated 10, ss, 1.62 V and 105 C best 1 and
   calibrated 0 with 303 mV at code 0, ff_hot with half the load 393 mV (was 399), ss_cold with
   twice the load 210 mV (unchanged), tt with half the load 342 mV, the swing over the 10 mismatch
   samples at tt 277 to 379 mV against 305 to 386 mV with 2 um resistors (swing, sign-off run on
   e022aa4 and the same samples with 2 um resistors). At ss_cold with half the load
   the zeros still sat at 323 to 328 mV from code 9 up, and the calibration ended at 15 against
   the sweep's best 11.
2. Slope resistors 4 um: at ss_cold with half the load the zeros sat at 317 to 325 mV from code 7
   up, and the calibration ended at 15 against the sweep's best 9.
3. As 1, with every device of the control generator twice as wide, for a shorter loop delay:
   the wider gates slowed the races' outputs instead, ff_cold gave 352 mV, and at ss_cold with
   half the load the zeros sat at 336 to 345 mV and the calibration ended at 15 against 9.

Attempt 1 is the design now. The zeros' floor at ss_cold with half the load most likely comes
from the drive that goes on after the trip, 1.2 ns there (row loop_delay, open); why the zeros
swing about 20 mV more than the ones on that steep a line is not traced. The calibration then
ends at the top code, with 5 mV more swing than the sweep's best code. The row stays open in
``signoff/pending``.

A bit after the same bit at half the line load
----------------------------------------------
At tt with half the line load, a bit that repeated the last one swung 16 to 19 mV more than one
after the opposite bit, and the calibration ended at code 15 against the sweep's best 13 at tt
and at ff_hot. The swing bench alternated its data and read one one and one zero, each after the
opposite bit, and the trim sweep alternates too, so neither saw a repeated bit; the searches see
nothing else. The swing bench now has ``repeat = 1``: from cycle 27 the data are 1 1 1 0 0 0 1 0
1 0 0 1 and it reports each polarity's largest and smallest swing. Row ``swing_repeat_half_load``
runs it at tt with half the load, and ``cal_code_error_half_load_tt_ff_hot`` runs the trim bench
at tt and ff_hot with half the load (``signoff/marnow_conditions.toml``). Before the fix the first
gave 360.9 mV for zeros after zeros (swing, scratch configuration, tt, half the load).

Traced on a copy of the trim bench's sweep link at code 15 driving that pattern on every lane,
with the drawn cells extracted (scratch, tt, half the load): ones after ones 342.5 mV, after zeros
326.2 mV; zeros after ones 341.3 mV, after zeros 360.6 mV.

- Not the race. With PMOS that pulled both stages' outputs to the supply while the race was off,
  the spread stayed at 16 to 20 mV, and with the slope inputs tied to the middle tap during the
  equalize as well; with a trickle eight times larger it was 10 to 16 mV. The race tripped about
  35 ps earlier on a repeated one and 30 ps earlier on a repeated zero, so the repeated bit came
  on a line that was already ahead.
- The far end moved before the drive began. At the release of the far-end equalize, 0.75 ns
  after the rising edge and before CON rose, lane 0's far end stood at -50 mV after a zero and at
  +2 mV after a one. The calibration comparator's hold capacitors, after their share, hold (inp +
  refn)/2 and (inn + refp)/2: after a one at the ones' reference the two signal capacitors sit
  about 10 mV apart, after a zero about 320 mV apart. Their switches close at the rising edge,
  less than 0.3 ns before the far-end equalize ends, so that charge went back into lane 0. The
  comparator's own notes said that the shares left the signal capacitors within a few mV of
  each other; that holds only after a one.
- The levelling PMOS in the race's second stage did not cause it. It removed the race's own
  memory, which had the opposite sign and hid part of the comparator's: with the fix below and
  without that PMOS, repeated bits swung 9 to 15 mV less than the others.

Fix: four low-threshold PMOS, gated by the StrongARM's outputs, short hp to hn and hrp to hrn
once the latch has decided, so that the four capacitors go back to the line at one mean. On the
probe the spread fell to 339.7 to 341.4 mV for ones and 341.2 to 342.2 mV for zeros. The layout
took three tries (calcomp bench at tt, extracted):

1. Two devices on the signal side only, at the PMOS row's right end, with the new wires into hp
   and hn: 2.3 fF more on the signal capacitors than on the reference ones weighted the share, the
   ones' trip fell from 303.1 to 290.5 mV and the zeros sweep found no trip.
2. Four devices, two on each side: 311.4 and 302.3 mV. hp's drop ran 1.2 um from xb's riser and
   hp took 0.58 fF from xb against 0.14 fF from hn to xa, and the reference pair's drops stood
   side by side. Moving the gates alone onto tracks of their own at the top of the gate channel,
   away from inp, changed nothing (312.1 and 303.2 mV).
3. As 2 with those gate tracks, the drops 2 um clear of xb's riser and alternating between the
   sides: 306.0 and 300.2 mV at tt, 309.4 and 296.2 mV at
   ff_hot, 302.0 and 302.5 mV at ss_cold, against 303.1 and 303.6, 306.3 and 302.3, 299.2 and
   306.5 mV before. hp still takes about 0.3 fF more from xb than hn from xa (0.40
   against 0.14 fF), and the ones' trip sits about 3 mV higher and the zeros' 3 to 6 mV lower
   than before; this is not traced further. This is the design now.

With the fix, the swing with repeated bits at tt and half the load is 337.5 to 341.4 mV (swing,
scratch configuration, and the same in the sign-off run on 0c59c45), but the calibration still ends at code 15 against the sweep's best 13 at
tt and at ff_hot with half the load. That is a different cause: from code 9 up the sixteen codes
hardly move the swing at half the load, codes 11 to 15 lie within 2 to 4 mV of each other, and
code 13 reads 1 to 2 mV below codes 14 and 15, so the sweep's best falls on it while every search
decision reads high and the searches run to 15 (tt: 337.2 mV at code 13 against 339.1 mV at 15;
ff_hot: 390.5 against 390.6 mV). The line's first rise at half the load passes these thresholds
before the race can trip. Attempts, each on the trim bench at tt and ff_hot with half the load,
scratch, extracted cells with the change written into the netlists:

1. The hold reset above: best 13, calibrated 15 at both corners.
2. Race tails half as wide again (both stages, both races), for a faster race: the swing at code
   15 fell to 311 mV at tt and 349 mV at ff_hot, but codes 9 to 15 still lay within 5 mV and
   the calibration ended at 15 against 13 at both.
3. Slope resistors 4 um instead of 3, in the detector and the copies on lanes 1 to 3: 15 against
   13 at both, codes 9 to 15 within 5 mV.

The row stays open in ``signoff/pending``; the codes at stake move the swing by about 2 mV.

A calibration released soon after the clocks start
--------------------------------------------------

At ss_cold with nominal load a calibration released one cycle after the clocks start ended at
code 7, against code 5, the best of a sweep on settled detector taps (trim with the sweep's codes
16 cycles later, scratch configuration of 2026-12-26). The trim bench's own sweep runs beside the
calibration within the first 150 ns, where the sign-off run on 0c59c45 put the best at 6, so its
row passed.

Cause: the logic read each bit at the rising edge that ended the trial code's second cycle. Near
its trip the drawn comparator at ss_cold decides late in its window (4.8 ns after the falling edge
with about 1 mV between its held sides), so the second sample's decision reached the logic up to
1.2 ns after that edge, and the logic took the first sample's decision or, when that one had not
resolved in its window, the previous trial code's. The first trial, code 8, kept its bit on its
first sample, 320.7 mV, taken while the detector's taps were still settling (their difference fell
from 175 to 166.5 mV over the first 130 ns); its second sample, 308.8 mV, went against it too late.

Attempts, trim at ss_cold with the settled sweep, extracted cells, scratch:

1. The logic on the falling edge, reading a cycle after the second sample, with the first trial
   code set at the first falling edge after the release: the first trial moved a cycle earlier,
   its first two samples read 327.1 and 312.8 mV, and the comparator found both above its trip
   (the second at the end of its window), so the ones search kept code 8. Code 7 against 5.
2. The tap divider's resistors a quarter as long (written into the extracted netlist; at ss_cold
   with the rising-edge logic and with the logic of 1, at tt and ff_hot with the logic of 1): the
   taps' difference settled within about 50 ns instead of some 130 ns, to the same 167 mV at
   ss_cold, and the calibration ended at 8 against 7 at ss_cold (12 against 13 at tt, 15 against
   15 at ff_hot). But every code's settled swing rose, by 4 to 13 mV at ss_cold, 10 to 25 mV at tt
   and 17 to 40 mV at ff_hot (code 15 at ff_hot 341 against 323 mV), which is not traced. That
   would move every calibrated swing and the strong end towards or past the limit; it was not run
   there, and it was left out as more than the fault calls for.
3. As 1, but the first falling edge after the release only arms the logic and the second sets
   code 8, so that each trial code is driven in the same cycles as before: code 6 against 5 at
   ss_cold, 10 against 10 at tt and 15 against 15 at ff_hot; at ss_cold with half the load 15
   against 11, as before. Each read took a decision that had reached the logic at least 3 ns
   earlier (ss_cold), and ret moved next at least 1.9 ns after a read (ff_hot). This is the
   design now.

In the sign-off run on f0d6855 the row with the sweep on settled taps gives 6 against 5 at
ss_cold, 10 against 10 at tt and 15 against 15 at ff_hot; the calibrations after a power-up end
at 9 against 10 (tt) and 4 against 5 (ss_cold), as before, and every listed miss kept its figure:
power 739.8 uW, the swing at ff_hot with half the load 391.2 mV and at ss_cold with twice the load
211.3 mV (211.1 before), the swing under mismatch 275.3 to 378.2 mV, and the codes at half the
load 4 LSB at ss_cold and 2 at tt and ff_hot.
