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
     - tests/test_operating.py: fingers of an extracted form summed and turned;
       tests/test_predict.py: a sample without mismatch reads as shifts below 0.1 mV.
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
     - tests/test_operating.py: MIM passed over, others refused.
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

12. Review of the equal-length load and the top-source reference
----------------------------------------------------------------

This section is the review of the equal-length load (lower and upper devices
3/3 um, eight and five fingers, with the cmfb replica re-sized) and the
top-source reference of the DAC (a four-finger copy of the top source into
ref_diode, mirrored by ref_mirror into four dac_diode instances of 17
fingers). It was done by reading the change and by the runs listed in the
table. The files read were design/amplifier.toml, build/design/amplifier.json,
haavo/circuit.py, haavo/size.py, haavo/stage.py, haavo/predict.py,
haavo/trim.py, haavo/measure.py, haavo/bench.py, haavo/cmloop.py,
haavo/layout/amplifier.py, haavo/layout/route.py, haavo/layout/primitives.py,
benches/latch.py, benches/trim.py, benches/supply_ramp.py,
benches/load_study.py and benches/mismatch_study.py, with the plan's Section
2.5 (Trim) and the review of the sized and compensated amplifier.

Every ngspice run used the schematic netlist of the change
(build/netlist/amplifier.spice) with one thread, and at most two ran at a time.
The model runs called the stage functions on ``design.sized()`` with tables of
the same sweep kept by the load study (build/studies/load/tables), because
build/tables was rebuilt during the review. They gave the latch code 31 of
amplifier.json at tt, ss and ff. The extracted netlist, the layout step and
the sign-off were not run. The cascoded mirror and the guard of 3 that
followed the change in the working tree were not reviewed.

Several checks found nothing. The supply ramp bench settled by the end of the
ramp at tt, ss_hot, ff_cold, ss at -40 C and 1.14 V, ff at 125 C and 1.14 V,
ss at 125 C and 1.26 V and ff at -40 C and 1.14 V. The reference is a chain
from vbp without a loop, so it has no second state while ibias flows, and
with ibias at zero it carries 4.7 nA at tt and 0.33 uA at ff, 125 C, 1.26 V.
At ff, 125 C, 1.26 V and code 28 each open DAC switch leaks 0.86 to 0.89 nA
against an LSB of 62.5 nA. The mirror's current ratio of the model agreed
with ngspice (1.2756 against 1.2756 at tt, 1.3447 against 1.3449 at ff,
125 C, 1.26 V). The prediction was exact at the three processes and for
eleven of twelve samples, and ff_cold seed 6 was one code low. On the nominal
netlist the latch code stayed within two codes of its 27 C value at -20, 0,
60 and 90 C as well as at the grid points that the bench solved. The phase
margin was 63.8 to 66.0 degrees and the common-mode margin 74.5 to 93.8
degrees at the corners and at the four other points where the trim bench
ran. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 62
     - At the trimmed codes that the bench predicts, tt seed 50 latches at
       125 C, 1.26 V (-1030.5 Mohm at code 32) and ff seed 39 latches at
       -40 C, 1.26 V (-2431.9 Mohm at code 25). Both predictions are exact,
       and the latch code falls three codes from its 27 C, 1.2 V value (35 to
       32 and 28 to 25) against a guard of 2. In the model with the inferred
       shifts, the load's shifts alone move seed 39 by four codes at 27 C and
       the reference's by one, and each adds a code of drift at -40 C,
       1.26 V.
     - serious
     - None in the change. The guard must cover each sample's own drift as
       well as the nominal drift and the prediction error, so it is at least
       3 for these two samples and must be set from the 60-sample study.
       Larger load and reference devices shrink the offsets whose drift with
       1/T this is.
     - ``benches/latch.py --netlist build/netlist/amplifier.spice --process
       tt --temp 125 --vdd 1.26 --seed 50``, and ``--process ff --temp -40
       --vdd 1.26 --seed 39``. ``benches/trim.py --search-only`` at 27 C,
       1.2 V with the same seeds.
   * - 63
     - At ff and 125 C the output common mode sits 44.8 mV below vocm at
       1.14 V and 58.2 mV below at 1.26 V, and at ff, 27 C, 1.26 V it is
       20.1 mV off, so the trim bench spoils every gain there (printed
       negative, with 7, 7 and 2 levels missed). The model gives -44.9 and
       -58.3 mV, and the committed design's model -37.3 mV at ff, 125 C,
       1.14 V. The sizing step judges the error at the three corners only,
       and the crossing of doc/reports/benches.rst, Section 6, ran the latch
       bench at ff, 125 C, 1.14 V, which prints no common-mode error.
     - serious
     - Open. The sizing step must judge the common-mode error at every point
       of the drift grid, and the crossings need the trim bench. The replica
       carries one current through both halves, while the load's lower
       device also sinks the input and cross currents, so the two drift
       apart with temperature. A replica whose lower half also takes a
       scaled copy of those currents, or a larger common-mode loop gain, is
       proposed and not tried.
     - ``benches/trim.py --netlist build/netlist/amplifier.spice --process
       ff --temp 125 --vdd 1.14``, the same at 1.26 V and at 27 C, 1.26 V.
       ``stage.levels`` at code 28 over the grid.
   * - 64
     - At ff_cold, seeds 1, 3 and 6 of six give a common-mode error of 20.5,
       22.0 and 24.0 mV, and at ss_hot seed 2 of three gives 24.6 mV, so
       their gains are spoiled. The nominal errors are 18.5 and 15.1 mV,
       against the 15 mV in the model that the sizing issue sets at every
       corner (18.4 mV at ff_cold in amplifier.json).
     - serious
     - Open. The replica's fingers trade ss_hot against ff_cold, as the
       design file's reason says, so the margin needs the work of case 63.
       The sign-off's gain rows with mismatch run at tt only and do not show
       it.
     - ``benches/trim.py --netlist build/netlist/amplifier.spice --process
       ff --temp -40 --vdd 1.26 --seed S`` for seeds 1 to 6, and
       ``--process ss --temp 125 --vdd 1.14`` for seeds 1 to 3.
   * - 65
     - The nominal latch code falls two codes at 1.26 V (tt at -40 and
       60 C, ss at 27 C), which uses the whole guard, and rises two codes at
       ff, 1.14 V, from -40 to 27 C. The supply term comes from ref_mirror's
       drain at vbt (0.73 to 0.95 V at tt) against ref_diode's at rtd (0.18
       to 0.28 V). The mirror carries 1.24 to 1.31 times the copy at tt, and
       from 1.2 to 1.26 V at 27 C the DAC's current rises 3.8 % against the
       needed current's 2.6 %.
     - moderate
     - A cascode that holds ref_mirror's drain near rtd removes most of the
       supply term. Scaling the model's currents at tt (an estimate, not a
       run) gives a supply spread of 0.6 % instead of 2.5 % at 27 C. The
       drain-voltage term also offsets part of the temperature coefficient,
       so the 125 C points would rise by about two codes, and the grid must
       be solved again with the cascode.
     - ``benches/latch.py --netlist build/netlist/amplifier.spice --code N``
       at each point, N on both sides of the edge. ``stage.latch_current``
       and the reference currents at code 31 over the grid at tt.
   * - 66
     - The drift summary of amplifier.json reads within_guard when the
       nominal drift alone is within the guard. With -2 codes at tt, -40 C,
       1.26 V and a guard of 2 it reads true, although a prediction one code
       high or a sample's own drift then latches the stage (case 62).
     - moderate
     - Proposed: compare the guard with the worst nominal drift plus the
       worst sample drift of the mismatch study and the largest positive
       prediction error, and print what remains.
     - build/design/amplifier.json of the change, and the runs of case 62.
   * - 67
     - At ss and -40 C the latch bench finds no operating point at 1.14, 1.2
       or 1.26 V. At 1.14 V and code 28 each of its three solvers fails or
       falls back to the transient operating point, which it refuses. In a
       copy of the first deck with a .nodeset from the model, that point
       reads 84 to 87 Mohm at every level but leaves the outputs 34 and
       47 mV apart at the 0.2 and 0.4 V levels. At 1.26 V code 31 latches
       (-302.9 Mohm) and code 30 fails.
     - moderate
     - Open, as case 37. The latch code at ss and -40 C is known from the
       model only (+1, -1 and -2 codes at 1.14, 1.2 and 1.26 V). The pending
       row project:crossings:ss_cold names 1.14 V only and must name every
       supply.
     - ``benches/latch.py --netlist build/netlist/amplifier.spice --process
       ss --temp -40 --vdd 1.14``, and ``--vdd 1.26 --code 30`` and
       ``--code 31``.
   * - 68
     - The top-source copy is placed in the packed PMOS rows (ref_top_lower
       at x = -29.2 um, ref_top_upper at -31.1 um one row higher), beside
       the matched top row whose devices sit at -19.5, -8.8, 8.8 and
       19.5 um, so it shares neither their centroid nor their dummies.
       ref_diode and ref_mirror stand side by side, 18.2 um apart, in the
       packed NMOS row. An offset from a gradient is trimmed at 27 C but
       drifts with 1/T like a random one, and the design file gives 1.9
       codes a mV for the NMOS pair.
     - minor
     - Proposed: place the copy's fingers in the top row, half on each side
       of the axis, and interdigitate ref_diode and ref_mirror with dummies.
     - Cell centres read with klayout.db from build/layout/amplifier.gds of
       the change.

13. Review of the cascoded reference, the enlarged common-mode mirrors and the guard of 3
-----------------------------------------------------------------------------------------

This section is the review of three changes that followed Section 12. The NMOS
mirror of the top-source reference is cascoded: ref_cascode_diode is stacked on
ref_diode, and ref_cascode sits over ref_mirror (all 4/4 um, four fingers), so
the mirror's drain (rtm) follows the diode's (rtd) and the copy's drain sits at
rtc. The DAC diode became four instances of 13 units of 1/4 um, which puts the
latch code at 28, 26 and 31 at tt, ss and ff (27 C, 1.2 V). The common-mode
mirrors were enlarged to 4/4 um (cm_mirror_p_diode, cm_mirror_p) and 2/4 um
(cm_mirror_n_diode, cm_mirror_n). The guard went from 2 to 3 codes after the
60-sample drift run of benches/mismatch_study.py
(build/studies/mismatch_final). The review was done by reading the change and
by the runs listed in the tables. The files read were design/amplifier.toml,
build/design/amplifier.json, haavo/circuit.py, haavo/stage.py, haavo/size.py,
haavo/predict.py, haavo/trim.py, haavo/layout/amplifier.py,
benches/mismatch_study.py, tests/test_size.py and tests/test_trim.py, with
Sizing of the amplifier (doc/reports/sizing.rst), Sections 1 and 6, and Trim
prediction (doc/reports/prediction.rst), Section 6.

Every ngspice run used one thread, at most two ran at a time, and the netlist
was a copy of build/netlist/amplifier.spice (SHA-256 64737804a924, unchanged
over the review). The model runs called the stage functions on
``design.sized()`` of build/design/amplifier.json (SHA-256 d98d7290caba) with a
copy of build/tables taken at the start. While the review ran, the change was
committed as e979f11 with a guard of 4, and amplifier.json was rewritten with
it. A bench run without ``--code`` holds the predicted latch code less 1 and
less the guard, so the runs after that point held one code less, and every row
below names the code held. The extracted netlist, the layout step, the sign-off
and the processes sf and fs were not run. The reference without its cascode was
not simulated in ngspice. It was compared in the model only, with the two
cascode devices removed and 17 units in each DAC diode, which gave the latch
code 31 of Section 12 at tt, ss and ff. The earlier common-mode mirrors were
run as a copy of the netlist with those four devices alone at 2/2 um and 1/2
um.

Several checks found nothing. In an operating point of the schematic, rtc lies
between 0.317 V (ff, 125 C, 1.26 V) and 0.661 V (ss, -40 C, 1.14 V), so
ref_top_upper keeps at least 0.47 V across it and ref_cascode at least 0.37 V
(vbt 0.684 V, rtm 0.313 V at ss, -40 C, 1.14 V). The copy carries 0.9988 to
1.0023 times twice the top current at the ten points run. With ibias at zero
the copy carries 4.7 nA at tt and 0.33 uA at ff, 125 C, 1.26 V, and the
reference is a chain from vbp without a loop, so it has no second state. The
supply-ramp bench settled by the end of the ramp at tt, ss_hot, ff_cold, ss at
-40 C and 1.14 V, ss at 125 C and 1.26 V, ff at 125 C and 1.14 V, ff at -40 C
and 1.14 V and tt at -40 C and 1.26 V. A copy of its deck with ibias held at
zero until 12 us, 2 us after the supply is up, settled within 2 mV 1.4 to 1.9
us after ibias arrived at tt, ff_cold and ss at -40 C and 1.14 V, with at most
0.16 mV of output difference. The common-mode phase margin was 79.6, 89.7 and
69.6 degrees at tt, ss_hot and ff_cold, and 73.7 to 83.2 degrees at ff, 125 C
(1.14 and 1.26 V) and ff, 27 C, 1.26 V. The differential margin was 64.7 to
66.4 degrees at the same six points.

The drift at 125 C rose as case 65 estimated at 1.26 V only. The model gives +1
code at every 125 C point of the grid, against +1, 0 and -1 codes at 1.14, 1.2
and 1.26 V for the same design without the cascode. On the schematic the
nominal latch code at 125 C is one code above its 27 C value at tt (1.2 and
1.26 V), ss (1.14 and 1.26 V) and ff (1.14 and 1.26 V), as the model says. Of
the other points run, only ff at -40 C and 1.26 V differs from the model, with
latch code 32 against 31 (one code up, away from the latch). The findings are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 69
     - The guard of 3 leaves no code for a prediction that is one code high.
       ss seed 53 is predicted exactly (latch code 22 at 27 C, 1.2 V), and
       at -40 C, 1.2 V it holds at code 18, the code trimmed with a guard of
       3 (12.9 Mohm), and latches at 19 (-2232 Mohm). At 1.14 V code 19
       latches too (-900.2 Mohm), ss seed 31 holds at 19 and latches at 20,
       and ss seed 44 holds at 20 and latches at 22. The search run of the
       study predicts ss seed 10 one code high (28 against 27), and the
       study's summary gives a least guard of 4 (build/studies/
       mismatch_final/summary.txt). The guard of 3 rested on the drift run
       alone.
     - serious
     - Fixed during the review: e979f11 sets the guard to 4, the least guard
       of the summary, and seed 53 then holds at code 17 at -40 C, 1.2 V
       (12.3 Mohm). The code error is known for seeds 1 to 20 of each
       process only, so a second positive error, or a drift of -4 in a
       larger study, asks for 5.
     - ``benches/latch.py --netlist build/netlist/amplifier.spice --process
       ss --temp -40 --vdd 1.2 --seed 53 --code 18``, the same with ``--code
       19`` and without ``--code``, and at 1.14 V for seeds 31, 44 and 53.
       ``benches/trim.py --search-only`` at 27 C, 1.2 V with seeds 10, 31,
       44 and 53. ``benches/mismatch_study.py --summary`` on both CSV files.
   * - 70
     - At ss, -40 C, 1.14 V the latch bench gives no figure for the worst
       samples at and near their held codes: seed 53 at codes 16, 17 and 18,
       seed 31 at 18, seed 44 at 21 and seed 10 at 25. Every solver falls
       back to a transient operating point, which the bench refuses. In the
       third solver's runs level 7, and in some level 1, fail, while the
       inner levels converge by gmin stepping. At seed 53, code 18 levels 1
       to 6 read 12.7 to 409 Mohm, so the sample probably holds there. The
       nominal corner now converges at code 21 (12.2, 12.4 and
       12.7 Mohm at 1.14, 1.2 and 1.26 V, 120 to 170 s each), and e979f11
       took project:crossings:ss_cold out of signoff/pending. Trim
       prediction, Section 6.4, records the same failure for seeds 31 and 53
       at code 18.
     - moderate
     - Open, as case 37. A sample run at the slow and cold crossing gives a
       failed run where the guard is tightest. Proposed: start each level
       from the solved operating point of the level before it (.nodeset),
       and try gmin stepping before source stepping at -40 C.
     - ``benches/latch.py --netlist build/netlist/amplifier.spice --process
       ss --temp -40 --vdd 1.14 --seed S --code N`` for the seeds and codes
       named. The nominal runs without ``--seed`` at the three supplies.
   * - 71
     - The enlarged common-mode mirrors do not close case 64. At ff_cold,
       seeds 3 and 4 of six give 20.4 and 20.6 mV, and at ss_hot seed 6 of
       six gives 24.7 mV, so their gains are spoiled. With the same seeds
       and codes, a copy of the netlist with the 2/2 and 1/2 um mirrors
       gives 21.7, 23.4 and 23.3 mV there, and ff_cold seed 5 fails too
       (22.0 mV). The change also moved the nominal error from 14.2 to
       17.1 mV at ss_hot and from 19.2 to 16.7 mV at ff_cold, so every
       ss_hot sample got 1.1 to 5.6 mV worse.
     - serious
     - Open, with case 63. The nominal error of about 17 mV at both corners
       leaves 3 mV for mismatch against the bench's 20 mV, and no mirror
       size changes that. The sign-off's gain rows with mismatch run at tt
       only and do not show it.
     - ``benches/trim.py --netlist build/netlist/amplifier.spice --process
       ff --temp -40 --vdd 1.26 --seed S`` and ``--process ss --temp 125
       --vdd 1.14 --seed S``, seeds 1 to 6. The same with ``--code`` on the
       netlist copy with the earlier mirrors.
   * - 72
     - The enlarged mirrors load cmq and cmr. The common-mode phase margin
       falls from 84.1, 93.8 and 74.4 degrees to 79.6, 89.7 and 69.6 degrees
       at tt, ss_hot and ff_cold, and its unity-gain frequency from 3.21,
       1.99 and 4.68 MHz to 2.96, 1.83 and 4.35 MHz.
     - minor
     - None: every margin is above 45 degrees.
     - ``benches/trim.py`` at the three corners, on the netlist and on the
       copy with the earlier mirrors (codes 24, 22 and 27).
   * - 73
     - The layout places cm_mirror_p_diode and cm_mirror_p at the two ends
       of the top PMOS row (x = -40.1 and +43.6 um), 83.7 um apart, with
       other neighbours and no dummies, and ref_cascode_diode and
       ref_cascode 54.5 um apart in the packed NMOS row. A gradient then
       undoes part of what the larger area gains.
     - minor
     - Proposed: place each mirror pair side by side between dummies, with
       the reference devices of case 68.
     - Cell centres read with klayout.db from build/layout/amplifier.gds,
       and the packed rows from Floorplan.sections() of the sized design.
   * - 74
     - A sample that drifts up at 125 C holds a code far below its latch
       code there. ss_hot seed 11 (model drift +3 at 125 C, 1.14 V), trimmed
       at code 19 with the guard of 4, gives 62.3 dB at mid-output against
       at least 60 and 50.8 dB over the swing.
     - minor
     - None: the row holds. The gain over the swing at ss_hot already stands
       in signoff/pending, and the gain rows with mismatch do not run at
       ss_hot.
     - ``benches/trim.py --netlist build/netlist/amplifier.spice --process
       ss --temp 125 --vdd 1.14 --seed 11``.
   * - 75
     - Sizing of the amplifier, Section 1, says that the copy reaches the
       DAC within 0.5 % at every supply. That holds at 27 C (0.32 to 0.44 %
       at tt), and at 125 C the DAC diode carries 0.78 % more than the copy
       at tt, 1.2 V and 1.47 % more at ff, 1.26 V, because rtm sits 12 to
       15 mV above rtd there. The comment of the top_copy branch in
       haavo/circuit.py speaks of one finger of each top-source device,
       where reference_fingers is 4.
     - minor
     - Proposed: correct both texts. The drift grid already holds the
       mirror's error over temperature.
     - Operating points of the schematic at the ten points, with the drain
       currents of ref_diode, ref_mirror and the four dac_diode instances.

The cases of Section 12 were checked again after the three changes. Their state
is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 66 30

   * - No.
     - State after the changes
     - Test or run
   * - 62
     - Closed by the guard of 4, and not by the guard of 3 (case 69). tt
       seed 50 at 125 C, 1.26 V and ff seed 39 at -40 C, 1.26 V hold at the
       codes that the bench now trims (15.2 Mohm at code 26, 10.95 Mohm at
       code 23). The cascode adds two instances ahead of the tail, so these
       seeds no longer draw the devices of Section 12.
     - ``benches/latch.py`` with ``--seed 50`` and ``--seed 39`` at the two
       points.
   * - 63
     - Open. At ff and 125 C the output common mode sits 43.6 mV below vocm
       at 1.14 V and 57.3 mV below at 1.26 V, with 7 levels missed and the
       gains printed negative. At ff, 27 C, 1.26 V it is 18.1 mV and passes.
       The sizing step's grid still judges the latch code alone.
     - ``benches/trim.py`` at the three points.
   * - 64
     - Open (case 71).
     - As case 71.
   * - 65
     - Fixed. At tt and 27 C the DAC carries 1.0032 times the copy at
       1.14 V and 1.0044 times at 1.26 V. The schematic's nominal latch
       code is 28 at tt and 27 C at all three supplies and at -40 C, 1.26 V,
       and 31 at ff, -40 C, 1.14 V, as at ff, 27 C, 1.2 V.
     - Operating points, and ``benches/latch.py --code N`` on both sides of
       each edge.
   * - 66
     - Fixed in the study. benches/mismatch_study.py prints the least guard
       from the worst drift and the largest positive code error, and the
       sizing step's verdict now reads "nominal drift". The key within_guard
       of amplifier.json still judges the nominal drift alone.
     - ``benches/mismatch_study.py --summary``.
   * - 67
     - Partly fixed. The nominal ss corner at -40 C gives figures at all
       three supplies, and the samples do not (case 70).
     - As case 70.
   * - 68
     - Open. ref_diode and ref_mirror stand at x = -1.8 and +16.4 um, and
       the copy at -29.2 and -30.4 um beside the matched top row.
     - As case 73.

14. Cases of the equal-length load and the top-source reference
---------------------------------------------------------------

The cases below were found while the equal-length load, the top-source
reference, the common-mode mirrors and the guard were sized, each by the run
that the table names. They are listed in the following table, most serious
first.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 76
     - The first equal-length load (2/2 um, twelve and six fingers) gave
       53.9 dB over the swing at tt after extraction and 52.4 to 54.2 dB on
       the 20 tt samples, so gain_swing_mismatch, met before, failed. Node X
       moves with the output by the upper device's intrinsic gain, and the
       lower device's weak-inversion triode conductance follows exp(-VX/VT).
     - serious
     - Fixed: both devices 3/3 um, eight and five fingers, which keeps the
       drift within 2 codes and gives 56.8 dB at tt and 55.5 to 57.3 dB on
       the samples.
     - Working-tree sign-off runs; doc/reports/sizing.rst, Section 5.
   * - 77
     - One tt sample's output common mode reached 20.4 mV at the 0.9 V level
       with the first common-mode mirrors (2/2 um and 1/2 um), which spoils
       its gains, so gain_mid_mismatch failed. The 20 samples spread with a
       standard deviation of 4.9 mV at mid-output.
     - serious
     - Fixed at tt: cm_mirror_p 4/4 um and cm_mirror_n 2/4 um, four times
       the area at the same W/L, where the model put 60 % of the spread. The
       20 tt samples reach at most 13.8 mV. At ss_hot and ff_cold the
       samples still pass 20 mV (case 71).
     - Sign-off run; model sensitivities of doc/reports/sizing.rst,
       Section 6.
   * - 78
     - The uncascoded reference mirror's drain sat near vbt, about 0.5 V
       above its diode's, so it carried 1.25 to 1.30 times the copy and 3.2 %
       more from 1.14 to 1.26 V (model, tt). The nominal grid then held -2
       codes at 1.26 V at every process, which the samples' own drift took
       to -4.
     - moderate
     - Fixed: ref_cascode_diode and ref_cascode hold the mirror's drain
       within 10 mV of the diode's, and the DAC takes the copy within 0.5 %
       at both supply ends. The latch code was re-centred by the DAC diode.
     - tests/test_stage.py (copy against the DAC diode at five points);
       drift grid of ``haavo size``.
   * - 79
     - The reference mirror drawn as sixteen 2/2 um fingers, to cut its
       mismatch, ran so deep in weak inversion that the model's latch code
       fell 22 codes at ff and 125 C.
     - moderate
     - Not used: the mirror is 4/4 um fingers at the copy's own density, and
       its area comes from the copy's four fingers.
     - benches/load_study.py runs of that reference; drift grid.
   * - 80
     - The complementary common-mode sensing moves the 0.3/0.9 V levels by
       about +14 mV at ss_hot and -17 mV at ff_cold against mid-output, so
       no replica holds the model's error within 15 mV at both corners, and
       at ff and 125 C it reaches -44 to -58 mV.
     - moderate
     - Open (signoff/pending, project:cm:model_error): 16.3 and 17.0 mV at
       the two corners in the model. The sensing needs a less curved
       characteristic, or a replica that copies the load's split of current.
     - Replica scans of doc/reports/sizing.rst, Section 6.
   * - 81
     - After the device list changed, the cmfb trunk no longer ran under the
       MIM column, and the two stacked 21 by 21 um MIMs were taller than the
       block.
     - moderate
     - Fixed: the router anchors the trunks of the MIM nets at the column's
       x, the sheet starts on the bottom-plate trunk, and the MIMs are 30 by
       14.7 um, of the same area.
     - tests/test_layout.py (MIMs on their trunks); DRC and LVS of the
       sign-off.
   * - 82
     - Ntap pieces beside the DAC's guard ring, 0.805 um wide, left 0.104 um2
       of diffusion, under Act.d (0.122 um2), and DRC failed.
     - moderate
     - Fixed: a piece whose diffusion falls under Act.d is left out.
     - tests/test_layout.py (tap area against Act.d, no diffusion under
       Act.d in the amplifier); DRC of the sign-off.
   * - 83
     - The DAC diode drawn as one device of 68 fingers made a row of 299 um,
       and the block grew to 15927 um2.
     - minor
     - Fixed: the diode is four repeated instances of 13 fingers.
     - Sign-off area, 8284.2 um2.
   * - 84
     - A study run whose design was rebuilt while it ran gave drifts of -31
       codes (ff, seed 35), because its workers had loaded the earlier
       device list.
     - minor
     - The study files record the design's hash before and after, and every
       figure of the reports comes from a run on an unchanged design.
     - doc/reports/prediction.rst, Section 6.1.

15. Cases of the output branch at half current and the narrow sensing
---------------------------------------------------------------------

The cases below were found while the output branch and the common-mode
sensing were sized for the gain over the swing, each by the run that the
table names. The change is one of sizes on the same circuit, so it had no
separate review. The cases are listed in the following table, most serious
first.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 85
     - gain_swing failed at ss_hot with 50.7 dB after extraction. At the
       0.3 V side node X sat 16 mV below the 0.9 V side and the net
       conductance at X rose to 7.7 uS, so the load gave 4.8 Mohm. At the
       0.9 V side, at 1.14 V, the top source's upper device had 0.23 V
       across it and gave 3.6 Mohm.
     - serious
     - Fixed: top upper device 8/16 um (about 0.8 uA a side at tt), load
       3/3 um with four and two fingers, cross pair 1/1 um x6. 56.3 dB at
       ss_hot on the schematic, 56.2 dB after extraction, and 55.25 dB on
       the least of 20 ss_hot samples.
     - Sign-off run; benches/swing_study.py; benches/corner_samples.py
       at ss_hot (doc/reports/sizing.rst, Section 5).
   * - 86
     - The complementary common-mode sensing left +16.3 mV at ss_hot and
       -17.0 mV at ff_cold in the model. The NMOS sensing device works in
       triode at the 0.9 V level, more so at 1.14 V, and the two halves'
       excess currents at +-0.3 V move apart over process and temperature.
       3 of 12 samples at those corners passed the bench's 20 mV, which
       spoils their gains.
     - serious
     - Fixed at the corners: six 0.15/4 um PMOS fingers against the 0.3/4 um
       NMOS half, references of two units, cm_mirror_p 8/4 um, a replica of
       seven and five fingers with five units. 3.9, 5.7 and 7.8 mV on the
       schematic, at most 18.8 mV on the 20 ss_hot samples and 14.7 mV on
       the 20 ff_cold samples. The fix leans on the kit's model of its
       narrowest PMOS devices at the corners.
     - benches/corner_samples.py at ss_hot and ff_cold; sign-off's tt
       samples.
   * - 87
     - With minimum-width NMOS sensing halves the bench's source stepping
       failed at ff and -40 C with KLU and with the sparse solver, so every
       ff_cold bench fell back to gmin stepping, about 8 minutes against
       5 s, and the sign-off's trim bench at ff_cold on the extracted netlist
       passed its 20 minutes.
     - serious
     - Fixed: the NMOS halves stay 0.3/4 um, and the trim bench at ff_cold
       converges on its first solver again. The PMOS halves keep the
       minimum width.
     - Working-tree sign-off run; trim bench at ff_cold.
   * - 88
     - At 125 C the model's common-mode error reaches -14 mV at tt and -33 to
       -35 mV at ff, at every supply, so the trim bench's gains would be
       spoiled at ff. No sign-off corner is hot and fast.
     - moderate
     - Open: the sensing balances at the corners and at -40 and 27 C, not at
       125 C with a fast process. The PTAT front end's sweep runs at ff and
       125 C, so its issue must measure the amplifier there.
     - Model grid scan of doc/reports/sizing.rst, Section 6.
   * - 89
     - With the guard of 4 the worst mismatch samples (ss seeds 14 and 18 at
       -40 C and 1.14 V, ff seed 3 at 125 C and 1.14 V) hold their code
       exactly one below their latch code there. A code error of +1, seen
       once in 60 samples of the earlier design, would latch such a sample.
     - moderate
     - Open: no error was positive on the 60 samples searched, and the
       points are not sign-off corners. A guard of 5 costs about 0.4 dB of
       gain over the swing at ss_hot in the model.
     - benches/mismatch_study.py with --search (doc/reports/sizing.rst,
       Section 4.3).
   * - 90
     - The fault lower_device_shrunk cannot be planted in a copy of the
       design file, because sizing a design with the lower device halved
       fails at the trim step: the DAC's lowest code already latches it.
     - minor
     - The patch halves the device in the netlist writer and the layout
       after the sizing step, as cross_coupled_double does, so the
       prediction and the trimmed code keep the clean design's.
     - Fault run of the sign-off.
   * - 91
     - The model reads the phase margin 3.9 to 4.4 degrees above the
       schematic with this design, against 3.4 to 3.8 before.
     - minor
     - None: the sizing keeps 70 degrees in the model for 66 on the
       schematic and after extraction.
     - doc/reports/sizing.rst, Section 3.
   * - 92
     - OperatingPoint.element() matched a device by the start of its name
       first, so element("cm_mirror_p") gave cm_mirror_p_diode. No figure of
       the tool asked for such a name.
     - minor
     - Fixed: the exact name is looked up first.
     - tests/test_stage.py, element tests.
   * - 93
     - The swing study took its first trim of each attempt with the design
       file's replica, whose codes then chose the attempt's own replica, so
       a run after the design's replica changed gave other figures
       (top_half_low_x moved from 53.9 to 53.6 dB at ss_hot).
     - minor
     - Fixed: the study pins the replica, its standing current and the DAC
       diode of main at 2ca0d2a with the rest of the earlier branch, and the
       eight attempts were run again. Seven gave their earlier figures.
     - benches/swing_study.py runs of doc/reports/sizing.rst, Section 5.2.

16. Cases of the LEF, the kit's KLayout LVS and the own layout rules
--------------------------------------------------------------------

The cases below were found while the LEF, the kit's KLayout LVS and the own
rule deck rules/layout_rules.drc were added. The circuit and its sizes are
unchanged, so the work had no separate review. The cases are listed in the
following table, most serious first.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 94
     - The kit's LVS deck (run_lvs.py) exits with code 0 when the netlists
       do not match, so a flow that reads its exit code passes every
       mismatch.
     - major
     - haavo/checks/klayout_lvs.py reads the deck's verdict from its log and
       every device, net and pin pair from its database, and fails when they
       disagree or either is missing.
     - tests/test_klayout_lvs.py: a device 1 % wider, the netlist without
       dummies, the open DAC bit of tests/faults/dac_bit_open.patch, and a
       log without a verdict or against its database.
   * - 95
     - The kit's LU.b flags only an N+ region that touches no tie's 20 um
       reach at all. An N+ region whose far edge lies 20.1 um from its tie,
       and a strip running from 1 to 40 um away, both pass it.
     - major
     - The own rule LU.b_portion flags every part of N+ Activ in PWell
       beyond a 20 um disc around a contacted substrate tie. The amplifier
       has no marker.
     - tests/test_rules.py, cases tie_far, tie_near, long_strip, ring_tie.
   * - 96
     - The kit's M1.e, Mn.e and Mn.f keep only edge pairs whose own
       projection exceeds the run, and check metal against its own wide part.
       A neighbour jogged by 5 nm into two 0.75 um pieces, two 0.5 um lines
       0.21 um apart, and two 10.5 um plates 0.55 um apart all pass them.
     - major
     - The own rules M1.e_run to M5.f_run check the space on the metal
       alone, keep a gap with one edge on a wide line, and merge touching
       gaps into one run. The amplifier has no marker.
     - tests/test_rules.py, cases m1_jogged, m1_both_wide, m2_plates_close
       and their passing neighbours.
   * - 97
     - The kit's LVS read the SPICE netlist's subcircuit calls of the PSP
       models as no devices, and once it read devices it reported the three
       merged groups of dummy devices that the floorplan draws.
     - minor
     - haavo views writes build/netlist/amplifier.cdl, with the kit's
       element letters and the floorplan's dummy devices. The netlist that
       is simulated and the sign-off's LVS keep no dummies.
     - tests/test_klayout_lvs.py, the amplifier and the netlist without
       dummies.
   * - 98
     - The GDS held a device cell that the floorplan drew while it tried row
       widths but never placed, as a second top cell, and the block's
       lower-left corner sat at x = -52.2 um, where a LEF with ORIGIN 0 0
       does not fit it.
     - minor
     - The layout writer drops unplaced cells and moves the block to the
       origin before it writes the GDS.
     - tests/test_lef.py, one top cell at the origin.
   * - 99
     - The sign-off tool refuses [decks] in a configuration of kind analog,
       so the own rule deck cannot run inside the sign-off.
     - minor
     - Listed in signoff/pending as a tool row. make checks runs the deck
       and fails on any marker.
     - make checks in .ci/run.

17. Cases of the xschem symbol in use and the Verilog-A model
-------------------------------------------------------------

The cases below were found while the symbol was placed in an xschem testbench
and the Verilog-A model was written and compared with the extracted netlist
(tests/test_symbol_in_use.py, tests/test_veriloga.py). The model's errors
against the extracted netlist, from the trim bench on both at tt and ss_hot
as tests/test_veriloga.py runs it, on the layout of 8279.8 um2, are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Figure
     - tt
     - ss_hot
   * - Gain error over the seven levels
     - +0.27 to +0.68 dB
     - +0.09 to +0.30 dB
   * - Unity-gain frequency, model and layout
     - 7.87 and 7.54 MHz (+4.4 %)
     - 6.13 and 5.88 MHz (+4.2 %)
   * - Phase margin, model and layout
     - 66.7 and 64.0 degrees
     - 66.6 and 63.7 degrees
   * - Latch code, model and layout
     - 29 and 29
     - 27 and 27

The cases are listed in the following table, most serious first.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 100
     - The stage model alone, without the layout's wiring, read the
       unity-gain frequency 10.5 % and the phase margin 6.1 degrees above
       the extracted netlist at tt (8.32 against 7.53 MHz, 70.1 against
       64.0 degrees), past the model's bars of 10 % and 5 degrees.
     - major
     - The model's generator adds the wiring capacitance of every node of
       the stage, summed from Magic's extracted netlist, to the stage
       model before it fits the two poles of the differential path.
     - tests/test_veriloga.py, unity-gain and phase-margin tests.
   * - 101
     - A transconductance that followed the output level added its own
       slope times the held input to the output conductance, so the model
       read 24.5 Mohm at the outer levels against the stage model's 25.6.
     - major
     - The output current is gm (psi - xd), with psi the integral over the
       output difference of the conductance over gm, so that the slope at
       a held level is that level's conductance.
     - tests/test_veriloga.py, gain at every level.
   * - 102
     - The levels lie on the edges of the model's segments, where a minimum
       or maximum has no single slope, and at mid-output the output
       conductance came out as zero.
     - major
     - Each segment is taken half-open, and psi is summed from the levels
       outwards, so each level has one slope.
     - tests/test_veriloga.py, gain at every level.
   * - 103
     - An output clamp set from V(vdd) met the held outputs while ngspice
       stepped the sources up, so the operating point fell back to a
       transient, which the benches refuse.
     - minor
     - The clamp holds the output difference within the corner's own
       supply less 0.1 V, a fixed value.
     - tests/test_veriloga.py, every bench run on the model.
   * - 104
     - xschem writes the subcircuit's port line in the symbol's pin order
       too, so a testbench netlisted by xschem alone works with a symbol
       whose pins are swapped, while a flow that includes
       build/netlist/amplifier.spice crosses the nets.
     - minor
     - check_symbol in haavo/views/xschem.py compares the symbol's pins with
       the netlist's ports, in order, and the xschem writer runs it.
     - tests/test_xschem.py and tests/test_symbol_in_use.py, swapped pins.
   * - 105
     - With PDK naming another kit in the environment, the kit's xschemrc
       stops partway, and xschem writes the instance as missing and exits
       with 0.
     - minor
     - The testbench's xschemrc sets PDK to ihp-sg13g2, and the test fails
       on any missing instance in the netlist.
     - tests/test_symbol_in_use.py.
   * - 106
     - The model holds no common-mode loop, only its closed-loop output
       conductance, so the trim bench's common-mode probe cannot run on it
       and its common-mode phase margin is not modelled.
     - minor
     - None: the model's use is the differential path and the latch. The
       README says so.
     - README, Hand-over views.

18. Cases of the offset, noise and rejection figures and the layout area
------------------------------------------------------------------------

The cases below were found while the trim bench was made to print the
offset, the noise and the supply and common-mode rejection, and while the
layout was made smaller (doc/reports/benches.rst, Section 11;
doc/reports/sizing.rst, Section 10). The figures are those of the sign-off
run that the datasheet quotes (doc/datasheet/run/source.txt). The cases are
listed in the following table, most serious first.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 126
     - The documents let one trim code serve every die, the bias fall after
       the trim, and the model's accuracy stand at any bias.
     - major
     - Stated in the datasheet, Sections 2, 3 and 9, and the README.
     - None: documents only.
   * - 107
     - The offset misses its stretch limit of 3 mV: 3.48 mV at 3 sigma over
       the 20 samples at tt.
     - minor
     - None in this work: the offset comes from the mismatch of the input
       pair and the load, and larger devices would add to an area that is
       already out of reach. Listed in signoff/pending with its figure.
     - Sign-off run, spec notes.
   * - 108
     - The noise at 1 kHz misses its stretch limit of 300 nV/rtHz at tt
       (306) and ss_hot (367). It is flicker noise of the input pair, the
       cross-coupled pair and the lower load devices.
     - minor
     - None in this work, for the same reason. Listed in signoff/pending
       with its figures.
     - Sign-off run, spec notes.
   * - 109
     - The layout's bounding box of 8279.8 um2 misses its stretch limit of
       4000 um2, and the sized devices' cells alone take 5247 um2.
     - minor
     - Out of reach with these sizes, by the lower bound and the five
       recorded attempts of doc/reports/sizing.rst, Section 10. Listed with
       its best figure.
     - signoff run --only drc,lvs,lef,pex of each attempt.
   * - 110
     - On the nominal schematic the rejection gains are not zero but at the
       solver's tolerance, 186 dB and 200 dB below the differential gain, so
       a figure there would be the solver's, not the circuit's.
     - minor
     - The bench prints no rejection above 140 dB and says so in a note,
       so such a run is not measured. The extracted corners give 93.4 to
       97.7 dB and 108.8 to 121.7 dB from the layout's asymmetry.
     - tests/test_measure.py, rejection cut-off.
   * - 111
     - ngspice 45 has no noise analysis with the KLU solver and stops with an
       error.
     - minor
     - The noise runs as a deck of its own with the sparse solver, at the
       corners only. A failed noise run drops only the noise figures.
     - tests/test_measure_routes.py, noise route.
   * - 112
     - The servo holds each level with a small current left between the
       outputs (-0.27 nA for seed 3), so fixed inputs alone do not give its
       operating point, and a DC route that froze the servo read the supply
       rejection 0.55 dB low.
     - minor
     - The rejection routes inject the same current, read from the bench's
       log.
     - tests/test_measure_routes.py, rejection routes.
   * - 113
     - Six of the 60 samples at ss of the prediction study failed because
       the tables were written again while the study ran.
     - minor
     - The ss samples were run again after the tables were complete. The
       54 that had run before gave the same predicted and found codes
       again.
     - benches/prediction_study.py, doc/datasheet/run/prediction_study.csv.

19. Review of the front end's groundwork
----------------------------------------

The netlist and operating-point reading moved from haavo/predict.py to
haavo/operating.py, the npn13G2 tables (haavo/bipolar.py) and the rppd
resistance from the kit's model cards (haavo/resistor.py) were added, and a
first cut of the front end was swept over temperature (benches/ptat_study.py,
doc/reports/ptat.rst). One reviewer who had no part in the work read these in
full and reran the tests of the moved code, the tables, the resistance
formula and the study. The move was found to keep its behaviour, and the
study's loop polarity and trim formula were found right. The findings are
listed in the following table, most serious first.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 114
     - The study's report said that cascodes removed most of the error and
       that the current density could meet 0.5 C. With the cascodes the
       sink ratio still falls by 2.4 % at tt, and the VBE difference alone
       reads 6 to 12 C high at 125 C, so the small total is two large terms
       that cancel.
     - major
     - Fixed: the study prints both parts, and the report's Sections 3 and
       4 give them and conclude that a curvature correction and a sink
       ratio held to about 0.1 % are needed.
     - benches/ptat_study.py, dvbe_error_c and ratio.
   * - 115
     - The rppd comparison with ngspice allowed 0.5 %, which a doubled tc2
       or tc1rc (0.28 %) passed, while the agreement is 3.4e-7.
     - minor
     - Fixed: the bar is 1e-5.
     - tests/test_resistor.py.
   * - 116
     - A NaN on the temperature or VCB axis of an npn13G2 table passed the
       rising check, and lookups then returned NaN.
     - minor
     - Fixed: the axes must be finite and rising.
     - tests/test_bipolar.py, garbled tables.
   * - 117
     - The model-card reader cuts a quoted expression that holds spaces
       without an error. No such value is in the kit today.
     - minor
     - Open: listed here until the reader takes quoted values whole or
       refuses them.
     - None yet.
   * - 118
     - The npn13G2 tables and the study run the device outside the kit's
       stated range of VBE 0.65 to 0.96 V at low current and high
       temperature.
     - minor
     - Stated in doc/reports/model.rst, Section 6.1, and
       doc/reports/ptat.rst, Section 3.
     - None: a caveat of the kit's model.
   * - 119
     - The tables and the resistance cover no mismatch sections, which the
       front end's mismatch row will need.
     - minor
     - Open, for the front end's sizing step.
     - None yet.
   * - 120
     - The report's input-range summary did not match its own table and had
       no fast hot point, where the emitters are highest.
     - minor
     - Fixed: the summary follows the table, and ff at 125 C and 1.26 V was
       run at 0.5 to 0.7 V.
     - doc/reports/ptat.rst, Section 2.
   * - 121
     - The first cut ties the bases to the supply, while the architecture
       places them at a bias below it.
     - minor
     - Recorded with its reason in doc/reports/ptat.rst, Section 1. The
       architecture's text is the owner's to amend.
     - doc/reports/ptat.rst, Section 2.
   * - 122
     - The study's R1 was given as 10.6 kohm, where the kit's formula gives
       10.35 kohm at res_typ and 27 C.
     - minor
     - Fixed in the report.
     - haavo/resistor.py, resistance(1, 40, 27).
   * - 123
     - The study took the kit's path as fixed, wrote no ngspice log, and
       stopped on a time-out or a missing result.
     - minor
     - Fixed: PDK_ROOT, a log per corner, and a failed corner printed as
       such.
     - benches/ptat_study.py at hbt_bcs_res_wcs.
   * - 124
     - read_op had no caller before or after the move.
     - minor
     - Removed.
     - git grep read_op.
   * - 125
     - The removal of read_op took the solver options of the guessed
       operating point (GUESSED) with it, and two prediction tests failed
       with a NameError in a clean-clone run on two cores.
     - major
     - Fixed: the options are back in haavo/operating.py.
     - tests/test_predict.py, sample prediction and nominal operating point.
