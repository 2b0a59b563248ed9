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
VBE. The architecture places the bases at a bias below the supply (its
Section 3). The first cut drops that bias, because the emitters then already
lie inside the amplifier's input range at every corner (Section 2), and
this study is where the choice is tested. NMOS sinks, whose common gate the amplifier's output outn drives, set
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
     - rppd, 1 x 40 um, 10.35 kohm at res_typ and 27 C (9.32 at res_bcs,
       11.37 at res_wcs, from haavo/resistor.py)
   * - R2
     - ten R1 units in series
   * - Sinks
     - sg13_lv_nmos, 2/2 um, gate driven by outn, each under an NMOS
       cascode of the same size whose gate is an ideal 0.55 V source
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

The gain stays within 1.6 dB of its best from 0.1 to 0.6 V at these
corners. The emitters are highest at ff_bcs and 125 C (0.673 V), where the
amplifier's deck at ff, 1.26 V and 125 C, run the same way, gives 74.9, 75.3,
75.4 and 75.5 dB at 0.5, 0.6, 0.65 and 0.7 V. At ss_wcs the emitters reach
only 0.541 V at 125 C, inside the range where the slow hot corner keeps its
gain, and they are lowest at ss_wcs and -40 C (0.350 V), where the input
pair has most room. The emitters can therefore be sensed directly with the
bases at the supply.

3. Temperature error of the first cut
-------------------------------------

The three variants of the sinks that were swept are listed in the following
table with their figures over the corners that solved. benches/ptat_study.py
holds the third. The first two were run with its cascodes left out, and
with its SINK_W and SINK_L at 8 um for the second. The error is the
one-point-trimmed reading less the true temperature, at the temperature
where it is largest.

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

The error has two parts, which the script prints apart for the cascoded
variant: the error of the loop's own VBE difference across R1 read as a
thermometer, and the ratio of the output to that difference, which would be
exactly ten with equal sink currents. They are listed in the following
table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Error, C
     - VBE difference alone, C
     - Ratio at -40 C
     - Ratio at 125 C
   * - tt
     - -4.18
     - +6.11
     - 10.091
     - 9.845
   * - ss_wcs
     - -6.57
     - +12.06
     - 10.256
     - 9.807
   * - ff_bcs
     - -2.70
     - +5.91
     - 10.049
     - 9.875
   * - hbt_wcs_res_bcs
     - -5.38
     - +5.98
     - 10.128
     - 9.847

The total is the difference of two large terms, so the cascodes did not
remove the mirror's error. Without them the output sink's drain sits at the
supply less the output while the branch sinks' drains sit at the emitters,
and the two move in opposite directions with temperature: at tt the output
sink carried 10.6 % more than the branch sinks at -40 C and 2.7 % less at
125 C. With the cascodes the ratio still falls by 2.4 % at tt over the range. The
study did not separate the cause. One candidate is the sinks' drain voltage
under the fixed 0.55 V cascode gate, which falls as their own gate rises to
0.51 V at 125 C.

The VBE difference alone reads 6 to 12 C high at 125 C after the trim. The
npn13G2 tables give the same from the device alone: at hbt_typ, with the
single device at 1, 5 and 20 uA against eight at an eighth of that, the
trimmed error is -2.6, -2.5 and -2.0 C at -40 C and +6.6, +6.4 and +5.8 C at
125 C (haavo.bipolar, delta_vbe). The current density therefore moves it
little. Note that the eight-device branch works near and below the lower end
of the model's stated range of VBE, 0.65 to 0.96 V (sg13g2_hbt_mod.lib), at
high temperature, so this curvature is an extrapolation of the model.

The sweep at hbt_bcs_res_wcs with the cascodes found no operating point at
-40 C, the sweep's first point, and gave no figures. At ss_wcs and ff_bcs
the first point needed ngspice's transient operating point. Both show that
the sizing step's benches will need the start-up circuit and an initial
state, as the architecture requires for the loop's second stable state.

4. Consequences for the sizing step
-----------------------------------

The sizing step must hold the following, found by this study:

- The emitters sensed directly, with the bases at the supply, stay inside
  the amplifier's input range at every corner.
- The sink ratio must hold to about 0.1 % over the range for a share of
  0.5 C, far tighter than the first cut's 2.4 %. The cascode bias must track
  the sinks' gate, or the branches and the output must see equal drain
  voltages by construction.
- The VBE difference itself departs from a straight line through absolute
  zero by 6 C or more at 125 C after a one-point trim, so the stretch row of
  0.5 C cannot be met by the current density. It needs a curvature
  correction, or a trim at a second temperature, which the specification
  does not allow. The amplifier's offset of up to 2.2 mV over its samples is
  a further 4 % of VT ln 8 for the mismatch row.
- The supply current of the first cut, 50.5 to 70.1 uA with the amplifier,
  leaves room under the limit of 100 uA.
