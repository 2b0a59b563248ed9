.. ==============================================================================
.. sizing.rst
.. Sizing of the amplifier and its confirmation on the schematic
.. ==============================================================================

Sizing of the amplifier
=======================

1. Design
---------

The stage is the folded negative-resistance amplifier of the first cut
(doc/reports/first_cut.rst). Its load is an NMOS self-cascode whose lower and
upper devices have one length, the output branch carries about a sixth of the
input pair's current, and the trim DAC is referred to a copy of the top
source. The parts that the sizing step set, each against a row or a
requirement that an earlier cut missed, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 36 40

   * - Part
     - Size
     - Reason
   * - Load, lower device
     - 3/3 um, 4 fingers a side
     - Triode device from vss to X. Four fingers keep the conductance that
       the cross pair cancels small, so the motion of X over the swing spoils
       the cancellation less (Section 5).
   * - Load, upper device
     - 3/3 um, 2 fingers a side
     - The lower device's length, so the two thresholds track over
       temperature and process, and 3 um long for its intrinsic gain at the
       ends of the swing. The finger ratio, with the cross pair's size, holds
       the latch code within 2 codes over the grid (Section 4).
   * - Top source
     - upper device 8/16 um, 2 fingers a side
     - About 0.8 uA a side at tt, so the top source and the load both give
       more resistance at the ends of the swing (Section 5).
   * - Cross-coupled pair
     - 1/1 um, 6 fingers a side
     - Weak inversion. Its small capacitance at X keeps the pole at X near
       20 MHz at tt, so the phase margin stays at 70 degrees in the model.
   * - DAC reference
     - Four-finger copy of the top source from vbp, into a cascoded NMOS
       mirror of 4/4 um fingers (ref_diode, ref_cascode_diode, ref_mirror,
       ref_cascode), into the DAC diode (4 instances of 10 units)
     - The latch current follows the top current (Section 4). The cascode
       holds the mirror's drain near the diode's voltage at both supply ends.
   * - DAC
     - 72 base units and 63 codes of 1/4 um units
     - One LSB is 37 to 41 nA, about 1 % of the latch current. The latch
       code at 27 C and 1.2 V is 27, 29 and 32 at ss, tt and ff.
   * - Guard
     - 4 codes
     - Covers the worst mismatch sample's own drift over the grid (4 codes
       down) with the prediction's code error, which was 0 or -1 on every
       sample searched (Section 4.3).
   * - Common-mode sensing
     - NMOS halves 0.3/4 um, PMOS halves 0.15/4 um x6, references of two
       units each, cm_mirror_p 8/4 um
     - Six minimum-width PMOS fingers against the NMOS half, and the wider
       mirror, hold the output common-mode error within 8 mV at the three
       corners in the model (Section 6).
   * - cmfb replica
     - 3/3 um, 7 and 5 fingers, five units of standing current
     - Least common-mode error over the three corners in the model.
   * - Common-mode mirrors
     - cm_mirror_p 8/4 um, cm_mirror_n 2/4 um
     - Their mismatch moves the output common mode of a mismatch sample.
   * - Miller capacitors
     - 30 x 14.7 um MIM, about 0.67 pF each
     - Compensate the common-mode loop. Wide and short, so the two fit stacked
       over the block.

The sizes and their reasons are in design/amplifier.toml.

2. Sizing step
--------------

``python3 -m haavo size`` (haavo/size.py) reads the corners and limits of
signoff/amplifier.limits.toml and the sizes of design/amplifier.toml, and runs
the stage model of doc/reports/model.rst. At each process corner it trims at
27 C and 1.2 V by the trim step's own search, holds that code at the corner's
supply and temperature, and takes every figure of the trim bench. It then
finds the latch code at every point of the drift grid (tt, ss and ff; -40,
27 and 125 C; 1.14, 1.2 and 1.26 V) with the code of the same process held,
prints the drift table and writes everything to
build/design/amplifier.json. A grid point that the model cannot solve, or
whose latch edge lies outside the DAC's range, is printed as unsolved with
its point and counts as a drift past the guard. The netlist, the layout and
the xschem schematic and symbol (xschem/, written by
``python3 -m haavo.views.xschem``) are made from that file. The figures that
it holds are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - latch_code, best_code, trimmed_code
     - codes of the trim at 27 C and 1.2 V, trimmed = latch - 1 - guard
   * - drift.points
     - latch code and drift at each of the 27 grid points, or the failure of
       an unsolved point
   * - drift.worst_down, drift.worst_up, drift.within_guard
     - the most negative and most positive drift with their points, and
       whether every drift lies within the guard either way
   * - lsb_ua, ibase_ua, cross_current_ua
     - one LSB, the base current and the cross pair's current at the corner
   * - vx_v, vx_over_vt, triode_margin_v
     - node X, X in units of VT, and VGS - VTH - VX of the lower device
   * - eq4_ratio
     - Equation 4 of the paper on negative resistance with self-cascode
       transistors, at each level
   * - cross_vd_mv, cross_linear_mv
     - the cross pair's differential voltage and its ID/gm
   * - d_us, g_top_us, g_load_us
     - net conductance at X, and the top and load conductances at the output
       (side p, from the per-side form, which holds at mid-output only)
   * - headroom_*_v
     - VDS less 2 ID/gm of the top and load upper devices on the side nearer
       its rail, the input pair and the tail
   * - poles_mhz, rising_poles
     - the six lowest poles at mid-output, and the count of poles in the
       right half-plane over the levels
   * - figures, verdicts
     - the trim bench's figures from the model, and each row's worst corner
       against its limit

The whole step, with the 27 grid points, took 36 s on two cores
(``taskset -c 0,1`` on size.run with two workers, as ``haavo size`` runs on a
machine of two cores, on the design before the change of Section 5).

3. Results on the schematic
---------------------------

Each corner was trimmed once at 27 C and 1.2 V by the trim bench on the
schematic, from the model's prediction, and measured with that code at its own
supply and temperature::

   python3 benches/trim.py --netlist build/netlist/amplifier.spice --process tt --temp 27 --vdd 1.2
   python3 benches/trim.py --netlist build/netlist/amplifier.spice --process ss --temp 125 --vdd 1.14
   python3 benches/trim.py --netlist build/netlist/amplifier.spice --process ff --temp -40 --vdd 1.26

The results are listed in the following table, with the model's figures from
``python3 -m haavo size`` beside them. The search found the predicted code at
every corner, so the code error is 0. The runs used a copy of the netlist
in build/studies/final_trim.

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 10 10 10 10 14

   * - Figure
     - tt
     - tt model
     - ss_hot
     - ss_hot model
     - ff_cold
     - ff_cold model
     - limit
   * - latch / trimmed code
     - 29 / 24
     - 29 / 24
     - 27 / 22
     - 27 / 22
     - 32 / 27
     - 32 / 27
     -
   * - gain at mid-output, dB
     - 72.4
     - 72.5
     - 68.8
     - 68.7
     - 73.7
     - 73.9
     - 60
   * - gain over 0.3 to 0.9 V, dB
     - 61.0
     - 61.0
     - 56.3
     - 56.3
     - 61.4
     - 61.5
     - 54
   * - least output resistance, Mohm
     - 25.6
     - 25.6
     - 18.9
     - 18.9
     - 21.9
     - 22.0
     - 0.001
   * - unity-gain frequency, MHz
     - 8.04
     - 8.32
     - 6.28
     - 6.49
     - 9.90
     - 10.23
     - 5
   * - phase margin, deg
     - 65.9
     - 70.1
     - 65.8
     - 70.2
     - 65.5
     - 69.4
     - 60
   * - supply current, uA
     - 43.4
     - 43.4
     - 35.2
     - 35.2
     - 57.7
     - 57.7
     - 80
   * - output common-mode error, mV
     - 3.9
     - 3.9
     - 5.7
     - 5.5
     - 7.8
     - 7.7
     - 20
   * - common-mode phase margin, deg
     - 90.2
     -
     - 96.9
     -
     - 81.8
     -
     - 45


The model reads the phase margin 3.9 to 4.4 degrees high and the unity-gain
frequency 0.2 to 0.3 MHz high, in part because the tables hold no junction
capacitance. Every other figure agrees within 0.2 dB, 0.1 Mohm, 0.1 uA and
0.2 mV. The crossings and the temperature sweeps from -40 to 125 C on the
schematic (doc/reports/benches.rst, Sections 6, 8 and 9) were run on the
design before the change of Section 5, not on this one.

4. Latch-code drift
-------------------

4.1 Drift grid
~~~~~~~~~~~~~~

The code trimmed at 27 C and 1.2 V is held at every other point of the grid.
The model's latch code there, less the latch code at 27 C and 1.2 V of the
same process, is listed in the following table (``python3 -m haavo size`` on
the design of this report). The guard is 4 codes.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 10 10 10 10 10

   * - Process
     - -40 C, 1.14 V
     - -40 C, 1.2 V
     - -40 C, 1.26 V
     - 27 C, 1.14 V
     - 27 C, 1.2 V
     - 27 C, 1.26 V
     - 125 C, 1.14 V
     - 125 C, 1.2 V
     - 125 C, 1.26 V
   * - tt
     - -1
     - 0
     - 0
     - 0
     - 0
     - +1
     - 0
     - +1
     - +1
   * - ss
     - -2
     - -2
     - -1
     - 0
     - 0
     - 0
     - +1
     - +1
     - +1
   * - ff
     - 0
     - 0
     - +1
     - 0
     - 0
     - +1
     - -1
     - -1
     - -1

The worst drift down is -2 codes at ss, -40 C and 1.14 V, and the worst drift
up is +1 code (first at tt, 27 C and 1.26 V). Every point was solved.

In weak inversion, with equal thresholds, the lower load device carries the
input, cross and top currents and the upper device the top current alone, so
the lower device's conductance at X is Itop S1/S2 / VT and the cross current
that cancels it is n Itop S1/S2. A copy of the top source from the same bias
therefore follows the latch current, whatever else flows into X. With the
lower and upper devices of unequal lengths, their threshold difference over
n VT enters node X and moves with temperature and process, which no reference
of one temperature coefficient follows. These are the reasons for the
equal-length load and the top-source copy. They hold for the named sizes
only, because the cross pair's slope factor and moderate inversion leave a
term that depends on the size ratio (Sections 4.2 and 5.2).

4.2 Load and reference variants
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These variants were studied before the output branch of Section 5 was
chosen, so every row keeps the earlier top source (8/8 um upper device) and
cross pair (2/1 um). Each load geometry and reference was tried in the model by
benches/load_study.py, which builds the variant from the design file, centres
the DAC on the variant's latch current at tt, trims and measures the three
corners and solves the drift grid, with a guard of 4. The 2/2 um rows keep
the earlier bias mirror and cmfb standing current, every top-source copy is
this design's cascoded one, and each replica was scaled with its load and
tuned only in that design. The results are listed in the following table
(``python3 benches/load_study.py --tables``, its variants run again after the
reference was cascoded). The common-mode error is the largest of the three
corners.

.. list-table::
   :header-rows: 1
   :widths: 22 12 9 19 19 7 6 6

   * - Load (lower, upper), um
     - Reference
     - Latch current at tt, uA
     - Worst drift down
     - Worst drift up
     - Swing at tt, dB
     - PM at tt, deg
     - CM error, mV
   * - 2/2 x12, 4/4 x4 (before)
     - replica multiplier
     - 6.19
     - -12 (ss -40 C 1.26 V)
     - +10 (ss 125 C 1.14 V)
     - 58.2
     - 66.9
     - 17.2
   * - 2/2 x12, 4/4 x4
     - top copy
     - 6.19
     - -23 (tt -40 C 1.14 V), 6 unsolved
     - +28 (ss 125 C 1.26 V)
     - 57.7
     - 66.6
     - 11.1
   * - 2/2 x12, 2/2 x4
     - top copy
     - 13.19
     - -3 (tt 125 C 1.14 V)
     - +5 (ff -40 C 1.26 V)
     - 53.1
     - 74.1
     - 51.0
   * - 2/2 x12, 2/2 x6
     - top copy
     - 7.81
     - -2 (ss -40 C 1.14 V)
     - +2 (tt 125 C 1.14 V)
     - 53.9
     - 76.0
     - 19.5
   * - 2/2 x12, 2/2 x6
     - ibias copy
     - 7.81
     - -14 (ss -40 C 1.14 V), 1 unsolved
     - +17 (tt 125 C 1.26 V)
     - 53.8
     - 76.0
     - 14.1
   * - 2/2 x12, 2/2 x7
     - top copy
     - 6.41
     - -2 (ss -40 C 1.14 V)
     - +4 (tt 125 C 1.26 V)
     - 54.6
     - 76.7
     - 25.3
   * - 2/2 x12, 2/2 x8
     - top copy
     - 5.45
     - -3 (tt -40 C 1.14 V)
     - +5 (ss 125 C 1.2 V)
     - 55.5
     - 77.1
     - 18.9
   * - 2/2 x12, 2/2 x12
     - top copy
     - 3.40
     - -5 (ss -40 C 1.14 V)
     - +8 (ss 125 C 1.14 V)
     - 57.1
     - 78.6
     - 21.7
   * - 2/2 x16, 2/2 x8
     - top copy
     - 8.25
     - -2 (ss -40 C 1.14 V)
     - +4 (ff 125 C 1.26 V)
     - 52.8
     - 75.9
     - 27.5
   * - 3/3 x12, 3/3 x6
     - top copy
     - 8.12
     - -1 (tt 27 C 1.14 V)
     - +2 (ff -40 C 1.26 V)
     - 54.3
     - 68.3
     - 56.4
   * - 3/3 x8, 3/3 x4
     - top copy
     - 7.34
     - -1 (tt 125 C 1.14 V)
     - +2 (ff -40 C 1.26 V)
     - 56.3
     - 69.0
     - 22.6
   * - 3/3 x8, 3/3 x5 (before Section 5)
     - top copy
     - 5.60
     - -2 (ss -40 C 1.14 V)
     - +1 (tt 125 C 1.14 V)
     - 57.0
     - 70.2
     - 17.0
   * - 3/3 x8, 3/3 x5
     - replica multiplier
     - 5.60
     - -17 (ss 125 C 1.26 V), 9 unsolved
     - +22 (ss -40 C 1.14 V)
     - 57.1
     - 70.8
     - 32.0
   * - 3/3 x8, 3/3 x5
     - ibias copy
     - 5.60
     - -2 (ss -40 C 1.14 V)
     - +2 (ss 125 C 1.26 V)
     - 57.2
     - 70.1
     - 17.3
   * - 3/3 x8, 3/3 x6
     - top copy
     - 4.52
     - -2 (ss -40 C 1.14 V)
     - +3 (tt 125 C 1.14 V)
     - 57.7
     - 71.1
     - 18.4
   * - 4/4 x8, 4/4 x5
     - top copy
     - 5.80
     - -1 (tt 27 C 1.14 V)
     - +2 (ff -40 C 1.2 V)
     - 58.5
     - 61.4
     - 17.9
   * - 4/4 x12, 4/4 x6
     - top copy
     - 8.36
     - -1 (tt 27 C 1.14 V)
     - +3 (ff -40 C 1.2 V)
     - 55.8
     - 59.0
     - 45.1

The earlier load with its replica multiplier drifts -12 to +10 codes. With
the top-source copy it drifts further, because the threshold difference of
its unequal devices moves with temperature and the copy does not. With equal
lengths the size ratio sets what is left of the temperature term: at 2/2 um,
four upper fingers drift down at 125 C, eight drift up there, and six hold within
2 codes.

Three references were studied on that load. The replica multiplier
drifts -17 to +22 codes and leaves 9 points unsolved. A plain copy of ibias
gives -2 to +2 codes, nearly as close as the top-source copy, because the top
source is itself a copy of ibias through the PMOS reference. The top-source
copy is kept, because its reason holds whatever sets the top current, and it
needs no start-up. The 4/4 um loads gain up to 1.5 dB over the swing at tt
but fall to 59 to 61 degrees of phase margin in the model, which reads 3.4 to
3.8 degrees above the schematic.


4.3 Mismatch samples and the guard
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A mismatch sample drifts on its own, because a random threshold difference
between its load devices, or between the top-source copy and the DAC's
mirror, is followed by no shared reference and moves as 1/T. Its predicted
latch code and its drift over the grid, with its inferred threshold shifts
held in the model, were found for 20 samples at each process (seeds 1 to 20),
and the schematic was searched from each prediction::

   python3 benches/mismatch_study.py --process tt ss ff --seeds 1-20 --search --workers 3 --dir build/studies/mismatch_k1/run5 --out build/studies/mismatch_k1/search_all.csv

The results are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 24 30 30

   * - Process
     - Predicted latch codes at 27 C, 1.2 V
     - Worst drift down and up, codes
     - Code errors of the search
   * - tt
     - 22 to 35
     - -3, +3
     - 15 of 0, 5 of -1
   * - ss
     - 20 to 32
     - -4 (seeds 14 and 18, -40 C, 1.14 V), +3
     - 17 of 0, 3 of -1
   * - ff
     - 25 to 38
     - -4 (seed 3, 125 C, 1.14 V), +3
     - 17 of 0, 3 of -1

The guard must keep the held code below the latch code when the worst drift
and the worst positive code error meet. No error was positive, so a guard of
4 codes holds the worst samples one code below their latch code at the point
of their worst drift, with nothing to spare. The earlier design's study of 60
samples a process had found one error of +1 in 60 (doc/reports/prediction.rst,
Section 6), so this guard leaves no room for such a sample at -40 C and
1.14 V at ss. That point is not a sign-off corner, and the entry stands in
doc/design_review.rst. The 24 tt samples of a first run without the search
(seeds 1 to 24) gave the same spread, 22 to 35.

The reference was sized where the model's sensitivities put the spread. With
a copy of one finger into a 4/4 um NMOS mirror of one finger, the mirror's
threshold mismatch moved the latch code by 1.9 codes a mV, the largest term,
so the copy and the mirror have four fingers each. The cascode holds the
mirror's drain at the diode's voltage, because without it the copy's current
rose 3.2 % from 1.14 to 1.26 V (prediction.rst, Section 6.5).

The DAC's range brackets every sample's latch code at every point of the grid
(16 to 41) and the latch code of every nominal point (25 to 33). The lowest
trimmed code of a sample is 15, and the highest latch code leaves 22 codes
above it.

5. Gain over the swing
----------------------

5.1 What limits it
~~~~~~~~~~~~~~~~~~

At ss_hot the earlier output branch (top source 8/8 um upper device, load
3/3 um with 8 and 5 fingers, cross pair 2/1 um) gave 50.8 dB at the 0.3/0.9 V
level in the model and 50.7 dB after extraction. Taken side by side at that
level, each half of the output resistance was held down by one device:

- At the 0.3 V side, node X sits 16 mV lower than at the 0.9 V side, and the
  lower load device's conductance rises with it. The net conductance at X is
  then 7.7 uS against 0.9 uS at mid-output, so the load gives 4.8 Mohm.
- At the 0.9 V side, at 1.14 V, the top source's upper device has 0.23 V
  across it and its conductance is 312 nS against 27 nS at mid-output, so the
  top source gives 3.6 Mohm. Its self-cascode boosts it by 1.13 only, because
  the lower device's W/L is eight times the upper device's.

How far X moves is set by the load's upper device, whose intrinsic gain rises
with its length, and by how much current the lower device carries, because
the conductance that the cross pair cancels grows with it. Both sides
therefore gain from less current in the output branch, the top source's from
its own resistance and the load's from a smaller lower device. The cost is
the pole at X, where the upper device's transconductance falls with its
current, and the latch-code drift, which moves with the ratio of the load's
devices (Section 4).

5.2 Attempts
~~~~~~~~~~~~

Each attempt was run in the model by benches/swing_study.py
(``python3 benches/swing_study.py --tables``, run as two commands of four
variants each). It changes the named devices of the earlier output branch, whose
common-mode sensing it keeps, chooses the cmfb replica and its
standing current for the least common-mode error at the three corners,
centres the DAC on the latch current at tt, trims and measures each corner
with a guard of 4, and solves the drift grid. The attempts are listed in the
following table. The load's two devices keep one length in every attempt.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Attempt
     - Change
     - Result
   * - equal_length
     - none (the earlier output branch)
     - 50.8 dB at ss_hot
   * - top_boost
     - top source 8/4 um x1 under 8/4 um x4, so its self-cascode boosts by
       about 5 in weak inversion at about the earlier current
     - 49.6 dB at ss_hot. The upper device, now 4 um long, loses more
       resistance than the boost gives, and the drift widens to -3 and +4.
   * - top_boost_half
     - top source 8/8 um x1 under 8/16 um x4 (about 0.4 times the current,
       boost about 3), load 6 and 3 fingers
     - 54.9 dB at ss_hot, but the drift reaches -6 and +8 codes and ff_cold
       latches at its held code
   * - top_half
     - top upper device 8/16 um (half the current), load 6 and 3 fingers
     - 54.2 dB at ss_hot, drift -4 to +4
   * - top_half_low_x
     - as top_half, load 8 and 3 fingers, so X sits lower and the upper
       device has more VDS at the 0.3 V side
     - 53.6 dB at ss_hot, drift -3 to +3
   * - top_half_l4
     - as top_half, load 4/4 um with 4 and 2 fingers
     - 56.1 dB at ss_hot, but 59.3 degrees of phase margin at tt in the
       model, so below the limit on the schematic
   * - top_half_small
     - as top_half, load 4 and 2 fingers
     - 54.9 dB at ss_hot, drift -4 to +4, and the common-mode error at
       ff_cold spoils its gains
   * - top_half_small_cross (this design)
     - as top_half_small, cross pair 1/1 um x6
     - 55.5 dB at ss_hot, drift -2 to +1, 70.1 degrees at tt, but a
       common-mode error of 21.6 mV at ss_hot until the sensing of
       Section 6 was changed

A second negative resistance at the top source's low-voltage node (Section 5
of the paper on negative resistance with self-cascode transistors) was not
tried. The top source's lower device has about 140 uS there, so the second
pair would need several uA of its own and a trim of its own, and the narrower
cross pair met the aim without it.

The narrower cross pair does two things in the model. Its capacitance at X
falls, so the pole at X moves up and the phase margin returns to 70 degrees.
And the latch current rises from 3.0 to 3.9 uA at tt while the drift narrows
from -4 and +4 to -2 and +1 codes. Which term of the pair sets the second was
not separated. The figures of every attempt at the three corners are listed
in the following table (model, trimmed code, guard of 4, each attempt with
the common-mode sensing of the earlier design, Section 6). A gain in brackets
is spoiled by a common-mode error past 20 mV, and "latches" marks a corner
whose held code latches.


.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 10 10 10 10 8

   * - Variant, corner
     - Latch code
     - Gain mid-output, dB
     - Gain over the swing, dB
     - UGF, MHz
     - Phase margin, deg
     - CM error, mV
     - Supply, uA
     - Least Rout, Mohm
   * - equal_length, tt
     - 28
     - 68.8
     - 57.0
     - 8.46
     - 70.2
     - 4.0
     - 45.7
     - 15.7
   * - equal_length, ss_hot
     - 26
     - 64.2
     - 50.8
     - 6.57
     - 70.6
     - 16.3
     - 38.3
     - 9.7
   * - equal_length, ff_cold
     - 31
     - 70.5
     - 56.5
     - 10.40
     - 69.3
     - 17.0
     - 57.6
     - 12.1
   * - top_boost, tt
     - 34
     - 71.1
     - 58.3
     - 8.35
     - 70.2
     - 2.7
     - 44.2
     - 18.6
   * - top_boost, ss_hot
     - 31
     - 63.1
     - 49.6
     - 6.38
     - 71.3
     - 15.3
     - 36.8
     - 8.8
   * - top_boost, ff_cold
     - 37
     - 75.7
     - 58.0
     - 10.34
     - 68.9
     - 19.4
     - 55.8
     - 14.4
   * - top_boost_half, tt
     - 31
     - 73.6
     - 61.7
     - 7.95
     - 66.1
     - 3.0
     - 35.8
     - 29.0
   * - top_boost_half, ss_hot
     - 29
     - 63.5
     - 54.9
     - 5.86
     - 69.2
     - 10.0
     - 28.7
     - 17.9
   * - top_boost_half, ff_cold
     - 34
     - latches
     - latches
     - latches
     - latches
     - 21.8
     - 46.9
     - negative
   * - top_half, tt
     - 28
     - 72.0
     - 60.1
     - 8.13
     - 66.9
     - 2.3
     - 40.7
     - 23.3
   * - top_half, ss_hot
     - 26
     - 63.7
     - 54.2
     - 6.13
     - 68.9
     - 13.4
     - 33.4
     - 15.5
   * - top_half, ff_cold
     - 30
     - 80.0
     - 60.5
     - 10.17
     - 64.9
     - 18.4
     - 52.1
     - 19.5
   * - top_half_low_x, tt
     - 25
     - 69.3
     - 58.1
     - 7.87
     - 65.0
     - 4.5
     - 40.8
     - 19.1
   * - top_half_low_x, ss_hot
     - 23
     - 63.4
     - 53.6
     - 6.01
     - 66.4
     - 15.7
     - 33.5
     - 14.8
   * - top_half_low_x, ff_cold
     - 28
     - 72.4
     - 57.6
     - 9.73
     - 63.5
     - 16.6
     - 52.3
     - 14.7
   * - top_half_l4, tt
     - 32
     - 73.1
     - 61.9
     - 7.82
     - 59.3
     - 4.4
     - 40.5
     - 28.4
   * - top_half_l4, ss_hot
     - 30
     - 65.5
     - 56.1
     - 5.95
     - 60.9
     - 7.1
     - 33.2
     - 19.1
   * - top_half_l4, ff_cold
     - 34
     - (82.4)
     - (62.5)
     - 9.77
     - 57.1
     - 21.2
     - 51.9
     - 24.3
   * - top_half_small, tt
     - 29
     - 72.1
     - 60.6
     - 8.14
     - 67.4
     - 3.3
     - 40.4
     - 24.8
   * - top_half_small, ss_hot
     - 27
     - 63.8
     - 54.9
     - 6.12
     - 69.4
     - 8.1
     - 33.2
     - 16.9
   * - top_half_small, ff_cold
     - 31
     - (85.3)
     - (61.6)
     - 10.28
     - 64.9
     - 20.2
     - 51.8
     - 21.9
   * - top_half_small_cross, tt
     - 29
     - 72.8
     - 61.6
     - 8.30
     - 70.1
     - 5.4
     - 41.4
     - 27.2
   * - top_half_small_cross, ss_hot
     - 27
     - (69.2)
     - (55.5)
     - 6.49
     - 70.2
     - 21.6
     - 34.1
     - 17.1
   * - top_half_small_cross, ff_cold
     - 32
     - 74.2
     - 60.7
     - 10.20
     - 69.5
     - 14.7
     - 52.9
     - 20.1

The drift of every attempt over the grid, with the code of each process held
from 27 C and 1.2 V, is listed in the following table (codes).

.. list-table::
   :header-rows: 1
   :widths: 22 8 26 26 26

   * - Variant
     - Process
     - -40 C at 1.14, 1.2, 1.26 V
     - 27 C at 1.14, 1.2, 1.26 V
     - 125 C at 1.14, 1.2, 1.26 V
   * - equal_length
     - tt
     - -1, 0, 0
     - 0, 0, 0
     - +1, +1, +1
   * -
     - ss
     - -2, -2, -1
     - -1, 0, 0
     - +1, +1, +1
   * -
     - ff
     - 0, 0, 0
     - 0, 0, 0
     - +1, +1, +1
   * - top_boost
     - tt
     - -3, -2, -2
     - -1, 0, 0
     - +3, +3, +3
   * -
     - ss
     - -3, -3, -2
     - 0, 0, +1
     - +3, +3, +4
   * -
     - ff
     - -2, -2, -1
     - -1, 0, 0
     - +2, +3, +3
   * - top_boost_half
     - tt
     - -5, -5, -5
     - 0, 0, +1
     - +7, +7, +6
   * -
     - ss
     - -6, -6, -5
     - 0, 0, +1
     - +8, +7, +7
   * -
     - ff
     - -6, -5, -5
     - 0, 0, 0
     - +4, +4, +4
   * - top_half
     - tt
     - -4, -3, -3
     - 0, 0, 0
     - +4, +4, +4
   * -
     - ss
     - -4, -4, -4
     - 0, 0, 0
     - +4, +4, +4
   * -
     - ff
     - -3, -3, -2
     - 0, 0, +1
     - +3, +3, +3
   * - top_half_low_x
     - tt
     - -2, -1, -1
     - 0, 0, +1
     - +2, +2, +2
   * -
     - ss
     - -3, -2, -2
     - -1, 0, 0
     - +2, +3, +3
   * -
     - ff
     - -1, -1, 0
     - 0, 0, +1
     - +1, +1, +1
   * - top_half_l4
     - tt
     - -3, -3, -3
     - 0, 0, 0
     - +2, +2, +2
   * -
     - ss
     - -4, -4, -4
     - 0, 0, 0
     - +3, +3, +3
   * -
     - ff
     - -3, -3, -3
     - 0, 0, 0
     - +1, 0, 0
   * - top_half_small
     - tt
     - -4, -4, -4
     - 0, 0, 0
     - +3, +3, +3
   * -
     - ss
     - -4, -4, -4
     - 0, 0, 0
     - +4, +4, +4
   * -
     - ff
     - -4, -3, -3
     - 0, 0, 0
     - +2, +1, +1
   * - top_half_small_cross
     - tt
     - -1, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * -
     - ss
     - -2, -2, -1
     - -1, 0, 0
     - +1, +1, +1
   * -
     - ff
     - -1, 0, +1
     - -1, 0, 0
     - -2, -2, -2

With the common-mode sensing of Section 6 and its replica, the chosen
attempt gives 56.3 dB over the swing at ss_hot in the model (Section 3),
2.3 dB above the limit.

5.3 Mismatch samples at ss_hot and ff_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sign-off measures the gain rows of mismatch samples at tt only, so 20
samples (seeds 1 to 20) were run through the trim bench at ss_hot and at
ff_cold on the schematic::

   python3 benches/corner_samples.py --netlist build/studies/final_trim/amplifier.spice --corner ss_hot --seeds 1-20 --workers 2 --dir build/studies/samples/run --out build/studies/samples/ss_hot.csv
   python3 benches/corner_samples.py --netlist build/studies/final_trim/amplifier.spice --corner ff_cold --seeds 1-20 --workers 2 --dir build/studies/samples/run --out build/studies/samples/ff_cold.csv

Each sample was trimmed at 27 C and 1.2 V from its own prediction and
measured at the corner. The results are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ss_hot
     - ff_cold
   * - gain over 0.3 to 0.9 V, least, dB
     - 55.25 (seed 14)
     - 59.94 (seed 3)
   * - gain at mid-output, least, dB
     - 65.03 (seed 18)
     - 70.68 (seed 8)
   * - output common-mode error, largest, mV
     - 18.80 (seed 8)
     - 14.70 (seed 15)
   * - code error of the search
     - 0 on 18 samples, -1 on seeds 4 and 19
     - 0 on 18 samples, -1 on two

Every sample meets gain_swing at both corners, and every common-mode error
is within the bench's 20 mV.

6. Common-mode error
--------------------

The common-mode sensing is complementary: an NMOS and a PMOS device at each
output, each with its reference at vocm and a mirror into cmfb. Both devices
have convex characteristics, so the NMOS half pulls the common mode down and
the PMOS half pushes it up at the 0.3/0.9 V levels, and which one wins
depends on process, temperature and supply. The replica of the load stack
(its sizes and standing current) moves the common mode at every level alike,
so it can centre the error but not narrow it.

With the earlier sensing (NMOS 0.3/4 um, PMOS 1/4 um, references of two
units, cm_mirror_p 4/4 um) the model's error at the 0.3/0.9 V level, less its
error at mid-output, was -1.7 mV at tt, +14.0 mV at ss_hot and -16.7 mV at
ff_cold. Two terms add up in that spread:

- Supply. At the 0.9 V level the NMOS sensing device works in triode,
  because its drain (cmq, set by the PMOS mirror diode) sits at 0.47 to
  0.53 V. Its loss of gain there is 0.37 at ss_hot (1.14 V) and 0.10 at
  ff_cold (1.26 V). Holding the PMOS half's source at an ideal 1.2 V moved
  the two corners to +17.2 and -14.1 mV, and holding the mirror there as
  well to +10.3 and -9.1 mV.
- Process and temperature. The ratio of the two halves' excess currents at
  +-0.3 V runs from 0.89 (ss, 125 C) to 1.29 (ff, -40 C) in the model.

Widths of 0.3 to 8 um and lengths of 1 to 8 um for either half, and every
replica tried, left 27 to 46 mV between ss_hot and ff_cold. The mirror of
8/4 um lifts cmq by about 0.1 V, which removes most of the supply term, and
six minimum-width PMOS fingers (0.15/4 um) against the NMOS half narrow the
process term. The minimum-width PMOS devices gain about 7 mV at ff_cold
against 0.3/4 um devices of the same W/L in the kit's models, so the result leans
on how the models treat the narrowest devices at the corners. Minimum-width
NMOS halves as well gave 6.2, 6.5 and 5.6 mV on the earlier load, but the
bench's source stepping then failed at ff and -40 C, and each bench there
fell back to its slowest solver (about 8 minutes against 5 s), so the NMOS
halves stay at 0.3/4 um. The model's error of this design, at each corner's
process and temperature over the three supplies, is listed in the following
table (held code of the process, the level with the largest error, mV).

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - Process and temperature
     - 1.14 V
     - 1.2 V
     - 1.26 V
   * - tt, 27 C
     - +4.6
     - +3.9
     - +2.3
   * - ss, 125 C
     - +5.5
     - +7.3
     - +7.2
   * - ff, -40 C
     - +2.1
     - -3.4
     - -7.7

The replica of seven and five fingers with five standing units was then
chosen for the least error at the three corners: +3.9, +5.5 and -7.7 mV in
the model, and 3.9, 5.7 and 7.8 mV on the schematic (Section 3). Over the rest of the grid
the model's error runs from -35.4 to +14.5 mV. At 125 C it reaches -14 mV at
tt and -33 to -35 mV at ff, at every supply, where the gains of the trim
bench would be spoiled. No row is measured there (doc/design_review.rst).

Mismatch adds to it. The 20 ss_hot samples reach 18.8 mV and the 20 ff_cold
samples 14.7 mV (Section 5.3). The common-mode mirrors are 8/4 um and
2/4 um, because their mismatch moves the output common mode of a sample most.

7. Phase margin
---------------

The pole at X sets the phase margin. It moves with the load's upper device's
transconductance, which follows the top current, over the capacitance at X,
of which the lower device's gate-to-drain share, the upper device's gate and
the cross pair's gates are the larger parts. The top source at half the current,
with a load of six and three fingers, took the phase margin at tt from 70.2
to 66.9 degrees in the model, and with a 4/4 um load to 59.3 degrees
(Section 5.2). The 1/1 um cross pair returns it to
70.2 degrees in the model and 66.0 degrees on the schematic. After
extraction it is 64.0 degrees at tt (63.7 at ss_hot, the least), and the
unity-gain frequency is 5.88 MHz at ss_hot, against at least 5.

8. Sign-off run
---------------

The figures of this section are those of the layout of 8546.1 um2, before
the area work of Section 10. The datasheet (doc/datasheet/amplifier.rst)
quotes a later run on the layout of 8279.8 um2.

``signoff run signoff/amplifier.toml`` in the working tree of this design
signed off the extracted layout with the figures listed in the following
table. Lock, DRC, LVS and extraction passed, and the spec check met all 13
of its items. The 20 tt samples gave 70.4 to 73.2 dB at mid-output and 59.6
to 61.1 dB over the swing with a common-mode error of at most 13.8 mV, the
60 latch samples 16.7 to 25.9 Mohm, and the code error was 0 at the corners
and -1 or 0 on the samples. All four faults were caught, lower_device_shrunk
with -50.8 to -20.2 dB over the swing. The run ended SIGNOFF FAIL only
because signoff/pending still held the gain_swing row, which was then
removed. A clean-clone ``.ci/run`` of 1b29507 then gave SIGNOFF PASS in
16 min 24 s on eight cores, with the same figures except the gain_methods
difference (2.2e-5 dB at tt).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - latch / trimmed code
     - 29 / 24
     - 27 / 22
     - 32 / 27
     -
   * - gain at mid-output, dB
     - 71.8
     - 68.4
     - 72.9
     - 60
   * - gain over 0.3 to 0.9 V, dB
     - 60.8
     - 56.2
     - 61.1
     - 54
   * - least output resistance, Mohm
     - 25.1
     - 18.9
     - 21.4
     - 0.001
   * - unity-gain frequency, MHz
     - 7.53
     - 5.88
     - 9.27
     - 5
   * - phase margin, deg
     - 64.0
     - 63.7
     - 63.9
     - 60
   * - supply current, uA
     - 43.1
     - 35.0
     - 57.3
     - 80
   * - common-mode phase margin, deg
     - 87.9
     - 95.0
     - 79.2
     - 45
   * - output common-mode error, mV
     - 2.6
     - 4.2
     - 8.9
     - 20
   * - recovery after overload, us
     - 1.77
     - 1.77
     - 1.67
     - 5

The block's bounding box is 8546.1 um2 against the stretch limit of 4000.
Extraction takes 0.1 to 0.8 dB off the schematic's gains and about 2 degrees
off its phase margin.

9. Rows
-------

The state of each binding row after this design's sign-off run is listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Row
     - State
     - Least margin and its place
   * - gain_mid, gain_mid_mismatch
     - met
     - 68.4 dB at ss_hot, 70.4 dB on the tt samples
   * - gain_swing
     - met
     - 56.2 dB at ss_hot (Section 5)
   * - gain_swing_mismatch
     - met
     - 59.6 dB on the tt samples, and 55.25 dB on the least of the 20
       ss_hot samples on the schematic (Section 5.3)
   * - unity_gain_frequency, phase_margin
     - met
     - 5.88 MHz at ss_hot, 63.7 degrees at ss_hot
   * - latch_free, latch_free_mismatch
     - met
     - 18.9 Mohm at ss_hot, 16.7 Mohm on the samples
   * - supply_current
     - met
     - 57.3 uA at ff_cold
   * - common_mode_phase_margin, overload_recovery, gain_methods
     - met
     - 79.2 degrees, 1.77 us, 6.5e-6 dB

10. Layout area
---------------

The block is drawn in rows by haavo/layout/amplifier.py. Each row sits on a
0.8 um tap that it shares with at most one other row, the input pair and the DAC each
have a 0.8 um guard ring, and the vss and vdd straps run down the left and
right edges. The two MIM capacitors (30 x 14.7 um) lie over the rows and add
nothing to the box. The device sizes of design/amplifier.toml are kept in
every figure of this section.

10.1 Lower bound
~~~~~~~~~~~~~~~~

The cell boxes that the floorplan draws for each group are listed in the
following table, summed from Floorplan.width and Floorplan.height in
haavo/layout/amplifier.py for the devices and for Plan.dummies. The tap share
is 0.4 um over the width of every cell, half of a shared tap.

.. list-table::
   :header-rows: 1
   :widths: 34 12 18 18 18

   * - Group
     - Devices
     - Cells, um2
     - Dummies, um2
     - Tap share, um2
   * - DAC units (diodes, base, bits)
     - 75
     - 1779.6
     - 237.1
     - 378.7
   * - Bias and DAC reference
     - 10
     - 1204.5
     - 0
     - 68.8
   * - Common mode
     - 14
     - 765.2
     - 0
     - 88.8
   * - Top source
     - 4
     - 682.2
     - 42.0
     - 31.7
   * - Tail
     - 2
     - 437.5
     - 0
     - 19.2
   * - Load
     - 4
     - 178.4
     - 33.4
     - 20.5
   * - Input pair
     - 4
     - 97.9
     - 28.8
     - 16.2
   * - Logic and DAC switches
     - 18
     - 62.5
     - 0
     - 12.5
   * - Cross pair
     - 2
     - 39.2
     - 9.8
     - 9.2
   * - Sum
     - 133
     - 5247.1
     - 351.0
     - 645.7

The parts that the floorplan adds to the cells are listed in the following
table. The straps are taken over the least height that the bound allows at
the present width of 104.45 um.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Part
     - Area, um2
     - Basis
   * - Guard rings
     - 233.2
     - input pair 28.8, DAC 204.4, at their present inner boxes
   * - Straps
     - 179
     - 2.8 um of strap and gap over at least 64 um
   * - Well spacing
     - 13.6
     - 0.13 um over the width
   * - Cells, dummies and taps
     - 6243.8
     - previous table
   * - Lower bound
     - 6670
     -

The device cells alone take 5247.1 um2, so the stretch row of 4000 um2 is out
of reach with these sizes and this MOS cell, whatever the floorplan. The long
gates set most of it. A 1/4 um DAC unit is 5.3 x 2.13 um, and the 0.15/4 um
fingers of the common-mode PMOS are 4.44 um apart for 0.6 um2 of gate each.

10.2 Attempts
~~~~~~~~~~~~~

Each attempt changed haavo/layout/amplifier.py or haavo/layout/primitives.py
and was measured by ``python3 -m haavo views`` and ``signoff run
signoff/amplifier.toml --only drc,lvs,lef,pex`` (figure amplifier.area_um2).
A kept attempt also passed ``python3 -m haavo.checks.klayout_lvs`` (match, 69
devices), ``python3 -m haavo.checks.rules`` (0 markers), the 107 tests of
tests/test_layout.py, test_lef.py, test_primitives.py and
test_klayout_lvs.py, and ``git apply --check`` of every fault patch. The
attempts are listed in the following table in the order in which they were
made, each on top of the kept ones before it.

.. list-table::
   :header-rows: 1
   :widths: 6 44 14 36

   * - No.
     - Change
     - Area, um2
     - Outcome
   * - 0
     - none (the sign-off layout of Section 8)
     - 8546.1
     - 104.45 x 81.82 um
   * - 1
     - Row width searched from the widest device to 4 times that in
       0.25 um steps, with ASPECT 10 instead of 3
     - 8546.1
     - Not kept. The search chose the same width, and the layout took 15 s
       to build instead of 3 s.
   * - 2
     - The input pair's ring is left open at the top, where the DAC ring's
       bottom side closes it
     - 8462.5
     - Kept. One 0.8 um band less in height.
   * - 3
     - Packed PMOS placed beside the input pair's ring, outside it, with the
       rail no longer counted against the row's tracks
     - 8462.5
     - Not kept. One inverter moved and no row was freed. A 3.13 um row holds
       7 tracks, and the input and cross pair take 6 nets. The common-mode
       PMOS bring 2 or 3 nets each, and cm_ref_p (54.2 um) is longer than
       either side beside the ring (about 40 um).
   * - 4
     - A flipped row that follows a ring side abuts it, without ROW_GAP
     - 8352.9
     - Kept. Three gaps of 0.35 um less. The last row of a ringed section
       already abutted the ring's top side.
   * - 5
     - ROW_GAP from 0.35 to 0.21 um (Mn.b), with the gap between two PMOS
       rows filled with pSD to avoid pSD.b
     - 8279.8
     - Kept. Five gaps of 0.14 um less.

Three changes were weighed and not made. A narrower DAC is wider than it
saves, because one base (40.3 um) or diode (44.7 um) a row with its end
dummies gives 12 rows where there are now 6, and the diode rows (100.04 um)
already set the block's width. Folding the 66.4 um ref_top_upper into more
rows would only lower the least width, which the DAC sets higher. A PMOS cell
with its diffusion 0.105 um from its sides (Act.b) instead of 0.31 um (NW.c)
would take about 0.4 um off every PMOS cell, but a lone cell would then fail
NW.c, which tests/test_primitives.py checks with the kit's deck.

10.3 Result
~~~~~~~~~~~

The kept layout is 104.45 x 79.27 um, 8279.8 um2, against the lower bound of
6670 um2 and the stretch row of 4000 um2. The cells and dummies fill 68 % of
it. The largest remaining loss is the input pair's section, 7.86 um of the
full width for about 200 um2 of cells and ring, because the PMOS that fit
beside the ring exceed its tracks (attempt 3). The extracted rows of
Section 8 were measured on the 8546.1 um2 layout and were not rerun on this
one.
