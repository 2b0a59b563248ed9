.. ==============================================================================
.. sizing.rst
.. Sizing of the amplifier and its confirmation on the schematic
.. ==============================================================================

Sizing of the amplifier
=======================

1. Design
---------

The stage is the folded negative-resistance amplifier of the first cut. The
sizing step changed five parts of it, each against a row that the first cut
(doc/reports/first_cut.rst) or the benches (doc/reports/benches.rst) failed:

* The top source carries 2 uA a side instead of 4 uA (two fingers), and its
  upper device is 8 um long. The output resistance at the 0.9 V side, which the
  top source sets, grows with both.
* The lower load device has fingers of 2.0 um instead of 0.7 um, so node X sits
  at 2.4 to 3.3 VT instead of about 4.3 VT, and the lower device's conductance
  is its weak-inversion triode conductance rather than its output conductance.
* The cmfb diode, a replica of the load stack at the load's current density, has
  five units each and twice the standing current. Its pole now lies above the
  common-mode loop's crossing, so the right-half-plane pair of review case 24 is
  gone.
* The DAC is referred to a tracking bias. An NMOS beta multiplier sets the
  current of the DAC diode, and its resistor is a replica of the lower load
  device (one 0.7/2 um finger, gate at cmfb), so the current follows VT times
  the replica's conductance. A start-up node (su) is pulled up weakly from vbp
  and held low by a copy of the multiplier's unit side once it runs, and while
  it is high a narrow NMOS pulls vbt down. The DAC range is 72 base units plus
  the code, each unit a quarter of the multiplier's current, so one LSB is
  about 1 % of the latch current and code 63 gives 1.45 to 1.50 times it.

* The common-mode loop is compensated by a MIM capacitor of 21 by 21 um
  (0.66 pF) from each output to cmfb, top plate on the output. It splits the
  poles of the loop across the load devices, as a Miller capacitor does in a
  two-stage amplifier, and the outputs see it as load, so the differential
  crossing falls and its phase margin rises (doc/reports/benches.rst,
  Section 3). The model adds it to each output's node.

The sizes and a reason for each are in design/amplifier.toml.

2. Sizing step
--------------

``python3 -m haavo size`` (haavo/size.py) reads the corners and limits of
signoff/amplifier.limits.toml and the sizes of design/amplifier.toml, and runs
the stage model of doc/reports/model.rst at each process corner. It trims at
27 C and 1.2 V by the trim step's own search, holds that code at the corner's
supply and temperature, and writes build/design/amplifier.json. The netlist,
the layout and the xschem schematic and symbol (xschem/, written by
``python3 -m haavo.views.xschem``) are made from that file. The figures that it
holds are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - latch_code, best_code, trimmed_code
     - codes of the trim at 27 C and 1.2 V, trimmed = latch - 1 - guard
   * - drift_-40C_codes, drift_125C_codes
     - latch code at -40 and 125 C, 1.2 V, less the latch code at 27 C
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

3. Results on the schematic
---------------------------

Each corner was trimmed once at 27 C and 1.2 V by the trim bench on the
schematic, and measured with that code at its own supply and temperature::

   python3 benches/trim.py --netlist build/netlist/amplifier.spice --process tt --temp 27 --vdd 1.2
   python3 benches/trim.py --netlist build/netlist/amplifier.spice --process ss --temp 125 --vdd 1.14
   python3 benches/trim.py --netlist build/netlist/amplifier.spice --process ff --temp -40 --vdd 1.26

The results are listed in the following table, with the model's figures from
``python3 -m haavo size`` beside them. The bench ran with 100 source steps
(haavo/measure.py), which moved the gain at mid-output at tt by 0.14 dB
against the default steps, because the resistance there rests on a nearly
cancelled conductance at X. A latched corner fails every gain figure
with a negative sign.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12 14 12

   * - Figure
     - tt
     - tt model
     - ss_hot
     - ss_hot model
     - ff_cold
     - limit
   * - latch / trimmed code
     - 31 / 28
     - 31 / 28
     - 28 / 25
     - 28 / 25
     - 33 / 30
     -
   * - gain at mid-output, dB
     - 73.2
     - 73.6
     - 56.7
     - 56.7
     - latched
     - 60
   * - gain over 0.3 to 0.9 V, dB
     - 59.4
     - 59.5
     - 48.3
     - 48.3
     - latched
     - 54
   * - least output resistance, Mohm
     - 19.7
     - 19.9
     - 7.8
     - 7.8
     - -2573
     - 0.001
   * - unity-gain frequency, MHz
     - 12.7
     - 13.5
     - 9.2
     - 9.7
     - latched
     - 5
   * - phase margin, deg
     - 50.2
     - 54.2
     - 55.1
     - 59.3
     - latched
     - 60
   * - supply current, uA
     - 40.7
     - 40.7
     - 32.8
     - 32.8
     - 53.5
     - 80
   * - output common-mode error, mV
     - 5.9
     - 6.0
     - 15.6
     - 15.5
     - 15.2
     - 20

The first cut gave 49.3 and 40.0 dB at ss_hot and 62 degrees at tt. The model
finds no pole in the right half-plane at any level of tt or ss_hot, and no
complex pair at ff_cold, where only the real latch pole remains. The model's
phase margin is 4 degrees high, in part because the tables hold no junction
capacitance. A negative least output resistance of -2573 Mohm at ff_cold is
the level nearest to the latch edge, where the resistance passes through
infinity.

4. Latch-code drift
-------------------

The latch code at the code trimmed at 27 C moves as listed in the following
table (model, 1.2 V). One LSB is about 1 % of the latch current, and the guard
is 2 codes.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Process
     - latch code at 27 C
     - at -40 C
     - at 125 C
   * - tt
     - 31
     - 21
     - 37
   * - ss
     - 28
     - 17
     - 37
   * - ff
     - 33
     - 26
     - 35

The latch current is the current at which one cross device's gm equals the
conductance at X, so in weak inversion it is 2 n VT times that conductance.
With the lower device in weak-inversion triode, that conductance hardly moves
with temperature (56.5, 57.1 and 55.9 uS at -40, 27 and 125 C at tt), so the
needed current rises about as VT does (0.77 and 1.29 times its 27 C value). The
replica in the beta multiplier follows VT, but its large-signal conductance at
the multiplier's own VDS falls with mobility, so the DAC current rises only
0.86 and 1.18 times. Three references were tried, each with the code held from
27 C (model, the needed current against the reference at tt):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Reference of the DAC
     - needed over reference at -40 C
     - at 125 C
   * - ibias mirror (a flat reference), 0.7 um lower device
     - 0.73
     - 1.36
   * - beta multiplier, 0.7 um lower device, 4 or 16 units
     - 0.78
     - 1.25
   * - beta multiplier, 2.0 um lower device, 4 units, 64 nA start-up from ibias
     - 0.89
     - 1.09
   * - beta multiplier, 2.0 um lower device, 4 units (this design)
     - 0.91
     - 1.07

The residual is 7 to 11 codes at -40 C and 2 to 9 codes at 125 C against a
guard of 2. At ff_cold the held code lies above the latch code, so the stage
latches, and at ss_hot it lies 12 codes below the latch code at 125 C, so the
net conductance at X is positive (3.8 uS at mid-output) and the gain falls. A
first start-up device, a long NMOS from ibias that pulled a fixed 64 nA from
vbt, added a flat part to the DAC current and widened the drift to -12 and +11
codes at tt, so it was replaced by the start-up node above. Over process the
multiplier follows the latch current closely: the latch codes at 27 C are 28,
31 and 33 at ss, tt and ff. A replica with a second multiplier ratio (8 units, a 2.0 um
finger) gave 0.87 and 1.12, no better. All rows were run with the top source at 2 uA. At ss the last row gives 0.88
and 1.09, and at ff 0.93 and 1.05. Closing the drift needs a reference that
follows VT times the small-signal conductance of the lower device at its own
VX, and that is open (signoff/pending, project:dac:tracking_bias).

A wider guard does not close the drift either. The sizing step's model was
run with the guard set to 2, 6, 9 and 12 codes (haavo/size.py with
trim.GUARD changed in a study run, Miller capacitors included), and gave the
figures in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Guard (codes)
     - tt, gain at mid-output / over the swing (dB)
     - ss_hot (dB)
     - ff_cold (dB)
   * - 2 (this design)
     - 73.6 / 59.5
     - 56.7 / 48.3
     - latched
   * - 6
     - 64.5 / 56.6
     - 54.2 / 47.3
     - latched
   * - 9
     - 61.1 / 54.9
     - 52.7 / 46.7
     - 75.2 / 58.5
   * - 12
     - 58.6 / 53.5
     - 51.5 / 46.0
     - 67.5 / 56.6

A guard of 9 codes keeps ff_cold out of the latch, but leaves tt 1.1 and
0.9 dB above the limits of 60 and 54 dB, where the 20 tt samples, which now
meet both mismatch rows with 9.5 and 2.8 dB to spare, would spread across
them, and it costs ss_hot 4 dB more. A guard of 12, which the plan's rule
(the largest prediction error and drift) would give, fails tt. The guard
therefore stays at 2, and the rows that ff_cold fails stand in
signoff/pending.

5. Gain over the swing at ss_hot
--------------------------------

With the code re-trimmed at the corner itself, as a perfect tracking bias would
hold it, the model gives the gain over the swing at ss_hot listed in the
following table (cross current at 94 % of the corner's own latch current).

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Change from the first cut
     - gain over swing, dB
     - phase margin at tt, deg
   * - none (first cut)
     - 44.0
     - 65.3
   * - top source at 2 uA
     - 51.1
     - 61.2
   * - top source at 2 uA, upper device 8 um
     - 53.8
     - 59.0
   * - and load upper device 8 um
     - 53.8
     - 23.0
   * - load upper device 8 um alone
     - 39.0
     - 36.4

With the top source at 2 uA the common-mode error exceeded 20 mV in these runs,
because the cmfb replica was still the first cut's, so the bench's signed
figures fail, and the table gives their magnitude. At the held code the design
gives 48.3 dB, because the drift of Section 4 leaves the net conductance at X
at +10.9 uS at the 0.3 V side. At the 0.9 V side the top source's upper device
has 22 mV of VSD above 2 ID/gm at 1.14 V. The gain over the swing at ss_hot is
therefore held by the drift first and by the top source's headroom next.

6. Phase margin at tt
---------------------

Halving the top current halves gm of the load's upper device, and so the pole at
X, and the phase margin at tt fell from 62 to 50.2 degrees on the schematic.
Two changes were tried in the model: four input fingers instead of five gave
2.1 degrees more and 0.7 dB less gain, and two load upper fingers
moved the latch beyond the DAC's range. A smaller input current lowers the
crossing instead: with six tail fingers instead of eight the model gives 59.5
degrees at tt and 2.5 dB less gain at mid-output, and with five 62.4 degrees and
4.1 dB less, each before the DAC and the cmfb replica are re-centred, which the
common-mode error (25 and 31 mV at ff_cold) then needs. The model reads about 4
degrees above the schematic, so neither reaches 60 degrees on the schematic, and
the row stays open.

7. Sign-off run
---------------

``make test`` on a clean clone of main at d9258c8 signed off the extracted
layout of this design with the figures listed in the following table (SIGNOFF
OPEN, 4 of 13 items of the spec check passed). The 20 mismatch samples at tt
met both gain rows: 70.1 to 74.4 dB at mid-output and 57.6 to 58.7 dB over the
swing.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - trimmed code
     - 28
     - 26
     - 30
   * - gain at mid-output, dB
     - 72.0
     - 57.2
     - latched
   * - gain over 0.3 to 0.9 V, dB
     - 58.0
     - 48.2
     - latched
   * - unity-gain frequency, MHz
     - 11.8
     - 8.7
     - latched
   * - phase margin, deg
     - 49.4
     - 53.6
     - latched
   * - supply current, uA
     - 40.6
     - 32.8
     - 53.3
   * - output common-mode error, mV
     - 6.1
     - 16.5
     - 14.8

8. Rows
-------

The state of each row that the sizing step predicts is listed in the following
table, from the schematic runs of Section 3. Every unmet row stands in
signoff/pending with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Row
     - State
     - Best figure and the cause
   * - gain_mid
     - not met
     - 73.2 dB at tt, 56.7 dB at ss_hot; ff_cold latches (drift)
   * - gain_swing
     - not met
     - 59.4 dB at tt, 48.3 dB at ss_hot; ff_cold latches (drift)
   * - unity_gain_frequency
     - not met
     - 12.7 MHz at tt, 9.2 MHz at ss_hot; ff_cold latches
   * - phase_margin
     - not met
     - 55.1 degrees at ss_hot, 50.2 at tt (pole at X); ff_cold latches
   * - supply_current
     - met
     - 53.5 uA at ff_cold
   * - latch_free
     - not met
     - ff_cold latches from 0.4 to 0.8 V at its held code
   * - output common mode
     - met
     - 15.6 mV at ss_hot
   * - gain_mid_mismatch, gain_swing_mismatch
     - met
     - 70.1 and 57.6 dB, the least of 20 samples at tt after extraction
