.. ==============================================================================
.. model.rst
.. gm/ID tables and the stage model against the schematic
.. ==============================================================================

Tables and model of the stage
=============================

1. Design
---------

The sizing and the prediction of the trim code rest on two parts. The gm/ID
tables hold the kit's sg13_lv_nmos and sg13_lv_pmos devices at every finger
width and length of design/amplifier.toml, one finger each, and a device of
several fingers is scaled by whole fingers. The stage model solves the
amplifier's operating point from those tables and reads its small-signal
figures from the devices' table values at that point.

The tables are built by ``python3 -m haavo tables`` (haavo/tables.py) and the
model is run by ``python3 -m haavo model`` (haavo/model.py, haavo/stage.py).

2. Tables
---------

Each corner (mos_tt, mos_ff, mos_ss of cornerMOSlv.lib) is swept by one ngspice
process with one thread, and the three run side by side. Every geometry of the
design file is placed on one set of nodes, with the PMOS nodes mirrored about
ground, so one nested DC sweep serves all twelve geometries. The sweep is
listed in the following table.

.. list-table::
   :header-rows: 1

   * - Axis
     - Range
     - Step
   * - VGS
     - 0 to 1.3 V
     - 25 mV
   * - VDS
     - 0 to 0.19 V, then 0.2 to 1.3 V
     - 10 mV, then 25 mV
   * - VSB
     - 0 to 1.0 V
     - 0.1 V
   * - Temperature
     - 27, -40 and 125 C
     -

The quantities stored are ID, gm, gds, gmb, VTH and the charge matrix of the
drain, gate and source rows (cgg, cgs, cgd, cdb, cdd, cdg, cds, csd, csg, css),
in build/tables/CORNER_TEMPC.npz. Biases are magnitudes for both kinds. A
lookup interpolates with cubic Lagrange weights on the four nearest grid
points of each axis, along VDS on the values themselves and along VSB and VGS
on the logarithms of ID, gm, gds and gmb, which are near exponential in weak
inversion. A bias outside the grid, a geometry that the tables do not hold,
a fraction of a finger, a missing or garbled file and a kit that is not under
PDK_ROOT each fail with a message.

The tables are compared with direct ngspice operating points at biases off the
grid in every axis, each at two finger counts (tests/test_tables.py). The
errors are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Device and bias
     - Quantity
     - tt, 27 C
     - ss, 125 C
     - ff, -40 C
   * - Lower load, nmos 0.7/2 um, 12 and 5 fingers, VGS 0.437 V, VDS 0.113 V
     - gds (triode)
     - +0.005 %
     - +0.002 %
     - +0.014 %
   * - Cross pair, pmos 2/1 um, 6 and 3 fingers, VSG 0.387 V, VSD 0.437 V, VBS 0.137 V
     - gm
     - -0.026 %
     - -0.005 %
     - +0.008 %

At 120 random biases at tt 27 C, ten for each geometry (VGS 0.2 to 1.2 V, VDS
5 mV to 1.2 V, VSB 0 to 0.6 V, 1 to 8 fingers, seed 2026), the largest error
on ID, gm, gds and gmb was 0.107 %
(``python3 -m pytest -s tests/test_tables.py -k random_biases``).

The time to build all tables was measured with ``taskset -c 0,1`` on this
machine, in a clean folder, by ``tables.build(folder=...)``: 85 s of wall time
(132 s of CPU) for the three corners, against the CI budget of 3 minutes on two
cores. The tables take 425 MB and are built in CI, never committed.

3. Model
--------

The paper on negative resistance with self-cascode transistors gives the output
resistance with a negative resistance in parallel (Section 2, Equation 3) and
the ratio of the lower device's drain voltage to the output drain voltage
(Section 4, Equation 4). Both are in haavo/model.py, with the net conductance
at X, Gload, Gtop, Gout, the share of the input current that reaches the
output, the gain and the poles of one side. The upper device's gm counts its
body term, because its source moves with X. With this, Equation 4 agrees with a
simulated self-cascode of the first-cut load devices within 0.002 %, and
without the body term it is 6.9 % high (tests/test_model.py).

The cross-coupled pair presents minus gm of one device on each side when both
devices carry equal currents. A simulated pair driven in antiphase gave
-67.80 uS at 8 uA, against -67.80 uS from the tables (gm plus the device's own
gds). Where the currents differ, as at every output level but the middle, the
common source node moves with the signal, and the pair acts as a conductance
of minus the series combination of the two gm between X+ and X-. Each side
then sees twice that series gm only while the two X nodes swing in antiphase
with equal amplitude, which holds at mid-output. The first form, with each
side's own gm, gave a negative output resistance at the 0.4/0.8 V level at tt
(-37.6 Mohm, against +23.7 Mohm simulated).

The model's figures therefore come from the whole stage. Its operating point
is solved from the tables for the whole netlist of the design file, with the
trim logic replaced by its levels, the output levels held by the differential
input as the bench's servo holds them, and the common-mode loop closed. The
output resistance, the gain and the supply current at DC come from that point
and its conductance matrix, and the open-loop response and the poles from the
same matrix with each device's charge matrix and the 1 pF loads. The levels
pass through the bench's own figure code, so a latched or unheld level signs
the figures as the bench does. A pole in the right half-plane is reported at
each level: a real one where the level latches, a complex pair where a loop
rings up. The latch current is the cross-pair current, from an ideal source in
place of the DAC, at which the least output resistance over the seven levels
reaches zero, and the latch code is found by the trim step's own search.

4. Study of the first cut
-------------------------

The model was run beside the trim bench on the schematic netlist of the same
design file, at tt (27 C, 1.2 V), ss_hot (125 C, 1.14 V) and ff_cold (-40 C,
1.26 V). The schematic is trimmed at 27 C and 1.2 V by the bench's search, and
both are measured at the schematic's trimmed code. The schematic's latch
current is found by bisection on a copy of the netlist whose DAC is replaced by
a current from vdd into ccs. Every figure below comes from the following run,
which took 3 min 20 s on one core::

    python3 benches/model_study.py --dir /tmp/study2

It was run on main at 6b488eb with the tables of Section 2.

4.1 Latch code and latch current
................................

The latch code is found at 27 C and 1.2 V. The latch current is given at 27 C
and 1.2 V and at the corner's own supply and temperature. The figures are
listed in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Latch code, schematic
     - Latch code, model
     - Latch current at 27 C, schematic / model
     - Latch current at the corner, schematic / model
   * - tt
     - 32
     - 32
     - 8.036 / 8.037 uA
     - 8.036 / 8.037 uA
   * - ss_hot
     - 13
     - 13
     - 5.663 / 5.663 uA
     - 7.445 / 7.442 uA
   * - ff_cold
     - 55
     - 55
     - 11.140 / 11.150 uA
     - 10.062 / 10.065 uA

The latch currents agree within 0.1 %, and the latch codes are equal. The
latch current rises by 31 % from 27 to 125 C at ss and falls by 10 % from
27 to -40 C at ff, which is the drift that the tracking bias must follow.

4.2 Gain and output resistance over the swing
.............................................

The figures at each output level are listed in the following tables, at the
schematic's trimmed code. "Per side" is the one-side form of Section 3 with
the series gm of the cross pair. Gains are magnitudes, because the bench signs
every gain of a run negative once any level latches.

The figures at tt, code 29, are as follows.

.. list-table::
   :header-rows: 1

   * - outp
     - Gain, schematic (dB)
     - Gain, model (dB)
     - Gain, per side (dB)
     - Rout, schematic (Mohm)
     - Rout, model (Mohm)
     - Rout, per side (Mohm)
   * - 0.3 V
     - 55.62
     - 55.63
     - 56.45
     - 12.01
     - 12.01
     - 12.90
   * - 0.4 V
     - 61.59
     - 61.58
     - 63.74
     - 23.66
     - 23.64
     - 29.61
   * - 0.5 V
     - 67.35
     - 67.33
     - 69.18
     - 45.66
     - 45.58
     - 55.78
   * - 0.6 V
     - 70.29
     - 70.27
     - 70.27
     - 63.93
     - 63.76
     - 63.76

The figures at ss_hot, code 10, are as follows.

.. list-table::
   :header-rows: 1

   * - outp
     - Gain, schematic (dB)
     - Gain, model (dB)
     - Gain, per side (dB)
     - Rout, schematic (Mohm)
     - Rout, model (Mohm)
     - Rout, per side (Mohm)
   * - 0.3 V
     - 40.01
     - 40.02
     - 40.17
     - 2.84
     - 2.84
     - 2.91
   * - 0.4 V
     - 47.30
     - 47.31
     - 47.42
     - 6.53
     - 6.54
     - 6.58
   * - 0.5 V
     - 48.84
     - 48.84
     - 48.92
     - 7.77
     - 7.77
     - 7.82
   * - 0.6 V
     - 49.28
     - 49.29
     - 49.29
     - 8.16
     - 8.17
     - 8.17

The figures at ff_cold, code 52, are as follows. The stage latches from 0.4 to
0.8 V at the code trimmed at 27 C.

.. list-table::
   :header-rows: 1

   * - outp
     - Gain, schematic (dB)
     - Gain, model (dB)
     - Gain, per side (dB)
     - Rout, schematic (Mohm)
     - Rout, model (Mohm)
     - Rout, per side (Mohm)
   * - 0.3 V
     - 71.27
     - 71.29
     - 56.79
     - 55.88
     - 55.97
     - -8.10
   * - 0.4 V
     - 68.51
     - 68.51
     - 76.38
     - -40.16
     - -40.16
     - -103.49
   * - 0.5 V
     - 63.00
     - 63.01
     - 63.26
     - -21.14
     - -21.15
     - -21.88
   * - 0.6 V
     - 61.84
     - 61.85
     - 61.85
     - -18.46
     - -18.47
     - -18.47

The levels above 0.6 V mirror those below it in every run, within 0.01 dB.
The model's output common mode agrees with the schematic's within 0.02 mV at
every level of the three corners (tt 588.7 to 592.7 mV, ss_hot 587.5 to
599.7 mV, ff_cold 575.2 to 593.6 mV).

4.3 Unity-gain frequency and phase margin
.........................................

The crossing of the open-loop response at mid-output is listed in the
following table. "One pole" is the per-side estimate of Section 3, with the pole
at X from the table capacitances. At ff_cold the bench fails both figures,
because the mid level latches.

.. list-table::
   :header-rows: 1

   * - Corner
     - UGF, schematic / model / one pole
     - Phase margin, schematic / model / one pole
   * - tt
     - 14.30 / 14.89 / 14.69 MHz
     - 62.7 / 64.7 / 68.5 deg
   * - ss_hot
     - 10.19 / 10.57 / 10.26 MHz
     - 67.0 / 68.8 / 72.5 deg
   * - ff_cold
     - failed / 19.19 / 19.16 MHz
     - failed / 241.6 / 65.5 deg

5. Where the model and the simulation differ
--------------------------------------------

At DC the model follows the schematic within 0.03 dB in gain and 0.3 % in
output resistance at every level, and within 0.1 % in latch current. What
remains comes from the table interpolation (Section 2).

The per-side form agrees at mid-output, where the two sides are mirror images,
and departs at the other levels by up to 25 % in output resistance at tt and
by a sign at ff_cold. Off the middle, the two X nodes do not swing in antiphase
with equal amplitude, and the common-mode loop responds to the unequal
output conductances. The model prints the per-side values at mid-output only.

The model's unity-gain frequency is 4 % high and its phase margin 2 degrees
high at tt and ss_hot. The tables hold no junction capacitances (the kit's
model reports them apart from its charge matrix), which add about 12 fF at
each X node and about 8 fF at each output in the schematic at tt. A junction
capacitance of one finger does not scale with the finger count, because the
kit's device shares its inner diffusions. An earlier form of the model,
with two-terminal capacitors in place of the charge matrix, gave 70.0 degrees
at tt, 7 degrees high.

The common-mode loop has a pair of poles in the right half-plane at -40 C at
mid-output: at ff, 1.26 V and code 40 the model places it at +177 kHz and
11.7 MHz, and the schematic rings up at 11.3 MHz after a 20 nA kick into both
outputs (design review, case 24). The model damps the pair less than the
schematic, about six times at tt and 27 C, where the schematic is stable with a
Q of about 45. No row of the trim bench measures this loop yet.

6. Devices of the PTAT front end
--------------------------------

The PTAT front end sets the base-emitter voltage difference of one npn13G2
against eight, VT ln 8 in the ideal case, across an rppd resistor, and copies
the current into an output branch with a second rppd resistor. Every bipolar
device is the kit's single-emitter device (Nx = 1), so the eight are eight
instances, each at one eighth of the branch current. The sizing reads the
npn13G2 from tables and the rppd from the kit's model cards.

6.1 npn13G2 tables
..................

The tables are built by ``python3 -m haavo tables --bipolar``
(haavo/bipolar.py). Each HBT corner (hbt_typ, hbt_bcs and hbt_wcs of
cornerHBT.lib) is swept by one ngspice process with one thread, and the three
run side by side in about 0.5 s. The device is placed as the kit's symbol
writes it (``XQ1 c b e s npn13G2 Nx=1``), with emitter and substrate at ground.
Note that the kit states the model's range as VBE 0.65 to 0.96 V and VCE
0.4 to 2.0 V (sg13g2_hbt_mod.lib), and the tables span wider, so a lookup at
low current and high temperature is an extrapolation of the model.
Five devices share one base node, each with its collector held at its own VCB
above the base, so one DC sweep of VBE serves every VCB at a temperature. The
sweep is listed in the following table.

.. list-table::
   :header-rows: 1

   * - Axis
     - Range
     - Step
   * - VBE
     - 0.2 to 1.05 V
     - 2 mV
   * - VCB
     - 0 to 0.4 V
     - 0.1 V
   * - Temperature
     - -40 to 125 C, and 27 C
     - 15 C

The kit's npn13G2 subcircuit declares le = 0.96 um and we = 0.12 um, but no
model expression uses them. The emitter area enters through Nx alone, which
scales the currents and capacitances with Nx/4 (a few with a power slightly
below one) and the resistances with 4/Nx. The
model header gives the emitter as Nx times 0.07 x 0.90 um, as the symbol's LVS
line writes it (le = 900 nm, we = 70 nm), and Nx = 1 is the kit's default. The
tables hold that device only.

IC, IB, the local ideality and the saturation current are stored in
build/tables/npn13G2_CORNER.npz, as arrays over temperature, VCB and VBE. The
ideality is the slope of VBE against ln IC divided by VT, and the saturation
current is IC exp(-VBE / (n VT)) with that local ideality. A lookup finds VBE
at a collector current by cubic Lagrange weights on ln IC along each stored
curve, then interpolates with cubic weights across temperature and VCB. IB and
the saturation current are interpolated as logarithms. Lookups are limited to
1 nA to 1 mA, because below 1 nA the simulator's gmin leakage is no longer
small against IC. The model's self-heating (selft = 1) is left on, as in the
kit's instance. A missing or garbled file, a curve that does not rise or does
not span the current range, and a current, VCB or temperature outside the
table each fail with a message.

From 50 C upwards, ngspice reports that the device's temperature limiting
function received NaN on the first Newton step of each sweep, and gmin stepping
then converges. A direct operating point from zero at 118 C does not converge,
so the direct decks start from 0.6 V with ``.nodeset``.

The tables are compared with direct ngspice operating points, in which the
collector current is forced and the base follows the collector VCB lower
(tests/test_bipolar.py). Every current, VCB and temperature lies off the grid.
The test fails above 0.1 mV in VBE or 0.5 % in IB. The errors are listed in
the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - IC
     - VCB
     - VBE, ngspice
     - Table error
     - IB error
   * - hbt_typ
     - 43 C
     - 1.37 uA
     - 0 V
     - 651.538 mV
     - 0.0 uV
     - +0.001 %
   * - hbt_typ
     - 43 C
     - 303 nA
     - 0.13 V
     - 609.317 mV
     - 0.0 uV
     - +0.005 %
   * - hbt_bcs
     - -33 C
     - 710 nA
     - 0 V
     - 735.587 mV
     - 0.0 uV
     - -0.018 %
   * - hbt_bcs
     - -33 C
     - 23.7 uA
     - 0.27 V
     - 809.500 mV
     - 0.0 uV
     - +0.034 %
   * - hbt_wcs
     - 118 C
     - 4.1 nA
     - 0 V
     - 350.408 mV
     - -20.9 uV
     - -0.019 %
   * - hbt_wcs
     - 118 C
     - 370 uA
     - 0.37 V
     - 763.008 mV
     - +0.9 uV
     - -0.010 %

The device at 1 uA and VCB = 0 is listed in the following table, as printed
by ``python3 -m haavo.bipolar``. The slope is dVBE/dT at constant current.

.. list-table::
   :header-rows: 1

   * - Corner
     - VBE at 27 C
     - Slope at 27 C
     - Ideality at 27 C
     - Saturation current at 27 C
     - IC/IB at 27 C
   * - hbt_typ
     - 665.39 mV
     - -1.407 mV/K
     - 1.0243
     - 1.24e-17 A
     - 678
   * - hbt_bcs
     - 659.26 mV
     - -1.428 mV/K
     - 1.0240
     - 1.55e-17 A
     - 1241
   * - hbt_wcs
     - 673.36 mV
     - -1.379 mV/K
     - 1.0247
     - 9.24e-18 A
     - 385

The difference VBE(1 uA) - VBE(125 nA) from the tables is compared with VT ln 8
in the following table, from the same command. The three corners agree within
0.03 mV, so hbt_typ is listed.

.. list-table::
   :header-rows: 1

   * - Temperature
     - VT ln 8
     - Table, hbt_typ
     - Ratio
   * - -40 C
     - 41.779 mV
     - 42.295 mV
     - 1.0124
   * - 27 C
     - 53.785 mV
     - 55.057 mV
     - 1.0237
   * - 125 C
     - 71.345 mV
     - 74.248 mV
     - 1.0407

The ratio is the mean ideality between the two currents. It exceeds the
model's nf of 1.018 by the reverse Early effect of the emitter charge
(ver = 5.3 V), and it rises with temperature through tnf = 1.5e-4 /K. At 27 C
the test requires the ratio to lie within the least and greatest local
ideality of the table between 125 nA and 1 uA (1.0233 to 1.0243), with a margin
of 0.001, and the table's difference to agree with two direct operating points
within 0.05 mV. It agrees within 0.05 uV.

6.2 rppd resistor
.................

The rppd data are read by haavo/resistor.py from the kit's files: the sheet
resistance from each RES section of cornerRES.lib, and the geometry, end
resistance and temperature coefficients from the rppd subcircuit of
resistors_mod.lib and its r3_cmc card. Parameters that the card leaves out
(tnom = 27 C, tc2rc = 0) take the defaults of the kit's r3_cmc.va. The
resistance of a body of width W and length L, both in um, is

.. math::

   R = R_{sh} \frac{L}{W + 0.012} (1 + tc_1 \Delta T + tc_2 \Delta T^2)
     + 2 \frac{35}{W} (1 + tc_{1rc} \Delta T), \quad \Delta T = T - 27\,C

The width offset is 6 nm from the subcircuit's weff and 6 nm again from the
card's xw. Velocity saturation, depletion and self-heating (sw_et = 0 in the
subcircuit) are left out, so the value is the low-field resistance at zero
body bias. A missing section, a missing sheet resistance, a card without rc,
tc1, tc2 or tc1rc, and a card parameter outside the formula each fail with a
message. The parameters of each corner are listed in the following table, as
printed by ``python3 -m haavo.resistor``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sheet resistance
     - tc1
     - tc2
     - End resistance
     - tc1rc
   * - res_typ
     - 260 ohm/sq
     - 170e-6 /K
     - 0.4e-6 /K²
     - 35 ohm um
     - -950e-6 /K
   * - res_bcs
     - 234 ohm/sq
     - 170e-6 /K
     - 0.4e-6 /K²
     - 35 ohm um
     - -950e-6 /K
   * - res_wcs
     - 286 ohm/sq
     - 170e-6 /K
     - 0.4e-6 /K²
     - 35 ohm um
     - -950e-6 /K

The formula is compared with an ngspice operating point of the kit's rppd
instance, body at ground and 0.1 V across it (tests/test_resistor.py). The
test fails above 0.5 %. The errors are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - W / L
     - Temperature
     - ngspice
     - Error
   * - res_typ
     - 2 / 20 um
     - 43 C
     - 2626.256 ohm
     - -1.6e-7
   * - res_bcs
     - 1 / 10 um
     - -31 C
     - 2366.423 ohm
     - -2.5e-7
   * - res_wcs
     - 0.5 / 7 um
     - 112 C
     - 4106.655 ohm
     - -3.4e-7
