.. ==============================================================================
.. benches.rst
.. Latch, loop-gain, common-mode and recovery benches
.. ==============================================================================

Latch, loop-gain, common-mode and recovery benches
==================================================

1. Design
---------

Four measurements sit beside the trim bench's open-loop figures. Each runs at
the trimmed code of the prediction (doc/reports/prediction.rst), on the
netlist that signoff hands over, at the corner's own supply and temperature.
They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Bench
     - Figures
     - Method
   * - benches/latch.py
     - rout_min_mohm
     - The seven output levels from 0.3 to 0.9 V, held by the trim bench's
       servo, with a differential AC current injected at the outputs. No
       search, so 20 samples at each corner fit in a run.
   * - benches/trim.py, loop-gain probe
     - gain_probe_db, gain_method_gap_db
     - After the open-loop figures the servo's path is opened and the output
       difference is fed back to the inputs with a gain of one through ideal
       sources, which load nothing. A voltage injected in that path breaks the
       loop in AC only (Middlebrook's method), and the loop gain at 1 Hz is the
       differential gain at mid-output. The closed loop must hold the inputs
       within 1 mV of the open-loop bench's common mode.
   * - benches/trim.py, common-mode probe (haavo/cmloop.py)
     - cm_phase_margin_deg
     - A copy of the netlist moves the gates that cmfb drives (both load
       devices of each side, and the replica multiplier's resistor in a design
       that has one) to a node of
       their own, joined to cmfb by a zero-volt source, with a current source
       at the same node. One AC run injects a voltage and one a current, and
       the loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2), which counts the
       loading on both sides of the break. The output difference is held at
       the level by the loop of gain one, in AC as well. The figure is the
       least margin of the mid level and the 0.3/0.9 V level. Samples skip it.
   * - benches/recovery.py
     - settle_us
     - The amplifier in a closed loop of gain 10 (ideal feedback of one tenth
       of the output difference), with 1 pF loads and a source of 10 mV. The
       source steps to 0.5 V for 10 us and back. The figure is the time from
       the release until the output stays within 1 % of its value before the
       overload. That value must be the operating point's and lie within 1 % of
       the ideal 100 mV, and the overload must take the outputs at least
       0.8 VDD apart; otherwise no time is printed and the row fails.

2. Results after extraction
---------------------------

The figures below come from a run of the sign-off
(``signoff run signoff/amplifier.toml``) on the working tree that added the
Miller capacitors of Section 3, with the extracted netlist of that run. The
settling time at ff_cold comes from ``benches/recovery.py --netlist NETLIST
--process ff --temp -40 --vdd 1.26`` on the same netlist, because the sign-off
run's recovery deck at ff_cold still started from source stepping, which
failed there, and ngspice's transient operating point ran past the bench's
15 minutes. The figures are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Least output resistance, 20 samples (Mohm)
     - 14.9 to 17.5
     - 5.8 to 8.5
     - -2926 to -58
   * - Gain by the loop-gain probe (dB)
     - 71.98
     - 56.50
     - 68.91
   * - Difference from the open-loop gain (dB)
     - 0.0004
     - 0.00002
     - 0.0010
   * - Common-mode phase margin, mid-output (deg)
     - 75.4
     - 85.6
     - 66.1
   * - Common-mode phase margin, 0.3/0.9 V (deg)
     - 83.3
     - 93.5
     - 74.5
   * - Common-mode crossing, mid-output (MHz)
     - 3.66
     - 2.32
     - 5.23
   * - Phase margin of the open loop (deg)
     - 61.2
     - 65.3
     - latched
   * - Unity-gain frequency (MHz)
     - 7.96
     - 5.69
     - latched
   * - Output before the overload against 100 mV (%)
     - 0.07
     - -1.37
     - 1.28
   * - Settling time (us)
     - 1.19
     - none
     - none

Before the compensation the common-mode margins were 34.8, 43.2 and 28.5
degrees at mid-output, the open loop's phase margins 49.4 and 54.1 degrees
and its unity-gain frequencies 11.8 and 8.6 MHz at tt and ss_hot, and the
settling time 0.37 us at tt. The Miller capacitors add 0.66 pF to the 1 pF
load of each output, so the output slews at about 0.87 V/us on the 1.5 uA
of each output branch, and the settling time at tt grows to 1.19 us.

The ff_cold samples latched at their trimmed codes as ff_cold itself did,
because the beta-multiplier reference of that design left the latch code about
7 codes lower at -40 C than at 27 C, against a guard of 2
(doc/reports/sizing.rst, Section 4). With the top-source reference no level
latches at ff_cold on the schematic (Section 8). At ff_cold the mid level
latches, so the loop-gain probe there compares the sizes of two gains of a
latched stage, and the closed loop of gain 10 holds a value 1.28 % high. At
ss_hot the gain at mid-output is 56.5 dB, so the loop of gain 10 holds 1.37 %
low, and the recovery bench prints no settling time by its own rule.

3. Common-mode loop
-------------------

The common-mode loop runs from the outputs through the complementary sense
devices and their mirrors into cmfb, where the diode replica of the load stack
sets the gate voltage of the load devices. Without compensation its second
pole sat at cmfb, set by the diode's conductance and the gates that cmfb
drives, close to the crossing of 2.7 to 6.8 MHz, and the margin was 28.5 to
43.2 degrees at mid-output after extraction. Raising the diode's conductance
was tried first on the schematic. Twice the diode and its standing current
gave 63.4 and 70.8 degrees at tt and ss_hot, but the loop gain halved, the
common-mode error rose to 22.9 and 39.0 mV against at most 20, and the stage
latched at mid-output. Twice the whole sensing amplifier kept the error but
gave only 39.1 degrees at ff_cold and drew 82.9 uA there, against at most 80.

The loop is therefore compensated by a MIM capacitor of 21 by 21 um (0.66 pF)
from each output to cmfb, a Miller capacitor across the load devices. The
design with the equal-length load draws it 30 by 14.7 um, of the same area. It
moves the dominant pole to cmfb and splits the output's pole away from it,
and the common-mode error is unchanged, because the loop gain at low
frequency is. The differential signal leaves cmfb still, so the outputs see
the capacitors as load. The schematic runs that chose the size are listed in
the following table (trim bench at codes 28, 25 and 30, typical
capacitors).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Miller capacitor (fF)
     - CM margin tt (deg)
     - CM margin ss_hot (deg)
     - CM margin ff_cold (deg)
     - Phase margin tt (deg)
     - Phase margin ss_hot (deg)
     - UGF ss_hot (MHz)
   * - none
     - 37.0
     - 45.5
     - 30.4
     - 50.2
     - 55.2
     - 9.18
   * - 200 (ideal)
     - 54.6
     - 64.0
     - 46.3
     - 54.8
     - 59.5
     - 7.93
   * - 400 (ideal)
     - 66.9
     - 76.9
     - 57.8
     - 58.4
     - 63.0
     - 6.96
   * - 489 (MIM, 18 by 18 um)
     - 71.2
     - 81.3
     - 62.0
     - 59.9
     - 64.3
     - 6.60
   * - 665 (MIM, 21 by 21 um)
     - 78.0
     - 88.0
     - 68.7
     - 62.3
     - 66.5
     - 5.99

The larger MIM was chosen so that the differential phase margin also holds
60 degrees at tt after extraction, which costs about 1 degree there. A
second break of the loop, at the gates of the four sense devices, reads 5 to
14 degrees less than the probe's break at the load gates (63.7 degrees at
ff_cold on the schematic), because the capacitor is a second path from cmfb
to the outputs. The inner loop through the capacitor and the sense devices
has a gain of at most 0.18, so it is stable on its own, and a common-mode
current step of 1 uA a side overshoots 0.2 to 0.3 %, against 25 % without
the capacitor (doc/design_review.rst, cases 54 and 61).

With the servo of the open-loop bench, the output difference runs free at
every frequency above 1 nHz. At the 0.3/0.9 V level the common-mode and
differential signals are coupled, and a free difference then feeds back
through cmfb, so that the loop gain read at 1 Hz was -1.9 at tt on the
schematic. The probe therefore holds the difference by the loop of gain one.
On the schematic at tt without compensation, a voltage injection alone gave a
loop gain 11 % smaller and lagging 26 degrees less than both injections at
3.2 MHz, because the gates that cmfb drives load the diode's impedance there,
so both injections are needed.

4. Tests
--------

tests/test_latch.py checks the least resistance in both orders, its sign, a
missing level and the latch bench against the trim bench's own resistances at
tt, code 20. tests/test_cmloop.py checks the general form against an ngspice
loop of known gain (a 40 dB stage of 10 kohm into 30 kohm and 10 pF) within
1e-6, and its crossing and margin against a one-pole hand calculation.
tests/test_recovery.py checks the settling time against a first-order step and
an ngspice RC step of 1 us (6.91 us to 1 %), the held value just inside and
outside 1 %, and runs that end elsewhere or at a rail. The loop-gain probe is
checked against the stand-in stage of tests/test_measure_routes.py (60.0 dB)
and against a DC transfer of the amplifier.

5. Supply ramp
--------------

benches/supply_ramp.py places the amplifier in the closed loop of gain 10 of
the recovery bench, with the source held at 0 V, and ramps the supply from 0 V
to the corner's supply in 10 us. The supply is then held for 20 us. The trim
pins follow the supply through their bits, while ibias (1 uA) and vocm
(0.6 V) are present from the start. The transient runs on the sparse solver in
steps of 20 ns. The figures are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - ramp_cm_final_mv
     - Output common mode at 30 us minus vocm (mV)
   * - ramp_cm_ripple_mv
     - Peak-to-peak output common mode from 20 to 30 us (mV)
   * - ramp_cm_settle_us
     - Time from the end of the ramp until the output common mode stays
       within 2 mV of its value at 30 us (us)
   * - ramp_vod_final_mv
     - Output difference at 30 us (mV)

A common mode that leaves the 2 mV band between 20 and 30 us prints no
settling time, and the bench then exits with 1. tests/test_supply_ramp.py
checks the settling time against a first-order return of 1 us (2.30 us to
2 mV from 20 mV) and against an ngspice RC step of 1 us (3.91 us to 2 mV from
0.1 V), a bump just inside and just outside the band, and a common mode that
oscillates with 10 mV over the last 10 us.

At ff_cold (ff, -40 C, 1.26 V) and the trimmed code 30, the bench gave the
figures in the following table on the schematic netlist and on the extracted
netlist of the sign-off run of Section 2, both with the Miller capacitors and
the beta-multiplier reference. The runs took 8 s and 131 s. Section 9 gives
both corners with the top-source reference.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Schematic
     - Extracted
   * - ramp_cm_final_mv
     - 2.16
     - 2.43
   * - ramp_cm_ripple_mv
     - 0.0007
     - 0.0006
   * - ramp_cm_settle_us
     - 0.40
     - 0
   * - ramp_vod_final_mv
     - 0.000
     - 0.90

The output common mode settles without ringing on both netlists. While the
supply passes about 0.7 V, the output difference swells to 31 mV on the
schematic and 42 mV after extraction (near 5.6 us and 5.7 us) and collapses
within 0.5 us, and the output common mode overshoots to 694 and 698 mV near
5.9 us. The loop pulls both back before the ramp ends. After the ramp the
common mode creeps towards its final value with a time constant of about
1.2 us, over 2.6 mV on the schematic and less after extraction, so the
extracted netlist stays inside the band from the end of the ramp. Before the
compensation the same runs gave 2.16 and 2.42 mV at the end.

6. Crossings
------------

This section and Sections 8 and 9 were run on the design before the output
branch and the common-mode sensing were changed (doc/reports/sizing.rst,
Sections 5 and 6). Section 10 holds the crossings of the present design.
The crossings of that design were run on the schematic netlist
(build/netlist/amplifier.spice, SHA-256 64737804a924, made from
build/design/amplifier.json, SHA-256 d98d7290caba). These are schematic runs,
made once and outside CI. Each bench held the code that it trims itself for
27 C and 1.2 V (no ``--code``), the latch bench from its prediction and the
trim bench from its search. Every run used one ngspice thread in a run folder
of its own under /tmp/final_confirm, with at most two runs side by side on a
machine shared with other jobs (load average 9 to 14 on 8 cores). The times
are wall-clock times of the whole command, prediction included. The trim
bench was also run at the three corners with typical capacitors, as the
reference for the capacitor corners. The runs were::

   python3 benches/trim.py --netlist build/netlist/amplifier.spice --process tt --temp 27 --vdd 1.2 --dir /tmp/final_confirm/trim_tt
   python3 benches/trim.py --netlist build/netlist/amplifier.spice --process ss --temp 125 --vdd 1.14 --dir /tmp/final_confirm/trim_ss_hot
   python3 benches/trim.py --netlist build/netlist/amplifier.spice --process ff --temp -40 --vdd 1.26 --dir /tmp/final_confirm/trim_ff_cold
   python3 benches/trim.py --netlist build/netlist/amplifier.spice --process ff --temp -40 --vdd 1.26 --capacitors bcs --dir /tmp/final_confirm/trim_ff_cold_bcs
   python3 benches/trim.py --netlist build/netlist/amplifier.spice --process ss --temp 125 --vdd 1.14 --capacitors wcs --dir /tmp/final_confirm/trim_ss_hot_wcs
   python3 benches/latch.py --netlist build/netlist/amplifier.spice --process ff --temp 125 --vdd 1.14 --dir /tmp/final_confirm/latch_ff_125_1v14
   python3 benches/latch.py --netlist build/netlist/amplifier.spice --process ss --temp -40 --vdd 1.14 --dir /tmp/final_confirm/latch_ss_m40_1v14

The trim bench with typical capacitors gave the figures in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Latch, predicted, best and trimmed code
     - 28, 27, 27, 24
     - 26, 25, 25, 22
     - 31, 30, 30, 27
   * - code_error_lsb, code_error_signed_lsb
     - 0, 0
     - 0, 0
     - 0, 0
   * - Gain at mid-output (dB)
     - 70.94
     - 65.92
     - 72.14
   * - Gain over the swing (dB)
     - 57.54
     - 51.04
     - 56.84
   * - Least output resistance (Mohm)
     - 16.55
     - 9.95
     - 12.52
   * - Unity-gain frequency (MHz)
     - 8.24
     - 6.41
     - 10.12
   * - Phase margin (deg)
     - 66.2
     - 66.4
     - 65.6
   * - Supply current (uA)
     - 45.79
     - 38.35
     - 57.60
   * - Common-mode error (mV)
     - 4.36
     - 17.12
     - 16.74
   * - Common-mode phase margin (deg)
     - 79.6
     - 89.7
     - 69.6
   * - gain_method_gap_db
     - 1.3e-5
     - 4.7e-8
     - 9.6e-6
   * - Run time (s)
     - 16.1
     - 15.1
     - 12.2

The search found the predicted code at every corner, and no level latches.
Every figure of the table meets its row of signoff/amplifier.limits.toml
except the gain over the swing at ss_hot, which is 51.04 dB against at least
54 dB.

The crossings gave the results in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 20 40 12

   * - Crossing
     - Run
     - Result
     - Time (s)
   * - Fast and hot at low supply (ff, 125 C, 1.14 V)
     - latch bench, code 27
     - 14.52 Mohm at least, no level latches
     - 5.5
   * - Slow and cold (ss, -40 C, 1.14 V)
     - latch bench, code 22
     - 12.70 Mohm at least, no level latches
     - 136
   * - Low capacitors at ff_cold (cap_bcs)
     - trim bench, code 27
     - common-mode margin 67.1 degrees (limit 45), unity-gain frequency
       10.48 MHz, phase margin 64.8 degrees, 12.52 Mohm at least, no level
       latches
     - 13.0
   * - High capacitors at ss_hot (cap_wcs)
     - trim bench, code 22
     - unity-gain frequency 6.20 MHz (limit 5), phase margin 67.1 degrees,
       common-mode margin 92.2 degrees, 9.95 Mohm at least, no level latches
     - 14.2

Every crossing passes. The capacitor corners move no DC figure, so the codes,
gains, resistances, supply current and common-mode error equal those of the
typical runs. Low capacitors cost 2.5 degrees of common-mode margin at
ff_cold, and high capacitors cost 0.21 MHz of unity-gain frequency at ss_hot.

The slow and cold crossing passes on the last of the bench's three solvers
only. With KLU and 100 source steps, source stepping failed at all seven
levels and ngspice fell back to its transient operating point, which the
bench refuses. Those levels read 154 to 166 Mohm, close to the mid level's
166 Mohm at every level, so the transient operating point did not hold the
level. The sparse solver with 100 source steps found the mid level alone,
again through the transient operating point, and stopped at the other six
with a timestep too small. The third solver, ngspice's default gmin
stepping, then converged at every level, and most of the 136 s went to the
second solver. The model's drift table places the latch code there 2 codes
below its code at 27 C (Sizing of the amplifier, doc/reports/sizing.rst,
Section 4.1), against a guard of 3.

On the intermediate design (upper load device 2/2 um with 6 fingers,
one-finger reference, guard 2) the slow and cold crossing failed at code 29.
Its last solver found four of the seven levels, so that row gave no figure.
The design with the beta multiplier failed the same crossing after extraction,
where only ngspice's transient operating points, which the bench refuses, gave
readings (-34 to -62 Mohm). The passives of the front end are not built, so
their crossings are not run.

7. Run time
-----------

On the extracted netlist each operating point is found by source stepping in
100 steps, and each AC analysis finds its own, so the trim bench's
measurement deck holds 24 of them. KLU makes each step about five times
faster than ngspice's default sparse solver, to the same figures within
1e-5. The runs that set the solvers are listed in the following table (one
core, extracted netlist of an earlier sign-off run).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Deck
     - Sparse (s)
     - KLU (s)
     - From the model's nodes (s)
   * - Trim measurement, tt sample 1
     - 272
     - 50
     -
   * - Latch bench, ff_cold sample 1
     - 84
     - 15
     -
   * - Operating point of the prediction, ff_cold sample 1
     - 3.5
     -
     - 1.4 (KLU)
   * - Recovery operating point, ff_cold
     - 100 (gmin stepping)
     - failed
     - 10 (sparse)

KLU failed the recovery transient and some source stepping of latched decks
(9 of the 20 ff_cold samples of the latch bench), so the sparse solver stands
behind it, and the transients run on the sparse solver alone. The recovery
deck starts from the model's operating point at the held output, because at
ff_cold source stepping failed and ngspice's transient operating point ran
past the bench's 15 minutes in a sign-off run. The prediction's model search
brackets the latch code in steps that double from the process's code, which
took tt sample 1 (6 codes from its process) from 11 to 6 solves of the model
and from 18.6 to 6.8 s.

A clean-clone run of .ci/run at ba471a9 under ``taskset -c 0,1`` took 50 min
24 s: 7 min 35 s of pytest, 39 min of the specification's checks (trim bench
17 min, latch bench 19 min) and 57 s of faults. The run at bad3465, with KLU
and without the later changes, took 49 min 51 s. Before KLU a run on two cores
(at bec50a8, beside another run on the other six) had started only 3 of the
latch bench's 60 runs after 64 minutes. At ba471a9 one test of the model
against the schematic took 175 s of the pytest time, because every deck of its
ideal tail source failed source stepping with both solvers. It now starts with
ngspice's gmin stepping and takes 24 s.

At e08d45e the same two-core run took 41 min 41 s: 4 min 13 s of pytest,
33 min of the specification's checks and 67 s of faults. Each bench run on the
extracted netlist took the time in the following table in that run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Bench
     - Runs
     - Median (s)
     - Range (s)
   * - Trim
     - 23
     - 72
     - 64 to 109
   * - Latch
     - 60
     - 19
     - 15 to 111
   * - Recovery
     - 3
     - 94
     - 91 to 110

8. Temperature sweep
--------------------

The latch bench was run on the schematic netlist of the final design from -40
to 125 C, at ss and 1.14 V and at ff and 1.26 V, under the conditions of
Section 6. These are schematic runs, made once and outside CI. Each run held
the code that the bench predicts at 27 C and 1.2 V, 22 at ss and 27 at ff.
The runs were::

   python3 benches/latch.py --netlist build/netlist/amplifier.spice --process ss --temp TEMP --vdd 1.14 --dir /tmp/final_confirm/sweep_ss_TEMPC
   python3 benches/latch.py --netlist build/netlist/amplifier.spice --process ff --temp TEMP --vdd 1.26 --dir /tmp/final_confirm/sweep_ff_TEMPC

The least output resistance over the seven levels and the time of each run
are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Temperature (C)
     - ss, 1.14 V, code 22 (Mohm)
     - time (s)
     - ff, 1.26 V, code 27 (Mohm)
     - time (s)
   * - -40
     - 12.70
     - 125
     - 12.52
     - 4.3
   * - -20
     - 13.37
     - 116
     - 13.52
     - 3.7
   * - 0
     - 13.96
     - 3.5
     - 14.32
     - 3.4
   * - 20
     - 14.36
     - 3.5
     - 15.02
     - 3.4
   * - 40
     - 14.37
     - 4.4
     - 15.55
     - 4.4
   * - 60
     - 13.82
     - 3.5
     - 15.78
     - 3.6
   * - 80
     - 12.75
     - 3.9
     - 15.52
     - 3.6
   * - 100
     - 11.45
     - 3.1
     - 14.38
     - 3.1
   * - 120
     - 10.23
     - 3.2
     - 11.35
     - 3.2
   * - 125
     - 9.95
     - 3.5
     - 10.23
     - 3.4

Every run exited with 0 and printed latched_levels = 0, so no level latches
at any temperature. The least resistance always lies at the 0.3 and 0.9 V
levels. It peaks near 40 C at ss (14.37 Mohm) and near 60 C at ff
(15.78 Mohm), and is lowest at 125 C (9.95 and 10.23 Mohm). At ss and -40
and -20 C only the third solver found the levels, as at the crossing of
Section 6, which explains the runs of about 2 minutes. The -40 C run repeated
that crossing in a folder of its own and gave the same figures. Every other
run converged with KLU, the first solver.

On the intermediate design the runs at ss and -40 and -20 C failed, and the
other runs gave 8.13 to 11.71 Mohm with no latched level.

9. Supply ramp at both corners
------------------------------

The supply-ramp bench of Section 5 was run on the schematic netlist of the
final design at ff_cold and at ss_hot, under the conditions of Section 6, at
the code that the bench predicts at 27 C and 1.2 V. These are schematic runs,
made once and outside CI. The runs were::

   python3 benches/supply_ramp.py --netlist build/netlist/amplifier.spice --process ff --temp -40 --vdd 1.26 --dir /tmp/final_confirm/ramp_ff_cold
   python3 benches/supply_ramp.py --netlist build/netlist/amplifier.spice --process ss --temp 125 --vdd 1.14 --dir /tmp/final_confirm/ramp_ss_hot

The printed figures are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ff_cold, code 27
     - ss_hot, code 22
   * - ramp_cm_final_mv
     - -0.0846
     - 3.066
   * - ramp_cm_ripple_mv
     - 0.000009
     - 0.000001
   * - ramp_cm_settle_us
     - 0
     - 0
   * - ramp_vod_final_mv
     - 0.000
     - 0.000
   * - Run time (s)
     - 8.7
     - 5.1

The output common mode settles at both corners, and both runs exit with 0.
Its final value equals the trim bench's common mode at mid-output (599.915
and 603.066 mV, Section 6). At ff_cold the output difference swells to
168 mV near 6.16 us, while the supply passes about 0.78 V, and the common
mode overshoots to 701 mV near 6.48 us. The difference is back below 1 mV by
6.76 us, and the common mode enters the 2 mV band of its final value at
9.38 us. At ss_hot the output difference stays below 1 uV, and the common
mode peaks at 609 mV near 8.21 us and enters the band at 9.25 us. When the
ramp stops, the common mode dips by 0.22 mV at ff_cold and 0.29 mV at
ss_hot, well inside the band, and returns to within 0.05 mV in 0.63 and
1.31 us. The intermediate design ended at -0.317 and 5.644 mV, with a peak
difference of 159 mV at ff_cold.

10. Crossings of the present design
-----------------------------------

The crossings were run again on the schematic netlist of the present design
(build/studies/final_trim/amplifier.spice, SHA-256 c2cfbce52b78), once and
outside CI, with one ngspice thread per run and at most two runs side by
side on a machine shared with other jobs. Each bench held the code that it
trims itself for 27 C and 1.2 V. The runs were (each with ``--dir`` in
build/studies/crossings)::

   python3 benches/trim.py --netlist build/studies/final_trim/amplifier.spice --process ff --temp -40 --vdd 1.26 --capacitors bcs
   python3 benches/trim.py --netlist build/studies/final_trim/amplifier.spice --process ss --temp 125 --vdd 1.14 --capacitors wcs
   python3 benches/latch.py --netlist build/studies/final_trim/amplifier.spice --process ff --temp 125 --vdd 1.14
   python3 benches/latch.py --netlist build/studies/final_trim/amplifier.spice --process ss --temp -40 --vdd 1.14
   python3 benches/latch.py --netlist build/studies/final_trim/amplifier.spice --process ss --temp -40 --vdd 1.14 --seed 14
   python3 benches/latch.py --netlist build/studies/final_trim/amplifier.spice --process ss --temp -40 --vdd 1.14 --seed 18
   python3 benches/latch.py --netlist build/studies/final_trim/amplifier.spice --process ff --temp 125 --vdd 1.14 --seed 3
   python3 benches/supply_ramp.py --netlist build/studies/final_trim/amplifier.spice --process ff --temp -40 --vdd 1.26
   python3 benches/supply_ramp.py --netlist build/studies/final_trim/amplifier.spice --process ss --temp 125 --vdd 1.14

The printed figures are listed in the following table. The seeds are the samples
whose model drift is the worst of the sizing report's Section 4.3: seeds 14
and 18 at ss, -40 C and 1.14 V, and seed 3 at ff, 125 C and 1.14 V.

.. list-table::
   :header-rows: 1
   :widths: 40 45 15

   * - Run
     - Figures
     - Time, s
   * - trim, ff_cold, best-case capacitors
     - code 27, gain 73.7 / 61.4 dB, UGF 10.24 MHz, phase margin 64.7
       degrees, common-mode error 7.8 mV, common-mode phase margin 80.0
       degrees
     - 15.9
   * - trim, ss_hot, worst-case capacitors
     - code 22, gain 68.8 / 56.3 dB, UGF 6.07 MHz, phase margin 66.5
       degrees, common-mode error 5.7 mV, common-mode phase margin 98.6
       degrees
     - 16.6
   * - latch, ff, 125 C, 1.14 V
     - code 27, least output resistance 22.2 Mohm, no level latched
     - 4.7
   * - latch, ss, -40 C, 1.14 V
     - code 22, no figure: the third solver finds levels 4, 3, 2, 6 and 7
       (20.8 to 195 Mohm) but no operating point at levels 5 and 1
     - 188.7
   * - latch, ss, -40 C, 1.14 V, seed 14
     - code 15, no figure, as above
     - 212.9
   * - latch, ss, -40 C, 1.14 V, seed 18
     - code 15, no figure, as above
     - 247.9
   * - latch, ff, 125 C, 1.14 V, seed 3
     - code 33, least output resistance 24.2 Mohm, no level latched
     - 5.8
   * - supply ramp, ff_cold
     - code 27, common mode settles (final -0.77 mV, settle 0 us)
     - 6.5
   * - supply ramp, ss_hot
     - code 22, common mode settles (final 1.28 mV, settle 0 us)
     - 4.8

The capacitor corners move the phase margin by less than 1 degree and the
unity-gain frequency by less than 0.4 MHz. At ss, -40 C and 1.14 V the
bench finds no operating point at two of the seven levels with any of its
solvers, so that crossing has no verdict on the schematic
(signoff/pending, project:study:ss_cold_samples). The model holds 20.8 Mohm
there for the nominal design.

11. Offset, rejection and noise
-------------------------------

The trim bench also prints the input offset, the supply and common-mode
rejection and the input-referred noise at mid-output. They are defined in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Definition
   * - offset_mv
     - Input difference that the servo holds at the mid level, where the
       output difference is 0, signed (mV). It is left out where the mid
       level latches or the servo does not hold it.
   * - psrr_db, cmrr_db
     - Differential gain at 1 Hz over the gain from the supply, and from the
       input common mode, to the output difference, at the mid level (dB).
       Like the gains they turn negative where the run cannot be trusted.
   * - noise_1k_nv
     - Output noise density of an ngspice noise analysis at the mid level,
       over the differential gain vod/vid of the open-loop response, at
       1 kHz (nV/rtHz).
   * - noise_floor_nv, flicker_corner_khz
     - Least input-referred density from 1 Hz to 100 MHz, taken as the white
       floor, and the frequency below it at which the density squared is
       twice the floor's (kHz).

Offset, psrr and cmrr are printed at every run. Noise is printed at the
corners only and comes from a second ngspice run at the mid level, because
KLU has no noise analysis and the sparse solver is needed there. A failed
noise run leaves its figures out and the other figures standing. The nominal
netlist is symmetric, so psrr and cmrr measure the mismatch of a sample and,
after extraction, the layout's asymmetry. A rejection above 140 dB is not
printed, because the tt schematic without mismatch gives 186 dB of psrr and
200 dB of cmrr from the solver's tolerances alone.

The extracted netlist gave the figures in the following table, each at its
own trimmed code (24, 22 and 27 at the corners, 20, 26 and 25 for the
samples). Samples print no noise.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - tt, seed 1
     - tt, seed 2
     - tt, seed 3
   * - offset_mv
     - -0.046
     - -0.041
     - -0.052
     - -0.458
     - -0.371
     - -1.427
   * - psrr_db
     - 95.2
     - 97.7
     - 93.4
     - 84.7
     - 90.2
     - 90.7
   * - cmrr_db
     - 113.5
     - 121.7
     - 108.8
     - 96.5
     - 99.1
     - 98.9
   * - noise_1k_nv
     - 306.4
     - 367.2
     - 260.0
     - none
     - none
     - none
   * - noise_floor_nv
     - 32.9
     - 42.3
     - 26.4
     - none
     - none
     - none
   * - flicker_corner_khz
     - 81.5
     - 70.6
     - 91.4
     - none
     - none
     - none

At 1 kHz the noise is flicker noise of the input pair, the cross-coupled
pair and the lower load devices, and it misses the row's 300 nV/rtHz at tt
and ss_hot. The floor taken as the least density lies near 2.5 MHz, where
flicker noise still adds about 4 % in power, so the corner reads about 7 %
low. The added run time is two AC points at the mid level in every run (2 to
3 s on the extracted netlist at tt) and the noise run at each corner (7 s).

Each figure is checked by a second route on the schematic at tt, code 24,
in tests/test_measure_routes.py. The results are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 30 40 15 15

   * - Figure
     - Second route
     - Bench
     - Route
   * - offset_mv, seed 3
     - Open-loop DC sweep of the input difference in steps of 50 uV, the
       zero crossing of the output difference
     - 1.618
     - 1.624
   * - psrr_db, seed 3
     - DC steps of 10 mV on the supply and 2 uV on the input difference,
       with the servo replaced by fixed sources
     - 84.023
     - 84.023
   * - cmrr_db, seed 3
     - The same with 10 mV on the input common mode
     - 89.572
     - 89.574
   * - noise_floor_nv, nominal
     - Channel noise of the input pair, the lower load devices and the
       cross-coupled pair from their gm and gds, over the input gm of one side
     - 32.6
     - 30.2

The servo holds the output difference with a small current left in its
forcing source (-0.27 nA for seed 3), so the held input differs from the
open-loop crossing by that current over the stage's transconductance, 6 uV
for seed 3. The DC route of the rejection must inject the same current, since
without it the output difference of that sample sits 11 mV from the level and
psrr reads 0.55 dB lower. The hand calculation scales the PMOS channel noise
by the kit's fnto of 1.85 and takes gamma from 2/3 in saturation towards 1 in
the triode region of the lower load devices. It gives 0.86 of the simulated
floor in power, and the test's bar is 0.7 to 1.4, while the top current
sources add a few percent that it leaves out.
