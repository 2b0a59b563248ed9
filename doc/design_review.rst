.. ==============================================================================
.. design_review.rst
.. Design review table of the amplifier and front end
.. ==============================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed before any design work, and the faults found are kept
here with the fix that the design carries and the test that covers each. The
findings are listed in the following table, most serious first. A test that
belongs to a later step of the work is marked "later" and stands in
signoff/pending until it exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Input pair in series with the output branch: at ss_hot with outputs
       at 0.9/0.3 V the input device has 0.14 V across it and the gain falls
       to 22 to 27 dB against 54 dB.
     - serious
     - The input pair is folded into node X, so the output branch holds only
       the upper devices of the two self-cascodes (design/amplifier.toml,
       haavo/circuit.py).
     - Trim bench, gain_swing_db at ss_hot on the first cut
       (doc/reports/first_cut.rst). The sizing step's gain at seven levels
       at every corner is later.
   * - 2
     - The latch code drifts 15 to 20 codes from -40 to 125 C while one code
       is held, so a code trimmed at 27 C latches when hot.
     - serious
     - Trim once at 27 C and 1.2 V and hold the code at the corner's own
       supply and temperature (benches/trim.py). The DAC's tracking bias
       from a replica of the lower load device is later; the first cut
       refers the DAC to a plain mirror of ibias.
     - Latch code at -40, 27 and 125 C at tt on the first cut
       (doc/reports/first_cut.rst); trim bench at ss_hot and ff_cold. The
       latch bench and the front end's sweep row are later.
   * - 3
     - Resistive dividers on the PTAT branches add a CTAT current of
       VBE/Rd to the output.
     - serious
     - The front end senses nodes set by the design (the emitters) and draws
       no current from the branches.
     - Later: PTAT voltage against VT ln 8 times the resistor ratio at 27 C
       within 1 %, and the sweep at ss_wcs and tt.
   * - 4
     - PMOS common-mode sensing loses its transconductance at 0.9/0.3 V at
       ss_hot, so the output common mode is unregulated where gain over
       swing is measured.
     - serious
     - The trim bench prints the settled common mode at each of the seven
       levels and fails the run's gain figures where it misses vocm by more
       than 20 mV. A sensing that stays linear from 0.3 to 0.9 V at 1.14 V
       is the sizing step's work.
     - Trim bench figures cm_mv_L1 to cm_mv_L7 and cm_error_mv; the first
       cut's error is in doc/reports/first_cut.rst.
   * - 5
     - One guard code does not cover the accepted prediction error, so a
       prediction two codes high trims onto the latch code.
     - serious
     - Guard of at least 2 codes. The trim bench sets the trimmed code two
       codes below the best code. The choice of the guard from the 60-sample
       study is later.
     - Trim bench at three corners and 20 samples. The latch bench and the
       60-sample study are later.
   * - 6
     - The cross-coupled pair presents minus gm of one device on each side,
       not minus gm/2.
     - moderate
     - The model uses minus gm of one device from each X node
       (haavo/model.py).
     - tests/test_model.py: the model against a deck of the pair alone in
       antiphase, within 2 % (1e-4 at tt), and more than 30 % from -gm/2.
   * - 7
     - A recovery bench open-loop or at unity gain cannot show a latch.
     - moderate
     - Loop of gain 10, both outputs held at the rails for 10 us, then
       released.
     - Later: recovery bench at tt against the closed-loop time constant.
   * - 8
     - Table width scaling: one wide finger and many narrow fingers differ by
       10 % or more in current.
     - moderate
     - Tables at each finger width and length of the design file, one finger
       each, scaled only by whole fingers (haavo/tables.py).
     - tests/test_tables.py: triode gds and gm at off-grid biases and two
       finger counts within 0.5 % at tt, ss_hot and ff_cold (at most
       0.026 %, doc/reports/model.rst).
   * - 9
     - Shrinking the lower device latches the mid level, yet the unsigned
       gain over swing rises, so the fault is caught by the wrong row.
     - moderate
     - Every gain figure is signed: a level with zero or negative output
       resistance makes every gain figure of the run negative.
     - tests/test_trim.py (signing); the fault entry is added once
       gain_swing passes.
   * - 10
     - The CI time budget was too small for a bisecting bench on extracted
       netlists.
     - moderate
     - Three short benches, and one trim-bench run timed on the extracted
       netlist.
     - The timed run in doc/reports/first_cut.rst, and CI's own log.
   * - 11
     - With the upper device ten times the W/L of the lower, VX rises to
       0.15 to 0.26 V and the lower device saturates.
     - moderate
     - The lower device is the larger one in W/L, as in the paper on negative
       resistance with self-cascode transistors (Section 4).
     - Later: VX and the triode margin in the sizing report at ss_hot and
       ff_cold.
   * - 12
     - Offset, 3 sigma, of 6.6 mV over 20 samples against the 3 mV stretch
       row, dominated by the lower load device.
     - minor
     - None yet; the row is a stretch row.
     - Later: offset figure of the trim bench with 20 samples.
   * - 13
     - Loop-gain and open-loop benches at different input common modes
       disagree, since the input pair's gds moves 0.7 nS per mV at ss_hot.
     - minor
     - Both benches share the input common mode of 0.35 V within 1 mV.
     - Later: gain_method_gap_db of the trim bench.

2. Cases of the second review
-----------------------------

Two further cases were found by reading the plan and the specification. They
are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 14
     - A run that ends latched, or a loop that never starts, settles at once
       to its own final value and passes the recovery and start-up rows.
     - serious
     - The recovery bench settles to the output before the overload, checked
       against the ideal closed-loop value, and the start-up bench to the
       started loop's PTAT voltage, checked against VT ln 8 times the
       resistor ratio at each temperature. A run ending elsewhere fails.
     - Not built yet: recovery and start-up benches, listed in
       signoff/pending.
   * - 15
     - The front end's latch row read with the loop closed sees the feedback
       conductance and stays positive while the amplifier's own output
       conductance is negative.
     - serious
     - At each temperature the amplifier's inputs are held at their solved
       DC values and a differential current is injected at its outputs,
       with the sign kept, as in the amplifier's own bench.
     - Not built yet: the front end's sweep bench, listed in signoff/pending.

3. Review of the complementary common-mode sensing
--------------------------------------------------

The PMOS differential-difference sensing of finding 4 was replaced in the first
cut by complementary common-source sensing: NMOS and PMOS devices with their
gates at the outputs, compared with reference devices at vocm through two
mirrors, and a standing source into the load's gate node cmfb. The change was
reviewed by short simulations on the schematic with a DC servo on the inputs.
The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 16
     - The common-mode loop has 0 to 12 degrees of phase margin against
       45 degrees, because the diode at cmfb (about 1.2 uA) drives the gates
       of all four load devices. At ff_cold it oscillates at 11 MHz after a
       supply ramp.
     - serious
     - Open. Raising the cmfb pole (a diode and standing source four times
       larger) and capacitors from the outputs to cmfb together gave 57 to
       82 degrees in a trial, but grew the common-mode error at ss_hot to
       44 mV. Sizing the loop is the sizing step's work.
     - Later: cm_phase_margin_deg of the trim bench at three corners, and a
       supply-ramp transient at ff_cold. The row stands in signoff/pending.
   * - 17
     - At ff_cold the common-mode error reaches 26 mV at the 0.3/0.9 V level,
       and 7 of 10 mismatch samples exceed 20 mV, because the NMOS and PMOS
       sensing currents curve differently with output level.
     - serious
     - Open. The trim bench fails the gain figures of such a run. Matching
       the two sensing curvatures at ss_hot and ff_cold is the sizing step's
       work.
     - Trim bench figure cm_error_mv, with the 20 mV rule tested in
       tests/test_measure.py.
   * - 18
     - The bench took the supply current at mid-output only, while the
       loop's current rises at the ends of the swing (total up to 64 uA at
       ff_cold).
     - moderate
     - supply_ua is the highest supply current over the seven levels.
     - tests/test_measure.py, unequal values in both orders.
   * - 19
     - At ss_hot the NMOS sensing device whose gate is at 0.9 V is 88 mV
       short of saturation.
     - minor
     - None in the first cut; the loop gain only falls from 45 to 38 dB.
       The sizing report will print the margin of each sensing device.
     - Later: sizing report at ss_hot and ff_cold.

The loop's sign, its start-up from outputs at either rail, its dependence on
vocm from 0.45 to 0.75 V and the absence of DC current from the outputs held in
the same review.

4. Cases of the stage model
---------------------------

The tables and the stage model were compared with the schematic at tt, ss_hot
and ff_cold (doc/reports/model.rst). The cases found while building them are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 20
     - The per-side model with each side's own cross-device gm gives a
       negative output resistance at the 0.4/0.8 V level at tt, code 29
       (-37.6 Mohm against +23.7 Mohm simulated), because the two devices
       carry unequal currents there and their common source moves.
     - moderate
     - The model's figures come from a solve of the whole stage from the
       tables. The per-side form takes twice the series gm of the two
       devices, which is exact only while the X nodes swing in antiphase, so
       it is printed at mid-output only.
     - tests/test_stage.py: output resistance and gain at the 0.3 V and
       mid levels against the trim bench at tt; tests/test_model.py: series
       gm in both orders.
   * - 21
     - A side whose D is so negative that D + gm2 + gds2 < 0 gives a positive
       Gload and Gout, so the stage is not flagged as latched while X alone
       is unstable.
     - minor
     - Stage.latched also flags D + gm2 + gds2 <= 0. With the first-cut
       sizes this needs D below about -163 uS, far outside the trim range.
     - tests/test_model.py, with gm_cross of 300 uS.
   * - 22
     - Two-terminal capacitors from cgs, cgd, cdb and cgg put the phase
       margin at tt 7 degrees above the schematic's.
     - minor
     - The tables store the charge matrix of the drain, gate and source
       rows, and the model places it whole. The margin is then 2 degrees
       high; junction capacitances are not in the tables.
     - tests/test_stage.py: unity-gain frequency within 10 % and phase margin
       within 4 degrees of the trim bench at tt.
   * - 23
     - At 1.26 V the cross pair's VBS reaches 0.6 V, the edge of a table
       swept to VSB 0.6 V.
     - minor
     - The tables are swept to VSB 0.8 V. A bias outside the tables fails
       the model with the device's name.
     - tests/test_stage.py: a supply of 1.5 V fails with "outside the table".

5. Review of the stage model
----------------------------

The model replaces the per-side form of the plan with a solve of the whole
stage, so it was reviewed by a reviewer with no part in it. The review ran 162
solves over the three processes, -40 to 125 C, 1.14 to 1.26 V, codes 0 and 63
and three output levels, with 40 starts each at seven of them, and compared
five of them with the trim bench. Every solve converged, no second solution
was found, and the output resistance agreed within 0.1 to 4 %. The findings are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 24
     - The common-mode loop has a pair of poles in the right half-plane at
       -40 C at mid-output, the resting state: at ff, 1.26 V, code 40 the
       model puts it at +177 kHz and 11.7 MHz, and the schematic rings up at
       11.3 MHz from a 20 nA kick, from 0.46 to 5.2 mV in 6 us, while its
       differential output resistance is +36 Mohm. Neither the latch rule
       nor the trim bench sees it.
     - serious
     - Fixed in the model by the sizing step: the cmfb diode has five units a
       side at twice the standing current, so its pole lies above the loop's
       crossing, and the model finds no complex pair in the right half-plane at
       any level of tt, ss_hot or ff_cold (doc/reports/sizing.rst). The row
       common_mode_phase_margin stays in signoff/pending until a bench
       measures the margin. The model reports every pole in the right
       half-plane (unstable_levels, rising_pair_mhz of ``haavo model``).
     - tests/test_stage.py: no pair at ff, -40 C, 1.26 V, code 0, and the
       first cut's cmfb diode in the sized stage rings at 8.5 MHz there.
   * - 25
     - ``haavo model`` printed nothing where code 0 already latches at the
       corner (ss, -40 C, 1.14 V), because the latch current had no bracket.
     - moderate
     - The latch current is printed as a note where it falls outside the
       DAC's range, and the figures at the code still follow.
     - tests/test_stage.py, at ss, -40 C, 1.14 V, code 10.
   * - 26
     - The off DAC bits were left out, with their switches' leakage: 9 nA a
       bit into ccs at ff, 125 C, 1.26 V, so 0.44 LSB at code 0.
     - minor
     - The off bits stay in the solve; the output resistance at ff, 125 C,
       code 0 then agrees with the bench within 0.1 % (was 0.6 %).
     - Review run at ff, 125 C, 1.26 V, code 0.
   * - 27
     - The model printed a crossing and gains of its own sign at ff_cold,
       code 52, where the bench fails them because the mid level latches.
     - minor
     - The model's levels pass through the bench's own figure code
       (haavo/measure.py).
     - tests/test_stage.py: a latched run at ff_cold gives negative figures.
   * - 28
     - The cross pair's VBS reaches 0.75 V at ff, 125 C, 1.26 V, code 0,
       within 51 mV of the tables' edge.
     - minor
     - The tables are swept to VSB 1.0 V.
     - tests/test_tables.py: the built tables hold the grid.
   * - 29
     - An off device between -50 mV and 0 V of VGS is taken at 0 V, which
       would overstate its current where that is not negligible.
     - minor
     - The final pass fails where such a device carries more than 1 nA at
       0 V. It never acts in the first cut (lowest VGS 0.14 V).
     - tests/test_stage.py: a wide short device at -30 mV fails.

A mismatch sample cannot be taken by the model yet: parallel devices are merged,
so each instance cannot carry its own shift, and the sample's operating point
is not read. That is the prediction step's work (project:trim:prediction in
signoff/pending).

6. Cases of the sizing
----------------------

The sizing step (doc/reports/sizing.rst) found the cases listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 30
     - Past a net conductance at X of -(gm2 + gds2) the load's conductance
       turns positive again, so the output resistance reads positive while X
       has a real pole in the right half-plane. A first sized DAC reached 2.4
       times the latch current at code 63, and the trim search at ss, 27 C
       reported that code 63 does not latch.
     - serious
     - The DAC's range ends at 1.45 to 1.50 times the latch current of
       each process (model), and the model study brackets the schematic's latch current
       within the DAC's range. The latch rule itself is the specification's,
       so it is not changed.
     - tests/test_stage.py: 11.5 uA at ss, 27 C reads positive with a real
       rising pole; the sized latch codes of ``haavo size``.
   * - 31
     - With the code held from 27 C the latch code moves -7 to -11 codes at
       -40 C and +2 to +9 codes at 125 C against a guard of 2, so ff_cold
       latches from 0.4 to 0.8 V and ss_hot gives 48.3 dB over the swing.
     - serious
     - Open. The beta multiplier follows VT times the replica's large-signal
       conductance, which falls with mobility, while the need follows VT
       times the lower device's small-signal conductance at its own VX
       (doc/reports/sizing.rst, Section 4).
     - ``haavo size`` (drift figures), the trim bench at ff_cold and ss_hot.
   * - 32
     - The phase margin at tt fell from 62 to 50.2 degrees on the schematic,
       because the 2 uA top source halves gm of the load's upper device and so
       the pole at X.
     - moderate
     - Open, in signoff/pending (phase_margin).
     - The trim bench at tt.
   * - 33
     - The replica's gate at cmfb couples the DAC to its own current: a
       higher code needs more load current, cmfb rises and the multiplier's
       current with it. One LSB is 67 nA at code 0 and 98 nA at code 62 at
       tt, so the DAC is monotonic but not linear.
     - minor
     - None needed for the trim search. The stage model solves the whole
       netlist, so a prediction from it carries the same curve.
     - tests/test_stage.py: the cross current at code 0 equals the base units
       times the multiplier's unit current there.
   * - 34
     - A first start-up device, a long NMOS from ibias, pulled a fixed 64 nA
       from vbt, a flat fifth of the multiplier's current, and widened the
       drift at tt to -12 and +11 codes.
     - minor
     - A start-up node held low by a copy of the multiplier's unit side. Its
       pull-down leaks 0.7 nA at ss, 125 C and 9 nA at ff, 125 C, 1.26 V
       (2.5 % of the multiplier's current, at no corner of the
       specification).
     - tests/test_stage.py: the start-up device carries under 1 nA at the
       three corners.

7. Review of the sizing
-----------------------

The sized design, with its first start-up device (case 34), was reviewed by a
reviewer with no part in it, with short ngspice runs on the schematic: supply
ramps at tt, ss_hot and ff_cold, the DAC's 64 codes at each corner, a break of
the loop through the replica's gate, and the latch code over temperature with
and without the start-up device. It found no state without current in the
ramps, no ringing of the common-mode loop at ff_cold (outp + outn settled from
0.6022 to 0.6029 V), and a monotonic DAC at every corner (DNL -0.18 to +0.22
LSB). Its findings are listed in the following table, with case 39, which the
clean-clone sign-off run found afterwards. The later start-up node of case 34
was not reviewed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 35
     - The first start-up device sat inside the multiplier's loop and set 18
       to 26 % of the DAC diode's current, so the latch codes were 32, 24 and
       38 with it and 58, 55 and 60 without it.
     - serious
     - Fixed: the start-up node of case 34 rests once the multiplier runs,
       and the base was re-centred on the multiplier's own current (latch
       codes 31, 28 and 33).
     - tests/test_stage.py: the start-up device carries under 1 nA at the
       three corners; ``haavo size``.
   * - 36
     - The multiplier and cmfb form a positive loop (case 33), with a gain of
       +0.16 to +0.27 at 1 Hz when broken at the replica's gate. It is stable,
       but the ratio of the current at code 63 to the latch current, read at
       27 C and 1.2 V, was 1.74 at ss against the 1.6 that the design file
       then stated.
     - moderate
     - The design file's reason now states 1.45 to 1.50 for the re-centred
       DAC, from the model (code 63 at 9.1 uA against a latch current of
       6.2 uA at tt). The common-mode loop gain with this inner loop in place is
       not measured yet (common_mode_phase_margin stands in signoff/pending).
     - Review run (loop broken at the replica's gate); tests/test_stage.py:
       the cross current at code 0.
   * - 37
     - At ss, -40 C, 1.14 V, code 21 the schematic's operating point fails to
       converge at the 0.4 and 0.6 V differential levels (gmin and source
       stepping, then the transient operating point), and the trim bench fails
       at code 0, 1.2 V. This corner is outside the amplifier's three, but the
       front end sweeps every corner from -40 to 125 C.
     - moderate
     - Open, and the cause is not found. The crossing runs (project:crossings)
       and the front end's sweep will meet it.
     - Review run at ss, -40 C, 1.14 V, code 21.
   * - 38
     - After a supply ramp of 10 us to 1.26 V at ff_cold the cross pair's
       current is 7.46 uA at the end of the ramp and settles at 7.77 uA about
       5 us later.
     - minor
     - None needed: no row is measured within 5 us of power-up. The recovery
       bench will start after it.
     - Review run (ramp at ff_cold, codes 29 and 35).
   * - 39
     - The sign-off run of the sized design on a clean clone (f4250b3) timed
       out on the mismatch sample 1 at tt: at code 33, near its latch code,
       the default source stepping failed on the extracted netlist and the
       transient operating point ran for 17 minutes before it failed too. The
       same sample passed in an earlier run whose extracted node names
       differed.
     - serious
     - The bench's first solver takes 100 source steps, which solved the same
       deck in 57 s. Near full cancellation the output resistance moves by
       about 0.3 % with the solver's path at reltol 1e-5, so two comparisons
       of the model with the schematic are listed misses (tests/test_stage.py).
     - The clean-clone sign-off run at d9258c8, in which all 20 samples
       gave their figures.

8. Cases of the trim prediction
-------------------------------

The trim prediction (doc/reports/prediction.rst) was built with the cases in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 40
     - The PSP model prints ide and ise at whichever terminal works as the
       drain, in the sense of an NMOS. Read as terminal currents, the fingers
       of the extracted netlist whose drain and source the extractor swapped
       cancelled the others, and the nominal extracted operating point read as
       threshold shifts of up to 91 mV (DAC base units, cmfb diode).
     - serious
     - Fixed: only the size of the current is read, and the terminal voltages
       give its direction. The nominal shifts are then below 0.02 mV on the
       extracted netlist.
     - tests/test_predict.py: fingers of an extracted form summed and turned;
       a sample without mismatch reads as shifts below 0.1 mV.
   * - 41
     - The rows trim_prediction and trim_prediction_mismatch bound the signed
       code error from above only, so a prediction any number of codes too low
       meets them, and code_error_lsb is listed in as_printed so that signoff
       takes its sign as printed.
     - minor
     - Fixed in the bench, since the rows are the specification's. The trim
       bench prints code_error_lsb as the size of the error and the signed
       error as code_error_signed_lsb, which takes its place in as_printed, so
       the rows hold the error within one LSB either way.
     - tests/test_trim.py: errors of -2 to +2 printed by size and by sign,
       and errors of -2 and +2 past the max of both rows, read from
       signoff/amplifier.limits.toml, while -1 and +1 meet it. No sign-off
       was run for this fix.
   * - 42
     - Every error seen is -1 or 0. One threshold shift a device, read at code
       63, folds the mobility mismatch into the threshold, and on the
       extracted netlist the nominal ss corner latches one code above the
       schematic's.
     - minor
     - None: all 180 schematic samples and every extracted run so far are
       within one LSB.
     - benches/prediction_study.py on 60 samples at each process.
   * - 43
     - The search around the prediction looks no further than four codes
       either side, where the plan's Section 6.2 widens once. A miss then spoils the gain
       figures and prints no code error, so it shows as a failed row, never as
       a pass.
     - minor
     - Kept: a miss past four codes is a failure of the prediction that must
       be seen. The bench prints the miss as a note.
     - tests/test_trim.py: edges at four codes found, at five reported.

9. Review of the trim prediction
--------------------------------

The prediction was reviewed by a reviewer with no part in it, with short runs
on the schematic and the extracted netlist of a sign-off run. It compared the
inferred shifts with the model's drawn ones at tt, seed 3 (cross_p -1.199 mV
against -1.197 mV, load_lower_p +1.204 mV against +1.252 mV), checked that the
operating-point deck draws the same mismatch as the search decks (the input
offset agreed within 48 nV), mapped all 343 extracted instances, and planted a
cross pair of twice the width in the netlist alone, which the search found 19
codes lower while the prediction stayed, so the prediction hides no such
fault from the latch row. Its findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 44
     - The fault's expected text matched only a prediction that fails, so a
       model fault that gave a wrong but plausible code would have read as
       not caught.
     - moderate
     - Fixed: both messages of the prediction test begin with "prediction at
       tt:", which the [[fault]] entry expects.
     - Review run of the fault on a copy; the faults check of the sign-off.
   * - 45
     - The hand calculation reads the same table values as the model, so it
       cannot see a cross pair drawn twice as wide, and the Equation 3 test
       gives back rout() whatever the load's Rout is.
     - minor
     - The docstring says what the hand calculation covers. The load's Rout
       is compared with the per-side model at mid-output, where they agree
       within 2e-6, and the ngspice search of the corner test catches a
       wrong size.
     - tests/test_predict.py: load resistance against the per-side model.
   * - 46
     - A missing table raised in the .nodeset step before any check, and the
       bench caught neither TableError nor StageError, so it ended in a
       traceback (non-zero, never a pass).
     - minor
     - Fixed: the sample's tables are checked first, the .nodeset step falls
       back to the plain solvers, and the bench reports both errors.
     - tests/test_predict.py: missing table.
   * - 47
     - The bench deck's header said that its runs differ only in .option,
       .temp and .param values, and the operating-point deck adds .nodeset.
     - minor
     - Fixed in benches/trim.sp. The draws are the same, because .nodeset
       adds no device.
     - Review run: input offset of both decks within 48 nV.

10. Cases of the latch, loop-gain, common-mode and recovery benches
-------------------------------------------------------------------

The benches of doc/reports/benches.rst were built with the cases in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 48
     - The common-mode loop has 28.5 to 43.2 degrees of phase margin at
       mid-output after extraction, against at least 45, with its second pole
       at cmfb near the crossing.
     - serious
     - Open: the loop is not compensated yet (common_mode_phase_margin stands
       in signoff/pending with these figures).
     - benches/trim.py, common-mode probe, at the three corners.
   * - 49
     - With the open-loop bench's servo, the output difference runs free above
       1 nHz, and at the 0.3/0.9 V level it feeds back through cmfb, so a
       probe at cmfb read a loop gain of -1.9 at 1 Hz at tt.
     - moderate
     - Fixed: the probe holds the difference by a loop of gain one in AC as
       well, and checks that the level is held within 5 mV.
     - tests/test_cmloop.py: level held; schematic runs at the three corners.
   * - 50
     - A probe that failed stopped the whole trim bench, so at ss_hot a level
       held 1.1 mV short of the 1 mV then required wiped out every figure of
       the corner, the met supply row among them.
     - serious
     - Fixed: a failed loop-gain or common-mode probe is a note, and only its
       own row is left without a figure. The tolerance is 5 mV, twice the
       2.4 mV that the loop of gain one leaves at 48 dB.
     - The spec run of doc/reports/benches.rst, Section 2.
   * - 51
     - The recovery row needs the loop of gain 10 to hold within 1 % of the
       ideal output, which asks for more than 60 dB at mid-output, so ss_hot
       (56.5 dB) and ff_cold (latched) print no settling time.
     - moderate
     - None in the bench: the check is the row's own, and it fails with the
       gain rows, which stand in signoff/pending.
     - benches/recovery.py at the three corners.
   * - 52
     - KLayout crashed now and then (exit 11, in a worker thread) in the kit's
       extra-rule deck on the primitives' test layout with a thread a core.
       In the kit's parallel mode the lost report was merged away, and LU.a
       went missing on a clean-clone CI run; in one process a later run
       stopped without a full report.
     - moderate
     - Fixed in the test: one process and one thread, and a log that shows a
       traceback fails. One thread took 38 s on one core.
     - tests/test_primitives.py, in every CI run.

11. Compensation of the common-mode loop
----------------------------------------

The common-mode loop is compensated by a MIM capacitor from each output to
cmfb (doc/reports/sizing.rst, Section 1). The change was reviewed by a
reviewer with no part in it, with runs on the schematic and on the extracted
netlist of a sign-off run at tt (code 28), ss_hot (code 25) and ff_cold
(code 30). The review broke the loop a second time at the gates of the four
sense devices, stepped a common-mode current of 1 uA a side into the outputs,
and extracted the layout with and without the MIMs. The capacitor corners of
the benches, the prediction's passing over the MIMs, the doubling search of
the model and the recovery bench's start from the model's nodes came later
and were not part of that review. Its findings and the cases of the change
are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 53
     - The stage model put each Miller capacitor from its output to ground.
       That is exact for the differential response, but the model's
       common-mode poles then lost the Miller action (a damping of 0.47
       against 0.88 at tt), and those poles reach poles_mhz of the design
       file.
     - moderate
     - Fixed: each capacitor is stamped between its output and cmfb in the
       model's capacitance matrix. The per-side form keeps it to AC ground,
       where the differential signal leaves cmfb still.
     - tests/test_stage.py: the stamp between the output and cmfb.
   * - 54
     - The capacitor is a second path from cmfb to the outputs, so the
       margin depends on where the loop is broken: a break at the sense
       gates read 69.0, 74.1 and 63.7 degrees against 78.0, 88.0 and 68.7 at
       the load gates (schematic, tt, ss_hot, ff_cold). The inner loop
       through the capacitor and the sense devices is positive feedback.
     - minor
     - None: both breaks are above 45 degrees. The inner loop's gain is at
       most 0.18, so it is stable on its own, and a common-mode current step
       overshoots 0.2 to 0.3 % (25 % without the capacitor), which fits a
       damping near 0.9.
     - Review runs on the schematic at the three corners.
   * - 55
     - The capacitors load the outputs: the unity-gain frequency falls to
       5.69 MHz at ss_hot after extraction (5.50 MHz with cap_wcs) against
       at least 5, the slew rate to about 0.87 V/us, and the recovery at tt
       to 1.19 us.
     - minor
     - None: every figure is inside its limit, and the differential phase
       margin rises to 61.2 and 65.3 degrees at tt and ss_hot.
     - Sign-off run of the specification; crossings of
       doc/reports/benches.rst, Section 6.
   * - 56
     - The MIMs spread by 10 % (cap_bcs, cap_wcs), and the sign-off corners
       load typical capacitors only.
     - minor
     - The crossings run cap_bcs at ff_cold and cap_wcs at ss_hot outside CI.
     - doc/reports/benches.rst, Section 6.
   * - 57
     - The Metal5 sheet on cmfb runs over the Metal4 trunks of other nets.
     - minor
     - None: cmfb gains 74 fF of parasitics against 1.33 pF of Miller
       capacitance, each output about 10 fF, and xp and xn under 2 fF.
       cmfb-to-output coupling is 14.6 and 8.1 fF, as unequal as before the
       MIMs, from the trunk routing.
     - Review extraction with and without the MIMs.
   * - 58
     - A MIM larger than 5625 um2 (MIM.g) or smaller than 1.3 um2 (MIM.f)
       would be drawn without complaint.
     - minor
     - Fixed: the design file reader and the MIM primitive refuse both.
     - tests/test_design.py and tests/test_primitives.py.
   * - 59
     - The prediction read every instance of the extracted netlist as a
       transistor, so the MIMs stopped every sample of the trim and latch
       benches ("instance X73 is not a low-voltage transistor").
     - serious
     - Fixed: a kit capacitor of two nodes is passed over, and any other
       instance still fails.
     - tests/test_predict.py: MIM passed over, others refused.
   * - 60
     - KLU stopped the recovery transient within femtoseconds on the
       extracted netlist (timestep too small at ibias), and failed the
       source stepping of some decks with a singular matrix.
     - moderate
     - The transients run on the sparse solver. Every other deck tries KLU
       first, with the sparse solver behind it, which costs a second run only
       where KLU fails. KLU gave the same figures within 1e-5 on the
       extracted trim deck, five times faster.
     - Runs of doc/reports/benches.rst, Section 7.
   * - 61
     - A common-mode step settles to 2 % only after 2.1 to 2.3 us at every
       corner, with or without the capacitor, which points to a slow
       pole-zero doublet, probably in the replica's path to the DAC.
     - minor
     - Open: no row limits it. The supply ramp settles inside the band.
     - Review run of a common-mode current step.

