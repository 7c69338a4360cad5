Design review
=============

The plan was reviewed before any circuit was drawn, a second set of cases was read against it
after the first whole link (R8 to R20), and the revision of the detector, the comparator's front
end and the pulse generators (``doc/architecture.rst``) was read once more by one reviewer with
only the specification and the plans (A1 to A12). The comparator's decision window was read by
one more reviewer with only the specification and the changed plan (W1 to W7). Each finding below is stated for Marnow as
built. Figures come from the sign-off run recorded in ``doc/runs/signoff.md`` unless another run
is named; every finding that is not closed stands in ``signoff/pending`` as well.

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
     - calcomp holds dec in an SR latch until the next decision; the logic reads it at a
       falling edge, a cycle after its sample.
     - ``make skew``: the trim bench at -0.5 and +0.5 ns of receive-clock skew, recorded in
       ``doc/runs/skew.md``.
   * - R7
     - A configuration of kind models alone would never run the prbs row on the extracted core.
     - serious
     - The driver, detector, control generator, receiver and calibration comparator have their
       layout keys in ``signoff/marnow.toml``, so every row simulates their extracted netlists;
       each drawn cell also has a row of its own in ``signoff/marnow_core.toml``. The drawn
       comparator decided too slowly for the sample pulse at ss_cold until it got a decision
       window of its own (W1 to W7).
     - Every row of ``signoff/marnow.toml``.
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
     - ``make crossings``, recorded in ``doc/runs/crossings.md``.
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

Findings on the first whole link
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - The comparator decided near 365 mV against the 300 mV reference: the floating far end lost
       about 45 mV to the comparator's and receiver 0's input charge, the reference 5 mV.
     - serious
     - Sampling front end: four equal hold capacitors track signal and reference while the
       receive clock is high and are isolated before the StrongARM fires; each signal capacitor
       is then shared with the opposite reference capacitor, so the decision is balanced near
       mid-supply.
     - Rows ``comparator_trip`` and ``comparator_trip_zero`` (calcomp bench, every corner).
   * - R9
     - 0.4 ns from the detector's crossing to CON made the overshoot follow the load.
     - serious
     - New detector (two-stage races, slope inputs, CON straight from the races). The delay is
       0.47 ns at tt and 1.21 ns at ss_cold, so the rows are open.
     - Rows ``loop_delay_tt`` and ``loop_delay`` (detector bench); open in ``signoff/pending``.
   * - R10
     - 715 uW at tt.
     - serious
     - Power bench fed group by group; detector without charged plates, receivers shrunk,
       shared delays. Still above 400 uW, open.
     - Row ``power``, breakdown printed by the power bench.
   * - R11
     - The races were not the specified dual-race sense amplifier.
     - serious
     - NMOS races with a PMOS cross-coupled load and added gate capacitance in the second stage.
       Race offset sigma is above 5 mV, open.
     - Rows ``race_offset_one`` and ``race_offset_zero`` (detector bench, 30 samples).
   * - R12
     - Swing spread over mismatch, up to 77 mV between the polarities of one sample.
     - serious
     - The comparator trip fixed (R8) and the races tied to their taps within a few mV.
     - Row ``swing_mismatch``.
   * - R13, R18
     - A clean CI run took 266 CPU-minutes.
     - serious
     - Benches stop two cycles after the calibration (swing, xtalk), 20 data cycles for power,
       a ten-cycle energy record, one thread each. That gave 110 CPU-minutes on the schematics;
       with every drawn cell extracted in the rows the run on cd411a7 took 232, and with the
       KLU solver the run on 2500a29 took 134 and the run on 20d81b8 128, open.
     - Wall and CPU time of each recorded sign-off run (``doc/runs/signoff.md``);
       ``ci_cpu_time`` in ``signoff/pending``.
   * - R14
     - Charged plates alone took 82 uW.
     - serious
     - No kicked plates: the threshold is a tap difference, the legs change the inputs'
       attenuation, and only the race of lane 0's bit runs.
     - Detector group of the power bench.
   * - R15
     - The step did not follow the loop delay, and the MIM edge term distorted the legs.
     - serious
     - Couplings and legs are whole copies of one 2 x 2 um unit; the step is (vh - vl) Cu / Cc.
     - Trim bench ``step_mv`` at every corner.
   * - R16
     - Delay chains of minimum stages cost 23 to 31 uW a nanosecond.
     - serious
     - One poly-resistor delay into a Schmitt trigger at each macro (eqgen, smpgen).
     - Pulse groups of the power bench; equalize bench.
   * - R17
     - A search that runs off the code range breaks the two-polarity average.
     - serious
     - Comparator offset sigma 9.6 mV; the range does not bracket 300 mV with a spare code at
       every corner and load (ff_hot at 0.5x load ends at code 15 with 393 mV), open.
     - Row ``comparator_offset_sigma``; trim bench end codes; ``swing`` at ff_hot, 0.5x.
   * - R19
     - At ss_cold the equalize pulse started 3.6 ns after the falling edge and 100 mV of the last
       bit was left.
     - serious
     - Deep n-well equalizers with the p-well at mid-supply, shared delay of 1.1 to 1.6 ns.
     - Row ``residual`` at every corner and load; ``trip_margin_ns`` printed by the swing bench.
   * - R20
     - Far-end common mode up to 34 mV off mid-supply.
     - serious
     - The comparator's charge share cancels the common mode.
     - Row ``comparator_cm`` (trip move for 35 mV more common mode).

Findings on the revision
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - Sixteen codes of about 13 mV cannot cover the load spread plus the offsets at tt and ff_hot.
     - serious
     - Not fixed: the slope inputs cut the spread, but at ff_hot and 0.5x load the calibration ends at
       code 15 with 393 mV.
     - Row ``swing`` at ff_hot, 0.5x; open.
   * - A2
     - A 4 x 0.5 um race pair gives more than 5 mV of offset at the line.
     - serious
     - Larger pairs were tried (three attempts in ``doc/failures.rst``); each slowed the race.
     - Rows ``race_offset_one`` and ``race_offset_zero``; open.
   * - A3
     - Power cannot reach 400 uW with the unchanged groups.
     - serious
     - Receivers shrunk, detector currents halved; open.
     - Row ``power``.
   * - A4
     - The ties carry real charge and could not pass the high tap at ss_cold.
     - serious
     - Transmission-gate ties, 6 um since D1, with a low-threshold PMOS; the inputs now settle within 2 mV
       of their taps at ss_cold.
     - Row ``swing`` (ones and zeros within 6 mV at ss_cold).
   * - A5
     - No order between the comparator's switches opening and the StrongARMs firing.
     - serious
     - The switch gates come from the receive clock inside the comparator and open before its
       tail turns on (34 ps at ff_hot).
     - calcomp bench ``switch_lead_ps``.
   * - A6
     - Raising conb cuts only the rising rail.
     - minor
     - Not changed; CON follows conb by one inverter of 3 and 6 um.
     - Detector bench ``loop_delay_ns`` (CON falling).
   * - A7
     - 0.5 ns of skew against a fixed equalize delay, and 200 MHz.
     - minor
     - Skew rows at tt; the 200 MHz stretch row is printed.
     - Rows ``prbs_skew``, ``swing_skew``, ``prbs_200mhz``.
   * - A8
     - The copies on lanes 1 to 3 must follow lane 0's load.
     - minor
     - The copies carry the same inputs and legs, driven by the detector's latched legs.
     - Row ``crosstalk``; ``prbs``.
   * - A9
     - A data-path latch cannot choose the race during calibration.
     - minor
     - The bit is taken after the mux, from driver 0's latch.
     - Row ``cal_cycles``, ``swing``.
   * - A10
     - The tap network starts slower than the first trials.
     - minor
     - The ties are closed at power-up (eq is high while the clock is low) and the operating
       point sets the taps.
     - Row ``startup`` (latches in either state).
   * - A11
     - The slope network's time constant did not agree with its parts.
     - minor
     - About 0.3 ns with the slope pairs' gates; stated in ``doc/architecture.rst``.
     - Detector bench.
   * - A12
     - The CPU budget was twice the target.
     - minor
     - Shorter benches, as R13.
     - Recorded sign-off run.

Findings on the comparator's decision window
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The rising receive clock clears the window and precharges the comparator on the edge at
       which the logic reads the decision, and 0.5 ns earlier with the receive clock leading.
     - serious
     - Already handled: the comparator's NOR latch holds dec through the precharge until the
       next decision (R6), which the plan did not say. The plan now does.
     - Row ``swing_skew`` (trim at -0.5 and +0.5 ns of receive-clock skew).
   * - W2
     - At 200 MHz the low half is 2.5 ns, close to the 2.2 ns decision at ss_cold.
     - minor
     - Not changed. The window still lasts longer than the sample pulse that it replaces.
     - Stretch row ``prbs_200mhz``.
   * - W3
     - The window latch has no defined state at power-up.
     - minor
     - The first rising clock clears it, before the first decision is read. The start-up bench
       sets it both ways.
     - Row ``startup`` (latches in either state).
   * - W4
     - The far-end equalize starts while a decision near the trip is still open.
     - minor
     - Not changed. The switches are open from the falling edge, so the step reaches the hold
       capacitors only through the switches' own capacitance.
     - Rows ``comparator_trip`` and ``comparator_trip_zero`` (the bench runs the far-end
       equalizers).
   * - W5
     - The precharge kick now reaches lane 0's far end through the tracking switches, after the
       drive starts when the receive clock lags.
     - minor
     - Not changed.
     - Rows ``swing`` and ``swing_skew``.
   * - W6
     - Slow decisions near the trip keep the comparator's stages active longer.
     - minor
     - Not changed. The StrongARM draws no current once it has decided.
     - Comparator group of the power bench.
   * - W7
     - The plan's pulse times did not agree with each other.
     - minor
     - The plan gives the equalize bench's times at tt and the sample pulse's length at ss_cold.
     - Equalize bench.

Findings on the running design
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At ss, 1.62 V and 105 C the near end reached code 0's trip only at the falling edge.
     - serious
     - Series poly resistors in the driver; ties twice as wide.
     - Row ``cal_code_error_ss_hot`` (``signoff/marnow_conditions.toml``).
   * - D2
     - The interface let data move right after the rising edge and named no wait before reset.
     - minor
     - Interface table corrected.
     - Start-up bench with the supply ramped from zero (``doc/runs/startup_ramp.md``).
   * - D3
     - With the clocks running through a long reset the calibration missed the sweep by 2 codes
       at tt and 5 at ss_cold.
     - serious
     - Race's second stage levelled while off; three cycles a bit; code 0 in reset.
     - Row ``cal_code_error_power_up`` (``signoff/marnow_conditions.toml``).
   * - D4
     - At half the load a bit after the same bit swung 16 to 19 mV more at tt: the comparator's
       hold capacitors gave a held zero back to the line.
     - minor
     - PMOS short the hold capacitors once the latch has decided.
     - Rows ``swing_repeat_half_load``, ``cal_code_error_half_load_tt_ff_hot``.
   * - D5
     - At ss_cold, released soon after the clocks start, the logic read late or stale decisions
       and calibrated 2 codes from the settled sweep's best.
     - minor
     - The logic reads at the falling edge, a cycle after the second sample.
     - Row ``cal_code_error_settled_sweep``.
