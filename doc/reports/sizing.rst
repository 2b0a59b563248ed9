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
upper devices have one length, and the trim DAC is referred to a copy of the
top source. The parts that the sizing step set, each against a row or a
requirement that an earlier cut missed, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 36 40

   * - Part
     - Size
     - Reason
   * - Load, lower device
     - 3/3 um, 8 fingers a side
     - Weak-inversion triode device from vss to X. Node X sits at 2.6 to
       3.4 VT at the three corners.
   * - Load, upper device
     - 3/3 um, 5 fingers a side
     - The lower device's length, so the two thresholds track over
       temperature and process, and 3 um long for its intrinsic gain at the
       ends of the swing (Section 5).
   * - Top source
     - 2 uA a side, upper device 8/8 um
     - Half the input current, so the output resistance doubles.
   * - DAC reference
     - Four-finger copy of the top source from vbp, into a cascoded NMOS
       mirror of 4/4 um fingers (ref_diode, ref_cascode_diode, ref_mirror,
       ref_cascode), into the DAC diode (4 instances of 13 units)
     - The latch current follows the top current (Section 4). The cascode
       holds the mirror's drain near the diode's voltage, so the copy reaches
       the DAC within 0.5 % at 27 C at both supply ends, and within 1.5 % at
       125 C.
   * - DAC
     - 72 base units and 63 codes of 1/4 um units
     - One LSB is 54 to 59 nA, about 1 % of the latch current. The latch
       code at 27 C and 1.2 V is 26, 28 and 31 at ss, tt and ff.
   * - Guard
     - 4 codes
     - Covers the worst mismatch sample's own drift over the grid (3 codes
       down) and the largest positive code error of the prediction (1 code),
       Section 4.3.
   * - cmfb replica
     - 3/3 um, 6 and 6 fingers, three units of standing current
     - Least common-mode error over the three corners in the model
       (Section 6).
   * - Common-mode mirrors
     - cm_mirror_p 4/4 um, cm_mirror_n 2/4 um
     - Their mismatch moved the output common mode of a mismatch sample by
       0.6 to 0.8 mV a mV (Section 6).
   * - Miller capacitors
     - 30 x 14.7 um MIM, about 0.67 pF each
     - Compensate the common-mode loop. Wide and short, so the two fit stacked
       over the block.

The start-up circuit of the earlier replica multiplier is gone, because the
copy of the top source is biased from vbp, which ibias sets, and has no
state without current. The sizes and their reasons are in
design/amplifier.toml.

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
machine of two cores, on the design of this report).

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
every corner, so the code error is 0.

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
     - 28 / 23
     - 28 / 23
     - 26 / 21
     - 26 / 21
     - 31 / 26
     - 31 / 26
     - 
   * - gain at mid-output, dB
     - 68.8
     - 68.8
     - 64.2
     - 64.2
     - 70.2
     - 70.5
     - 60
   * - gain over 0.3 to 0.9 V, dB
     - 57.0
     - 57.0
     - 50.8
     - 50.8
     - 56.4
     - 56.5
     - 54
   * - least output resistance, Mohm
     - 15.7
     - 15.7
     - 9.72
     - 9.74
     - 12.0
     - 12.1
     - 0.001
   * - unity-gain frequency, MHz
     - 8.18
     - 8.46
     - 6.36
     - 6.57
     - 10.1
     - 10.4
     - 5
   * - phase margin, deg
     - 66.5
     - 70.2
     - 66.8
     - 70.6
     - 65.9
     - 69.3
     - 60
   * - supply current, uA
     - 45.7
     - 45.7
     - 38.3
     - 38.3
     - 57.5
     - 57.6
     - 80
   * - output common-mode error, mV
     - 4.0
     - 4.0
     - 16.4
     - 16.3
     - 17.0
     - 17.0
     - 20
   * - common-mode phase margin, deg
     - 79.6
     - 
     - 89.7
     - 
     - 69.6
     - 
     - 45

The model reads the phase margin 3.4 to 3.8 degrees high and the unity-gain
frequency 0.2 to 0.4 MHz high, in part because the tables hold no junction
capacitance. Every other figure agrees within 0.5 dB, 0.1 uA and 0.2 mV. The
crossings and the temperature sweeps from -40 to 125 C on the schematic
(doc/reports/benches.rst, Sections 6, 8 and 9) were run with a guard of 3,
so with the code held one code nearer the latch than this design holds it,
and no level latches in any of them.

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
     - 0
     - +1
     - +1
     - +1
   * - ss
     - -2
     - -2
     - -1
     - -1
     - 0
     - 0
     - +1
     - +1
     - +1
   * - ff
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - +1
     - +1
     - +1

The worst drift down is -2 codes at ss, -40 C and 1.14 V, and the worst drift
up is +1 code at 125 C. Every point was solved.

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
term that depends on the size ratio (Section 4.2).

4.2 Load and reference variants
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each load geometry and reference was tried in the model by
benches/load_study.py, which builds the variant from the design file, centres
the DAC on the variant's latch current at tt, trims and measures the three
corners and solves the drift grid, with a guard of 4. The 2/2 um rows keep
the earlier bias mirror and cmfb standing current, every top-source copy is
this design's cascoded one, and each replica was scaled with its load and
tuned only in this design. The results are listed in the following table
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
   * - 3/3 x8, 3/3 x5 (this design)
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

Three references were studied on this design's load. The replica multiplier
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
held in the model, were found for 60 samples at each process
(benches/mismatch_study.py, doc/reports/prediction.rst, Section 6). The
worst drift down is -3 codes (ss, seeds 31, 44 and 53, at -40 C and 1.14 V),
and the worst up is +3 codes at 125 C. A search of the schematic on seeds 1
to 20 found one code error of +1 (ss, seed 10), and every other error was 0
or -1. The guard must keep the held code below the latch code when the worst
drift and the worst positive error meet, so it is 4 codes.

The spread of the samples' latch codes sets their drift, so the reference was
made larger where the model's sensitivities put the spread. With a copy of
one finger into a 4/4 um NMOS mirror of one finger, the predicted latch codes
of the 60 tt samples ran from 21 to 39 in a first run of the study on this
load, and the mirror's threshold mismatch moved the latch code by 1.9 codes a
mV, the largest term. The copy of four fingers into a mirror of four fingers,
with the DAC diode four times as large, gives 24 to 34 in this design. The
cascode came next: without it, the mirror's drain sat near vbt,
its current rose 3.2 % from 1.14 to 1.26 V against the copy (model, tt), and
the nominal grid held -2 codes at 1.26 V at every process, which the samples'
own drift took to -4 (prediction.rst, Section 6.5).

The DAC's range brackets every sample's latch code at every point of the
grid (19 to 39) with at least 4 codes to spare at each end, and the latch
code of every nominal point (26 to 32).


5. Gain over the swing
----------------------

The gain at the ends of the swing is set by how far node X moves while the
output swings. The lower load device is in weak-inversion triode, so its
conductance falls as exp(-VX/VT), and the 12 mV by which X moves from the
0.3 V level to the 0.9 V level at tt changes it by about a third. The
cancellation at X then holds at mid-output only, and the net conductance D
runs from positive at the 0.3 V side to negative at the 0.9 V side. X moves
by the Equation 4 ratio of the paper on negative resistance with self-cascode
transistors, so the upper device's intrinsic gain is the lever, and with the
lengths equal it sets the lower device's length too. The attempts are listed
in the following table (model, tt, each with its own replica and DAC
centring, a guard of 2 unless the row says otherwise; phase margin from the
model, which reads 3.4 to 3.8 degrees above the schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Load (lower, upper)
     - gain over the swing at tt, dB
     - phase margin at tt, deg
     - Result
   * - 2/2 um x12, 4/4 um x4 (before this change)
     - 59.5
     - 66.0
     - latch code drifts -12 to +10 codes
   * - 2/2 um x12, 2/2 um x6
     - 54.8
     - 75.3
     - after extraction 53.9 dB at tt and 52.4 to 54.2 dB on the 20 tt
       samples, so gain_swing_mismatch failed (working-tree sign-off run)
   * - 3/3 um x12, 3/3 um x6
     - 55.9
     - 67.7
     - drift up to +4 codes at -40 C, 1.14 V
   * - 3/3 um x8, 3/3 um x5 (this design, guard of 3)
     - 57.6
     - 69.9
     - 57.3 dB after extraction at tt, 56.1 to 57.9 dB on the 20 samples
   * - 3/3 um x8, 3/3 um x5 (this design, guard of 4)
     - 57.0
     - 70.2
     - 56.8 dB after extraction at tt, 55.5 to 57.3 dB on the 20 samples
   * - 4/4 um x8, 4/4 um x5
     - 59.3
     - 60.4
     - phase margin near the limit in the model, so below it on the
       schematic

At ss_hot the design gives 50.8 dB in the model and 50.7 dB after
extraction, against at least 54. The top source's upper device has 23 mV of
VSD above 2 ID/gm at the 0.9 V side at 1.14 V, and X moves by 16 mV over the
swing at 125 C. The row stays in signoff/pending, and the output branch's own
work is the next step.

6. Common-mode error
--------------------

The common-mode sensing is complementary: an NMOS and a PMOS device at each
output, each with its reference at vocm and a mirror into cmfb. Both devices
have convex characteristics, so the NMOS half pulls the common mode down and
the PMOS half pushes it up at the 0.3/0.9 V levels, and which one wins
depends on process and temperature. The replica of the load stack (its sizes
and standing current) moves the common mode at every level alike, so it can
centre the error but not narrow it. The model's error at the three corners,
for the replicas that were tried with this load, is listed in the following
table (the level with the largest error, at each corner's trimmed code).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Replica (lower, upper fingers of 3/3 um, standing units)
     - tt, mV
     - ss_hot, mV
     - ff_cold, mV
   * - 3, 7, 2
     - +2.4
     - +14.8
     - -21.0
   * - 3, 8, 2
     - +6.0
     - +21.5
     - -18.2
   * - 5, 8, 3
     - +6.2
     - +20.0
     - -16.8
   * - 6, 6, 3 (this design)
     - +4.0
     - +16.3
     - -17.0

The spread between ss_hot and ff_cold stays near 34 mV for every replica,
twice the sensing amplifier's scale included, so the 15 mV that the sizing
keeps in the model (about 1 mV for extraction and 6 mV for mismatch below the
bench's 20 mV) is missed by 1.3 mV at ss_hot and 2.0 mV at ff_cold
(signoff/pending, project:cm:model_error). The other rows of this table were
taken with a guard of 2, which moves the error by less than 1 mV. Over the rest of the grid the
model's error reaches -44.2 to -58.0 mV at ff and 125 C, where the gains of
the trim bench would be spoiled; no row is measured there.

Mismatch adds to it. A mismatch sample's error at mid-output was 4.5 mV on
average with a standard deviation of 4.9 mV over the 20 tt samples of a
sign-off run with the first common-mode mirrors (2/2 um and 1/2 um), and one
sample reached 20.4 mV at the 0.9 V level, which spoiled its gains. The
model's sensitivities put 60 % of that spread in the two mirrors, so they
were made four times larger in area at the same W/L, which the model puts at
0.74 times the spread. In the sign-off run of this design the 20 tt samples
reach at most 13.8 mV.

7. Phase margin
---------------

The longer load adds capacitance at X, so the phase margin falls from 75 to
70 degrees in the model against the 2/2 um load, and it is 65.0 to 65.5
degrees after extraction. The unity-gain frequency is 6.01 MHz at ss_hot
after extraction, against at least 5.

8. Sign-off run
---------------

``signoff run signoff/amplifier.toml`` in the working tree of e979f11 signed
off the extracted layout of this design with the figures listed in the
following table (SIGNOFF OPEN: lock, DRC, LVS, extraction and the three
faults passed, and 12 of the 13 items of the spec check). The 20 tt samples
gave 67.2 to 69.6 dB at mid-output and 55.5 to 57.3 dB over the swing, the 60
latch samples 7.7 to 16.4 Mohm, and the code error was 0 at the corners and
-1 or 0 on the samples.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - latch / trimmed code
     - 28 / 23
     - 26 / 21
     - 31 / 26
     -
   * - gain at mid-output, dB
     - 68.3
     - 64.0
     - 69.5
     - 60
   * - gain over 0.3 to 0.9 V, dB
     - 56.8
     - 50.7
     - 56.2
     - 54
   * - least output resistance, Mohm
     - 15.5
     - 9.70
     - 11.8
     - 0.001
   * - unity-gain frequency, MHz
     - 7.72
     - 6.01
     - 9.49
     - 5
   * - phase margin, deg
     - 65.5
     - 65.5
     - 65.0
     - 60
   * - supply current, uA
     - 45.5
     - 38.1
     - 57.2
     - 80
   * - common-mode phase margin, deg
     - 77.1
     - 87.3
     - 67.3
     - 45
   * - output common-mode error, mV
     - 3.6
     - 15.9
     - 17.7
     - 20
   * - recovery after overload, us
     - 1.16
     - 1.55
     - 1.21
     - 5

The block's bounding box is 8284.2 um2 against the stretch limit of 4000.
The row gain_swing fails at ss_hot and stands in signoff/pending.

9. Rows
-------

The state of each binding row after this design's sign-off run is listed in
the following table. Every unmet row stands in signoff/pending with its best
figure.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Row
     - State
     - Least margin and its place
   * - gain_mid, gain_mid_mismatch
     - met
     - 64.0 dB at ss_hot, 67.2 dB on the tt samples
   * - gain_swing
     - not met
     - 50.7 dB at ss_hot (Section 5)
   * - gain_swing_mismatch
     - met
     - 55.5 dB on the tt samples
   * - unity_gain_frequency, phase_margin
     - met
     - 6.01 MHz at ss_hot, 65.0 degrees at ff_cold
   * - latch_free, latch_free_mismatch
     - met
     - 9.70 Mohm at ss_hot, 7.7 Mohm on the samples
   * - supply_current
     - met
     - 57.2 uA at ff_cold
   * - common_mode_phase_margin, overload_recovery, gain_methods
     - met
     - 67.3 degrees, 1.55 us, 1.1e-5 dB
