.. ==============================================================================
.. amplifier.rst
.. Datasheet of the trimmed negative-resistance amplifier
.. ==============================================================================

=========================================
Negative-resistance amplifier, IHP SG13G2
=========================================

1. Description
==============

The amplifier is a fully differential single-stage amplifier for a 1.2 V
supply on IHP SG13G2 low-voltage devices. A PMOS input pair folds into node
X, the low-voltage drain of an NMOS self-cascode load, where a PMOS
cross-coupled pair cancels the load's conductance. The output resistance is
then set by the PMOS self-cascode top source, and the gain rests on the
small difference of two conductances. A 6-bit binary DAC sets the cross
pair's tail current. The tool predicts the latch code of every process
corner and mismatch sample, and the trimmed code is the predicted best code
less 4 guard codes. A common-mode loop holds the output common mode at vocm,
and two MIM capacitors compensate it.

Every figure in the tables of this datasheet is taken from the sign-off run
named in Section 11. The tables and plots are written by
doc/datasheet/make_datasheet.py from the copy of that run in
doc/datasheet/run/, and tests/test_datasheet.py holds the tables to it.

2. Pins
=======

The pins are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - inp, inn
     - input
     - differential input, common mode 0.35 V
   * - outp, outn
     - output
     - differential output, 0.3 to 0.9 V each, for 1 pF each
   * - vocm
     - input
     - output common mode, 0.6 V
   * - ibias
     - input
     - bias current of 1 uA, sunk by the block, held at the value of the
       trim over temperature and supply. A bias that falls after the trim
       latches the stage.
   * - trim[5:0]
     - input
     - trim code of the die, binary, tied to vdd or vss (the die's own
       trimmed code, Section 5)
   * - vdd, vss
     - supply
     - 1.2 V supply and ground

3. Operating conditions
=======================

The conditions of the sign-off are listed in the following table. The trim
is made once on each die at 27 C and 1.2 V, and every row must then hold at
that die's trimmed code at the corner's own supply and temperature. One code
tied for every die is not covered, and a slow die latches at -40 C with the
typical code 24.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply, V
     - Temperature, C
   * - tt
     - typical
     - 1.20
     - 27
   * - ss_hot
     - slow
     - 1.14
     - 125
   * - ff_cold
     - fast
     - 1.26
     - -40

4. Performance
==============

Every row of the specification at each corner, with the least and greatest
value over the mismatch samples, is listed in the following table. The
margin is the worst value's distance from the limit, positive where the
limit is met. Rows marked stretch gate nothing in the sign-off.

.. include:: tables/rows.rst

The gain at the seven output levels at each corner is shown in the
following figure.

.. figure:: figures/gain_levels.png

   DC gain against output level at the trimmed code.

The open-loop response at tt into 1 pF is shown in the following figure.

.. figure:: figures/bode_tt.png

   Open-loop differential gain and phase at tt, at mid-output.

5. Trim
=======

The trim bench predicts the latch code, searches for the true one no more
than four codes either side, and sets the trimmed code from the prediction.
Its codes at each corner and over the 20 samples at tt are listed in the
following table. The code error is the predicted best code less the best
code found.

.. include:: tables/trim.rst

The latch code moves with temperature and supply after the trim. The
sizing step's model gives it over -40 to 125 C at each process, as shown in
the following figure. Over its whole grid of processes, temperatures and
supplies the code moves by at most the guard.

.. figure:: figures/latch_temperature.png

   Latch code against temperature at 1.2 V, from the stage model.

The prediction was scored outside CI on the schematic over 60 samples at
each process (benches/prediction_study.py, seeds 1 to 60, 27 C, 1.2 V). The
result is listed in the following table and shown in the figure after it.

.. include:: tables/study.rst

.. figure:: figures/prediction_error.png

   Predicted less found latch code over the 180 samples.

6. Loops, power and recovery
============================

The differential and common-mode crossings, the supply current, the output
common-mode error over the levels and the recovery from an overload are
listed in the following table.

.. include:: tables/loops.rst

The recovery bench closes the amplifier in a loop of gain 10, drives both
outputs to the rails for 10 us, releases it and times the return to within
1 % of the final output.

7. Offset, noise and rejection
==============================

The input offset is the differential input that the servo holds at
mid-output, where the output difference is zero. The sign-off takes 3 sigma
over the 20 samples at tt. The noise is the output noise density of a noise
analysis at mid-output, referred to the input by the differential gain. At
1 kHz it is flicker noise of the input pair, the cross-coupled pair and the
lower load devices, and the flicker corner, where the density squared is
twice its white floor, is listed with it in the following table.

.. include:: tables/noise.rst

The supply and common-mode rejection are the differential gain over the
gain from the supply, or from the input common mode, to the output
difference, in AC at 1 Hz. The stage is symmetric, so the nominal figures
come only from the layout's own asymmetry, and the samples' figures from
mismatch. A rejection above 140 dB is below the solver's resolution and is
not printed, so such a run gives no figure.

8. Area and layout
==================

The layout's bounding box is the area row of Section 4, against a stretch
limit that the sized devices cannot meet: their cells alone take 5247 um2
(doc/reports/sizing.rst, Section 10). The layout is shown
in the following figure.

.. figure:: figures/layout.png

   Layout of the amplifier, with the two MIM capacitors in the middle.

9. Views
========

The hand-over views are listed in the following table.

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Made by
   * - SPICE netlist
     - build/netlist/amplifier.spice
     - python3 -m haavo views
   * - LEF abstract
     - build/lef/amplifier.lef
     - python3 -m haavo views
   * - xschem schematic and symbol
     - xschem/amplifier.sch, xschem/amplifier.sym
     - python3 -m haavo.views.xschem
   * - Verilog-A model
     - veriloga/amplifier.va, build/veriloga/amplifier.osdi
     - python3 -m haavo.views.veriloga

The Verilog-A model is held to the extracted netlist at tt and ss_hot, at an
ibias of exactly 1 uA, by tests/test_veriloga.py: the gain at each level
within 1 dB, the unity-gain frequency within 10 %, the phase margin within
5 degrees and the latch code within one code. The model does not follow the
current at its ibias pin, so this accuracy holds only at that bias.

10. Measurement
===============

The benches behind each figure are listed in the following table. Every
bench runs ngspice with one thread on the extracted netlist with its
parasitics, the samples use the kit's mismatch models with seeds 1 to 20,
and every corner has typical MIM capacitors.

.. list-table::
   :header-rows: 1

   * - Figures
     - Bench
     - Analysis
     - Runs
   * - Gain at each level, output resistance, output common mode, supply
     - benches/trim.py
     - operating point held by a DC servo, AC at 1 Hz
     - three corners, 20 samples at tt
   * - Unity-gain frequency, phase margin
     - benches/trim.py
     - AC sweep at mid-output
     - three corners, 20 samples at tt
   * - Loop gain
     - benches/trim.py
     - differential injection in a unity-gain loop
     - three corners, 20 samples at tt
   * - Common-mode crossing
     - benches/trim.py
     - AC with the common-mode loop broken at cmfb
     - three corners
   * - Latch code, trimmed code
     - benches/trim.py
     - prediction, then a search of operating points at 27 C and 1.2 V
     - three corners, 20 samples at tt
   * - Least output resistance
     - benches/latch.py
     - seven levels at the predicted trimmed code
     - 20 samples at each corner
   * - Recovery
     - benches/recovery.py
     - transient in a loop of gain 10
     - three corners
   * - Offset
     - benches/trim.py
     - held input difference at mid-output
     - three corners, 20 samples at tt
   * - Supply and common-mode rejection
     - benches/trim.py
     - AC at 1 Hz with 1 V on the supply or the input common mode
     - three corners, 20 samples at tt
   * - Noise at 1 kHz, white floor, flicker corner
     - benches/trim.py
     - noise analysis at mid-output, referred to the differential gain
     - three corners

11. Source run
==============

The sign-off run that the tables and plots are taken from is named in the
following line, copied from doc/datasheet/run/source.txt.

.. include:: run/source.txt
   :literal:
