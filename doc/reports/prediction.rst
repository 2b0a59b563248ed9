.. ==============================================================================
.. prediction.rst
.. Trim prediction against the trim search
.. ==============================================================================

Trim prediction
===============

1. Design
---------

The trim is made once at 27 C and 1.2 V. The tool names the latch code of a
process corner or a mismatch sample before any search, and the trim bench sets
the trimmed code from it (haavo/predict.py, ``python3 -m haavo predict``).
The netlist and the operating point of a sample are read by haavo/operating.py.

* A process corner is predicted from the tables of the corner at 27 C, the
  sizes of build/design/amplifier.json and the stage model of
  doc/reports/model.rst. No circuit is simulated. At each code the stage is
  solved from the mid level outwards, and a level latches where the output
  resistance, the load's Rout in parallel with the cross pair's -RN
  (Equation 3 of the paper on negative resistance with self-cascode
  transistors, Section 2), is zero or negative. The search starts at the
  sizing step's latch code of the process.
* A mismatch sample adds one DC operating point of the netlist under test,
  at 27 C, 1.2 V, code 63 and the mid level, with the sample's own draws.
  Code 63 turns every bit on, so each group of DAC units carries current. The
  deck prints every node voltage and each transistor's terminal current. Each
  merged element of the stage then gets the threshold shift at which the
  table's current at the measured voltages equals the measured current, and
  the stage model with those shifts gives the latch code. Sizes come from the
  design file. The netlist gives only which nets each transistor joins, and
  an extracted node counts for the net named before its double underscore.

The predicted best code is the predicted latch code less one, and the trimmed
code is the predicted best code less the guard (4 codes, Section 6). The trim bench then
searches no more than four codes either side of the predicted latch code for
the true one, prints the codes and the code error, and measures every row at
the trimmed code. A search that finds no edge within the four codes prints the
miss, fails the gain figures, and prints no code error.

The code error is printed under two names, which are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Value
   * - code_error_signed_lsb
     - Predicted best code less the best code found
   * - code_error_lsb
     - Size of code_error_signed_lsb, held to at most 1 by the rows
       trim_prediction and trim_prediction_mismatch

The PSP model prints the terminal current at whichever terminal works as the
drain, in the sense of an NMOS, so only its size is read, and the terminal
voltages give its direction. The operating point starts from the model's own
nominal solution by ``.nodeset``, which adds no device, so the sample draws
the same mismatch as in the search decks.

2. Schematic study
------------------

The prediction was compared with the trim search on the schematic netlist
(build/netlist/amplifier.spice) at the three processes, on 60 fixed-seed
samples each (seeds 1 to 60), at 27 C and 1.2 V:

::

   python3 benches/prediction_study.py --seeds 1-60 --workers 5 \
       --dir /tmp/study/sch --out /tmp/study/schematic_60.csv

The search starts at the predicted latch code and widens to the whole range
where the edge lies beyond four codes, so the found code never depends on the
prediction. None of these samples was used to tune the model or the
prediction, and nothing in either was changed after the run. The results are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - Process
     - Samples
     - Within 1 LSB
     - Exact
     - Error -1
     - Found latch codes
   * - tt
     - 60
     - 60
     - 52
     - 8
     - 13 to 49
   * - ss
     - 60
     - 60
     - 56
     - 4
     - 10 to 47
   * - ff
     - 60
     - 60
     - 54
     - 6
     - 15 to 50

No sample missed by more than one LSB, and no error was positive. The samples
one code low were tt seeds 12, 21, 23, 42, 45, 47, 50 and 56, ss seeds 28, 44,
45 and 50, and ff seeds 7, 19, 25, 45, 49 and 54. The nominal corners were
predicted exactly (31, 28 and 33 at tt, ss and ff).

3. Extracted netlist
--------------------

The clean-clone sign-off run at 3c9adda ran the trim bench on the extracted
netlist (Magic, rc) at the three corners and on the 20 samples at tt (seeds 1
to 20), each with the bench's own prediction and its search of four codes
either side. Every run printed its code error. That bench printed the signed
error as code_error_lsb, before the name was given to its size, and the error
is given signed here. The corners are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Predicted latch
     - Found latch
     - Code error
     - Prediction time
   * - tt
     - 31
     - 31
     - 0
     - 2.1 s
   * - ss_hot
     - 28
     - 29
     - -1
     - 2.5 s
   * - ff_cold
     - 33
     - 33
     - 0
     - 1.4 s

All 20 samples were within one LSB, 10 of them exactly. The other 10 were
one code low (seeds 1, 3, 5, 8, 9, 11, 15, 17, 19 and 20), as was the ss_hot
corner. The found latch codes of the samples ran from 19 to 45, and the
predictions took 4.2 to 16.6 s with the operating point, while seven runs shared
the machine's cores.

The same extracted netlist was run outside CI at tt on seeds 21 to 51, on one
core, with the search widened to the whole range where the edge lay beyond
four codes (``benches/prediction_study.py --netlist NETLIST --process tt
--seeds 21-60``, stopped after seed 51 to free the core for CI, so seeds 52
to 60 were not run). All 31 samples were within one LSB, 17 of them exactly.
The other 14 were one code low (seeds 23, 26, 28, 30, 31, 32, 39, 41, 42, 43,
46, 48, 49 and 51), and the found latch codes ran from 22 to 44. The study
was first started on seeds 21 to 60, and its runs of seeds 35 to 60 failed
while the bench template was being changed; they were run again, and those
failures are not counted.


4. Where the model and the simulation part
------------------------------------------

Every error seen is 0 or -1, so the prediction never sits above the search.
The model's stage with the shifts of one operating point reproduces the
schematic's nominal latch code at each process, and a sample without mismatch
reads as shifts below 0.1 mV (tests/test_predict.py). On the schematic at tt,
seed 3, the inferred shifts of the devices that set the latch agree with the
drawn threshold mismatch within 0.05 mV (cross_p -1.199 mV against -1.197 mV,
load_lower_p +1.204 mV against +1.252 mV). A threshold shift is one number a
device, read at code 63, so the width and mobility mismatch of a device are
folded into it. For the 0.3 um common-mode sense devices, where width mismatch
is large, the inferred shift even has the other sign (cm_sense_n_n -1.67 mV
against +2.13 mV drawn), with no effect on the latch code seen.

The extracted netlist gives the error of -1 more often (24 of 51 samples at tt
and the ss_hot corner, against 18 of 180 samples on the schematic). Its nominal ss corner latches one
code above the schematic's, so the wiring moves the latch by a part of a code
that the model, which leaves the wiring out, does not see. Which part of the
extraction does it was not found.

The rows trim_prediction and trim_prediction_mismatch hold the size of the
error, so a prediction two codes low fails them as one two codes high does.
This report gives every error with its sign, and lists every one that is not
zero.

5. Cost
-------

The prediction replaces the search of the whole range. Both were timed on one
core (``taskset -c 7``) on the extracted netlist of a sign-off run at tt, at
27 C and 1.2 V, while other jobs ran on the remaining cores. The predictions and
the two operating points were timed by ``benches/prediction_cost.py --netlist
NETLIST`` and the searches by ``benches/trim.py --netlist NETLIST --process tt
--temp 27 --vdd 1.2 --search-only`` (with ``--no-predict`` for the whole range,
and ``--seed 1`` for the sample). The times are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Step
     - First run
     - Second run
   * - Corner prediction, tt
     - 1.6 s
     - 2.7 s
   * - Sample prediction, tt seed 1, operating point included
     - 4.7 s
     - 7.9 s
   * - Operating point alone, from the model's ``.nodeset``
     - 2.4 s
     - 2.9 s
   * - Operating point alone, by source stepping
     - 11.1 s
     - 10.0 s
   * - Search of the whole range, tt (9 codes)
     - 365 s
     -
   * - Search of the whole range, tt seed 1 (8 codes)
     - 225 s
     -
   * - Bench's search around the prediction, tt seed 1 (3 codes)
     - 84 s
     -

The second run was made while a CI run loaded the other seven cores. Taking
the slower figures, the corner prediction is 135 times cheaper than the search
that it replaces and the sample's 28 times, with the same latch code at tt and
a code error of -1 at seed 1. The bench still confirms the edge with two or
three codes around the prediction, which is what makes the code error known.

6. Drift of mismatch samples
----------------------------

This section applies to the design before the output branch of the sizing
report's Section 5 was changed: the equal-length load of 3/3 um (lower device
8 fingers, upper device 5 fingers), the top source's upper device 8/8 um and
the cross pair 2/1 um. The samples of the present design are in the sizing
report, Section 4.3.
The DAC is referred to a four-finger copy of the top source, which enters a
cascoded NMOS mirror (ref_diode, ref_cascode_diode, ref_mirror and
ref_cascode, each 4/4 um with four fingers) and is mirrored into the DAC diode
of 1/4 um in four instances of 13 fingers. The common-mode mirrors are 4/4 um
(PMOS) and 2/4 um (NMOS), the bias mirror is 4/4 um with two fingers, and the
cmfb replica is 3/3 um with 6 and 6 fingers and three standing-current units.
The guard is 4 codes (GUARD in haavo/trim.py). The runs of Sections 2 to 5
belong to earlier designs, which held a guard of 2.

The trim is made once at 27 C and 1.2 V, and the trimmed code is then held at
every temperature and supply. The drift table of ``python3 -m haavo size``
(build/design/amplifier.json, key drift) gives the nominal processes a worst
drift of -2 codes (ss, -40 C, 1.14 V) and +1 code (125 C at every process). A
mismatch sample adds a drift of its own, because a random threshold difference
between its lower and upper load devices, or between the top source and the
DAC's reference, is followed by no shared reference.

Each sample was predicted on the schematic netlist at 27 C and 1.2 V as in
Section 1, by benches/mismatch_study.py. The threshold shifts inferred there
were held, and the model's latch code was searched from the predicted latch
code at every point of the sizing step's grid except the trim point (-40 C,
27 C and 125 C at 1.14 V, 1.2 V and 1.26 V), which gives eight points at each
of tt, ss and ff. The drift is the latch code at the point less the predicted
latch code.

6.1 Runs
~~~~~~~~

The study was run by the following commands, with four workers of one ngspice
thread each, while a sign-off run shared the machine. The last command reads
both CSV files, checks that the two runs predict alike, and prints
build/studies/mismatch_final/summary.txt.

::

   python3 benches/mismatch_study.py --seeds 1-60 --workers 4 \
       --dir /tmp/mismatch_runs5/drift --out build/studies/mismatch_final/drift_60.csv
   python3 benches/mismatch_study.py --seeds 1-20 --search --workers 4 \
       --dir /tmp/mismatch_runs5/search --out build/studies/mismatch_final/search_20.csv
   python3 benches/mismatch_study.py --summary build/studies/mismatch_final/drift_60.csv \
       --seeds 1-60 --searched build/studies/mismatch_final/search_20.csv --searched-seeds 1-20

The run times are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Run
     - Samples
     - Wall time
   * - Drift, seeds 1 to 60
     - 180
     - 14 min 1 s
   * - Drift and schematic search, seeds 1 to 20
     - 60
     - 4 min 22 s

The summary gives the predicted latch codes, the worst drifts, the code errors
and the least guard. The drift range at each point, the counts of samples, the
straight-line fits and the latch codes at the points were computed from the
two CSV files by a one-off script outside the study script.

6.2 Drift
~~~~~~~~~

All 1440 points of the drift run were solved, and no prediction failed. The
search run gave the same predicted latch codes and drifts on seeds 1 to 20 as
the drift run. The results of the drift run are listed in the following table.
Where several samples share a value, the table names them or gives their
number and the lowest seed.

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 30

   * - Process
     - Predicted latch codes
     - Worst drift down
     - Worst drift up
   * - tt
     - 24 (seeds 14, 31 and 53) to 34 (seeds 6 and 38)
     - -2 (7 samples, the lowest seed 14 at -40 C 1.14 V)
     - +3 (seeds 31 and 53 at 125 C)
   * - ss
     - 21 (seed 14) to 31 (seeds 6 and 38)
     - -3 (seeds 31, 44 and 53 at -40 C 1.14 V)
     - +3 (10 samples, the lowest seed 11 at 125 C 1.14 V)
   * - ff
     - 26 (seed 14) to 37 (seeds 6 and 38)
     - -2 (4 samples, the lowest seed 18 at -40 C 1.14 V)
     - +3 (seed 14 at 125 C)

Every sample stays within -3 to +3 codes at every point. The range of the
drift at each point is listed in the following table, with the nominal
process's drift from amplifier.json in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Point
     - tt
     - ss
     - ff
   * - -40 C, 1.14 V
     - -2 to +1 (-1)
     - -3 to 0 (-2)
     - -2 to +1 (0)
   * - -40 C, 1.2 V
     - -2 to +1 (0)
     - -3 to 0 (-2)
     - -1 to +2 (0)
   * - -40 C, 1.26 V
     - -2 to +2 (0)
     - -2 to +1 (-1)
     - -1 to +2 (0)
   * - 27 C, 1.14 V
     - -1 to 0 (0)
     - -1 to 0 (-1)
     - -1 to 0 (0)
   * - 27 C, 1.26 V
     - 0 to +1 (0)
     - 0 to +1 (0)
     - 0 to +1 (0)
   * - 125 C, 1.14 V
     - -1 to +3 (+1)
     - 0 to +3 (+1)
     - -2 to +3 (+1)
   * - 125 C, 1.2 V
     - -1 to +3 (+1)
     - 0 to +3 (+1)
     - -2 to +3 (+1)
   * - 125 C, 1.26 V
     - -1 to +3 (+1)
     - 0 to +3 (+1)
     - -1 to +3 (+1)

From 1.14 to 1.26 V the supply moves a sample's latch code by one code at
most, at each temperature. At 27 C the drift is -1 to 0 at 1.14 V and 0 to +1
at 1.26 V at every process. The drift over temperature
follows the sample's predicted latch code. By a straight-line fit, the drift
at 125 C falls by 0.27 to 0.34 codes for each code of predicted latch code
(correlation -0.85 to -0.92), and the drift at -40 C rises by 0.20 to 0.31
codes a code (correlation 0.71 to 0.81). Samples of low latch code therefore
drift down at -40 C and up at 125 C. The worst drift down of the study, -3
codes, is found at ss, -40 C, 1.14 V, where the nominal ss corner already
drifts by -2.

The predicted latch codes run from 21 to 37 over the three processes, and the
summary's check finds every one of them at least 4 codes inside the DAC's
range. The model's latch codes at the other points (predicted latch code plus
drift) run from 19 to 39, so every latch code at every point also lies within
codes 4 to 59.

6.3 Code error and guard
~~~~~~~~~~~~~~~~~~~~~~~~

The search run found the code errors listed in the following table. Every
search checked three codes, and the found latch codes ran from 24 to 34 at tt,
22 to 31 at ss and 27 to 37 at ff.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 12 52

   * - Process
     - Error -1
     - Error 0
     - Error +1
     - Seeds not exact
   * - tt
     - 2
     - 18
     - 0
     - 1 and 17 (-1)
   * - ss
     - 1
     - 18
     - 1
     - 14 (-1), 10 (+1)
   * - ff
     - 2
     - 18
     - 0
     - 9 and 14 (-1)

The held code is the predicted latch code less 1, less the guard. A positive
code error raises it by the error against the true latch code, so the held
code stays below the latch code at a point when the guard is at least the
code error less the drift there. The least guard printed by the summary is 4
codes, from the worst drift of -3 and the largest positive error of +1. That
bound combines two samples, because the error of +1 belongs to ss seed 10,
whose own worst drift is -1. It is kept, because the code error is known only
for seeds 1 to 20. With the code error left out, a guard of 2 lets ss seeds
31, 44 and 53 latch in the model at -40 C, and a guard of 3 or 4 lets no
sample latch at any point.

On the extracted netlist, a sign-off run of this design on the working tree
(``signoff run signoff/amplifier.toml``) gave its 20 samples at tt code errors
of -1 (11 samples) and 0 (9 samples), none positive.

6.4 Schematic confirmation
~~~~~~~~~~~~~~~~~~~~~~~~~~

Two of the three samples at -3, ss seeds 31 and 53, were run on the schematic
at ss, -40 C, 1.14 V by the latch bench, which predicts the sample at 27 C and
1.2 V and holds its own trimmed code:

::

   python3 benches/latch.py --netlist build/netlist/amplifier.spice --process ss \
       --temp -40 --vdd 1.14 --seed 31 --dir /tmp/mismatch_runs5/confirm_ss_31

The runs were made while the guard was 3, so each held code 18 (predicted
latch code 22, less 1, less 3). That is one code below the model's latch code
of 19 at the point, so the model says that they do not latch. Both runs ended
with "latch bench: ngspice failed (Note: Transient op started)" after the
bench's three solvers (for seed 31, log
``/tmp/mismatch_runs5/confirm_ss_31/latch_code18_-40C_1.14V_try3.log``). The
nominal ss corner at -40 C, also at guard 3, converges on the bench's third
solver (default gmin stepping) and latches at no level, with a least rout of
12.7 Mohm at 1.14 V (/tmp/final_confirm/latch_ss_m40_1v14) and 13.2 Mohm at
1.26 V (/tmp/final_ss_cold_126). No schematic verdict therefore exists for the
worst samples of this design, and their drift rests on the model alone.

6.5 Earlier design
~~~~~~~~~~~~~~~~~~

The study was first run on the design before the cascode, in which the copy
reached the DAC through an uncascoded 4/4 um mirror of four fingers, the DAC
diode had four instances of 17 fingers, and the guard was 2 (the same commands
with /tmp/mismatch_runs4 and build/studies/mismatch, summary in
build/studies/mismatch/summary.txt). Its worst drift down was -4 codes (ss
seed 17, -40 C, 1.26 V), and its least guard was 4 codes. The mirror
(ref_mirror) carried about 1.3 times the copy, because its drain sat near vbt
and not at the diode's voltage (Design review, Section 12, case 65). That
ratio moved by about 3 % between 1.14 and 1.26 V and put -2 codes of supply
drift at 1.26 V into every process. For this reason the mirror was cascoded
and the guard was raised to 4. On the schematic, tt seed 50 and ss seed 50 at
125 C, 1.26 V and ff seed 39 at -40 C, 1.26 V latched at a held code equal to
the model's latch code at the point, as the model said, and tt seed 14 at
-40 C, 1.26 V did not (bench outputs in build/studies/mismatch/latch).

6.6 Not run
~~~~~~~~~~~

The following were not run, and no figure of this section covers them:

* the extracted netlist for the study, whose only extracted figures are the
  sign-off's code errors of Section 6.3
* the processes sf and fs
* the schematic search on seeds 21 to 60, whose code errors are not known
* the schematic search at any point other than 27 C and 1.2 V, so the drift
  is the model's with the shifts of 27 C held
* a schematic verdict at ss, -40 C for the worst samples (seeds 31 and 53
  failed, and seed 44 was not run)
* the latch bench with the guard of 4, whose held code is one below that of
  Section 6.4
