.. ==============================================================================
.. ptat.rst
.. First-cut study of the PTAT front end
.. ==============================================================================

First-cut study of the PTAT front end
=====================================

1. Design
---------

The front end is a PTAT loop around the amplifier. Two npn13G2 branches
carry equal emitter currents, one with a single device and one with eight
repeated devices, and the difference of their base-emitter voltages lies
across an rppd resistor R1 in the eight-device branch. The bases and
collectors are tied to the supply, so the emitters sit at the supply less
VBE. NMOS sinks, whose common gate the amplifier's output outn drives, set
the emitter currents, and the amplifier holds the two emitters equal. A
third sink of the same size carries the same current through R2, ten R1
units in series, so the output voltage across R2 is ten times VT ln 8 and
the resistor spread cancels in the ratio. The amplifier's other output,
outp, carries an equal dummy load.

This report is a study outside CI, made before the front end's sizing step
exists, to choose the sense nodes and to find what the sizing step must
hold. Its first cut is hand-sized and is listed in the following table.

.. list-table::
   :header-rows: 1

   * - Part
     - First cut
   * - Q1, Q8
     - npn13G2, Nx = 1, one and eight instances
   * - R1
     - rppd, 1 x 40 um, about 10.6 kohm
   * - R2
     - ten R1 units in series
   * - Sinks
     - sg13_lv_nmos, 2/2 um, gate driven by outn
   * - Amplifier
     - build/extracted/amplifier.spice at the trimmed code of its sign-off
       run for the corner's process (24, 22 and 27 at tt, ss and ff)
   * - Loads on outn and outp
     - 2 pF each, ideal

The study is run by benches/ptat_study.py, which sweeps the temperature from
-40 to 125 C in 1 C steps at the five corners of signoff/ptat.limits.toml
and prints the output at 27 C, the error after a one-point trim at 27 C,
the highest supply current and the ranges of the emitters and the gate:

.. code-block:: text

   python3 benches/ptat_study.py --dir /tmp/ptat --workers 5

2. Sense nodes and the amplifier's input range
----------------------------------------------

With the bases at the supply the emitters move from 0.35 V (ss_wcs, -40 C)
to 0.67 V (ff_bcs, 125 C). The amplifier's gain at mid-output against its
input common mode is listed in the following table. Each figure is the trim
bench's measurement deck of the sign-off run of commit c229725 at the
corner's trimmed code, with only the input common mode changed and only the
mid level held.

.. list-table::
   :header-rows: 1

   * - Input common mode, V
     - 0.1
     - 0.2
     - 0.3
     - 0.4
     - 0.5
     - 0.6
     - 0.7
     - 0.75
   * - tt, dB
     - 70.8
     - 71.3
     - 71.6
     - 71.9
     - 72.1
     - 72.1
     - 70.4
     - 67.9
   * - ss_hot, dB
     - 67.5
     - 68.0
     - 68.3
     - 68.5
     - 68.5
     - 67.4
     - 63.0
     - 59.4
   * - ff_cold, dB
     - 71.9
     - 72.4
     - 72.8
     - 73.1
     - 73.3
     - 73.5
     - 73.5
     - 73.1

The gain stays within 1.1 dB of its best from 0.1 to 0.6 V at every corner,
so the emitters can be sensed directly with the bases at the supply. The
hot slow corner is the edge: at 0.7 V it has lost 5.5 dB. Note that these
corners pair slow with hot and fast with cold, while ss_wcs at -40 C puts
the emitters lowest, where the input pair has most room.

3. Temperature error of the first cut
-------------------------------------

The three variants of the sinks that were swept are listed in the following
table with their figures over the corners that solved. benches/ptat_study.py
holds the third. The first two were run with its cascodes left out, and
with its SINK_W and SINK_L at 8 um for the second.

.. list-table::
   :header-rows: 1

   * - Sinks
     - Output at 27 C, mV
     - Error after the trim, C
     - Supply, uA
     - Gate, V
   * - 2/2 um
     - 570.6 to 575.8
     - -16.5 to -20.6
     - 51.4 to 68.3
     - 0.36 to 0.45
   * - 8/8 um
     - 565.7 to 575.8
     - -10.1 to -17.8
     - 52.4 to 70.1
     - 0.32 to 0.39
   * - 2/2 um, cascoded, gates at 0.55 V
     - 555.4 to 560.2
     - -2.7 to -6.6
     - 50.5 to 67.7
     - 0.37 to 0.61

Without a cascode the output sink's drain sits at the supply less the
output, while the branch sinks' drains sit at the emitters, and the two
move in opposite directions with temperature. At tt the output sink then
carries 10.6 % more than the branch sinks at -40 C and 2.7 % less at
125 C, which bends the output by far more than the stretch limit allows.
Longer sinks reduce this only in part, because they work in weak
inversion. Cascodes remove most of it. The cascodes' gate bias was an ideal
0.55 V source in this study.

The remaining error is partly the npn13G2 itself. Its VBE difference at
1 uA and 125 nA is 1.2 % above VT ln 8 at -40 C, 2.4 % at 27 C and 4.1 %
at 125 C (doc/reports/model.rst, Section 6), so the ratio to absolute
temperature that a one-point trim assumes moves by about 3 % over the range.

The sweep at hbt_bcs_res_wcs with the cascodes found no operating point at
-40 C, the sweep's first point, and gave no figures. At ss_wcs and ff_bcs
the first point needed ngspice's transient operating point. Both show that
the sizing step's benches will need the start-up circuit and an initial
state, as the architecture requires for the loop's second stable state.

4. Consequences for the sizing step
-----------------------------------

The sizing step must hold the following, found by this study:

- The emitters sensed directly, with the bases at the supply, stay inside
  the amplifier's input range at every corner, with the hot slow corner at
  its edge.
- The three sinks need cascodes, or another way of holding their drains
  equal, and a real bias for the cascode gates.
- The error after a one-point trim is a few degrees with the first cut. The
  stretch row of 0.5 C needs the emitter current density and the bipolar's
  departure from VT ln 8 to be part of the sizing, and the amplifier's own
  offset of up to 2.2 mV over its samples is 4 % of VT ln 8.
- The supply current of the first cut, 50.5 to 70.1 uA with the amplifier,
  leaves room under the limit of 100 uA.
