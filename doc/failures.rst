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
