Design review
=============

The plan was reviewed before any circuit was drawn, and a second set of cases was read against
it later. Each finding below is stated for Marnow as built. Figures marked tt come from the
sign-off run recorded in ``doc/runs/signoff.md``; every finding that is not closed stands in
``signoff/pending`` as well.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold a standard NMOS equalizer with its source at 0.81 V has almost no overdrive and
       leaves up to 195 mV on the pair at the next rising edge.
     - serious
     - Low-threshold NMOS equalizers at both ends, 4 um across the pair and 2 um to mid-supply.
     - swing bench ``residual_mv``, printed at every corner and load.
   * - R2
     - Calibrating on ones alone leaves zeros off by the difference of the detector's two race
       offsets.
     - serious
     - Two searches, ones and then zeros with the reference swapped (refswap) and the decision
       inverted, and the rounded mean code. The code legs sit on both inputs of each race so that
       the races see the same common mode at every code.
     - swing bench ``swing_one_mv`` and ``swing_zero_mv``; row ``swing_mismatch``.
   * - R3
     - A search that truncates leaves up to a whole step of error.
     - serious
     - The budget counts a whole step. The leg unit is 2.65 fF against a 490 fF coupling.
     - trim bench ``step_mv``. At tt the step near 300 mV is above the plan's 15 mV; see pending.
   * - R4
     - A delay-like detector cannot span 0.5x to 2x load with sixteen codes.
     - serious
     - The detector trips on a threshold set by charge, so the code sets a voltage, not a time.
       What remains load-dependent is the slew times the 0.4 ns from threshold to CON.
     - trim bench ``swing_code0_mv`` and ``swing_code15_mv`` at 0.5x and 2x load, ``make loads``,
       recorded in ``doc/runs/loads.md``.
   * - R5
     - The calibration comparator reads a common-mode difference between line and reference as
       swing.
     - serious
     - Driver pull-up and pull-down balanced at tt; source degeneration in the comparator's
       pairs; the StrongARMs precharge inside the equalize window (smpgen), so their input
       charge is not left on the line during the drive.
     - swing bench ``cm_mv`` at every corner.
   * - R6
     - A comparator without a latch is read on the edge that resets it.
     - serious
     - calcomp holds dec in an SR latch until the next decision; the logic reads it half a
       cycle after it is set.
     - ``make skew``: the trim bench at -0.5 and +0.5 ns of receive-clock skew, recorded in
       ``doc/runs/skew.md``.
   * - R7
     - A configuration of kind models alone would never run the prbs row on the extracted core.
     - serious
     - Each drawn cell will get its layout key in ``signoff/marnow.toml`` and a row in an analog
       configuration.
     - Waiting for the drawn core; listed in ``signoff/pending``.
   * - S1
     - With the receive clock 1 ns late, transmit equalizers that turn on 0.3 ns after the
       falling edge erase the line before the receivers sample, and far-end equalizers fight the
       drivers after CON rises.
     - serious
     - A skew limit of 0.5 ns either way is stated for the link. The equalize pulse starts about
       1.8 ns after the falling edge at tt, after both StrongARMs have decided under that skew.
       A late far-end equalizer overlaps the first 0.5 ns of the drive, which the calibration
       absorbs because it runs at the same skew.
     - Rows ``prbs_skew`` and ``swing_skew`` at -0.5 and +0.5 ns.
   * - S2
     - Swing and trim benches without lanes 1 to 3 lighten CON and the clock, so the bench
       calibrates to a code that the real link overshoots.
     - serious
     - Already handled: every bench except rx_offset holds the whole link, all four lanes with
       their drivers, equalizers, detector dummies and comparator dummies, and the full bus.
     - Every link-level bench.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - Id
     - Case
     - Fix
     - Covered by
   * - M1
     - Cold metal is fast, so the slowest wire is ss at 105 C with high resistance.
     - The bus resistors carry the kit's met2 temperature coefficient.
     - The crossing runs before the corners close; not run yet, listed in pending.
   * - M2
     - Code, select and data changing on one edge would move a drive mid-cycle.
     - Data, pattern and select pass a latch transparent while the clock is low; the code
       plates take the code only while the clock is low.
     - link bench, first word after done.
   * - M3
     - The 200 MHz cycle did not fit the plan's phases.
     - Equalizers sized for both ends.
     - Stretch row ``prbs_200mhz``.
   * - M4
     - The energy ratio was claimed from the line alone.
     - The energy bench counts every consumer of the power row.
     - Stretch row ``energy_ratio``.
   * - M5
     - Two wrong timing claims in the plan.
     - Residual and CON timing are measured.
     - swing bench ``residual_mv``.
